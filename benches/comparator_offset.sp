Comparator input-referred offset by bisection on the strobe

.include $ROOT/analog/bias.spice

* supply and bias current, as on the board
Vsupply supply_source 0 {vdd}
Rsupply supply_source VDD 0.5
Ibias VDD IBIAS 10u
Ribias VDD IBIAS 10meg
Vcm VCM 0 0.62

* top plates about VCM, set by the control section before every trial
Vinp INP 0 dc 0.62
Vinn INN 0 dc 0.62

* controls through kit buffers
* SMP falls at 2 ns, so the preamplifier gates join the top plates about 1 ns
* later (2 ns at slow_cold). The strobe follows 62.5 ns after SMP falls, half
* a 4 MHz clock, as the first decision of a conversion does, because the
* band-limited preamplifier needs several of its 10 ns time constants to settle.
Vsmp smp_in 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
Vclk clk_in 0 PWL(0 0 64.5n 0 64.55n {vdd})
Xbuffer_smp SMP smp_in VDD 0 sg13g2_buf_2
Xbuffer_clk CLK clk_in VDD 0 sg13g2_buf_2
Xbuffer_low LOW 0 VDD 0 sg13g2_buf_2

* bias and device under test
Xbias IBIAS VBN VBNC VBP VBPC VCTL VBCMP VCM LOW VDD 0 bias
Xdut INP INN CLK OUT VBCMP SMP VCM VDD 0 comparator

.options method=gear reltol=1e-4 rshunt=1e12
.save v(OUT) v(xdut.op) v(xdut.on)

.control
let input_low = -0.03
let input_high = 0.03
let input_mid = 0
let decision = 0
let trial = 0
let preamp_mv = 0

* bisect the differential input until the decision flips, to about 2 uV
* A 1 ns print step lets the solver take its own steps between edges. Steps of
* 200 ps, 50 ps and 20 ps moved the nominal flip point by 2, 7 and 18 uV and took
* up to five times as long.
while trial < 15
  let input_mid = (input_low + input_high) / 2
  let plus_level = 0.62 + input_mid / 2
  let minus_level = 0.62 - input_mid / 2
  alter vinp dc = $&plus_level
  alter vinn dc = $&minus_level
  tran 1n 72n
  meas tran decision find v(OUT) at=71n
  meas tran preamp_plus find v(xdut.op) at=64n
  meas tran preamp_minus find v(xdut.on) at=64n
  let preamp_mv = 1000 * (preamp_plus - preamp_minus)
  if decision > 0.6
    let input_high = input_mid
  else
    let input_low = input_mid
  end
  destroy all
  let trial = trial + 1
end

* report the flip point and the preamplifier output just before the last strobe
let offset_mv = 1000 * (input_low + input_high) / 2
let interval_uv = 1e6 * (input_high - input_low)
echo "offset_mv = $&offset_mv"
echo "interval_uv = $&interval_uv"
echo "preamp_output_mv = $&preamp_mv"
.endc
.end
