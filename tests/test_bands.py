# Sub-band design and code table
import re
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

from dawnotch import bands, network

CASES = Path(__file__).parent/"cases"
ROOT = Path(__file__).resolve().parents[1]
GOOD = CASES/"bands_good.toml"


# Code table

@pytest.mark.parametrize("range_name, lo, code", [
    ("lo", 0.4e9, 0),
    ("lo", 0.45e9, 0),
    ("lo", 0.5e9, 1),
    ("lo", 0.7e9, 2),
    ("lo", 0.8e9, 2),
    ("hi", 0.8e9, 0),
    ("hi", 0.9999e9, 0),
    ("hi", 1.0e9, 4),
    ("hi", 1.2e9, 4),
])
def test_code_for_known_los(range_name, lo, code):
    print(f"range {range_name}, LO {lo/1e6:.1f} MHz")
    assert bands.code_for(range_name, lo, GOOD) == code


@pytest.mark.parametrize("range_name, lo", [("lo", 0.39e9), ("lo", 0.81e9), ("hi", 0.79e9), ("hi", 1.21e9)])
def test_code_for_outside_range_fails(range_name, lo):
    with pytest.raises(bands.BandError, match="outside"):
        bands.code_for(range_name, lo, GOOD)


def test_code_for_unknown_range_fails():
    with pytest.raises(bands.BandError, match="not lo or hi"):
        bands.code_for("mid", 0.6e9, GOOD)


@pytest.mark.parametrize("code, chosen", [(0, 0), (1, 0), (2, 0), (3, 4), (4, 4), (15, 4)])
def test_unused_code_selects_nearest_sub_band(code, chosen):
    # the high range of the case uses codes 0 and 4 alone, and a tie goes to the lower code
    assert bands.nearest_code("hi", code, GOOD) == chosen
    expected = (0.8e9, 1.0e9) if chosen == 0 else (1.0e9, 1.2e9)
    assert bands.span("hi", code, GOOD) == pytest.approx(expected)


def test_span_of_used_code():
    assert bands.span("lo", 1, GOOD) == pytest.approx((0.5e9, 0.62e9))


@pytest.mark.parametrize("code", [-1, 16, 2.0, True])
def test_span_of_impossible_code_fails(code):
    with pytest.raises(bands.BandError, match="code"):
        bands.span("lo", code, GOOD)


def tiles(table):
    for range_name, codes in table.items():
        start, stop = bands.RANGE_EDGES_HZ[range_name]
        spans = sorted((band["lo_min_hz"], band["lo_max_hz"]) for band in codes.values())
        assert spans[0][0] == pytest.approx(start, abs=1.0)
        assert spans[-1][1] == pytest.approx(stop, abs=1.0)
        for (_, end), (begin, _) in zip(spans[:-1], spans[1:]):
            assert begin == pytest.approx(end, abs=1.0)


def test_case_table_tiles_each_range():
    tiles(bands.load(GOOD))


def test_design_table_tiles_each_range():
    table = bands.load(ROOT/"design"/"bands.toml")
    tiles(table)
    print({range_name: len(codes) for range_name, codes in table.items()})
    assert all(len(codes) == bands.CODES for codes in table.values())


def test_hole_fails(tmp_path):
    text = GOOD.read_text().replace("lo_min_hz = 5.0000e+08", "lo_min_hz = 5.1000e+08")
    path = tmp_path/"hole.toml"
    path.write_text(text)
    with pytest.raises(bands.BandError, match="starts at 510.000 MHz"):
        bands.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(bands.BandError, match="no such bands file"):
        bands.code_for("lo", 0.6e9, tmp_path/"none.toml")


def test_garbled_file_fails():
    with pytest.raises(bands.BandError, match="not TOML"):
        bands.load(CASES/"bands_garbled.toml")


@pytest.mark.parametrize("old, new, words", [
    ("lo_max_hz = 5.0000e+08", 'lo_max_hz = "fast"', "not a number"),
    ("code = 1\n", "code = 16\n", "not an integer"),
    ('range = "hi"', 'range = "mid"', "not lo or hi"),
    ("cc2_f = 3.000e-11, cnode1_f", "cc2_f = -3.0e-11, cnode1_f", "not positive"),
])
def test_bad_value_fails(tmp_path, old, new, words):
    path = tmp_path/"bad.toml"
    path.write_text(GOOD.read_text().replace(old, new, 1))
    with pytest.raises(bands.BandError, match=words):
        bands.load(path)


# Design pieces

def test_vector_roots_match_polynomial():
    values = network.load(CASES/"network_good.toml", "hi")
    los = np.array([0.8e9, 1.0e9, 1.2e9])
    parts = (values["cnode_f"], values["cnode_f"], values["cc1_f"], values["cc_f"], values["cc2_f"], values["lp_h"])
    found = bands.upper_offsets(bands.elements(values["cb_f"], *parts, los), los)
    for lo, offset in zip(los, found):
        expected = min(f - lo for f in network.zeros_of(bands.elements(values["cb_f"], *parts, lo)) if f > lo)
        assert offset == pytest.approx(expected, rel=1e-9)


def test_switch_geometry_follows_bank():
    # the bank's 200 um switch: w=200u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u
    text = bands.Switch(200, 40).geometry()
    assert text == "w=200u l=0.13u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u"


def test_mim_units_stay_within_rule():
    for picofarads in (0.9, 8.4, 8.5, 19.8, 40.0):
        units, side = bands.mim_units(picofarads*1e-12)
        assert side**2 <= bands.MIM_UNIT_MAX_UM2
        assert bands.mim_capacitance(units, side) == pytest.approx(picofarads*1e-12, rel=2e-3)


