import json
import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, cuasize
from cuasize import benchrun, noise, spice

CASES = Path(__file__).parent / "cases"
CASE_INFO = {"sense": [["0", "x1.en2b"]], "sense_ohm": 1e15, "nt_s": 0.5e-9}
BOLTZMANN = 1.380649e-23


def corner(name):
    limits = tomllib.loads((ROOT / "signoff/scrfi_rx.limits.toml").read_text())
    return next(c for c in limits["corner"] if c["name"] == name)


def rms(path, t_from):
    data = np.loadtxt(path)
    t, v = data[:, 0], data[:, 1]
    keep = t >= t_from
    # the samples are uneven in time, so each is weighted by its step
    t, v = t[keep], v[keep]
    dt = np.gradient(t)
    mean = np.sum(v * dt) / np.sum(dt)
    return math.sqrt(np.sum((v - mean) ** 2 * dt) / np.sum(dt))


# -- the replacement of a negative channel noise ------------------------------------------------
def test_negative_channel_noise_is_replaced_and_counted():
    got = noise.analyse(CASES / "noise_negative", CASE_INFO)

    # the model's -2e-16 V2/Hz out, the sense resistor's 1e-31 out, 1e-31 x 1e15 ohm x 1e-3 S in
    band = 1e9 - 1e6
    assert got["noise_replaced"] == 1
    assert got["vn_det_uv"] == pytest.approx(math.sqrt((1e-15 + 2e-16 + 1e-19 - 1e-31) * band) * 1e6, rel=1e-6)
    assert got["replaced"][0]["replaced_v2"] == pytest.approx(1e-19 * band, rel=1e-6)
    assert "noise_replaced = 1" in noise.report(got)


def test_nan_noise_fails():
    with pytest.raises(noise.NoiseError, match="NaN"):
        noise.analyse(CASES / "noise_nan", CASE_INFO)


def test_negative_noise_without_its_sense_resistor_fails():
    with pytest.raises(noise.NoiseError, match="no sense resistor"):
        noise.analyse(CASES / "noise_negative", {**CASE_INFO, "sense": [["0", "x1.en2"]]})


def test_negative_noise_without_its_gds_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "noise_negative", folder)
    (folder / "noise_gds.txt").write_text(" BSIM4v5\n     device m.x1.xother.msky13\n        gds  0.001\n")
    with pytest.raises(noise.NoiseError, match="0 g_ds entries"):
        noise.analyse(folder, CASE_INFO)


