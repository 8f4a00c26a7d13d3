"""make mc's report, read from a committed run folder of signoff sim."""

import json
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, cuasize
from cuasize import mc

RUN = ROOT / "tests/cases/mc_run"
TT = [101.25, 133.5, 122.0, 199.9, 87.75]
FF = [140.5, 200.1, 161.0, 120.25]   # and a fifth sample, stuck high, without a threshold


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def post_log(folder, corner, k):
    return folder / "spec" / "threshold" / f"{corner}_sample_{k}" / "post.log"


# reading

def test_samples_are_read_in_order_with_the_failed_one():
    samples = mc.read_samples(RUN)
    assert list(samples) == ["ff_85", "tt_27"]
    assert [v for _, v, _ in samples["tt_27"]] == TT
    assert [v for _, v, _ in samples["ff_85"]] == FF + [None]
    assert "stuck high" in samples["ff_85"][4][2]


def test_statistics_against_numpy():
    values = [v for _, v, _ in mc.read_samples(RUN)["tt_27"]]
    st = mc.statistics(values, 200.0)
    assert st["mean"] == pytest.approx(np.mean(TT), rel=1e-12)
    assert st["sigma"] == pytest.approx(np.std(TT, ddof=1), rel=1e-12)
    assert st["mean_3sigma"] == pytest.approx(np.mean(TT) + 3 * np.std(TT, ddof=1), rel=1e-12)


def test_hand_check():
    # 100 and 110: mean 105, sigma 5 sqrt(2) = 7.0711 (n - 1), mean + 3 sigma 126.2132
    st = mc.statistics([100.0, 110.0], 200.0)
    assert st["mean"] == 105.0 and st["sigma"] == pytest.approx(7.0711, abs=1e-4)
    assert st["mean_3sigma"] == pytest.approx(126.2132, abs=1e-4)


@pytest.mark.parametrize("values", [[120.0, 180.0, 150.0], [180.0, 120.0, 150.0], [150.0, 180.0, 120.0]],
                         ids=["least_first", "greatest_first", "both_last"])
def test_least_and_greatest_in_any_order(values):
    st = mc.statistics(values, 200.0)
    assert st["least"] == 120.0 and st["greatest"] == 180.0


def test_yield_at_the_limit_and_a_sample_without_threshold():
    # 199.9 is inside, 200.1 outside, and the stuck-high sample counts as a failure
    tt = mc.statistics(TT, 200.0)
    ff = mc.statistics(FF + [None], 200.0)
    assert tt["yield"] == 1.0
    assert ff["yield"] == pytest.approx(3 / 5) and ff["n"] == 5 and ff["measured"] == 4
    assert mc.statistics([200.0, 100.0], 200.0)["yield"] == 1.0


def test_too_few_measured_samples_fail():
    with pytest.raises(mc.MonteCarloError, match="1 measured samples of 3"):
        mc.statistics([150.0, None, None], 200.0)


# the corners of make mc

def test_corners_of_greatest_threshold_after_the_typical_one():
    figures = mc.read_corner_figures(RUN)
    assert mc.choose_corners(figures, "tt_27") == ["tt_27", "ff_85", "fs_85"]


@pytest.mark.parametrize("figures,chosen", [
    ({"tt_27": 120.0, "a": 130.0, "b": 150.0, "c": 100.0}, ["tt_27", "b", "a"]),
    ({"tt_27": 120.0, "a": 150.0, "b": 130.0, "c": 100.0}, ["tt_27", "a", "b"]),
    # the typical corner itself the highest: the next two are taken
    ({"tt_27": 200.0, "a": 150.0, "b": 130.0, "c": 100.0}, ["tt_27", "a", "b"]),
], ids=["greatest_last", "greatest_first", "typical_highest"])
def test_choice_in_both_orders(figures, chosen):
    assert mc.choose_corners(figures, "tt_27") == chosen


