"""Design review R8: a row removed from signoff/pending never comes back."""

import subprocess
from pathlib import Path

import pytest

from cuasize.pending import PendingError, check_history

ROOT = Path(__file__).resolve().parent.parent


def git(repo, *args):
    subprocess.run(["git", "-C", str(repo), "-c", "user.name=t", "-c", "user.email=t@t", *args],
                   check=True, capture_output=True, text=True)


def repo_with(tmp_path, *versions):
    """A git repository whose signoff/pending took each of versions in turn, one commit each."""
    repo = tmp_path / "repo"
    (repo / "signoff").mkdir(parents=True)
    git(repo, "init", "-q")
    for i, text in enumerate(versions):
        (repo / "signoff/pending").write_text(text)
        git(repo, "add", "signoff/pending")
        git(repo, "commit", "-q", "-m", f"version {i}")
    return repo


A = "# open items\nscrfi_rx:spec:dcd            decode bench missing\n"
B = "scrfi_rx:spec:i_pd           supply bench missing\n"


def test_removed_row_readded_fails(tmp_path):
    repo = repo_with(tmp_path, A + B, B, A + B)
    found = check_history(repo)
    assert len(found) == 1 and "scrfi_rx:spec:dcd" in found[0]


def test_removed_row_readded_in_work_tree_fails(tmp_path):
    repo = repo_with(tmp_path, A + B, B)
    (repo / "signoff/pending").write_text(A + B)
    assert len(check_history(repo)) == 1


def test_item_of_removed_row_readded_fails(tmp_path):
    repo = repo_with(tmp_path, A + B, B, B + "scrfi_rx:spec:dcd:ss_m40   fails at ss_m40\n")
    assert len(check_history(repo)) == 1


def test_row_narrowed_to_items_passes(tmp_path):
    narrowed = "scrfi_rx:spec:dcd:ss_m40   fails at ss_m40\n"
    tests_all = "tests:*   a failing test case\n"
    tests_one = "tests:test_proof.py:test_corner   reached 41 %\n"
    repo = repo_with(tmp_path, A + B + tests_all, narrowed + B + tests_one, narrowed + tests_one)
    assert check_history(repo) == []


def test_shallow_clone_raises(tmp_path):
    repo = repo_with(tmp_path, A + B, B)
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", "--depth", "1", f"file://{repo}", str(clone)],
                   check=True, capture_output=True)
    with pytest.raises(PendingError, match="shallow"):
        check_history(clone)


def test_path_never_committed(tmp_path):
    repo = repo_with(tmp_path, A)
    assert check_history(repo, "signoff/other") == []


def test_project_history():
    # fails (PendingError), not skips, when the project's clone is shallow
    assert check_history(ROOT) == []


def test_placeholder_replaced_later_by_a_case_passes(tmp_path):
    # `tests:*` is dropped while no own case fails; a case that fails later gets its own row
    tests_all = "tests:*   a failing test case\n"
    tests_one = "tests:test_proof.py:test_corner   reached 41 %\n"
    repo = repo_with(tmp_path, A + tests_all, A, A + tests_one)
    assert check_history(repo) == []


def test_same_case_row_back_after_removal_fails(tmp_path):
    tests_one = "tests:test_proof.py:test_corner   reached 41 %\n"
    repo = repo_with(tmp_path, A + tests_one, A, A + tests_one)
    assert len(check_history(repo)) == 1
