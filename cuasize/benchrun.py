"""Own runs of the rendered benches outside signoff, for the tests and the studies.

A bench deck (build/scrfi_rx/benches/NAME.sp) gets the header that signoff would give it: the
kit's models of the corner, its temperature, the row's parameters and the netlist of the cell.
It runs in batch ngspice in a folder of its own, then its post script reads the waveform. The
figures of both come back as one dict.

ngspice applies no temperature coefficient to the body of sky130_fd_pr__res_xhigh_po_0p35, whose
value in the kit's model is an expression of node voltages. A run can therefore ask for every such
resistor of the netlist with its body stretched to the value that the kit's resbody model card gives
at the corner's temperature (tc1 = -1.47e-3 - 5e-7 rs /K, tc2 = 2.7e-6 /K2, tnom = 25 C).
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from cuasize import equations as eq
from cuasize import spice
from cuasize.devices import model_lines
from cuasize.equations import XHIGH_SHEET_OHM, XHIGH_TC2, XHIGH_TNOM_C

XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
XHIGH_LENGTH_OFFSET_UM = 0.0592  # leff = l - 0.0592 in the kit's subcircuit
_LENGTH = re.compile(r"^(l)=(.*)$", re.I)


class BenchError(Exception):
    """A bench run or its post script that gave no figures; the message names the folder."""


def sheet(res: str) -> float:
    """The xhigh_po sheet resistance of the res corner, ohm per square."""
    if res not in XHIGH_SHEET_OHM:
        raise BenchError(f"res corner must be one of {', '.join(XHIGH_SHEET_OHM)}, got {res!r}")
    return XHIGH_SHEET_OHM[res]


def xhigh_tc1(res: str = "typ") -> float:
    return eq.xhigh_tc1(sheet(res))


def xhigh_factor(temp: float, res: str = "typ") -> float:
    """R(temp) / R as simulated, for the body of the xhigh_po resistor at the res corner's sheet."""
    return eq.xhigh_factor(temp, sheet(res))


def resistors_at_temperature(text: str, temp: float, res: str = "typ", where: str = "netlist") -> str:
    """text with the body of every xhigh_po instance scaled by xhigh_factor(temp, res).

    A netlist without such an instance, or an instance line that is not `X... n1 n2 sub XHIGH ...
    l=NUMBER ...` on one line, raises BenchError.
    """
    factor = xhigh_factor(temp, res)
    lines = text.split("\n")
    scaled = 0
    for k, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*") or XHIGH not in (w.lower() for w in words):
            continue
        problem = None
        if words[0][0] not in "xX" or len(words) < 5 or words[4].lower() != XHIGH:
            problem = "not an instance X NAME R0 R1 SUB"
        elif k + 1 < len(lines) and lines[k + 1].lstrip().startswith("+"):
            problem = "continued on the next line"
        lengths = [i for i, w in enumerate(words[5:], 5) if _LENGTH.match(w)]
        if problem is None and len(lengths) != 1:
            problem = f"{len(lengths)} l= parameters"
        if problem is None:
            i = lengths[0]
            key, value = _LENGTH.match(words[i]).groups()
            try:
                length = float(value)
            except ValueError:
                length = math.nan
            if not (math.isfinite(length) and length > XHIGH_LENGTH_OFFSET_UM):
                problem = f"length {value!r} is not a number above {XHIGH_LENGTH_OFFSET_UM} um"
        if problem:
            raise BenchError(f"{where}:{k + 1}: cannot scale {XHIGH}: {problem}: {line.strip()!r}")

        # Stretch the body's length rather than set m, because ngspice-45 drops an X line's m on
        # this resistor unless another instance of the kit's inner sky130_fd_pr__res_xhigh_po carries
        # one. The heads, whose tc ngspice does apply, stay as they are. Note that the
        # poly-to-substrate capacitance grows with the length too (l + 2.08 um in the kit's subcircuit).
        body = (length - XHIGH_LENGTH_OFFSET_UM) * factor
        words[i] = f"{key}={XHIGH_LENGTH_OFFSET_UM + body:.9g}"
        lines[k] = " ".join(words)
        scaled += 1
    if not scaled:
        raise BenchError(f"{where}: no {XHIGH} instance to scale")
    return "\n".join(lines)


def corner_params(corner: dict, at: dict | None = None) -> dict:
    """What a bench receives at the corner: its supply and parameters, and a row's own (at)."""
    return {"vdd": corner["vdd"], **corner.get("params", {}), **(at or {})}


def header(corner: dict, params: dict, netlist: Path | None, scaled: bool = False, seed: int | None = None) -> str:
    """The deck's head; with netlist None the caller appends the cell's netlist itself. A seed turns
    on the kit's device mismatch (MC_MM_SWITCH) and draws it with that seed."""
    title = f"* cuasize own run at {corner['name']}"
    if scaled:
        temp, res = corner["temp"], corner.get("res", "typ")
        title += f", xhigh_po bodies scaled to {temp:g} C by {xhigh_factor(temp, res):.6f}"
    models = model_lines(corner)
    if seed is not None:
        switch = ".param MC_MM_SWITCH=0"
        if models.count(switch) != 1:
            raise BenchError(f"the kit's library section of {corner['name']} does not set {switch} once")
        models = [".param MC_MM_SWITCH=1" if line == switch else line for line in models] + [f".option seed={seed}"]
        title += f", mismatch seed {seed}"
    lines = [title, *models, f".temp {corner['temp']}"]
    lines += [f".param {k}={v:g}" for k, v in params.items()]
    if netlist is not None:
        lines.append(f".include {Path(netlist).resolve()}")
    return "\n".join(lines) + "\n"


