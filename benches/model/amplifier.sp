* Charge amplifier gain and settling for the model

.include $ROOT/analog/ca_core.spice
.include $ROOT/benches/amplifier_fixture.inc

* supply with the converter's board decoupling
Vsup vsup 0 {vdd}
Csup vdd 0 10n

* five conversions of 1.6 us: fine +0.9, -0.9 and 0 pF, coarse +3.6 and -3.6 pF
* Each has the converter's reset of 500 ns with the wide gate open from 375 ns,
* its stator edge at 625 ns and its sampling instant at 1.5 us. SMP is low in
* each reset to recharge the boot capacitors and then tracks, so the DAC loads the
* outputs from the edge on. The CMFB is not refreshed, which moves only the output
* common mode.
Vrsts rsts 0 pulse({vdd} 0 499n 1n 1n 1099n 1.6u)
Vrstws rstws 0 pulse({vdd} 0 374n 1n 1n 1224n 1.6u)
Vexcs excs 0 pulse(0 {vdd} 624.5n 1n 1n 974n 1.6u)
Vpres pres 0 pwl(0 {vdd} 499n {vdd} 500n 0)
Vsmps smps 0 pulse({vdd} 0 49n 1n 1n 449n 1.6u)
Vrngs rngs 0 pwl(0 0 4.8u 0 4.801u {vdd})
Xbrst rst rsts vdd 0 sg13g2_buf_2
Xbrstw rstw rstws vdd 0 sg13g2_buf_2
Xbexc exc excs vdd 0 sg13g2_buf_2
Xbpre pre pres vdd 0 sg13g2_buf_2
Xbrfsh rfsh 0 vdd 0 sg13g2_buf_2
Xbrng rng rngs vdd 0 sg13g2_buf_2

* sensor dC in pF, changed during each reset
Vdcap dcap 0 pwl(0 0.9 1.65u 0.9 1.75u -0.9 3.25u -0.9 3.35u 0 4.85u 0 4.95u 3.6 6.45u 3.6 6.55u -3.6)

* device under test
Xbias ibias vbn vbnc vbp vbpc vctl vbcmp vcm vdd 0 bias
Xexc exc exh exl ext exb dt db vdd 0 exc_driver
Xamp pm dt db outp outn vcm rst rstw rng pre rfsh vbn vbnc vbp vbpc vctl vdd 0 ca_core

* sensor as in the converter fixture, 20 pF at the proof mass
Csensor_top ext pm 9p
Csensor_bottom exb pm 9p
Csensor_top_rest ext 0 1p
Csensor_bottom_rest exb 0 1p
Esensor sensor_source 0 vol='v(dcap)/2*(v(ext)-v(exb))'
Rsensor sensor_source sensor_drive 10
Csensor_delta sensor_drive pm 2p

* boosted gates of the tracking switches, which hold no DC level of their own
.nodeset v(xsample_p.bt)=1.8 v(xsample_p.g)=1.8 v(xsample_n.bt)=1.8 v(xsample_n.g)=1.8

.save v(outp) v(outn) v(dcap) v(rng)

* Put back ngspice's truncation limit of 7, which the fixture cuts to 1, and loosen
* the Newton tolerances as the sweeps do. With the decoupling on vdd the run goes
* through the reset edges in two thirds of the time, and at tt the outputs at the
* sampling instants and the fitted time constants stay within 2 uV and 0.01 ns.
.options trtol=7 abstol=1e-9 vntol=1e-4

.control
tran 5n 8u
rusage time

* write the outputs on a 5 ns grid
linearize v(outp) v(outn) v(dcap) v(rng)
set wr_singlescale
set wr_vecnames
wrdata amplifier_outputs.txt v(outp) v(outn) v(dcap) v(rng)
.endc
.end
