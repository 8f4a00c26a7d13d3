"""Design inputs (designs/*.toml) and the specification's limits (signoff/*.limits.toml).

Every check runs before anything is written, so a bad input leaves no half-built folder. Messages
name the file and the key, e.g. `designs/scrfi_rx.toml: targets.c_h_fF must be positive, got -1`.
"""

import tomllib
from pathlib import Path

# inputs.KEY -> type; every number among them must be positive
INPUTS = {"c_c_fF": float, "c_p_fF": float, "pattern": str, "bits": int, "i_ref_uA": float}
# targets.KEY -> type; all positive (what each means: designs/scrfi_rx.toml)
TARGETS = {"thr_share": float, "dcd_share": float, "c_h_fF": float, "c_det_wire_fF": float, "v_clamp_mv": float, "c_clamp_fF": float, "f_hp_margin": float,
           "t_comp_ns": float, "c_z_fF": float, "c_rx_wire_fF": float, "c_load_fF": float, "mirror_ic": float,
           "l_mirror_um": float, "follower_ic": float, "l_follower_um": float, "sigma_vt_mv": float,
           "pair_ic": float, "vb_ratio": float, "delay_margin": float, "i_delay_uA": float}
SHARES = ("thr_share", "dcd_share")
# benches.KEY -> type: settings of the benches that follow the design (positive)
BENCHES = {"tmax_ns": float}
# the bit patterns the benches can send, with the most bits each gives before it repeats
PATTERNS = {"prbs7": 127}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# params.KEY of every corner: each a positive number, in Hz and bit/s
CORNER_PARAMS = ("fcar", "rate")


class DesignError(Exception):
    """A design or limits file that cannot be used; the message names the file and the key."""


def _read_toml(path):
    path = Path(path)
    try:
        with path.open("rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise DesignError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as e:
        raise DesignError(f"{path}: not valid TOML: {e}") from None
    except OSError as e:
        raise DesignError(f"{path}: cannot read: {e.strerror}") from None


def _get(path, table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise DesignError(f"{path}: missing key {where}")
    return table[key]


def _number(path, value, where, want):
    # bool is an int in Python; a size of `true` is a mistake, not 1
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{path}: {where} must be a number, got {value!r}")
    if want is int and not isinstance(value, int):
        raise DesignError(f"{path}: {where} must be a whole number, got {value!r}")
    if not value > 0:
        raise DesignError(f"{path}: {where} must be positive, got {value!r}")
    return value


def load_design(path):
    """Read and check a design file; returns the TOML as a dict."""
    data = _read_toml(path)
    for table, keys in (("inputs", INPUTS), ("targets", TARGETS), ("benches", BENCHES)):
        values = _get(path, data, table, table)
        # a misspelt key is named as such, not as the key it lacks
        unknown = sorted(set(values) - set(keys))
        if unknown:
            raise DesignError(f"{path}: unknown key {table}.{unknown[0]}")
        for key, want in keys.items():
            value = _get(path, values, key, f"{table}.{key}")
            if want is str:
                if not isinstance(value, str) or not value:
                    raise DesignError(f"{path}: {table}.{key} must be a non-empty string, got {value!r}")
            else:
                _number(path, value, f"{table}.{key}", want)
    for key in SHARES:
        if not data["targets"][key] < 1:
            raise DesignError(f"{path}: targets.{key} is a share and must lie below 1, got {data['targets'][key]!r}")
    pattern, bits = data["inputs"]["pattern"], data["inputs"]["bits"]
    if pattern not in PATTERNS:
        raise DesignError(f"{path}: inputs.pattern must be one of {', '.join(PATTERNS)}, got {pattern!r}")
    if bits > PATTERNS[pattern]:
        raise DesignError(f"{path}: inputs.bits = {bits} is longer than {pattern} before it repeats "
                          f"({PATTERNS[pattern]} bits)")
    return data


def _bound(path, row, name, key):
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{path}: spec {name}: {key} must be a number, got {value!r}")


def load_limits(path):
    """Read and check the specification: its corners with their supply, temperature and parameters,
    and its [[spec]] rows, each with a name, a figure and numeric bounds."""
    data = _read_toml(path)
    corners = _get(path, data, "corner", "corner")
    if not isinstance(corners, list) or not corners:
        raise DesignError(f"{path}: corner must hold at least one [[corner]] row")
    names = set()
    for i, corner in enumerate(corners):
        name = _get(path, corner, "name", f"corner[{i}].name")
        if not isinstance(name, str) or not name or name in names:
            raise DesignError(f"{path}: corner[{i}].name must be a new non-empty string, got {name!r}")
        names.add(name)
        process = _get(path, corner, "process", f"corner {name}.process")
        if process not in PROCESSES:
            raise DesignError(f"{path}: corner {name}.process must be one of {', '.join(PROCESSES)}, "
                              f"got {process!r}")
        _number(path, _get(path, corner, "vdd", f"corner {name}.vdd"), f"corner {name}.vdd", float)
        temp = _get(path, corner, "temp", f"corner {name}.temp")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not -273.15 < temp:
            raise DesignError(f"{path}: corner {name}.temp must be a temperature in C, got {temp!r}")
        params = _get(path, corner, "params", f"corner {name}.params")
        for key in CORNER_PARAMS:
            where = f"corner {name}.params.{key}"
            _number(path, _get(path, params, key, where), where, float)
    rows = _get(path, data, "spec", "spec")
    if not isinstance(rows, list) or not rows:
        raise DesignError(f"{path}: spec must hold at least one [[spec]] row")
    for i, row in enumerate(rows):
        name = _get(path, row, "name", f"spec[{i}].name")
        _get(path, row, "figure", f"spec {name}.figure")
        for key in ("max", "min"):
            if key in row:
                _bound(path, row, name, key)
    return data
