"""Device data per corner (cuasize/data/devices.json) from ngspice runs: `cuasize characterise`.

One ngspice run per corner of the limits file, each in its own folder build/characterise/<corner>/,
with one model load and `.temp`. The model load is the kit's own library section of the corner's
process (`.lib tt` etc. of sky130.lib.spice) written out with absolute paths, its resistor and
capacitor parameter files (continuous/parameters_res_nom, parameters_cap_nom) and its legacy rescap
files (rescap/res_typical__cap_typical*) swapped for the corner's `res` and `cap` ("low", "high";
absent or "typ" is nominal), as the kit's ll/hh/hl/lh sections pair them and as signoff loads them.
The kit has rescap files only for both passives nominal or both moved, so a corner that moves one
alone is an error. Each run sweeps V_GS of the thick-oxide nfet_g5v0d10v5 and pfet_g5v0d10v5
(magnitudes for the pMOS; its nodes sit at negative voltages):

- W/L = 10/1, |V_DS| = 1 V, V_SB = 0: n, vth, i_spec_sq (the mirrors and the bias devices);
- W/L = 10/0.5, |V_DS| = 1 V, |V_SB| = 0.75 V: n_sb, vth_sb, i_spec_sq_sb (the followers' length
  and bias);
- W/L = 10/10 at |V_GS| = 3.3 V, V_DS = 0: cox_f_um2 = cgg / (W L), from the operating point;
- W/L = 10/0.5 source followers, from the operating point: drain 3.3 V from the bulk, gate at the
  receiver's input (1.55 V; for the pMOS 1.75 V below its n-well at 3.3 V), the source loaded by an
  ideal DC current I1 = 0.5 uA in one instance and I2 = I1 / 5 in another (the detector's and the
  replica's current density). n_s = (|V_GS|(I1) - |V_GS|(I2)) / (U_T ln(I1 / I2)): the source moves
  n_s U_T ln k when the current changes by k, n/m of the bulk-referred weak-inversion law
  I = I_s exp((V_G - V_T0 - m V_S) / (n U_T)). vs_follower = |V_G - V_S| at I1.

and, in the same run, the passives of the corner's res and cap at its temperature:

- sky130_fd_pr__res_xhigh_po_0p35 (W = 0.35 um) at L = 10 and 20 um, 1 V DC across each (r0 at 1 V,
  r1 and the substrate terminal at 0 V), R = 1 V / I from the operating point. ohm_per_um =
  (R20 - R10) / 10 um and head_ohm = R10 - 10 um ohm_per_um, i.e. R = head_ohm + ohm_per_um L. head_ohm
  is both heads together less the body the model's shorter effective length (L - 0.0592 um) takes
  away, so it may be negative;
- sky130_fd_pr__cap_mim_m3_1 at W = L = 7 and 14 um, from a one-point AC analysis at 1 MHz with
  1 V on the top plate: C = Im(I) / (2 pi f V). The kit's model is C = ca (W + dw)(L + dw), so
  sqrt(C) = sqrt(ca) (W + dw) for W = L: f_per_um2 = ca from the slope of sqrt(C) against W over the
  two sizes, dw_um = dw from its intercept.

n = 1 / (U_T d ln I_D / dV_GS) at I_D / (W/L) = 0.01 uA. I_spec is the current where
(gm/I_D) n U_T = 1 / (0.5 + sqrt(1.25)), i.e. the inversion coefficient IC = 1 of the EKV relation
gm/I_D = 1 / (n U_T (0.5 + sqrt(0.25 + IC))); vth is V_GS there.

The drain junction capacitance is not extracted: the kit's subcircuit passes ad = pd = 0 unless the
netlist gives them, and the netlists do not, so the simulated junction is zero and a value per um
of width would only restate a drain geometry chosen here.

The body of the xhigh poly resistor is flat over temperature in these runs: its value in the kit's
model depends on node voltages, and ngspice applies no tc1, tc2 to such a resistor (the model gives
tc1 = -2.47e-3 /K at the nominal sheet resistance; google/skywater-pdk issue 169). The data record
what ngspice simulates with the kit's models, as signoff's decks load them.

Each corner of devices.json records its res and cap beside process and temp; the FET values do not
depend on them (the swapped files hold resistor, capacitor and interconnect parameters).
"""

import json
import math
import os
import re
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cuasize import spice

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# the res and cap words of a limits file; absent is nominal, as "typ" is for signoff
PASSIVE_CORNERS = ("typ", "low", "high")
# the kit's file words: the continuous parameter files say nom, the legacy rescap files typical
PASSIVE_FILE_WORD = {"typ": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}
KINDS = ("nfet", "pfet")
OUTPUT = "characterise.txt"  # what each run writes; the only file the extractor reads
END = "end of cuasize characterise"

