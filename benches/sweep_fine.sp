* Fine-range sweep

* timing: reset released at 1.0 us, first conversion from the clock edge at 1.125 us
.param trelease=1.0u tfirst=1.125u tstop={tfirst+72u+300n} rangelevel=0

.include $ROOT/analog/abbacap.spice
.include $ROOT/rtl/abbacap_ctrl.spice
.include $ROOT/benches/converter_fixture.inc

* sensor dC in pF: warm-up, nine points each after one of the other sign,
* then the trim pairs offset by -3/8, -1/8, +1/8 and +3/8 of the finest step
Vdcap dcap 0 PWL(0 -0.9
+ {tfirst+4u+50n} -0.9 {tfirst+4u+150n} 0.1
+ {tfirst+8u+50n} 0.1 {tfirst+8u+150n} -0.9
+ {tfirst+12u+50n} -0.9 {tfirst+12u+150n} 0.9
+ {tfirst+16u+50n} 0.9 {tfirst+16u+150n} -0.1
+ {tfirst+20u+50n} -0.1 {tfirst+20u+150n} 0.5
+ {tfirst+24u+50n} 0.5 {tfirst+24u+150n} -0.5
+ {tfirst+28u+50n} -0.5 {tfirst+28u+150n} 0.25
+ {tfirst+32u+50n} 0.25 {tfirst+32u+150n} -0.25
+ {tfirst+36u+50n} -0.25 {tfirst+36u+150n} 0
+ {tfirst+40u+50n} 0 {tfirst+40u+150n} 0.1991211
+ {tfirst+44u+50n} 0.1991211 {tfirst+44u+150n} -0.2008789
+ {tfirst+48u+50n} -0.2008789 {tfirst+48u+150n} 0.199707
+ {tfirst+52u+50n} 0.199707 {tfirst+52u+150n} -0.200293
+ {tfirst+56u+50n} -0.200293 {tfirst+56u+150n} 0.200293
+ {tfirst+60u+50n} 0.200293 {tfirst+60u+150n} -0.199707
+ {tfirst+64u+50n} -0.199707 {tfirst+64u+150n} 0.2008789
+ {tfirst+68u+50n} 0.2008789 {tfirst+68u+150n} -0.1991211)

.save v(dcap) v(VALID) v(CODE10) v(CODE9) v(CODE8) v(CODE7) v(CODE6) v(CODE5)
+ v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
* Loosen the Newton tolerances on currents and voltages. With xtrtol below, a
* conversion needs a fifth fewer iterations and every word at tt stays the same.
.options abstol=1e-9 vntol=1e-4
.tran 10n {tstop} uic

.control
* Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit.
* A value of 2 keeps the words. With 3 and looser tolerances a trim word moved.
set xtrtol=2
run
rusage time

* write the words for the post script
set wr_singlescale
set wr_vecnames
wrdata words.txt v(dcap) v(VALID) v(CODE10) v(CODE9) v(CODE8) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
.endc
.end
