* Reset charge amplifier
.subckt ca_core PM DT DB OUTP OUTN VCM RST RNG PRE VBN VBNC VBP VBPC VCTL VDD VSS
XOTA PM INX OUTP OUTN CMFB VBN VBNC VBP VBPC VDD VSS ota_fc
XNET PM INX OUTP OUTN CMFB DT DB VCM RST RNG PRE VCTL VDD VSS ca_network
.ends ca_core

* Feedback, switches, CMFB and dummy sensor
.subckt ca_network PM INX OUTP OUTN CMFB DT DB VCM RST RNG PRE VCTL VDD VSS

* control complements
XRSTBN RST_B RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter
XRSTBP RST_B RST VDD VDD sg13_lv_pmos w=1u l=0.13u
XRNGBN RNG_B RNG VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRNGBP RNG_B RNG VDD VDD sg13_lv_pmos w=1u l=0.13u
XPREBN PRE_B PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPREBP PRE_B PRE VDD VDD sg13_lv_pmos w=1u l=0.13u

* park the idle capacitors during a fine reset only
XPARKN1 PARK RST_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; NOR of RST_B and RNG
XPARKN2 PARK RNG VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPARKP1 PARKM RST_B VDD VDD sg13_lv_pmos w=2u l=0.13u
XPARKP2 PARK RNG PARKM VDD sg13_lv_pmos w=2u l=0.13u
XPARKBN PARK_B PARK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPARKBP PARK_B PARK VDD VDD sg13_lv_pmos w=1u l=0.13u

* short the idle capacitors while a fine conversion amplifies
XSHORTN1 SHORT RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; NOR of RST and RNG
XSHORTN2 SHORT RNG VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSHORTP1 SHORTM RST VDD VDD sg13_lv_pmos w=2u l=0.13u
XSHORTP2 SHORT RNG SHORTM VDD sg13_lv_pmos w=2u l=0.13u
XSHORTBN SHORT_B SHORT VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSHORTBP SHORT_B SHORT VDD VDD sg13_lv_pmos w=1u l=0.13u

* dummy sensor
XCDT1 INX DT cap_cmim w=57.74u l=57.74u ; 5 pF unit, two per 10 pF
XCDT2 INX DT cap_cmim w=57.74u l=57.74u ; 5 pF unit, two per 10 pF
XCDB1 INX DB cap_cmim w=57.74u l=57.74u ; 5 pF unit, two per 10 pF
XCDB2 INX DB cap_cmim w=57.74u l=57.74u ; 5 pF unit, two per 10 pF

* feedback, PM to OUTN
XCFP1 PM OUTN cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCFP2 PM OUTN cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCFP3 PM OUTN cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRP1 RP OUTN cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRP2 RP OUTN cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRP3 RP OUTN cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRP4 RP OUTN cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRP5 RP OUTN cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRP6 RP OUTN cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRP7 RP OUTN cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRP8 RP OUTN cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRP9 RP OUTN cap_cmim w=28.28u l=28.28u ; 1.2 pF unit

* feedback, INX to OUTP
XCFN1 INX OUTP cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCFN2 INX OUTP cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCFN3 INX OUTP cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRN1 RN OUTP cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRN2 RN OUTP cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRN3 RN OUTP cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRN4 RN OUTP cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRN5 RN OUTP cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRN6 RN OUTP cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRN7 RN OUTP cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRN8 RN OUTP cap_cmim w=28.28u l=28.28u ; 1.2 pF unit
XCRN9 RN OUTP cap_cmim w=28.28u l=28.28u ; 1.2 pF unit

* reset switches
XRSPN PM RST OUTN VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; empties 14.4 pF in 60 ns at slow_cold
XRSPP PM RST_B OUTN VDD sg13_lv_pmos w=8u l=0.13u ng=4
XRSNN INX RST OUTP VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; empties 14.4 pF in 60 ns at slow_cold
XRSNP INX RST_B OUTP VDD sg13_lv_pmos w=8u l=0.13u ng=4

* range switches
XRCPN RP RNG PM VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; in the coarse loop, pole above 100 MHz
XRCPP RP RNG_B PM VDD sg13_lv_pmos w=16u l=0.13u ng=8
XRFPN RP PARK VCM VSS sg13_lv_nmos w=1u l=0.13u ; settles 10.8 pF within the reset
XRFPP RP PARK_B VCM VDD sg13_lv_pmos w=2u l=0.13u
XROPN RP SHORT OUTN VSS sg13_lv_nmos w=1u l=0.13u ; only holds the idle plate at the output
XROPP RP SHORT_B OUTN VDD sg13_lv_pmos w=2u l=0.13u
XRCNN RN RNG INX VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; in the coarse loop, pole above 100 MHz
XRCNP RN RNG_B INX VDD sg13_lv_pmos w=16u l=0.13u ng=8
XRFNN RN PARK VCM VSS sg13_lv_nmos w=1u l=0.13u ; settles 10.8 pF within the reset
XRFNP RN PARK_B VCM VDD sg13_lv_pmos w=2u l=0.13u
XRONN RN SHORT OUTP VSS sg13_lv_nmos w=1u l=0.13u ; only holds the idle plate at the output
XRONP RN SHORT_B OUTP VDD sg13_lv_pmos w=2u l=0.13u

* CMFB sense and refresh capacitors
XCCP CMFB OUTP cap_cmim w=11.55u l=11.55u ; 0.2 pF, holds the level during the reset
XCSP SBP SAP cap_cmim w=28.28u l=28.28u ; 1.2 pF, six times the sense cap so start-up converges in two cycles
XSOPN SAP RST_B OUTP VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; in the CM loop, keeps its RC pole near 100 MHz
XSOPP SAP RST OUTP VDD sg13_lv_pmos w=8u l=0.13u ng=4
XSVPN SAP RST VCM VSS sg13_lv_nmos w=1u l=0.13u
XSVPP SAP RST_B VCM VDD sg13_lv_pmos w=2u l=0.13u
XSCP SBP RST_B CMFB VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; near 0.3 V, NMOS alone
XSRP SBP RST VCTL VSS sg13_lv_nmos w=1u l=0.13u
XCCN CMFB OUTN cap_cmim w=11.55u l=11.55u ; 0.2 pF, holds the level during the reset
XCSN SBN SAN cap_cmim w=28.28u l=28.28u ; 1.2 pF, six times the sense cap so start-up converges in two cycles
XSONN SAN RST_B OUTN VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; in the CM loop, keeps its RC pole near 100 MHz
XSONP SAN RST OUTN VDD sg13_lv_pmos w=8u l=0.13u ng=4
XSVNN SAN RST VCM VSS sg13_lv_nmos w=1u l=0.13u
XSVNP SAN RST_B VCM VDD sg13_lv_pmos w=2u l=0.13u
XSCN SBN RST_B CMFB VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; near 0.3 V, NMOS alone
XSRN SBN RST VCTL VSS sg13_lv_nmos w=1u l=0.13u

* start-up precharge
XPRE CMFB PRE VCTL VSS sg13_lv_nmos w=2u l=0.13u

* output load
XCLP OUTP VSS cap_cmim w=40u l=40u ; 2.4 pF, brings the sampling load to 10 pF
XCLN OUTN VSS cap_cmim w=40u l=40u ; 2.4 pF, brings the sampling load to 10 pF

* estimated wire loads
XWPM PM VSS cparasitic c=50f
XWINX INX VSS cparasitic c=50f
XWOUTP OUTP VSS cparasitic c=100f
XWOUTN OUTN VSS cparasitic c=100f
XWCMFB CMFB VSS cparasitic c=20f
.ends ca_network
