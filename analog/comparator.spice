* Comparator
.subckt comparator INP INN CLK OUT VBCMP SMP VCM VDD VSS

* Hold the preamplifier gates at VCM while the DAC tracks
* The gates join the top plates only after the sampling switches have opened, so
* their charge is the same at the start of a conversion and at its end, near
* balance. Tracking the signal instead let the pair's gate charge, which changes
* as the pair steers, add about 0.7% to the steps of the wide reference pairs.
XSMPBN SMP_B SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSMPBP SMP_B SMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHPN GP SMP VCM VSS sg13_lv_nmos w=1u l=0.13u
XHPP GP SMP_B VCM VDD sg13_lv_pmos w=2u l=0.13u
XHNN GN SMP VCM VSS sg13_lv_nmos w=1u l=0.13u
XHNP GN SMP_B VCM VDD sg13_lv_pmos w=2u l=0.13u

* Delay the connection after the sampling edge
* Four slow inverters hold it off after SMP falls, well after the sampling
* switches open (about 1 ns in this schematic, 12 ns in the drawn cell at tt,
* whose wiring loads the chain), and the NOR opens it as soon as SMP rises.
XD1N D1 SMP VSS VSS sg13_lv_nmos w=0.3u l=1u
XD1P D1 SMP VDD VDD sg13_lv_pmos w=0.6u l=1u
XD2N D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=1u
XD2P D2 D1 VDD VDD sg13_lv_pmos w=0.6u l=1u
XD3N D3 D2 VSS VSS sg13_lv_nmos w=0.3u l=1u
XD3P D3 D2 VDD VDD sg13_lv_pmos w=0.6u l=1u
XD4N SMP_D D3 VSS VSS sg13_lv_nmos w=0.3u l=1u
XD4P SMP_D D3 VDD VDD sg13_lv_pmos w=0.6u l=1u
XCONN1 CON SMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; NOR of SMP and its delayed copy
XCONN2 CON SMP_D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCONP1 CONM SMP_D VDD VDD sg13_lv_pmos w=2u l=0.13u
XCONP2 CON SMP CONM VDD sg13_lv_pmos w=2u l=0.13u
XCONBN CON_B CON VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCONBP CON_B CON VDD VDD sg13_lv_pmos w=1u l=0.13u

* Connect the gates to the top plates
XCPN INP CON GP VSS sg13_lv_nmos w=12u l=0.13u ng=4 ; wide, because its resistance adds to the preamplifier noise
XCPP INP CON_B GP VDD sg13_lv_pmos w=24u l=0.13u ng=6
XCNN INN CON GN VSS sg13_lv_nmos w=12u l=0.13u ng=4 ; same as XCPN
XCNP INN CON_B GN VDD sg13_lv_pmos w=24u l=0.13u ng=6

* Preamplifier
XTAIL TAIL VBCMP VSS VSS sg13_lv_nmos w=8u l=1u ng=4 ; 40 uA, four times the 2u/1u bias diode
XIN1 C1 GP TAIL VSS sg13_lv_nmos w=16u l=0.75u ng=4 ; 12 um2 for 1.6 mV sigma, weak inversion for gm/Id near 18
XIN2 C2 GN TAIL VSS sg13_lv_nmos w=16u l=0.75u ng=4 ; same as XIN1
XCA1 ON VCAS C1 VSS sg13_lv_nmos w=4u l=0.13u ; cascode removes the Miller share of the input capacitance on the top plate
XCA2 OP VCAS C2 VSS sg13_lv_nmos w=4u l=0.13u ; same as XCA1
XRL1 VDD ON VSS rppd w=1u l=88u b=0 ; 22.8 kOhm for a gain of 7.2, outputs sit at 0.77 V
XRL2 VDD OP VSS rppd w=1u l=88u b=0 ; same as XRL1
XCBW OP ON cap_cmim w=13u l=13u ; 250 fF across the outputs limits the noise bandwidth to about 16 MHz

* Bias the cascodes
XCAS VCAS VBCMP VSS VSS sg13_lv_nmos w=1u l=1u ; 5 uA, half the bias diode
XRCAS VDD VCAS VSS rppd w=0.5u l=40u b=0 ; about 21 kOhm keeps VCAS 0.12 V below VDD, so the pair keeps 0.14 V of Vds at slow_hot

* Latch on CLK high
XL0 TL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u
XL1 XA OP TL VSS sg13_lv_nmos w=4u l=0.5u ng=2 ; 2 um2, its offset divided by the preamplifier gain
XL2 XB ON TL VSS sg13_lv_nmos w=4u l=0.5u ng=2 ; same as XL1
XL3 OA OB XA VSS sg13_lv_nmos w=1u l=0.13u
XL4 OB OA XB VSS sg13_lv_nmos w=1u l=0.13u
XL5 OA OB VDD VDD sg13_lv_pmos w=1u l=0.13u
XL6 OB OA VDD VDD sg13_lv_pmos w=1u l=0.13u

* Reset latch nodes high on CLK low
XR1 OA CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XR2 OB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XR3 XA CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XR4 XB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* Buffer the latch nodes
XB1 SET OA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; isolates OA and OB from the state-dependent load of the output latch
XB2 SET OA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB3 CLR OB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB4 CLR OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Hold the decision
XS1 OUT CLR P1 VDD sg13_lv_pmos w=1u l=0.13u
XS2 P1 OUTB VDD VDD sg13_lv_pmos w=1u l=0.13u
XS3 OUT CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XS4 OUT OUTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XS5 OUTB SET P2 VDD sg13_lv_pmos w=1u l=0.13u
XS6 P2 OUT VDD VDD sg13_lv_pmos w=1u l=0.13u
XS7 OUTB SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XS8 OUTB OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends comparator
