"""The datasheet of scrfi_rx, written from a signoff run folder by `cuasize datasheet`.

It reads signoff's spec/table.md (every row with its limit and status) and spec/values.csv (each
figure at each corner), the decode runs' post.log and waveform, and report.json, then the build
that the run judged (its files must hash as the run recorded them), the committed views and the
make mc summary. It writes the datasheet with pictures of the symbol, the layout and a decode run
beside it. Every table and picture names the run of the record, and a row without a figure is
printed as not measured.
"""

import csv
import hashlib
import json
import math
import os
import re
import textwrap
import tomllib
from pathlib import Path

from cuasize import spice, views

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
DECODE_FIGURES = ("latency_ns", "rise_ns", "fall_ns")
LYP = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WAVE_CORNER_ROW = "decode_200mv"


class DatasheetError(Exception):
    """An input that is missing, unreadable or does not belong to the run; the message names the file."""


# reading the inputs

def _text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise DatasheetError(f"{path}: cannot be read ({e})") from None


def _toml(path):
    try:
        return tomllib.loads(_text(path))
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"{path}: not valid TOML ({e})") from None


def read_config(path):
    """(corners, rows) of a signoff configuration and the file that it includes: the corners as
    dicts in the specification's order, the typical one first, and every [[spec]] row, the
    included file's first."""
    config = _toml(path)
    included = _toml(config["include"]) if "include" in config else {}
    corners = included.get("corner", []) + config.get("corner", [])
    rows = included.get("spec", []) + config.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no [[spec]] rows, with its include")
    seen = {}
    for row in rows:
        if not isinstance(row.get("name"), str) or not isinstance(row.get("about"), str):
            raise DatasheetError(f"{path}: a [[spec]] row without a name and an about")
        # signoff's table names a row by its about alone
        if row["about"] in seen:
            raise DatasheetError(f"{path}: {seen[row['about']]} and {row['name']} have the same about, which "
                                 f"signoff's table cannot tell apart")
        seen[row["about"]] = row["name"]
    return corners, rows


def read_table(path, rows):
    """{row name: {Limit, Worst, Unit, Where, Least, Greatest, Status}} of signoff's spec/table.md.
    Each line is matched to a row of the configuration by its text, and every row must be there."""
    lines = [line for line in _text(path).splitlines() if line.strip()]
    by_about = {row["about"]: row["name"] for row in rows}

    def cells(line, n):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: line {n} is not a table line: {line[:80]!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if not lines:
        raise DatasheetError(f"{path}: empty file")
    if cells(lines[0], 1) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    if len(lines) < 2 or set(lines[1].replace("|", "").strip()) != {"-"}:
        raise DatasheetError(f"{path}: line 2 is not the header's rule")
    table = {}
    for n, line in enumerate(lines[2:], 3):
        found = cells(line, n)
        if len(found) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: line {n} has {len(found)} cells where the header has {len(TABLE_HEADER)}")
        name = by_about.get(found[0])
        if name is None:
            raise DatasheetError(f"{path}: line {n} is a row that the configuration does not have: {found[0][:80]!r}")
        if name in table:
            raise DatasheetError(f"{path}: line {n}: {name} a second time")
        if not found[7]:
            raise DatasheetError(f"{path}: line {n}: {name} has no status")
        table[name] = dict(zip(TABLE_HEADER[1:], found[1:]))
    lacking = [row["name"] for row in rows if row["name"] not in table]
    if lacking:
        raise DatasheetError(f"{path}: no line for {', '.join(lacking)}")
    return table


def read_values(path):
    """[{row, where, value, unit, netlist}] of signoff's spec/values.csv, value a finite float."""
    text = _text(path)
    try:
        records = list(csv.reader(text.splitlines()))
    except csv.Error as e:
        raise DatasheetError(f"{path}: cannot be read ({e})") from None
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for n, record in enumerate(records[1:], 2):
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {n} has {len(record)} fields where the header has {len(VALUES_HEADER)}")
        entry = dict(zip(VALUES_HEADER, record))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}: line {n}: {entry['value']!r} is not a number") from None
        if not math.isfinite(entry["value"]) or not entry["row"]:
            raise DatasheetError(f"{path}: line {n}: a row name and a finite value are needed")
        values.append(entry)
    return values


