Charge amplifier loop stability

.include $ROOT/benches/amplifier_fixture.inc

* supply
Vsup vsup 0 {vdd}

* precharge level, swept by the control section
Vctls vctls 0 0.29
Rctl vctls vctl 100

* static controls through kit buffers for the opened copy
Erstdc rsts 0 vdd 0 1
Epredc pres 0 vdd 0 1
Erngs rngs 0 vdd 0 0
Vexcs excs 0 0
Xbrst rst rsts vdd 0 sg13g2_buf_2
Xbpre pre pres vdd 0 sg13g2_buf_2
Xbrng rng rngs vdd 0 sg13g2_buf_2
Xbexc exc excs vdd 0 sg13g2_buf_2

* conversion controls for the whole ca_core, fine range
* PRE is pulsed for 2 ns in the amplify phase while VCTL sits 50 mV high,
* which puts a charge step on the CMFB node.
Vrstt rstts 0 pulse({vdd} 0 499n 1n 1n 3499n 4u)
Vpret pretts 0 pwl(0 {vdd} 499n {vdd} 500n 0 5u 0 5.001u {vdd} 5.003u {vdd} 5.004u 0)
Vctlt vctlt vctl pulse(0 0.05 4.9u 1n 1n 1u 8u)
Xbrstt rstt rstts vdd 0 sg13g2_buf_2
Xbpret pret pretts vdd 0 sg13g2_buf_2

* ca_core opened at the OTA outputs for the loop probes
* The opened copy joins the two leaf cells, so it leaves out the tracks that join them in ca_core.
Xbias ibias vbn vbnc vbp vbpc vctlbias vbcmp vcm 0 vdd 0 bias
Xexc exc exh exl ext exb dt db vdd 0 exc_driver
Xota pm inx ap an cmfb vbn vbnc vbp vbpc vdd 0 ota_fc
Xnet pm inx outp outn cmfb dt db vcm rst 0 rng pre 0 vctl vdd 0 ca_network

* loop probes, voltage in series and current into the OTA side
* The control section sets the phase of the N side: 180 deg for the differential
* loop, 0 deg for the common-mode loop.
Vprobep outp ap dc 0 ac 1
Vproben outn an dc 0 ac 1 180
Iprobep 0 ap dc 0 ac 0
Iproben 0 an dc 0 ac 0 180

* CMFB level for the common-mode loop, through a noiseless 1 Gohm path
* In amplify the CMFB switches are static and nothing sets the node's DC level.
* The differential configurations bisect this level together with VCTL; the
* common-mode configurations let a DC servo set it while the precharge switch is off.
Vholds hold_base 0 0.29
Rhold holds cmfb 1g noisy=0
* DC servo of that level, switched in by the gain of Eservo
* A fixed level through 1 Gohm puts the common-mode loop on a knife edge, where the
* operating point of the extracted core failed at slow_cold. The servo raises the
* level by 1000 times the output common-mode error, and its 1 F pole near 2e-10 Hz
* keeps it out of every AC run.
Bservo servo_error 0 V = 1000 * ((v(outp) + v(outn)) / 2 - 0.62)
Rservo servo_error servo_slow 1g noisy=0
Cservo servo_slow 0 1
Eservo holds hold_base servo_slow 0 0

* whole ca_core for the common-mode step
Xamp pm2 dt db outp2 outn2 vcm rstt 0 0 pret 0 vbn vbnc vbp vbpc vctlt vdd 0 ca_core
Ctop2 ext pm2 10p
Cbot2 exb pm2 10p
Xsample_p2 outp2 topp2 smp vdd 0 boot_switch
Xsample_n2 outn2 topn2 smp vdd 0 boot_switch
Xdac2 topp2 topn2 vcm refp refn t6 t2 t5 t3 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 cdac

* DC paths across the feedback capacitors, so the amplify operating point exists
Rdcp pm outn 10meg
Rdcn inx outp 10meg

* sensor
Ctop ext pm 10p
Cbot exb pm 10p

* sampling switches tracking throughout
Vsmps smps 0 {vdd}

* boosted gates of the tracking switches
* The operating point cannot charge a boot capacitor, so a nodeset left each gate
* near VDD, which at slow_hot is 0.41 V above the outputs. The switches then half
* hid the DAC from the loop, and the fine loop crossed over at 6.2 MHz where a
* transient kick settled with 35 ns. Each gate is held 0.9 VDD above its boot
* capacitor's lower plate instead, as in tracking, and follows it in AC.
Vboost_p xsample_p.g xsample_p.bb dc {0.9*vdd}
Vboost_n xsample_n.g xsample_n.bb dc {0.9*vdd}
Vboost_p2 xsample_p2.g xsample_p2.bb dc {0.9*vdd}
Vboost_n2 xsample_n2.g xsample_n2.bb dc {0.9*vdd}

