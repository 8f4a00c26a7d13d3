"""The xschem symbol and the behavioural Verilog model of scrfi_rx, written from the built netlist and
sizing.json by `cuasize views` (make).

The symbol's pins are the `.subckt` ports of the built netlist, in their order. The model's delays are
parameters whose defaults are the sizing's predictions: the latency is the mean of WAKE's predicted
rise and fall delays at 200 mV at the typical corner, and the start-up time the longest predicted
start-up over every corner, resistors as ngspice simulates them or at temperature. A sign-off run
cannot feed them, because the views are built and compared before any run exists, so
`cuasize datasheet` checks them against the measured figures instead.
"""

import math
import re
from pathlib import Path

from cuasize.design import DesignError, load_limits
from cuasize.sizing import read_sizing

SYMBOL = "scrfi_rx.sym"
MODEL = "scrfi_rx.v"
DIRECTIONS = {"RX": "in", "EN": "in", "WAKE": "out", "VDD": "inout", "VSS": "inout"}
MEANINGS = {
    "RX": "the receive plate of the coupler",
    "EN": "high: receive; low: power down",
    "WAKE": "the demodulated OOK bits; held low while EN is low",
    "VDD": "3.3 V supply",
    "VSS": "ground, which also ties the substrate",
}
XSCHEM_HEADER = "xschem version=3.4.7 file_version=1.2"
GAP_PERIODS = 2  # carrier periods without an RX edge that end a burst in the model
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)((?:\s+\S+)*)\s*$", re.IGNORECASE)


def subckt_ports(path, cell):
    """The ports of `.subckt CELL` in the netlist at path, in order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DesignError(f"{path}: no such file; run cuasize netlist first") from None
    except (OSError, UnicodeDecodeError) as e:
        raise DesignError(f"{path}: cannot read: {e}") from None
    found = [m for m in map(_SUBCKT.match, lines) if m and m[1] == cell]
    if len(found) != 1:
        raise DesignError(f"{path}: {len(found)} .subckt lines of {cell}, one is needed")
    ports = found[0][2].split()
    unknown = [p for p in ports if p not in DIRECTIONS]
    if not ports or unknown:
        raise DesignError(f"{path}: .subckt {cell} has ports without a direction: {' '.join(unknown) or '(none)'}")
    return ports


# the symbol

def symbol_text(cell, ports, note):
    """An xschem symbol: inputs on the left, outputs on the right, VDD on top and VSS below, written
    in port order, which is the order of the instance's nodes in xschem's netlist."""
    left = [p for p in ports if DIRECTIONS[p] == "in"]
    right = [p for p in ports if DIRECTIONS[p] == "out"]
    top = [p for p in ports if p == "VDD"]
    bottom = [p for p in ports if DIRECTIONS[p] == "inout" and p not in top]
    half_h = 20 * max(len(left), len(right), 2) + 20
    half_w = 80

    def spread(names, k):
        return 40 * k - 20 * (len(names) - 1)

    where = {}
    for k, p in enumerate(left):
        where[p] = (-half_w - 20, spread(left, k), -half_w, spread(left, k), "left")
    for k, p in enumerate(right):
        where[p] = (half_w + 20, spread(right, k), half_w, spread(right, k), "right")
    for k, p in enumerate(top):
        where[p] = (spread(top, k), -half_h - 20, spread(top, k), -half_h, "top")
    for k, p in enumerate(bottom):
        where[p] = (spread(bottom, k), half_h + 20, spread(bottom, k), half_h, "bottom")

    # The symbol writes a comment in place of a subcircuit: xschem would otherwise write an empty
    # .subckt of the cell, which overrides the netlist that the designer includes.
    lines = [
        f"v {{{XSCHEM_HEADER} {note}}}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        f'spice_sym_def="* {cell}: include its netlist (cuasize netlist writes {cell}.spice)"',
        'template="name=x1"',
        "}",
        f"L 4 {-half_w} {-half_h} {half_w} {-half_h} {{}}",
        f"L 4 {-half_w} {half_h} {half_w} {half_h} {{}}",
        f"L 4 {-half_w} {-half_h} {-half_w} {half_h} {{}}",
        f"L 4 {half_w} {-half_h} {half_w} {half_h} {{}}",
    ]
    for p in ports:
        x, y, x_in, y_in, side = where[p]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={DIRECTIONS[p]}}}")
        lines.append(f"L 4 {x} {y} {x_in} {y_in} {{}}")
        label = {"left": (x_in + 5, y - 4, 0, 0), "right": (x_in - 5, y - 4, 0, 1),
                 "top": (x - 12, y_in + 5, 0, 0), "bottom": (x - 12, y_in - 17, 0, 0)}[side]
        lines.append(f"T {{{p}}} {label[0]} {label[1]} 0 {label[3]} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -30 {-half_h + 30} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {half_w - 20} {-half_h - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def _read(path) -> str:
    path = Path(path)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise DesignError(f"{path}: cannot read: {e}") from None


def symbol_pins(path):
    """[(name, direction, x, y)] of an xschem symbol's pins, in file order."""
    text = _read(path)
    pins = []
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text, re.MULTILINE):
        attrs = dict(re.findall(r"(\w+)=(\S+)", m[5]))
        x = (float(m[1]) + float(m[3])) / 2
        y = (float(m[2]) + float(m[4])) / 2
        pins.append((attrs.get("name"), attrs.get("dir"), x, y))
    if not pins or any(name is None or direction is None for name, direction, _, _ in pins):
        raise DesignError(f"{path}: no pins, or a pin without a name and direction")
    return pins


# the Verilog model

