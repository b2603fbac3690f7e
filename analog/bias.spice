* Bias for the charge amplifier and comparator
.subckt bias IBIAS VBN VBNC VBP VBPC VCTL VBCMP VDD VSS

* input diode
XMREF IBIAS VBCMP VSS VSS sg13_lv_nmos w=2u l=1u ; comparator tail reference, 10 uA
XRISO IBIAS VBCMP VSS rppd w=0.5u l=2u b=0 ; gate isolation from the pin, carries no current

* PMOS reference
XMN1 VBP VBCMP VSS VSS sg13_lv_nmos w=0.95u l=1u ; 5 uA with 0.36 V more Vds than the input diode
XMPR VBP VBPC PR VDD sg13_lv_pmos w=20u l=0.3u ; unit of the OTA cascode, holds PR at the OTA level
XMPRS PR VBP VDD VDD sg13_lv_pmos w=20u l=0.5u ; unit of the OTA folding source

* PMOS cascode gate
XMN2 VBPC VBCMP VSS VSS sg13_lv_nmos w=1u l=1u ; 5 uA
XMPD VBPC VBPC VDD VDD sg13_lv_pmos w=2.4u l=1u ; leaves about 0.14 V across the folding sources

* tail gate
XMPNS PN VBP VDD VDD sg13_lv_pmos w=20u l=0.5u ; 5 uA copy
XMPN VBN VBPC PN VDD sg13_lv_pmos w=20u l=0.3u
XMND VBN VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ; unit of the OTA tail

* NMOS cascode gate
XMPKS PK VBP VDD VDD sg13_lv_pmos w=20u l=0.5u ; 5 uA copy
XMPK VBNC VBPC PK VDD sg13_lv_pmos w=20u l=0.3u
XMKD VBNC VBNC VSS VSS sg13_lv_nmos w=0.7u l=1u ; leaves about 0.14 V across the output sinks

* CMFB replica
XMPTS PT VBP VDD VDD sg13_lv_pmos w=20u l=0.5u ; 5 uA copy, one nineteenth of an output sink
XMPT VCTL VBPC PT VDD sg13_lv_pmos w=20u l=0.3u
XMTC VCTL VBNC TS VSS sg13_lv_nmos w=4u l=0.3u ; unit of the OTA NMOS cascode
XMTB TS VCTL VSS VSS sg13_lv_nmos w=6.2u l=0.5u ; 3 % over one sink unit, balances the output CM error of tt against slow_cold
.ends bias
