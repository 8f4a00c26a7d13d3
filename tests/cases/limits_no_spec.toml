# Test case: signoff/scrfi_rx.limits.toml without any [[spec]] row.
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
params = {fcar = 200e6, rate = 10e6}

[[corner]]
name = "tt_m40"
process = "tt"
vdd = 3.3
temp = -40
params = {fcar = 200e6, rate = 10e6}

[[corner]]
name = "tt_85"
process = "tt"
vdd = 3.3
temp = 85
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
name = "ss_85"
process = "ss"
vdd = 3.3
temp = 85
res = "high"
cap = "high"
params = {fcar = 200e6, rate = 10e6}

[[corner]]
name = "ff_m40"
process = "ff"
vdd = 3.3
temp = -40
res = "low"
cap = "low"
params = {fcar = 200e6, rate = 10e6}

[[corner]]
name = "ff_85"
process = "ff"
vdd = 3.3
temp = 85
res = "low"
cap = "low"
params = {fcar = 200e6, rate = 10e6}

[[corner]]
name = "sf_m40"
process = "sf"
vdd = 3.3
temp = -40
params = {fcar = 200e6, rate = 10e6}

[[corner]]
name = "sf_85"
process = "sf"
vdd = 3.3
temp = 85
params = {fcar = 200e6, rate = 10e6}

[[corner]]
name = "fs_m40"
process = "fs"
vdd = 3.3
temp = -40
params = {fcar = 200e6, rate = 10e6}

[[corner]]
name = "fs_85"
process = "fs"
vdd = 3.3
temp = 85
params = {fcar = 200e6, rate = 10e6}


