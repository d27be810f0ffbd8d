kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 100
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -20
res = "bcs"
cap = "bcs"

[[spec]]
name = "termination"
figure = "term.r_diff_ohm"
min = 85
max = 115
unit = "ohm"
about = "Termination: differential resistance at DC"

[[spec]]
name = "input_offset"
figure = "offset.input_offset_mv"
min = -10
max = 10
unit = "mV"
samples = 10
statistic = "3sigma"
about = "Residual input-referred offset"

[[spec]]
name = "clock_ripple"
figure = "ripple.edge_pp_ps"
max = 8
unit = "ps"
at = {ripple_hz = [1e7, 1e8, 5e8]}
about = "Clock path under supply ripple: sampling-edge displacement"

[[spec]]
name = "jitter_tolerance"
figure = "model.jtol_2mhz_uipp"
min = 0.5
unit = "UIpp"
stretch = true
about = "Model with the logic: sinusoidal jitter tolerated at 2 MHz"