def model_defaults(sizing, typical):
    """{LATENCY_NS, T_START_NS, GAP_NS} from the sizing's predictions."""
    predictions = [sizing.get("predictions"), sizing.get("predictions_at_temperature")]
    if not all(isinstance(p, dict) and p for p in predictions):
        raise DesignError("sizing.json: no predictions by corner")
    try:
        nominal = predictions[0][typical]
        latency = (nominal["t_rise_vpk_s"] + nominal["t_fall_vpk_s"]) / 2
        start = max(p[corner]["t_su_s"] for p in predictions for corner in p)
        fcar = sizing["conditions"]["fcar"]
    except (KeyError, TypeError) as e:
        raise DesignError(f"sizing.json: no prediction {e} at {typical}") from None
    return {"LATENCY_NS": round(latency * 1e9, 1), "T_START_NS": float(math.ceil(start * 1e9)),
            "GAP_NS": round(GAP_PERIODS / fcar * 1e9, 3)}


def model_text(cell, ports, defaults, typical, note):
    """A behavioural model: WAKE follows carrier bursts on RX, each edge LATENCY_NS after the burst's
    first and last RX edge; low while EN is low; x for T_START_NS after EN and the supply come up,
    and while either is unknown."""
    if ports != ["RX", "EN", "WAKE", "VDD", "VSS"]:
        raise DesignError(f"the model is written for the ports RX EN WAKE VDD VSS, the netlist has {' '.join(ports)}")
    return f"""// {note}
// {cell}: behavioural model of the SCRFI wake receiver for logic simulation. RX is the carrier as a
// toggling wire; WAKE follows its bursts.
`timescale 1ns / 1ps

module {cell} #(
    // the sizing's mean of WAKE's rise and fall delays at 200 mV, {typical}
    parameter real LATENCY_NS = {defaults['LATENCY_NS']},
    // the sizing's longest start-up over the corners
    parameter real T_START_NS = {defaults['T_START_NS']},
    // RX still for {GAP_PERIODS} carrier periods ends a burst
    parameter real GAP_NS = {defaults['GAP_NS']}
) (
    input  wire RX,
    input  wire EN,
    output wire WAKE,
    inout  wire VDD,
    inout  wire VSS
);

    initial
        if (!(GAP_NS > 0.0 && LATENCY_NS > GAP_NS && T_START_NS >= LATENCY_NS)) begin
            $display("%m: error: needs 0 < GAP_NS < LATENCY_NS <= T_START_NS");
            $finish;
        end

    wire powered = VDD === 1'b1 && VSS === 1'b0;

    // start-up
    // Every change of EN or the supply opens a new epoch, so that a start-up scheduled in an
    // older one never marks WAKE valid.
    integer epoch = 0;
    integer started = -1;
    reg ready = 1'b0;

    task restart;
        begin
            epoch = epoch + 1;
            ready = 1'b0;
            if (EN === 1'b1 && VDD === 1'b1 && VSS === 1'b0)
                started <= #(T_START_NS) epoch;
        end
    endtask

    // #0: the inputs' first values are assigned at time 0 in no fixed order with this block
    initial #0 restart;

    always @(EN or VDD or VSS) restart;

    always @(started)
        if (started == epoch) ready = 1'b1;

    // carrier bursts
    // A burst's end is seen GAP_NS after its last edge, so its fall is scheduled that much sooner.
    reg rx_last = 1'bx;
    reg burst = 1'b0;
    reg follow = 1'b0;
    integer edges = 0;
    integer quiet = -1;

    always @(RX) begin
        if ((rx_last === 1'b0 && RX === 1'b1) || (rx_last === 1'b1 && RX === 1'b0)) begin
            if (!burst) begin
                burst = 1'b1;
                follow <= #(LATENCY_NS) 1'b1;
            end
            edges = edges + 1;
            quiet <= #(GAP_NS) edges;
        end
        rx_last = RX;
    end

    always @(quiet)
        if (quiet == edges && burst) begin
            burst = 1'b0;
            follow <= #(LATENCY_NS - GAP_NS) 1'b0;
        end

    assign WAKE = !powered || (EN !== 1'b0 && EN !== 1'b1) ? 1'bx
                : EN === 1'b0 ? 1'b0
                : ready ? follow : 1'bx;

endmodule
"""


_PARAMETER = re.compile(r"^\s*parameter real (\w+) = ([0-9.eE+-]+),?\s*$")


def model_parameters(path):
    """{name: default} of the model's real parameters."""
    text = _read(path)
    found = {}
    for line in text.splitlines():
        m = _PARAMETER.match(line)
        if m:
            try:
                found[m[1]] = float(m[2])
            except ValueError:
                raise DesignError(f"{path}: parameter {m[1]} is not a number: {m[2]!r}") from None
    lacking = [name for name in ("LATENCY_NS", "T_START_NS", "GAP_NS") if name not in found]
    if lacking:
        raise DesignError(f"{path}: no parameter {', '.join(lacking)}")
    return found


def write_views(out_dir, limits_path):
    """Write OUT/scrfi_rx.sym and OUT/scrfi_rx.v from OUT/sizing.json and OUT/scrfi_rx.spice; every
    input is read and checked before either file is written."""
    out_dir = Path(out_dir)
    sizing = read_sizing(out_dir)
    cell = sizing.get("cell", "scrfi_rx")
    netlist = out_dir / f"{cell}.spice"
    ports = subckt_ports(netlist, cell)
    typical = load_limits(limits_path)["corner"][0]["name"]
    note = f"Generated by cuasize views (make) from {out_dir / 'sizing.json'} and {netlist}; do not edit."
    symbol = symbol_text(cell, ports, note)
    model = model_text(cell, ports, model_defaults(sizing, typical), typical, note)
    written = []
    for name, text in ((SYMBOL, symbol), (MODEL, model)):
        path = out_dir / name
        path.write_text(text)
        written.append(path)
    return written
