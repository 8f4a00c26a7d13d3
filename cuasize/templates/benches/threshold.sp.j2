* scrfi_rx threshold testbench: the carrier at the plate held for {{ c.hold_ns }} ns at each step of a bisection from {{ c.a_start_mv }} to {{ c.a_end_mv }} mV
* {{ generated }}
* A held carrier lets the comparator answer a small overdrive, where a ramp reads its delay as
* threshold. The drive is calibrated for {{ c.a_cal_mv }} mV at the plate and scaled from there, so
* the steps are only as exact as the plate is linear; thr_mv is read from RX of the last run.
{% import "benches/drive.j2" as drive -%}
.param tb={{ c.tb }}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
X1 rx en wake vdd 0 scrfi_rx
CWAKE wake 0 {{ c.c_load }}
{{ drive.coupler(c) }}
* the aimed plate amplitude in volts, and the carrier's start at tb
VENV env 0 dc {{ c.a_cal }}
VON on 0 PWL(0 0 {tb} 0 {{ c.t_on }} 1)
BTX tx 0 V = v(amp) * (v(lead) + (1 - v(lead)) * v(on) * v(env) / {{ c.a_cal }}) * sin(2 * pi * {fcar} * (time - {tb}))
* the calibration's amplitude, read by the control block
VPVPK pvpk 0 {{ c.a_cal }}

.control
set num_threads=1
save v(rx) v(wake) v(vdd) v(pvpk) vmim1#branch vmim2#branch
op
{{ drive.size_coupler(c) }}
{{ drive.calibrate(c) }}
* the bisection: a run whose WAKE rises anywhere lowers the upper end, any other raises the lower
set lo = {{ c.a_start }}
set hi = {{ c.a_end }}
repeat {{ c.steps }}
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alter venv dc = $mid
  tran {{ c.tstep }} {{ c.t_stop }} 0 {{ c.tmax }}
  let up = vecmax(v(wake)) gt v(vdd)[0] / 2
  if up
    set hi = $mid
  else
    set lo = $mid
  end
end
* the run whose waveform is read: at the upper end, where WAKE rose (or, at the range's top, may not)
alter venv dc = $hi
tran {{ c.tstep }} {{ c.t_stop }} 0 {{ c.tmax }}
set wr_singlescale
set wr_vecnames
wrdata threshold.txt v(rx) v(wake)
* the drive for exactly the calibration's amplitude, scaled from the last lead-in's
let drive = $lastdrv * $vpk / $lastplate
echo "drive_v = $&drive"
let cal = $lastplate * 1000
echo "cal_plate_mv = $&cal"
let aimed = $hi * 1000
echo "aimed_mv = $&aimed"
.endc
.end
