* Whole converter, warm-up and nine fine points

* timing: reset released at 1.0 us, first conversion from the clock edge at 1.125 us
.param trelease=1.0u tfirst=1.125u tstop={tfirst+40u+300n} rangelevel=0

.include $ROOT/analog/abbacap.spice
.include $ROOT/rtl/abbacap_ctrl.spice
.include $ROOT/benches/converter_fixture.inc

* sensor dC in pF, the first ten conversions of the fine sweep
Vdcap dcap 0 PWL(0 -0.9
+ {tfirst+4u+50n} -0.9 {tfirst+4u+150n} 0.1
+ {tfirst+8u+50n} 0.1 {tfirst+8u+150n} -0.9
+ {tfirst+12u+50n} -0.9 {tfirst+12u+150n} 0.9
+ {tfirst+16u+50n} 0.9 {tfirst+16u+150n} -0.1
+ {tfirst+20u+50n} -0.1 {tfirst+20u+150n} 0.5
+ {tfirst+24u+50n} 0.5 {tfirst+24u+150n} -0.5
+ {tfirst+28u+50n} -0.5 {tfirst+28u+150n} 0.25
+ {tfirst+32u+50n} 0.25 {tfirst+32u+150n} -0.25
+ {tfirst+36u+50n} -0.25 {tfirst+36u+150n} 0)

.save v(xabbacap.smp) v(xabbacap.xcomparator.con) v(xabbacap.topp) v(xabbacap.topn)
.save v(dcap) v(VALID) v(CODE10) v(CODE9) v(CODE8) v(CODE7) v(CODE6) v(CODE5)
+ v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
* Loosen the Newton tolerances as the sweep benches do, which keeps their words.
.options abstol=1e-9 vntol=1e-4
.tran 10n {tstop} uic

.control
set xtrtol=2
run
rusage time

* write the words
set wr_singlescale
set wr_vecnames
wrdata converter_words.txt v(xabbacap.smp) v(xabbacap.xcomparator.con) v(xabbacap.topp) v(xabbacap.topn) v(dcap) v(VALID) v(CODE10) v(CODE9) v(CODE8) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
.endc
.end