def by_corner(values, corners, path="values.csv"):
    """{row: {corner: (value, netlist)}} of the figures taken at a corner without a sample; a row's
    figures under samples or for the whole cell are left out."""
    names = {c["name"] for c in corners}
    table = {}
    for entry in values:
        words = entry["where"].split()
        if not words or words[0] not in names or "sample" in words:
            continue
        found = table.setdefault(entry["row"], {})
        if words[0] in found:
            raise DatasheetError(f"{path}: {entry['row']} has a second figure at {words[0]}")
        found[words[0]] = (entry["value"], entry["netlist"])
    return table


def worst(figures, row):
    """The corners of figures {corner: value} at the row's worst: the greatest under a max, the
    least under a min, none for a row without a limit."""
    if not figures or ("max" in row) == ("min" in row):
        return []
    extreme = max(figures.values()) if "max" in row else min(figures.values())
    return [corner for corner, value in figures.items() if value == extreme]


def point(corner, at, sample=None):
    """The folder that signoff gives a run at corner under the row's conditions at, and its sample."""
    words = [corner, *(f"{key}={at[key]}" for key in sorted(at))]
    if sample is not None:
        words.append(f"sample {sample}")
    return re.sub(r"[^\w.+-]", "_", " ".join(words))


def read_post_log(path, names):
    """{name: value} of the named figures in a run's post.log."""
    try:
        found = spice.figures(_text(path), str(path), names)
    except spice.SpiceError as e:
        raise DatasheetError(str(e)) from None
    lacking = [name for name in names if name.lower() not in found]
    if lacking:
        raise DatasheetError(f"{path}: no {', '.join(lacking)}")
    return {name: found[name.lower()] for name in names}


def decode_timing(run, corners, row):
    """{corner: {latency_ns, rise_ns, fall_ns}} of the decode runs of a row at every corner."""
    return {c["name"]: read_post_log(Path(run) / "spec/decode" / point(c["name"], row["at"]) / "post.log",
                                     DECODE_FIGURES) for c in corners}


def read_record(path):
    """{commit, date, signoff, note} of the run, read as make mc reads its record."""
    from cuasize.mc import MonteCarloError, read_record as read_run_record
    try:
        return read_run_record(path)
    except MonteCarloError as e:
        raise DatasheetError(str(e)) from None


def read_report(run, record, build):
    """report.json of the run. Its signoff version must be the record's, and every file of the build
    that it hashed must be unchanged in build."""
    path = Path(run) / "report.json"
    try:
        report = json.loads(_text(path))
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{path}: cannot be read ({e})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) \
            or not isinstance(report.get("inputs"), dict) or not isinstance(report.get("version"), str):
        raise DatasheetError(f"{path}: not a signoff report (no version, checks or inputs)")
    if record["signoff"].split()[-1] != report["version"]:
        raise DatasheetError(f"{path}: made by signoff {report['version']}, where the record names {record['signoff']}")
    prefix = "build/scrfi_rx/"
    hashed = {name: digest for name, digest in report["inputs"].items() if name.startswith(prefix)}
    if not hashed:
        raise DatasheetError(f"{path}: hashes no file of the build, so the build cannot be tied to the run")
    for name, digest in hashed.items():
        file = Path(build) / name[len(prefix):]
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{file}: not the file that the run judged ({name}): give the run's own build")
    return report


def read_mc(path):
    """(table lines, run line) of the make mc summary."""
    lines = _text(path).splitlines()
    start = next((k for k, line in enumerate(lines) if line.startswith("| corner |")), None)
    run = [line for line in lines if line.startswith("Run of commit ")]
    if start is None or len(run) != 1:
        raise DatasheetError(f"{path}: no table of the samples, or not exactly one line naming its run")
    table = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        table.append(line)
    if len(table) < 3:
        raise DatasheetError(f"{path}: the table of the samples has no line")
    return table, run[0]


def lef_size(path):
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", _text(path), re.MULTILINE)
    if not m:
        raise DatasheetError(f"{path}: no SIZE line")
    return float(m[1]), float(m[2])


