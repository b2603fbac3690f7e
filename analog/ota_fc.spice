* Folded-cascode OTA
.subckt ota_fc INP INN OUTP OUTN CMFB VBN VBNC VBP VBPC VDD VSS

* input pair
XM1 FN INP TAIL VSS sg13_lv_nmos w=200u l=0.3u ng=20 ; weak inversion, gm/Id ~ 27 at 95 uA for gm1 2.5 mS
XM2 FP INN TAIL VSS sg13_lv_nmos w=200u l=0.3u ng=20 ; same as XM1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=190u l=0.5u ng=38 ; 38 units of the bias diode, 190 uA, saturated at 0.1 V

* folding sources
XMP1 FN VBP VDD VDD sg13_lv_pmos w=760u l=0.5u ng=38 ; 38 units, 190 uA, gm/Id ~ 22 for 0.09 V saturation
XMP2 FP VBP VDD VDD sg13_lv_pmos w=760u l=0.5u ng=38 ; same as XMP1

* output stacks
XMPC1 OUTN VBPC FN VDD sg13_lv_pmos w=320u l=0.3u ng=16 ; 95 uA, gm/Id ~ 23
XMPC2 OUTP VBPC FP VDD sg13_lv_pmos w=320u l=0.3u ng=16 ; same as XMPC1
XMNC1 OUTN VBNC SN VSS sg13_lv_nmos w=76u l=0.3u ng=19 ; 95 uA, gm/Id ~ 23
XMNC2 OUTP VBNC SP VSS sg13_lv_nmos w=76u l=0.3u ng=19 ; same as XMNC1
XMNB1 SN CMFB VSS VSS sg13_lv_nmos w=114u l=0.5u ng=19 ; 19 units of the VCTL replica, 95 uA, gm/Id ~ 22
XMNB2 SP CMFB VSS VSS sg13_lv_nmos w=114u l=0.5u ng=19 ; same as XMNB1
.ends ota_fc
