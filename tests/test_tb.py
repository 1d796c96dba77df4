# Testbench runner tests

import dataclasses
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from dawnotch import tb, tonefit
from dawnotch.tb import BenchError, Setup, Tone

CASES = Path(__file__).parent / "cases"
LP = 3.2e-9


def sources(text):
    """(amplitude, frequency, phase) of every tone source in a deck."""
    found = re.findall(r"(?m)^Vtone\d+ \S+ \S+ dc 0 sin\(0 (\S+) (\S+) 0 0 (\S+)\)$", text)
    return [(float(amplitude), float(frequency), float(phase)) for amplitude, frequency, phase in found]


def element(text, name):
    return re.search(rf"(?m)^{name} .*$", text)[0].split()


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A PDK_ROOT holding only the start-up file that the runner copies."""
    init = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* kit start-up\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path / "pdk"


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "spice").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "design").mkdir()
    for name, body in {
        "dawnotch": "Xc N1 N2 G0 G1 G2 G3 VDD VSS core",
        "core": "Xb1 N1 G0 G1 G2 G3 VDD VSS bank",
        "bank": "R1 N VSS 1k",
    }.items():
        ports = {"dawnotch": "RFIN RFOUT CKP CKN RANGE EN VDD VSS", "core": "N1 N2 G0 G1 G2 G3 VDD VSS",
                 "bank": "N S0 S1 S2 S3 VDD VSS"}[name]
        (root / "spice" / f"{name}.sp").write_text(f"* {name}\n.subckt {name} {ports}\n{body}\n.ends {name}\n")
    (root / "spice" / "notes.sp").write_text("* no subcircuit here\n")
    (root / "benches" / "stimulus.sp").write_text("* stimulus\n.subckt benchclock CKP CKN VSS fclk=2e9 amp=0.6\n.ends\n")
    shutil.copy(CASES / "tb_network_range.toml", root / "design" / "network.toml")
    shutil.copy(CASES / "bands_good.toml", root / "design" / "bands.toml")
    return root


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    folder = tmp_path / "corner"
    folder.mkdir()
    (folder / "header.spice").write_text("* ss_hot\n.temp 85\n.param vdd=1.08\n")
    (folder / "cells.spice").write_text("* The cells of bench tb\n.subckt bank N S0 S1 S2 S3 VDD VSS\n.ends bank\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    return folder


def simple_setup(lo=1.0e9, range_name="hi"):
    return Setup(lo=lo, range_name=range_name, lp=LP, header=(".param vdd=1.2",), includes=(Path("/x/dawnotch.sp"),))


# Deck text

def test_typical_header(kit):
    header = "\n".join(tb.typical_header())
    for line in ["cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerCAP.lib cap_typ", "cornerRES.lib res_typ",
                 "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_tt", ".temp 27", ".param vdd=1.2"]:
        assert line in header
    assert f"{kit}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" in header


def test_pair_decks_invert_every_tone():
    tones = [Tone(1.0e9, -30), Tone(1.06e9, -5)]
    plus = sources(tb.deck("plus", simple_setup(), tones, 1))
    minus = sources(tb.deck("minus", simple_setup(), tones, -1))
    assert [amplitude for amplitude, _, _ in plus] == pytest.approx([0.02, tonefit.source_amplitude(-5)], rel=1e-9)
    assert [amplitude for amplitude, _, _ in minus] == pytest.approx([-0.02, -tonefit.source_amplitude(-5)], rel=1e-9)
    assert [frequency for _, frequency, _ in plus] == [1.0e9, 1.06e9]
    assert [frequency for _, frequency, _ in minus] == [1.0e9, 1.06e9]


def test_tones_are_cosines_at_time_zero():
    text = tb.deck("phase", simple_setup(), [Tone(1.0e9, -30), Tone(1.04e9, -10)], 1)
    assert all(phase == 90 for _, _, phase in sources(text))
    assert re.search(r"(?m)^Rsource src2 rfin 50$", text)
    assert re.search(r"(?m)^Vtone1 src1 0 ", text) and re.search(r"(?m)^Vtone2 src2 src1 ", text)


@pytest.mark.parametrize("lo", [1.0e9, 0.6e9])
def test_lp_resistor_gives_q_of_20(lo):
    text = tb.deck("lp", simple_setup(lo), [Tone(lo, -30)], 1)
    inductance = float(element(text, "Lp")[3])
    resistance = float(element(text, "Rlp")[3])
    assert inductance == pytest.approx(LP, rel=1e-9)
    assert 2 * math.pi * lo * inductance / resistance == pytest.approx(20, rel=1e-9)
    assert element(text, "Lp")[1:3] == ["rfin", "lp"] and element(text, "Rlp")[1:3] == ["lp", "rfout"]


@pytest.mark.parametrize("range_name, node", [("hi", "vdd"), ("lo", "0")])
def test_range_enable_and_ready_pins(range_name, node):
    text = tb.deck("pins", simple_setup(range_name=range_name), [Tone(1.0e9, -30)], 1)
    assert element(text, "Xdut") == ["Xdut", "rfin", "rfout", "ckp", "ckn", node, "0", "0", "0", "0", "vdd", "vdd", "vdd",
                                     "vss", "dawnotch"]
    assert element(text, "Rload") == ["Rload", "rfout", "0", "50"]


def test_clock_and_transient(monkeypatch):
    monkeypatch.delenv(tb.SUPPLY_VARIABLE, raising=False)
    text = tb.deck("clock", simple_setup(0.6e9), [Tone(0.6e9, -30)], 1)
    assert element(text, "Xclock") == ["Xclock", "ckp", "ckn", "0", "benchclock", "fclk=1200000000", "amp=0.6"]
    # the run starts from the operating point with the divider in one legal state
    fields = element(text, "tran")
    assert "uic" not in fields
    step, stop, start, limit = (float(field) for field in fields[1:])
    assert stop == pytest.approx(tb.STOP)
    assert stop - start == pytest.approx(52 / 0.6e9, rel=1e-9)
    assert step == limit == pytest.approx(8e-12)
    assert "set num_threads=1" in text and "save v(rfout)" in text
    assert element(text, "Vsupply") == ["Vsupply", "supply", "0", "{vdd}"]
    starts = [line.split() for line in text.splitlines() if line.startswith(".ic ")]
    assert starts == [[".ic", "v(xdut.xdivider.xl1.a)={vdd}", "v(xdut.xdivider.xl1.ab)=0", "v(xdut.xdivider.xl2.a)={vdd}",
                       "v(xdut.xdivider.xl2.ab)=0"], [".ic", "v(vdd)={vdd}", "v(vss)=0"]]


# Includes

def test_own_mode_includes_every_block(project):
    names = [path.name for path in tb.project_includes(project / "spice")]
    assert names == ["bank.sp", "core.sp", "dawnotch.sp"]


def test_signoff_mode_takes_leaf_cells_from_the_netlist(project, signoff):
    setup, folder = tb.signoff_setup(project, None)
    text = tb.deck("signoff", setup, [Tone(1.0e9, -30)], 1)
    includes = re.findall(r"(?m)^\.include (\S+)$", text)
    assert includes[0] == str(signoff / "header.spice")
    assert includes[1] == str(signoff / "cells.spice")
    assert [Path(path).name for path in includes[2:]] == ["core.sp", "dawnotch.sp", "stimulus.sp"]
    assert folder == signoff
    assert setup.lp == pytest.approx(3.2e-9) and setup.range_name == "hi" and setup.lo == 1.0e9
    assert ".lib" not in text and ".temp" not in text


def test_netlist_includes_are_followed(project, signoff):
    (signoff / "more.spice").write_text(".subckt core N1 N2 G0 G1 G2 G3 VDD VSS\n.ends core\n")
    (signoff / "cells.spice").write_text(".subckt bank N S0 S1 S2 S3 VDD VSS\n.ends bank\n.include more.spice\n")
    setup, _ = tb.signoff_setup(project, None)
    assert [path.name for path in setup.includes[1:]] == ["dawnotch.sp", "stimulus.sp"]


def test_duplicate_subcircuit_fails(project):
    (project / "spice" / "other.sp").write_text(".subckt core A B\n.ends core\n")
    with pytest.raises(BenchError, match="core is defined in both"):
        tb.project_includes(project / "spice")


def test_file_split_between_netlist_and_project_fails(project):
    (project / "spice" / "bank.sp").write_text(".subckt bank N\n.ends\n.subckt extra A\n.ends\n")
    with pytest.raises(BenchError, match="which the netlist also defines"):
        tb.project_includes(project / "spice", {"bank"})


def test_missing_top_level_fails(project):
    (project / "spice" / "dawnotch.sp").unlink()
    with pytest.raises(BenchError, match="no subcircuit dawnotch"):
        tb.project_includes(project / "spice")


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_signoff_variable_missing_fails(project, signoff, monkeypatch, missing):
    monkeypatch.delenv(missing)
    with pytest.raises(BenchError, match=missing):
        tb.signoff_setup(project, None)


def test_signoff_file_missing_fails(project, signoff):
    (signoff / "cells.spice").unlink()
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        tb.signoff_setup(project, None)


# Network file

def test_network_values():
    assert tb.read_lp(CASES / "tb_network_range.toml", "hi") == pytest.approx(3.2e-9)
    assert tb.read_lp(CASES / "tb_network_range.toml", "lo") == pytest.approx(8.9e-9)


def test_shared_lp_unless_the_range_has_its_own():
    assert tb.read_lp(CASES / "tb_network_shared.toml", "hi") == pytest.approx(2.7684e-8)
    assert tb.read_lp(CASES / "tb_network_shared.toml", "lo") == pytest.approx(3.1e-8)


@pytest.mark.parametrize("name, range_name, message", [
    ("tb_network_missing.toml", "hi", "missing"),
    ("tb_network_garbled.toml", "hi", "not valid TOML"),
    ("tb_network_no_lo.toml", "lo", r"no lp_h in \[range.lo\] or \[shared\]"),
    ("tb_network_bad_value.toml", "hi", "must be a number"),
    ("tb_network_bad_value.toml", "lo", "not an inductance"),
    ("tb_network_wrong_unit.toml", "hi", "not an inductance"),
])
def test_bad_network_fails(name, range_name, message):
    with pytest.raises(BenchError, match=message):
        tb.read_lp(CASES / name, range_name)


def test_override_replaces_network(tmp_path):
    assert tb.choose_lp(tmp_path, "hi", 4.7e-9) == pytest.approx(4.7e-9)
    with pytest.raises(BenchError, match="give it with --lp"):
        tb.choose_lp(tmp_path, "hi", None)


def test_tone_list():
    assert tb.parse_tones("1.0e9:-30, 1.06e9:-5") == [Tone(1.0e9, -30), Tone(1.06e9, -5)]
    for text in ["", "1e9", "1e9:-30:2", "1e9:loud", "-1e9:-30", "1e9:nan"]:
        with pytest.raises(BenchError):
            tb.parse_tones(text)


# Simulation results

def write_result(folder, log="ngspice done\n", stop=250e-9, rows=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    if rows:
        time = np.arange(stop - 2e-9, stop + 1e-15, 5e-12)
        np.savetxt(folder / "rfout.txt", np.column_stack([time, np.cos(2 * np.pi * 1e9 * time)]), fmt="%.12e")
    return folder


def test_good_run_is_read(tmp_path):
    time, value = tb.check_run(write_result(tmp_path / "run"), 0)
    assert time[-1] == pytest.approx(250e-9) and value.size == time.size


@pytest.mark.parametrize("log, code, rows, stop, message", [
    ("", 1, True, 250e-9, "exited with code 1"),
    ("doAnalyses: TRAN:  Timestep too small\n", 0, True, 250e-9, "Timestep too small"),
    ("Error: no such vector v(rfout)\n", 0, True, 200e-9, "no such vector"),
    ("simulation(s) aborted\n", 0, True, 200e-9, "aborted"),
    ("", 0, False, 200e-9, "no such file"),
    ("", 0, True, 190e-9, "before the stop time"),
])
def test_failed_run_fails(tmp_path, log, code, rows, stop, message):
    folder = write_result(tmp_path / "run", log, stop, rows)
    with pytest.raises(BenchError, match=message):
        tb.check_run(folder, code, 200e-9)


def test_empty_output_fails(tmp_path):
    folder = write_result(tmp_path / "run", rows=False)
    (folder / "rfout.txt").write_text("")
    with pytest.raises(BenchError, match="no samples"):
        tb.check_run(folder, 0)


# Whole benches on a stand-in simulator

@pytest.fixture
def fake(tmp_path, monkeypatch, kit):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return monkeypatch


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_tb_bench_known_answer(project, signoff, fake, capsys):
    fake.setenv("FAKE_NGSPICE_MODE", "filter")
    assert tb.main(["--bench", "tb", "--root", str(project)]) == 0
    out = capsys.readouterr().out
    result = figures(out)
    assert set(result) == {"selectivity_db", "gain_drop_db", "il_1000_db", "cpu_s"}
    assert all(" = " in line for line in out.strip().splitlines())
    assert result["selectivity_db"] == pytest.approx(20.0, abs=0.01)
    assert result["gain_drop_db"] == pytest.approx(0.5, abs=0.01)
    assert result["il_1000_db"] == pytest.approx(-20 * math.log10(0.8), abs=0.01)
    assert "small_plus" in (signoff / "cpu.log").read_text()
    assert sorted(path.name for path in signoff.glob("*_*") if path.is_dir()) == [
        "blocker_minus", "blocker_plus", "small_minus", "small_plus"]


def test_iip3_bench_known_answer(project, signoff, fake, capsys):
    fake.setenv("FAKE_NGSPICE_MODE", "cubic")
    assert tb.main(["--bench", "iip3", "--root", str(project)]) == 0
    result = figures(capsys.readouterr().out)

    # IIP3 of 0.4 s - 0.5 s^3 for a source of open-circuit amplitude s
    intercept = 4 * 0.4 / (3 * 0.5)
    assert result["iip3_dbm"] == pytest.approx(tonefit.available_dbm(math.sqrt(intercept)), abs=0.05)
    assert result["gain_lo_db"] == pytest.approx(20 * math.log10(0.8), abs=0.02)
    assert result["im3_drift_db"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("mode", ["fail", "crash", "short"])
def test_failed_simulation_fails_the_bench(project, signoff, fake, capsys, mode):
    fake.setenv("FAKE_NGSPICE_MODE", mode)
    assert tb.main(["--bench", "tb", "--root", str(project)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error:" in captured.err


def test_own_mode_prints_each_tone(project, fake, capsys):
    fake.setenv("FAKE_NGSPICE_MODE", "filter")
    assert tb.main(["--lo", "1.0e9", "--range", "hi", "--tones", "1.0e9:-30,1.06e9:-30", "--root", str(project),
                    "--core", "schematic"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"tone +1000\.000 MHz: source +-30\.00 dBm, S21 +-1\.938 dB at +-30\.00 deg, output +-31\.938 dBm", out)
    folder = project / "build" / "tb" / "schematic_hi_1000mhz_8ps_150ns_trtol14_reltol0.001"
    assert (folder / "tones_minus" / "deck.sp").is_file()
    assert (folder / "tones_plus" / ".spiceinit").read_text().startswith("* kit start-up")


def test_own_mode_takes_the_extracted_core(project, fake, capsys):
    fake.setenv("FAKE_NGSPICE_MODE", "filter")
    netlist = project / "build" / "layout" / "core_merged.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt core N1 N2 G0 G1 G2 G3 VDD VSS\n.ends core\n")
    assert tb.main(["--lo", "1.0e9", "--range", "hi", "--tones", "1.0e9:-30", "--root", str(project)]) == 0
    deck = (project / "build" / "tb" / "extracted_hi_1000mhz_8ps_150ns_trtol14_reltol0.001" / "tones_plus" / "deck.sp").read_text()
    includes = [Path(path).name for path in re.findall(r"(?m)^\.include (\S+)$", deck)]
    assert includes == ["core_merged.spice", "bank.sp", "dawnotch.sp", "stimulus.sp"]


def test_own_mode_without_the_extracted_core_fails(project, capsys):
    assert tb.main(["--lo", "1.0e9", "--range", "hi", "--tones", "1.0e9:-30", "--root", str(project)]) == 1
    assert "make core-netlist" in capsys.readouterr().err


def test_own_mode_refuses_close_tones(project, fake, capsys):
    assert tb.main(["--lo", "1.0e9", "--range", "hi", "--tones", "1.0e9:-30,1.01e9:-30", "--root", str(project),
                    "--core", "schematic"]) == 1
    assert "closer than LO/50" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_signoff_mode_without_environment_fails(project, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert tb.main(["--bench", "tb", "--root", str(project)]) == 1
    assert capsys.readouterr().out == ""


def test_shorter_fit_window_records_fewer_periods():
    setup = dataclasses.replace(simple_setup(0.6e9, "lo"), periods=25)
    fields = element(tb.deck("window", setup, [Tone(0.6e9, -30)], 1), "tran")
    stop, start = float(fields[2]), float(fields[3])
    assert stop - start == pytest.approx(27 / 0.6e9, rel=1e-9)



def test_supply_through_the_package_by_default(monkeypatch):
    monkeypatch.delenv(tb.SUPPLY_VARIABLE, raising=False)
    lines = tb.supply_lines()
    assert any(line.startswith("Lsupply") for line in lines)
    assert any(line.startswith("Lground") for line in lines)


def test_supply_through_a_pad():
    lines = tb.supply_lines(package=False)
    assert "Rsupply supply vdd 0.1" in lines and "Vground vss 0 0" in lines
    assert not any(line.startswith("L") for line in lines)


def test_supply_through_the_package():
    lines = tb.supply_lines(package=True)
    elements = {line.split()[0]: line.split()[1:] for line in lines if line[:1] in "LR"}
    assert elements["Lsupply"] == ["supply", "supply_wire", "2.5e-10"]
    assert elements["Rsupply"] == ["supply_wire", "vdd", "0.025"]
    assert elements["Lground"] == ["ground_wire", "0", "2.5e-10"]
    assert elements["Rground"] == ["vss", "ground_wire", "0.025"]
    dut = next(line for line in tb.dut_lines("hi", 3, 1e9) if line.startswith("Xdut"))
    assert dut.endswith(" vdd vdd vdd vss dawnotch")


def test_supply_variable_chooses_the_feed(monkeypatch):
    monkeypatch.setenv(tb.SUPPLY_VARIABLE, "package")
    assert any(line.startswith("Lsupply") for line in tb.supply_lines())
    assert any(line.startswith("Lground") for line in tb.dut_lines("lo", 10, 0.6e9))
    monkeypatch.setenv(tb.SUPPLY_VARIABLE, "Pad")
    assert "Rsupply supply vdd 0.1" in tb.supply_lines()
    monkeypatch.setattr(tb, "PACKAGE", True)
    monkeypatch.setenv(tb.SUPPLY_VARIABLE, "")
    assert any(line.startswith("Lsupply") for line in tb.supply_lines())


def test_supply_variable_rejects_another_feed(monkeypatch):
    monkeypatch.setenv(tb.SUPPLY_VARIABLE, "ideal")
    with pytest.raises(BenchError, match="not package or pad"):
        tb.supply_lines()


def test_decoupling_reaches_vss_through_a_snubber():
    text = (Path(__file__).parents[1] / "spice" / "core.sp").read_text()
    capacitors = re.findall(r"(?m)^XMd\d+ VDD (\S+) VDD VDD sg13_lv_pmos ", text)
    resistors = set(re.findall(r"(?m)^XRd\d+ (\S+) VSS VSS rsil ", text))
    assert len(capacitors) == 4
    for gate in capacitors:
        assert gate != "VSS" and gate in resistors



def test_supply_ring_deck_can_drop_the_snubber(tmp_path):
    from dawnotch import supply_ring

    root = Path(__file__).parents[1]
    bare = (supply_ring.core_copy(root, tmp_path / "bare", snubber=False) / "core.sp").read_text()
    damped = (supply_ring.core_copy(root, tmp_path / "damped", snubber=True) / "core.sp").read_text()
    assert re.findall(r"(?m)^XMd\d+ VDD (\S+)", bare) == ["VSS"]*4 and not re.search(r"(?m)^XRd", bare)
    assert re.findall(r"(?m)^XMd\d+ VDD (\S+)", damped) == ["DAMP1", "DAMP2", "DAMP3", "DAMP4"]
