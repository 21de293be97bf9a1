# Limits of the datasheet tests, two corners and one row of each kind

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "band_low"
figure = "tune.f_low_ghz"
max = 2.30
unit = "GHz"

[[spec]]
name = "band_high"
figure = "tune.f_high_ghz"
min = 2.50
unit = "GHz"

[[spec]]
name = "gm_rp"
figure = "startup.gm_rp"
min = 2

[[spec]]
name = "area"
figure = "hopcoil_vco.area_um2"
max = 250000
unit = "um2"

[[spec]]
name = "cal_error"
figure = "cal.error_pct"
max = 1.5
unit = "%"
at = {target_ghz = [2.30, 2.50]}

[[spec]]
name = "cal_error_mc"
figure = "cal.error_pct"
max = 1.5
unit = "%"
samples = 2
at = {target_ghz = [2.40]}
corners = ["tt"]

[[spec]]
name = "cal_reach"
figure = "cal.reach_pct"
min = 0
unit = "%"
at = {target_ghz = [2.30, 2.50]}

[[spec]]
name = "phase_noise"
figure = "pnoise.pn_1mhz_dbc"
max = -110
unit = "dBc/Hz"
stretch = true
corners = ["tt"]
