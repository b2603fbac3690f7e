* Charge amplifier network
* Drawn apart from the OTA so that the stability testbench can open the loop at the OTA
* outputs on the extracted netlists too.
.subckt ca_network PM INX OUTP OUTN CMFB DT DB VCM RST RSTW RNG PRE RFSH VCTL VDD VSS

* invert the controls
XRSTBN RST_B RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum inverter
XRSTBP RST_B RST VDD VDD sg13_lv_pmos w=1u l=0.13u
XRNGBN RNG_B RNG VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRNGBP RNG_B RNG VDD VDD sg13_lv_pmos w=1u l=0.13u
XPREBN PRE_B PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPREBP PRE_B PRE VDD VDD sg13_lv_pmos w=1u l=0.13u
XRFSHBN RFSH_B RFSH VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRFSHBP RFSH_B RFSH VDD VDD sg13_lv_pmos w=1u l=0.13u

* gate the rest of the reset switch
* It closes for the whole coarse reset and, through RSTW, for the first 375 ns of a
* fine reset. The quarter gate alone cannot charge the input nodes' common mode at
* slow_cold, and the dummy against the sensor turns that residue into a signal.
XRSCN1 RSTC_B RST RSTCM VSS sg13_lv_nmos w=1u l=0.13u ; NAND of RST with RNG or RSTW
XRSCN2 RSTCM RNG VSS VSS sg13_lv_nmos w=1u l=0.13u
XRSCN3 RSTCM RSTW VSS VSS sg13_lv_nmos w=1u l=0.13u
XRSCP1 RSTC_B RST VDD VDD sg13_lv_pmos w=1u l=0.13u
XRSCP2 RSTC_B RNG RSCPM VDD sg13_lv_pmos w=2u l=0.13u
XRSCP3 RSCPM RSTW VDD VDD sg13_lv_pmos w=2u l=0.13u
XRSCBN RSTC RSTC_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRSCBP RSTC RSTC_B VDD VDD sg13_lv_pmos w=1u l=0.13u

* park the idle capacitors on VCM during a fine reset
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

* couple the dummy stators
XCDT1 INX DT cap_cmim w=57.74u l=57.74u ; 5 pF unit, two per 10 pF
XCDT2 INX DT cap_cmim w=57.74u l=57.74u
XCDB1 INX DB cap_cmim w=57.74u l=57.74u
XCDB2 INX DB cap_cmim w=57.74u l=57.74u

* feed back PM from OUTN
XCFP1 PM OUTN cap_cmim w=28.28u l=28.28u ; 1.2 pF unit, 3 make Cf
XCFP2 PM OUTN cap_cmim w=28.28u l=28.28u
XCFP3 PM OUTN cap_cmim w=28.28u l=28.28u
XCRP1 RP OUTN cap_cmim w=28.28u l=28.28u ; 1.2 pF unit, 9 make the range capacitor
XCRP2 RP OUTN cap_cmim w=28.28u l=28.28u
XCRP3 RP OUTN cap_cmim w=28.28u l=28.28u
XCRP4 RP OUTN cap_cmim w=28.28u l=28.28u
XCRP5 RP OUTN cap_cmim w=28.28u l=28.28u
XCRP6 RP OUTN cap_cmim w=28.28u l=28.28u
XCRP7 RP OUTN cap_cmim w=28.28u l=28.28u
XCRP8 RP OUTN cap_cmim w=28.28u l=28.28u
XCRP9 RP OUTN cap_cmim w=28.28u l=28.28u

* feed back INX from OUTP
XCFN1 INX OUTP cap_cmim w=28.28u l=28.28u ; 1.2 pF unit, 3 make Cf
XCFN2 INX OUTP cap_cmim w=28.28u l=28.28u
XCFN3 INX OUTP cap_cmim w=28.28u l=28.28u
XCRN1 RN OUTP cap_cmim w=28.28u l=28.28u ; 1.2 pF unit, 9 make the range capacitor
XCRN2 RN OUTP cap_cmim w=28.28u l=28.28u
XCRN3 RN OUTP cap_cmim w=28.28u l=28.28u
XCRN4 RN OUTP cap_cmim w=28.28u l=28.28u
XCRN5 RN OUTP cap_cmim w=28.28u l=28.28u
XCRN6 RN OUTP cap_cmim w=28.28u l=28.28u
XCRN7 RN OUTP cap_cmim w=28.28u l=28.28u
XCRN8 RN OUTP cap_cmim w=28.28u l=28.28u
XCRN9 RN OUTP cap_cmim w=28.28u l=28.28u

