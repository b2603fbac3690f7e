* Charge amplifier gain and settling for the model

.include $ROOT/benches/amplifier_fixture.inc

* supply with the converter's board decoupling
Vsup vsup 0 {vdd}
Csup vdd 0 10n

* controls through kit buffers
* A warm-up conversion of 4 us in the converter's timing refreshes the CMFB in
* clocks 7 to 15, which sets the sense capacitors, and five conversions of 1.6 us
* follow with no refresh, as in the settling bench's measured conversion. Each has
* the reset of 500 ns with the wide gate open from 375 ns, the stator edge at
* 625 ns, tracking from 500 ns and the sampling instant at 1.5 us. Tracking starts
* with the reset's end rather than at clock 4, so the DAC loads the outputs from
* the edge on. SMP is low at the operating point and in each reset, which charges
* the boot capacitors.
Vrsts rsts 0 pwl(0 {vdd} 499n {vdd} 500n 0
+ 3999n 0 4000n {vdd} 4499n {vdd} 4500n 0 5599n 0 5600n {vdd} 6099n {vdd} 6100n 0
+ 7199n 0 7200n {vdd} 7699n {vdd} 7700n 0 8799n 0 8800n {vdd} 9299n {vdd} 9300n 0
+ 10399n 0 10400n {vdd} 10899n {vdd} 10900n 0)
Vrstws rstws 0 pwl(0 {vdd} 374n {vdd} 375n 0
+ 3999n 0 4000n {vdd} 4374n {vdd} 4375n 0 5599n 0 5600n {vdd} 5974n {vdd} 5975n 0
+ 7199n 0 7200n {vdd} 7574n {vdd} 7575n 0 8799n 0 8800n {vdd} 9174n {vdd} 9175n 0
+ 10399n 0 10400n {vdd} 10774n {vdd} 10775n 0)
Vexcs excs 0 pwl(0 0 624.5n 0 625.5n {vdd}
+ 3999n {vdd} 4000n 0 4624.5n 0 4625.5n {vdd} 5599n {vdd} 5600n 0 6224.5n 0 6225.5n {vdd}
+ 7199n {vdd} 7200n 0 7824.5n 0 7825.5n {vdd} 8799n {vdd} 8800n 0 9424.5n 0 9425.5n {vdd}
+ 10399n {vdd} 10400n 0 11024.5n 0 11025.5n {vdd})
Vsmps smps 0 pwl(0 0 499n 0 500n {vdd} 1499n {vdd} 1500n 0
+ 4499n 0 4500n {vdd} 5499n {vdd} 5500n 0 6099n 0 6100n {vdd} 7099n {vdd} 7100n 0
+ 7699n 0 7700n {vdd} 8699n {vdd} 8700n 0 9299n 0 9300n {vdd} 10299n {vdd} 10300n 0
+ 10899n 0 10900n {vdd} 11899n {vdd} 11900n 0)
Vrfshs rfshs 0 pwl(0 0
+ 1750n 0 1751n {vdd} 1999n {vdd} 2000n 0 2250n 0 2251n {vdd} 2499n {vdd} 2500n 0
+ 2750n 0 2751n {vdd} 2999n {vdd} 3000n 0 3250n 0 3251n {vdd} 3499n {vdd} 3500n 0
+ 3750n 0 3751n {vdd} 3999n {vdd} 4000n 0)
Vpres pres 0 pwl(0 {vdd} 499n {vdd} 500n 0)
Vrngs rngs 0 pwl(0 0 8800n 0 8801n {vdd})
Xbrst rst rsts vdd 0 sg13g2_buf_2
Xbrstw rstw rstws vdd 0 sg13g2_buf_2
Xbexc exc excs vdd 0 sg13g2_buf_2
Xbpre pre pres vdd 0 sg13g2_buf_2
Xbrfsh rfsh rfshs vdd 0 sg13g2_buf_2
Xbrng rng rngs vdd 0 sg13g2_buf_2

* sensor dC in pF, changed in each reset: the warm-up at -0.9 pF, then fine +0.9,
* -0.9 and 0 pF, and coarse +3.6 and -3.6 pF
Vdcap dcap 0 pwl(0 -0.9 4050n -0.9 4150n 0.9 5650n 0.9 5750n -0.9 7250n -0.9 7350n 0
+ 8850n 0 8950n 3.6 10450n 3.6 10550n -3.6)

* device under test
Xbias ibias vbn vbnc vbp vbpc vctl vbcmp vcm 0 vdd 0 bias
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

.save v(outp) v(outn) v(dcap) v(rng)

* loosen the Newton tolerances as the sweeps do
.options abstol=1e-9 vntol=1e-4

.control
tran 5n 12u
rusage time

* write the outputs on a 5 ns grid
linearize v(outp) v(outn) v(dcap) v(rng)
set wr_singlescale
set wr_vecnames
wrdata amplifier_outputs.txt v(outp) v(outn) v(dcap) v(rng)
.endc
.end
