Feedback capacitance of the two sides

* supply and references
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vvcm vcm 0 0.62
Vvctl vctl 0 0.29
Vdt dt 0 0.15
Vdb db 0 1.05
Vcmfb cmfb 0 0.29

* controls through kit buffers, amplify phase, range set by the control section
Vrsts rsts 0 0
Vpres pres 0 0
Erngs rngs 0 vdd 0 0
Xbrst rst rsts vdd 0 sg13g2_buf_2
Xbrstw rstw rsts vdd 0 sg13g2_buf_2
Xbrfsh rfsh rsts vdd 0 sg13g2_buf_2
Xbpre pre pres vdd 0 sg13g2_buf_2
Xbrng rng rngs vdd 0 sg13g2_buf_2

* inputs held at VCM, outputs driven one at a time
Vpm pm 0 dc 0.62
Vinx inx 0 dc 0.62
Voutp outp 0 dc 0.62 ac 0
Voutn outn 0 dc 0.62 ac 1

* device under test
Xnet pm inx outp outn cmfb dt db vcm rst rstw rng pre rfsh vctl vdd 0 ca_network

.options method=gear reltol=1e-4 rshunt=1e12

.control
let f = 100k
let cp = 0
let cn = 0
let range = 0
while range < 2
  alter erngs gain = $&range

  * P side, PM against OUTN
  alter voutn acmag = 1
  alter voutp acmag = 0
  ac lin 1 100k 100k
  let cp[0] = abs(i(vpm)) / (2 * pi * f)

  * N side, INX against OUTP
  alter voutn acmag = 0
  alter voutp acmag = 1
  ac lin 1 100k 100k
  let cn[0] = abs(i(vinx)) / (2 * pi * f)

  let ratio = cp / cn
  let cp_pf = cp * 1e12
  let cn_pf = cn * 1e12
  if range = 0
    echo "feedback_fine_p_pf = $&cp_pf"
    echo "feedback_fine_n_pf = $&cn_pf"
    echo "feedback_ratio_fine = $&ratio"
  else
    echo "feedback_coarse_p_pf = $&cp_pf"
    echo "feedback_coarse_n_pf = $&cn_pf"
    echo "feedback_ratio_coarse = $&ratio"
  end
  let range = range + 1
end
.endc
.end
