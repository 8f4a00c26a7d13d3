* scrfi_rx supply testbench: EN rises, {{ c.bits }} on the carrier, {{ c.idle_ns }} ns without, EN falls, {{ c.settle_ns }} ns to settle
* {{ generated }}
* A transient from the enable edge, because the self-biased reference also has a DC solution at
* zero current. The drive is calibrated for {{ c.vpk_mv }} mV at the plate with EN high, and the
* transient then starts from the power-down operating point.
{% import "benches/drive.j2" as drive -%}
.param tb={{ c.tb }}
VDD vdd 0 {vdd}
VENS ens 0 PWL(0 0 {{ c.t_en0 }} 0 {{ c.t_en1 }} {vdd} {{ c.t_off0 }} {vdd} {{ c.t_off1 }} 0)
BEN en 0 V = v(lead) * {vdd} + (1 - v(lead)) * v(ens)
X1 rx en wake vdd 0 scrfi_rx
CWAKE wake 0 {{ c.c_load }}
{{ drive.coupler(c) }}
VDAT dat 0 PWL(0 0 {{ c.pwl }})
BTX tx 0 V = v(amp) * (v(lead) + (1 - v(lead)) * v(dat)) * sin(2 * pi * {fcar} * (time - {tb}))
VPVPK pvpk 0 {{ c.vpk }}

.control
set num_threads=1
save v(en) i(vdd) v(rx) v(pvpk) vmim1#branch vmim2#branch
op
{{ drive.size_coupler(c) }}
{{ drive.calibrate(c) }}
tran {{ c.tstep }} {{ c.t_stop }} 0 {{ c.tmax }}
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(en) i(vdd)
let drive = $lastdrv * $vpk / $lastplate
echo "drive_v = $&drive"
let cal = $lastplate * 1000
echo "cal_plate_mv = $&cal"
.endc
.end
