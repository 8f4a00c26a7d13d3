"""Placement and routing of scrfi_rx: one row of device groups under a routing channel.

The row holds, left to right, the bias resistor beside the RX pin, the detector and replica
inside a p+ guard ring (their pMOS half in an n-well island), the bias nMOS, the other
resistors, the comparator and buffer nMOS, and the pMOS group inside an n-tap ring, so that
RX stays short. Every device turns its terminals up to the channel:
source and drain strips (m1) are joined per net by m2 bars, gates by an m1 bar; each net
rises in its own m3 column to its m2 track. A device terminal on its row's supply (VSS for
nMOS, VDD for pMOS) drops on m1 to the group's tap rail instead. RX runs on its m2 track
between two VSS tracks over a VSS m1 shield. The hold and bias capacitors sit above the
channel over the resistors, where columns are few, and reach their tracks through free x.

The layout's connectivity is its own table below, written apart from the schematic
template, so that LVS compares two descriptions of the circuit.
"""

from dataclasses import dataclass, field

from .geometry import Cap, Fet, Res, Snake, snap
from .tcl import Tcl

# device: (drain, gate, source) for FETs; (a, b) for resistors (a at the left terminal, or at
# the top of a straight one); (top, bottom) plate for capacitors
NETS: dict[str, tuple[str, ...]] = {
    "XMIEN": ("ENB", "EN", "VSS"), "XMIEP": ("ENB", "EN", "VDD"),
    "XMEN": ("RT", "ENB", "VDD"), "XRREF": ("RT", "NB"),
    "XMNB": ("NB", "NB", "VSS"), "XMPDNB": ("NB", "ENB", "VSS"),
    "XMNPB": ("PB", "NB", "VSS"), "XMPB": ("PB", "PB", "VDD"), "XMPDPB": ("PB", "EN", "VDD"),
    "XMPVB": ("VBH", "PB", "VDD"), "XRVH": ("VBH", "VTP"), "XRTP": ("VTP", "VB"),
    "XRTN": ("VB", "VTN"), "XRVL": ("VTN", "VBL"), "XRVB": ("VBL", "VM"),
    "XMVB1": ("VM", "VM", "VSS"),
    "XMPDVB": ("VB", "ENB", "VSS"), "XCVB": ("VB", "VSS"),
    "XRB": ("RX", "VB"),
    "XMDN": ("DCP", "RX", "DETP"), "XMBN": ("DETP", "NB", "VSS"), "XCHP": ("DETP", "VSS"),
    "XMPDDP": ("DETP", "ENB", "VSS"),
    "XMDP": ("DCN", "RX", "DETN"), "XMBP": ("DETN", "PB", "VDD"), "XCHN": ("DETN", "VSS"),
    "XMPDDN": ("DETN", "EN2", "VDD"), "XMSW": ("DSW", "EN2", "VSS"),
    "XMKN": ("VDD", "VBH", "DCP"), "XMKBN": ("DCP", "NB", "VSS"), "XCKP": ("DCP", "VSS"),
    "XMKP": ("DSW", "VBL", "DCN"), "XMKBP": ("DCN", "PB", "VDD"), "XCKN": ("DCN", "VSS"),
    "XMRN": ("DCP", "VTP", "REFP"), "XMRBN": ("REFP", "NB", "VSS"),
    "XMPDRP": ("REFP", "ENB", "VSS"),
    "XMRP": ("DCN", "VTN", "REFN"), "XMRBP": ("REFN", "PB", "VDD"),
    "XMPDRN": ("REFN", "EN2", "VDD"),
    "XMCTA": ("TA", "PB", "VDD"), "XMCA1": ("CA", "DETP", "TA"), "XMCA2": ("CA2", "REFP", "TA"),
    "XMCN1": ("CA", "CA", "VSS"), "XMCN2": ("Z", "CA", "VSS"),
    "XMCN3": ("CA2", "CA2", "VSS"), "XMCN5": ("CB", "CA2", "VSS"),
    "XMCTB": ("TB", "NB", "VSS"), "XMCB1": ("CB2", "DETN", "TB"), "XMCB2": ("CB", "REFN", "TB"),
    "XMCP1": ("CB", "CB", "VDD"), "XMCP2": ("Z", "CB", "VDD"),
    "XMCP3": ("CB2", "CB2", "VDD"), "XMCP5": ("CA", "CB2", "VDD"), "XMPDZ": ("Z", "EN3B", "VSS"),
    "XMO1N": ("ZB", "Z", "VSS"), "XMO1P": ("ZB", "Z", "VDD"),
    "XMO2N": ("WAKE", "ZB", "VSS"), "XMO2P": ("WAKE", "ZB", "VDD"),
    "XMDL": ("DLY", "PB", "VDD"), "XCDL": ("DLY", "VSS"), "XMPDDL": ("DLY", "ENB", "VSS"),
    "XMD1N": ("EN2B", "DLY", "VSS"), "XMD1P": ("EN2B", "DLY", "VDD"),
    "XMD2N": ("EN2", "EN2B", "VSS"), "XMD2P": ("EN2", "EN2B", "VDD"),
    "XMDL2": ("DLY2", "PB", "VDD"), "XCDL2": ("DLY2", "VSS"), "XMPDDL2": ("DLY2", "EN2B", "VSS"),
    "XMD3N": ("EN3B", "DLY2", "VSS"), "XMD3P": ("EN3B", "DLY2", "VDD"),
}

