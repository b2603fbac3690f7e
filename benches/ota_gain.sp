OTA open-loop DC gain

.include $ROOT/analog/bias.spice

* supply and bias current
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Ibias 0 ibias 10u
Rbias ibias 0 100meg
Vcm vcm 0 0.62

* CMFB level, bisected by the control section
Vctls vctls 0 0.29
Rctl vctls cmfb 100

* device under test
Xbias ibias vbn vbnc vbp vbpc vctl vbcmp vcm 0 vdd 0 bias
Xota inp inn outp outn cmfb vbn vbnc vbp vbpc vdd 0 ota_fc

* Close each side through 1 Gohm for the operating point and drive the inputs
* through 1 F, so the loop is open above a few nHz.
Rfbp outn inp 1g
Rfbn outp inn 1g
Cinp inp drvp 1
Cinn inn drvn 1
Vdrvp drvp 0 dc 0 ac 0.5
Vdrvn drvn 0 dc 0 ac 0.5 180

* load each output with the sampling DAC and its own load capacitor
Cloadp outp 0 5p
Cloadn outn 0 5p

.options method=gear reltol=1e-4 rshunt=1e12

.control
let vcm_target = 0.62
let level = 0
let cm_out = 0
let tail_v = 0

* bisect the CMFB level until the output common mode sits at VCM
let level_low = 0.1
let level_high = 0.7
let search_step = 0
while search_step < 24
  let level = (level_low + level_high) / 2
  alter vctls dc = $&level
  op
  let cm_error = (v(outp) + v(outn)) / 2 - vcm_target
  if cm_error > 0
    let level_low = level
  else
    let level_high = level
  end
  if abs(cm_error) < 0.001
    break
  end
  let search_step = search_step + 1
end
let cm_out = (v(outp) + v(outn)) / 2
let tail_v = v(xota.tail)
echo CMFB level $&level output cm $&cm_out tail $&tail_v

* differential gain at low frequency
ac dec 10 10 100k
let gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
let gain_db = 20 * log10(gain[0])
let cm_error_mv = 1000 * abs(cm_out - vcm_target)
if cm_error_mv > 20
  echo ERROR output common mode more than 20 mV from VCM, gain not reported
else
  echo "ota_dc_gain_db = $&gain_db"
  echo "ota_output_cm_v = $&cm_out"
end
.endc
.end
