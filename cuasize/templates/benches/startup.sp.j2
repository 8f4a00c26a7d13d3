* {{ c.title }}
* {{ generated }}
* The calibration's lead-ins run with EN high; the transient then starts from the power-down
* operating point, and EN crosses half the supply at tb, where bit 0 starts.
{% import "benches/drive.j2" as drive -%}
.param tb={{ c.tb }}
VDD vdd 0 {vdd}
VENS ens 0 PWL(0 0 {{ c.t_en0 }} 0 {{ c.t_en1 }} {vdd})
BEN en 0 V = v(lead) * {vdd} + (1 - v(lead)) * v(ens)
X1 rx en wake vdd 0 scrfi_rx
CWAKE wake 0 {{ c.c_load }}
{{ drive.coupler(c) }}
* the bits, high while a one is sent; every bit edge falls on a zero of the carrier
VDAT dat 0 PWL(0 0 {{ c.pwl }})
BTX tx 0 V = v(amp) * (v(lead) + (1 - v(lead)) * v(dat)) * sin(2 * pi * {fcar} * (time - {tb}))
* the row's amplitude, read by the control block
VPVPK pvpk 0 {vpk}

.control
set num_threads=1
save v(rx) v(wake) v(en) v(pvpk) vmim1#branch vmim2#branch
op
{{ drive.size_coupler(c) }}
{{ drive.calibrate(c) }}
tran {{ c.tstep }} {{ c.t_stop }} 0 {{ c.tmax }}
set wr_singlescale
set wr_vecnames
wrdata {{ c.wave }} v(en) v(wake)
let drive = $lastdrv * $vpk / $lastplate
echo "drive_v = $&drive"
let cal = $lastplate * 1000
echo "cal_plate_mv = $&cal"
.endc
.end