def test_choice_needs_the_typical_corner_and_two_others():
    with pytest.raises(mc.MonteCarloError, match="typical corner tt_27"):
        mc.choose_corners({"a": 1.0, "b": 2.0, "c": 3.0}, "tt_27")
    with pytest.raises(mc.MonteCarloError, match="2 corners besides tt_27"):
        mc.choose_corners({"tt_27": 1.0, "a": 2.0}, "tt_27")


def test_choice_fails_where_a_corner_has_no_figure():
    figures = mc.read_corner_figures(RUN)
    with pytest.raises(mc.MonteCarloError, match="no threshold_corners figure at ss_85"):
        mc.choose_corners(figures, "tt_27", corners=["tt_27", "ss_m40", "ss_85", "ff_85"])


def test_command_prints_the_corners(run):
    # the committed run holds five corners of the specification's eleven
    r = cuasize("mc-corners", RUN)
    assert r.returncode == 2 and "no threshold_corners figure at tt_m40" in r.stderr
    rows = ["row,where,value,unit,netlist"] + [f"threshold_corners,{c},{100 + k},mV,layout" for k, c in enumerate(
        ["tt_27", "tt_m40", "tt_85", "ss_m40", "ss_85", "ff_m40", "ff_85", "sf_m40", "sf_85", "fs_m40", "fs_85"])]
    (run / "spec/values.csv").write_text("\n".join(rows) + "\n")
    r = cuasize("mc-corners", run)
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "tt_27,fs_85,fs_m40"


# inputs that must fail

def test_missing_folder_fails(tmp_path):
    with pytest.raises(mc.MonteCarloError, match="no such folder"):
        mc.read_samples(tmp_path)


def test_folder_without_samples_fails(run):
    for folder in (run / "spec/threshold").glob("*_sample_*"):
        shutil.rmtree(folder)
    with pytest.raises(mc.MonteCarloError, match="no sample runs"):
        mc.read_samples(run)


@pytest.mark.parametrize("text,message", [
    (None, "no such file"),
    ("", "0 finite thr_mv lines of 0"),
    ("thr_mv = 12x.5\n", "thr_mv is not a number"),
    ("thr_mv 125.5\n", "neither a figure nor an error"),
    ("thr_mv = 125.5\nthr_mv = 126.5\n", "2 finite thr_mv lines of 2"),
    ("thr_mv = nan\n", "0 finite thr_mv lines of 1"),
    ("thr_mv = 125.5\ncuasize.measure: error: late\n", "both a figure and an error"),
], ids=["missing", "empty", "garbled_number", "garbled_line", "two_figures", "nan", "figure_and_error"])
def test_bad_post_log_fails(run, text, message):
    path = post_log(run, "tt_27", 3)
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(mc.MonteCarloError, match=message):
        mc.read_samples(run)


def test_gap_in_the_samples_fails(run):
    shutil.rmtree(post_log(run, "tt_27", 2).parent)
    with pytest.raises(mc.MonteCarloError, match="tt_27 lacks sample 2 of 5"):
        mc.read_samples(run)


@pytest.mark.parametrize("text,message", [
    (None, "no such file"),
    ("row,where,value,unit,netlist\nthreshold_mc,tt_27,150.0,mV,layout\n", "no threshold_corners figure"),
    ("row,where,value,unit,netlist\nthreshold_corners,tt_27,1x9.4,mV,layout\n", "has no number"),
    ("row,where,value,unit,netlist\nthreshold_corners,tt_27,119.4,mV,layout\nthreshold_corners,tt_27,120.0,mV,layout\n",
     "a second threshold_corners figure at tt_27"),
], ids=["missing", "no_corner_rows", "garbled", "twice"])
def test_bad_corner_figures_fail(run, text, message):
    path = run / "spec/values.csv"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(mc.MonteCarloError, match=message):
        mc.read_corner_figures(run)


# the report

