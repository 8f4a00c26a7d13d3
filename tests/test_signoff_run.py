"""The reader of signoff's report and run folders, on made-up ones."""

import hashlib
import json

import pytest

from signoff_run import ReportError, figure, load, point, row, run_figures

NETLIST = "build/scrfi_rx/scrfi_rx.spice"


@pytest.fixture
def project(tmp_path):
    """A project root with one built file, and a report that hashes it and judges two rows."""
    (tmp_path / NETLIST).parent.mkdir(parents=True)
    (tmp_path / NETLIST).write_text(".subckt scrfi_rx RX EN WAKE VDD VSS\n.ends\n")
    digest = hashlib.sha256((tmp_path / NETLIST).read_bytes()).hexdigest()
    report = {"verdict": "OPEN", "figures": {"spec.dcd": 7.5},
              "checks": {"spec": {"status": "open", "items": [
                  {"name": "dcd", "status": "pass", "text": "7.5 % UI (at most 10)"},
                  {"name": "threshold_mc", "status": "error", "text": "2 of 30 runs gave no value"},
                  {"name": "startup/schematic", "status": "fail", "text": "no bench"}]}},
              "inputs": {NETLIST: digest, "signoff/scrfi_rx.limits.toml": "0" * 64}}
    folder = tmp_path / "build/signoff/scrfi_rx"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report))
    return tmp_path, folder


def rewrite(folder, change):
    report = json.loads((folder / "report.json").read_text())
    change(report)
    (folder / "report.json").write_text(json.dumps(report))


def test_a_report_of_this_build_is_read(project):
    root, folder = project
    report = load(folder, root)
    assert figure(report, "dcd") == 7.5
    assert row(report, "dcd")["status"] == "pass"


def test_a_missing_or_garbled_report_fails(project):
    root, folder = project
    with pytest.raises(ReportError, match="no such file"):
        load(root / "nowhere", root)
    (folder / "report.json").write_text('{"checks": {"spec": ')
    with pytest.raises(ReportError, match="cannot be read"):
        load(folder, root)
    (folder / "report.json").write_text("[]")
    with pytest.raises(ReportError, match="not a signoff report"):
        load(folder, root)


def test_a_report_without_the_spec_check_fails(project):
    root, folder = project
    rewrite(folder, lambda r: r["checks"].pop("spec"))
    with pytest.raises(ReportError, match="spec check was not run"):
        load(folder, root)


def test_a_report_of_another_build_fails(project):
    root, folder = project
    (root / NETLIST).write_text(".subckt scrfi_rx RX EN WAKE VDD VSS\nR1 RX VSS 1k\n.ends\n")
    with pytest.raises(ReportError, match="has changed since the run"):
        load(folder, root)
    (root / NETLIST).unlink()
    with pytest.raises(ReportError, match="is gone"):
        load(folder, root)
    rewrite(folder, lambda r: r["inputs"].pop(NETLIST))
    with pytest.raises(ReportError, match="hashes no built file"):
        load(folder, root)


def test_a_row_that_is_missing_unmeasured_or_only_on_the_schematic_fails(project):
    root, folder = project
    report = load(folder, root)
    with pytest.raises(ReportError, match="no item dcd_max"):
        row(report, "dcd_max")
    with pytest.raises(ReportError, match="threshold_mc gave no value"):
        figure(report, "threshold_mc")
    with pytest.raises(ReportError, match="only startup/schematic"):
        row(report, "startup")
    report["figures"] = {"spec.dcd": "7.5"}
    with pytest.raises(ReportError, match="no figure spec.dcd"):
        figure(report, "dcd")


def test_a_stretch_row_is_read_from_its_figure(project):
    """signoff lists no spec item for a stretch row; its figure stands, and a missing or
    non-numeric one fails."""
    root, folder = project
    rewrite(folder, lambda r: r["figures"].update({"spec.threshold_corners": 143.27}))
    report = load(folder, root)
    assert row(report, "threshold_corners")["figure"] == 143.27
    assert figure(report, "threshold_corners") == 143.27
    report["figures"]["spec.threshold_corners"] = "143.27"
    with pytest.raises(ReportError, match="no item threshold_corners"):
        row(report, "threshold_corners")


def test_point_names_the_folder_as_signoff_does():
    assert point("tt_27", vpk=0.2, noise=0) == "tt_27_noise_0_vpk_0.2"
    assert point("ss_m40", vpk=0.55, noise=0) == "ss_m40_noise_0_vpk_0.55"
    assert point("tt_27", 7) == "tt_27_sample_7"
    assert point("tt_27") == "tt_27"


def test_run_figures_from_the_deck_and_the_post_script(tmp_path):
    run = tmp_path / "spec/decode/tt_27_noise_0_vpk_0.2"
    run.mkdir(parents=True)
    (run / "run.log").write_text("No. of Data Rows : 17041\ndrive_v = 1.64602\ncal_plate_mv = 198.001\n")
    (run / "post.log").write_text("errors = 0\nplate_mv = 198.0623\nrise_ns = 16.9\nfall_ns = 14.9\n")
    assert run_figures(tmp_path, "decode", run.name, ["drive_v", "rise_ns"]) == {"drive_v": 1.64602, "rise_ns": 16.9}

    with pytest.raises(ReportError, match="no figure fall_ns, dcd_pct"):
        (run / "post.log").write_text("errors = 0\n")
        run_figures(tmp_path, "decode", run.name, ["errors", "fall_ns", "dcd_pct"])
    with pytest.raises(ReportError, match="rise_ns is not a number"):
        (run / "post.log").write_text("rise_ns = fast\n")
        run_figures(tmp_path, "decode", run.name, ["rise_ns"])
    with pytest.raises(ReportError, match="post.log: no such file"):
        (run / "post.log").unlink()
        run_figures(tmp_path, "decode", run.name, ["drive_v"])
    with pytest.raises(ReportError, match="no such run folder"):
        run_figures(tmp_path, "decode", "ss_m40_noise_0_vpk_0.2", ["drive_v"])
