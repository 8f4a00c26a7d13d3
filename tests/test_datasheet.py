"""The datasheet generator: signoff's table and values read or refused, the worst corner, rows without
a figure, the model's defaults against the run, and the whole datasheet from the last signoff run."""

import hashlib
import json
import shutil

import pytest

import signoff_run
from conftest import ROOT, cuasize
from cuasize import datasheet, mc
from cuasize.datasheet import DatasheetError

CASES = ROOT / "tests/cases"
CONFIG = CASES / "datasheet_config.toml"


@pytest.fixture(scope="module")
def config():
    return datasheet.read_config(CONFIG)


# signoff's table

def test_table_is_read_by_row(config):
    _, rows = config
    table = datasheet.read_table(CASES / "datasheet_table.md", rows)
    assert list(table) == ["dcd", "plate_max", "startup", "noise_det"]
    assert table["plate_max"]["Worst"] == "549.9" and table["startup"]["Status"] == "not measured"


def test_rows_of_the_same_about_fail(tmp_path):
    text = CONFIG.read_text().replace('about = "enable to the first valid bit"',
                                      'about = "duty-cycle distortion at 200 mV"')
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(DatasheetError, match="dcd and startup have the same about"):
        datasheet.read_config(path)


def test_missing_table_fails(config, tmp_path):
    with pytest.raises(DatasheetError, match=r"table\.md: no such file"):
        datasheet.read_table(tmp_path / "table.md", config[1])


def test_table_with_a_short_line_fails(config):
    with pytest.raises(DatasheetError, match="line 3 has 7 cells where the header has 8"):
        datasheet.read_table(CASES / "datasheet_table_garbled.md", config[1])


@pytest.mark.parametrize("edit,message", [
    (lambda t: t.replace("| Row |", "| Name |"), "the header is not"),
    (lambda t: t.replace("|---|---|---|---|---|---|---|---|", "| x |"), "line 2 is not the header's rule"),
    (lambda t: t.replace("enable to the first valid bit", "enable to a valid bit"), "does not have"),
    (lambda t: "\n".join(line for line in t.splitlines() if "enable" not in line), "no line for startup"),
    (lambda t: t + t.splitlines()[2] + "\n", "dcd a second time"),
    (lambda t: t.replace("| not measured |", "|  |", 1), "startup has no status"),
    (lambda t: t.replace("| duty-cycle", "duty-cycle", 1), "line 3 is not a table line"),
    (lambda t: "", "empty file"),
], ids=["header", "rule", "unknown_row", "missing_row", "twice", "no_status", "not_a_table_line", "empty"])
def test_garbled_table_fails(config, tmp_path, edit, message):
    path = tmp_path / "table.md"
    path.write_text(edit((CASES / "datasheet_table.md").read_text()))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_table(path, config[1])


