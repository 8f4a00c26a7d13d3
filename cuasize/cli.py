"""cuasize size | netlist | layout | characterise | noise | mc-record | mc-corners | mc-summary | views | datasheet."""

import argparse
import importlib
import json
import sys
from pathlib import Path

from cuasize.design import DesignError, load_design, load_limits
from cuasize.render import render_benches, render_netlist
from cuasize.sizing import SizingError, misses, prediction_table, read_sizing, size, write_sizing

OUT = "build/scrfi_rx"


def cmd_size(args):
    # everything is read and checked before the out folder is created
    design = load_design(args.design)
    limits = load_limits(args.limits)
    try:
        sizing = size(design, limits, sources=(args.design, args.limits))
    except SizingError as e:
        raise DesignError(str(e)) from None
    for name, d in sizing["devices"].items():
        seg = f" legs={d['legs']} leg={d['leg']}" if "legs" in d else ""
        print(f"{name:8} {d['kind']:4} w={d['w']} l={d['l']} m={d['m']}{seg}")
    print("\n".join(prediction_table(sizing)))
    missed = misses(sizing)
    if missed:
        lines = [f"{c['label']} {c['value']:.4g} {c['unit']} at {c['corner']}, bound "
                 f"{'<=' if c['sense'] == 'max' else '>'} {c['bound']:.4g} {c['unit']} ({c['serves']}): {c['hint']}"
                 for c in missed]
        raise DesignError(f"{len(missed)} binding prediction(s) miss, nothing written:\n  " + "\n  ".join(lines))
    print(f"wrote {write_sizing(sizing, args.out)}")


def cmd_netlist(args):
    print(f"wrote {render_netlist(args.out)}")
    for deck in render_benches(args.out):
        print(f"wrote {deck}")


def cmd_layout(args):
    sizing = read_sizing(args.out)
    # imported here so that size and netlist work without the layout package
    try:
        layout = importlib.import_module("cuasize.layout")
    except ModuleNotFoundError as e:
        if e.name not in ("cuasize.layout",):
            raise
        raise SystemExit("cuasize: error: the layout package cuasize.layout is not installed") from None
    write_tcl = getattr(layout, "write_tcl", None)
    if write_tcl is None:
        raise SystemExit("cuasize: error: cuasize.layout has no write_tcl yet")
    print(f"wrote {write_tcl(sizing, Path(args.out))}")


def cmd_characterise(args):
    # imported here: only this rarely run command needs ngspice and the kit
    from cuasize.devices import CharacteriseError, characterise

    try:
        print(f"wrote {characterise(args.limits, args.out, args.corner, args.jobs)}")
    except CharacteriseError as e:
        print(f"cuasize: error: {e}", file=sys.stderr)
        raise SystemExit(2) from None


def _threshold_limit(limits_path):
    """threshold_mc's limit in mV, and the corners of the specification, the typical one first."""
    limits = load_limits(limits_path)
    row = next((r for r in limits.get("spec", []) if r.get("name") == "threshold_mc"), None)
    if row is None or isinstance(row.get("max"), bool) or not isinstance(row.get("max"), (int, float)):
        raise DesignError(f"{limits_path}: no spec row threshold_mc with a numeric max")
    return float(row["max"]), [c["name"] for c in limits["corner"]]


def cmd_mc_corners(args):
    from cuasize import mc

    _, corners = _threshold_limit(args.limits)
    try:
        print(",".join(mc.choose_corners(mc.read_corner_figures(args.folder), corners[0], corners=corners)))
    except mc.MonteCarloError as e:
        raise DesignError(str(e)) from None


def cmd_mc_record(args):
    from cuasize import mc

    try:
        record = mc.run_record(".")
    except mc.MonteCarloError as e:
        raise DesignError(str(e)) from None
    path = Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {path}")


def cmd_mc_summary(args):
    from cuasize import mc

    limit, corners = _threshold_limit(args.limits)
    try:
        print(f"wrote {mc.summarise(args.corners, args.samples, args.record, args.out, limit, corners[0])}")
    except mc.MonteCarloError as e:
        raise DesignError(str(e)) from None


def cmd_noise(args):
    from cuasize.noise import NoiseError, size as size_noise

    try:
        print(f"wrote {size_noise(args.limits, args.out, args.netlist, args.runs, args.jobs)}")
    except NoiseError as e:
        raise DesignError(str(e)) from None


