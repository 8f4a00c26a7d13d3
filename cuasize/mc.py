"""The Monte Carlo summary of the comparator threshold, from the run folders of `signoff sim`.

`make mc` records the commit, date and signoff version, runs the threshold bench at every corner
without mismatch, and `mc-corners` picks the typical corner and the two corners whose threshold
leaves the least margin. It then runs 300 mismatch samples at each of them, and `mc-summary`
writes doc/mc.md and its histogram: mean, sigma, least, greatest and the yield at each corner.
"""

import csv
import json
import math
import re
import subprocess
import textwrap
from datetime import datetime, timezone
from pathlib import Path

BENCH = "threshold"
FIGURE = "thr_mv"
CORNERS_ROW = "threshold_corners"
_SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<index>\d+)$")
_LINE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")
MEASURE_ERROR = "cuasize.measure: error: "


class MonteCarloError(Exception):
    """A run folder or figure that cannot be read; the message names the file."""


# reading signoff's run folders

def read_corner_figures(folder) -> dict[str, float]:
    """{corner: thr_mv} of the threshold_corners rows in FOLDER/spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
    except FileNotFoundError:
        raise MonteCarloError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, csv.Error) as e:
        raise MonteCarloError(f"{path}: cannot be read ({e})") from None
    figures = {}
    for n, row in enumerate(rows, 2):
        if row.get("row") != CORNERS_ROW:
            continue
        corner, value = row.get("where"), row.get("value")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MonteCarloError(f"{path}: line {n}: {CORNERS_ROW} at {corner} has no number ({value!r})") from None
        if not corner or not math.isfinite(number):
            raise MonteCarloError(f"{path}: line {n}: {CORNERS_ROW} needs a corner and a finite figure")
        if corner in figures:
            raise MonteCarloError(f"{path}: line {n}: a second {CORNERS_ROW} figure at {corner}")
        figures[corner] = number
    if not figures:
        raise MonteCarloError(f"{path}: no {CORNERS_ROW} figure")
    return figures


def choose_corners(figures: dict[str, float], typical: str, count: int = 2, corners=()) -> list[str]:
    """The typical corner, then the count corners of greatest threshold (least margin under the
    limit), greatest first. Every corner named in corners must have its figure: a corner where the
    bench gave none is no corner to leave out."""
    if typical not in figures:
        raise MonteCarloError(f"no {CORNERS_ROW} figure at the typical corner {typical}")
    lacking = [c for c in corners if c not in figures]
    if lacking:
        raise MonteCarloError(f"no {CORNERS_ROW} figure at {', '.join(lacking)}")
    others = sorted((c for c in figures if c != typical), key=lambda c: (-figures[c], c))
    if len(others) < count:
        raise MonteCarloError(f"{count} corners besides {typical} are needed, the figures hold {len(others)}")
    return [typical] + others[:count]


def read_post_log(path) -> tuple[float | None, str]:
    """(thr_mv, "") of one run's post.log, or (None, reason) where the measurement printed an error:
    a sample whose receiver gives no threshold still counts, as a failure of the yield."""
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MonteCarloError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise MonteCarloError(f"{path}: cannot be read ({e})") from None
    errors = [line for line in lines if line.startswith(MEASURE_ERROR)]
    figures = []
    for line in lines:
        if line.startswith(MEASURE_ERROR):
            continue
        m = _LINE.match(line)
        if not m:
            raise MonteCarloError(f"{path}: a line that is neither a figure nor an error: {line!r}")
        if m["name"] == FIGURE:
            try:
                figures.append(float(m["value"]))
            except ValueError:
                raise MonteCarloError(f"{path}: {FIGURE} is not a number: {m['value']!r}") from None
    if errors and figures:
        raise MonteCarloError(f"{path}: both a figure and an error")
    if errors:
        # the message names the run's own waveform file first, which says nothing in a report
        reason = errors[0][len(MEASURE_ERROR):]
        return None, reason.split(f"{BENCH}.txt: ", 1)[-1]
    finite = [v for v in figures if math.isfinite(v)]
    if len(figures) != 1 or len(finite) != 1:
        raise MonteCarloError(f"{path}: {len(finite)} finite {FIGURE} lines of {len(figures)}, one is needed")
    return figures[0], ""


def read_samples(folder) -> dict[str, list[tuple[int, float | None, str]]]:
    """{corner: [(sample, thr_mv or None, reason)]} of every sample run under FOLDER/spec/threshold,
    in sample order. A corner's samples must be numbered 1 to N without a gap."""
    root = Path(folder) / "spec" / BENCH
    if not root.is_dir():
        raise MonteCarloError(f"{root}: no such folder")
    found: dict[str, dict[int, tuple[float | None, str]]] = {}
    for run in sorted(root.iterdir()):
        m = _SAMPLE.match(run.name)
        if not m or not run.is_dir():
            continue
        found.setdefault(m["corner"], {})[int(m["index"])] = read_post_log(run / "post.log")
    if not found:
        raise MonteCarloError(f"{root}: no sample runs")
    samples = {}
    for corner, runs in sorted(found.items()):
        missing = sorted(set(range(1, max(runs) + 1)) - set(runs))
        if missing:
            raise MonteCarloError(f"{root}: {corner} lacks sample {missing[0]} of {max(runs)}")
        samples[corner] = [(k, *runs[k]) for k in sorted(runs)]
    return samples


# statistics

