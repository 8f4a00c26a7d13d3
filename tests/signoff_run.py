"""Figures of the last `signoff run`, for the tests that compare a prediction with signoff's own
extracted runs instead of repeating them.

report.json must come from a run whose spec check ran on the files that are built now, and every
row that a test leans on must have been measured on the layout. report.json keeps one figure a row,
so the figures of a single run (a corner, its conditions and its sample) are read from the output
that signoff keeps in that run's folder: the post script's post.log and the deck's run.log.
"""

import hashlib
import json
from pathlib import Path

from cuasize import datasheet, spice

FOLDER = Path("build/signoff/scrfi_rx")


class ReportError(Exception):
    """A report or a run folder that is missing, unreadable, stale or lacks a figure."""


def load(folder, root):
    """report.json of folder as a dict. It must judge the spec check, and every built file that it
    hashed must be unchanged under root."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file: run `signoff run signoff/scrfi_rx.toml` first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise ReportError(f"{path}: cannot be read ({e})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) \
            or not isinstance(report.get("inputs"), dict):
        raise ReportError(f"{path}: not a signoff report (no checks or inputs)")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ReportError(f"{path}: the spec check was not run")

    built = {name: digest for name, digest in report["inputs"].items() if name.startswith("build/")}
    if not built:
        raise ReportError(f"{path}: hashes no built file, so it cannot be tied to this build")
    for name, digest in built.items():
        file = Path(root) / name
        if not file.is_file():
            raise ReportError(f"{path}: {name} is gone since the run")
        if hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise ReportError(f"{path}: {name} has changed since the run: run signoff again")
    return report


def row(report, name):
    """The spec check's item of row name, which must hold a value measured on the layout."""
    items = {item.get("name"): item for item in report["checks"]["spec"]["items"] if isinstance(item, dict)}
    # a stretch row gates nothing, so the spec check lists no item for it: only its figure
    stretch = report.get("figures", {}).get(f"spec.{name}")
    if name not in items and isinstance(stretch, (int, float)) and not isinstance(stretch, bool):
        return {"name": name, "status": "stretch", "figure": stretch}
    if name not in items:
        schematic = f" (only {name}/schematic: no layout)" if f"{name}/schematic" in items else ""
        raise ReportError(f"report.json: the spec check has no item {name}{schematic}")
    if items[name].get("status") == "error":
        raise ReportError(f"report.json: {name} gave no value: {items[name].get('text', '')}")
    return items[name]


def figure(report, name):
    """The report's figure of row name (its worst value, or its statistic)."""
    row(report, name)
    value = report.get("figures", {}).get(f"spec.{name}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"report.json: no figure spec.{name}")
    return float(value)


def point(corner, sample=None, **conditions):
    """The folder name that signoff gives a run: the corner, the row's conditions by name, the sample."""
    return datasheet.point(corner, conditions, sample)


def run_figures(folder, bench, where, names):
    """{name: value} of the figures names, printed by the run of bench at where (a point())."""
    run = Path(folder) / "spec" / bench / where
    if not run.is_dir():
        raise ReportError(f"{run}: no such run folder")
    text = ""
    for log in ("run.log", "post.log"):
        try:
            text += (run / log).read_text() + "\n"
        except FileNotFoundError:
            raise ReportError(f"{run / log}: no such file") from None
        except (OSError, UnicodeDecodeError) as e:
            raise ReportError(f"{run / log}: cannot be read ({e})") from None
    try:
        found = spice.figures(text, str(run), names)
    except spice.SpiceError as e:
        raise ReportError(str(e)) from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ReportError(f"{run}: no figure {', '.join(missing)} in run.log or post.log")
    return {name: found[name.lower()] for name in names}
