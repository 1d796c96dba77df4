# Long two-tone run tests

import math
import os
import re
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dawnotch import iip3, tb, tonefit

CASES = Path(__file__).parent / "cases"

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
"""

# Header that signoff sim wrote for a command bench at ss_hot, with the kit folder as KIT
SIGNOFF_SS_HOT = """* ss_hot
.lib KIT/cornerMOSlv.lib mos_ss
.lib KIT/cornerMOShv.lib mos_ss
.lib KIT/cornerRES.lib res_wcs
.lib KIT/cornerCAP.lib cap_wcs
.lib KIT/cornerHBT.lib hbt_wcs
.lib KIT/cornerDIO.lib dio_ss
.include KIT/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 method=gear
.temp 85
.param vdd=1.08"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    for folder in ("spice", "benches", "design", "signoff", "build/layout"):
        (root / folder).mkdir(parents=True)
    (root / "spice" / "dawnotch.sp").write_text(
        "* dawnotch\n.subckt dawnotch RFIN RFOUT CKP CKN RANGE B0 B1 B2 B3 EN VDD VSS\nXc N1 N2 core\n.ends\n")
    (root / "spice" / "core.sp").write_text("* core\n.subckt core N1 N2\n.ends core\n")
    (root / "build" / "layout" / "core_merged.spice").write_text("* core\n.subckt core N1 N2\nC1 N1 N2 1p\n.ends core\n")
    (root / "benches" / "stimulus.sp").write_text("* stimulus\n.subckt benchclock CKP CKN VSS fclk=2e9 amp=0.6\n.ends\n")
    shutil.copy(CASES / "tb_network_range.toml", root / "design" / "network.toml")
    shutil.copy(CASES / "bands_good.toml", root / "design" / "bands.toml")
    (root / "signoff" / "dawnotch.limits.toml").write_text(LIMITS)
    (root / "signoff" / "dawnotch.toml").write_text('[spice]\noptions = "reltol=1e-4 method=gear"\n')
    monkeypatch.setattr(iip3, "commit", lambda root: "abc1234")
    return root


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """The kit's start-up file and a stand-in ngspice on the PATH."""
    init = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* kit start-up\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return monkeypatch


def envelope(expression, time):
    """Value of the deck's ramp expression at one time, in Python."""
    condition, rising, _ = re.fullmatch(r"\(time < (\S+) \? (.*) : (1)\)", expression).groups()
    if time >= float(condition):
        return 1.0
    return eval(rising.replace("time", repr(float(time))), {"sin": math.sin})


# Corner headers

def test_header_matches_signoff():
    print("comparing the ss_hot header with the one signoff wrote")
    corner = iip3.read_corners_text(LIMITS)[1]
    header = iip3.corner_header(corner, "reltol=1e-4 method=gear", "/pdk")
    assert "\n".join(header) == SIGNOFF_SS_HOT.replace("KIT", "/pdk/ihp-sg13g2/libs.tech/ngspice/models")


def test_typical_corner_takes_typical_passives():
    corner = iip3.read_corners_text(LIMITS)[0]
    header = "\n".join(iip3.corner_header(corner, "reltol=1e-4", "/pdk"))
    for line in ["cornerMOSlv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ", "cornerHBT.lib hbt_typ",
                 "cornerDIO.lib dio_tt", ".temp 27", ".param vdd=1.2"]:
        assert line in header


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[corner\\]\\]"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n', "no temp"),
    ("[[corner\n", "can't be read"),
])
def test_bad_corner_table_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(tb.BenchError, match=message):
        iip3.read_corners(path)


def test_missing_spice_options_fail(tmp_path):
    path = tmp_path / "dawnotch.toml"
    path.write_text("[models]\n")
    with pytest.raises(tb.BenchError, match="no \\[spice\\] options"):
        iip3.spice_options(path)


# Tone ramp

def test_ramp_rises_smoothly_to_one():
    expression = tb.ramp_expression(tb.IIP3_RAMP)
    times = np.linspace(0, tb.IIP3_RAMP, 201)
    values = np.array([envelope(expression, time) for time in times])
    print(f"ramp from {values[0]:.2e} to {values[-1]:.6f}")
    assert values[0] == pytest.approx(0, abs=1e-12)
    assert values[-1] == pytest.approx(1, abs=1e-6)
    assert np.all(np.diff(values) >= 0)
    assert envelope(expression, 2 * tb.IIP3_RAMP) == 1.0


def test_ramped_deck_feeds_the_source_resistor_through_the_ramp():
    setup = tb.Setup(lo=1e9, range_name="hi", lp=3.2e-9, header=(), includes=(), ramp=tb.IIP3_RAMP)
    text = tb.deck("ramp", setup, [tb.Tone(1.04e9, -10), tb.Tone(1.08e9, -10)], 1)
    assert re.search(r"(?m)^Bramp ramped 0 v=v\(src2\)\*\(time < ", text)
    assert re.search(r"(?m)^Rsource ramped rfin 50$", text)
    plain = tb.deck("plain", tb.Setup(lo=1e9, range_name="hi", lp=3.2e-9, header=(), includes=()),
                    [tb.Tone(1.04e9, -10)], 1)
    assert "Bramp" not in plain and re.search(r"(?m)^Rsource src1 rfin 50$", plain)


def test_ramp_into_the_fit_window_fails(tmp_path):
    setup = tb.Setup(lo=1e9, range_name="hi", lp=3.2e-9, header=(), includes=(), ramp=160e-9)
    with pytest.raises(tb.BenchError, match="runs into the fit window"):
        tb.measure(setup, tmp_path, {"twotone": tb.two_tone_plan(1e9, -10)}, "ramp")


