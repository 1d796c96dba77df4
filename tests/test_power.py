# Supply power bench

import os
import re
import shutil
from pathlib import Path

import pytest

from dawnotch import power, tb


def setup(band=5):
    return tb.Setup(lo=1.2e9, range_name="hi", lp=12e-9, header=(".param vdd=1.2",),
                    includes=(Path("/x/dawnotch.sp"),), band=band)


def test_deck_takes_lp_and_band_from_the_setup():
    text = power.deck(setup())
    assert re.search(r"(?m)^Lp rfin lp 1.2e-08$", text)
    resistance = float(re.search(r"(?m)^Rlp lp rfout (\S+)$", text)[1])
    assert resistance == pytest.approx(2*3.141592653589793*1.2e9*12e-9/20)
    assert re.search(r"(?m)^Xdut rfin rfout ckp ckn vdd vdd 0 vdd 0 vdd vdd vdd vss dawnotch$", text)
    assert "fclk=2400000000" in text


def test_average_covers_whole_periods():
    text = power.deck(setup())
    start, stop = (float(value) for value in re.search(r"avg supply_mw from=(\S+) to=(\S+)", text).groups())
    assert start == pytest.approx(20e-9)
    periods = (stop - start)*1.2e9
    assert periods == pytest.approx(round(periods), abs=1e-6) and periods >= 40


def test_power_line_is_read(tmp_path):
    log = tmp_path/"run.log"
    log.write_text("Circuit: x\npower_mw = 1.234500e+01\nngspice done\n")
    assert power.read_power(log) == pytest.approx(12.345)


@pytest.mark.parametrize("text, message", [("nothing here\n", "0 power_mw lines"),
                                           ("power_mw = 3\npower_mw = 4\n", "2 power_mw lines"),
                                           ("power_mw = abc\n", "not a number"),
                                           ("power_mw = -2\n", "not a positive power")])
def test_bad_power_lines_fail(tmp_path, text, message):
    log = tmp_path/"run.log"
    log.write_text(text)
    with pytest.raises(tb.BenchError, match=message):
        power.read_power(log)


# Split by supply

TOP = """* top
.subckt dawnotch RFIN RFOUT CKP CKN RANGE EN VDD VSS
Xclkbuf CKP CKN EN CK CKB VDD VSS clkbuf
Xdivider CK CKB I IB Q QB VDD VSS divider
Xphasegen I IB Q QB EN P0 P1 P2 P3 VDD
+ VSS phasegen
Xpredrv0 P0 G0 VDD VSS predrv
Xcore N1 N2 G0 G1 G2 G3 VDD VSS core
Xcoupling RFIN N1 N2 RFOUT RANGE VDD VSS coupling
.ends dawnotch
"""


def test_split_puts_each_block_on_its_group():
    lines = power.split_top(TOP)
    assert lines[0] == ".subckt dawnotch RFIN RFOUT CKP CKN RANGE EN VDD VSS" and lines[-1] == ".ends dawnotch"
    assert {"Vclock VDD vdd_clock 0", "Vdrive VDD vdd_drive 0", "Vsignal VDD vdd_signal 0"} <= set(lines)
    assert "Xphasegen I IB Q QB EN P0 P1 P2 P3 vdd_clock VSS phasegen" in lines
    assert "Xpredrv0 P0 G0 vdd_drive VSS predrv" in lines
    assert "Xcore N1 N2 G0 G1 G2 G3 vdd_drive VSS core" in lines
    assert "Xcoupling RFIN N1 N2 RFOUT RANGE vdd_signal VSS coupling" in lines
    assert not any(" VDD " in line for line in lines if line.startswith("X"))


