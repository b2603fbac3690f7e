* Wake from sleep

* timing: reset released at 1 us with EN low, EN rising between clock edges
* A two-clock pulse at ten1 gives one word at +0.5 pF, a second at ten2 one word at
* -0.1 pF, and from ten3 EN stays high. The word of that wake is followed by
* free-running words at +0.5 pF and -0.1 pF. A wake word comes 38 clocks after the
* first edge that sees EN high.
.param trelease=1.0u rangelevel=0
.param ten1=7.25u ten2=17.75u ten3=28.25u
.param tword3={ten3+125n+38*250n} tstop={tword3+8u+300n}

.include $ROOT/analog/abbacap.spice
.include $ROOT/rtl/abbacap_ctrl.spice
.include $ROOT/benches/sleep_fixture.inc

* enable pulses
Venable enable_source 0 PWL(0 0 {ten1} 0 {ten1+1n} {vdd} {ten1+500n} {vdd} {ten1+501n} 0
+ {ten2} 0 {ten2+1n} {vdd} {ten2+500n} {vdd} {ten2+501n} 0
+ {ten3} 0 {ten3+1n} {vdd})

* host bias current on from the start, 10 uA
Vibias ibias_ua 0 10

* sensor dC in pF, each change asleep or early in a reset
Vdcap dcap 0 PWL(0 0.5 {ten2-700n} 0.5 {ten2-600n} -0.1
+ {tword3+50n} -0.1 {tword3+150n} 0.5
+ {tword3+4u+50n} 0.5 {tword3+4u+150n} -0.1)

.save v(VDD) v(REFP) v(REFN) v(EXH) v(EXL) v(IBIAS) i(vmeter_vdd) i(vmeter_refp)
+ i(vmeter_refn) i(vmeter_exh) i(vmeter_exl) i(vmeter_ibias) v(EN) v(CLK) v(xabbacap.pd)
+ v(dcap) v(VALID) v(CODE10) v(CODE9) v(CODE8) v(CODE7) v(CODE6) v(CODE5)
+ v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
* as in the sweeps
.options abstol=1e-9 vntol=1e-4
.tran 10n {tstop} uic

.control
set xtrtol=2
run
rusage time

* pin power
let pin_vdd = v(VDD) * i(vmeter_vdd)
let pin_refp = v(REFP) * i(vmeter_refp)
let pin_refn = v(REFN) * i(vmeter_refn)
let pin_exh = v(EXH) * i(vmeter_exh)
let pin_exl = v(EXL) * i(vmeter_exl)
let pin_ibias = v(IBIAS) * i(vmeter_ibias)

* sleep power before the first pulse, 5 us after reset into sleep
meas tran vdd_sleep avg pin_vdd from=5u to=7u
meas tran refp_sleep avg pin_refp from=5u to=7u
meas tran refn_sleep avg pin_refn from=5u to=7u
meas tran exh_sleep avg pin_exh from=5u to=7u
meas tran exl_sleep avg pin_exl from=5u to=7u
meas tran ibias_sleep avg pin_ibias from=5u to=7u
let sleep_uw = 1e6 * (abs(vdd_sleep) + abs(refp_sleep) + abs(refn_sleep) + abs(exh_sleep)
+ + abs(exl_sleep) + abs(ibias_sleep))

* energy of the first pulse, from the EN edge until PD rises again
let half_supply = vecmax(v(VDD)) / 2
meas tran en_up when v(EN)=$&half_supply rise=1
meas tran pd_up when v(xabbacap.pd)=$&half_supply rise=1 from=$&en_up
meas tran vdd_j integ pin_vdd from=$&en_up to=$&pd_up
meas tran refp_j integ pin_refp from=$&en_up to=$&pd_up
meas tran refn_j integ pin_refn from=$&en_up to=$&pd_up
meas tran exh_j integ pin_exh from=$&en_up to=$&pd_up
meas tran exl_j integ pin_exl from=$&en_up to=$&pd_up
meas tran ibias_j integ pin_ibias from=$&en_up to=$&pd_up
let wake_energy_nj = 1e9 * (abs(vdd_j) + abs(refp_j) + abs(refn_j) + abs(exh_j) + abs(exl_j)
+ + abs(ibias_j))

* one word a millisecond: the wake energy times 1 kHz, asleep the rest
let power_1ks_uw = wake_energy_nj + sleep_uw
let wake_us = 1e6 * (pd_up - en_up)
echo "sleep_uw = $&sleep_uw"
echo "wake_us = $&wake_us"
echo "wake_energy_nj = $&wake_energy_nj"
echo "power_1ks_uw = $&power_1ks_uw"

* write the waveforms for the post script
set wr_singlescale
set wr_vecnames
wrdata words.txt v(dcap) v(EN) v(CLK) v(xabbacap.pd) v(VALID) v(CODE10) v(CODE9) v(CODE8)
+ v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
.endc
.end