def check_model(parameters, timing, startup):
    """Lines on the model's defaults against the measured figures. The latency must lie within the
    measured latencies at 200 mV; the start-up time must be no shorter than the longest measured
    start-up, where one was measured."""
    latencies = [t["latency_ns"] for t in timing.values()]
    least, greatest = min(latencies), max(latencies)
    latency = parameters["LATENCY_NS"]
    if not least <= latency <= greatest:
        raise DatasheetError(f"the model's LATENCY_NS = {latency:g} ns lies outside the measured latency at 200 mV, "
                             f"{least:.2f} to {greatest:.2f} ns")
    lines = [f"LATENCY_NS lies within the latency that the decode bench measured at 200 mV, {least:.2f} to "
             f"{greatest:.2f} ns over the corners."]
    if startup:
        longest = max(startup.values())
        if parameters["T_START_NS"] < longest:
            raise DatasheetError(f"the model's T_START_NS = {parameters['T_START_NS']:g} ns is shorter than the "
                                 f"measured start-up of {longest:.1f} ns")
        lines.append(f"T_START_NS is no shorter than the longest start-up that the start-up bench measured, "
                     f"{longest:.1f} ns.")
    else:
        lines.append("The start-up row is not measured in this run, so T_START_NS rests on the sizing's "
                     "prediction alone and is not checked.")
    return lines


# pictures

def symbol_picture(symbol, cell, path):
    """The symbol drawn from its file's lines, pins and texts."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    text = _text(symbol)
    fig, ax = pyplot.subplots(figsize=(3.2, 2.6), dpi=100)
    for m in re.finditer(r"^L 4 (\S+) (\S+) (\S+) (\S+)", text, re.MULTILINE):
        x1, y1, x2, y2 = map(float, m.groups())
        ax.plot([x1, x2], [-y1, -y2], color="black", linewidth=1.2)
    for name, _, x, y in views.symbol_pins(symbol):
        ax.plot([x], [-y], marker="s", markersize=4, color="firebrick")
    for m in re.finditer(r"^T \{([^}]*)\} (\S+) (\S+) 0 (\d) (\S+)", text, re.MULTILINE):
        label = {"@symname": cell, "@name": "x1"}.get(m[1], m[1])
        x, y, flip, size = float(m[2]), float(m[3]), m[4], float(m[5])
        ax.text(x, -y, label, ha="right" if flip == "1" else "left", va="top", fontsize=36 * size,
                family="monospace")
    ax.set_aspect("equal")
    ax.axis("off")
    ax.margins(0.08)
    fig.tight_layout()
    fig.savefig(path)
    pyplot.close(fig)


def layout_picture(gds, path):
    """The GDS in KLayout with the kit's layer colours, every level of the hierarchy shown."""
    from klayout import lay

    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), 0)
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LYP
    if not lyp.is_file():
        raise DatasheetError(f"{lyp}: no such file (the kit's layer properties)")
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 1000, 200)


def read_decode(run, build, row, corner):
    """(time, rx, wake, bits, t0) of one decode run and the bits that the bench sent."""
    from cuasize import measure

    wave = Path(run) / "spec/decode" / point(corner["name"], row["at"]) / "decode.txt"
    try:
        return (*measure.read_wave(wave), *measure.read_info(Path(build) / "benches/decode.json"))
    except measure.MeasureError as e:
        raise DatasheetError(str(e)) from None


