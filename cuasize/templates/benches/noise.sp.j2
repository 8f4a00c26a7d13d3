* scrfi_rx noise testbench: .noise at DETP - DETN against the drive source, EN high, no carrier
* {{ generated }}
{% import "benches/drive.j2" as drive -%}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
X1 rx en wake vdd 0 scrfi_rx
CWAKE wake 0 {{ c.c_load }}
{{ drive.coupler(c) }}
* the drive source, at rest: the carrier's amplitude source stays at zero
VDRV tx 0 dc 0 ac 1
* A resistor of {{ c.sense_ohm }} ohm across each MOSFET's drain and source: its own noise gives the
* transfer through which a channel's 4kT g_ds reaches the output, where the kit's is negative.
{% for a, b in c.sense -%}
RSENSE{{ loop.index0 }} {{ a }} {{ b }} {{ c.sense_ohm }}
{% endfor %}
.control
set num_threads=1
{{ drive.size_coupler(c) }}
op
show m : gds > noise_gds.txt
set sqrnoise
noise v(x1.detp, x1.detn) vdrv dec {{ c.points }} {{ c.f_lo }} {{ c.f_hi }} 1
setplot noise1
set filetype=ascii
write noise.raw all
.endc
.end