def test_garbled_raw_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "noise_negative", folder)
    text = (folder / "noise.raw").read_text()
    (folder / "noise.raw").write_text(text[: len(text) // 2])
    with pytest.raises(noise.NoiseError, match="not an ASCII rawfile"):
        noise.analyse(folder, CASE_INFO)


def test_post_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main(["post"]) == 2


def test_noise_json_of_this_sizing_and_netlist_gives_the_source(tmp_path):
    (tmp_path / "sizing.json").write_text("{}")
    (tmp_path / "extracted.spice").write_text("* extracted\n")
    record = {"sizing_sha256": noise.digest(tmp_path / "sizing.json"), "netlist": str(tmp_path / "extracted.spice"),
              "netlist_sha256": noise.digest(tmp_path / "extracted.spice"), "na_v": 1e-3, "nt_s": 5e-10,
              "worst_corner": "ss_85"}
    (tmp_path / "noise.json").write_text(json.dumps(record))
    assert noise.source(tmp_path) == {"na": "0.001", "nt": "5e-10", "corner": "ss_85"}

    (tmp_path / "extracted.spice").write_text("* extracted again, from another layout\n")
    assert noise.source(tmp_path) is None


def test_the_largest_input_noise_sizes_the_source_in_both_orders():
    assert noise.largest_input({"a": {"vn_in_uv": 10.0}, "b": {"vn_in_uv": 20.0}}) == "b"
    assert noise.largest_input({"b": {"vn_in_uv": 20.0}, "a": {"vn_in_uv": 10.0}}) == "b"


def test_noise_json_of_another_sizing_is_not_used(tmp_path):
    (tmp_path / "sizing.json").write_text("{}")
    (tmp_path / "noise.json").write_text(json.dumps({"sizing_sha256": "0" * 64, "na_v": 1e-3, "nt_s": 5e-10,
                                                     "worst_corner": "tt_27"}))
    assert noise.source(tmp_path) is None


# -- cuasize noise ------------------------------------------------------------------------------
@pytest.fixture
def own_build(built, tmp_path):
    out = tmp_path / "scrfi_rx"
    shutil.copytree(built, out)
    (out / "noise.json").unlink(missing_ok=True)
    return out


def test_cuasize_noise_without_netlist_writes_nothing(own_build, tmp_path):
    r = cuasize("noise", "--out", own_build, "--netlist", tmp_path / "none.spice", "--runs", tmp_path / "runs")
    assert r.returncode != 0 and "no extracted netlist" in r.stderr
    assert not (own_build / "noise.json").exists()


def test_cuasize_noise_with_failed_run_writes_nothing(own_build, tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt scrfi_rx RX EN WAKE VDD VSS\nX1 RX EN VSS VSS nokit_nfet W=1 L=1\n.ends scrfi_rx\n")
    r = cuasize("noise", "--out", own_build, "--netlist", netlist, "--runs", tmp_path / "runs", "--jobs", "1")
    assert r.returncode != 0 and "ngspice" in r.stderr
    assert not (own_build / "noise.json").exists()


# -- the trnoise source against .noise on a static case -----------------------------------------
RC_DECK = """* kT/C of a resistor and capacitor behind the drive source
VDRV in 0 dc 0 {source}
R1 in out 10k
C1 out 0 1p
.control
set num_threads=1
{analysis}
.endc
.end
"""


def test_trnoise_of_rc_against_kt_over_c(tmp_path):
    nt, f_lo = 0.5e-9, 156.25e3
    f_hi = 1 / (2 * nt)
    analysis = (f"set sqrnoise\nnoise v(out) vdrv dec 20 {f_lo} {f_hi} 1\nsetplot noise1\n"
                f"set filetype=ascii\nwrite noise.raw all")
    spice.batch(RC_DECK.format(source="ac 1", analysis=analysis), tmp_path / "noise")
    got = noise.analyse(tmp_path / "noise", {"sense": [], "sense_ohm": 1e15, "nt_s": nt})

    # kT/C over the band: 0.984 of the whole, 27 C
    corner_hz = 1 / (2 * math.pi * 10e3 * 1e-12)
    share = 2 / math.pi * (math.atan(f_hi / corner_hz) - math.atan(f_lo / corner_hz))
    assert got["vn_det_uv"] == pytest.approx(math.sqrt(BOLTZMANN * 300.15 / 1e-12 * share) * 1e6, rel=0.02)
    assert got["noise_replaced"] == 0

    source = f"trnoise({got['vn_in_uv'] * 1e-6:.6g} {nt:g} 0 0)"
    spice.batch(RC_DECK.format(source=source, analysis="tran 0.1n 40u 0 0.25n\nwrdata out.txt v(out)"),
                tmp_path / "tran")
    assert rms(tmp_path / "tran" / "out.txt", 100e-9) * 1e6 == pytest.approx(got["vn_det_uv"], rel=0.25)


@pytest.mark.xfail(strict=True, reason="the sized source (NA 102.8 mV at the drive, tt_27) gives 488 uV rms at DETP - DETN "
                                        "in a 6.6 us transient of the extracted netlist, against 302.7 uV from .noise: "
                                        "+61 % against 25 %; the followers rectify the noise that it puts on the plate")
def test_trnoise_of_detector_against_noise_at_tt_27(built, extracted, tmp_path):
    info = json.loads((built / "benches" / "noise.json").read_text())
    tt = corner("tt_27")
    got = noise.run_corner(tt, built, extracted, tmp_path, info)
    assert got["noise_replaced"] > 0

    # the bench itself, its drive source made the sized trnoise source and its control block a transient
    deck = (built / "benches" / "noise.sp").read_text()
    deck = deck.replace("VDRV tx 0 dc 0 ac 1", f"VDRV tx 0 dc 0 trnoise({got['vn_in_uv'] * 1e-6:.6g} {info['nt_s']:g} 0 0)")
    start, end = deck.index("op\nshow m"), deck.index("write noise.raw all") + len("write noise.raw all")
    deck = deck[:start] + "tran 0.1n 6.6u 0 0.25n\nlet vd = v(x1.detp) - v(x1.detn)\nwrdata det.txt vd\n" + deck[end:]
    params = {"vdd": tt["vdd"], **tt["params"]}
    spice.batch(benchrun.header(tt, params, extracted) + deck, tmp_path / "tran", name="run.sp")
    assert rms(tmp_path / "tran" / "det.txt", 200e-9) * 1e6 == pytest.approx(got["vn_det_uv"], rel=0.25)