K_Q = 1.380649e-23 / 1.602176634e-19  # Boltzmann constant over the elementary charge, V/K
VDS = 1.0
VSB = 0.75  # the followers' source-to-bulk bias
VGS_MAX = 3.3
VDD = 3.3  # the followers' drain, from their bulk
# the followers' gate from their bulk: the receiver's input at 1.55 V, i.e. 3.3 - 1.55 V below the n-well;
# it puts the source near VSB at tt_27
FOLLOWER_VG = {"nfet": 1.55, "pfet": 1.75}
FOLLOWER_I = (0.5e-6, 0.1e-6)  # A in W/L = 10/0.5: the detector's 1 uA and the replica's 0.2 uA in 20/0.5
VGS_STEP = 0.001
ROWS = round(VGS_MAX / VGS_STEP) + 1
I_WEAK_SQ = 0.01e-6  # A per square, where n is read (weak inversion)
GM_ID_IC1 = 1 / (0.5 + math.sqrt(1.25))  # (gm/I_D) n U_T at IC = 1
# (W, L) in um of the swept devices: at V_SB = 0, at the followers' V_SB, and the gate-capacitance device
GEOMETRY = {"sq": (10.0, 1.0), "sb": (10.0, 0.5), "cox": (10.0, 10.0)}  # the followers are "sb"
SWEEP_COLUMNS = ("v-sweep", "id_nfet", "id_nfet_sb", "id_pfet", "id_pfet_sb")
RES_W = 0.35  # um; the width is the device's name (sky130_fd_pr__res_xhigh_po_0p35)
RES_L = (10.0, 20.0)  # um, the two lengths whose difference gives the body
V_RES = 1.0  # V across each resistor
MIM_W = (7.0, 14.0)  # um, W = L of the two MIM capacitors whose difference gives the area term
F_AC = 1e6  # Hz, the one frequency of the AC analysis
# vs_<kind>_<1|2>: the follower's |V_S| from its bulk at FOLLOWER_I[0] and [1];
# i_xhigh_<1|2>: the resistor's current at RES_L[0] and [1]
OP_NAMES = ("cgg_nfet", "cgg_pfet", "vs_nfet_1", "vs_nfet_2", "vs_pfet_1", "vs_pfet_2", "i_xhigh_1", "i_xhigh_2",
            "cgg_nfet_f", "cgg_pfet_f")
# c_mim_<1|2>: the MIM capacitance at MIM_W[0] and [1], from the AC analysis; printed after OP_NAMES
AC_NAMES = ("c_mim_1", "c_mim_2")
KEYS = ("n", "n_sb", "vth", "vth_sb", "i_spec_sq", "i_spec_sq_sb", "cox_f_um2", "n_s", "vs_follower",
        "cin_follower_f_um2")