def statistics(values: list[float | None], limit: float) -> dict:
    """n, measured, mean, sigma (sample standard deviation, n - 1), least, greatest, mean + 3 sigma
    and the yield: the share of samples at or under the limit, an unmeasured one counting as over."""
    measured = [v for v in values if v is not None]
    if len(measured) < 2:
        raise MonteCarloError(f"{len(measured)} measured samples of {len(values)}; two or more are needed")
    mean = sum(measured) / len(measured)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in measured) / (len(measured) - 1))
    return {"n": len(values), "measured": len(measured), "mean": mean, "sigma": sigma,
            "least": min(measured), "greatest": max(measured), "mean_3sigma": mean + 3 * sigma,
            "yield": sum(1 for v in measured if v <= limit) / len(values)}


# the report

def run_record(root) -> dict:
    """The commit, the date and signoff's version, taken before the runs."""
    def text(*cmd):
        try:
            r = subprocess.run(cmd, cwd=root, capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as e:
            raise MonteCarloError(f"{' '.join(cmd)}: {e}") from None
        if r.returncode != 0:
            raise MonteCarloError(f"{' '.join(cmd)} exit {r.returncode}: {r.stderr.strip()[-200:]}")
        return r.stdout.strip()

    commit = text("git", "rev-parse", "--short", "HEAD")
    if text("git", "status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    return {"commit": commit, "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "signoff": text("signoff", "--version")}


def read_record(path) -> dict:
    """{commit, date, signoff, note} of a run, as run_record writes them; the note may be empty."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise MonteCarloError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise MonteCarloError(f"{path}: cannot be read ({e})") from None
    if not isinstance(record, dict) or any(not isinstance(record.get(k), str) or not record[k]
                                           for k in ("commit", "date", "signoff")):
        raise MonteCarloError(f"{path}: needs the strings commit, date and signoff")
    if not isinstance(record.get("note", ""), str):
        raise MonteCarloError(f"{path}: note must be a string")
    return {"note": "", **record}


def histogram(samples: dict, limit: float, path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    measured = {corner: [v for _, v, _ in runs if v is not None] for corner, runs in samples.items()}
    low = min(min(v) for v in measured.values())
    high = max(max(v) for v in measured.values())
    bins = [low + (high - low) * k / 30 for k in range(31)]
    fig, ax = pyplot.subplots(figsize=(7, 3.6), dpi=110)
    for corner, values in measured.items():
        ax.hist(values, bins=bins, histtype="step", linewidth=1.4, label=f"{corner} ({len(values)})")
    ax.axvline(limit, color="black", linestyle="--", linewidth=1)
    ax.set_xlabel("threshold at the plate, mV")
    ax.set_ylabel("samples")
    ax.legend(frameon=False)
    fig.tight_layout()
    fig.savefig(path)
    pyplot.close(fig)


def report(corner_figures: dict, samples: dict, limit: float, record: dict, png_name: str) -> str:
    intro = (f"The threshold bench was run with device mismatch at the typical corner and at the two corners "
             f"whose threshold without mismatch lies highest, {len(next(iter(samples.values())))} fixed-seed "
             f"samples at each, on the extracted netlist. The yield counts the samples at or under the "
             f"{limit:g} mV limit, and a sample that gives no threshold counts as a failure. Sigma is the "
             f"sample standard deviation.")
    lines = [
        "<!-- Generated by cuasize mc-summary (make mc) from signoff sim's run folders; do not edit. -->",
        "",
        "# Monte Carlo of the comparator threshold",
        "",
        *textwrap.wrap(intro, 100),
        "",
        "| corner | no mismatch | samples | measured | mean | sigma | least | greatest | mean + 3 sigma | yield |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, runs in samples.items():
        st = statistics([v for _, v, _ in runs], limit)
        nominal = corner_figures.get(corner)
        lines.append(f"| {corner} | {'' if nominal is None else f'{nominal:.1f} mV'} | {st['n']} | {st['measured']} | "
                     f"{st['mean']:.1f} mV | {st['sigma']:.2f} mV | {st['least']:.1f} mV | {st['greatest']:.1f} mV | "
                     f"{st['mean_3sigma']:.1f} mV | {st['yield'] * 100:.1f} % |")
    failed = [(corner, k, reason) for corner, runs in samples.items() for k, v, reason in runs if v is None]
    if failed:
        lines += ["", "Samples without a threshold:", ""]
        lines += [f"- {corner}, sample {k}: {reason}" for corner, k, reason in failed]
    lines += ["", "The threshold without mismatch at every corner:", "", "| corner | threshold |", "|---|---|"]
    lines += [f"| {c} | {v:.1f} mV |" for c, v in sorted(corner_figures.items(), key=lambda kv: -kv[1])]
    lines += ["", f"![histogram of the samples]({png_name})", "",
              f"Run of commit {record['commit']}, started {record['date']}, {record['signoff']}.", ""]
    return "\n".join(lines)


def summarise(corners_folder, samples_folder, record_path, out, limit: float, typical: str) -> Path:
    """Write OUT (doc/mc.md) and its histogram beside it; returns the report's path. The corners
    are listed typical first, then by their threshold without mismatch, greatest first."""
    corner_figures = read_corner_figures(corners_folder)
    found = read_samples(samples_folder)
    order = sorted(found, key=lambda c: (c != typical, -corner_figures.get(c, math.inf), c))
    samples = {c: found[c] for c in order}
    record = read_record(record_path)
    out = Path(out)
    png = out.with_suffix(".png")
    text = report(corner_figures, samples, limit, record, png.name)
    out.parent.mkdir(parents=True, exist_ok=True)
    histogram(samples, limit, png)
    out.write_text(text)
    return out