* reset into unity gain
* A fine reset ends on a quarter of the gate, which still empties 3.6 pF in its last
* 125 ns. Its resistance with the 21 pF input node narrows the band of OTA noise held on Cf.
XRSPN PM RST OUTN VSS sg13_lv_nmos w=2.5u l=0.13u
XRSPP PM RST_B OUTN VDD sg13_lv_pmos w=5u l=0.13u ng=2
XRSNN INX RST OUTP VSS sg13_lv_nmos w=2.5u l=0.13u
XRSNP INX RST_B OUTP VDD sg13_lv_pmos w=5u l=0.13u ng=2
XRSPCN PM RSTC OUTN VSS sg13_lv_nmos w=7.5u l=0.13u ng=3 ; whole gate 2 kOhm at 0.62 V and slow_cold, empties 14.4 pF in 30 ns
XRSPCP PM RSTC_B OUTN VDD sg13_lv_pmos w=15u l=0.13u ng=6
XRSNCN INX RSTC OUTP VSS sg13_lv_nmos w=7.5u l=0.13u ng=3
XRSNCP INX RSTC_B OUTP VDD sg13_lv_pmos w=15u l=0.13u ng=6

* switch the range
* The input common mode falls to 0.53 V at coarse full scale, in the gate's dead zone
* at slow_cold, so the range switch is four times the size its pole alone would need.
XRCPN RP RNG PM VSS sg13_lv_nmos w=32u l=0.13u ng=16 ; in the coarse loop, charges 10.8 pF within 150 ns at slow_cold
XRCPP RP RNG_B PM VDD sg13_lv_pmos w=64u l=0.13u ng=32
XRFPN RP PARK VCM VSS sg13_lv_nmos w=1u l=0.13u ; settles 10.8 pF within the reset
XRFPP RP PARK_B VCM VDD sg13_lv_pmos w=2u l=0.13u
XROPN RP SHORT OUTN VSS sg13_lv_nmos w=1u l=0.13u ; carries no signal current, minimum size
XROPP RP SHORT_B OUTN VDD sg13_lv_pmos w=2u l=0.13u
XRCNN RN RNG INX VSS sg13_lv_nmos w=32u l=0.13u ng=16
XRCNP RN RNG_B INX VDD sg13_lv_pmos w=64u l=0.13u ng=32
XRFNN RN PARK VCM VSS sg13_lv_nmos w=1u l=0.13u
XRFNP RN PARK_B VCM VDD sg13_lv_pmos w=2u l=0.13u
XRONN RN SHORT OUTP VSS sg13_lv_nmos w=1u l=0.13u
XRONP RN SHORT_B OUTP VDD sg13_lv_pmos w=2u l=0.13u

* sense the common mode, refresh after sampling
* The sense capacitors stay on the outputs through the reset and the amplify phase,
* so the output common mode is the same at the end of the reset and at sampling.
* Held by the 0.2 pF alone during the reset, it moved by several mV at slow_cold,
* and the dummy against the sensor turned that step into a signal.
XCCP CMFB OUTP cap_cmim w=11.55u l=11.55u ; 0.2 pF, holds the level during a refresh
XCSP SBP SAP cap_cmim w=28.28u l=28.28u ; 1.2 pF, six times the sense cap so that start-up converges in two refreshes
XSOPN SAP RFSH_B OUTP VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; in the CM loop, keeps its RC pole near 100 MHz
XSOPP SAP RFSH OUTP VDD sg13_lv_pmos w=8u l=0.13u ng=4
XSVPN SAP RFSH VCM VSS sg13_lv_nmos w=1u l=0.13u
XSVPP SAP RFSH_B VCM VDD sg13_lv_pmos w=2u l=0.13u
XSCP SBP RFSH_B CMFB VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; near 0.29 V, so NMOS alone
XSRP SBP RFSH VCTL VSS sg13_lv_nmos w=1u l=0.13u
XCCN CMFB OUTN cap_cmim w=11.55u l=11.55u
XCSN SBN SAN cap_cmim w=28.28u l=28.28u
XSONN SAN RFSH_B OUTN VSS sg13_lv_nmos w=4u l=0.13u ng=2
XSONP SAN RFSH OUTN VDD sg13_lv_pmos w=8u l=0.13u ng=4
XSVNN SAN RFSH VCM VSS sg13_lv_nmos w=1u l=0.13u
XSVNP SAN RFSH_B VCM VDD sg13_lv_pmos w=2u l=0.13u
XSCN SBN RFSH_B CMFB VSS sg13_lv_nmos w=4u l=0.13u ng=2
XSRN SBN RFSH VCTL VSS sg13_lv_nmos w=1u l=0.13u

* precharge the CMFB node
XPREN CMFB PRE VCTL VSS sg13_lv_nmos w=2u l=0.13u ; sets the node within the first reset
XPREP CMFB PRE_B VCTL VDD sg13_lv_pmos w=2u l=0.13u ; nearly off at 0.29 V, cancels part of the NMOS feedthrough

* load the outputs
XCLP OUTP VSS cap_cmim w=40u l=40u ; 2.4 pF, brings the sampling load to 10 pF
XCLN OUTN VSS cap_cmim w=40u l=40u
.ends ca_network