def summary(out, samples=RUN, record=RUN / "record.json"):
    return cuasize("mc-summary", "--corners", RUN, "--samples", samples, "--record", record, "--out", out)


def test_summary_writes_the_report_and_its_histogram(tmp_path):
    out = tmp_path / "doc" / "mc.md"
    r = summary(out)
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by cuasize mc-summary")
    assert (tmp_path / "doc" / "mc.png").stat().st_size > 1000
    table = [line for line in text.splitlines() if line.endswith("% |")]
    # the typical corner first, whatever the folders' order
    assert [line.split("|")[1].strip() for line in table] == ["tt_27", "ff_85"]
    assert f"{np.mean(TT):.1f} mV | {np.std(TT, ddof=1):.2f} mV" in table[0]
    assert "| 5 | 4 |" in table[1] and "60.0 %" in table[1]
    # the failed sample's reason without the run's own file name
    assert "- ff_85, sample 5: WAKE is high at 0 s" in text and "/x/" not in text
    assert text.splitlines()[-1] == ("Run of commit 0000000, started 2026-12-20 13:27 UTC, "
                                     "signoff 0.0 (test case of tests/test_mc.py).")


def report_rows(text):
    """{corner: {column: cell}} of the report's table of samples, read by its header."""
    lines = text.splitlines()
    start = lines.index("| corner | no mismatch | samples | measured | mean | sigma | least | greatest | "
                        "mean + 3 sigma | yield |")
    header = [cell.strip() for cell in lines[start].strip("|").split("|")]
    rows = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = dict(zip(header, (cell.strip() for cell in line.strip("|").split("|"))))
        rows[cells["corner"]] = cells
    return rows


def test_summary_gives_each_statistic_its_own_column(tmp_path):
    # TT's least comes last and its greatest fourth; FF's greatest second and its least fourth
    out = tmp_path / "mc.md"
    r = summary(out)
    assert r.returncode == 0, r.stderr
    rows = report_rows(out.read_text())
    for corner, values, nominal, samples in (("tt_27", TT, "119.4 mV", 5), ("ff_85", FF, "142.4 mV", 5)):
        mean, sigma = np.mean(values), np.std(values, ddof=1)
        assert rows[corner] == {
            "corner": corner, "no mismatch": nominal, "samples": str(samples), "measured": str(len(values)),
            "mean": f"{mean:.1f} mV", "sigma": f"{sigma:.2f} mV", "least": f"{min(values):.1f} mV",
            "greatest": f"{max(values):.1f} mV", "mean + 3 sigma": f"{mean + 3 * sigma:.1f} mV",
            "yield": f"{100 * sum(v <= 200.0 for v in values) / samples:.1f} %"}


def test_summary_of_an_empty_run_fails(tmp_path):
    (tmp_path / "spec/threshold").mkdir(parents=True)
    r = summary(tmp_path / "mc.md", samples=tmp_path)
    assert r.returncode == 2 and "no sample runs" in r.stderr
    assert not (tmp_path / "mc.md").exists()


@pytest.mark.parametrize("text,message", [
    (None, "no such file"),
    ("{\"commit\": \"0000000\", \"date\": \"2026-12-20\"}", "needs the strings commit, date and signoff"),
    ("{\"commit\": ", "cannot be read"),
], ids=["missing", "no_signoff", "garbled"])
def test_summary_without_its_record_fails(tmp_path, text, message):
    record = tmp_path / "record.json"
    if text is not None:
        record.write_text(text)
    r = summary(tmp_path / "mc.md", record=record)
    assert r.returncode == 2 and message in r.stderr
    assert not (tmp_path / "mc.md").exists()


def test_record_names_the_commit(tmp_path):
    r = cuasize("mc-record", "--out", tmp_path / "record.json")
    assert r.returncode == 0, r.stderr
    record = json.loads((tmp_path / "record.json").read_text())
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout
    assert record["commit"].split()[0] == head.strip()
    assert record["signoff"].startswith("signoff ")
