# a configuration of three corners and four rows, for the datasheet generator's tests
[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27
params = {fcar = 200e6, rate = 10e6}

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 3.3
temp = -40
res = "high"
cap = "high"
params = {fcar = 200e6, rate = 10e6}

[[corner]]
name = "ff_85"
process = "ff"
vdd = 3.3
temp = 85
res = "low"
cap = "low"
params = {fcar = 200e6, rate = 10e6}

[[spec]]
name = "dcd"
figure = "decode.dcd_pct"
max = 10
unit = "% UI"
at = {vpk = 0.2, noise = 0}
about = "duty-cycle distortion at 200 mV"

[[spec]]
name = "plate_max"
figure = "decode.plate_mv"
min = 550
unit = "mV"
at = {vpk = 0.55, noise = 0}
about = "carrier peak at the plate at 550 mV"

[[spec]]
name = "startup"
figure = "startup.t_start_ns"
max = 1000
unit = "ns"
at = {vpk = 0.2}
about = "enable to the first valid bit"

[[spec]]
name = "noise_det"
figure = "noise.vn_det_uv"
unit = "uV"
stretch = true
about = "integrated noise at the detector output"
