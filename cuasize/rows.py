"""The project's own rows of its sign-off configuration: a row named ROW_at_CORNER restates the
locked row ROW at that one corner, so that a fault re-runs one simulation instead of eleven."""

import tomllib
from pathlib import Path

# what such a row must share with its locked row
SAME = ("figure", "max", "min", "unit", "at", "samples", "statistic", "stretch", "cell")


def restated_rows(config: dict, limits: dict) -> list[str]:
    """The problems of every [[spec]] row of config against limits; an empty list when each row is
    a locked row at one corner of the limits, with its reason."""
    locked = {row["name"]: row for row in limits.get("spec", [])}
    corners = {c["name"] for c in limits.get("corner", [])}
    problems = []
    for row in config.get("spec", []):
        name = row.get("name", "?")
        base, sep, corner = name.rpartition("_at_")
        if not sep or base not in locked:
            problems.append(f"{name}: not named ROW_at_CORNER after a locked row")
            continue
        if corner not in corners:
            problems.append(f"{name}: {corner} is not a corner of the limits")
        if row.get("corners") != [corner]:
            problems.append(f"{name}: corners must be [{corner!r}], got {row.get('corners')!r}")
        if not str(row.get("reason", "")).strip():
            problems.append(f"{name}: no reason")
        for key in SAME:
            if row.get(key) != locked[base].get(key):
                problems.append(f"{name}: {key} {row.get(key)!r} differs from {base}'s {locked[base].get(key)!r}")
    for fault in config.get("fault", []):
        fails = fault.get("fails", "")
        if fails.startswith("spec:") and fails[5:] in locked and "corners" not in locked[fails[5:]]:
            problems.append(f"fault {fault.get('name', '?')}: runs {fails[5:]} at every corner; "
                            f"name a row at one corner")
    return problems


def check(config_path: Path) -> list[str]:
    """restated_rows of a sign-off configuration and the limits file it includes."""
    config = tomllib.loads(Path(config_path).read_text())
    include = config.get("include")
    if not include:
        raise ValueError(f"{config_path}: no include of the limits file")
    limits = tomllib.loads((Path(config_path).parent.parent / include).read_text())
    return restated_rows(config, limits)
