Charge amplifier common mode after power-up

.include $ROOT/benches/amplifier_fixture.inc

* supply ramp
Vsup vsup 0 pwl(0 0 10u {vdd})

* controls through kit buffers, conversions of 4 us from the end of the ramp
Vrsts rsts 0 pulse(0 {vdd} 10u 1n 1n 499n 4u)
Vrstws rstws 0 pulse(0 {vdd} 10u 1n 1n 374n 4u)
Vexcs excs 0 pulse(0 {vdd} 10.6245u 1n 1n 3374n 4u)
Vsmps smps 0 pulse(0 {vdd} 11u 1n 1n 499n 4u)
Vpres pres 0 pwl(0 0 10u 0 10.001u {vdd} 10.5u {vdd} 10.501u 0)
Vrngs rngs 0 0
Vrfshs rfshs 0 pwl(0 0
+ 11.750u 0 11.751u {vdd} 11.999u {vdd} 12.000u 0
+ 12.250u 0 12.251u {vdd} 12.499u {vdd} 12.500u 0
+ 12.750u 0 12.751u {vdd} 12.999u {vdd} 13.000u 0
+ 13.250u 0 13.251u {vdd} 13.499u {vdd} 13.500u 0
+ 13.750u 0 13.751u {vdd} 13.999u {vdd} 14.000u 0)
Xbrst rst rsts vdd 0 sg13g2_buf_2
Xbrstw rstw rstws vdd 0 sg13g2_buf_2
Xbexc exc excs vdd 0 sg13g2_buf_2
Xbpre pre pres vdd 0 sg13g2_buf_2
Xbrfsh rfsh rfshs vdd 0 sg13g2_buf_2
Xbrng rng rngs vdd 0 sg13g2_buf_2

* device under test
Xbias ibias vbn vbnc vbp vbpc vctl vbcmp vcm 0 vdd 0 bias
Xexc exc exh exl ext exb dt db vdd 0 exc_driver
Xamp pm dt db outp outn vcm rst rstw rng pre rfsh vbn vbnc vbp vbpc vctl vdd 0 ca_core

* sensor at rest
Ctop ext pm 10p
Cbot exb pm 10p

.save v(outp) v(outn) v(vcm)

.control
echo running power-up and two conversions
tran 1n 15.5u
let outp_end = v(outp)[length(time) - 1]
let outn_end = v(outn)[length(time) - 1]
let vcm_end = v(vcm)[length(time) - 1]
echo "outp_end_v = $&outp_end"
echo "outn_end_v = $&outn_end"
echo "vcm_end_v = $&vcm_end"
.endc
.end
