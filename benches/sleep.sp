* Sleep power

* timing: reset released at 1 us with EN low, bias current on at 7 us
.param trelease=1.0u rangelevel=0 tstop=12u

.include $ROOT/analog/abbacap.spice
.include $ROOT/rtl/abbacap_ctrl.spice
.include $ROOT/benches/sleep_fixture.inc

* EN low throughout, so the control resets into sleep
Venable enable_source 0 0

* host bias current in uA: off, then 10 uA
Vibias ibias_ua 0 PWL(0 0 7u 0 7.1u 10)

* sensor at rest
Vdcap dcap 0 0

.save v(VDD) v(REFP) v(REFN) v(EXH) v(EXL) v(IBIAS) i(vmeter_vdd) i(vmeter_refp)
+ i(vmeter_refn) i(vmeter_exh) i(vmeter_exl) i(vmeter_ibias) v(xabbacap.pd)
+ v(xabbacap.vbn) v(xabbacap.vbnc) v(xabbacap.vctl) v(xabbacap.vbcmp)
+ v(xabbacap.vbp) v(xabbacap.vbpc)
.tran 10n {tstop} uic

.control
run

* pin power, IBIAS off from 5 to 7 us and on from 10 to 12 us
let pin_vdd = v(VDD) * i(vmeter_vdd)
let pin_refp = v(REFP) * i(vmeter_refp)
let pin_refn = v(REFN) * i(vmeter_refn)
let pin_exh = v(EXH) * i(vmeter_exh)
let pin_exl = v(EXL) * i(vmeter_exl)
let pin_ibias = v(IBIAS) * i(vmeter_ibias)
meas tran vdd_off avg pin_vdd from=5u to=7u
meas tran refp_off avg pin_refp from=5u to=7u
meas tran refn_off avg pin_refn from=5u to=7u
meas tran exh_off avg pin_exh from=5u to=7u
meas tran exl_off avg pin_exl from=5u to=7u
meas tran ibias_off avg pin_ibias from=5u to=7u
meas tran vdd_on avg pin_vdd from=10u to=12u
meas tran refp_on avg pin_refp from=10u to=12u
meas tran refn_on avg pin_refn from=10u to=12u
meas tran exh_on avg pin_exh from=10u to=12u
meas tran exl_on avg pin_exl from=10u to=12u
meas tran ibias_on avg pin_ibias from=10u to=12u

* A pin that returns current still costs its source power, so count magnitudes.
let off_uw = 1e6 * (abs(vdd_off) + abs(refp_off) + abs(refn_off) + abs(exh_off) + abs(exl_off) + abs(ibias_off))
let on_uw = 1e6 * (abs(vdd_on) + abs(refp_on) + abs(refn_on) + abs(exh_on) + abs(exl_on) + abs(ibias_on))
let sleep_power_uw = off_uw
if on_uw > off_uw
  let sleep_power_uw = on_uw
end
echo "sleep_off_uw = $&off_uw"
echo "sleep_on_uw = $&on_uw"
echo "sleep_power_uw = $&sleep_power_uw"

* distance of PD and every bias line from its tie, summed
let tie_error = abs(v(VDD) - v(xabbacap.pd)) + abs(v(xabbacap.vbn)) + abs(v(xabbacap.vbnc))
+ + abs(v(xabbacap.vctl)) + abs(v(xabbacap.vbcmp)) + abs(v(VDD) - v(xabbacap.vbp))
+ + abs(v(VDD) - v(xabbacap.vbpc))
meas tran tie_off max tie_error from=5u to=7u
meas tran tie_on max tie_error from=10u to=12u
let tie_error_mv = 1000 * tie_off
if tie_on > tie_off
  let tie_error_mv = 1000 * tie_on
end
echo "tie_error_mv = $&tie_error_mv"

* Void the run unless every line sits within 20 mV of its tie in both windows: the
* gate then never rises, and the measure that finds its edge fails.
let held = (tie_off lt 0.02) * (tie_on lt 0.02)
let tie_gate = held * (time gt 11u)
meas tran ties_held_s when tie_gate=0.5 rise=1
echo "ties_held_s = $&ties_held_s"
.endc
.end
