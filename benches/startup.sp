Charge amplifier common mode after power-up

.include $ROOT/analog/ca_core.spice

* supply ramp, references and bias current
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 0.5
Vcms vcms 0 0.62
Rcm vcms vcm 50
Vexhs exhs 0 1.05
Rexh exhs exh 50
Vexls exls 0 0.15
Rexl exls exl 50
Ibias 0 ibias 10u
Rbias ibias 0 100meg

* controls through kit buffers, conversions of 4 us from the end of the ramp
Vrsts rsts 0 pulse(0 {vdd} 10u 1n 1n 499n 4u)
Vrstws rstws 0 pulse(0 {vdd} 10u 1n 1n 374n 4u)
Vexcs excs 0 pulse(0 {vdd} 10.6245u 1n 1n 3374n 4u)
Vsmps smps 0 pulse(0 {vdd} 11u 1n 1n 499n 4u)
Vpres pres 0 pwl(0 0 10u 0 10.001u {vdd} 10.5u {vdd} 10.501u 0)
Vrngs rngs 0 0
Vrfshs rfshs 0 pwl(0 0
+ 11.750u 0 11.751u {vdd} 11.999u {vdd} 12.000u 0
+ 12.250u 0 12.251u {vdd} 12.499u {vdd} 12.500u 0
+ 12.750u 0 12.751u {vdd} 12.999u {vdd} 13.000u 0
+ 13.250u 0 13.251u {vdd} 13.499u {vdd} 13.500u 0
+ 13.750u 0 13.751u {vdd} 13.999u {vdd} 14.000u 0)
Xbrst rst rsts vdd 0 sg13g2_buf_2
Xbrstw rstw rstws vdd 0 sg13g2_buf_2
Xbexc exc excs vdd 0 sg13g2_buf_2
Xbsmp smp smps vdd 0 sg13g2_buf_2
Xbpre pre pres vdd 0 sg13g2_buf_2
Xbrfsh rfsh rfshs vdd 0 sg13g2_buf_2
Xbrng rng rngs vdd 0 sg13g2_buf_2

* device under test
Xbias ibias vbn vbnc vbp vbpc vctl vbcmp vdd 0 bias
Xexc exc exh exl ext exb dt db vdd 0 exc_driver
Xamp pm dt db outp outn vcm rst rstw rng pre rfsh vbn vbnc vbp vbpc vctl vdd 0 ca_core

* sensor at rest
Ctop ext pm 10p
Cbot exb pm 10p

* sampling network, bottom plates held at VCM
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
Xsample_p outp topp smp vdd 0 boot_switch
Xsample_n outn topn smp vdd 0 boot_switch
Xdac topp topn vcm refp refn t6 t2 t5 t3 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 cdac

* Give every node 1 Tohm to ground. The floating switch and bootstrap nodes leave
* the operating point near singular at slow_cold, where gmin stepping then fails.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(outp) v(outn) v(vcm)

.control
echo running power-up and two conversions
tran 1n 15.5u
let outp_end = v(outp)[length(time) - 1]
let outn_end = v(outn)[length(time) - 1]
let vcm_end = v(vcm)[length(time) - 1]
echo "outp_end_v = $&outp_end"
echo "outn_end_v = $&outn_end"
echo "vcm_end_v = $&vcm_end"
.endc
.end
