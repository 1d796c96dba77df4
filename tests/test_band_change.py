# Band-change bench tests

import re
from pathlib import Path

import pytest

from dawnotch import band_change, tb
from dawnotch.tb import BenchError

ROOT = Path(__file__).resolve().parents[1]
COUPLING = (ROOT / "spice" / "coupling.sp").read_text()
NODES = band_change.section_nodes(COUPLING)
STORAGE = {1: [f"xbank1_b{path}" for path in range(4)], 2: [f"xbank2_b{path}" for path in range(4)]}


def settled_values():
    values = {f"xdut.{node}": (1.2, 1.15 if node.startswith("p0") else 0.01) for node in NODES}
    values["n1"] = (0.0, -0.06)
    values["n2"] = (0.0, -0.05)
    return values


def point(change="hi:15-lo:15", folder=Path("/x")):
    change = band_change.parse_change(change)
    setup = tb.Setup(lo=0.8e9, range_name=change.new.range_name, lp=27.7e-9, band=change.new.band,
                     header=(".param vdd=1.2",), includes=(Path("/x/core.spice"),), periods=40)
    initial = tuple(band_change.initial_state(settled_values(), NODES, STORAGE))
    watched = tuple(f"xdut.xcoupling.{node}" for node in NODES)
    return band_change.Point(change, "tt", setup, folder, initial, watched)


# Inputs

def test_change_known_answer():
    change = band_change.parse_change("hi:15-lo:15")
    assert (change.old.range_name, change.old.band, change.new.range_name, change.new.band) == ("hi", 15, "lo", 15)
    assert change.name == "hi15_to_lo15" and str(change) == "hi:15-lo:15"


@pytest.mark.parametrize("text", ["", "lo:0", "lo:0-mid:3", "lo:0-lo:16", "lo:a-lo:3", "lo:3-lo:3", None])
def test_garbled_change_fails(text):
    with pytest.raises(BenchError):
        band_change.parse_change(text)


def test_section_nodes_of_the_coupling():
    assert len(NODES) == 20
    assert {"p1r", "p2r", "p0a", "p0b", "p1c0", "p2l3"} <= set(NODES)
    assert not {"n1", "n2", "rfin", "rfout"} & set(NODES)


def test_coupling_without_sections_fails():
    with pytest.raises(BenchError, match="no section node"):
        band_change.section_nodes("* coupling\n.subckt coupling RFIN N1 N2 RFOUT\nXC N1 RFIN cap_cmim w=1u l=1u\n.ends\n")


def test_coupling_takes_ready_before_its_supply():
    assert band_change.coupling_ports(COUPLING)[9:] == ["ready", "vdd", "vss"]
    with pytest.raises(BenchError, match="no subcircuit coupling"):
        band_change.coupling_ports("* nothing\n")


def test_storage_nodes_from_net_names():
    text = "\n".join(f"XR{k} xbank{bank}_b{path} VSS VSS rhigh" for k, (bank, path) in
                     enumerate((bank, path) for bank in (1, 2) for path in range(4)))
    assert band_change.storage_nodes(text) == STORAGE
    with pytest.raises(BenchError, match="four storage nodes"):
        band_change.storage_nodes(text.replace("xbank2_b3", "other"))


def test_lo_and_fit_window_of_a_code():
    assert band_change.lo_of(band_change.Code("lo", 15), ROOT) == pytest.approx(800e6)
    assert band_change.lo_of(band_change.Code("hi", 15), ROOT) == pytest.approx(1182.556e6, abs=1e3)
    assert band_change.fit_periods(0.8e9) == 40
    assert band_change.fit_periods(1.18e9) == 50


# Settling

def test_settling_deck_steps_the_selects_and_pulls_ready_low():
    change = band_change.parse_change("hi:15-lo:15")
    text = band_change.settling_deck(change, (".param vdd=1.2",), Path("/x/coupling.sp"), Path("/x/bank.sp"),
                                     NODES, 1.2, 27.7e-9, 0.8e9)
    assert re.search(r"(?m)^Vrange range 0 pwl\(0 1\.2 1e-09 1\.2 1\.1e-09 0\)$", text)
    assert re.search(r"(?m)^Vband3 band3 0 pwl\(0 1\.2 1e-09 1\.2 1\.1e-09 1\.2\)$", text)
    assert re.search(r"(?m)^Vready ready 0 pwl\(0 1\.2 1e-09 1\.2 1\.1e-09 0 3\.21e-07 0 3\.211e-07 1\.2\)$", text)
    assert "Xdut rfin n1 n2 rfout range band0 band1 band2 band3 ready vdd 0 coupling" in text
    assert "Xbank1 n1 vdd vdd vdd vdd vdd 0 bank" in text
    assert re.search(r"(?m)^tran 2e-10 3\.22e-07 0 2e-10$", text)
    assert 'echo "xdut.p0a $&before $&settled" >> settled.txt' in text


