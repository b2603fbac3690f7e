* abbacap top level
* The blocks and the control subcircuit are supplied beside this file: each
* bench includes rtl/abbacap_ctrl.spice, and the sign-off tool adds the blocks.

.subckt abbacap VDD VSS CLK RST_N EN RANGE
+ CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID
+ PM EXT EXB EXH EXL REFP REFN IBIAS

* conversion control
Xcontrol CLK RST_N EN RANGE COMP RST RSTW EXC SMP RNG PRE RFSH CMP SEL2 SEL1 SEL0
+ BH6 BH5 BH4 BH3 BH2 BH1 BH0 BL6 BL5 BL4 BL3 BL2 BL1 BL0 PD
+ CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID
+ VDD VSS abbacap_ctrl

* bias and references
Xbias IBIAS VBN VBNC VBP VBPC VCTL VBCMP VCM PD VDD VSS bias
Xladder REFP REFN VCM T2 T3 T5 T6 T8 T0 PD VDD VSS ref_ladder

* excitation and charge amplifier
Xexcite EXC EXH EXL EXT EXB DT DB VDD VSS exc_driver
Xamplifier PM DT DB OUTP OUTN VCM RST RSTW RNG PRE RFSH VBN VBNC VBP VBPC VCTL VDD VSS ca_core

* sampling and conversion
Xsample_p OUTP TOPP SMP VDD VSS boot_switch
Xsample_n OUTN TOPN SMP VDD VSS boot_switch
Xdac TOPP TOPN VCM T8 T0 T6 T2 T5 T3 SEL2 SEL1 SEL0
+ BH6 BH5 BH4 BH3 BH2 BH1 BH0 BL6 BL5 BL4 BL3 BL2 BL1 BL0 VDD VSS cdac
Xcomparator TOPP TOPN CMP COMP VBCMP SMP VCM VDD VSS comparator
.ends abbacap