@pytest.mark.parametrize("text, message", [
    (TOP.replace("Xcore N1", "Xextra N1 N2 VDD VSS spare\nXcore N1"), "spare"),
    (TOP.replace("Xcore N1", "Rbleed VDD VSS 1k\nXcore N1"), "no block"),
    (TOP.replace("dawnotch", "other"), "no .subckt dawnotch"),
    (TOP.replace(" VDD VSS\n", " VSS\n", 1), "no VDD port"),
])
def test_split_of_a_top_level_it_cannot_group_fails(text, message):
    with pytest.raises(tb.BenchError, match=message):
        power.split_top(text)


def test_split_deck_replaces_the_top_level_and_measures_each_group(tmp_path):
    top = tmp_path / "dawnotch.sp"
    top.write_text(TOP)
    other = tmp_path / "core.sp"
    other.write_text("* core\n.subckt core N1 N2 G0 G1 G2 G3 VDD VSS\n.ends core\n")
    text = power.deck(tb.Setup(lo=1.2e9, range_name="hi", lp=12e-9, header=(".param vdd=1.2",),
                               includes=(top, other), band=5), TOP)
    assert f".include {other}" in text and f".include {top}" not in text
    assert text.count(".subckt dawnotch") == 1
    assert re.search(r"(?m)^Xdut rfin rfout ckp ckn vdd vdd 0 vdd 0 vdd vdd vdd vss dawnotch$", text)
    for group in ("clock", "drive", "signal"):
        assert f"let {group}_supply = v(vdd)*i(v.xdut.v{group})*1e3" in text
        assert f'echo "{group}_mw = $&{group}"' in text
    assert text.index("meas tran clock avg") > text.index("tran 2e-12")


def test_top_file_is_the_one_that_defines_the_top_level(tmp_path):
    top = tmp_path / "dawnotch.sp"
    top.write_text(TOP)
    other = tmp_path / "core.sp"
    other.write_text("* core\n.subckt core N1 VDD VSS\n.ends core\n")
    assert power.top_file((other, top)) == top
    with pytest.raises(tb.BenchError, match="0 included files"):
        power.top_file((other,))


def test_split_lines_are_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("power_mw = 1.000e+01\nclock_mw = 2.500e+00\ndrive_mw = 7.400e+00\nsignal_mw = 2.0e-03\n")
    assert power.read_split(log, 10.0) == pytest.approx({"clock_mw": 2.5, "drive_mw": 7.4, "signal_mw": 0.002})
    log.write_text("clock_mw = 2.5\ndrive_mw = 7.5\nsignal_mw = -1.8e-06\n")
    assert power.read_split(log, 10.0)["signal_mw"] == pytest.approx(-1.8e-06)