def decode_picture(decode, corner, timing, path):
    """RX and WAKE of one decode run, with the bits sent drawn after the measured latency."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time, rx, wake, bits, t0 = decode
    ui = 1 / corner["params"]["rate"]
    latency = timing["latency_ns"] * 1e-9
    vdd = corner["vdd"]
    steps_t = [t0 + latency + k * ui for k in range(len(bits) + 1)]
    steps_v = [vdd * int(b) for b in bits] + [0]
    us = [t * 1e6 for t in time]

    fig, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 3.8), dpi=100, sharex=True)
    top.plot(us, rx, color="tab:blue", linewidth=0.4)
    top.set_ylabel("RX, V")
    bottom.plot(us, wake, color="tab:red", linewidth=1.0, label="WAKE")
    bottom.step([t * 1e6 for t in steps_t], steps_v, where="post", color="black", linewidth=0.8,
                linestyle="--", label="bits sent, after the latency")
    bottom.set_ylabel("WAKE, V")
    bottom.set_xlabel("time, us")
    bottom.legend(frameon=False, loc="lower left", bbox_to_anchor=(0, 1), ncol=2, fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    pyplot.close(fig)


# the document

def _number(value):
    return f"{value:.5g}"


def _limit(row):
    if "max" in row:
        return f"≤ {_number(row['max'])} {row['unit']}"
    if "min" in row:
        return f"≥ {_number(row['min'])} {row['unit']}"
    return "measured"


def corner_table(rows, corners, figures, run_line):
    """Markdown lines: a row a line, a corner a column, the worst corner in bold where the corners
    differ; a corner without a figure is left blank, and a row without any is not measured."""
    names = [c["name"] for c in corners]
    lines = ["| row | limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for row in rows:
        found = figures.get(row["name"], {})
        if not found and (row.get("samples") or row["figure"].startswith("scrfi_rx.")):
            continue
        values = {c: v for c, (v, _) in found.items()}
        marked = worst(values, row) if len(set(values.values())) > 1 else []
        cells = []
        for name in names:
            if name not in found:
                cells.append("")
                continue
            value, netlist = found[name]
            cell = _number(value) + ("" if netlist == "layout" else f" ({netlist})")
            cells.append(f"**{cell}**" if name in marked else cell)
        if not found:
            cells = ["not measured"] + [""] * (len(names) - 1)
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | {_limit(row)} | " + " | ".join(cells) + " |")
    return lines + ["", run_line]


def document(ctx):
    c, record, sizing = ctx["corners"], ctx["record"], ctx["sizing"]
    cond, devices = sizing["conditions"], sizing["devices"]
    kinds = {kind: sum(1 for d in devices.values() if d["kind"] == kind) for kind in ("nfet", "pfet", "res", "cap")}
    width, height = ctx["size"]
    typical = c[0]
    run_line = f"Signoff run of commit {record['commit']}, started {record['date']}, {record['signoff']}."
    note = f" {record['note']}" if record["note"] else ""
    design = (
        f"scrfi_rx is the always-on receiver of a face-to-face capacitive wake link. The transmitter keys a "
        f"{cond['fcar'] / 1e6:g} MHz carrier on and off at {cond['rate'] / 1e6:g} Mb/s into a coupling capacitor "
        f"of {sizing['inputs']['c_c_fF']:g} fF. The receive plate RX is biased through a resistor, a complementary "
        f"peak detector follows its positive and negative peaks, and a comparator raises WAKE when the detector's "
        f"outputs move past those of a replica at rest by a designed offset, a {cond['v_thr'] * 1e3:g} mV resistor "
        f"drop on each half. With EN low every current path is cut and WAKE is held low. The block holds "
        f"{sum(kinds.values())} devices ({kinds['nfet']} nMOS, {kinds['pfet']} pMOS, {kinds['res']} resistors and "
        f"{kinds['cap']} MIM capacitors), every one a SKY130 3.3 V thick-oxide device, in {width:g} by "
        f"{height:g} um.")
    verdict = (f"The run's verdict was {ctx['report'].get('verdict', 'not given')}.{note} Every figure below is "
               f"from that run, measured on the extracted layout, unless its own line names another run or its "
               f"cell names the schematic.")
    lines = [
        f"<!-- Generated by cuasize datasheet from signoff's run folder, the build it judged, views/ and "
        f"doc/mc.md; do not edit. -->",
        "",
        "# scrfi_rx: SCRFI wake receiver",
        "",
        *textwrap.wrap(design, 100),
        "",
        *textwrap.wrap(f"{run_line} {verdict}", 100),
        "",
        "## Pins",
        "",
        f"![the xschem symbol, views/scrfi_rx.sym]({ctx['pictures']['symbol']})",
        "",
        "| pin | direction | function |",
        "|---|---|---|",
        *(f"| {p} | {views.DIRECTIONS[p]} | {views.MEANINGS[p]} |" for p in ctx["ports"]),
        "",
        *textwrap.wrap("The symbol writes no subcircuit of its own: the schematic that places it must include "
                       "the receiver's netlist, so that the netlist's .subckt is the only one.", 100),
        "",
        "## Conditions",
        "",
        "| condition | value |",
        "|---|---|",
        f"| supply VDD | {typical['vdd']:g} V |",
        f"| carrier | {cond['fcar'] / 1e6:g} MHz sine, on-off keyed, with its mean at the transmit plate the "
        f"same between bursts as within them |",
        f"| bit rate | {cond['rate'] / 1e6:g} Mb/s |",
        f"| carrier peak at RX | {cond['vpk'] * 1e3:g} to {cond['vpk_max'] * 1e3:g} mV |",
        f"| coupling capacitor C_C, plate parasitic C_P | {sizing['inputs']['c_c_fF']:g} fF, "
        f"{sizing['inputs']['c_p_fF']:g} fF |",
        f"| pattern | the first {sizing['inputs']['bits']} bits of {sizing['inputs']['pattern'].upper()} |",
        "",
        *textwrap.wrap(f"A transmitter that rests at a rail between bursts steps the plate's mean at each burst, "
                       f"which delays WAKE's fall, and at ss_m40 such a carrier breaks the DCD limit "
                       f"over the upper part of the {cond['vpk'] * 1e3:g} to {cond['vpk_max'] * 1e3:g} mV "
                       f"range.", 100),
        "",
        "| corner | process | temperature | resistors and capacitors |",
        "|---|---|---|---|",
        *(f"| {k['name']} | {k['process']} | {k['temp']:g} °C | {k.get('res', 'typical')} |" for k in c),
        "",
        "## Results",
        "",
        *textwrap.wrap("The table gives every row of the specification with its limit, the worst figure over "
                       "the corners and signoff's status. A row without a figure is not measured.", 100),
        "",
        "| row | limit | worst | where | status |",
        "|---|---|---|---|---|",
    ]
    for row in ctx["rows"]:
        entry = ctx["table"][row["name"]]
        worst_text = f"{entry['Worst']} {entry['Unit']}" if entry["Worst"] else ""
        lines.append(f"| {row['name']} | {_limit(row)} | {worst_text} | {entry['Where']} | {entry['Status']} |")
    lines += ["", run_line, "", "### By corner", "",
              *textwrap.wrap("Each row's figure at each corner follows, the worst in bold where the corners "
                             "differ. Rows over mismatch samples appear only in the table above.", 100),
              "", *corner_table(ctx["rows"], c, ctx["figures"], run_line), ""]

    lines += ["### Latency", "",
              *textwrap.wrap("The latency is the mean of WAKE's rise and fall delays after the bit edges of "
                             "the decode runs, each itself a mean over the pattern.", 100),
              "", "| corner | " + " | ".join(f"{what} at {vpk * 1e3:g} mV" for vpk in ctx["timing"]
                                            for what in ("latency", "rise", "fall")) + " |",
              "|---|" + "---|" * (3 * len(ctx["timing"]))]
    for k in c:
        cells = [f"{t[k['name']][f]:.2f} ns" for t in ctx["timing"].values() for f in DECODE_FIGURES]
        lines.append(f"| {k['name']} | " + " | ".join(cells) + " |")
    lines += ["", run_line, ""]

    mc_table, mc_run = ctx["mc"]
    lines += ["### Threshold under mismatch", "",
              *textwrap.wrap("The threshold is the carrier peak at which WAKE first rises, here over the "
                             "fixed-seed mismatch samples of make mc (doc/mc.md).", 100), "", *mc_table, "", f"{mc_run}", ""]

    wave_corner = ctx["wave_corner"]
    lines += ["## Decode", "",
              f"![RX and WAKE of the decode run at {wave_corner} and 200 mV]({ctx['pictures']['decode']})", "",
              *textwrap.wrap(f"The picture shows the decode run at {wave_corner} with {cond['vpk'] * 1e3:g} mV at "
                             f"the plate, the carrier at RX above and WAKE below, against the bits sent drawn after "
                             f"the measured latency of "
                             f"{ctx['timing'][cond['vpk']][wave_corner]['latency_ns']:.2f} ns. {run_line}", 100), ""]

    lines += ["## Layout", "",
              f"![the layout of scrfi_rx]({ctx['pictures']['layout']})", "",
              *textwrap.wrap(f"The cell is {width:g} by {height:g} um (views/scrfi_rx.lef). The picture shows "
                             f"the layout that the run judged, rendered by KLayout with the kit's layer colours. "
                             f"{run_line}", 100),
              ""]

    params = ctx["parameters"]
    lines += ["## Behavioural model", "",
              *textwrap.wrap("views/scrfi_rx.v models the receiver for logic simulation. RX is the carrier as a "
                             "toggling wire: WAKE rises LATENCY_NS after the first RX edge of a burst and falls "
                             "LATENCY_NS after its last, a burst ending where RX holds still for GAP_NS. WAKE is "
                             "low while EN is low, and x for T_START_NS after EN rises and while EN or the "
                             "supply is unknown.", 100), "",
              "| parameter | default | from |", "|---|---|---|",
              f"| LATENCY_NS | {params['LATENCY_NS']:g} ns | the sizing's mean of WAKE's rise and fall delays at "
              f"200 mV, {typical['name']} |",
              f"| T_START_NS | {params['T_START_NS']:g} ns | the sizing's longest start-up over the corners |",
              f"| GAP_NS | {params['GAP_NS']:g} ns | two carrier periods |", "",
              *textwrap.wrap(" ".join(ctx["model_lines"]) + " The views are built before any sign-off run, so "
                             "the defaults are predictions, and they are checked here against the run.", 100), ""]

    lines += ["## Sign-off checks", "", "| check | status | items passed |", "|---|---|---|"]
    for name, check in ctx["report"]["checks"].items():
        items = check.get("items") or []
        passed = sum(1 for item in items if item.get("status") == "pass")
        lines.append(f"| {name} | {check.get('status', '')} | {passed} of {len(items)} |")
    lines += ["", run_line, ""]
    return "\n".join(lines)


def write(run, record_path, out, build="build/scrfi_rx", config="signoff/scrfi_rx.toml", mc="doc/mc.md",
          views_dir="views"):
    """Write the datasheet at out and its pictures beside it; returns out's path. Every input is read
    and checked before anything is written."""
    run, build, views_dir, out = Path(run), Path(build), Path(views_dir), Path(out)
    corners, rows = read_config(config)
    record = read_record(record_path)
    report = read_report(run, record, build)
    table = read_table(run / "spec/table.md", rows)
    figures = by_corner(read_values(run / "spec/values.csv"), corners, run / "spec/values.csv")
    by_name = {row["name"]: row for row in rows}

    decode_rows = [row for row in rows if row["figure"] == "decode.errors" and not row.get("stretch")
                   and not row.get("samples") and "corners" not in row and "vpk" in row.get("at", {})]
    if not decode_rows:
        raise DatasheetError(f"{config}: no decode row at every corner")
    timing = {row["at"]["vpk"]: decode_timing(run, corners, row) for row in decode_rows}
    try:
        sizing = json.loads(_text(build / "sizing.json"))
        vpk = sizing["conditions"]["vpk"]
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise DatasheetError(f"{build / 'sizing.json'}: cannot be read ({e})") from None
    if vpk not in timing:
        raise DatasheetError(f"{config}: no decode row at {vpk * 1e3:g} mV")
    parameters = views.model_parameters(views_dir / views.MODEL)
    startup = {corner: value for corner, (value, _) in figures.get("startup", {}).items()}
    model_lines = check_model(parameters, timing[vpk], startup)
    cell = sizing.get("cell", "scrfi_rx")
    ports = views.subckt_ports(build / f"{cell}.spice", cell)
    if [name for name, _, _, _ in views.symbol_pins(views_dir / views.SYMBOL)] != ports:
        raise DatasheetError(f"{views_dir / views.SYMBOL}: its pins are not the .subckt ports {' '.join(ports)}")
    mc_summary = read_mc(mc)
    size = lef_size(views_dir / f"{cell}.lef")
    gds = build / f"{cell}.gds"
    if not gds.is_file():
        raise DatasheetError(f"{gds}: no such file")
    wave_corner = corners[0]
    decode = read_decode(run, build, by_name[WAVE_CORNER_ROW], wave_corner)

    out.parent.mkdir(parents=True, exist_ok=True)
    stem = out.with_suffix("")
    pictures = {what: Path(f"{stem}_{what}.png") for what in ("symbol", "layout", "decode")}
    symbol_picture(views_dir / views.SYMBOL, cell, pictures["symbol"])
    layout_picture(gds, pictures["layout"])
    decode_picture(decode, wave_corner, timing[vpk][wave_corner["name"]], pictures["decode"])
    ctx = {"corners": corners, "rows": rows, "record": record, "report": report, "table": table,
           "figures": figures, "timing": timing, "sizing": sizing, "parameters": parameters,
           "model_lines": model_lines, "ports": ports, "mc": mc_summary, "size": size,
           "wave_corner": wave_corner["name"], "pictures": {k: p.name for k, p in pictures.items()}}
    out.write_text(document(ctx))
    return out