# the passive devices' keys, beside the FETs' in each corner
PASSIVE_KEYS = {"xhigh_po": ("ohm_per_um", "head_ohm"), "mim": ("f_per_um2", "dw_um")}
# what the numbers of a corner mean; written after the corners so that a reader needs no source
CONDITIONS = {
    "units": "n, n_sb: 1; vth, vth_sb: V (magnitudes for the pfet); i_spec_sq, i_spec_sq_sb: A per square "
             "(I_spec / (W/L)); cox_f_um2: F per um2; n_s: 1; vs_follower: V",
    "n, vth, i_spec_sq": f"W/L = {GEOMETRY['sq'][0]:g}/{GEOMETRY['sq'][1]:g} um, |V_DS| = {VDS:g} V, V_SB = 0",
    "n_sb, vth_sb, i_spec_sq_sb": f"W/L = {GEOMETRY['sb'][0]:g}/{GEOMETRY['sb'][1]:g} um (the followers), "
                                  f"|V_DS| = {VDS:g} V, |V_SB| = {VSB:g} V",
    "n": f"1 / (U_T d ln I_D / dV_GS) at I_D / (W/L) = {I_WEAK_SQ * 1e6:g} uA, U_T = k T / q",
    "vth, i_spec_sq": "V_GS and I_D / (W/L) where (gm/I_D) n U_T = 1 / (0.5 + sqrt(1.25)), i.e. IC = 1 "
                      "of gm/I_D = 1 / (n U_T (0.5 + sqrt(0.25 + IC)))",
    "cox_f_um2": f"cgg / (W L) at W/L = {GEOMETRY['cox'][0]:g}/{GEOMETRY['cox'][1]:g} um, "
                 f"|V_GS| = {VGS_MAX:g} V, V_DS = 0",
    "n_s, vs_follower": f"W/L = {GEOMETRY['sb'][0]:g}/{GEOMETRY['sb'][1]:g} um source follower, drain "
                        f"{VDD:g} V and gate {FOLLOWER_VG['nfet']:g} V (nfet) / {FOLLOWER_VG['pfet']:g} V (pfet) "
                        f"from the bulk, source loaded by an ideal DC current I1 = {FOLLOWER_I[0] * 1e6:g} uA or "
                        f"I2 = {FOLLOWER_I[1] * 1e6:g} uA (operating point): n_s = (|V_GS|(I1) - |V_GS|(I2)) / "
                        f"(U_T ln(I1 / I2)), vs_follower = |V_G - V_S| at I1",
    "cin_follower_f_um2": "the same follower's whole gate capacitance cgg at I1 over W L: the load it puts on the "
                          "receive plate, per um2 of gate",
    "res, cap": "the corner's resistor and capacitor corner from the limits file (typ when it gives none): "
                "the kit's continuous/parameters_res_<nom|low|high> and parameters_cap_<nom|low|high> and "
                "rescap/res_<typical|low|high>__cap_<typical|low|high> files in place of the process "
                "section's nominal ones",
    "xhigh_po": f"sky130_fd_pr__res_xhigh_po_0p35 (W = {RES_W:g} um) at the corner's temperature: R = head_ohm + "
                f"ohm_per_um L; units ohm per um and ohm. R = {V_RES:g} V / I from the operating point with "
                f"{V_RES:g} V DC across L = {RES_L[0]:g} and {RES_L[1]:g} um (r0 at {V_RES:g} V, r1 and the "
                f"substrate terminal at 0 V); ohm_per_um = (R({RES_L[1]:g}) - R({RES_L[0]:g})) / "
                f"{RES_L[1] - RES_L[0]:g} um, head_ohm = R({RES_L[0]:g}) - {RES_L[0]:g} um ohm_per_um: both "
                "heads together less the body that the model's effective length L - 0.0592 um leaves out, "
                "so it may be negative. The body has no temperature coefficient here: its r depends on node "
                "voltages, and ngspice applies no tc1, tc2 to such a resistor (the kit's resbody model gives "
                "tc1 = -1.47e-3 - 5e-7 rs /K, i.e. -2.47e-3 /K at the nominal rs = 2000 ohm/sq, and tc2 = "
                "2.7e-6 /K2 about 25 C; google/skywater-pdk issue 169), so ohm_per_um is "
                "the same at every temperature of a res corner; only the heads' tc acts, through head_ohm",
    "mim": f"sky130_fd_pr__cap_mim_m3_1: C = f_per_um2 (W + dw_um)(L + dw_um); units F per um2 and um. "
           f"C = Im(I) / (2 pi f V) from a one-point AC analysis at {F_AC / 1e6:g} MHz, 1 V on the top plate, "
           f"at W = L = {MIM_W[0]:g} and {MIM_W[1]:g} um; sqrt(C) against W gives sqrt(f_per_um2) as its "
           "slope and dw_um from its intercept",
    "not given": "drain junction capacitance: the kit's subcircuit sets ad = pd = 0 when the netlist gives "
                 "none, as ours do",
}
NGSPICE_TIMEOUT_S = 600  # a guard against a hung run; hitting it is a failure
GENERATED = ("Generated by cuasize characterise (cuasize/devices.py) from ngspice {version} DC sweeps, "
             "operating points and a 1 MHz AC analysis of the kit's sky130A models; do not edit.")


class CharacteriseError(Exception):
    """A corner that could not be characterised; the message names the corner or the file."""