def test_settled_values_known_answer(tmp_path):
    lines = ["node before settled", *(f"xdut.{node} 1.2 0.05" for node in NODES), "n1 0 -0.06", "n2 0 -0.05"]
    (tmp_path / "settled.txt").write_text("\n".join(lines) + "\n")
    values = band_change.read_settled(tmp_path / "settled.txt", NODES)
    assert values["xdut.p0a"] == (1.2, 0.05) and values["n1"] == (0.0, -0.06)


@pytest.mark.parametrize("body, message", [
    (None, "missing"),
    ("node before settled\nxdut.p0a 1.2\n", "garbled"),
    ("node before settled\nxdut.p0a 1.2 volts\n", "garbled"),
    ("node before settled\nxdut.p0a 1.2 nan\n", "not finite"),
    ("node before settled\nxdut.p0a 1.2 0.05\n", "lacks"),
])
def test_bad_settled_values_fail(tmp_path, body, message):
    path = tmp_path / "settled.txt"
    if body is not None:
        path.write_text(body)
    with pytest.raises(BenchError, match=message):
        band_change.read_settled(path, NODES)


def element_fields(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


# Whole filter

def test_deck_starts_from_the_settled_state():
    decks = band_change.decks(point())
    assert sorted(run.name for run in decks) == ["blocker_minus", "blocker_plus", "small_minus", "small_plus"]
    text = next(text for run, text in decks.items() if run.name == "blocker_plus")
    initial = re.search(r"(?m)^\.ic (v\(xdut\.xcoupling\..*)$", text)[1].split()
    values = dict(item[2:].split(")=") for item in initial)
    assert float(values["xdut.xcoupling.p0a"]) == pytest.approx(1.15)
    assert float(values["xdut.xcoupling.p1l3"]) == pytest.approx(0.01)
    assert float(values["xdut.n1"]) == pytest.approx(-0.06)
    assert float(values["xdut.xcore.xbank2_b3"]) == pytest.approx(-0.05)
    assert len(values) == len(NODES) + 10
    assert re.search(r"(?m)^Xdut rfin rfout ckp ckn 0 vdd vdd vdd vdd vdd vdd vdd vss dawnotch$", text)
    assert text.index(".ic v(xdut.xcoupling.") < text.index(".control")
    assert element_fields(text, "tran")[-1] == "uic"
    assert 'echo "xdut.xcoupling.p0a $&least $&greatest" >> watched.txt' in text


def test_watched_voltages_known_answer_and_garbled(tmp_path):
    path = tmp_path / "watched.txt"
    path.write_text("node least greatest\nxdut.xcoupling.p0a -0.12 0.3\n")
    assert band_change.read_watched(path) == {"xdut.xcoupling.p0a": (-0.12, 0.3)}
    path.write_text("node least greatest\nxdut.xcoupling.p0a -0.12\n")
    with pytest.raises(BenchError, match="garbled"):
        band_change.read_watched(path)
    path.write_text("node least greatest\n")
    with pytest.raises(BenchError, match="no node"):
        band_change.read_watched(path)
    with pytest.raises(BenchError, match="missing"):
        band_change.read_watched(tmp_path / "none.txt")


# Command

def test_command_without_change_stops():
    with pytest.raises(SystemExit):
        band_change.main([])


def test_command_with_garbled_change_fails(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "/x")
    assert band_change.main(["--change", "lo:0-lo", "--root", str(ROOT)]) == 1
    assert "is not RANGE:BAND-RANGE:BAND" in capsys.readouterr().err


def test_command_with_unknown_corner_fails(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "/x")
    assert band_change.main(["--change", "lo:0-lo:15", "--corner", "nocorner", "--root", str(ROOT)]) == 1
    assert "no corner nocorner" in capsys.readouterr().err


def test_command_without_kit_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert band_change.main(["--change", "lo:0-lo:15", "--root", str(ROOT)]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err
