* Fine-range noise estimate


* supply, references and bias current
Vsupply supply_source 0 {vdd}
Rsupply supply_source VDD 0.5
Vrefp refp_source 0 0.92
Rrefp refp_source REFP 20
Vrefn refn_source 0 0.32
Rrefn refn_source REFN 20
Vexh exh_source 0 1.05
Rexh exh_source EXH 10
Vexl exl_source 0 0.15
Rexl exl_source EXL 10
Ibias VDD IBIAS 10u
Ribias VDD IBIAS 10meg

* precharge level, held by a DC servo
* The servo raises the level by 1000 times the output common-mode error, so the
* output common mode sits within about 0.1 mV of VCM in both states. Its 1 F pole
* near 2e-10 Hz keeps it out of every AC and noise run, and all its parts are
* noiseless. A bisection of a fixed level failed here: on the extracted core the
* reset state's operating point fell back to ngspice's transient op, which does
* not settle through 1 Gohm, and the bisection ended 20 mV from VCM.
Vlevel level_base 0 0.3
Bservo servo_error 0 V = 1000 * ((v(outp) + v(outn)) / 2 - 0.62)
Rservo servo_error servo_slow 1g noisy=0
Cservo servo_slow 0 1
Eservo level_source level_base servo_slow 0 1
Rlevel level_source LEVEL 100

* PRE is low as after start-up, and a noiseless 1 Gohm path gives the CMFB node its DC
* level. Holding the node through the precharge switch would open the common-mode loop,
* and at the cap corners the sensor and dummy mismatch turns that common-mode noise into
* a differential error.
Rcmfb_hold xamplifier.cmfb LEVEL 1g noisy=0

* controls through kit buffers, reset, range, excitation and sampling set by the control section
Ereset reset_in 0 VDD 0 0
Erange range_in 0 VDD 0 0
Eexcite excite_in 0 VDD 0 1
Esample sample_in 0 VDD 0 1
Xbuffer_reset RST reset_in VDD 0 sg13g2_buf_2
Xbuffer_range RNG range_in VDD 0 sg13g2_buf_2
Xbuffer_pre PRE 0 VDD 0 sg13g2_buf_2
Xbuffer_exc EXC excite_in VDD 0 sg13g2_buf_2
Xbuffer_smp SMP sample_in VDD 0 sg13g2_buf_2
Xbuffer_sel2 SEL2 VDD VDD 0 sg13g2_buf_2
Xbuffer_low TIED_LOW 0 VDD 0 sg13g2_buf_2

* charge amplifier, excited, with its sampling load
Xbias IBIAS VBN VBNC VBP VBPC VCTL VBCMP VCM TIED_LOW VDD 0 bias
Xladder REFP REFN VCM T2 T3 T5 T6 T8 T0 TIED_LOW VDD 0 ref_ladder
Xexcite EXC EXH EXL EXT EXB DT DB VDD 0 exc_driver
Xamplifier PM DT DB OUTP OUTN VCM RST TIED_LOW RNG PRE TIED_LOW VBN VBNC VBP VBPC LEVEL VDD 0 ca_core
Xsample_p OUTP TOPP SMP VDD 0 boot_switch
Xsample_n OUTN TOPN SMP VDD 0 boot_switch
Xdac TOPP TOPN VCM T8 T0 T6 T2 T5 T3 SEL2 TIED_LOW TIED_LOW
+ TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW VDD 0 cdac
Xcomparator TOPP TOPN TIED_LOW COMPARE VBCMP SMP VCM VDD 0 comparator

* Noiseless 1 Gohm paths across the feedback capacitors give the amplify
* configuration an operating point. Their pole sits near 40 Hz.
Rdc_p PM OUTN 1g noisy=0
Rdc_n xamplifier.inx OUTP 1g noisy=0

* Noiseless 1 Gohm paths hold the DAC top plates, which float while SMP is low.
Rhold_p TOPP VCM 1g noisy=0
Rhold_n TOPN VCM 1g noisy=0

* boosted gates of the tracking switches, held 0.9 VDD above the input as in
* tracking, because the operating point cannot charge a boot capacitor and left
* the switches half on at the slow corners
Vboost_p boost_p xsample_p.bb dc {0.9*vdd}
Rboost_p xsample_p.g boost_p 1 noisy=0
Vboost_n boost_n xsample_n.bb dc {0.9*vdd}
Rboost_n xsample_n.g boost_n 1 noisy=0

* sensor at rest, and a 10 fF probe that measures the charge gain
Csensor_top EXT PM 10p
Csensor_bottom EXB PM 10p
Vprobe probe 0 dc 0 ac 1
Cprobe probe PM 10f

* comparator alone, inputs at VCM, for its preamplifier noise
Vpreamp preamp_in VCM dc 0 ac 1
Xpreamp preamp_in VCM TIED_LOW PREAMP_OUT VBCMP TIED_LOW VCM VDD 0 comparator

