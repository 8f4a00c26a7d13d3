"""The open list's history check (design review R8): a row removed from signoff/pending never
comes back.

A row is the first whitespace-separated field of a line (blank and # lines are skipped). Row K
covers key N when N == K or N starts with K + ':'. A key N is a violation when some version
covers it, a later version does not, and a yet later version (or the working tree) holds N. So
narrowing a row to its items in the same change is allowed, while putting back a removed row, or
an item of it, is not. A row with '*' (the locked list's `tests:*`) is a placeholder for rows
that the rules let the project add later (`tests:FILE:CASE`), so it covers only itself.
"""

import subprocess
from pathlib import Path


class PendingError(Exception):
    """The history cannot be read in full (not a repository, a shallow clone, a git failure)."""


def _git(repo_dir, *args):
    r = subprocess.run(["git", "-C", str(repo_dir), *args], capture_output=True, text=True)
    if r.returncode != 0:
        raise PendingError(f"git {' '.join(args)} failed in {repo_dir}: {r.stderr.strip()}")
    return r.stdout


def rows(text):
    keys = set()
    for line in text.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def covers(old, new):
    return new == old or ("*" not in old and new.startswith(old + ":"))


def _versions(repo_dir, path):
    """(label, set of rows) for each commit that touched path, oldest first, then the work tree."""
    # a shallow clone hides the older versions, so the check could pass on a row that came back
    if _git(repo_dir, "rev-parse", "--is-shallow-repository").strip() == "true":
        raise PendingError(f"{repo_dir} is a shallow clone; the history of {path} is incomplete")
    versions = []
    has_head = subprocess.run(["git", "-C", str(repo_dir), "rev-parse", "--verify", "-q", "HEAD"],
                              capture_output=True).returncode == 0
    if has_head:
        # --name-status gives the file's name in each commit, which --follow may change
        log = _git(repo_dir, "log", "--follow", "--format=@@%H", "--name-status", "--", path)
        commits = []
        for line in log.splitlines():
            if line.startswith("@@"):
                commits.append([line[2:], None, None])
            elif line.strip():
                fields = line.split("\t")
                commits[-1][1], commits[-1][2] = fields[0], fields[-1]
        for sha, status, name in reversed(commits):
            if status is None:
                raise PendingError(f"git log gave no file name for {path} in commit {sha}")
            text = "" if status.startswith("D") else _git(repo_dir, "show", f"{sha}:{name}")
            versions.append((sha[:12], rows(text)))
    work = Path(repo_dir) / path
    if work.exists():
        versions.append(("working tree", rows(work.read_text())))
    elif versions:
        versions.append(("working tree", set()))
    return versions


def check_history(repo_dir, path="signoff/pending"):
    """Violations of R8 in the history of path, as readable lines; [] when there are none."""
    versions = _versions(repo_dir, path)
    found, back = [], set()
    for i, (label, keys) in enumerate(versions):
        for key in sorted(keys - back):
            seen = gone = None
            for j in range(i):
                covered = any(covers(old, key) for old in versions[j][1])
                if covered and seen is None:
                    seen = versions[j][0]
                elif not covered and seen is not None and gone is None:
                    gone = versions[j][0]
            if gone is not None:
                # each row is reported once, where it first came back
                back.add(key)
                found.append(f"{path}: row {key} (listed in {seen}, removed in {gone}) is back in {label}")
    return found
