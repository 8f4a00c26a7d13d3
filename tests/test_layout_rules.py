"""The layout rule check of the guard ring and the RX shield, on the built layout, on copies of it
with a one-grid cut, and on a small drawn case with a via landing on RX."""

import os
import subprocess
import sys

import klayout.db as db
import pytest

from cuasize import layout_rules as rules

from conftest import GDS, ROOT

GRID = 0.005
LAYERS = rules.kit_layers()


def um(*values):
    return [round(v / 0.001) for v in values]


def paint(cell, layout, name, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYERS[f"{name}.drawing"])).insert(db.Box(*um(x0, y0, x1, y1)))


def cut(cell, layout, name, x, y, half):
    paint(cell, layout, name, x - half, y - half, x + half, y + half)


def label(cell, layout, text, x, y):
    cell.shapes(layout.layer(*LAYERS["met2.label"])).insert(db.Text(text, db.Trans(*um(x, y))))


def small_case(path, cell_name="scrfi_rx", ring_gap=False, ring_net="VSS", pullback=0.0, outside=None,
               missing=(), labels=("RX", "VSS", "VDD"), rx_on_vss=False, shield_left=-1.0, shield_top=5.2):
    """A p+ tap ring (0, -2) to (30, 3) around every guarded device, tied at its top right to VSS
    or VDD; above it a VSS met2 track and RX on met2 over a VSS met1 shield. RX drops at x 19.8
    through a via1 to its own met1, and the shield stops `pullback` short of that landing's window
    (x 19.5)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    device = layout.create_cell("device")
    paint(device, layout, "li1", 0, 0, 1, 1)
    names = sorted(rules.guarded_devices() - set(missing))
    for i, name in enumerate(names):
        x = 32.0 if name == outside else 1.5 + 1.5 * i
        inst = top.insert(db.CellInstArray(device.cell_index(), db.Trans(*um(x, -0.5))))
        inst.set_property(rules.INSTANCE_NAME, name)

    # the ring, a 0.6 um loop of tap under p+ implant
    for box in ((0, -2, 30, -1.4), (0, 2.4, 30, 3), (0, -2, 0.6, 3), (29.4, -2, 30, 3)):
        paint(top, layout, "tap", *box)
        paint(top, layout, "psdm", *box)
    if ring_gap:
        shapes = top.shapes(layout.layer(*LAYERS["tap.drawing"]))
        region = db.Region(shapes) - db.Region(db.Box(*um(-0.1, 0.5, 0.7, 0.5 + GRID)))
        shapes.clear()
        shapes.insert(region)

    # its tie: licon, li, mcon, met1 and via1 at (29, 2.7), then met2 to the net's track
    cut(top, layout, "licon1", 29.0, 2.7, 0.085)
    cut(top, layout, "li1", 29.0, 2.7, 0.165)
    cut(top, layout, "mcon", 29.0, 2.7, 0.085)
    cut(top, layout, "met1", 29.0, 2.7, 0.18)
    cut(top, layout, "via", 29.0, 2.7, 0.075)
    if ring_net == "VSS":
        paint(top, layout, "met2", 28.85, 2.55, 29.15, 4.2)
    else:
        paint(top, layout, "met2", 28.85, -3.2, 29.15, 2.85)

    # tracks: VDD below the ring, VSS and RX above it over the shield
    paint(top, layout, "met2", -1, -3.2, 32, -2.8)
    paint(top, layout, "met2", -1, 3.8, 32, 4.2)
    paint(top, layout, "met2", -1, 4.4, 20.0, 4.8)
    paint(top, layout, "met1", shield_left, 3.8, 19.5 - pullback, shield_top)
    cut(top, layout, "via", 2.0, 4.0, 0.075)
    if rx_on_vss:
        paint(top, layout, "met2", 10.0, 4.0, 10.3, 4.6)

    # the landing: RX's via1 and its own met1 pad and wire
    cut(top, layout, "via", 19.8, 4.6, 0.075)
    paint(top, layout, "met1", 19.64, 4.44, 19.96, 4.76)
    paint(top, layout, "met1", 19.64, 4.52, 22.0, 4.68)

    for text, y in (("VDD", -3.0), ("VSS", 4.0), ("RX", 4.6)):
        if text in labels:
            label(top, layout, text, -0.5, y)
    layout.write(str(path))
    return path


def judged(path, **options):
    return {r.rule: r for r in rules.check(path, **options)}


def built_copy(tmp_path, layer, slit):
    """A copy of the built layout with a slit of one grid step cut out of the top cell's layer."""
    assert GDS.exists(), "no layout in build/scrfi_rx: run make"
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell(rules.CELL)
    shapes = top.shapes(layout.layer(*LAYERS[layer]))
    region = db.Region(shapes) - db.Region(slit)
    shapes.clear()
    shapes.insert(region)
    path = tmp_path / "scrfi_rx.gds"
    layout.write(str(path))
    return path, layout, top