def test_garbled_table_fails_the_command(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_table_garbled.md", run / "spec/table.md")
    shutil.copy(CASES / "datasheet_values.csv", run / "spec/values.csv")
    (run / "report.json").write_text(json.dumps({"version": "1.6c", "checks": {}, "inputs": {
        "build/scrfi_rx/scrfi_rx.spice": hashlib.sha256(b"").hexdigest()}}))
    build = tmp_path / "build"
    build.mkdir()
    (build / "scrfi_rx.spice").write_text("")
    record = tmp_path / "record.json"
    record.write_text(json.dumps({"commit": "0000000", "date": "2026-12-20 22:42 UTC", "signoff": "signoff 1.6c"}))
    r = cuasize("datasheet", run, "--record", record, "--out", tmp_path / "doc/scrfi_rx.md", "--build", build,
                "--config", CONFIG)
    assert r.returncode == 2
    assert "cuasize: error:" in r.stderr and "table.md: line 3 has 7 cells" in r.stderr, r.stderr
    assert not (tmp_path / "doc").exists()


# signoff's values

def test_values_by_corner(config):
    corners, _ = config
    figures = datasheet.by_corner(datasheet.read_values(CASES / "datasheet_values.csv"), corners)
    assert figures["dcd"] == {"tt_27": (2.5, "layout"), "ss_m40": (9.9, "layout"), "ff_85": (10.1, "schematic")}
    assert "startup" not in figures


def test_values_under_samples_and_for_the_cell_are_left_out(config):
    corners, _ = config
    values = [{"row": "dcd_mc", "where": "tt_27 noise=0 vpk=0.2 sample 3", "value": 1.0, "netlist": "layout"},
              {"row": "thr_mc", "where": "tt_27, 3sigma of 30 samples", "value": 1.0, "netlist": "layout"},
              {"row": "area", "where": "the bounding box of scrfi_rx", "value": 1.0, "netlist": "layout"}]
    assert datasheet.by_corner(values, corners) == {}


def test_second_figure_at_a_corner_fails(config):
    corners, _ = config
    values = [{"row": "dcd", "where": "tt_27 noise=0 vpk=0.2", "value": v, "netlist": "layout"} for v in (1.0, 2.0)]
    with pytest.raises(DatasheetError, match="dcd has a second figure at tt_27"):
        datasheet.by_corner(values, corners)


@pytest.mark.parametrize("text,message", [
    ("row,where,value,unit\ndcd,tt_27,1,% UI\n", "the header is not"),
    ("row,where,value,unit,netlist\ndcd,tt_27,nan,% UI,layout\n", "a row name and a finite value"),
    ("row,where,value,unit,netlist\ndcd,tt_27,one,% UI,layout\n", "'one' is not a number"),
    ("row,where,value,unit,netlist\ndcd,tt_27,1,% UI\n", "line 2 has 4 fields"),
    ("", "the header is not"),
], ids=["header", "nan", "word", "short", "empty"])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


# the worst corner

@pytest.mark.parametrize("figures,worst", [
    ({"tt_27": 9.9, "ff_85": 10.1}, ["ff_85"]),
    ({"tt_27": 10.1, "ff_85": 9.9}, ["tt_27"]),
    ({"tt_27": 10.1, "ss_m40": 2.0, "ff_85": 10.1}, ["tt_27", "ff_85"]),
], ids=["second", "first", "tied"])
def test_worst_under_a_max(figures, worst):
    assert datasheet.worst(figures, {"max": 10}) == worst


@pytest.mark.parametrize("figures,worst", [
    ({"tt_27": 549.9, "ss_m40": 550.1}, ["tt_27"]),
    ({"tt_27": 550.1, "ss_m40": 549.9}, ["ss_m40"]),
], ids=["first", "second"])
def test_worst_under_a_min(figures, worst):
    assert datasheet.worst(figures, {"min": 550}) == worst


def test_no_worst_without_a_limit():
    assert datasheet.worst({"tt_27": 1.0, "ff_85": 2.0}, {}) == []


def test_corner_table_marks_the_worst_and_names_the_unmeasured(config):
    corners, rows = config
    figures = datasheet.by_corner(datasheet.read_values(CASES / "datasheet_values.csv"), corners)
    lines = datasheet.corner_table(rows, corners, figures, "Run of the test.")
    by_row = {line.split(" | ")[0].lstrip("| ").split()[0]: line for line in lines[2:] if line.startswith("|")}
    assert by_row["dcd"].endswith("| 2.5 | 9.9 | **10.1 (schematic)** |")
    assert by_row["plate_max"].endswith("| 555.6 | **549.9** | 550.1 |")
    assert "| not measured |" in by_row["startup"] and "| not measured |" in by_row["noise_det"]
    assert lines[-1] == "Run of the test."


def test_equal_figures_mark_no_corner(config):
    corners, rows = config
    figures = {"dcd": {c["name"]: (0.0, "layout") for c in corners}}
    line = next(line for line in datasheet.corner_table(rows, corners, figures, "") if line.startswith("| dcd"))
    assert "**" not in line


# the model's defaults against the run

TIMING = {"tt_27": {"latency_ns": 15.74}, "ss_m40": {"latency_ns": 16.26}, "ff_m40": {"latency_ns": 12.80}}


@pytest.mark.parametrize("latency", [12.80, 14.8, 16.26])
def test_model_latency_within_the_measured_range(latency):
    lines = datasheet.check_model({"LATENCY_NS": latency, "T_START_NS": 927.0}, TIMING, {})
    assert "12.80 to 16.26 ns" in lines[0] and "not measured" in lines[1] and "not checked" in lines[1]


@pytest.mark.parametrize("latency", [12.79, 16.27])
def test_model_latency_outside_the_measured_range_fails(latency):
    with pytest.raises(DatasheetError, match="LATENCY_NS .* lies outside the measured latency"):
        datasheet.check_model({"LATENCY_NS": latency, "T_START_NS": 927.0}, TIMING, {})


def test_model_start_up_against_the_measured_one():
    lines = datasheet.check_model({"LATENCY_NS": 14.8, "T_START_NS": 927.0}, TIMING, {"tt_27": 700.0, "ss_m40": 927.0})
    assert "927.0 ns" in lines[1]
    with pytest.raises(DatasheetError, match="shorter than the measured start-up of 927.1 ns"):
        datasheet.check_model({"LATENCY_NS": 14.8, "T_START_NS": 927.0}, TIMING, {"ss_m40": 927.1, "tt_27": 700.0})


# the record and the report

def test_record_needs_commit_date_and_version(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(json.dumps({"commit": "bfdb7f0", "date": "2026-12-20 22:42 UTC"}))
    with pytest.raises(DatasheetError, match="needs the strings commit, date and signoff"):
        datasheet.read_record(path)
    path.write_text("{")
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.read_record(path)
    path.write_text(json.dumps({"commit": "bfdb7f0", "date": "d", "signoff": "signoff 1.6c", "note": 3}))
    with pytest.raises(DatasheetError, match="note must be a string"):
        datasheet.read_record(path)
    path.write_text(json.dumps({"commit": "bfdb7f0", "date": "d", "signoff": "signoff 1.6c"}))
    assert datasheet.read_record(path)["note"] == ""


def report_folder(tmp_path, version="1.6c", content=b"netlist"):
    run, build = tmp_path / "run", tmp_path / "build"
    run.mkdir()
    build.mkdir()
    (build / "scrfi_rx.spice").write_bytes(b"netlist")
    (run / "report.json").write_text(json.dumps({"version": version, "checks": {}, "inputs": {
        "build/scrfi_rx/scrfi_rx.spice": hashlib.sha256(content).hexdigest()}}))
    return run, build


def test_report_of_the_record_and_the_build(tmp_path):
    run, build = report_folder(tmp_path)
    record = {"commit": "bfdb7f0", "date": "d", "signoff": "signoff 1.6c", "note": ""}
    assert datasheet.read_report(run, record, build)["version"] == "1.6c"


def test_report_of_another_signoff_version_fails(tmp_path):
    run, build = report_folder(tmp_path, version="1.6b")
    with pytest.raises(DatasheetError, match="made by signoff 1.6b, where the record names signoff 1.6c"):
        datasheet.read_report(run, {"signoff": "signoff 1.6c"}, build)


def test_report_of_another_build_fails(tmp_path):
    run, build = report_folder(tmp_path, content=b"another netlist")
    with pytest.raises(DatasheetError, match="not the file that the run judged"):
        datasheet.read_report(run, {"signoff": "signoff 1.6c"}, build)


def test_mc_summary_needs_its_table_and_run(tmp_path):
    table, run = datasheet.read_mc(ROOT / "doc/mc.md")
    assert table[0].startswith("| corner |") and run.startswith("Run of commit ")
    path = tmp_path / "mc.md"
    path.write_text("# Monte Carlo\n\nno table\n")
    with pytest.raises(DatasheetError, match="no table of the samples"):
        datasheet.read_mc(path)


# the whole datasheet from the last signoff run

@pytest.mark.after_signoff
def test_datasheet_of_the_last_signoff_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    report = signoff_run.load(ROOT / signoff_run.FOLDER, ROOT)
    record = mc.run_record(ROOT)
    assert record["signoff"].split()[-1] == report["version"]
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    out = tmp_path / "doc/scrfi_rx.md"
    r = cuasize("datasheet", ROOT / signoff_run.FOLDER, "--record", path, "--out", out)
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by cuasize datasheet")
    _, rows = datasheet.read_config(ROOT / "signoff/scrfi_rx.toml")
    for row in rows:
        assert f"| {row['name']} |" in text
    assert f"Signoff run of commit {record['commit']}" in text
    for picture in ("symbol", "layout", "decode"):
        assert (tmp_path / f"doc/scrfi_rx_{picture}.png").stat().st_size > 1000
