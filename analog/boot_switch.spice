* Bootstrapped sampling switch
.subckt boot_switch IN OUT SMP VDD VSS

* Invert SMP
XPINV SMPB SMP VDD VDD sg13_lv_pmos w=1u l=0.13u
XNINV SMPB SMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Sample
XSW OUT G IN VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; about 200 Ohm at 0.95 V input with 1.05 V of boosted drive

* Charge the boot capacitor while holding
XCB BT BB cap_cmim w=16u l=16u ; 384 fF, so the boost still gives about 1.0 V of drive with the drawn wiring on G and BT
XTUP BT G VDD BT sg13_lv_pmos w=1u l=0.13u ; well on BT because BT rises above VDD
XBDN BB SMPB VSS VSS sg13_lv_nmos w=1u l=0.13u

* Lift the boot capacitor onto IN while tracking
XBIN BB G IN VSS sg13_lv_nmos w=2u l=0.13u
XTG G P BT BT sg13_lv_pmos w=2u l=0.13u
XPUP P SMP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPDN P SMP BB VSS sg13_lv_nmos w=1u l=0.13u ; starts the boost from ground, then lets P follow IN

* Discharge the gate at SMP fall
XGPR G VDD MID VSS sg13_lv_nmos w=2u l=0.13u ; cascode keeps the lower device under 1.2 V while G sits above VDD
XGDN MID SMPB VSS VSS sg13_lv_nmos w=2u l=0.13u ; sets the sampling edge, fall about 100 ps
.ends boot_switch
