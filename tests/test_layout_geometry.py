"""The layout writer's device geometry against a fresh drawing by the kit's generators.

Magic draws every distinct device of the project's sizing (as `make layout` does) into one
GDS; its m1 strips and gate contacts, the resistors' terminal pads and the capacitors' plates
must lie where cuasize/layout/geometry.py puts them, to the grid, and each serpentine must
extract at the length that the sizing gives it.
"""

import json
import os
import subprocess

import klayout.db as db
import pytest

from cuasize.layout.floorplan import DEVICE_PROC, cell_name
from cuasize.layout.geometry import Cap, Fet, Res, Snake, snap
from cuasize.sizing import drawn_length

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
TOL = 0.0051  # one grid step, for rounding


def devices(sizing):
    """(cell name, generator, parameters, geometry) of each distinct device."""
    seen = {}
    for v in sizing["devices"].values():
        if v["kind"] in ("nfet", "pfet"):
            g = Fet(v["kind"], v["w"], v["l"], int(v["m"]))
        elif v["kind"] == "res":
            g = Res(v["leg"]) if v["legs"] == 1 else Snake(v["leg"], int(v["legs"]))
        else:
            g = Cap(v["w"], v["l"])
        gtype, *params = g.gencell().split()
        seen[cell_name(gtype, params)] = (gtype.split("::")[1], params, g)
    return seen


@pytest.fixture(scope="module")
def drawn(built, tmp_path_factory):
    sizing = json.loads((built / "sizing.json").read_text())
    devs = devices(sizing)
    run = tmp_path_factory.mktemp("geometry")
    lines = [DEVICE_PROC, "load probe -silent"]
    for k, (name, (gtype, params, _)) in enumerate(devs.items()):
        lines.append(f"cuasize_device {name} {gtype} {{{' '.join(params)}}}")
        # an instance each, or gds write leaves the cell out
        lines.append(f"box {20 * k}um 0 {20 * k}um 0")
        lines.append(f"getcell {name} child 0 0")
    for name, (_, _, g) in devs.items():
        if isinstance(g, Snake):
            lines += [f"load {name}", "extract all", "ext2spice"]
    lines += ["load probe", "gds write probe.gds", "quit -noprompt"]
    (run / "probe.tcl").write_text("\n".join(lines) + "\n")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "probe.tcl"],
                       cwd=run, capture_output=True, text=True, timeout=300)
    assert (run / "probe.gds").exists(), r.stdout[-2000:] + r.stderr[-2000:]
    ly = db.Layout()
    ly.read(str(run / "probe.gds"))
    return ly, devs, run


def boxes(ly, cell, layer):
    li = ly.find_layer(layer, 20)
    return sorted(([s.dbbox() for s in ly.cell(cell).shapes(li).each()] if li is not None else []),
                  key=lambda b: (b.left, b.bottom))


def close(a, b):
    return abs(a - b) <= TOL


def of_kind(devs, kind):
    """(cell name, geometry) of the drawn devices of one geometry class; there must be some."""
    found = [(n, g) for n, (_, _, g) in devs.items() if isinstance(g, kind)]
    assert found, f"no {kind.__name__} drawn"
    return found


def test_every_device_was_drawn(drawn):
    ly, devs, _ = drawn
    for name in devs:
        assert ly.cell(name) is not None, f"Magic drew no cell {name}"


def test_fet_strips_and_gate_contacts(drawn):
    ly, devs, _ = drawn
    fets = of_kind(devs, Fet)
    for name, f in fets:
        m1 = boxes(ly, name, 68)
        # a strip is as tall as its finger, at least the kit's least width of 0.42 um
        strips = [b for b in m1 if close(b.width(), 0.23) and b.height() > 0.42 - TOL]
        pads = [b for b in m1 if b not in strips]
        assert [round(b.center().x, 3) for b in strips] == pytest.approx(
            [f.strip_x(i) for i in range(f.nf + 1)], abs=TOL), name
        for b in strips:
            assert close(b.top, f.strip_top) and close(b.bottom, f.strip_bottom), name
        assert [round(b.center().x, 3) for b in pads] == pytest.approx(
            [f.pad_x(j) for j in range(f.nf)], abs=TOL), name
        for b in pads:
            assert close(b.bottom, f.pad_bottom) and close(b.top, f.pad_top), name
            assert close(b.width() / 2, f.pad_halfwidth), name
        bb = ly.cell(name).dbbox()
        assert close(bb.right, f.halfwidth) and close(bb.left, -f.halfwidth), name


def test_resistor_pads(drawn):
    ly, devs, _ = drawn
    for name, (_, _, r) in devs.items():
        if isinstance(r, Res):
            m1 = boxes(ly, name, 68)
            assert len(m1) == 2, name
            (b0, b1) = sorted(m1, key=lambda b: b.bottom)
            assert (close(b0.bottom, r.bottom_pad[0]) and close(b0.top, r.bottom_pad[1])), name
            assert (close(b1.bottom, r.top_pad[0]) and close(b1.top, r.top_pad[1])), name


def test_capacitor_plates(drawn):
    ly, devs, _ = drawn
    for name, (_, _, c) in devs.items():
        if isinstance(c, Cap):
            m3 = boxes(ly, name, 70)
            assert len(m3) == 1, name
            b = m3[0]
            assert [b.left, b.bottom, b.right, b.top] == pytest.approx(list(c.m3_box), abs=TOL), name
            top = [m for m in boxes(ly, name, 71) if m.width() > 1.0]
            assert len(top) == 1, name
            t = top[0]
            assert [t.left, t.bottom, t.right, t.top] == pytest.approx(list(c.m4_top_box), abs=TOL), name


def test_snake_terminals(drawn):
    ly, devs, _ = drawn
    snakes = of_kind(devs, Snake)
    for name, r in snakes:
        li = boxes(ly, name, 67)
        assert len(li) == 2, name
        for b, x in zip(li, r.terminal_x):
            assert close(b.center().x, x) and close(b.width() / 2, 0.175), name
            assert close(b.bottom, r.terminal_y[0]) and close(b.top, r.terminal_y[1]), name
        bb = ly.cell(name).dbbox()
        assert [bb.left, bb.bottom, bb.right, bb.top] == pytest.approx(
            [-r.halfwidth, -r.halfheight, r.halfwidth, r.halfheight], abs=TOL), name


def test_snake_extracts_as_one_device_of_the_sized_length(drawn):
    """Magic's own extraction of each serpentine: one xhigh_po device, its turns counted as body as
    cuasize.sizing.drawn_length counts them."""
    _, devs, run = drawn
    snakes = of_kind(devs, Snake)
    for name, r in snakes:
        lines = [ln for ln in (run / f"{name}.spice").read_text().splitlines() if ln.startswith("X") and "res_xhigh_po" in ln]
        assert len(lines) == 1, f"{name}: {lines}"
        l_ext = float(lines[0].split("l=")[1].split()[0])
        expected = drawn_length(r.nx * r.l + 1.07 + 0.13 * r.nx)[0]
        assert l_ext == pytest.approx(expected, abs=0.006), name
