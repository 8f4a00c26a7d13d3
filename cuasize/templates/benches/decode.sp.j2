* scrfi_rx decode testbench: the first {{ c.bits | length }} bits of {{ c.pattern }} on-off keyed on the carrier
* {{ generated }}
* The plate gets aim x vpk (calibrated below); noise = 1 asks for a noise source in series
* with the drive, which is not sized yet, so such a run stops without figures.
{% import "benches/drive.j2" as drive -%}
.param tb={{ c.tb }}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
X1 rx en wake vdd 0 scrfi_rx
CWAKE wake 0 {{ c.c_load }}
{{ drive.coupler(c) }}
* the bits, high while a one is sent; every bit edge falls on a zero of the carrier
VDAT dat 0 PWL(0 0 {{ c.pwl }})
BTX tx 0 V = v(amp) * (v(lead) + (1 - v(lead)) * v(dat)) * sin(2 * pi * {fcar} * (time - {tb}))
* the row's parameters, read by the control block
VPVPK pvpk 0 {vpk}
VPNOISE pnoise 0 {noise}
VPRATE prate 0 {rate}

.control
set num_threads=1
save v(rx) v(wake) v(pvpk) v(pnoise) v(prate) vmim1#branch vmim2#branch
op
if v(pnoise) > 0.5
  echo "decode: noise = 1 asks for the detector noise source, which is not sized yet; no figures"
  quit 1
end
{{ drive.size_coupler(c) }}
{{ drive.calibrate(c) }}
tran {{ c.tstep }} {{ c.t_stop }} 0 {{ c.tmax }}
set wr_singlescale
set wr_vecnames
wrdata decode.txt v(rx) v(wake)
* the drive for exactly vpk, scaled from the last lead-in's
let drive = $lastdrv * $vpk / $lastplate
echo "drive_v = $&drive"
let cal = $lastplate * 1000
echo "cal_plate_mv = $&cal"
.endc
.end
