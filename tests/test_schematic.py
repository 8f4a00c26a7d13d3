"""The rendered schematic netlist and its operating point in ngspice."""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import PDK_ROOT, cuasize

MODELS = {  # model -> number of nodes before it
    "sky130_fd_pr__nfet_g5v0d10v5": 4,
    "sky130_fd_pr__pfet_g5v0d10v5": 4,
    "sky130_fd_pr__res_xhigh_po": 3,
    "sky130_fd_pr__res_xhigh_po_0p35": 3,
    "sky130_fd_pr__cap_mim_m3_1": 2,
}


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert lines, f"continuation with no line before it: {raw!r}"
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def elements(built):
    lines = logical_lines((built / "scrfi_rx.spice").read_text())
    assert lines[0] == ".subckt scrfi_rx RX EN WAKE VDD VSS"
    assert lines[-1].split() == [".ends", "scrfi_rx"]
    return lines[1:-1]


def test_only_kit_devices(built):
    names = []
    for line in elements(built):
        # no R, C, L, V, I, E, F, G, H, B element and no other dot line inside the cell
        assert line.startswith("X"), f"not a subcircuit instance: {line}"
        tokens = line.split()
        first_param = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
        model = tokens[first_param - 1]
        assert model in MODELS, f"{tokens[0]}: model {model} is not a thick-oxide kit device"
        assert first_param - 2 == MODELS[model], f"{tokens[0]}: {first_param - 2} nodes for {model}"
        names.append(tokens[0])
    assert len(names) == len(set(names)), "an instance name is used twice"


def test_named_instances(built):
    names = {line.split()[0] for line in elements(built)}
    for name in ("XRB", "XMEN", "XMDN", "XMDP", "XCHP", "XCHN"):
        assert name in names, f"{name} missing"
    assert any(n.startswith("XMPD") for n in names), "no power-down switch XMPD*"
    # the template renders every device of the sizing, and only those
    assert names == set(json.loads((built / "sizing.json").read_text())["devices"])


