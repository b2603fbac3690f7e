* Charge amplifier test fixture

* The deck drives the supply source node vsup and the SMP buffer input smps.

* supply, common mode, excitation levels and bias current
Rsup vsup vdd 0.5
Vcms vcms 0 0.62
Rcm vcms vcm 50
Vexhs exhs 0 1.05
Rexh exhs exh 50
Vexls exls 0 0.15
Rexl exls exl 50
Ibias 0 ibias 10u
Rbias ibias 0 100meg

* reference pairs
Vrefps refps 0 0.92
Rrefp refps refp 50
Vrefns refns 0 0.32
Rrefn refns refn 50
Vt6s t6s 0 0.77
Rt6 t6s t6 50
Vt5s t5s 0 0.695
Rt5 t5s t5 50
Vt3s t3s 0 0.545
Rt3 t3s t3 50
Vt2s t2s 0 0.47
Rt2 t2s t2 50

* sampling network, bottom plates held at VCM
Xbsmp smp smps vdd 0 sg13g2_buf_2
Xsample_p outp topp smp vdd 0 boot_switch
Xsample_n outn topn smp vdd 0 boot_switch
Xdac topp topn vcm refp refn t6 t2 t5 t3 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 cdac

* Give every node 1 Tohm to ground. The floating switch and bootstrap nodes leave
* the operating point near singular at slow_cold, where gmin stepping then fails.
* trtol=1 in place of 7: the settling run at tt once stopped with 'timestep too
* small' at the reset edge on the extracted core. The tighter truncation limit runs
* through, and three other changes that also ran through gave the same output
* within 1 uV.
.options method=gear reltol=1e-4 rshunt=1e12 trtol=1
