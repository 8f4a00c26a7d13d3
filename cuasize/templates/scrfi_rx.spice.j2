* {{ generated }}
* scrfi_rx: SCRFI wake receiver, the schematic and LVS reference, written apart from the layout.
* Ports: RX EN WAKE VDD VSS. Every device is a SKY130 thick-oxide device; no ideal element.
{%- macro fet(name, d, g, s, b) -%}
{%- set v = dev[name] -%}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ v.kind }}_g5v0d10v5 W={{ v.w }} L={{ v.l }} mult={{ v.m }} m={{ v.m }}
{%- endmacro %}
{%- macro res(name, a, b) -%}
{%- set v = dev[name] -%}
{{ name }} {{ a }} {{ b }} VSS sky130_fd_pr__res_xhigh_po_0p35 L={{ v.l }} mult=1 m=1
{%- endmacro %}
{%- macro cap(name, top, bot) -%}
{%- set v = dev[name] -%}
{{ name }} {{ top }} {{ bot }} sky130_fd_pr__cap_mim_m3_1 W={{ v.w }} L={{ v.l }} mult=1 m=1
{%- endmacro %}

.subckt scrfi_rx RX EN WAKE VDD VSS
* enable inverter
{{ fet("XMIEN", "ENB", "EN", "VSS", "VSS") }}
{{ fet("XMIEP", "ENB", "EN", "VDD", "VDD") }}
* reference: VDD - XMEN - XRREF - XMNB (diode) - VSS
{{ fet("XMEN", "RT", "ENB", "VDD", "VDD") }}
{{ res("XRREF", "RT", "NB") }}
{{ fet("XMNB", "NB", "NB", "VSS", "VSS") }}
{{ fet("XMPDNB", "NB", "ENB", "VSS", "VSS") }}
* pMOS bias
{{ fet("XMNPB", "PB", "NB", "VSS", "VSS") }}
{{ fet("XMPB", "PB", "PB", "VDD", "VDD") }}
{{ fet("XMPDPB", "PB", "EN", "VDD", "VDD") }}
* VB = V_GS(XMVB1) + I x R(XRVB); VTP and VTN sit the threshold over and under it, VBH and VBL
* the clamp voltage
{{ fet("XMPVB", "VBH", "PB", "VDD", "VDD") }}
{{ res("XRVH", "VBH", "VTP") }}
{{ res("XRTP", "VTP", "VB") }}
{{ res("XRTN", "VB", "VTN") }}
{{ res("XRVL", "VTN", "VBL") }}
{{ res("XRVB", "VBL", "VM") }}
{{ fet("XMVB1", "VM", "VM", "VSS", "VSS") }}
{{ fet("XMPDVB", "VB", "ENB", "VSS", "VSS") }}
{{ cap("XCVB", "VB", "VSS") }}
* bias resistor: with the plate capacitance it sets the high-pass corner
{{ res("XRB", "RX", "VB") }}
* detector, nMOS half
{{ fet("XMDN", "DCP", "RX", "DETP", "VSS") }}
{{ fet("XMBN", "DETP", "NB", "VSS", "VSS") }}
{{ cap("XCHP", "DETP", "VSS") }}
{{ fet("XMPDDP", "DETP", "ENB", "VSS", "VSS") }}
* detector, pMOS half
{{ fet("XMDP", "DCN", "RX", "DETN", "VDD") }}
{{ fet("XMBP", "DETN", "PB", "VDD", "VDD") }}
{{ cap("XCHN", "DETN", "VSS") }}
{{ fet("XMPDDN", "DETN", "EN2", "VDD", "VDD") }}
{{ fet("XMSW", "DSW", "EN2", "VSS", "VSS") }}
* drain clamps: a follower's source cannot rise above its drain, so DETP stays under DCP and
* DETN over DCN, and a large carrier leaves the detector no further to fall than a small one
{{ fet("XMKN", "VDD", "VBH", "DCP", "VSS") }}
{{ fet("XMKBN", "DCP", "NB", "VSS", "VSS") }}
{{ cap("XCKP", "DCP", "VSS") }}
{{ fet("XMKP", "DSW", "VBL", "DCN", "VDD") }}
{{ fet("XMKBP", "DCN", "PB", "VDD", "VDD") }}
{{ cap("XCKN", "DCN", "VSS") }}
* replica: the detector's twins at the same bleed, their gates v_thr over and under VB, so that
* REFP - DETP and DETN - REFN rest at v_thr: the threshold
{{ fet("XMRN", "DCP", "VTP", "REFP", "VSS") }}
{{ fet("XMRBN", "REFP", "NB", "VSS", "VSS") }}
{{ fet("XMPDRP", "REFP", "ENB", "VSS", "VSS") }}
{{ fet("XMRP", "DCN", "VTN", "REFN", "VDD") }}
{{ fet("XMRBP", "REFN", "PB", "VDD", "VDD") }}
{{ fet("XMPDRN", "REFN", "EN2", "VDD", "VDD") }}
* comparator: (DETP - REFP) + (REFN - DETN) against the designed offset. Both halves of each
* pair reach Z: the carrier side's currents (REFP's, REFN's) through CB pull Z up, the rest
* side's (DETP's, DETN's) through CA pull it down
{{ fet("XMCTA", "TA", "PB", "VDD", "VDD") }}
{{ fet("XMCA1", "CA", "DETP", "TA", "VDD") }}
{{ fet("XMCA2", "CA2", "REFP", "TA", "VDD") }}
{{ fet("XMCN1", "CA", "CA", "VSS", "VSS") }}
{{ fet("XMCN2", "Z", "CA", "VSS", "VSS") }}
{{ fet("XMCN3", "CA2", "CA2", "VSS", "VSS") }}
{{ fet("XMCN5", "CB", "CA2", "VSS", "VSS") }}
{{ fet("XMCTB", "TB", "NB", "VSS", "VSS") }}
{{ fet("XMCB1", "CB2", "DETN", "TB", "VSS") }}
{{ fet("XMCB2", "CB", "REFN", "TB", "VSS") }}
{{ fet("XMCP1", "CB", "CB", "VDD", "VDD") }}
{{ fet("XMCP2", "Z", "CB", "VDD", "VDD") }}
{{ fet("XMCP3", "CB2", "CB2", "VDD", "VDD") }}
{{ fet("XMCP5", "CA", "CB2", "VDD", "VDD") }}
{{ fet("XMPDZ", "Z", "EN3B", "VSS", "VSS") }}
* output buffer
{{ fet("XMO1N", "ZB", "Z", "VSS", "VSS") }}
{{ fet("XMO1P", "ZB", "Z", "VDD", "VDD") }}
{{ fet("XMO2N", "WAKE", "ZB", "VSS", "VSS") }}
{{ fet("XMO2P", "WAKE", "ZB", "VDD", "VDD") }}
* delayed enable EN2 of the pMOS detector half
{{ fet("XMDL", "DLY", "PB", "VDD", "VDD") }}
{{ cap("XCDL", "DLY", "VSS") }}
{{ fet("XMPDDL", "DLY", "ENB", "VSS", "VSS") }}
{{ fet("XMD1N", "EN2B", "DLY", "VSS", "VSS") }}
{{ fet("XMD1P", "EN2B", "DLY", "VDD", "VDD") }}
{{ fet("XMD2N", "EN2", "EN2B", "VSS", "VSS") }}
{{ fet("XMD2P", "EN2", "EN2B", "VDD", "VDD") }}
* EN3B releases Z a second delay after EN2, once RX has settled from the kick that the pMOS
* followers' drain switch gives it
{{ fet("XMDL2", "DLY2", "PB", "VDD", "VDD") }}
{{ cap("XCDL2", "DLY2", "VSS") }}
{{ fet("XMPDDL2", "DLY2", "EN2B", "VSS", "VSS") }}
{{ fet("XMD3N", "EN3B", "DLY2", "VSS", "VSS") }}
{{ fet("XMD3P", "EN3B", "DLY2", "VDD", "VDD") }}
.ends scrfi_rx
