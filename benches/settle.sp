Charge amplifier settling after a full-scale stator step

.include $ROOT/benches/amplifier_fixture.inc

* supply
Vsup vsup 0 {vdd}

* controls through kit buffers, one conversion of 4 us after a warm-up conversion
* RFSH refreshes the CMFB in the warm-up conversion only, as in clocks 7 to 15, and
* stays low in the measured one, whose output the converter would no longer use.
* SMP is high at the operating point, recharges the boot capacitors during the
* reset and then tracks to the next reset, so the DAC loads the outputs throughout.
Vrsts rsts 0 pulse({vdd} 0 499n 1n 1n 3499n 4u)
Vrstws rstws 0 pulse({vdd} 0 374n 1n 1n 3624n 4u)
Vexcs excs 0 pulse(0 {vdd} 624.5n 1n 1n 3374n 4u)
Vpres pres 0 pwl(0 {vdd} 499n {vdd} 500n 0)
Vrfshs rfshs 0 pwl(0 0
+ 1.750u 0 1.751u {vdd} 1.999u {vdd} 2.000u 0
+ 2.250u 0 2.251u {vdd} 2.499u {vdd} 2.500u 0
+ 2.750u 0 2.751u {vdd} 2.999u {vdd} 3.000u 0
+ 3.250u 0 3.251u {vdd} 3.499u {vdd} 3.500u 0
+ 3.750u 0 3.751u {vdd} 3.999u {vdd} 4.000u 0)
Vsmps smps 0 pulse({vdd} 0 49n 1n 1n 449n 4u)
Erngs rngs 0 vdd 0 0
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

* sensor
Ctop ext pm 11p
Cbot exb pm 9p

* boosted gates of the tracking switches, which hold no DC level of their own
.nodeset v(xsample_p.bt)=1.8 v(xsample_p.g)=1.8 v(xsample_n.bt)=1.8 v(xsample_n.g)=1.8

.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
set range_names = ( fine coarse )
let errors = vector(4)
let index = 0
foreach range 0 1
  alter erngs gain = $range
  foreach sign 1 -1
    * set the sensor for full scale of this range and sign
    if $range = 0
      let dc = 1p * $sign
    else
      let dc = 4p * $sign
    end
    alter ctop = 10p + dc
    alter cbot = 10p - dc
    echo running range $range sign $sign
    tran 1n 6.4u
    linearize v(outp) v(outn)
    let vdiff = v(outp) - v(outn)

    * keep the differential output for the datasheet's settling plot
    let position = $range + 1
    set range_name = $range_names[$&position]
    if $sign = 1
      wrdata settle_{$range_name}_plus.txt vdiff
    else
      wrdata settle_{$range_name}_minus.txt vdiff
    end

    let early = vdiff[floor(4.875u / 1n + 0.5)]
    let late = vdiff[floor(6.375u / 1n + 0.5)]
    let errors[index] = abs(early - late)
    echo vdiff early $&early late $&late
    let index = index + 1
  end
end
let error_fine = 1000 * max(errors[0], errors[1])
let error_coarse = 1000 * max(errors[2], errors[3])
echo "error_fine_mv = $&error_fine"
echo "error_coarse_mv = $&error_coarse"
.endc
.end
