"""Layout rules of scrfi_rx that RC extraction cannot see: the p+ guard ring on VSS around the
detector and replica, and the VSS met1 shield under RX's met2.

KLayout reads the GDS and traces nets from the top cell's met2 labels through p+ tap, li and
met1 to met4 with their cuts, so "on VSS" means connected to the VSS label by metal, never
through the substrate. Each rule prints one line; a miss exits with status 1, and an input that
cannot be checked (no GDS, no cell, no label, no instance) with status 2.
"""

import argparse
import os
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .layout.floorplan import GROUPS, GUARDED

CELL = "scrfi_rx"
GDS = "build/scrfi_rx/scrfi_rx.gds"

# Magic writes each instance's name into this GDS property
INSTANCE_NAME = 61

# the followers and their replicas with their bias sources, whatever the floorplan's groups hold
CORE = ("XMDN", "XMDP", "XMRN", "XMRP", "XMBN", "XMBP", "XMRBN", "XMRBP")

# The kit has no rule for met1 around met2, so the shield takes the kit's largest met1
# enclosure of a via1 cut: via.5a, 0.085 um on two adjacent edges (SKY130 periphery rules, as
# the kit's KLayout deck sky130A_mr.drc checks them).
ENCLOSURE = 0.085
# m1.2, the kit's met1 spacing
M1_SPACING = 0.14
# A landing window reaches past each edge of a via1 cut on RX by RX's own met1 around the cut
# (via.5a) and the spacing from there to the shield (m1.2), so that the shield may stop there.
WINDOW = ENCLOSURE + M1_SPACING

LAYERS = ("tap.drawing", "psdm.drawing", "licon1.drawing", "li1.drawing", "mcon.drawing",
          "met1.drawing", "via.drawing", "met2.drawing", "via2.drawing", "met3.drawing",
          "via3.drawing", "capm.drawing", "met4.drawing", "met2.label")


class RuleError(Exception):
    """An input from which the rules cannot be judged."""


@dataclass
class Result:
    rule: str
    met: bool
    text: str

    def line(self) -> str:
        return f"{self.rule}: pass: {self.text}" if self.met else f"{self.rule} missing: {self.text}"


def guarded_devices() -> set[str]:
    """The devices inside the guard ring: the floorplan's guarded groups, and at least the core."""
    names = {d.lstrip("~") for group, _, devices in GROUPS if group in GUARDED for d in devices}
    return names | set(CORE)


def kit_layers(path: Path | None = None) -> dict[str, tuple[int, int]]:
    """GDS layer and datatype of each name in LAYERS, from the kit's KLayout layer properties."""
    if path is None:
        path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise RuleError(f"the kit's layer properties {path} cannot be read: {e}") from e
    found = {}
    for element in root.iter("name"):
        name, _, numbers = (element.text or "").partition(" - ")
        layer, _, datatype = numbers.partition("/")
        if name in LAYERS and layer.isdigit() and datatype.isdigit():
            found[name] = (int(layer), int(datatype))
    missing = [n for n in LAYERS if n not in found]
    if missing:
        raise RuleError(f"the kit's layer properties {path} name no {', '.join(missing)}")
    return found


