Sampling switch linearity into the DAC

* supply, as on the board
Vsupply supply_source 0 {vdd}
Rsupply supply_source VDD 0.5

* amplifier outputs about VCM
* Five cycles of 1 us from 200 ns, one for each Vd of -0.55, -0.275, 0, 0.275
* and 0.55 V. Each cycle starts at the opposite full scale and steps to its
* level 100 ns after SMP rises, which leaves 500 ns of tracking before SMP falls.
Vdiff diff 0 PWL(0 0.55 300n 0.55 301n -0.55
+ 1200n -0.55 1201n 0.55 1300n 0.55 1301n -0.275
+ 2200n -0.275 2201n -0.55 2300n -0.55 2301n 0
+ 3200n 0 3201n -0.55 3300n -0.55 3301n 0.275
+ 4200n 0.275 4201n -0.55 4300n -0.55 4301n 0.55)
Bsource_p source_p 0 V = 0.62 + v(diff) / 2
Bsource_n source_n 0 V = 0.62 - v(diff) / 2

* Each side's source resistance is the fine range's closed-loop output
* resistance, 1 / (beta gm1) with beta 0.15 and gm1 2.4 mS.
Rsource_p source_p OUTP 2.8k
Rsource_n source_n OUTN 2.8k

* SMP through a kit buffer, high for 600 ns of each cycle
Vsmp smp_in 0 PWL(0 0 200n 0 200.05n {vdd} 800n {vdd} 800.05n 0
+ 1200n 0 1200.05n {vdd} 1800n {vdd} 1800.05n 0
+ 2200n 0 2200.05n {vdd} 2800n {vdd} 2800.05n 0
+ 3200n 0 3200.05n {vdd} 3800n {vdd} 3800.05n 0
+ 4200n 0 4200.05n {vdd} 4800n {vdd} 4800.05n 0)
Xbuffer_smp SMP smp_in VDD 0 sg13g2_buf_2

* switches into the DAC's top plates, 2.56 pF and 0.15 pF of parasitic a side
Xsample_p OUTP TOPP SMP VDD 0 boot_switch
Xsample_n OUTN TOPN SMP VDD 0 boot_switch
Cdac_p TOPP 0 2.71p
Cdac_n TOPN 0 2.71p

.options method=gear reltol=1e-4 rshunt=1e12
.save v(TOPP) v(TOPN) v(OUTP) v(OUTN)
.tran 1n 5.2u

.control
run
linearize v(TOPP) v(TOPN) v(OUTP) v(OUTN)

* read each held level 300 ns after SMP falls, and the tracking error before it
let levels = vector(5)
let held = vector(5)
let track_error = vector(5)
let cycle = 0
while cycle < 5
  let levels[cycle] = 0.275 * (cycle - 2)
  let index = floor((200n + 1u * cycle + 900n) / 1n + 0.5)
  let held[cycle] = v(TOPP)[index] - v(TOPN)[index]
  let index = floor((200n + 1u * cycle + 599n) / 1n + 0.5)
  let track_error[cycle] = (v(TOPP)[index] - v(TOPN)[index]) - (v(OUTP)[index] - v(OUTN)[index])
  let cycle = cycle + 1
end

* fit a straight line and take the largest residual
let level_mean = mean(levels)
let held_mean = mean(held)
let gain = mean((levels - level_mean) * (held - held_mean)) / mean((levels - level_mean) * (levels - level_mean))
let offset = held_mean - gain * level_mean
let residual = held - (offset + gain * levels)
let error_mv = 1000 * vecmax(abs(residual))
let offset_mv = 1000 * offset
let track_error_mv = 1000 * vecmax(abs(track_error))
echo "error_mv = $&error_mv"
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"
echo "track_error_mv = $&track_error_mv"
.endc
.end
