"""A small writer of Magic Tcl: boxes, paint, the kit's via procedures, labels."""

from .geometry import snap


def um(v: float) -> str:
    return f"{snap(v):.3f}um"


class Tcl:
    def __init__(self) -> None:
        self.lines: list[str] = []

    def emit(self, line: str) -> None:
        self.lines.append(line)

    def comment(self, text: str) -> None:
        self.lines.append(f"# {text}")

    def box(self, x0: float, y0: float, x1: float, y1: float) -> None:
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.emit(f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}")

    def paint(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        self.box(x0, y0, x1, y1)
        self.emit(f"paint {layer}")

    def via(self, kind: str, x: float, y: float) -> None:
        """A via of the kit's own drawing procedure, centred on (x, y), at its minimum box."""
        half = {"mcon": 0.085, "via1": 0.13, "via2": 0.14, "via3": 0.16}[kind]
        self.box(x - half, y - half, x + half, y + half)
        self.emit(f"sky130::{kind}_draw")

    def label(self, text: str, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        self.box(x0, y0, x1, y1)
        self.emit(f"label {text} c {layer}")

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"