def cmd_views(args):
    from cuasize.views import write_views

    for path in write_views(args.out, args.limits):
        print(f"wrote {path}")


def cmd_datasheet(args):
    from cuasize import datasheet

    try:
        out = datasheet.write(args.run, args.record, args.out, build=args.build, config=args.config, mc=args.mc,
                              views_dir=args.views)
    except datasheet.DatasheetError as e:
        raise DesignError(str(e)) from None
    print(f"wrote {out}")


def parser():
    p = argparse.ArgumentParser(prog="cuasize", description=__doc__)
    sub = p.add_subparsers(dest="command", required=True)
    s = sub.add_parser(
        "size", help="size the receiver and write sizing.json",
        description="Size every device of scrfi_rx from the design inputs, the specification and the committed "
                    "device data, print each prediction at its worst corner beside the bound it is held to, "
                    "and write OUT/sizing.json. A binding prediction that misses is marked MISS, nothing is "
                    "written and the exit code is 2; so it is for a bad input file.")
    s.add_argument("--design", default="designs/scrfi_rx.toml", metavar="FILE",
                   help="design inputs and targets, with their reasons (default: %(default)s)")
    s.add_argument("--limits", default="signoff/scrfi_rx.limits.toml", metavar="FILE",
                   help="the specification: corners, fcar, rate and the rows the predictions serve "
                        "(default: %(default)s)")
    s.add_argument("--out", default=OUT, metavar="DIR", help="where sizing.json is written (default: %(default)s)")
    s.set_defaults(func=cmd_size)
    n = sub.add_parser("netlist", help="render the netlist from sizing.json",
                       description="Render OUT/scrfi_rx.spice and the benches OUT/benches/*.sp from OUT/sizing.json "
                                   "and the Jinja2 templates.")
    n.add_argument("--out", default=OUT, metavar="DIR", help="the folder of sizing.json (default: %(default)s)")
    n.set_defaults(func=cmd_netlist)
    lay = sub.add_parser("layout", help="write layout.tcl from sizing.json",
                         description="Write OUT/layout.tcl, the Magic script that draws scrfi_rx, from "
                                     "OUT/sizing.json.")
    lay.add_argument("--out", default=OUT, metavar="DIR", help="the folder of sizing.json (default: %(default)s)")
    lay.set_defaults(func=cmd_layout)
    ch = sub.add_parser("characterise", help="write cuasize/data/devices.json from ngspice DC sweeps (rarely run)",
                        description="Extract the device data of every corner of the limits file from ngspice "
                                    "runs of the kit's models, a run folder a corner under build/characterise.")
    ch.add_argument("--limits", default="signoff/scrfi_rx.limits.toml", metavar="FILE",
                    help="the corners to characterise (default: %(default)s)")
    ch.add_argument("--out", default="cuasize/data/devices.json", metavar="FILE",
                    help="the device data written (default: %(default)s)")
    ch.add_argument("--corner", action="extend", nargs="+", default=[], metavar="NAME", help="only these corners")
    ch.add_argument("--jobs", type=int, default=2, metavar="N", help="ngspice runs at a time")
    ch.set_defaults(func=cmd_characterise)
    mcc = sub.add_parser("mc-corners", help="print the corners of make mc from a run of the threshold bench",
                         description="Read the threshold_corners figures of a `signoff sim ... threshold --samples 0` "
                                     "run folder and print the typical corner and the two corners of greatest "
                                     "threshold, joined by commas.")
    mcc.add_argument("folder", help="the --out folder of that signoff sim")
    mcc.add_argument("--limits", default="signoff/scrfi_rx.limits.toml", metavar="FILE",
                     help="the specification; its first corner is the typical one (default: %(default)s)")
    mcc.set_defaults(func=cmd_mc_corners)
    mcr = sub.add_parser("mc-record", help="write the commit, date and signoff version before make mc's runs",
                         description="Write the commit (marked where the tracked files differ from it), the date "
                                     "and signoff's version as JSON, for mc-summary to name the runs by.")
    mcr.add_argument("--out", default="build/mc/record.json", metavar="FILE", help="(default: %(default)s)")
    mcr.set_defaults(func=cmd_mc_record)
    mcs = sub.add_parser("mc-summary", help="write doc/mc.md and its histogram from the runs of make mc",
                         description="Read the threshold of every mismatch sample of a signoff sim run folder and "
                                     "write mean, sigma, least, greatest and the yield against threshold_mc's limit "
                                     "at each corner, with a histogram beside the report.")
    mcs.add_argument("--corners", required=True, metavar="DIR", help="the run folder of the corners without mismatch")
    mcs.add_argument("--samples", required=True, metavar="DIR", help="the run folder of the samples")
    mcs.add_argument("--record", default="build/mc/record.json", metavar="FILE",
                     help="what mc-record wrote before the runs (default: %(default)s)")
    mcs.add_argument("--out", default="doc/mc.md", metavar="FILE", help="the report (default: %(default)s)")
    mcs.add_argument("--limits", default="signoff/scrfi_rx.limits.toml", metavar="FILE",
                     help="the specification, for threshold_mc's limit (default: %(default)s)")
    mcs.set_defaults(func=cmd_mc_summary)
    noi = sub.add_parser("noise", help="size the decode's trnoise source from .noise on the extracted netlist",
                         description="Run the rendered noise bench at every corner of the limits file on the "
                                     "extracted netlist, a run folder a corner, and write OUT/noise.json with "
                                     "the largest input-referred noise, which the decode deck's noise = 1 uses. "
                                     "A missing netlist or a failed run writes no noise.json.")
    noi.add_argument("--netlist", default="build/extracted/scrfi_rx.spice", metavar="FILE",
                     help="the extracted netlist (default: %(default)s)")
    noi.add_argument("--out", default=OUT, metavar="DIR", help="the folder of sizing.json (default: %(default)s)")
    noi.add_argument("--runs", default="build/noise", metavar="DIR", help="the run folders (default: %(default)s)")
    noi.add_argument("--limits", default="signoff/scrfi_rx.limits.toml", metavar="FILE",
                     help="the corners (default: %(default)s)")
    noi.add_argument("--jobs", type=int, default=2, metavar="N", help="ngspice runs at a time (default: %(default)s)")
    noi.set_defaults(func=cmd_noise)
    vie = sub.add_parser("views", help="write the xschem symbol and the Verilog model from the built netlist",
                         description="Write OUT/scrfi_rx.sym, an xschem symbol whose pins are the .subckt ports of "
                                     "OUT/scrfi_rx.spice in order, and OUT/scrfi_rx.v, a behavioural model whose "
                                     "latency and start-up time default to the sizing's predictions in "
                                     "OUT/sizing.json. The committed copies in views/ are held to them.")
    vie.add_argument("--out", default=OUT, metavar="DIR",
                     help="the folder of sizing.json and the netlist (default: %(default)s)")
    vie.add_argument("--limits", default="signoff/scrfi_rx.limits.toml", metavar="FILE",
                     help="the specification; its first corner is the typical one (default: %(default)s)")
    vie.set_defaults(func=cmd_views)
    dat = sub.add_parser("datasheet", help="write doc/scrfi_rx.md from a signoff run folder",
                         description="Write the datasheet and its pictures from a signoff run folder (spec/table.md, "
                                     "spec/values.csv, the decode runs, report.json), the build that the run judged, "
                                     "the views and the make mc summary. Every figure names the run of the record.")
    dat.add_argument("run", help="the signoff run folder, e.g. build/signoff/scrfi_rx")
    dat.add_argument("--record", required=True, metavar="FILE",
                     help="the run's commit, date and signoff version as JSON, as cuasize mc-record writes them, "
                          "with an optional note on the run")
    dat.add_argument("--out", default="doc/scrfi_rx.md", metavar="FILE", help="(default: %(default)s)")
    dat.add_argument("--build", default=OUT, metavar="DIR",
                     help="the build that the run judged: sizing.json, the netlist, the GDS (default: %(default)s)")
    dat.add_argument("--config", default="signoff/scrfi_rx.toml", metavar="FILE",
                     help="the signoff configuration, with its rows (default: %(default)s)")
    dat.add_argument("--mc", default="doc/mc.md", metavar="FILE", help="the make mc summary (default: %(default)s)")
    dat.add_argument("--views", default="views", metavar="DIR",
                     help="the committed symbol, model and LEF (default: %(default)s)")
    dat.set_defaults(func=cmd_datasheet)
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.func(args)
    except DesignError as e:
        print(f"cuasize: error: {e}", file=sys.stderr)
        return 2
    return 0
