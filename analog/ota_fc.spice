* Folded-cascode OTA
.subckt ota_fc INP INN OUTP OUTN CMFB VBN VBNC VBP VBPC VDD VSS

* input pair
XM1 FN INP TAIL VSS sg13_lv_nmos w=400u l=0.3u ng=40 ; weak inversion, gm/Id ~ 26 at 140 uA for gm1 3.6 mS
XM2 FP INN TAIL VSS sg13_lv_nmos w=400u l=0.3u ng=40 ; same as XM1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=280u l=0.5u ng=56 ; 56 units of the bias diode, 280 uA, saturated at 0.1 V

* folding sources
XMP1 FN VBP VDD VDD sg13_lv_pmos w=880u l=0.5u ng=44 ; 44 units, 220 uA, gm/Id ~ 22 for 0.09 V saturation
XMP2 FP VBP VDD VDD sg13_lv_pmos w=880u l=0.5u ng=44 ; same as XMP1

* output stacks
* The cascode branch carries 80 of the 220 uA so that the pair takes more of the current.
* The folding sources set most of the noise, and a larger gm1 divides it down.
XMPC1 OUTN VBPC FN VDD sg13_lv_pmos w=320u l=0.3u ng=16 ; 80 uA
XMPC2 OUTP VBPC FP VDD sg13_lv_pmos w=320u l=0.3u ng=16 ; same as XMPC1
XMNC1 OUTN VBNC SN VSS sg13_lv_nmos w=64u l=0.3u ng=16 ; 80 uA
XMNC2 OUTP VBNC SP VSS sg13_lv_nmos w=64u l=0.3u ng=16 ; same as XMNC1
XMNB1 SN CMFB VSS VSS sg13_lv_nmos w=96u l=0.5u ng=16 ; 16 units of the VCTL replica, 80 uA
XMNB2 SP CMFB VSS VSS sg13_lv_nmos w=96u l=0.5u ng=16 ; same as XMNB1
.ends ota_fc
