"""The rendered schematic netlist and its operating point in ngspice."""

import json
import re
import shutil
import subprocess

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