# groups left to right: (name, well, devices); a name with '~' is drawn mirrored, as the
# replica beside its detector twin
GROUPS: list[tuple[str, str, list[str]]] = [
    ("bias_resistor", "res", ["XRB"]),
    ("detector_n", "p", ["XMPDDP", "XMBN", "XMDN", "~XMRN", "XMRBN", "XMPDRP", "XMKN", "XMKBN", "XMSW"]),
    ("detector_p", "n", ["XMPDRN", "XMRBP", "XMRP", "~XMDP", "XMBP", "XMPDDN", "XMKP", "XMKBP"]),
    ("bias", "p", ["XMIEN", "XMPDNB", "XMNB", "XMNPB", "XMPDVB", "XMVB1"]),
    ("resistors", "res", ["XRVH", "XRTP", "XRTN", "XRVL", "XRVB", "XRREF"]),
    ("comparator_n", "p", ["XMPDDL", "XMD1N", "XMD2N", "XMPDDL2", "XMD3N", "XMCTB", "XMCB1", "XMCB2", "XMCN3",
                           "XMCN5", "XMCN1", "XMPDZ", "XMO2N", "XMO1N", "XMCN2"]),
    ("pmos", "n", ["XMCP2", "XMO1P", "XMO2P", "XMCP1", "XMCP5", "XMCP3", "XMCA1", "XMCA2", "XMCTA", "XMDL",
                   "XMD1P", "XMD2P", "XMDL2", "XMD3P", "XMIEP", "XMEN", "XMPB", "XMPDPB", "XMPVB"]),
]
GUARDED = ("detector_n", "detector_p")  # inside the p+ guard ring on VSS
CAPS = ["XCVB", "XCHP", "XCHN", "XCDL", "XCDL2", "XCKP", "XCKN"]

# channel: tracks bottom to top; RX between two VSS tracks over the shield; the comparator's
# output Z lies between quiet nets, away from its inverse ZB
TRACKS = ["VSS", "RX", "VSS_S", "VB", "VBH", "VTP", "VTN", "VBL", "VM", "RT", "NB", "EN", "ENB", "DETP", "REFP",
          "DETN", "REFN", "DCP", "DCN", "DSW", "PB", "TA", "TB", "Z", "DLY", "CA", "CA2", "EN2", "CB",
          "CB2", "EN2B", "DLY2", "EN3B", "ZB", "WAKE", "VDD"]
PORTS = ["RX", "EN", "WAKE", "VDD", "VSS"]

TRACK_PITCH = 0.6
TRACK_H = 0.4
# RX's own track at the met2 minimum width, for the least load on the plate
TRACK_HEIGHTS = {"RX": 0.14}
COL_W = 0.3         # m3 column width
Y_CH = 2.4          # first track's centre
GATE_COL = 0.79     # the gate column's distance beyond the outer strip
SLOT_MARGIN = 0.25
GROUP_GAP = 2.5
TAP_H = 0.6         # tap diffusion strip height
RING_W = 0.6        # guard ring diffusion width


DEVICE_PROC = """proc cuasize_device {name gtype params} {
    set p [dict merge [sky130::${gtype}_defaults] $params]
    if {[catch {set p [sky130::${gtype}_check $p]} err]} { error "$name: $err" }
    cellname create $name
    pushstack $name
    sky130::${gtype}_draw $p
    property library sky130
    property gencell $gtype
    property parameters $p
    popstack
}"""


