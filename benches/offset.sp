* Fine-range offset before trim

* timing: reset released at 1.0 us, first conversion from the clock edge at 1.125 us
.param trelease=1.0u tfirst=1.125u tstop={tfirst+8u+300n} rangelevel=0

.include $ROOT/analog/abbacap.spice
.include $ROOT/rtl/abbacap_ctrl.spice
.include $ROOT/benches/converter_fixture.inc

* sensor at rest
Vdcap dcap 0 0

.save v(dcap) v(VALID) v(CODE10) v(CODE9) v(CODE8) v(CODE7) v(CODE6) v(CODE5)
+ v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(xabbacap.outp) v(xabbacap.outn)
.tran 10n {tstop} uic

.control
run

* take the amplifier output as the second sampling phase ends
meas tran outp_sampled find v(xabbacap.outp) at=6.624u
meas tran outn_sampled find v(xabbacap.outn) at=6.624u
let ca_output_mv = 1000 * (outp_sampled - outn_sampled)
echo "ca_output_mv = $&ca_output_mv"

* write the words for the post script
set wr_singlescale
set wr_vecnames
wrdata words.txt v(dcap) v(VALID) v(CODE10) v(CODE9) v(CODE8) v(CODE7) v(CODE6) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
.endc
.end
