* Power at 250 kS/s

* timing: reset released at 1.0 us, first conversion from the clock edge at 1.125 us
.param trelease=1.0u tfirst=1.125u tstop={tfirst+12u+10n} rangelevel=0

.include $ROOT/analog/abbacap.spice
.include $ROOT/rtl/abbacap_ctrl.spice
.include $ROOT/benches/converter_fixture.inc

* sensor at half of full scale
Vdcap dcap 0 0.5

.save v(VDD) v(REFP) v(REFN) v(EXH) v(EXL) v(IBIAS) i(vmeter_vdd) i(vmeter_refp)
+ i(vmeter_refn) i(vmeter_exh) i(vmeter_exl) i(vmeter_ibias)
.tran 10n {tstop} uic

.control
run

* average each pin's power over two whole conversions after the warm-up
let pin_vdd = v(VDD) * i(vmeter_vdd)
let pin_refp = v(REFP) * i(vmeter_refp)
let pin_refn = v(REFN) * i(vmeter_refn)
let pin_exh = v(EXH) * i(vmeter_exh)
let pin_exl = v(EXL) * i(vmeter_exl)
let pin_ibias = v(IBIAS) * i(vmeter_ibias)
meas tran vdd_w avg pin_vdd from=5.125u to=13.125u
meas tran refp_w avg pin_refp from=5.125u to=13.125u
meas tran refn_w avg pin_refn from=5.125u to=13.125u
meas tran exh_w avg pin_exh from=5.125u to=13.125u
meas tran exl_w avg pin_exl from=5.125u to=13.125u
meas tran ibias_w avg pin_ibias from=5.125u to=13.125u

* A pin that returns current still costs its source power, so count magnitudes.
let total_mw = 1000 * (abs(vdd_w) + abs(refp_w) + abs(refn_w) + abs(exh_w) + abs(exl_w) + abs(ibias_w))
let vdd_mw = 1000 * vdd_w
let references_mw = 1000 * (abs(refp_w) + abs(refn_w) + abs(exh_w) + abs(exl_w))
echo "vdd_mw = $&vdd_mw"
echo "references_mw = $&references_mw"
echo "total_mw = $&total_mw"
.endc
.end