def scaled_netlist(corner: dict, netlist: Path) -> str:
    """The cell's netlist with its xhigh_po bodies at the corner's temperature, headed by a comment."""
    temp, res = corner["temp"], corner.get("res", "typ")
    try:
        text = Path(netlist).read_text()
    except OSError as e:
        raise BenchError(f"{netlist}: cannot read: {e}") from None
    body = resistors_at_temperature(text, temp, res, str(netlist))
    note = (f"* {netlist} with every {XHIGH} body scaled to {temp:g} C by {xhigh_factor(temp, res):.6f}\n"
            f"* (tc1 {xhigh_tc1(res):.4g} /K at {XHIGH_SHEET_OHM[res]:g} ohm/sq, tc2 {XHIGH_TC2:g} /K2, "
            f"tnom {XHIGH_TNOM_C:g} C), as the kit's resbody model gives and ngspice does not apply\n")
    return note + body + "\n"


def run(bench: str, out_dir: Path, corner: dict, params: dict, folder: Path,
        netlist: Path | None = None, resistor_temperature: bool = False, seed: int | None = None) -> dict[str, float]:
    """Run out_dir/benches/BENCH.sp at corner with params (vdd, fcar, rate and the row's own) on
    netlist (default: the schematic out_dir/scrfi_rx.spice), then `cuasize.measure BENCH`.
    With resistor_temperature, the xhigh_po bodies are scaled to the corner's temperature; with a
    seed, the devices carry the kit's mismatch drawn with it."""
    out_dir, folder = Path(out_dir), Path(folder)
    deck = (out_dir / "benches" / f"{bench}.sp").read_text()
    netlist = netlist or out_dir / "scrfi_rx.spice"
    # The scaled copy goes into run.sp itself, because spice.batch empties the run folder first.
    if resistor_temperature:
        head = header(corner, params, None, scaled=True, seed=seed) + scaled_netlist(corner, netlist)
    else:
        head = header(corner, params, netlist, seed=seed)
    env = dict(os.environ, PYTHONPATH=str(Path(__file__).resolve().parent.parent))
    try:
        got = spice.figures(spice.batch(head + deck, folder, name="run.sp"), str(folder))
        r = subprocess.run([sys.executable, "-m", "cuasize.measure", bench, "--wave", str(folder / f"{bench}.txt"),
                            "--info", str(out_dir / "benches" / f"{bench}.json"), "--vdd", str(params["vdd"]),
                            "--rate", str(params["rate"]), "--fcar", str(params["fcar"])],
                           capture_output=True, text=True, env=env, timeout=600)
        (folder / "post.log").write_text(r.stdout + r.stderr)
        if r.returncode != 0:
            raise BenchError(f"{folder}: cuasize.measure {bench} exit {r.returncode}: {r.stderr.strip()[-300:]}")
        got.update(spice.figures(r.stdout, str(folder)))
    except spice.SpiceError as e:
        raise BenchError(str(e)) from None
    return got


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m cuasize.benchrun",
                                description="Run a rendered bench at one corner of the limits file and print "
                                            "its figures.")
    p.add_argument("bench")
    p.add_argument("corner")
    p.add_argument("folder", help="the run folder, emptied first")
    p.add_argument("--at", action="append", default=[], metavar="NAME=VALUE", help="a row parameter, e.g. vpk=0.2")
    p.add_argument("--netlist", help="the cell's netlist (default: the schematic in --out)")
    p.add_argument("--out", default="build/scrfi_rx", help="the folder of sizing.json and benches/")
    p.add_argument("--limits", default="signoff/scrfi_rx.limits.toml")
    p.add_argument("--resistors-at-temperature", action="store_true",
                   help="scale every xhigh_po body of the netlist to the corner's temperature, as the kit's "
                        "model card gives and ngspice does not apply")
    p.add_argument("--seed", type=int, metavar="N", help="the kit's device mismatch, drawn with this seed")
    args = p.parse_args(argv)
    limits = tomllib.loads(Path(args.limits).read_text())
    corner = next((c for c in limits["corner"] if c["name"] == args.corner), None)
    if corner is None:
        p.error(f"no corner {args.corner} in {args.limits}")
    params = corner_params(corner)
    for item in args.at:
        name, _, value = item.partition("=")
        params[name] = float(value)
    try:
        got = run(args.bench, Path(args.out), corner, params, Path(args.folder),
                  Path(args.netlist) if args.netlist else None, args.resistors_at_temperature, args.seed)
    except BenchError as e:
        print(f"cuasize.benchrun: error: {e}", file=sys.stderr)
        return 2
    for name, value in got.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
