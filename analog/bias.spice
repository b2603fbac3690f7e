* Bias for the charge amplifier and comparator
.subckt bias IBIAS VBN VBNC VBP VBPC VCTL VBCMP VCM PD VDD VSS

* input diode
XMREF REF VBCMP VSS VSS sg13_lv_nmos w=2u l=1u ; comparator tail reference, 10 uA
XRISO REF VBCMP VSS rppd w=0.5u l=2u b=0 ; gate isolation from the pin, carries no current

* PMOS reference
XMN1 VBP VBCMP VSS VSS sg13_lv_nmos w=0.95u l=1u ; 5 uA with 0.36 V more Vds than the input diode
XMPR VBP VBPC PR VDD sg13_lv_pmos w=20u l=0.3u ; unit of the OTA cascode, holds PR at the OTA level
XMPRS PR VBP VDD VDD sg13_lv_pmos w=20u l=0.5u ; unit of the OTA folding source

* PMOS cascode gate
XMN2 VBPC VBCMP VSS VSS sg13_lv_nmos w=1u l=1u ; 5 uA
XMPD VBPC VBPC VDD VDD sg13_lv_pmos w=1u l=0.3u ; leaves 0.09 V (cold) to 0.16 V (hot) across the folding sources, and the PMOS cascodes 0.09 V at full swing hot at 1.08 V

* tail gate
XMPNS PN VBP VDD VDD sg13_lv_pmos w=20u l=0.5u ; 5 uA copy
XMPN VBN VBPC PN VDD sg13_lv_pmos w=20u l=0.3u
XMND VBN VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ; unit of the OTA tail

* NMOS cascode gate
XMPKS PK VBP VDD VDD sg13_lv_pmos w=20u l=0.5u ; 5 uA copy
XMPK VBNC VBPC PK VDD sg13_lv_pmos w=20u l=0.3u
XMKD VBNC VBNC VSS VSS sg13_lv_nmos w=0.7u l=1u ; leaves about 0.14 V across the output sinks

* CMFB replica, a quarter of one OTA side
* Each OTA sink carries 44 folding-source units less 28 tail units over 16, so the
* replica copies all three at 11 : 7 : 4 and tracks the tail against the folding
* sources at every corner. A lone source unit into a sink unit missed by up to 18 mV.
XMRS FR VBP VDD VDD sg13_lv_pmos w=220u l=0.5u ng=11 ; 11 folding-source units, 55 uA
XMRP FR VCM TR VSS sg13_lv_nmos w=100u l=0.3u ng=10 ; a quarter of an input device, holds the tail at its Vds
XMRT TR VBN VSS VSS sg13_lv_nmos w=35u l=0.5u ng=7 ; 7 tail units, 35 uA
XMRC VCTL VBPC FR VDD sg13_lv_pmos w=80u l=0.3u ng=4 ; a quarter of a PMOS cascode
XMRN VCTL VBNC RS VSS sg13_lv_nmos w=16u l=0.3u ng=4 ; a quarter of an NMOS cascode
XMRB RS VCTL VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 ; a quarter of a sink, so the outputs settle a few mV below VCM

* invert PD
XPDBN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPDBP PDB PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* tie VBCMP in sleep
* The pin is opened as well as the diode's gate pulled down. With the pin still on
* the diode the host's current would flow through XRISO into the tie.
XPINN IBIAS PDB REF VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; with XPINP 38 mV more on the pin at slow_cold, where both are near threshold
XPINP IBIAS PD REF VDD sg13_lv_pmos w=16u l=0.13u ng=2
XTCMP VBCMP PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; long, to keep its leakage off the 10 uA reference hot

* tie the other gate lines in sleep
* Each line is driven by its own diode or replica when awake, so minimum devices
* serve. Their drains add under 1 fF to lines that carry picofarads of OTA gates.
XTN VBN PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XTNC VBNC PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XTCTL VCTL PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XTP VBP PDB VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XTPC VBPC PDB VDD VDD sg13_lv_pmos w=0.3u l=0.5u
.ends bias
