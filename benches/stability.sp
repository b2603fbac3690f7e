Charge amplifier loop stability

.include $ROOT/analog/ca_core.spice

* supply, references and bias current
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vcms vcms 0 0.62
Rcm vcms vcm 50
Vexhs exhs 0 1.05
Rexh exhs exh 50
Vexls exls 0 0.15
Rexl exls exl 50
Ibias 0 ibias 10u
Rbias ibias 0 100meg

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
Xbias ibias vbn vbnc vbp vbpc vctlbias vbcmp vdd 0 bias
Xexc exc exh exl ext exb dt db vdd 0 exc_driver
Xota pm inx ap an cmfb vbn vbnc vbp vbpc vdd 0 ota_fc
Xnet pm inx outp outn cmfb dt db vcm rst 0 rng pre 0 vctl vdd 0 ca_network

* loop probes, voltage in series and current into the OTA side
Vprobep outp ap dc 0 ac 1
Vproben outn an dc 0 ac 1 180
Iprobep 0 ap dc 0 ac 0
Iproben 0 an dc 0 ac 0 180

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

* sampling network, tracking throughout and bottom plates held at VCM
Vrefps refps 0 0.92
Rrefp refps refp 50
Vrefns refns 0 0.32
Rrefn refns refn 50
Vt6s t6s 0 0.77
Rt6 t6s t6 50
Vt5s t5s 0 0.695
Rt5 t5s t5 50
Vt3s t3s 0 0.545
Rt3 t3s t3 50
Vt2s t2s 0 0.47
Rt2 t2s t2 50
Xsample_p outp topp smp vdd 0 boot_switch
Xsample_n outn topn smp vdd 0 boot_switch
Xdac topp topn vcm refp refn t6 t2 t5 t3 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 cdac
Vsmps smps 0 {vdd}
Xbsmp smp smps vdd 0 sg13g2_buf_2

* boosted gates of the tracking switches, which hold no DC level of their own
.nodeset v(xsample_p.bt)=1.8 v(xsample_p.g)=1.8 v(xsample_n.bt)=1.8 v(xsample_n.g)=1.8
.nodeset v(xsample_p2.bt)=1.8 v(xsample_p2.g)=1.8 v(xsample_n2.bt)=1.8 v(xsample_n2.g)=1.8

* Give every node 1 Tohm to ground. The floating switch and bootstrap nodes leave
* the operating point near singular at slow_cold, where gmin stepping then fails.
.options method=gear reltol=1e-4 rshunt=1e12

.control
let vcm_target = 0.62
let rst_list = vector(4) * 0
let rng_list = vector(4) * 0
let rst_list[0] = 1
let rst_list[1] = 1
let rng_list[1] = 1
let rng_list[3] = 1
let margin = vector(4) * 0
let cm_out = vector(4) * 0
let cm_in = vector(4) * 0
set tv_suffix = .tv
let config = 0

* differential margins with the CMFB node held by the precharge switch
while config < 4
  let rst_now = rst_list[config]
  let rng_now = rng_list[config]
  alter erstdc gain = $&rst_now
  alter erngs gain = $&rng_now
  echo configuration reset $&rst_now coarse $&rng_now

  * bisect the precharge level until the output common mode sits at VCM
  let level_low = 0.1
  let level_high = 0.7
  let search_step = 0
  while search_step < 24
    let level = (level_low + level_high) / 2
    alter vctls dc = $&level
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
  let out_now = (v(outp) + v(outn)) / 2
  let in_now = (v(pm) + v(inx)) / 2
  let cm_out[config] = out_now
  let cm_in[config] = in_now
  echo precharge level $&level output cm $&out_now input cm $&in_now

  * voltage injection
  alter vprobep acmag = 1
  alter vproben acmag = 1
  alter iprobep acmag = 0
  alter iproben acmag = 0
  ac dec 20 10k 2g
  let tv = -(v(ap) - v(an)) / (v(outp) - v(outn))
  set voltage_plot = $curplot

  * current injection
  alter vprobep acmag = 0
  alter vproben acmag = 0
  alter iprobep acmag = 1
  alter iproben acmag = 1
  ac dec 20 10k 2g
  let idm = -(i(vprobep) - i(vproben)) / 2
  let ti = (1 - idm) / idm

  * loop gain and its crossing
  set tv_name = "$voltage_plot$tv_suffix"
  let tv = $tv_name
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let mag = abs(loop)
  let phase = cph(loop) * 180 / pi
  let n = 1
  let found = 0
  while n < length(mag)
    if mag[n] < 1
      let x = ln(mag[n - 1]) / (ln(mag[n - 1]) - ln(mag[n]))
      let crossing = phase[n - 1] + x * (phase[n] - phase[n - 1])
      let ugf = frequency[n - 1] * exp(x * ln(frequency[n] / frequency[n - 1]))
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
  let dc_gain = mag[0]
  let margin_now = margin[config]
  echo unity gain $&ugf Hz, dc gain $&dc_gain, margin $&margin_now deg
  alter vprobep acmag = 1
  alter vproben acmag = 1
  alter iprobep acmag = 0
  alter iproben acmag = 0
  let config = config + 1
end

* common-mode step in the fine range after a real reset and refresh
* The PRE pulse moves the charge stored on the CMFB node, so the output
* common mode answers with the closed-loop step response. Its overshoot Mp
* gives zeta = -ln(Mp) / sqrt(pi^2 + ln(Mp)^2), and the margin follows from
* the two-pole relation PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
* A response without overshoot is reported as zeta = 1, PM = 76.3 deg.
alter vprobep acmag = 0
alter vproben acmag = 0
echo running common-mode step
tran 0.5n 5.5u
linearize v(outp2) v(outn2)
let cm = (v(outp2) + v(outn2)) / 2
let before = cm[floor(4.99u / 0.5n + 0.5)]
let after = cm[floor(5.45u / 0.5n + 0.5)]
let window = cm[floor(5u / 0.5n + 0.5), floor(5.45u / 0.5n + 0.5)]
if after < before
  let peak = vecmin(window)
  let overshoot = (after - peak) / (before - after)
else
  let peak = vecmax(window)
  let overshoot = (peak - after) / (after - before)
end
let step_mv = 1000 * (after - before)
echo common-mode step $&step_mv mV, overshoot $&overshoot
if overshoot > 1e-3
  let zeta = -ln(overshoot) / sqrt(pi^2 + ln(overshoot)^2)
else
  let zeta = 1
end
let pm_cm = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))

* report, voided when the operating point missed VCM
let cm_bad = 0
let k = 0
while k < 4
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
  let cm_reset_in = cm_in[1]
  let cm_reset_out = cm_out[1]
  let cm_fine_in = cm_in[2]
  let cm_fine_out = cm_out[2]
  let cm_coarse_in = cm_in[3]
  let cm_coarse_out = cm_out[3]
  echo "pm_reset_deg = $&pm_reset"
  echo "reset_input_cm_v = $&cm_reset_in"
  echo "reset_output_cm_v = $&cm_reset_out"
  echo "pm_fine_deg = $&pm_fine"
  echo "fine_input_cm_v = $&cm_fine_in"
  echo "fine_output_cm_v = $&cm_fine_out"
  echo "pm_coarse_deg = $&pm_coarse"
  echo "coarse_input_cm_v = $&cm_coarse_in"
  echo "coarse_output_cm_v = $&cm_coarse_out"
  echo "pm_cm_deg = $&pm_cm"
  echo "cm_step_mv = $&step_mv"
end
.endc
.end
