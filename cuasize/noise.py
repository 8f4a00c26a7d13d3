"""The detector's own noise from the noise bench, and the trnoise source that stands for it in
the decode. The kit's fully-on nfet_g5v0d10v5 gives a negative channel noise, so each such
generator is replaced by 4kT g_ds through the transfer that a sense resistor across the same drain
and source sees, and counted; a NaN fails. The source is white up to 1 / (2 NT), so its amplitude
is the flat input density that gives the same output noise through the small-signal gain.
"""

import argparse
import hashlib
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

RAW = "noise.raw"
GDS = "noise_gds.txt"
INFO = "build/scrfi_rx/benches/noise.json"
NOISE_JSON = "noise.json"
SENSE_OHM = 1e15
# the top-level node of each port of scrfi_rx, as the benches wire it
PORT_NODES = {"rx": "rx", "en": "en", "wake": "wake", "vdd": "vdd", "vss": "0"}
_MOS = re.compile(r"nfet|pfet", re.I)


class NoiseError(Exception):
    """A noise run or its files that give no figure; the message names the file."""


# -- the deck's sense resistors -------------------------------------------------------------------
def subckt_devices(text: str, cell: str = "scrfi_rx", where: str = "netlist") -> dict[str, list[str]]:
    """{instance (lower case): [nodes]} of every MOSFET inside .subckt cell of a netlist."""
    lines, inside, found = text.replace("\n+", " ").split("\n"), False, None
    devices = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, found = True, True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xXmM" and len(words) > 5 and _MOS.search(words[5]):
            devices[words[0].lower()] = [w.lower() for w in words[1:5]]
    if not found:
        raise NoiseError(f"{where}: no .subckt {cell}")
    if not devices:
        raise NoiseError(f"{where}: .subckt {cell} holds no MOSFET")
    return devices


def top_node(net: str) -> str:
    return PORT_NODES.get(net.lower(), f"x1.{net.lower()}")


def sense_pairs(devices: dict[str, list[str]]) -> list[tuple[str, str]]:
    """Every distinct drain-source pair of top-level nodes, sorted."""
    pairs = {tuple(sorted((top_node(n[0]), top_node(n[2])))) for n in devices.values() if n[0] != n[2]}
    return sorted(pairs)


# -- what the deck wrote ------------------------------------------------------------------------
def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    """Names and values (points x variables) of an ASCII rawfile of one real plot."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as e:
        raise NoiseError(f"{path}: cannot read ({e})") from None
    head = {}
    for line in lines[:12]:
        key, _, value = line.partition(":")
        head[key.strip()] = value.strip()
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
        values = lines.index("Values:", start)
        words = " ".join(lines[values + 1:]).split()
        if "complex" in head.get("Flags", "") or len(words) != points * (count + 1):
            raise ValueError(f"{len(words)} numbers for {points} points of {count} real variables")
        data = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except (KeyError, ValueError, IndexError) as e:
        raise NoiseError(f"{path}: not an ASCII rawfile of the noise spectra ({e})") from None
    if points < 2 or names[0] != "frequency":
        raise NoiseError(f"{path}: no frequency sweep")
    return names, data


def read_gds(path: Path) -> dict[str, float]:
    """g_ds of each MOSFET from `show m : gds`; ngspice cuts the names to a column's width."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise NoiseError(f"{path}: cannot read ({e})") from None
    gds, names = {}, None
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == ["device"]:
            names = words[1:]
        elif words[:1] == ["gds"]:
            if names is None or len(words) - 1 != len(names):
                raise NoiseError(f"{path}: a gds row without its device row: {line.strip()!r}")
            try:
                gds.update(zip(names, map(float, words[1:])))
            except ValueError:
                raise NoiseError(f"{path}: gds is not a number: {line.strip()!r}") from None
            names = None
    return gds


def device_gds(gds: dict[str, float], device: str, where: str) -> float:
    """The g_ds whose cut name begins the device's full name; one match, else NoiseError."""
    matches = [name for name in gds if device.startswith(name)]
    if len(matches) != 1:
        raise NoiseError(f"{where}: {len(matches)} g_ds entries for {device}")
    value = gds[matches[0]]
    if not (math.isfinite(value) and value > 0):
        raise NoiseError(f"{where}: g_ds of {device} is {value}")
    return value


def deck_netlist(folder: Path) -> str:
    """The text of the file that a deck of folder includes and that defines scrfi_rx."""
    for deck in sorted(Path(folder).glob("*.sp")):
        for line in deck.read_text().split("\n"):
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                path = Path(folder) / words[1].strip("'\"")
                if path.is_file() and re.search(r"^\s*\.subckt\s+scrfi_rx\b", path.read_text(), re.I | re.M):
                    return path.read_text()
    raise NoiseError(f"{folder}: no deck that includes a netlist of scrfi_rx")