@dataclass
class Column:
    net: str
    x: float
    y: float  # where it leaves its device, rising to its track


@dataclass
class Plan:
    sizing: dict
    tcl: Tcl = field(default_factory=Tcl)
    columns: list[Column] = field(default_factory=list)
    x: float = 0.0
    bottom: float = 0.0
    cells: int = 0
    defs: set = field(default_factory=set)
    res_bottom: float = 0.0  # the lowest resistor end of the group being placed

    # -- helpers -------------------------------------------------------------------------
    def size(self, name: str) -> dict:
        return self.sizing["devices"][name]

    def place(self, gencell: str, inst: str, x: float, y: float, mirror: bool, flip: bool = False) -> None:
        """Draw a kit device once per parameter set and place its origin at (x, y), mirrored left to
        right or flipped upside down."""
        gtype, *params = gencell.split()
        cell = cell_name(gtype, params)
        if cell not in self.defs:
            self.defs.add(cell)
            self.tcl.emit(f"cuasize_device {cell} {gtype.split('::')[1]} {{{' '.join(params)}}}")
        t = self.tcl
        t.box(x, y, x, y)
        orient = "h " if mirror else "v " if flip else ""
        t.emit(f"getcell {cell} {orient}child 0 0")
        t.emit(f"identify {inst}")
        self.cells += 1

    def stack(self, x: float, y: float) -> None:
        """m1 to m3 at (x, y)."""
        self.tcl.via("via1", x, y)
        self.tcl.via("via2", x, y)

    def column(self, net: str, x: float, y: float) -> None:
        self.columns.append(Column(net, snap(x), snap(y)))

    # -- devices -------------------------------------------------------------------------
    def fet(self, name: str, mirror: bool, rail: str, rail_y: float) -> None:
        v = self.size(name)
        f = Fet(v["kind"], v["w"], v["l"], int(v["m"]))
        d, g, s = NETS[name]
        # the outer (even) strips carry the terminal on the rail where there is one
        a, b = (d, s) if d == rail and s != rail else (s, d)
        sx = -1 if mirror else 1
        span = f.nf * f.pitch / 2
        if mirror:
            gx = self.x + 0.45
            cx = gx + span + GATE_COL
            right = cx + f.halfwidth + SLOT_MARGIN
        else:
            cx = self.x + SLOT_MARGIN + f.halfwidth
            gx = cx + span + GATE_COL
            right = gx + 0.45
        cy = -f.strip_top  # strip tops on y = 0
        self.place(f.gencell(), name, cx, cy, mirror)
        t = self.tcl
        strips = {a: [i for i in range(f.nf + 1) if i % 2 == 0],
                  b: [i for i in range(f.nf + 1) if i % 2 == 1]}
        ybar = {a: -f.w + 0.2, b: -0.2}
        for net, idx in strips.items():
            xs = [cx + sx * f.strip_x(i) for i in idx]
            if net == rail:
                for x in xs:
                    t.paint("m1", x - 0.115, rail_y, x + 0.115, -f.w)
                continue
            for x in xs:
                t.via("via1", x, ybar[net])
            if len(xs) > 1:
                t.paint("m2", min(xs) - 0.13, ybar[net] - 0.18, max(xs) + 0.13, ybar[net] + 0.18)
            t.via("via2", xs[0], ybar[net])
            self.column(net, xs[0], ybar[net])
        # gate: one m1 bar over the contacts, out to the gate column
        pad_y0 = f.pad_bottom - f.strip_top
        pads = [cx + sx * f.pad_x(j) for j in range(f.nf)]
        # the bar ends 0.18 um past the gate column: a long gate's pad width there would reach
        # the gate bar of a mirrored neighbour
        lo = min([x - f.pad_halfwidth for x in pads] + [gx - 0.18])
        hi = max([x + f.pad_halfwidth for x in pads] + [gx + 0.18])
        t.paint("m1", lo, pad_y0, hi, pad_y0 + 0.23)
        self.stack(gx, pad_y0 + 0.115)
        self.column(g, gx, pad_y0 + 0.115)
        self.x = snap(right)

    def resistor(self, name: str) -> None:
        """One kit device a resistor: a straight one for a single leg, else a serpentine turned
        upside down, so that its terminals face the channel."""
        v = self.size(name)
        legs = int(v["legs"])
        if legs == 1:
            self.straight_resistor(name, Res(v["leg"]))
        elif legs % 2 == 0:
            self.snake_resistor(name, Snake(v["leg"], legs))
        else:
            raise ValueError(f"{name}: a serpentine needs an even number of legs so both ends face the channel")

    def straight_resistor(self, name: str, r: Res) -> None:
        """The top pad rises to the channel where it lies; the bottom pad jogs right on m1 to a
        column of its own, which passes beside the resistor."""
        tp0, tp1 = r.top_pad
        bp0, bp1 = r.bottom_pad
        oy = snap(0.44 - tp1)  # top pads end level with the gate contacts
        x = snap(self.x + 0.8)
        self.place(r.gencell(), name, x, oy, False)
        t = self.tcl
        a, b = NETS[name]
        yv = oy + tp1 - 0.25
        t.paint("m1", x - 0.18, yv - 0.18, x + 0.18, yv + 0.18)
        self.stack(x, yv)
        self.column(a, x, yv)
        xj = snap(x + 0.8)
        yj = oy + bp0 + 0.25
        t.paint("m1", x - 0.125, yj - 0.18, xj + 0.18, yj + 0.18)
        self.stack(xj, yj)
        self.column(b, xj, yj)
        self.res_bottom = min(self.res_bottom, snap(oy - r.halfheight))
        self.x = snap(xj + 0.8 + 0.6)

    def snake_resistor(self, name: str, r: Snake) -> None:
        # flipped, the terminals' li runs from halfheight - 2.36 up to halfheight - 0.2
        top = -r.terminal_y[0]
        oy = snap(0.44 - top)  # terminal tops level with the gate contacts
        cx = snap(self.x + 0.165 + r.halfwidth)
        self.place(r.gencell(), name, cx, oy, False, flip=True)
        t = self.tcl
        yv = snap(oy + top - 0.25)
        for net, dx in zip(NETS[name], r.terminal_x):
            x = snap(cx + dx)
            t.via("mcon", x, yv)
            t.paint("m1", x - 0.18, yv - 0.18, x + 0.18, yv + 0.18)
            self.stack(x, yv)
            self.column(net, x, yv)
        self.res_bottom = min(self.res_bottom, snap(oy - r.halfheight))
        self.x = snap(cx + r.halfwidth + 0.165 + 0.6)

    # -- wells, taps, rings --------------------------------------------------------------
    def tap_rail(self, x0: float, x1: float, yc: float, well: str, net: str) -> None:
        """A tap strip with li, contacts and an m1 rail; one column to the supply track."""
        t = self.tcl
        mv = "mv" if well in ("p", "n") else ""
        diff, cont = ({"p": ("psd", "psc"), "n": ("nsd", "nsc"), "res": ("psd", "psc")}[well])
        t.paint(f"{mv}{diff}", x0, yc - TAP_H / 2, x1, yc + TAP_H / 2)
        t.paint(f"{mv}{cont}", x0 + 0.2, yc - 0.085, x1 - 0.2, yc + 0.085)
        t.paint("li", x0 + 0.12, yc - 0.165, x1 - 0.12, yc + 0.165)
        t.paint("mcon", x0 + 0.3, yc - 0.085, x1 - 0.3, yc + 0.085)
        t.paint("m1", x0 + 0.2, yc - 0.2, x1 - 0.2, yc + 0.2)
        xc = x0 + 0.6
        self.stack(xc, yc)
        self.column(net, xc, yc)

    def ring(self, x0: float, y0: float, x1: float, y1: float, mv_diff: str) -> None:
        """A closed loop of tap diffusion under li, its contacts every half micron."""
        t = self.tcl
        cont = {"mvpsd": "mvpsc", "mvnsd": "mvnsc"}[mv_diff]
        h = RING_W / 2
        for (a, b, c, d) in ((x0, y0, x1, y0 + RING_W), (x0, y1 - RING_W, x1, y1),
                             (x0, y0, x0 + RING_W, y1), (x1 - RING_W, y0, x1, y1)):
            t.paint(mv_diff, a, b, c, d)
            t.paint("li", a + h - 0.165, b + h - 0.165, c - h + 0.165, d - h + 0.165)
            t.paint(cont, a + h - 0.085, b + h - 0.085, c - h + 0.085, d - h + 0.085)