# Drift

def pair_record(decay):
    """A pair whose product at the LO decays with the given time constant, or holds for zero."""
    time = np.arange(0, 200e-9, 5e-12)
    level = np.exp(-time / decay) if decay else np.ones_like(time)
    value = 1e-6 * level * np.cos(2 * np.pi * 1e9 * time) + 1e-3 * np.cos(2 * np.pi * 1.04e9 * time)
    return (time, value), (time, -value)


def test_drift_of_a_settled_product_is_zero():
    frequencies = tb.two_tone_plan(1e9, -10)[1]
    assert tonefit.drift_db(*pair_record(0), frequencies, 1e9, frequencies[0]) == pytest.approx(0, abs=1e-6)


def test_drift_reads_a_decaying_product():
    frequencies = tb.two_tone_plan(1e9, -10)[1]
    drift = tonefit.drift_db(*pair_record(27e-9), frequencies, 1e9, frequencies[0])
    print(f"drift of a product that decays with 27 ns: {drift:.2f} dB")
    assert drift == pytest.approx(20 * math.log10(math.exp(-25e-9 / 27e-9)), abs=0.3)


# Whole run with the stand-in ngspice

def test_long_run_known_answer(project, fake, capsys):
    fake.setenv("FAKE_NGSPICE_MODE", "cubic")
    assert iip3.main(["--root", str(project), "--record", "runs/iip3"]) == 0
    print(capsys.readouterr().out)

    record = tomllib.loads((project / "runs" / "iip3.toml").read_text())
    assert record["runs"] == 2 * 2 * (1 + len(iip3.POWERS_DBM))
    assert record["generator"] == iip3.GENERATOR and record["commit"] == "abc1234"

    # IIP3 of 0.4 s - 0.5 s^3 for a source of open-circuit amplitude s
    expected = tonefit.available_dbm(math.sqrt(4 * 0.4 / (3 * 0.5)))
    assert set(record["corner"]) == {"tt", "ss_hot"}
    for corner in record["corner"].values():
        assert corner["slope_db_per_db"] == pytest.approx(3, abs=0.01)
        assert [point["input_dbm"] for point in corner["point"]] == list(iip3.POWERS_DBM)
        for point in corner["point"]:
            assert point["iip3_dbm"] == pytest.approx(expected, abs=0.05)
            assert point["im3_drift_db"] == pytest.approx(0, abs=0.01)

    markdown = (project / "runs" / "iip3.md").read_text()
    assert markdown.startswith("# IIP3 at every corner") and "Generated by make iip3" in markdown
    assert "commit abc1234" in markdown and "| ss_hot | -4 |" in markdown


def test_one_corner_only(project, fake):
    fake.setenv("FAKE_NGSPICE_MODE", "cubic")
    assert iip3.main(["--root", str(project), "--corner", "ss_hot"]) == 0
    record = tomllib.loads((project / "runs" / "iip3.toml").read_text())
    assert set(record["corner"]) == {"ss_hot"}
    deck = (project / "build" / "iip3" / "ss_hot" / "small_plus" / "deck.sp").read_text()
    assert ".lib " in deck and "cornerMOSlv.lib mos_ss" in deck and ".temp 85" in deck
    assert f".include {project / 'build' / 'layout' / 'core_merged.spice'}" in deck
    assert "spice/core.sp" not in deck


def test_unknown_corner_fails(project, fake, capsys):
    assert iip3.main(["--root", str(project), "--corner", "nocorner"]) == 1
    assert "no corner nocorner" in capsys.readouterr().err


@pytest.mark.parametrize("mode", ["fail", "crash", "short"])
def test_failed_simulation_writes_no_record(project, fake, capsys, mode):
    fake.setenv("FAKE_NGSPICE_MODE", mode)
    assert iip3.main(["--root", str(project), "--corner", "tt"]) == 1
    assert "error:" in capsys.readouterr().err
    assert not (project / "runs" / "iip3.md").exists() and not (project / "runs" / "iip3.toml").exists()


def test_missing_netlist_fails(project, fake, capsys):
    (project / "build" / "layout" / "core_merged.spice").unlink()
    assert iip3.main(["--root", str(project)]) == 1
    assert "core_merged.spice is missing" in capsys.readouterr().err


def test_refit_keeps_the_run_and_the_part_written_by_hand(project, fake):
    fake.setenv("FAKE_NGSPICE_MODE", "cubic")
    assert iip3.main(["--root", str(project), "--corner", "tt"]) == 0
    markdown = project / "runs" / "iip3.md"
    markdown.write_text(markdown.read_text() + "\n## Notes\n\nKept text.\n")
    before = tomllib.loads((project / "runs" / "iip3.toml").read_text())

    # break ngspice, so that a refit that simulated would fail
    fake.setenv("FAKE_NGSPICE_MODE", "crash")
    assert iip3.main(["--root", str(project), "--corner", "tt", "--refit"]) == 0
    after = tomllib.loads((project / "runs" / "iip3.toml").read_text())
    assert after["cpu_s"] == before["cpu_s"] and after["commit"] == before["commit"]
    assert after["corner"] == before["corner"]
    text = markdown.read_text()
    assert text.count(iip3.KEPT) == 1 and text.endswith("\n## Notes\n\nKept text.\n")


def test_refit_without_a_record_fails(project, fake, capsys):
    assert iip3.main(["--root", str(project), "--corner", "tt", "--refit"]) == 1
    assert "iip3.toml can't be read" in capsys.readouterr().err
