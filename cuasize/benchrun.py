"""Own runs of the rendered benches outside signoff, for the tests and the studies.

A bench deck (build/scrfi_rx/benches/NAME.sp) gets the header that signoff would give it: the
kit's models of the corner, its temperature, the row's parameters and the netlist of the cell.
It runs in batch ngspice in a folder of its own, then its post script reads the waveform. The
figures of both come back as one dict.
"""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from cuasize import spice
from cuasize.devices import model_lines

class BenchError(Exception):
    """A bench run or its post script that gave no figures; the message names the folder."""


def header(corner: dict, params: dict, netlist: Path) -> str:
    lines = [f"* cuasize own run at {corner['name']}", *model_lines(corner), f".temp {corner['temp']}"]
    lines += [f".param {k}={v:g}" for k, v in params.items()]
    lines.append(f".include {Path(netlist).resolve()}")
    return "\n".join(lines) + "\n"


def run(bench: str, out_dir: Path, corner: dict, params: dict, folder: Path,
        netlist: Path | None = None) -> dict[str, float]:
    """Run out_dir/benches/BENCH.sp at corner with params (vdd, fcar, rate and the row's own) on
    netlist (default: the schematic out_dir/scrfi_rx.spice), then `cuasize.measure BENCH`."""
    out_dir, folder = Path(out_dir), Path(folder)
    deck = (out_dir / "benches" / f"{bench}.sp").read_text()
    netlist = netlist or out_dir / "scrfi_rx.spice"
    env = dict(os.environ, PYTHONPATH=str(Path(__file__).resolve().parent.parent))
    try:
        got = spice.figures(spice.batch(header(corner, params, netlist) + deck, folder, name="run.sp"), str(folder))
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
    args = p.parse_args(argv)
    limits = tomllib.loads(Path(args.limits).read_text())
    corner = next((c for c in limits["corner"] if c["name"] == args.corner), None)
    if corner is None:
        p.error(f"no corner {args.corner} in {args.limits}")
    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    for item in args.at:
        name, _, value = item.partition("=")
        params[name] = float(value)
    try:
        got = run(args.bench, Path(args.out), corner, params, Path(args.folder),
                  Path(args.netlist) if args.netlist else None)
    except BenchError as e:
        print(f"cuasize.benchrun: error: {e}", file=sys.stderr)
        return 2
    for name, value in got.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
