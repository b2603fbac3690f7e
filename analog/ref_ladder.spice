* Reference ladder
.subckt ref_ladder REFP REFN VCM T2 T3 T5 T6 T8 T0 PD VDD VSS

* Segments T8 down to T0
* Each segment is 10 x 42.08 um (420 um2) for matching. With the kit's rppd mismatch the
* pair ratios then spread 0.14% at 3 sigma, where 2 x 8.24 um segments spread 0.82%.
XR8 T8 T7 VSS rppd w=10u l=42.08u b=0 ; 1.1 kOhm, 4.2 squares
XR7 T7 T6 VSS rppd w=10u l=42.08u b=0 ; 1.1 kOhm
XR6 T6 T5 VSS rppd w=10u l=42.08u b=0 ; 1.1 kOhm
XR5 T5 VCM VSS rppd w=10u l=42.08u b=0 ; 1.1 kOhm
XR4 VCM T3 VSS rppd w=10u l=42.08u b=0 ; 1.1 kOhm
XR3 T3 T2 VSS rppd w=10u l=42.08u b=0 ; 1.1 kOhm
XR2 T2 T1 VSS rppd w=10u l=42.08u b=0 ; 1.1 kOhm
XR1 T1 T0 VSS rppd w=10u l=42.08u b=0 ; 1.1 kOhm

* Decouple the common mode
XCVCM VCM VSS cap_cmim w=50u l=50u ; 3.75 pF, holds VCM against the charge amplifier reset and range switching

* invert PD
XPDBN PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPDBP PDB PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* open the ladder in sleep
* Both ends are switched, so VCM stays at the middle of REFP and REFN when awake
* and the ladder floats clear of both pins asleep. The DAC takes T8 and T0, so the
* switches scale every pair alike and move only the gain.
XSWP REFP PD T8 VDD sg13_lv_pmos w=160u l=0.13u ng=16 ; 20 Ohm at tt, 24 Ohm at slow_cold
XSWN T0 PDB REFN VSS sg13_lv_nmos w=64u l=0.13u ng=16 ; 20 Ohm at tt, 45 Ohm at slow_cold, where PDB is 0.76 V above REFN
.ends ref_ladder
