* Reference ladder
.subckt ref_ladder REFP REFN VCM T2 T3 T5 T6 VSS

* Segments T8 (REFP) down to T0 (REFN)
XR8 REFP T7 VSS rppd w=2u l=8.24u b=0 ; 1.1 kOhm, 4.1 squares, 2 um wide for matching
XR7 T7 T6 VSS rppd w=2u l=8.24u b=0 ; 1.1 kOhm
XR6 T6 T5 VSS rppd w=2u l=8.24u b=0 ; 1.1 kOhm
XR5 T5 VCM VSS rppd w=2u l=8.24u b=0 ; 1.1 kOhm
XR4 VCM T3 VSS rppd w=2u l=8.24u b=0 ; 1.1 kOhm
XR3 T3 T2 VSS rppd w=2u l=8.24u b=0 ; 1.1 kOhm
XR2 T2 T1 VSS rppd w=2u l=8.24u b=0 ; 1.1 kOhm
XR1 T1 REFN VSS rppd w=2u l=8.24u b=0 ; 1.1 kOhm

* Decouple the common mode
XCVCM VCM VSS cap_cmim w=50u l=50u ; 3.75 pF, holds VCM against the charge amplifier reset and range switching
.ends ref_ladder