.control
set wr_singlescale
set wr_vecnames
set loop_names = ( reset_fine reset_coarse fine coarse common_mode_fine common_mode_coarse )
let vcm_target = 0.62
let configs = 6
let rst_list = vector(6) * 0
let rng_list = vector(6) * 0
let pre_list = vector(6) * 0
let cm_list = vector(6) * 0
let rst_list[0] = 1
let rst_list[1] = 1
let rng_list[1] = 1
let rng_list[3] = 1
let rng_list[5] = 1
let pre_list[0] = 1
let pre_list[1] = 1
let pre_list[2] = 1
let pre_list[3] = 1
let cm_list[4] = 1
let cm_list[5] = 1
let margin = vector(6) * 0
let crossover = vector(6) * 0
let cm_out = vector(6) * 0
let cm_in = vector(6) * 0
let levels = vector(6) * 0
set tv_suffix = .tv
let config = 0

* configurations 0 to 3: differential loop in reset (fine, coarse) and amplify
* (fine, coarse), CMFB node held by the precharge switch
* configurations 4 and 5: common-mode loop in amplify (fine, coarse), precharge
* switch off and the CMFB node held through Rhold
while config < configs
  let rst_now = rst_list[config]
  let rng_now = rng_list[config]
  let pre_now = pre_list[config]
  let cm_now = cm_list[config]
  alter erstdc gain = $&rst_now
  alter erngs gain = $&rng_now
  alter epredc gain = $&pre_now
  if cm_now = 1
    let sense = 1
    alter vproben acphase = 0
    alter iproben acphase = 0
    echo configuration common mode, coarse $&rng_now
  else
    let sense = -1
    alter vproben acphase = 180
    alter iproben acphase = 180
    echo configuration differential, reset $&rst_now coarse $&rng_now
  end

  if cm_now = 1
    * let the servo set the level behind Rhold, from the fine differential level
    * Through Rhold the level also carries the node's leakage, which moves it by
    * some tens of mV at tt and by more than 0.2 V at fast_cold.
    let level = levels[2]
    alter vctls dc = $&level
    alter vholds dc = $&level
    alter eservo gain = 1
    op
    let level = v(holds)
  else
    * bisect the CMFB level until the output common mode sits at VCM
    * Both sources move together, so Rhold carries no current while PRE holds the node.
    let level_low = 0.1
    let level_high = 0.7
    let search_step = 0
    while search_step < 24
      let level = (level_low + level_high) / 2
      alter vctls dc = $&level
      alter vholds dc = $&level
      op
      let cm_error = (v(outp) + v(outn)) / 2 - vcm_target
      if cm_error > 0
        let level_low = level
      else
        let level_high = level
      end
      if abs(cm_error) < 0.002
        break
      end
      let search_step = search_step + 1
    end
  end
  let out_now = (v(outp) + v(outn)) / 2
  let in_now = (v(pm) + v(inx)) / 2
  let cm_out[config] = out_now
  let cm_in[config] = in_now
  let levels[config] = level
  let node_now = v(cmfb)
  echo CMFB level $&level node $&node_now output cm $&out_now input cm $&in_now

  * voltage injection
  alter vprobep acmag = 1
  alter vproben acmag = 1
  alter iprobep acmag = 0
  alter iproben acmag = 0
  ac dec 20 10k 2g
  let tv = -(v(ap) + sense * v(an)) / (v(outp) + sense * v(outn))
  set voltage_plot = $curplot

  * current injection
  alter vprobep acmag = 0
  alter vproben acmag = 0
  alter iprobep acmag = 1
  alter iproben acmag = 1
  ac dec 20 10k 2g
  let idm = -(i(vprobep) + sense * i(vproben)) / 2
  let ti = (1 - idm) / idm

  * loop gain and its crossing
  set tv_name = "$voltage_plot$tv_suffix"
  let tv = $tv_name
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let mag = abs(loop)
  let phase = cph(loop) * 180 / pi
  let n = 1
  let found = 0
  let ugf = 0
  while n < length(mag)
    if mag[n] < 1
      let x = ln(mag[n - 1]) / (ln(mag[n - 1]) - ln(mag[n]))
      let crossing = phase[n - 1] + x * (phase[n] - phase[n - 1])
      let ugf = real(frequency[n - 1]) * exp(x * ln(real(frequency[n]) / real(frequency[n - 1])))
      let found = 1
      break
    end
    let n = n + 1
  end
  if found = 1
    let margin[config] = 180 + crossing
  else
    let margin[config] = 0
  end
  let crossover[config] = real(ugf)
  let dc_gain = mag[0]
  let margin_now = margin[config]
  echo unity gain $&ugf Hz, gain at 10 kHz $&dc_gain, margin $&margin_now deg

  * keep the loop gain for the datasheet's plot
  let position = config + 1
  set loop_name = $loop_names[$&position]
  wrdata loop_gain_{$loop_name}.txt mag phase

  alter vprobep acmag = 1
  alter vproben acmag = 1
  alter iprobep acmag = 0
  alter iproben acmag = 0
  let config = config + 1
end