def ring_box(layout, top):
    """The bounding box of the built guard ring, the one p+ tap loop of the cell."""
    tap = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["tap.drawing"])))
    psdm = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["psdm.drawing"])))
    found = rules.loops(tap & psdm)
    assert len(found) == 1
    return found[0][0].bbox()


# the built layout

def test_the_built_layout_passes():
    results = judged(GDS)
    assert results["guard ring"].met, results["guard ring"].text
    assert results["shield"].met, results["shield"].text
    assert "17 detector and replica devices" in results["guard ring"].text
    assert "its 3 via1 landings" in results["shield"].text


def test_a_one_grid_gap_in_the_built_ring_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(GDS))
    ring = ring_box(layout, layout.cell(rules.CELL))
    middle = (ring.bottom + ring.top) // 2
    slit = db.Box(ring.left - 100, middle, ring.left + 700, middle + round(GRID / 0.001))
    path, layout, top = built_copy(tmp_path, "tap.drawing", slit)
    result = judged(path)["guard ring"]
    assert not result.met
    assert result.line().startswith("guard ring missing: no closed loop of p+ tap on VSS encloses")


def test_a_one_grid_gap_in_the_built_shield_fails(tmp_path):
    slit = db.Box(*um(10.0, 1.0, 10.0 + GRID, 5.0))
    path, _, _ = built_copy(tmp_path, "met1.drawing", slit)
    result = judged(path)["shield"]
    assert not result.met
    assert result.line().startswith("shield missing:")
    assert "within x 10.000 to 10.005 um, y 2.845 to 3.155 um" in result.text


# the small case

def test_a_small_case_with_a_landing_passes(tmp_path):
    results = judged(small_case(tmp_path / "case.gds"))
    assert results["guard ring"].met and results["shield"].met, [r.text for r in results.values()]
    assert "its 1 via1 landings" in results["shield"].text


@pytest.mark.parametrize("pullback, met", [(0.0, True), (GRID, False)])
def test_the_shield_stops_at_the_landing_window(tmp_path, pullback, met):
    result = judged(small_case(tmp_path / "case.gds", pullback=pullback))["shield"]
    assert result.met == met, result.text
    if not met:
        assert result.line().startswith("shield missing: ")
        assert "within x 19.495 to 19.500 um" in result.text


@pytest.mark.parametrize("margin, met", [(0.085, True), (0.085 - GRID, False)])
def test_the_shield_encloses_rx_by_the_kits_enclosure(tmp_path, margin, met):
    result = judged(small_case(tmp_path / "case.gds", shield_top=4.8 + margin))["shield"]
    assert result.met == met, result.text


# RX leaves the cell at x -1, the cell's left edge, where the shield needs to reach but not beyond
@pytest.mark.parametrize("left, met", [(-1.0, True), (-1.0 + GRID, False)])
def test_the_shield_reaches_the_port_edge(tmp_path, left, met):
    result = judged(small_case(tmp_path / "case.gds", shield_left=left))["shield"]
    assert result.met == met, result.text


