kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "settling_fine"
figure = "settle.error_fine_mv"
max = 0.5
unit = "mV"
about = "Settling error, fine"

[[spec]]
name = "pm_reset"
figure = "stability.pm_reset_deg"
min = 55
unit = "deg"
about = "Phase margin, reset"

[[spec]]
name = "noise_fine_stretch"
figure = "noise.input_rms_ff"
max = 0.3
unit = "fF"
about = "Noise (stretch)"
stretch = true

[[spec]]
name = "power"
figure = "power.total_mw"
max = 0.8
unit = "mW"
about = "Power"

[[spec]]
name = "offset_fine"
figure = "offset.input_ff"
min = -40
max = 40
unit = "fF"
about = "Offset, 3 sigma"
samples = 30
statistic = "3sigma"