# -- integration --------------------------------------------------------------------------------
def integrate(f: np.ndarray, s: np.ndarray) -> float:
    """The integral of a spectrum over f, each segment a power law where both ends are positive
    (as ngspice integrates), else a straight line."""
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 > 0 and s2 > 0:
            k = math.log(s2 / s1) / math.log(f2 / f1)
            total += s1 * f1 * math.log(f2 / f1) if abs(k + 1) < 1e-9 else (s2 * f2 - s1 * f1) / (k + 1)
        else:
            total += (s1 + s2) / 2 * (f2 - f1)
    return total


def analyse(folder: Path, info: dict, netlist: str | None = None) -> dict:
    """The figures of a noise run in folder: vn_det_uv, vn_in_uv, en_in_nv, noise_replaced, and
    the replaced generators and the largest contributions for the log."""
    folder = Path(folder)
    names, data = read_raw(folder / RAW)
    where = str(folder / RAW)
    index = {name: k for k, name in enumerate(names)}
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in index:
            raise NoiseError(f"{where}: no {name}")
    bad = [name for k, name in enumerate(names) if not np.all(np.isfinite(data[:, k]))]
    if bad:
        raise NoiseError(f"{where}: NaN or infinite noise in {', '.join(bad[:4])}")
    f = data[:, 0]
    out, inp = data[:, index["onoise_spectrum"]], data[:, index["inoise_spectrum"]]
    # ngspice refers the raw sum to the input, so where negative generators outweigh the rest both
    # spectra are negative and their ratio is still |G|^2
    with np.errstate(divide="ignore", invalid="ignore"):
        gain2 = out / inp
    if not np.all(np.isfinite(gain2) & (gain2 > 0)):
        raise NoiseError(f"{where}: no gain from the drive to the output at every frequency")

    pairs = {tuple(p): f"onoise_rsense{k}" for k, p in enumerate(info["sense"])}
    totals = {name: k for k, name in enumerate(names) if f"{name}.id" in index or f"{name}_thermal" in index}
    negative = [name for k, name in enumerate(names) if name.startswith("onoise") and name not in totals
                and name != "onoise_spectrum" and np.any(data[:, k] < 0)]
    corrected = out.copy()
    for name in pairs.values():
        if name not in index:
            raise NoiseError(f"{where}: no {name}")
        corrected -= data[:, index[name]]
    contribution = {name: integrate(f, data[:, k]) for name, k in totals.items()
                    if not name.startswith("onoise_rsense")}
    replaced = []
    if negative:
        devices = subckt_devices(netlist if netlist is not None else deck_netlist(folder), where=str(folder))
        gds = read_gds(folder / GDS)
    for name in negative:
        device, _, generator = name[len("onoise."):].rpartition(".")
        parts = device.split(".")
        if not name.startswith("onoise.m.") or generator != "id" or len(parts) < 3:
            raise NoiseError(f"{where}: negative noise from {name}, which is not a channel's thermal noise")
        nodes = devices.get(parts[2])
        if nodes is None:
            raise NoiseError(f"{where}: {device} is not a MOSFET of scrfi_rx's netlist")
        sense = pairs.get(tuple(sorted((top_node(nodes[0]), top_node(nodes[2])))))
        if sense is None:
            raise NoiseError(f"{where}: no sense resistor across {device} ({nodes[0]}, {nodes[2]})")
        g = device_gds(gds, device, str(folder / GDS))
        spectrum = data[:, index[sense]] * info["sense_ohm"] * g
        corrected += spectrum - data[:, index[name]]
        model, fixed = integrate(f, data[:, index[name]]), integrate(f, spectrum)
        contribution[f"onoise.{device}"] = contribution.get(f"onoise.{device}", model) - model + fixed
        replaced.append({"device": device, "model_v2": model, "replaced_v2": fixed, "gds_s": g})
    if np.any(corrected <= 0):
        raise NoiseError(f"{where}: the output spectrum is not positive after the replacements")

    s_eq = integrate(f, corrected) / integrate(f, gain2)
    nt = info["nt_s"]
    largest = sorted(((name[7:], value) for name, value in contribution.items()), key=lambda item: -abs(item[1]))[:8]
    return {"vn_det_uv": math.sqrt(integrate(f, corrected)) * 1e6, "en_in_nv": math.sqrt(s_eq) * 1e9,
            "vn_in_uv": math.sqrt(s_eq / (2 * nt)) * 1e6, "noise_replaced": len(replaced),
            "replaced": replaced, "largest": largest}