def load(gds: Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    if not Path(gds).is_file():
        raise RuleError(f"no GDS at {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise RuleError(f"{gds} cannot be read: {e}") from e
    top = layout.cell(cell)
    if top is None:
        raise RuleError(f"{gds} has no cell {cell}")
    return layout, top


class Nets:
    """The cell's nets by connectivity, named by the met2 labels of the top cell."""

    def __init__(self, layout: kdb.Layout, top: kdb.Cell, layers: dict[str, tuple[int, int]]):
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.top = top

        def make(name):
            return self.l2n.make_layer(layout.layer(*layers[name]), name)

        # p+ tap only: n+ tap under the same tap layer belongs to other nets
        self.ptap = make("tap.drawing") & make("psdm.drawing")
        self.l2n.register(self.ptap, "ptap")
        self.met1 = make("met1.drawing")
        self.via1 = make("via.drawing")
        self.met2 = make("met2.drawing")
        met3, via3, capm, met4 = (make(f"{n}.drawing") for n in ("met3", "via3", "capm", "met4"))
        chain = [self.ptap, make("licon1.drawing"), make("li1.drawing"), make("mcon.drawing"), self.met1,
                 self.via1, self.met2, make("via2.drawing"), met3]
        for layer in chain + [capm, met4]:
            self.l2n.connect(layer)
        for lower, upper in zip(chain, chain[1:]):
            self.l2n.connect(lower, upper)
        # A MIM's top plate (capm) lies on its met3 bottom plate and rises to met4 by via3, so a
        # via3 joins met3 only where no capm is under it.
        on_plate = via3 & capm
        off_plate = via3 - capm
        for cut in (on_plate, off_plate):
            self.l2n.register(cut)
        for lower, cut in ((capm, on_plate), (met3, off_plate)):
            self.l2n.connect(cut)
            self.l2n.connect(lower, cut)
            self.l2n.connect(cut, met4)
        labels = self.l2n.make_text_layer(layout.layer(*layers["met2.label"]), "met2.label")
        self.l2n.connect(self.met2, labels)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise RuleError(f"no circuit {top.name} in the traced netlist")

    def net(self, label: str) -> kdb.Net:
        # KLayout names a net that carries several labels by all of them, joined by commas
        found = [n for n in self.circuit.each_net() if label in (n.name or "").split(",")]
        if not found:
            raise RuleError(f"{self.top.name} has no met2 label {label}")
        if len(found) > 1:
            raise RuleError(f"the label {label} lies on {len(found)} nets that no metal joins")
        others = [n for n in found[0].name.split(",") if n != label]
        if others:
            raise RuleError(f"{label} is shorted to {', '.join(others)}")
        return found[0]

    def shapes(self, label: str, layer: kdb.Region) -> kdb.Region:
        return self.l2n.shapes_of_net(self.net(label), layer, True).merged()

    def tap_net(self, loop: kdb.Region) -> str:
        """The label of the net that the p+ tap loop lies on, or 'an unlabelled net'."""
        for net in self.circuit.each_net():
            if net.name and not self.l2n.shapes_of_net(net, self.ptap, True).interacting(loop).is_empty():
                return net.name
        return "an unlabelled net"


def instance_boxes(top: kdb.Cell, names: set[str]) -> dict[str, kdb.Box]:
    boxes = {}
    for inst in top.each_inst():
        name = inst.property(INSTANCE_NAME)
        if name in names:
            boxes[name] = inst.bbox()
    missing = sorted(names - boxes.keys())
    if missing:
        raise RuleError(f"{top.name} has no instance {', '.join(missing)}")
    return boxes


def loops(region: kdb.Region) -> list[tuple[kdb.Region, kdb.Region]]:
    """Every closed loop of the region and the area inside it, a pair a hole."""
    found = []
    for polygon in region.merged().each():
        for h in range(polygon.holes()):
            found.append((kdb.Region(polygon), kdb.Region(kdb.Polygon(list(polygon.each_point_hole(h))))))
    return found


def outside_of(hole: kdb.Region, boxes: dict[str, kdb.Box]) -> list[str]:
    return sorted(n for n, b in boxes.items() if not (kdb.Region(b) - hole).is_empty())


def guard_ring(nets: Nets, guarded: set[str]) -> Result:
    boxes = instance_boxes(nets.top, guarded)
    dbu = nets.top.layout().dbu
    for _, hole in loops(nets.shapes("VSS", nets.ptap)):
        if not outside_of(hole, boxes):
            size = hole.bbox().to_dtype(dbu)
            return Result("guard ring", True, f"a closed p+ tap loop on VSS around {size.width():.2f} x "
                                              f"{size.height():.2f} um encloses the {len(boxes)} detector "
                                              "and replica devices")

    # the miss, said as precisely as the layout allows
    for loop, hole in loops(nets.ptap):
        if not outside_of(hole, boxes):
            return Result("guard ring", False, "the p+ tap loop around the detector and replica is on "
                                               f"{nets.tap_net(loop)}, not on VSS")
    return Result("guard ring", False, "no closed loop of p+ tap on VSS encloses "
                                       f"{', '.join(sorted(boxes))}")


def shield(nets: Nets) -> Result:
    dbu = nets.top.layout().dbu
    rx = nets.shapes("RX", nets.met2)
    if rx.is_empty():
        return Result("shield", False, "RX has no met2 to shield")
    window = round(WINDOW / dbu)
    cuts = nets.shapes("RX", nets.via1)
    windows = kdb.Region()
    for cut in cuts.each():
        windows.insert(cut.bbox().enlarged(window, window))
    windows.merge()
    # An edge of RX on the cell's boundary is where RX leaves the cell at its port, and needs
    # no shield beyond it.
    margin = round(ENCLOSURE / dbu)
    port = (rx.edges() & kdb.Region(nets.top.bbox()).edges()).extended(margin, margin, margin, 0, False)
    required = (rx - windows).sized(margin) - windows - port
    bare = required - nets.shapes("VSS", nets.met1)
    if bare.is_empty():
        return Result("shield", True, f"RX met2 ({rx.area() * dbu * dbu:.2f} um2) lies over VSS met1 by at "
                                      f"least {ENCLOSURE} um outside {WINDOW:.3f} um windows around its "
                                      f"{cuts.count()} via1 landings")
    box = bare.bbox().to_dtype(dbu)
    return Result("shield", False, f"{bare.area() * dbu * dbu:.3f} um2 of RX met2 and its {ENCLOSURE} um margin "
                                   f"lie off VSS met1 outside the landing windows, within x {box.left:.3f} to "
                                   f"{box.right:.3f} um, y {box.bottom:.3f} to {box.top:.3f} um")


def check(gds: Path, cell: str = CELL, guarded: set[str] | None = None,
          layers: dict[str, tuple[int, int]] | None = None) -> list[Result]:
    layout, top = load(gds, cell)
    nets = Nets(layout, top, layers or kit_layers())
    return [guard_ring(nets, guarded or guarded_devices()), shield(nets)]


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m cuasize.layout_rules", description=__doc__.splitlines()[0])
    p.add_argument("gds", nargs="?", default=GDS, type=Path)
    p.add_argument("--cell", default=CELL)
    args = p.parse_args(argv)
    try:
        results = check(args.gds, args.cell)
    except RuleError as e:
        print(f"layout rules: cannot check: {e}")
        return 2
    for r in results:
        print(r.line())
    return 0 if all(r.met for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
