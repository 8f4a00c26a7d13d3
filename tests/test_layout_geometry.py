"""The layout writer's device geometry against a fresh drawing by the kit's generators.

Magic draws every distinct device of the project's sizing (as `make layout` does) into one
GDS; its m1 strips and gate contacts, the resistors' terminal pads and the capacitors' plates
must lie where cuasize/layout/geometry.py puts them, to the grid.
"""

import json
import os
import subprocess

import klayout.db as db
import pytest

from cuasize.layout.floorplan import DEVICE_PROC, cell_name
from cuasize.layout.geometry import Cap, Fet, Res, snap

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
TOL = 0.0051  # one grid step, for rounding


def devices(sizing):
    """(cell name, generator, parameters, geometry) of each distinct device."""
    seen = {}
    for v in sizing["devices"].values():
        if v["kind"] in ("nfet", "pfet"):
            g = Fet(v["kind"], v["w"], v["l"], int(v["m"]))
        elif v["kind"] == "res":
            g = Res(snap(v["l"] / int(v["segments"])))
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
    lines += ["gds write probe.gds", "quit -noprompt"]
    (run / "probe.tcl").write_text("\n".join(lines) + "\n")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "probe.tcl"],
                       cwd=run, capture_output=True, text=True, timeout=300)
    assert (run / "probe.gds").exists(), r.stdout[-2000:] + r.stderr[-2000:]
    ly = db.Layout()
    ly.read(str(run / "probe.gds"))
    return ly, devs


def boxes(ly, cell, layer):
    li = ly.find_layer(layer, 20)
    return sorted(([s.dbbox() for s in ly.cell(cell).shapes(li).each()] if li is not None else []),
                  key=lambda b: (b.left, b.bottom))


def close(a, b):
    return abs(a - b) <= TOL


def test_every_device_was_drawn(drawn):
    ly, devs = drawn
    for name in devs:
        assert ly.cell(name) is not None, f"Magic drew no cell {name}"


def test_fet_strips_and_gate_contacts(drawn):
    ly, devs = drawn
    fets = [(n, g) for n, (_, _, g) in devs.items() if isinstance(g, Fet)]
    assert fets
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
    ly, devs = drawn
    for name, (_, _, r) in devs.items():
        if isinstance(r, Res):
            m1 = boxes(ly, name, 68)
            assert len(m1) == 2, name
            (b0, b1) = sorted(m1, key=lambda b: b.bottom)
            assert (close(b0.bottom, r.bottom_pad[0]) and close(b0.top, r.bottom_pad[1])), name
            assert (close(b1.bottom, r.top_pad[0]) and close(b1.top, r.top_pad[1])), name


def test_capacitor_plates(drawn):
    ly, devs = drawn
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