* common-mode step in the fine range after a real reset and refresh, as a cross-check
* The PRE pulse moves the charge stored on the CMFB node, so the output
* common mode answers with the closed-loop step response. Its overshoot Mp
* gives zeta = -ln(Mp) / sqrt(pi^2 + ln(Mp)^2), and the margin follows from
* the two-pole relation PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
* A response without overshoot is reported as zeta = 1, PM = 76.3 deg.
* While PRE is on, the switch forces the CMFB node and the output runs past its
* final value. Where that run dominates the small step (slow_cold), the formula
* reads the recovery as overshoot, so the overshoot of the recovery itself, after
* the switch has opened, is printed beside it.
alter eservo gain = 0
alter vprobep acmag = 0
alter vproben acmag = 0
alter erstdc gain = 0
alter erngs gain = 0
alter epredc gain = 1
let fine_level = levels[2]
alter vctls dc = $&fine_level
alter vholds dc = $&fine_level
echo running common-mode step
tran 0.5n 5.5u
linearize v(outp2) v(outn2)
let cm = (v(outp2) + v(outn2)) / 2
let first = floor(5u / 0.5n + 0.5)
let last = floor(5.45u / 0.5n + 0.5)
let before = cm[floor(4.99u / 0.5n + 0.5)]
let after = cm[last]
let window = cm[first, last]
if after < before
  let peak = vecmin(window)
  let overshoot = (after - peak) / (before - after)
  let beyond = after - cm
else
  let peak = vecmax(window)
  let overshoot = (peak - after) / (after - before)
  let beyond = cm - after
end
let step_mv = 1000 * (after - before)
echo common-mode step $&step_mv mV, overshoot $&overshoot
if overshoot > 1e-3
  let zeta = -ln(overshoot) / sqrt(pi^2 + ln(overshoot)^2)
else
  let zeta = 1
end
let pm_step = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))

* find the furthest run past the final value, then the recovery's own overshoot
let peak_index = first
let k = first
while k <= last
  if beyond[k] > beyond[peak_index]
    let peak_index = k
  end
  let k = k + 1
end
let run_past = beyond[peak_index]
let rebound = -vecmin(beyond[peak_index, last])
if run_past > 1e-6
  let recovery_overshoot = 100 * max(rebound, 0) / run_past
else
  let recovery_overshoot = 0
end
let run_past_mv = 1000 * run_past

* report, voided when an operating point missed VCM
let cm_bad = 0
let k = 0
while k < configs
  if abs(cm_out[k] - vcm_target) > 0.02
    let cm_bad = 1
  end
  let k = k + 1
end
if cm_bad = 1
  echo ERROR output common mode more than 20 mV from VCM, margins not reported
else
  let pm_reset = min(margin[0], margin[1])
  let pm_fine = margin[2]
  let pm_coarse = margin[3]
  let pm_cm = min(margin[4], margin[5])
  let pm_cm_fine = margin[4]
  let pm_cm_coarse = margin[5]
  let ugf_fine = crossover[2] / 1e6
  let ugf_coarse = crossover[3] / 1e6
  let ugf_cm_fine = crossover[4] / 1e6
  let ugf_cm_coarse = crossover[5] / 1e6
  let cm_reset_in = cm_in[1]
  let cm_reset_out = cm_out[1]
  let cm_fine_in = cm_in[2]
  let cm_fine_out = cm_out[2]
  let cm_coarse_in = cm_in[3]
  let cm_coarse_out = cm_out[3]
  let cm_loop_fine_in = cm_in[4]
  let cm_loop_fine_out = cm_out[4]
  let cm_loop_coarse_in = cm_in[5]
  let cm_loop_coarse_out = cm_out[5]
  echo "pm_reset_deg = $&pm_reset"
  echo "reset_input_cm_v = $&cm_reset_in"
  echo "reset_output_cm_v = $&cm_reset_out"
  echo "pm_fine_deg = $&pm_fine"
  echo "crossover_fine_mhz = $&ugf_fine"
  echo "fine_input_cm_v = $&cm_fine_in"
  echo "fine_output_cm_v = $&cm_fine_out"
  echo "pm_coarse_deg = $&pm_coarse"
  echo "crossover_coarse_mhz = $&ugf_coarse"
  echo "coarse_input_cm_v = $&cm_coarse_in"
  echo "coarse_output_cm_v = $&cm_coarse_out"
  echo "pm_cm_fine_deg = $&pm_cm_fine"
  echo "crossover_cm_fine_mhz = $&ugf_cm_fine"
  echo "cm_fine_input_cm_v = $&cm_loop_fine_in"
  echo "cm_fine_output_cm_v = $&cm_loop_fine_out"
  echo "pm_cm_coarse_deg = $&pm_cm_coarse"
  echo "crossover_cm_coarse_mhz = $&ugf_cm_coarse"
  echo "cm_coarse_input_cm_v = $&cm_loop_coarse_in"
  echo "cm_coarse_output_cm_v = $&cm_loop_coarse_out"
  echo "pm_cm_deg = $&pm_cm"
  echo "cm_step_mv = $&step_mv"
  echo "pm_cm_step_deg = $&pm_step"
  echo "cm_step_run_past_mv = $&run_past_mv"
  echo "cm_step_recovery_overshoot_pct = $&recovery_overshoot"
end
.endc
.end