@pytest.mark.parametrize("text, message", [
    ("clock_mw = 2.5\ndrive_mw = 7.4\n", "0 signal_mw lines"),
    ("clock_mw = 2.5\nclock_mw = 2.5\ndrive_mw = 7.4\nsignal_mw = 0\n", "2 clock_mw lines"),
    ("clock_mw = abc\ndrive_mw = 7.4\nsignal_mw = 0\n", "not a number"),
    ("clock_mw = -1e+09\ndrive_mw = 7.4\nsignal_mw = 0\n", "not a power"),
    ("clock_mw = 2.5\ndrive_mw = 7.5\nsignal_mw = -0.3\n", "not a power"),
    ("clock_mw = 7.4\ndrive_mw = 2.5\nsignal_mw = 3.0\n", "add up to 12.9"),
    ("clock_mw = 1.0\ndrive_mw = 2.5\nsignal_mw = 0\n", "add up to 3.5"),
])
def test_bad_split_lines_fail(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(tb.BenchError, match=message):
        power.read_split(log, 10.0)


def test_band_code_is_checked():
    with pytest.raises(tb.BenchError, match="BAND code"):
        tb.band_nodes(16)
    assert tb.band_nodes(6) == ["0", "vdd", "vdd", "0"]


# Sweep against the LO on a stand-in simulator

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    for folder in ("spice", "benches", "design", "build/layout"):
        (root / folder).mkdir(parents=True)
    ports = {"dawnotch": "RFIN RFOUT CKP CKN RANGE EN VDD VSS", "core": "N1 N2 G0 G1 G2 G3 VDD VSS",
             "coupling": "RFIN N1 N2 RFOUT RANGE VDD VSS"}
    for name, pins in ports.items():
        (root / "spice" / f"{name}.sp").write_text(f"* {name}\n.subckt {name} {pins}\n.ends {name}\n")
    (root / "build/layout/core_merged.spice").write_text("* extracted\n.subckt core N1 N2 G0 G1 G2 G3 VDD VSS\n.ends\n")
    (root / "benches" / "stimulus.sp").write_text("* stimulus\n.subckt benchclock CKP CKN VSS fclk=2e9 amp=0.6\n.ends\n")
    shutil.copy(CASES / "tb_network_range.toml", root / "design" / "network.toml")
    shutil.copy(CASES / "bands_good.toml", root / "design" / "bands.toml")

    init = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* kit start-up\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return root


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Stand-in that prints 5 mW for each GHz of LO, read from the bench clock at twice the LO."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n"
                       "fclk=$(sed -n 's/^Xclock .* fclk=\\([0-9.e+]*\\) .*/\\1/p' \"$2\")\n"
                       "case \"$(pwd)\" in *\"$FAKE_FAILING\"*) echo 'Error: timestep too small'; exit 1;; esac\n"
                       "python3 -c \"print(f'power_mw = {2.5e-9 * $fclk:.6e}')\"\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_FAILING", "no folder of this name")
    return monkeypatch


def test_sweep_plan_takes_each_band_from_the_table(project):
    plan = power.sweep_plan(project)
    assert [(point.range_name, point.lo, point.band) for point in plan] == [
        ("lo", 0.4e9, 0), ("lo", 0.6e9, 1), ("lo", 0.8e9, 2), ("hi", 0.8e9, 0), ("hi", 1.0e9, 4), ("hi", 1.2e9, 4)]
    assert len({point.name for point in plan}) == len(plan)


def test_sweep_reads_each_run(project, fake_ngspice, tmp_path):
    results = power.sweep(project, tmp_path / "runs")
    found = {(point.range_name, point.lo): power_mw for point, power_mw, _ in results}
    assert found == pytest.approx({("lo", 0.4e9): 2.0, ("lo", 0.6e9): 3.0, ("lo", 0.8e9): 4.0,
                                   ("hi", 0.8e9): 4.0, ("hi", 1.0e9): 5.0, ("hi", 1.2e9): 6.0})
    deck = (tmp_path / "runs" / "lo_800mhz" / "deck.sp").read_text()
    assert re.search(r"(?m)^Xdut rfin rfout ckp ckn 0 0 vdd 0 0 vdd vdd vdd vss dawnotch$", deck)
    assert "core_merged.spice" in deck and "spice/core.sp" not in deck


def test_one_failed_run_fails_the_sweep(project, fake_ngspice, tmp_path):
    fake_ngspice.setenv("FAKE_FAILING", "hi_1000mhz")
    with pytest.raises(tb.BenchError, match="hi_1000mhz"):
        power.sweep(project, tmp_path / "runs")


def test_sweep_needs_the_extracted_core(project, fake_ngspice, tmp_path):
    (project / "build/layout/core_merged.spice").unlink()
    with pytest.raises(tb.BenchError, match="make core-netlist"):
        power.sweep(project, tmp_path / "runs")


def test_record_lists_every_point():
    points = [power.Point("lo", 0.4e9, 0), power.Point("hi", 1.2e9, 15)]
    text = power.record([(points[0], 3.861, 40.0), (points[1], 11.394, 90.0)], "abc1234")
    assert "| 0.4 | lo | 0 | 3.86 | 40 |" in text and "| 1.2 | hi | 15 | 11.39 | 90 |" in text
    assert "make power-sweep" in text and "abc1234" in text and "tt" in text
