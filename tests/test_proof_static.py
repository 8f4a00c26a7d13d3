"""The static predictions at tt_27 against ngspice on the sized schematic netlist."""

import json
import tomllib

import pytest

from cuasize import proof, spice

from conftest import ROOT

TOL = 0.30
CORNER = "tt_27"
CORNER_ROW = next(c for c in tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())["corner"]
                  if c["name"] == CORNER)
DEVICES = json.loads((ROOT / "cuasize/data/devices.json").read_text())["corners"][CORNER]


@pytest.fixture(scope="module")
def sized(built):
    sizing = json.loads((built / "sizing.json").read_text())
    return sizing, (built / "scrfi_rx.spice").read_text(), sizing["predictions"][CORNER]


def bench(netlist, body, sizing):
    """A deck at tt_27: the sized receiver behind the coupler (cuasize.proof's header), then body."""
    return proof.header(sizing, netlist, CORNER_ROW, DEVICES) + body + ".end\n"


def within(sim, pred):
    return abs(sim - pred) <= TOL * abs(pred)


def report(name, pred, sim, unit):
    print(f"{name}: predicted {pred:.4g} {unit}, simulated {sim:.4g} {unit}, {100 * (sim / pred - 1):+.1f} %")


def test_coupler_corner(sized, tmp_path):
    sizing, netlist, pred = sized
    body = """VEN en 0 3.3
VTX tx 0 dc 0 ac 1
.control
set num_threads=1
ac dec 40 100k 10g
let g = abs(v(rx))/abs(v(tx))
meas ac ghi max g
let gn = g/ghi
meas ac fhp when gn=0.7071 rise=1
.endc
"""
    got = spice.run(bench(netlist, body, sizing), tmp_path / "ac", ["fhp", "ghi"])
    report("f_hp", pred["f_hp_hz"], got["fhp"], "Hz")
    assert within(got["fhp"], pred["f_hp_hz"])


def test_supply_current_op_and_transient(sized, tmp_path):
    sizing, netlist, pred = sized
    c = sizing["conditions"]
    # the static current: the prediction less the output's switching term
    static = pred["i_vdd_a"] - (sizing["targets"]["c_z_fF"] + sizing["targets"]["c_load_fF"]) * 1e-15 \
        * c["vdd"] * c["rate"] / 2
    op_body = """VEN en 0 3.3
VTX tx 0 0
.control
set num_threads=1
op
let iop = -i(vdd)
print iop
.endc
"""
    # the transient starts from the power-down state: a DC point at EN high could find a reference
    # at rest (design review R5), the transient cannot
    tran_body = """VEN en 0 PWL(0 0 10n 0 10.5n 3.3)
VTX tx 0 0
.control
set num_threads=1
tran 1n 3u 0 1n
meas tran itran avg i(vdd) from=2u to=3u
.endc
"""
    got = spice.run(bench(netlist, op_body, sizing), tmp_path / "supply_op", ["iop"])
    itran = -spice.run(bench(netlist, tran_body, sizing), tmp_path / "supply_tran", ["itran"])["itran"]
    report("I_VDD (.op)", static, got["iop"], "A")
    report("I_VDD (transient from EN)", static, itran, "A")
    assert within(got["iop"], static)
    assert within(itran, static)


def test_comparator_gm(sized, tmp_path):
    sizing, netlist, pred = sized
    # in weak inversion the pair's g_m add to I_tail / (n U_T) however the tail splits
    body = """VEN en 0 3.3
VTX tx 0 0
.control
set num_threads=1
op
let gma = @m.x1.xmca1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.x1.xmca2.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gmb = @m.x1.xmcb1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.x1.xmcb2.msky130_fd_pr__nfet_g5v0d10v5[gm]
print gma gmb
.endc
"""
    got = spice.run(bench(netlist, body, sizing), tmp_path / "gm", ["gma", "gmb"])
    report("g_m of the pMOS pair, summed", 2 * pred["gm_pair_a_v"], got["gma"], "S")
    report("g_m of the nMOS pair, summed", 2 * pred["gm_pair_n_a_v"], got["gmb"], "S")
    assert within(got["gma"], 2 * pred["gm_pair_a_v"]), "pMOS pair"
    assert within(got["gmb"], 2 * pred["gm_pair_n_a_v"]), "nMOS pair"
