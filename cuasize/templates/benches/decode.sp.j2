* scrfi_rx decode testbench: the first {{ c.bits | length }} bits of {{ c.pattern }} on-off keyed on the carrier
* {{ generated }}
* The plate gets aim x vpk (calibrated below). noise = 1 turns on a trnoise source in series with
* the drive for the 64-bit run only, so the calibration's lead-ins stay free of noise.
{% import "benches/drive.j2" as drive -%}
.param tb={{ c.tb }}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
X1 rx en wake vdd 0 scrfi_rx
CWAKE wake 0 {{ c.c_load }}
{{ drive.coupler(c) }}
* the bits, high while a one is sent; every bit edge falls on a zero of the carrier
VDAT dat 0 PWL(0 0 {{ c.pwl }})
BTX txd 0 V = v(amp) * (v(lead) + (1 - v(lead)) * v(dat)) * sin(2 * pi * {fcar} * (time - {tb}))
{% if c.noise is defined and c.noise -%}
* the detector's own noise, as cuasize noise sized it at {{ c.noise.corner }}: NA {{ c.noise.na }} V, NT {{ c.noise.nt }} s
{% else -%}
* no noise.json of this sizing (make noise writes it): a run with noise = 1 stops without figures
{% endif -%}
VNOISE tx txd dc 0 trnoise(0 0 0 0)
* the row's parameters, read by the control block
VPVPK pvpk 0 {vpk}
VPNOISE pnoise 0 {noise}
VPRATE prate 0 {rate}

.control
set num_threads=1
save v(rx) v(wake) v(pvpk) v(pnoise) v(prate) vmim1#branch vmim2#branch
op
if v(pnoise) > 0.5
{%- if c.noise is defined and c.noise %}
  set noisy
{%- else %}
  echo "decode: noise = 1 asks for the trnoise source of noise.json, which this sizing has not got; no figures"
  quit 1
{%- endif %}
end
{{ drive.size_coupler(c) }}
{{ drive.calibrate(c) }}
{%- if c.noise is defined and c.noise %}
* trnoise draws afresh in every run (it takes no seed), so a noisy run's errors are a score, not a
* figure that repeats; its plate_mv includes the noise at RX, and cal_plate_mv is the noise-free reading
if $?noisy
  alter @vnoise[trnoise] = [ {{ c.noise.na }} {{ c.noise.nt }} 0 0 ]
  echo "decode: trnoise on, NA {{ c.noise.na }} V, NT {{ c.noise.nt }} s; errors are a score and do not repeat"
end
{%- endif %}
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