def test_section_polarity():
    values = {r: network.load(CASES/"network_good.toml", r) for r in ("lo", "hi")}
    sections = bands.build_sections({"hi": (15e-12, 1.2e-12), "lo": (22e-12, 3.4e-12)}, values)
    common = [s for s in sections if s.kind == "common"]
    low = [s for s in sections if s.kind == "low"]
    assert all(s.on("hi", 0) for s in common) and not any(s.on("hi", 15) for s in common)
    assert not any(s.on("hi", 0) for s in low) and all(s.on("lo", 0) for s in low)
    assert [s.on("lo", 5) for s in low if s.capacitor == "cc1"] == [False, True, False, True]

    # code 0 carries the most coupling, code 15 the least
    value = [bands.coupling(sections, "lo", code, 0.6e9)[0]["cc1"] for code in (0, 15)]
    assert value[0] > value[1]


def test_sections_are_binary():
    table = tomllib.loads((ROOT/"design"/"bands.toml").read_text())
    for capacitor in ("cc1", "cc2"):
        for kind in ("common", "low"):
            sizes = {s["bit"]: s["c_f"] for s in table["section"] if s["capacitor"] == capacitor and s["kind"] == kind}
            for bit in range(1, bands.BITS):
                assert sizes[bit]/sizes[0] == pytest.approx(2**bit, rel=5e-3)


def test_netlist_matches_design():
    """spice/coupling.sp holds the sections of design/bands.toml, capacitor by capacitor."""
    text = (ROOT/"spice"/"coupling.sp").read_text()
    by_node = defaultdict(float)
    for top, bottom, width, length in re.findall(r"(?m)^X\S+ (\S+) (\S+) cap_cmim w=([\d.]+)u l=([\d.]+)u", text):
        width, length = float(width), float(length)
        by_node[(top, bottom)] += bands.MIM_AREA_F_PER_UM2*width*length + bands.MIM_EDGE_F_PER_UM*2*(width + length)
    netlist = defaultdict(list)
    halves = []
    for (top, bottom), capacitance in by_node.items():
        if bottom.startswith("P0"):
            halves.append(capacitance)
            continue
        capacitor = "cc" if (top, bottom) == ("N1", "N2") else "cc1" if top == "N1" else "cc2"
        netlist[capacitor].append(capacitance)

    # the range section of Cc is two halves in series, one from each bank node
    assert len(halves) == 2
    netlist["cc"].append(1/(1/halves[0] + 1/halves[1]))
    design = defaultdict(list)
    for section in tomllib.loads((ROOT/"design"/"bands.toml").read_text())["section"]:
        design[section["capacitor"]].append(section["c_f"])
    for capacitor in ("cc1", "cc", "cc2"):
        print(f"{capacitor}: {len(netlist[capacitor])} parts in the netlist")
        assert sorted(netlist[capacitor]) == pytest.approx(sorted(design[capacitor]), rel=1e-3)


def test_design_program_writes_table(tmp_path, capsys):
    out = tmp_path/"bands.toml"
    assert bands.main(["--network", str(CASES/"network_good.toml"), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert out.read_text().startswith("# Generated by python3 -m dawnotch.bands")
    assert "Range lo: 16 codes" in printed and "Range hi: 16 codes" in printed
    tiles(bands.load(out))


def test_design_program_bad_network_fails(tmp_path, capsys):
    assert bands.main(["--network", str(CASES/"network_not_toml.toml"), "--out", str(tmp_path/"b.toml")]) == 2
    assert "not TOML" in capsys.readouterr().err
    assert not (tmp_path/"b.toml").exists()


# Switch sizing

def test_switch_width_known_answer():
    # 1 pF of 10 pF at 0.13 dB per ohm: 0.1 sqrt(0.13 600 / (1e12 0.49e-15)) = 39.9 um
    assert bands.switch_width_um(1e-12, 10e-12, 0.13) == pytest.approx(39.9, rel=2e-3)
    assert bands.switch_width_um(1e-12, 10e-12, 0.13, nodes=2) == pytest.approx(39.9/2**0.5, rel=2e-3)


def test_series_slopes_are_losses():
    for range_name in ("lo", "hi"):
        values = network.load(CASES/"network_good.toml", range_name)
        slopes = bands.series_slopes(values)
        print(range_name, slopes)
        assert all(0.02 < slope < 1.0 for slope in slopes.values())


def case_sections():
    values = {r: network.load(CASES/"network_good.toml", r) for r in ("lo", "hi")}
    return values, bands.build_sections({"hi": (15e-12, 1.2e-12), "lo": (22e-12, 3.4e-12)}, values)


def test_switches_fit_node_budget(monkeypatch):
    values, sections = case_sections()
    worst = bands.off_load(sections, values)
    assert all(load <= bands.SWITCH_LOAD_BUDGET_F*1.01 for load in worst.values())

    # half the budget narrows every switch of both nodes to about half
    monkeypatch.setattr(bands, "SWITCH_LOAD_BUDGET_F", bands.SWITCH_LOAD_BUDGET_F/2)
    _, narrow = case_sections()
    for wide, small in zip(sections, narrow):
        if wide.switch is not None:
            assert small.switch.width_um == pytest.approx(wide.switch.width_um/2, rel=0.3, abs=3)
    assert max(bands.off_load(narrow, values).values()) <= bands.SWITCH_LOAD_BUDGET_F*1.01


def test_cc_range_section_is_two_halves():
    _, sections = case_sections()
    section = next(s for s in bands.drawn(sections) if (s.capacitor, s.kind) == ("cc", "range"))
    assert section.halves == 2
    assert section.area_um2 == pytest.approx(2*section.units*section.side_um**2)
    assert bands.mim_capacitance(section.units, section.side_um) == pytest.approx(2*section.capacitance, rel=1e-9)
