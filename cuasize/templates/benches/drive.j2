{#- The drive of the plate, shared by every bench that drives RX: the coupler and the plate's own
    capacitance drawn as MIMs of the corner, and a calibration that sets the carrier's peak at the
    transmit source so that the plate gets aim x vpk. -#}

{% macro coupler(c) -%}
* the coupler C_C and the plate's own C_P, sized in the control block for this corner's MIMs
.param wcc=5 wcp=5
* the carrier's peak at the transmit source, and 1 while the calibration's lead-ins run
VAMP amp 0 dc {{ '%.4g' % (c.gain * 0.2) }}
VLEAD lead 0 dc 1
XCC tx rx sky130_fd_pr__cap_mim_m3_1 W={wcc} L={wcc} mult=1 m=1
XCP rx 0 sky130_fd_pr__cap_mim_m3_1 W={wcp} L={wcp} mult=1 m=1
* two reference MIMs whose AC currents give the corner's capacitance per area and dw
XMIM1 mim1 0 sky130_fd_pr__cap_mim_m3_1 W={{ c.mim_w[0] }} L={{ c.mim_w[0] }} mult=1 m=1
VMIM1 mim1 0 dc 0 ac 1
XMIM2 mim2 0 sky130_fd_pr__cap_mim_m3_1 W={{ c.mim_w[1] }} L={{ c.mim_w[1] }} mult=1 m=1
VMIM2 mim2 0 dc 0 ac 1
{%- endmacro %}

{% macro size_coupler(c) -%}
* the coupler at this corner: sqrt(C) = sqrt(ca) (W + dw) from the two reference MIMs
ac lin 1 1meg 1meg
let cmim1 = abs(imag(vmim1#branch)) / (2 * pi * 1e6)
let cmim2 = abs(imag(vmim2#branch)) / (2 * pi * 1e6)
let sqca = (sqrt(cmim2) - sqrt(cmim1)) / {{ c.mim_w[1] - c.mim_w[0] }}
let dwmim = sqrt(cmim1) / sqca - {{ c.mim_w[0] }}
let wcc = sqrt({{ c.c_c }}) / sqca - dwmim
let wcp = sqrt({{ c.c_p }}) / sqca - dwmim
alterparam wcc = $&wcc
alterparam wcp = $&wcp
reset
{%- endmacro %}

{% macro plate_reading(name, t_from, t_to, fcar) -%}
* {{ name }}: half the peak-to-peak of RX over the window, each peak refined by the sinusoid of
* the carrier's frequency, with an offset, through it and its two neighbours (the time steps are
* uneven), as cuasize.measure reads the plate
let tt = time
let vv = v(rx)
let nn = length(tt)
let tm = tt[0,nn-3]
let t0 = tt[1,nn-2]
let tp = tt[2,nn-1]
let vm = vv[0,nn-3]
let v0 = vv[1,nn-2]
let vp = vv[2,nn-1]
let x1 = 2 * pi * {{ fcar }} * (t0 - tm)
let x2 = 2 * pi * {{ fcar }} * (tp - t0)
* 1 - cos(x) as 2 sin(x / 2)^2, which keeps its digits at a small step
let c1 = 2 * sin(x1 / 2) * sin(x1 / 2)
let c2 = 2 * sin(x2 / 2) * sin(x2 / 2)
let s1 = sin(x1)
let s2 = sin(x2)
let d1 = vm - v0
let d2 = vp - v0
let den = 0 - c1 * s2 - s1 * c2
let ca = (d1 * s2 + s1 * d2) / den
let cb = (c2 * d1 - c1 * d2) / den
let rr = sqrt(ca * ca + cb * cb)
let win = (t0 ge {{ t_from }}) * (t0 le {{ t_to }})
let ismax = (v0 gt vm) * (v0 ge vp) * win
let ismin = (v0 lt vm) * (v0 le vp) * win
let pkmax = v0 - ca + rr
let pkmin = v0 - ca - rr
let {{ name }} = (mean(pkmax * ismax) / mean(ismax) - mean(pkmin * ismin) / mean(ismin)) / 2
{%- endmacro %}

{% macro calibrate(c) -%}
* The figures that must outlive an analysis are kept as variables (set): a vector belongs to the
* plot of the analysis that made it and is out of reach once the next one runs. The drive is a
* source's value, changed by alter, so no lead-in reloads the circuit.
op
let vpk = v(pvpk)
* the aim at this amplitude: under a plate row with a max, below vpk; under one with a min, above
let aim = 1{% for a, s in c.aims %} + (abs(vpk - {{ a }}) lt 1e-6) * ({{ '%.4g' % (s - 1) }}){% endfor %}

let abound = {{ c.bound }} * {{ c.gain }} * vpk
let adrv = {{ c.gain }} * vpk
set aim = "$&aim"
set vpk = "$&vpk"
set abound = "$&abound"
set adrv = "$&adrv"
alter vlead dc = 1
* {{ c.passes }} carrier-on lead-ins, each setting the drive from the gain the one before measured
repeat {{ c.passes }}
  alter vamp dc = $adrv
  tran {{ c.tstep }} {{ c.t_lead }} 0 {{ c.tmax }}
{{ plate_reading("plate", c.t_read, c.t_lead, c.fcar) | indent(2, true) }}
  set lastdrv = $adrv
  set lastplate = "$&plate"
  let next = $aim * $vpk * $adrv / plate
  let next = next - (next gt $abound) * (next - $abound)
  set adrv = "$&next"
end
* the run takes the drive of the last lead-in, whose reading is the deck's plate figure
alter vamp dc = $lastdrv
alter vlead dc = 0
{%- endmacro %}