def load_corners(limits):
    """The [[corner]] rows of a limits file as dicts with name, process, temp, res and cap."""
    limits = Path(limits)
    try:
        data = tomllib.loads(limits.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{limits}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CharacteriseError(f"{limits}: cannot read: {e}") from None
    rows = data.get("corner")
    if not isinstance(rows, list) or not rows:
        raise CharacteriseError(f"{limits}: no [[corner]] rows")
    corners = []
    for i, row in enumerate(rows):
        name, process, temp = (row.get(k) for k in ("name", "process", "temp"))
        if not isinstance(name, str) or not name:
            raise CharacteriseError(f"{limits}: corner[{i}].name missing")
        if process not in PROCESSES:
            raise CharacteriseError(f"{limits}: corner {name}: process must be one of {', '.join(PROCESSES)}, "
                                    f"got {process!r}")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise CharacteriseError(f"{limits}: corner {name}: temp must be a number, got {temp!r}")
        if any(c["name"] == name for c in corners):
            raise CharacteriseError(f"{limits}: corner {name} is given twice")
        passive = {}
        for part in ("res", "cap"):
            word = row.get(part, "typ")
            if word not in PASSIVE_CORNERS:
                raise CharacteriseError(f"{limits}: corner {name}: {part} must be one of "
                                        f"{', '.join(PASSIVE_CORNERS)} or absent (typ), got {word!r}")
            passive[part] = word
        # the kit's rescap files pair typical with typical only (res_typical__cap_typical)
        if (passive["res"] == "typ") != (passive["cap"] == "typ"):
            raise CharacteriseError(f"{limits}: corner {name}: the kit moves res and cap together, so give "
                                    f"both as low or high or neither (got res {passive['res']}, cap {passive['cap']})")
        corners.append({"name": name, "process": process, "temp": temp, **passive})
    return corners


def select(corners, names):
    """The corners named (in the limits file's order); an unknown name is an error, not a skip."""
    if not names:
        return corners
    known = [c["name"] for c in corners]
    missing = [n for n in names if n not in known]
    if missing:
        raise CharacteriseError(f"no corner {', '.join(missing)} in the limits file (it has {', '.join(known)})")
    return [c for c in corners if c["name"] in names]


def model_lines(corner, lib=None):
    """The kit's library section of the corner's process, its lines written out with absolute paths
    and its nominal resistor and capacitor files swapped for the corner's res and cap.

    Only the section's dot-lines are kept (its comments are not). A missing library, section or
    file, or a section without exactly one nominal file of each kind to swap, is an error.
    """
    lib = Path(lib or KIT_LIB)
    try:
        text = lib.read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{lib}: no such file") from None
    process = corner["process"]
    m = re.search(rf"^\.lib[ \t]+{re.escape(process)}[ \t]*$(.*?)^\.endl\b", text, re.M | re.S)
    if not m:
        raise CharacteriseError(f"{lib}: no section .lib {process}")
    res, cap = (PASSIVE_FILE_WORD[corner.get(part, "typ")] for part in ("res", "cap"))
    # the nominal files of the section and what replaces each; every one must occur once
    swaps = {"continuous/parameters_res_nom.spice": f"continuous/parameters_res_{res[0]}.spice",
             "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{cap[0]}.spice",
             "rescap/res_typical__cap_typical.spice": f"rescap/res_{res[1]}__cap_{cap[1]}.spice",
             "rescap/res_typical__cap_typical__lin.spice": f"rescap/res_{res[1]}__cap_{cap[1]}__lin.spice"}
    seen = dict.fromkeys(swaps, 0)
    lines = []
    for line in m[1].split("\n"):
        words = line.split()
        if not words or not line.startswith("."):
            continue
        if words[0].lower() == ".include":
            if len(words) != 2:
                raise CharacteriseError(f"{lib}: section {process}: cannot read {line.strip()!r}")
            name = words[1].strip("\"'")
            if name in swaps:
                seen[name] += 1
                name = swaps[name]
            path = lib.parent / name
            if not path.is_file():
                raise CharacteriseError(f"{lib}: section {process}: {path}: no such file")
            lines.append(f".include {path}")
        elif words[0].lower() == ".param":
            lines.append(line.strip())
        else:  # e.g. a nested .lib: not in this kit's sections, and not guessed at
            raise CharacteriseError(f"{lib}: section {process}: unexpected line {line.strip()!r}")
    wrong = [f"{name} {n} times" for name, n in seen.items() if n != 1]
    if wrong:
        raise CharacteriseError(f"{lib}: section {process} names {', '.join(wrong)}; expected each once")
    return lines


def deck(corner, follower_i=FOLLOWER_I, res_l=RES_L, mim_w=MIM_W):
    """The ngspice deck of one corner: one model load, the operating point, the AC point and the DC sweep.

    follower_i: the followers' two source currents in A; res_l: the resistors' two lengths and mim_w:
    the MIM capacitors' two sizes in um (a test runs other values).
    """
    (wq, lq), (ws, ls), (wc, lc) = GEOMETRY["sq"], GEOMETRY["sb"], GEOMETRY["cox"]
    i1, i2 = follower_i
    models = "\n".join(model_lines(corner))
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    return f"""\
* cuasize characterise: corner {corner['name']} ({corner['process']}, {corner['temp']} C, res {res}, cap {cap})
* the kit's section .lib {corner['process']} with the corner's resistor and capacitor files
{models}
.temp {corner['temp']}
.option seed=1
* source, and for the pMOS every other node, at 0 V: the pMOS sees -V_GS, -V_DS and +V_BS
vg g 0 0
egp gp 0 g 0 -1
vdn dn 0 {VDS}
vdns dns 0 {VDS}
vbns bns 0 {-VSB}
vdp dp 0 {-VDS}
vdps dps 0 {-VDS}
vbps bps 0 {VSB}
vgnc gnc 0 {VGS_MAX}
vgpc gpc 0 {-VGS_MAX}
xmn dn g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={wq} L={lq}
xmns dns g 0 bns sky130_fd_pr__nfet_g5v0d10v5 W={ws} L={ls}
xmnc 0 gnc 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={wc} L={lc}
xmp dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 W={wq} L={lq}
xmps dps gp 0 bps sky130_fd_pr__pfet_g5v0d10v5 W={ws} L={ls}
xmpc 0 gpc 0 0 sky130_fd_pr__pfet_g5v0d10v5 W={wc} L={lc}
* the followers: the nfet's source current sinks to 0 V, the pfet's sources from 0 V (its bulk)
vdnf dnf 0 {VDD}
vgnf gnf 0 {FOLLOWER_VG['nfet']}
xmnf1 dnf gnf snf1 0 sky130_fd_pr__nfet_g5v0d10v5 W={ws} L={ls}
xmnf2 dnf gnf snf2 0 sky130_fd_pr__nfet_g5v0d10v5 W={ws} L={ls}
inf1 snf1 0 {i1:g}
inf2 snf2 0 {i2:g}
vdpf dpf 0 {-VDD}
vgpf gpf 0 {-FOLLOWER_VG['pfet']}
xmpf1 dpf gpf spf1 0 sky130_fd_pr__pfet_g5v0d10v5 W={ws} L={ls}
xmpf2 dpf gpf spf2 0 sky130_fd_pr__pfet_g5v0d10v5 W={ws} L={ls}
ipf1 0 spf1 {i1:g}
ipf2 0 spf2 {i2:g}
* the resistors: r0 at V_RES, r1 and the substrate terminal at 0 V (the model's substrate term is then 1)
vr1 nr1 0 {V_RES}
vr2 nr2 0 {V_RES}
xr1 nr1 0 0 sky130_fd_pr__res_xhigh_po_0p35 L={res_l[0]} mult=1 m=1
xr2 nr2 0 0 sky130_fd_pr__res_xhigh_po_0p35 L={res_l[1]} mult=1 m=1
* the MIM capacitors: no DC, 1 V AC on the top plate
vc1 nc1 0 dc 0 ac 1
vc2 nc2 0 dc 0 ac 1
xc1 nc1 0 sky130_fd_pr__cap_mim_m3_1 W={mim_w[0]} L={mim_w[0]} mult=1 m=1
xc2 nc2 0 sky130_fd_pr__cap_mim_m3_1 W={mim_w[1]} L={mim_w[1]} mult=1 m=1
.control
set num_threads=1
op
let cgg_nfet = @m.xmnc.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let cgg_pfet = @m.xmpc.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let vs_nfet_1 = v(snf1)
let vs_nfet_2 = v(snf2)
let vs_pfet_1 = -v(spf1)
let vs_pfet_2 = -v(spf2)
let i_xhigh_1 = -i(vr1)
let i_xhigh_2 = -i(vr2)
* the followers' whole gate capacitance at I1: what the receive plate sees of them
let cgg_nfet_f = @m.xmnf1.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let cgg_pfet_f = @m.xmpf1.msky130_fd_pr__pfet_g5v0d10v5[cgg]
print {' '.join(OP_NAMES)} > {OUTPUT}
ac lin 1 {F_AC:g} {F_AC:g}
* i(vc) is the current into the source's + node, i.e. minus the capacitor's
let c_mim_1 = -imag(i(vc1)) / (2 * pi * {F_AC:g})
let c_mim_2 = -imag(i(vc2)) / (2 * pi * {F_AC:g})
print {' '.join(AC_NAMES)} >> {OUTPUT}
dc vg 0 {VGS_MAX} {VGS_STEP}
let id_nfet = -i(vdn)
let id_nfet_sb = -i(vdns)
let id_pfet = i(vdp)
let id_pfet_sb = i(vdps)
set wr_singlescale
set wr_vecnames
set appendwrite
wrdata {OUTPUT} id_nfet id_nfet_sb id_pfet id_pfet_sb
echo "{END}" >> {OUTPUT}
.endc
.end
"""


def _float(text, where):
    try:
        x = float(text)
    except ValueError:
        raise CharacteriseError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(x):
        raise CharacteriseError(f"{where}: {text}")
    return x


def parse_output(text, where=OUTPUT):
    """The operating-point values and the sweep from a run's output, read line by line in order.

    Every line must be of its expected form: a garbled line, a missing value, a NaN, a short sweep
    or a missing end line is an error naming the line.
    """
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()

    def line(k, what):
        if k >= len(lines):
            raise CharacteriseError(f"{where}: ends after line {len(lines)}, expected {what} (truncated)")
        return lines[k]

    op = {}  # the operating-point values, then the AC analysis's
    for k, name in enumerate(OP_NAMES + AC_NAMES):
        m = re.fullmatch(rf"{name} = (\S+)", line(k, f"'{name} = VALUE'").strip())
        if not m:
            raise CharacteriseError(f"{where}:{k + 1}: expected '{name} = VALUE', got {lines[k]!r}")
        op[name] = _float(m[1], f"{where}:{k + 1}")
    k = len(OP_NAMES + AC_NAMES)
    if tuple(line(k, "the sweep's column names").split()) != SWEEP_COLUMNS:
        raise CharacteriseError(f"{where}:{k + 1}: expected the columns {' '.join(SWEEP_COLUMNS)}, got {lines[k]!r}")
    rows = []
    for r in range(ROWS):
        k += 1
        words = line(k, f"{ROWS} rows of the sweep, got {r}").split()
        if len(words) != len(SWEEP_COLUMNS):
            raise CharacteriseError(f"{where}:{k + 1}: expected {len(SWEEP_COLUMNS)} numbers, got {lines[k]!r}")
        rows.append([_float(w, f"{where}:{k + 1}") for w in words])
        # the sweep is V_GS = 0 to VGS_MAX in VGS_STEP steps; a dropped or repeated row shows here
        if abs(rows[-1][0] - r * VGS_STEP) > VGS_STEP / 100:
            raise CharacteriseError(f"{where}:{k + 1}: V_GS = {rows[-1][0]} V, expected {r * VGS_STEP:.3f} V")
    k += 1
    if line(k, repr(END)).strip() != END:
        raise CharacteriseError(f"{where}:{k + 1}: expected {END!r}, got {lines[k]!r}")
    if len(lines) > k + 1:
        raise CharacteriseError(f"{where}:{k + 2}: unexpected line after the end: {lines[k + 1]!r}")
    sweep = np.array(rows)
    return {"op": op, "vgs": sweep[:, 0], **{name: sweep[:, j] for j, name in enumerate(SWEEP_COLUMNS) if j}}


def u_t(temp_c):
    """The thermal voltage k T / q at a temperature in Celsius, V."""
    return K_Q * (temp_c + 273.15)


def _interp(x, x0, x1, y0, y1):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def weak_inversion(vgs, i_d, w_l, ut, where):
    """(n, V_GS, I_spec) of one sweep: n at I_D = I_WEAK_SQ W/L, then IC = 1 above it."""
    if np.any(i_d <= 0):
        raise CharacteriseError(f"{where}: a drain current is not positive, at V_GS = {vgs[np.argmax(i_d <= 0)]:.3f} V")
    ln_i = np.log(i_d)
    slope = np.gradient(ln_i, vgs)  # d ln I_D / dV_GS = gm / I_D, second-order central differences
    ln_w = math.log(I_WEAK_SQ * w_l)
    above = np.nonzero(ln_i >= ln_w)[0]
    if not above.size or above[0] == 0:
        raise CharacteriseError(f"{where}: the sweep does not cross I_D = {I_WEAK_SQ * w_l:.3g} A")
    k = above[0]
    if np.any(np.diff(ln_i[k - 1:]) <= 0):
        raise CharacteriseError(f"{where}: the drain current does not rise with V_GS above {vgs[k - 1]:.3f} V")
    n = 1 / (ut * _interp(ln_w, ln_i[k - 1], ln_i[k], slope[k - 1], slope[k]))
    g = slope * n * ut
    below = np.nonzero(g[k:] <= GM_ID_IC1)[0]
    if not below.size:
        raise CharacteriseError(f"{where}: (gm/I_D) n U_T never falls to {GM_ID_IC1:.4f} in the sweep")
    j = k + below[0]
    if j == k:
        raise CharacteriseError(f"{where}: IC = 1 at the weak-inversion point itself; the sweep is not usable")
    v1 = _interp(GM_ID_IC1, g[j - 1], g[j], vgs[j - 1], vgs[j])
    i_spec = math.exp(_interp(v1, vgs[j - 1], vgs[j], ln_i[j - 1], ln_i[j]))
    return n, v1, i_spec


def follower(op, kind, ut, where):
    """(n_s, vs_follower) of a kind from the followers' source voltages at FOLLOWER_I."""
    vg = FOLLOWER_VG[kind]
    vs1, vs2 = op[f"vs_{kind}_1"], op[f"vs_{kind}_2"]
    # a source outside (0, V_G) is a follower that did not settle as one (e.g. cut off by its current)
    for i, vs in zip(FOLLOWER_I, (vs1, vs2)):
        if not 0 < vs < vg:
            raise CharacteriseError(f"{where}: {kind} follower at {i * 1e6:g} uA: |V_S| = {vs:.6g} V is outside "
                                    f"0 to |V_G| = {vg:g} V")
    n_s = (vs2 - vs1) / (ut * math.log(FOLLOWER_I[0] / FOLLOWER_I[1]))
    # more current must pull the source further from the gate; otherwise a sign is wrong
    if not n_s > 0:
        raise CharacteriseError(f"{where}: {kind} follower: |V_S| = {vs1:.6g} V at I1 is not below "
                                f"{vs2:.6g} V at I2 (n_s = {n_s:.4g})")
    return n_s, vg - vs1


def resistor(op, where, res_l=RES_L):
    """{"ohm_per_um", "head_ohm"} of the xhigh poly resistor from its currents at the two lengths."""
    r = []
    for j, length in enumerate(res_l, 1):
        i = op[f"i_xhigh_{j}"]
        if not i > 0:
            raise CharacteriseError(f"{where}: xhigh_po at L = {length:g} um: current {i:.6g} A is not positive")
        r.append(V_RES / i)
    ohm_per_um = (r[1] - r[0]) / (res_l[1] - res_l[0])
    # a longer resistor must have more resistance; otherwise the instances or lengths are swapped
    if not ohm_per_um > 0:
        raise CharacteriseError(f"{where}: xhigh_po: R = {r[1]:.6g} ohm at L = {res_l[1]:g} um is not above "
                                f"{r[0]:.6g} ohm at L = {res_l[0]:g} um")
    return {"ohm_per_um": ohm_per_um, "head_ohm": r[0] - res_l[0] * ohm_per_um}


def mim(op, where, mim_w=MIM_W):
    """{"f_per_um2", "dw_um"} of the MIM capacitor from its capacitances at the two sizes (W = L)."""
    root = []
    for j, w in enumerate(mim_w, 1):
        c = op[f"c_mim_{j}"]
        if not c > 0:
            raise CharacteriseError(f"{where}: mim at W = L = {w:g} um: capacitance {c:.6g} F is not positive")
        root.append(math.sqrt(c))
    # C = ca (W + dw)^2: sqrt(C) is linear in W, with slope sqrt(ca)
    slope = (root[1] - root[0]) / (mim_w[1] - mim_w[0])
    if not slope > 0:
        raise CharacteriseError(f"{where}: mim: C = {root[1] ** 2:.6g} F at {mim_w[1]:g} um is not above "
                                f"{root[0] ** 2:.6g} F at {mim_w[0]:g} um")
    return {"f_per_um2": slope ** 2, "dw_um": root[0] / slope - mim_w[0]}


def extract(parsed, temp, where=OUTPUT):
    """{"nfet": {...}, "pfet": {...}, "xhigh_po": {...}, "mim": {...}} from a parsed run at a temperature
    in Celsius, unrounded."""
    ut = u_t(temp)
    (wq, lq), (ws, ls), (wc, lc) = GEOMETRY["sq"], GEOMETRY["sb"], GEOMETRY["cox"]
    out = {}
    for kind in KINDS:
        n, vth, i_spec = weak_inversion(parsed["vgs"], parsed[f"id_{kind}"], wq / lq, ut, f"{where}: {kind}")
        n_sb, vth_sb, i_spec_sb = weak_inversion(parsed["vgs"], parsed[f"id_{kind}_sb"], ws / ls, ut,
                                                 f"{where}: {kind} at V_SB = {VSB} V")
        cgg = parsed["op"][f"cgg_{kind}"]
        if not cgg > 0:
            raise CharacteriseError(f"{where}: {kind} cgg = {cgg} is not positive")
        n_s, vs_follower = follower(parsed["op"], kind, ut, where)
        cgg_f = parsed["op"][f"cgg_{kind}_f"]
        if not cgg_f > 0:
            raise CharacteriseError(f"{where}: {kind} follower cgg = {cgg_f} is not positive")
        out[kind] = {"n": n, "n_sb": n_sb, "vth": vth, "vth_sb": vth_sb, "i_spec_sq": i_spec / (wq / lq),
                     "i_spec_sq_sb": i_spec_sb / (ws / ls), "cox_f_um2": cgg / (wc * lc),
                     "n_s": n_s, "vs_follower": vs_follower, "cin_follower_f_um2": cgg_f / (ws * ls)}
    out["xhigh_po"] = resistor(parsed["op"], where)
    out["mim"] = mim(parsed["op"], where)
    return out


def ngspice_version():
    """The version word of the ngspice on the PATH, e.g. '45'."""
    try:
        r = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on the PATH") from None
    m = re.search(r"ngspice-(\S+)", r.stdout)
    if r.returncode != 0 or not m:
        raise CharacteriseError(f"ngspice --version: no version in {r.stdout.strip()[:200]!r}")
    return m[1]


def run_corner(corner, folder, follower_i=FOLLOWER_I, res_l=RES_L, mim_w=MIM_W):
    """One ngspice run of a corner in its own folder (emptied first); returns the parsed output.

    follower_i, res_l, mim_w: as for deck (a test runs other values).
    """
    folder = Path(folder)
    text = deck(corner, follower_i, res_l, mim_w)  # a kit, section or file missing fails here, before the run
    # a folder per run (spice.batch empties it): a result of an earlier run must not be read as this one's
    where = f"{corner['name']}: {folder}"
    try:
        spice.batch(text, folder, "characterise.sp", NGSPICE_TIMEOUT_S)
    except spice.SpiceError as e:
        raise CharacteriseError(f"{corner['name']}: {e}") from None
    out = folder / OUTPUT
    if not out.is_file():
        raise CharacteriseError(f"{where}: ngspice wrote no {OUTPUT} (see ngspice.log)")
    return parse_output(out.read_text(), f"{folder / OUTPUT}")


def characterise_corner(corner, folder):
    """The unrounded device data of one corner: {"process", "temp", "res", "cap", "nfet", "pfet",
    "xhigh_po", "mim"}."""
    parsed = run_corner(corner, folder)
    return {"process": corner["process"], "temp": corner["temp"], "res": corner["res"], "cap": corner["cap"],
            **extract(parsed, corner["temp"], f"{corner['name']}: {Path(folder) / OUTPUT}")}


def _round(x):
    return float(f"{x:.5g}")


def document(results, corners, version):
    """The devices.json object: the generated line first, then every corner in the limits file's order."""
    missing = [c["name"] for c in corners if c["name"] not in results]
    if missing:
        raise CharacteriseError(f"no result for corner {', '.join(missing)}")
    out = {}
    for c in corners:
        r = results[c["name"]]
        # a result of another res or cap corner (e.g. kept from an older file) is not this corner's
        for part in ("res", "cap"):
            if r.get(part) != c[part]:
                raise CharacteriseError(f"corner {c['name']}: {part} is {r.get(part)!r} in the result, "
                                        f"{c[part]!r} in the limits file")
        out[c["name"]] = {"process": r["process"], "temp": r["temp"], "res": r["res"], "cap": r["cap"]}
        for kind, keys in all_keys():
            values = r.get(kind, {})
            for key in keys:
                x = values.get(key) if isinstance(values, dict) else None
                if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
                    raise CharacteriseError(f"corner {c['name']}: {kind}.{key} is {x!r}")
            out[c["name"]][kind] = {key: _round(values[key]) for key in keys}
    return {"generated": GENERATED.format(version=version), "corners": out, "conditions": CONDITIONS}


def all_keys():
    """(device, its keys) of a corner: the FETs' KEYS, then the passives'."""
    return [(kind, KEYS) for kind in KINDS] + list(PASSIVE_KEYS.items())


def write_devices(doc, path):
    """Write devices.json whole or not at all (a temporary file, then a rename)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(doc, indent=1) + "\n")
    tmp.replace(path)
    return path


def load_devices(path, corner):
    """The device data of one corner from a devices.json; a missing file, corner or value is an error."""
    path = Path(path)
    try:
        doc = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such file; run cuasize characterise") from None
    except (OSError, ValueError) as e:
        raise CharacteriseError(f"{path}: cannot read: {e}") from None
    corners = doc.get("corners") if isinstance(doc, dict) else None
    if not isinstance(corners, dict) or corner not in corners:
        raise CharacteriseError(f"{path}: no corner {corner}")
    data = corners[corner]
    for kind, keys in all_keys():
        for key in keys:
            x = data.get(kind, {}).get(key) if isinstance(data.get(kind), dict) else None
            if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
                raise CharacteriseError(f"{path}: corner {corner}: {kind}.{key} is {x!r}")
    return data


def characterise(limits, out, names=(), jobs=2, build="build/characterise", echo=print):
    """Characterise the corners (all, or those named) and write out; on any failure write nothing."""
    if jobs < 1:
        raise CharacteriseError(f"--jobs must be 1 or more, got {jobs}")
    corners = select(load_corners(limits), names)
    version = ngspice_version()
    results, failures = {}, []

    def one(corner):
        start = time.monotonic()
        return corner, characterise_corner(corner, Path(build) / corner["name"]), time.monotonic() - start

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, c) for c in corners]
        for c, f in zip(corners, futures):
            try:
                _, r, seconds = f.result()
            except CharacteriseError as e:
                failures.append(str(e))
                echo(f"{c['name']:8} FAILED: {e}")
                continue
            results[c["name"]] = r
            n, p, x, m = r["nfet"], r["pfet"], r["xhigh_po"], r["mim"]
            echo(f"{c['name']:8} {c['process']} {c['temp']:>4} C  "
                 f"nfet n={n['n']:.3f} n_sb={n['n_sb']:.3f} vth={n['vth']:.3f} vth_sb={n['vth_sb']:.3f} "
                 f"i_spec_sq={n['i_spec_sq'] * 1e9:.1f}n n_s={n['n_s']:.3f} vs_f={n['vs_follower']:.3f}  "
                 f"pfet n={p['n']:.3f} n_sb={p['n_sb']:.3f} vth={p['vth']:.3f} vth_sb={p['vth_sb']:.3f} "
                 f"i_spec_sq={p['i_spec_sq'] * 1e9:.1f}n n_s={p['n_s']:.3f} vs_f={p['vs_follower']:.3f}  "
                 f"xhigh_po ({c['res']}) {x['ohm_per_um']:.1f} ohm/um head {x['head_ohm']:.1f} ohm  "
                 f"mim ({c['cap']}) {m['f_per_um2'] * 1e15:.4f} fF/um2 dw {m['dw_um']:.4f} um  "
                 f"({seconds:.1f} s)")
    if failures:
        raise CharacteriseError(f"{len(failures)} of {len(corners)} corners failed; {out} not written")
    if names:
        # a subset updates those corners of an existing file and keeps the others
        try:
            old = json.loads(Path(out).read_text())["corners"]
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise CharacteriseError(f"{out}: a subset of corners needs the whole file to update: {e}") from None
        if json.loads(Path(out).read_text()).get("generated") != GENERATED.format(version=version):
            raise CharacteriseError(f"{out}: made by another ngspice or generator; characterise all corners")
        full = load_corners(limits)
        merged = {c["name"]: old[c["name"]] for c in full if c["name"] in old and c["name"] not in results}
        merged.update(results)
        doc = document(merged, full, version)
    else:
        doc = document(results, corners, version)
    return write_devices(doc, out)