def report(figures: dict) -> list[str]:
    """The lines the bench prints: the figures as `name = number`, then the log's own lines."""
    lines = [f"{name} = {figures[name]:.6g}" for name in ("vn_det_uv", "vn_in_uv", "en_in_nv", "noise_replaced")]
    for item in figures["replaced"]:
        lines.append(f"replaced {item['device']}: model {item['model_v2']:.4g} V2, 4kT gds {item['replaced_v2']:.4g} "
                     f"V2 at gds {item['gds_s']:.4g} S")
    for device, value in figures["largest"]:
        lines.append(f"contribution {device}: {value:.4g} V2")
    return lines


# -- cuasize noise ------------------------------------------------------------------------------
def digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_corner(corner: dict, out_dir: Path, netlist: Path, runs: Path, info: dict) -> dict:
    from cuasize import benchrun, spice

    params = benchrun.corner_params(corner)
    deck = benchrun.header(corner, params, netlist) + (out_dir / "benches" / "noise.sp").read_text()
    folder = runs / corner["name"]
    try:
        spice.batch(deck, folder, name="run.sp")
    except spice.SpiceError as e:
        raise NoiseError(str(e)) from None
    figures = analyse(folder, info, Path(netlist).read_text())
    (folder / "post.log").write_text("\n".join(report(figures)) + "\n")
    return figures


def largest_input(figures: dict) -> str:
    """The corner of the largest input-referred noise."""
    from cuasize.equations import worst

    return worst({name: figure["vn_in_uv"] for name, figure in figures.items()})[0]


def size(limits_path: Path, out_dir: Path, netlist: Path, runs: Path, jobs: int = 2) -> Path:
    """Run the noise bench at every corner on netlist, then write out_dir/noise.json; a failed run
    writes no noise.json."""
    import tomllib

    out_dir, netlist, runs = Path(out_dir), Path(netlist), Path(runs)
    if not netlist.is_file():
        raise NoiseError(f"{netlist}: no extracted netlist (signoff extract signoff/scrfi_rx.toml)")
    for need in (out_dir / "sizing.json", out_dir / "benches" / "noise.sp", out_dir / "benches" / "noise.json"):
        if not need.is_file():
            raise NoiseError(f"{need}: missing; run cuasize netlist first")
    info = json.loads((out_dir / "benches" / "noise.json").read_text())
    corners = tomllib.loads(Path(limits_path).read_text())["corner"]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda c: run_corner(c, out_dir, netlist, runs, info), corners))
    figures = {c["name"]: {k: v for k, v in r.items() if k not in ("replaced", "largest")}
               for c, r in zip(corners, results)}
    worst = largest_input(figures)
    record = {"generated": "cuasize noise; do not edit", "netlist": str(netlist), "netlist_sha256": digest(netlist),
              "sizing_sha256": digest(out_dir / "sizing.json"), "nt_s": info["nt_s"],
              "f_lo_hz": info["f_lo_hz"], "f_hi_hz": info["f_hi_hz"], "worst_corner": worst,
              "na_v": figures[worst]["vn_in_uv"] * 1e-6, "corners": figures}
    path = out_dir / NOISE_JSON
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def source(out_dir: Path) -> dict | None:
    """The trnoise source of noise.json, or None where there is none of this sizing and of the
    netlist that it names as that netlist stands now."""
    out_dir = Path(out_dir)
    try:
        record = json.loads((out_dir / NOISE_JSON).read_text())
        if record["sizing_sha256"] != digest(out_dir / "sizing.json") \
                or record["netlist_sha256"] != digest(record["netlist"]):
            return None
        na, nt = float(record["na_v"]), float(record["nt_s"])
    except (OSError, ValueError, KeyError, TypeError):
        return None
    if not (math.isfinite(na) and na > 0 and nt > 0):
        return None
    return {"na": f"{na:.6g}", "nt": f"{nt:.6g}", "corner": record["worst_corner"]}


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m cuasize.noise",
                                description="Read a noise bench's run folder and print its figures.")
    p.add_argument("step", choices=["post"])
    p.add_argument("--folder", help="the run folder (default: $SIGNOFF_DIR)")
    p.add_argument("--info", default=INFO, help="the bench's band and sense resistors (default: %(default)s)")
    args = p.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise NoiseError("no --folder given and SIGNOFF_DIR is not set")
        try:
            info = json.loads(Path(args.info).read_text())
        except (OSError, ValueError) as e:
            raise NoiseError(f"{args.info}: cannot read ({e})") from None
        lines = report(analyse(Path(folder), info))
    except NoiseError as e:
        print(f"cuasize.noise: error: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
