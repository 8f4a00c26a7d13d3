# Test case: signoff/scrfi_rx.limits.toml at fcar = 600 MHz and rate = 240 Mb/s: the comparator cannot answer within half a bit.
# SCRFI wake receiver (scrfi_rx): the specification's conditions and rows.
# The scheme is the self-synchronised single-carrier RF interconnect of "Advanced RF/Baseband
# Interconnect Schemes for Inter- and Intra-ULSI Communications" (section IV), used as an
# always-on wake receiver behind a face-to-face capacitive coupler.
# Conditions: 3.3 V; process tt, ss, ff, sf, fs; -40 to 85 C; 200 MHz carrier; OOK at 10 Mb/s.
# The carrier peak at the receive plate ranges from 200 mV to 550 mV (the transmitter's largest).
# The slow and fast corners also take the kit's high and low resistor and capacitor corners.
# Each bench receives fcar (Hz) and rate (bit/s) as parameters of every corner.
# No limit here is ever revised. Stretch rows are measured and printed, and gate nothing.

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27
params = {fcar = 600e6, rate = 240e6}

[[corner]]
name = "tt_m40"
process = "tt"
vdd = 3.3
temp = -40
params = {fcar = 600e6, rate = 240e6}

[[corner]]
name = "tt_85"
process = "tt"
vdd = 3.3
temp = 85
params = {fcar = 600e6, rate = 240e6}

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 3.3
temp = -40
res = "high"
cap = "high"
params = {fcar = 600e6, rate = 240e6}

[[corner]]
name = "ss_85"
process = "ss"
vdd = 3.3
temp = 85
res = "high"
cap = "high"
params = {fcar = 600e6, rate = 240e6}

[[corner]]
name = "ff_m40"
process = "ff"
vdd = 3.3
temp = -40
res = "low"
cap = "low"
params = {fcar = 600e6, rate = 240e6}

[[corner]]
name = "ff_85"
process = "ff"
vdd = 3.3
temp = 85
res = "low"
cap = "low"
params = {fcar = 600e6, rate = 240e6}

[[corner]]
name = "sf_m40"
process = "sf"
vdd = 3.3
temp = -40
params = {fcar = 600e6, rate = 240e6}

[[corner]]
name = "sf_85"
process = "sf"
vdd = 3.3
temp = 85
params = {fcar = 600e6, rate = 240e6}

[[corner]]
name = "fs_m40"
process = "fs"
vdd = 3.3
temp = -40
params = {fcar = 600e6, rate = 240e6}

[[corner]]
name = "fs_85"
process = "fs"
vdd = 3.3
temp = 85
params = {fcar = 600e6, rate = 240e6}


# Binding rows

[[spec]]
name = "decode_200mv"
figure = "decode.errors"
max = 0
unit = "bits"
at = {vpk = 0.2, noise = 0}
about = "wrong bits of the 64-bit PRBS, OOK on the carrier, with 200 mV peak at the receive plate"

[[spec]]
name = "plate_200mv"
figure = "decode.plate_mv"
max = 200
unit = "mV"
at = {vpk = 0.2, noise = 0}
about = "carrier peak at the receive plate in that decode run, half of each cycle's peak-to-peak at RX averaged over settled one-bits: the stimulus is no larger than the row claims"

[[spec]]
name = "dcd"
figure = "decode.dcd_pct"
max = 10
unit = "% UI"
at = {vpk = 0.2, noise = 0}
about = "duty-cycle distortion of the wake output in that decode run, in percent of a unit interval"

[[spec]]
name = "decode_200mv_mc"
figure = "decode.errors"
max = 0
unit = "bits"
at = {vpk = 0.2, noise = 0}
samples = 30
about = "the 200 mV decode under device mismatch, 30 fixed-seed samples, every sample error-free"

[[spec]]
name = "threshold_mc"
figure = "threshold.thr_mv"
max = 200
unit = "mV"
samples = 30
statistic = "3sigma"
about = "carrier peak at the plate at which the wake output first switches; mean plus three sigma over 30 fixed-seed samples at the typical corner"

[[spec]]
name = "startup"
figure = "startup.t_start_ns"
max = 1000
unit = "ns"
at = {vpk = 0.2}
about = "enable to the first correctly received one-bit after which every bit is valid, with an alternating pattern from the enable edge"

[[spec]]
name = "i_active"
figure = "supply.i_active_ua"
max = 100
unit = "uA"
about = "supply current while enabled, averaged in a transient that starts at the enable edge, the larger of carrier absent and pattern received"

[[spec]]
name = "i_pd"
figure = "supply.i_pd_na"
max = 100
unit = "nA"
about = "supply current after enable falls from a running state, averaged over a settled window of a transient"

[[spec]]
name = "decode_max"
figure = "decode.errors"
max = 0
unit = "bits"
at = {vpk = 0.55, noise = 0}
about = "wrong bits of the 64-bit PRBS at 550 mV peak at the receive plate, the largest that the transmitter may deliver (a rail-to-rail driver through the coupler): a single zero between ones must still be seen"

[[spec]]
name = "plate_max"
figure = "decode.plate_mv"
min = 550
unit = "mV"
at = {vpk = 0.55, noise = 0}
about = "carrier peak at the receive plate in that decode run, measured as for plate_200mv: the stimulus is no smaller than the row claims"

[[spec]]
name = "dcd_max"
figure = "decode.dcd_pct"
max = 10
unit = "% UI"
at = {vpk = 0.55, noise = 0}
about = "duty-cycle distortion of the wake output in the decode run at 550 mV: the limit holds over the whole input range, from 200 mV to the largest amplitude"

[[spec]]
name = "area"
figure = "scrfi_rx.area_um2"
max = 15000
unit = "um2"
about = "bounding box of the receiver layout, coupler excluded (0.015 mm2)"

# Stretch rows: measured and printed only

[[spec]]
name = "decode_100mv"
figure = "decode.errors"
max = 0
unit = "bits"
at = {vpk = 0.1, noise = 0}
stretch = true
about = "the decode with 100 mV peak at the receive plate"

[[spec]]
name = "startup_300ns"
figure = "startup.t_start_ns"
max = 300
unit = "ns"
at = {vpk = 0.2}
stretch = true
about = "enable to the first valid bit within 300 ns"

[[spec]]
name = "i_active_50ua"
figure = "supply.i_active_ua"
max = 50
unit = "uA"
stretch = true
about = "supply current while enabled of 50 uA"

[[spec]]
name = "decode_noise_150mv"
figure = "decode.errors"
max = 0
unit = "bits"
at = {vpk = 0.15, noise = 1}
stretch = true
about = "the decode at 150 mV with the trnoise source that the .noise result sizes"

[[spec]]
name = "threshold_corners"
figure = "threshold.thr_mv"
max = 200
unit = "mV"
stretch = true
about = "the same threshold without mismatch at every corner, to choose the corners of make mc"

[[spec]]
name = "noise_det"
figure = "noise.vn_det_uv"
unit = "uV"
stretch = true
about = "integrated noise at the detector output, DETP minus DETN, from .noise; the input-referred noise sizes the trnoise source"