def test_operating_point(built, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    lib = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert lib.is_file(), f"{lib}: no such file"
    run = tmp_path / "op"  # one run folder for this ngspice run
    run.mkdir()
    (run / "op.sp").write_text(f"""* scrfi_rx operating point, tt, 3.3 V, EN high
.lib {lib} tt
.include {built / 'scrfi_rx.spice'}
XDUT RX EN WAKE VDD VSS scrfi_rx
VSUP VDD 0 3.3
VGND VSS 0 0
VEN EN 0 3.3
.control
set num_threads=1
op
let ivdd = -i(vsup)
print ivdd
.endc
.end
""")
    r = subprocess.run([ngspice, "-b", "op.sp"], cwd=run, capture_output=True, text=True, timeout=300)
    log = r.stdout + r.stderr
    (run / "op.log").write_text(log)
    assert r.returncode == 0, log[-3000:]
    for bad in ("error", "unknown subckt", "could not find"):
        assert bad not in log.lower(), f"ngspice said {bad!r}:\n{log[-3000:]}"
    m = re.search(r"^ivdd\s*=\s*(\S+)", log, re.M)
    assert m, f"no supply current printed:\n{log[-3000:]}"
    simulated = float(m.group(1))

    # the prediction at tt_27 less the output's switching, which an operating point does not draw
    sizing = json.loads((built / "sizing.json").read_text())
    c = sizing["conditions"]
    c_out = (sizing["targets"]["c_z_fF"] + sizing["targets"]["c_load_fF"]) * 1e-15
    static = sizing["predictions"]["tt_27"]["i_vdd_a"] - c_out * c["vdd"] * c["rate"] / 2
    assert abs(simulated / static - 1) <= 0.30, \
        f"supply current {simulated * 1e6:.2f} uA, predicted {static * 1e6:.2f} uA static"


def test_missing_sizing_fails_cleanly(tmp_path):
    out = tmp_path / "empty"
    for command in ("netlist", "layout"):
        r = cuasize(command, "--out", out)
        assert r.returncode == 2, r.stdout + r.stderr
        assert "sizing.json: no such file" in r.stderr
        assert not out.exists()


# the enable bench: no carrier, EN low from the operating point, high, then low again
EN_RISE, EN_FALL, T_STOP = 0.2e-6, 1.7e-6, 2.2e-6
READS = {"before": EN_RISE - 10e-9, "after": T_STOP - 10e-9}
# each node that a power-down switch holds while EN is low, and its rail
CLAMPED = {"NB": "VSS", "VB": "VSS", "DETP": "VSS", "REFP": "VSS", "Z": "VSS", "DLY": "VSS", "DLY2": "VSS",
           "WAKE": "VSS", "PB": "VDD", "DETN": "VDD", "REFN": "VDD"}
CLAMP_V = 10e-3
# without a carrier WAKE stays under a tenth of VDD through both of EN's edges
WAKE_SHARE = 0.1


def probe(node):
    return "v(wake)" if node == "WAKE" else f"v(xdut.{node.lower()})"


def enable_deck(built: Path) -> str:
    sizing = json.loads((built / "sizing.json").read_text())
    vdd = sizing["conditions"]["vdd"]
    c_rx = (sizing["inputs"]["c_c_fF"] + sizing["inputs"]["c_p_fF"]) * 1e-15
    c_wake = sizing["targets"]["c_load_fF"] * 1e-15
    lib = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
    reads = "\n".join(f"meas tran {node.lower()}_{when} find {probe(node)} at={t:g}"
                      for when, t in READS.items() for node in CLAMPED)
    return f"""* scrfi_rx enable edges without a carrier, tt, 27 C
.lib {lib} tt
.temp 27
.include {built / 'scrfi_rx.spice'}
XDUT RX EN WAKE VDD VSS scrfi_rx
VSUP VDD 0 {vdd}
VGND VSS 0 0
VEN EN 0 PWL(0 0 {EN_RISE:g} 0 {EN_RISE + 1e-9:g} {vdd} {EN_FALL:g} {vdd} {EN_FALL + 1e-9:g} 0)
* the plate's coupler and parasitic to ground, and the output's load
CRX RX 0 {c_rx:g}
CWAKE WAKE 0 {c_wake:g}
.control
set num_threads=1
tran 0.5n {T_STOP:g} 0 1n
{reads}
meas tran wake_max max v(wake)
meas tran en2_delay trig v(en) val={vdd / 2:g} rise=1 targ v(xdut.en2) val={vdd / 2:g} rise=1
.endc
.end
"""


MEASURED = {f"{node.lower()}_{when}" for when in READS for node in CLAMPED} | {"wake_max", "en2_delay"}


def failed_measurement(line: str) -> bool:
    """Whether the line is ngspice's report of one of the bench's measurements that found no value,
    which leaves that figure missing."""
    m = re.match(r"Error: measure\s+(\w+)\s", line) or re.match(r"\s*meas tran (\w+) .* failed!$", line)
    return bool(m) and m[1] in MEASURED


def ngspice_trouble(log: str) -> str | None:
    """The first line of the log that reports an error, other than a failed measurement."""
    for line in log.splitlines():
        if failed_measurement(line):
            continue
        if any(bad in line.lower() for bad in ("error", "unknown subckt", "could not find")):
            return line
    return None


def enable_figures(log: str) -> dict[str, float]:
    """{name: value} for each of the bench's measurements that the log prints; such a line whose
    value does not parse is an error."""
    figures = {}
    for line in log.splitlines():
        m = re.match(r"(\w+)\s*=\s*(\S+)", line)
        if not m or m[1] not in MEASURED:
            continue
        try:
            figures[m[1]] = float(m[2])
        except ValueError:
            raise ValueError(f"unparsed measurement line: {line!r}") from None
    return figures


def enable_failures(figures: dict, vdd: float, t_delay: float) -> dict[str, str]:
    """{check: what it read} for each check the figures fail; a missing figure fails its check."""
    failed = {}
    reads = {(node, when): f"{node.lower()}_{when}" for when in READS for node in CLAMPED}
    missing = [key for key in reads.values() if key not in figures]
    if missing:
        failed["clamp"] = f"no {', '.join(missing)}"
    else:
        distances = {(node, when): abs(figures[key] - (vdd if CLAMPED[node] == "VDD" else 0.0))
                     for (node, when), key in reads.items()}
        (node, when), worst = max(distances.items(), key=lambda item: item[1])
        if worst > CLAMP_V:
            edge = "before EN rises" if when == "before" else "after EN falls"
            failed["clamp"] = f"{node} {worst * 1e3:.1f} mV from {CLAMPED[node]} {edge} ({CLAMP_V * 1e3:g} mV allowed)"

    if "wake_max" not in figures:
        failed["wake"] = "no wake_max"
    elif figures["wake_max"] > WAKE_SHARE * vdd:
        failed["wake"] = f"WAKE reaches {figures['wake_max']:.3g} V without a carrier ({WAKE_SHARE * vdd:g} V allowed)"

    if "en2_delay" not in figures:
        failed["en2_delay"] = "no en2_delay"
    elif figures["en2_delay"] < t_delay:
        failed["en2_delay"] = (f"EN2 rises {figures['en2_delay'] * 1e9:.1f} ns after EN, under the sizing's "
                               f"{t_delay * 1e9:.1f} ns")
    return failed


def run_enable(built: Path, run: Path) -> tuple[dict, dict]:
    """The enable bench on built's netlist in the folder run: (figures, failures)."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run.mkdir(parents=True)
    (run / "enable.sp").write_text(enable_deck(built))
    r = subprocess.run([ngspice, "-b", "enable.sp"], cwd=run, capture_output=True, text=True, timeout=300)
    log = r.stdout + r.stderr
    (run / "enable.log").write_text(log)
    assert r.returncode == 0, log[-3000:]
    trouble = ngspice_trouble(log)
    assert trouble is None, f"ngspice said {trouble!r}:\n{log[-3000:]}"
    figures = enable_figures(log)
    sizing = json.loads((built / "sizing.json").read_text())
    return figures, enable_failures(figures, sizing["conditions"]["vdd"], sizing["predictions"]["tt_27"]["t_delay_s"])


def test_enable_edges(built, tmp_path):
    figures, failed = run_enable(built, tmp_path / "enable")
    print({k: f"{v:.4g}" for k, v in figures.items() if k in ("wake_max", "en2_delay", "nb_before", "nb_after")})
    assert failed == {}


# the enable bench's judgement

def resting(vdd=3.3, offset=0.0):
    """Figures with every clamped node offset from its rail, inward."""
    figures = {f"{node.lower()}_{when}": (vdd - offset if rail == "VDD" else offset)
               for when in READS for node, rail in CLAMPED.items()}
    return {**figures, "wake_max": 0.003, "en2_delay": 244e-9}


@pytest.mark.parametrize("node", ["NB", "REFN"])
def test_clamp_just_past_its_limit(node):
    figures = resting(offset=0.0099)
    assert enable_failures(figures, 3.3, 183e-9) == {}
    key = f"{node.lower()}_after"
    figures[key] = 0.0101 if CLAMPED[node] == "VSS" else 3.3 - 0.0101
    assert enable_failures(figures, 3.3, 183e-9) == {
        "clamp": f"{node} 10.1 mV from {CLAMPED[node]} after EN falls (10 mV allowed)"}


@pytest.mark.parametrize("order", [("nb", "detn"), ("detn", "nb")])
def test_clamp_names_the_furthest_node(order):
    figures = resting()
    first, second = order
    for key, distance in ((f"{first}_before", 0.012), (f"{second}_before", 0.025)):
        figures[key] = 3.3 - distance if key.startswith("detn") else distance
    text = enable_failures(figures, 3.3, 183e-9)["clamp"]
    assert text.startswith(f"{second.upper()} 25.0 mV from "), text


def test_wake_and_delay_just_past_their_limits():
    inside = {**resting(), "wake_max": 0.329, "en2_delay": 183.1e-9}
    assert enable_failures(inside, 3.3, 183e-9) == {}
    past = {**resting(), "wake_max": 0.331, "en2_delay": 182.9e-9}
    assert enable_failures(past, 3.3, 183e-9) == {
        "wake": "WAKE reaches 0.331 V without a carrier (0.33 V allowed)",
        "en2_delay": "EN2 rises 182.9 ns after EN, under the sizing's 183.0 ns"}


def test_missing_or_garbled_enable_figures_fail():
    figures = resting()
    for key in ("refp_before", "wake_max", "en2_delay"):
        del figures[key]
    assert enable_failures(figures, 3.3, 183e-9) == {
        "clamp": "no refp_before", "wake": "no wake_max", "en2_delay": "no en2_delay"}
    assert enable_failures({}, 3.3, 183e-9).keys() == {"clamp", "wake", "en2_delay"}

    log = ("wake_max            =  2.584e-03 at=  1.702e-06\n"
           "en2_delay           =  2.440e-07 targ=  4.44e-07 trig=  2.0e-07\n")
    assert enable_figures(log) == {"wake_max": 2.584e-3, "en2_delay": 2.44e-7}
    with pytest.raises(ValueError, match="unparsed measurement line"):
        enable_figures("en2_delay = failed\n")


def test_failed_measurement_leaves_its_figure_missing():
    log = ("wake_max            =  2.584e-03 at=  1.702e-06\n"
           "Error: measure  en2_delay  trig(TARG) : out of interval\n"
           " meas tran en2_delay trig v(en) val=1.65 rise=1 targ v(xdut.en2) val=1.65 rise=1 failed!\n")
    assert ngspice_trouble(log) is None
    assert "en2_delay" not in enable_figures(log)
    assert ngspice_trouble(log + "Error: unknown subckt: x1 rx en wake vdd 0 scrfi_rx\n").startswith("Error: unknown")
    assert ngspice_trouble("Error: measure  other  when(WHEN) : out of interval\n") is not None