def build(sizing: dict) -> tuple[str, dict]:
    """The Magic Tcl of the whole cell and a summary (bounding box, device count)."""
    p = Plan(sizing)
    t = p.tcl
    # a saved view from an earlier run would be loaded and drawn over: start from nothing
    t.emit("file delete -force scrfi_rx.mag")
    t.emit("load scrfi_rx -silent")
    # Each device is drawn by the kit's own generator procedure into a cell named by its
    # parameters. magic::gencell names its cells by a short hash of the parameter values,
    # and two different sizes that hash alike were drawn into one cell; a name of our own
    # avoids that.
    t.emit(DEVICE_PROC)
    t.emit("drc off")
    t.emit("snap internal")
    p.x = 0.5
    rail_y = -6.2                # VSS and VDD tap rails of the FET groups
    ring_bottom = -8.4           # the p+ guard ring's bottom edge lies below the island
    ring_top = 2.6
    group_x: dict[str, tuple[float, float]] = {}
    for gname, well, devices in GROUPS:
        t.comment(f"group {gname}")
        guarded = gname in GUARDED
        if gname == "detector_n":
            p.x += GROUP_GAP  # room for the ring's left edge
        x0 = p.x
        p.res_bottom = 0.0
        p.x += 1.2  # the rail's column, and an n-tap ring's left edge
        for dev in devices:
            mirror = dev.startswith("~")
            dev = dev.lstrip("~")
            if well == "res":
                p.resistor(dev)
            elif well == "p":
                p.fet(dev, mirror, "VSS", ring_bottom + RING_W / 2 if guarded else rail_y)
            else:
                p.fet(dev, mirror, "VDD", rail_y)
        p.x += 1.2
        x1 = p.x
        group_x[gname] = (x0, x1)
        if well == "res":
            rb = snap(p.res_bottom - 0.9)
            p.tap_rail(x0, x1, rb, "res", "VSS")
            p.bottom = min(p.bottom, rb - TAP_H)
        elif well == "p" and not guarded:
            p.tap_rail(x0, x1, rail_y, "p", "VSS")
        elif well == "n":
            p.tap_rail(x0 + 0.1, x1 - 0.1, rail_y, "n", "VDD")
            top = 1.1  # the top of the n-tap ring, or of an island's well
            if not guarded:
                p.ring(x0 + 0.1, rail_y - TAP_H / 2, x1 - 0.1, top + RING_W, "mvnsd")
                top += RING_W
            t.paint("nwell", x0 - 0.4, rail_y - 0.75, x1 + 0.4, top + 0.4)
        p.x += 0.0 if gname == "detector_n" else GROUP_GAP
    # p+ guard ring on VSS around detector and replica; its bottom edge carries the rail
    gx0 = group_x["detector_n"][0] - 1.6
    gx1 = group_x["detector_p"][1] + 1.4
    p.ring(gx0, ring_bottom, gx1, ring_top, "mvpsd")
    yc = ring_bottom + RING_W / 2
    t.paint("mcon", gx0 + 0.5, yc - 0.085, gx1 - 0.5, yc + 0.085)
    t.paint("m1", gx0 + 0.3, yc - 0.2, gx1 - 0.3, yc + 0.2)
    p.stack(gx0 + 0.9, yc)
    p.column("VSS", gx0 + 0.9, yc)
    p.bottom = min(p.bottom, ring_bottom)
    width = snap(p.x + 0.5)

    # -- capacitors above the channel, over the resistors ------------------------------
    top_track = Y_CH + (len(TRACKS) - 1) * TRACK_PITCH
    cap_y = snap(top_track + 2.6)
    cx = group_x["resistors"][0] + 1.0
    for name in CAPS:
        v = p.size(name)
        c = Cap(v["w"], v["l"])
        m3 = c.m3_box
        ox = snap(cx - m3[0])
        oy = snap(cap_y - m3[1])
        p.place(c.gencell(), name, ox, oy, False)
        top_net, bot_net = NETS[name]
        m4 = c.m4_top_box
        # top plate: m4 down past the bottom plate, via3 to an m3 stub over free x
        sx = free_x(p.columns, ox + m4[0] + 0.4, ox + m4[2] - 0.4)
        t.paint("m4", sx - 0.2, cap_y - 1.8, sx + 0.2, oy + m4[1] + 0.5)
        t.via("via3", sx, cap_y - 1.6)
        p.columns.append(Column(top_net, sx, cap_y - 1.6))
        # bottom plate: an m3 stub straight down from the plate's edge
        bx = free_x(p.columns, ox + m3[0] + 0.3, ox + m3[2] - 0.3, avoid=(sx,))
        t.paint("m3", bx - COL_W / 2, cap_y - 0.3, bx + COL_W / 2, cap_y + 0.1)
        p.columns.append(Column(bot_net, bx, cap_y))
        cx = snap(ox + m3[2] + 1.6)
    cap_top = cap_y + max(Cap(p.size(n)["w"], p.size(n)["l"]).m3_box[3] * 2 for n in CAPS)

    # -- channel ------------------------------------------------------------------------
    row = {net: i for i, net in enumerate(TRACKS)}
    ty = {net: snap(Y_CH + i * TRACK_PITCH) for net, i in row.items()}
    spans: dict[str, list[float]] = {}
    for col in p.columns:
        net = "VSS" if col.net == "VSS" else col.net
        spans.setdefault(net, []).append(col.x)
        yt = ty[net]
        lo, hi = sorted((col.y, yt))
        t.paint("m3", col.x - COL_W / 2, lo, col.x + COL_W / 2, hi)
        t.via("via2", col.x, yt)
    for net in ("RX", "EN"):
        spans[net].append(0.0)
    for net in ("VSS", "VDD", "WAKE"):
        spans[net] += [0.0, width]
    spans["VSS_S"] = [0.0, max(spans["RX"]) + 1.0]
    for net, xs in spans.items():
        x0 = 0.0 if min(xs) <= 0.0 else min(xs) - 0.3
        x1 = width if max(xs) >= width else max(xs) + 0.3
        y = ty[net]
        h = TRACK_HEIGHTS.get(net, TRACK_H)
        t.paint("m2", x0, y - h / 2, x1, y + h / 2)
    # the shield: VSS m1 under RX and its two VSS neighbours, tied down at every 8 um
    sh1 = spans["VSS_S"][1]
    t.paint("m1", 0.0, ty["VSS"] - TRACK_H / 2, sh1, ty["VSS_S"] + TRACK_H / 2)
    x = 1.0
    while x < sh1 - 0.5:
        for net in ("VSS", "VSS_S"):
            t.via("via1", x, ty[net])
        x += 8.0
    # -- ports: labels on metal in the top cell, and the inner nets the benches probe ----
    for i, net in enumerate(PORTS):
        y = ty[net]
        x0, x1 = (width - 1.0, width) if net == "WAKE" else (0.0, 1.0)
        h = TRACK_HEIGHTS.get(net, TRACK_H)
        t.label(net, "metal2", x0, y - h / 2, x1, y + h / 2)
        t.emit(f"port make {i + 1}")
        t.emit(f"port use {'power' if net == 'VDD' else 'ground' if net == 'VSS' else 'signal'}")
        t.emit(f"port class {'output' if net == 'WAKE' else 'inout' if net in ('VDD', 'VSS') else 'input'}")
    for net in ("VB", "DETP", "DETN", "REFP", "REFN"):
        x = min(spans[net])
        t.label(net, "metal2", x, ty[net] - TRACK_H / 2, x + 0.4, ty[net] + TRACK_H / 2)
    height_top = cap_top
    summary = {"width_um": width, "bottom_um": snap(p.bottom), "top_um": snap(height_top),
               "cells": p.cells}
    return t.text(), summary


def cell_name(gtype: str, params: list[str]) -> str:
    """A cell name that says the device and its parameters, e.g. nfet_g5v0d10v5_w5p0_l1p0_nf2."""
    kv = dict(zip(params[0::2], params[1::2]))
    base = gtype.split("::")[1].replace("sky130_fd_pr__", "")
    keys = [k for k in ("w", "l", "nf", "nx") if k in kv]
    return "_".join([base] + [f"{k}{kv[k]}".replace(".", "p") for k in keys])


def free_x(columns: list[Column], lo: float, hi: float, avoid: tuple[float, ...] = ()) -> float:
    """The x nearest lo that keeps a column's pitch from every column (and from avoid)."""
    taken = [c.x for c in columns] + list(avoid)
    x = snap(lo)
    while x <= hi:
        # compared on the grid: 3.4 - 2.6 is 0.7999999 in floating point
        if all(snap(abs(x - u)) >= 0.8 for u in taken):
            return x
        x = snap(x + 0.1)
    raise ValueError(f"no free column between {lo} and {hi} um")
