"""Terminal geometry of the kit's device generators, in the generated cell's own um.

The numbers are those that Magic's sky130A generators (magic::gencell) draw for the
thick-oxide FETs with the gate contact on top (topc 1, botc 0, guard 0), for
sky130_fd_pr__res_xhigh_po_0p35 (guard 0, straight or as a serpentine) and for
sky130_fd_pr__cap_mim_m3_1.
tests/test_layout_geometry.py compares them with a fresh generation in Magic.
"""

from dataclasses import dataclass

GRID = 0.005


def snap(v: float) -> float:
    """Round to the manufacturing grid."""
    return round(round(v / GRID) * GRID, 3)


# FET: finger pitch is L plus the contact and its spacing to the gate on both sides.
CONTACT_PITCH = 0.29
# offset of the diffusion's centre below the cell origin, by kind (the gate contact row
# above the diffusion shifts the cell's bounding box)
DIFF_SHIFT = {"nfet": 0.155, "pfet": 0.18}
# gap between the top of the source/drain strips and the bottom of the gate pads
PAD_GAP = {"nfet": 0.16, "pfet": 0.205}
PAD_H = 0.23
STRIP_W = 0.23
# half width of the cell's bounding box beyond the outer strips
FET_HALO = 0.33


@dataclass(frozen=True)
class Fet:
    kind: str  # nfet or pfet
    w: float   # finger width
    l: float
    nf: int

    @property
    def pitch(self) -> float:
        return snap(self.l + CONTACT_PITCH)

    def strip_x(self, i: int) -> float:
        """Centre of source/drain strip i (0 .. nf), left to right."""
        return snap((i - self.nf / 2) * self.pitch)

    def pad_x(self, j: int) -> float:
        """Centre of the gate contact of finger j (0 .. nf-1)."""
        return snap((j + 0.5 - self.nf / 2) * self.pitch)

    @property
    def pad_halfwidth(self) -> float:
        return snap(self.l / 2 - 0.02)

    @property
    def strip_top(self) -> float:
        return snap(self.w / 2 - DIFF_SHIFT[self.kind])

    @property
    def strip_bottom(self) -> float:
        return snap(-self.w / 2 - DIFF_SHIFT[self.kind])

    @property
    def pad_bottom(self) -> float:
        return snap(self.strip_top + PAD_GAP[self.kind])

    @property
    def pad_top(self) -> float:
        return snap(self.pad_bottom + PAD_H)

    @property
    def halfwidth(self) -> float:
        """Half width of the generated cell's bounding box."""
        return snap(self.nf * self.pitch / 2 + FET_HALO)

    def gencell(self) -> str:
        return (f"sky130::sky130_fd_pr__{self.kind}_g5v0d10v5 "
                f"w {self.w} l {self.l} nf {self.nf} m 1 guard 0 topc 1 botc 0 full_metal 1")


# xhigh_po, 0.35 um wide: a poly body between two contact heads 2.1 um long.
RES_HEAD = 2.08       # poly beyond the body at each end
RES_PAD_IN = 0.055    # the m1 pad starts this far inside the body's end
RES_PAD_OUT = 2.05    # and ends this far beyond it
RES_PAD_HALFW = 0.125
RES_HALFW = 0.635     # half width of the cell (its implant)


@dataclass(frozen=True)
class Res:
    l: float  # one segment's body length

    @property
    def top_pad(self) -> tuple[float, float]:
        return snap(self.l / 2 - RES_PAD_IN), snap(self.l / 2 + RES_PAD_OUT)

    @property
    def bottom_pad(self) -> tuple[float, float]:
        return snap(-self.l / 2 - RES_PAD_OUT), snap(-self.l / 2 + RES_PAD_IN)

    @property
    def halfheight(self) -> float:
        return snap(self.l / 2 + RES_HEAD + 0.2)

    def gencell(self) -> str:
        return f"sky130::sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l {self.l} nx 1 guard 0"


# xhigh_po 0.35 as a serpentine (snake 1) of an even number of legs: one device whose two
# terminals, li over the contact heads, lie at the bottom of the outer legs; no m1 is drawn.
# Below a leg of SNAKE_LEG_MIN the generator draws the turns longer than this.
SNAKE_PITCH = 0.83    # leg to leg
SNAKE_HALO = 0.635    # the cell's edge beyond the outer legs' centres
SNAKE_EXTRA_H = 3.08  # the cell's height beyond one leg
SNAKE_TERM = (0.2, 2.36)  # the terminals' li, above the cell's bottom edge
SNAKE_TERM_HALFW = 0.175
SNAKE_LEG_MIN = 1.08


@dataclass(frozen=True)
class Snake:
    l: float   # one leg's drawn length
    nx: int    # legs, even

    @property
    def halfwidth(self) -> float:
        return snap((self.nx - 1) * SNAKE_PITCH / 2 + SNAKE_HALO)

    @property
    def halfheight(self) -> float:
        return snap((self.l + SNAKE_EXTRA_H) / 2)

    @property
    def terminal_x(self) -> tuple[float, float]:
        """Centres of the two terminals, left and right."""
        x = snap((self.nx - 1) * SNAKE_PITCH / 2)
        return -x, x

    @property
    def terminal_y(self) -> tuple[float, float]:
        """Bottom and top of the terminals' li, as generated (unflipped)."""
        return snap(-self.halfheight + SNAKE_TERM[0]), snap(-self.halfheight + SNAKE_TERM[1])

    def gencell(self) -> str:
        return f"sky130::sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l {self.l} nx {self.nx} snake 1 guard 0"


# MIM capacitor: the m3 bottom plate extends 0.2 um beyond capm on three sides and carries
# a contact strip on the right; the m4 top plate lies 0.2 um inside capm.
@dataclass(frozen=True)
class Cap:
    w: float
    l: float

    @property
    def m3_box(self) -> tuple[float, float, float, float]:
        """Bottom plate (m3), centred on the cell origin."""
        return (snap(-(self.w + 1.86) / 2), snap(-(self.l + 0.4) / 2),
                snap((self.w + 1.86) / 2), snap((self.l + 0.4) / 2))

    @property
    def m4_top_box(self) -> tuple[float, float, float, float]:
        """Top plate contact (m4)."""
        x0 = snap(-(self.w + 1.86) / 2 + 0.395)
        return (x0, snap(-(self.l - 0.39) / 2), snap(x0 + self.w - 0.39),
                snap((self.l - 0.39) / 2))

    def gencell(self) -> str:
        return f"sky130::sky130_fd_pr__cap_mim_m3_1 w {self.w} l {self.l}"