def test_the_window_is_the_kits_enclosure_and_spacing():
    assert rules.WINDOW == pytest.approx(0.085 + 0.14)


def test_a_one_grid_gap_in_the_ring_fails(tmp_path):
    result = judged(small_case(tmp_path / "case.gds", ring_gap=True))["guard ring"]
    assert not result.met
    assert result.line().startswith("guard ring missing: no closed loop of p+ tap on VSS")


def test_a_ring_on_the_wrong_net_fails(tmp_path):
    result = judged(small_case(tmp_path / "case.gds", ring_net="VDD"))["guard ring"]
    assert not result.met
    assert result.line() == ("guard ring missing: the p+ tap loop around the detector and replica is on VDD, "
                             "not on VSS")


def test_a_ring_on_no_labelled_net_fails(tmp_path):
    result = judged(small_case(tmp_path / "case.gds", ring_net="VDD", labels=("RX", "VSS")))["guard ring"]
    assert not result.met
    assert "is on an unlabelled net, not on VSS" in result.text


@pytest.mark.parametrize("name", ["XMDN", "XMRP"])
def test_a_device_outside_the_ring_fails(tmp_path, name):
    result = judged(small_case(tmp_path / "case.gds", outside=name))["guard ring"]
    assert not result.met
    assert name in result.text


# inputs that cannot be checked

@pytest.mark.parametrize("options, message", [
    ({"cell_name": "other"}, "has no cell scrfi_rx"),
    ({"labels": ("VSS", "VDD")}, "scrfi_rx has no met2 label RX"),
    ({"labels": ("RX", "VDD")}, "scrfi_rx has no met2 label VSS"),
    ({"missing": ("XMDP",)}, "scrfi_rx has no instance XMDP"),
    ({"rx_on_vss": True}, "is shorted to"),
])
def test_a_case_without_what_the_rules_need_cannot_be_checked(tmp_path, options, message):
    path = small_case(tmp_path / "case.gds", **options)
    with pytest.raises(rules.RuleError, match=message):
        rules.check(path)


def test_a_missing_gds_cannot_be_checked(tmp_path):
    with pytest.raises(rules.RuleError, match="no GDS at"):
        rules.check(tmp_path / "none.gds")


def test_a_garbled_gds_cannot_be_checked(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(rules.RuleError, match="cannot be read"):
        rules.check(path)


def test_a_kit_layer_file_without_a_layer_fails(tmp_path):
    path = tmp_path / "short.lyp"
    path.write_text("<layer-properties><properties><name>met1.drawing - 68/20</name></properties>"
                    "</layer-properties>")
    with pytest.raises(rules.RuleError, match="name no tap.drawing"):
        rules.kit_layers(path)


def test_a_garbled_kit_layer_file_fails(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_text("<layer-properties><name>met1")
    with pytest.raises(rules.RuleError, match="cannot be read"):
        rules.kit_layers(path)


# the command, as make layout-rules runs it

def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "cuasize.layout_rules", *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_the_command_prints_a_line_a_rule(tmp_path):
    r = run(small_case(tmp_path / "case.gds"))
    assert r.returncode == 0, r.stdout + r.stderr
    lines = r.stdout.splitlines()
    assert [line.split(":")[0] for line in lines] == ["guard ring", "shield"]
    assert all(": pass: " in line for line in lines)


@pytest.mark.parametrize("options, says", [
    ({"ring_gap": True}, "guard ring missing"),
    ({"pullback": GRID}, "shield missing"),
])
def test_the_command_exits_non_zero_on_a_miss(tmp_path, options, says):
    r = run(small_case(tmp_path / "case.gds", **options))
    assert r.returncode == 1
    assert says in r.stdout


def test_the_command_fails_on_a_missing_gds(tmp_path):
    r = run(tmp_path / "none.gds")
    assert r.returncode == 2
    assert "layout rules: cannot check: no GDS at" in r.stdout