* DAC alone, top plate driven, for its sampling capacitance
Vtop dac_top VCM dc 0 ac 1
Xdac_alone dac_top VCM VCM T8 T0 T6 T2 T5 T3 SEL2 TIED_LOW TIED_LOW
+ TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW TIED_LOW VDD 0 cdac

* one 5 pF dummy unit alone, for the corner's cap_cmim value
Vunit unit_top 0 dc 0 ac 1
Xunit unit_top 0 cap_cmim w=57.74u l=57.74u

* charge held on each input node, over C_in
* The input node voltage also carries stator and output noise that reaches it through
* the sensor and Cf far above the loop bandwidth. That part moves no charge through the
* reset switches, so the held charge is summed from the plate voltages instead.
* The control section sets the gains from the measured Cf and dummy unit.
Eheld_p1 held_p1 0 PM 0 1
Eheld_p2 held_p2 held_p1 OUTN 0 0
Eheld_p3 held_p3 held_p2 EXT 0 0
Eheld_p4 held_p held_p3 EXB 0 0
Eheld_n1 held_n1 0 xamplifier.inx 0 1
Eheld_n2 held_n2 held_n1 OUTP 0 0
Eheld_n3 held_n3 held_n2 DT 0 0
Eheld_n4 held_n held_n3 DB 0 0

.options sparse gmin=1e-15

* Start the outputs at VCM, where the servo holds them. Without this start the
* operating point of the extracted core failed at fast_cold, through gmin and
* source stepping, and ngspice's transient op then ran for over 30 minutes.
.nodeset v(outp)=0.62 v(outn)=0.62

.control
let target_cm = 0.62

* settle the output common mode at VCM
op
let amplify_cm_error_mv = 1000 * abs((v(outp) + v(outn)) / 2 - target_cm)
let amplify_input_cm = (v(pm) + v(xamplifier.inx)) / 2
let amplify_output_cm = (v(outp) + v(outn)) / 2
echo "amplify_output_cm_v = $&amplify_output_cm"
echo "amplify_input_cm_v = $&amplify_input_cm"
echo "amplify_cm_error_mv = $&amplify_cm_error_mv"

* measure the charge gain, then the output noise, in amplify
ac lin 1 10k 10k
let gain = abs(v(outp) - v(outn))
let feedback_pf = 10e-3 / gain
echo "feedback_pf = $&feedback_pf"
set feedback_pf = "$&feedback_pf"
noise v(outp, outn) vprobe dec 20 10k 10g
let ota_output_v = onoise_total
echo "noise_ota_output_v = $&ota_output_v"

* preamplifier noise referred to its input
ac lin 1 10k 10k
let preamp_gain = abs(v(xpreamp.op) - v(xpreamp.on))
echo "preamp_gain = $&preamp_gain"

set preamp_gain = "$&preamp_gain"
noise v(xpreamp.op, xpreamp.on) vpreamp dec 20 10k 10g
let preamp_input_v = onoise_total / $preamp_gain
echo "noise_preamp_input_v = $&preamp_input_v"

* DAC sampling capacitance at 1 MHz
ac lin 1 1meg 1meg
let dac_pf = 1e12 * abs(i(vtop)) / (2 * pi * 1e6)
echo "dac_capacitance_pf = $&dac_pf"
let dummy_pf = 2e12 * abs(i(vunit)) / (2 * pi * 1e6)
echo "dummy_plate_pf = $&dummy_pf"

* set the held-charge sums
let input_pf = 21
let sensor_pf = 10
let node_gain = 1 + $feedback_pf / input_pf
let output_gain = -$feedback_pf / input_pf
let sensor_gain = -sensor_pf / input_pf
let dummy_gain = -dummy_pf / input_pf
let dummy_node_gain = node_gain + (2 * dummy_pf - 2 * sensor_pf) / input_pf
alter eheld_p1 gain = $&node_gain
alter eheld_p2 gain = $&output_gain
alter eheld_p3 gain = $&sensor_gain
alter eheld_p4 gain = $&sensor_gain
alter eheld_n1 gain = $&dummy_node_gain
alter eheld_n2 gain = $&output_gain
alter eheld_n3 gain = $&dummy_gain
alter eheld_n4 gain = $&dummy_gain

* reset noise held on the input nodes, in the state at the end of the reset
alter ereset gain = 1
alter eexcite gain = 0
alter esample gain = 0
* release the gates as SMP opens the switches
alter rboost_p = 1e12
alter rboost_n = 1e12
op
let reset_cm_error_mv = 1000 * abs((v(outp) + v(outn)) / 2 - target_cm)
echo "reset_cm_error_mv = $&reset_cm_error_mv"
noise v(held_p, held_n) vprobe dec 20 10k 10g
let reset_input_v = onoise_total
echo "noise_reset_input_v = $&reset_input_v"
.endc
.end
