# Zero calculator and zeros bench
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from dawnotch import bands, network, zeros

CASES = Path(__file__).parent/"cases"

# Fig. 1 example of "Design of All Passive Blocker-Tolerant Reconfigurable RF Front-end Filter",
# section II: notches simulated at 954 MHz, 1.06 GHz and 9.76 GHz
PAPER = dict(l1=12e-9, l2=12e-9, c1=1.842e-12, c2=1.842e-12, cc1=0.246e-12, cc2=0.246e-12, cc=0.024e-12, lp=800e-9)
PAPER_NOTCHES_HZ = (954e6, 1.06e9, 9.76e9)


def nodal_nulls(elements, f_low, f_high, points=20000):
    """Nulls of the nodal solve's y21, bracketed on a log grid and refined."""
    grid = np.geomspace(f_low, f_high, points)
    values = np.array([network.y21(elements, f).imag for f in grid])
    nulls = []
    for i in range(points - 1):
        if values[i] == 0 or values[i]*values[i + 1] < 0:
            f = brentq(lambda x: network.y21(elements, x).imag, grid[i], grid[i + 1], xtol=1e-3)
            # a pole of y21 also changes sign: keep the ones where y21 is small
            if abs(network.y21(elements, f)) < 1e-6:
                nulls.append(f)
    return nulls


def test_paper_example():
    found = network.zeros_of(PAPER)
    assert len(found) == 3
    for got, want in zip(found, PAPER_NOTCHES_HZ):
        assert got == pytest.approx(want, rel=3e-3)


def test_roots_match_nodal_nulls_paper():
    roots = network.zeros_of(PAPER)
    nulls = nodal_nulls(PAPER, 100e6, 50e9)
    assert len(nulls) == len(roots)
    for root, null in zip(roots, nulls):
        assert root == pytest.approx(null, rel=1e-3)


@pytest.mark.parametrize("band", ["hi", "lo"])
def test_roots_match_nodal_nulls_design(band):
    values = network.load(CASES/"network_good.toml", band)
    elements = network.lossless(values)
    roots = network.zeros_of(elements)
    nulls = nodal_nulls(elements, 10e6, 50e9)
    assert roots, "no zero found"
    assert len(nulls) == len(roots)
    for root, null in zip(roots, nulls):
        assert root == pytest.approx(null, rel=1e-3)


def test_tank_is_pi_squared_over_four():
    values = network.load(CASES/"network_good.toml", "hi")
    cp, lt = network.tank(values)
    assert cp == pytest.approx(math.pi**2/4*1.40e-10, rel=1e-12)
    assert 1/(2*math.pi*math.sqrt(lt*cp)) == pytest.approx(1.0e9, rel=1e-12)


def test_unequal_coupling_both_orders():
    # swapping the two port couplings leaves y21 and so the zeros unchanged
    one = dict(PAPER, cc1=0.3e-12, cc2=0.2e-12)
    other = dict(PAPER, cc1=0.2e-12, cc2=0.3e-12)
    assert network.zeros_of(one) == pytest.approx(network.zeros_of(other), rel=1e-9)
    assert network.zeros_of(one) != pytest.approx(network.zeros_of(PAPER), rel=1e-3)


def test_missing_file_fails(tmp_path, capsys):
    assert zeros.main(["--range", "hi", "--network", str(tmp_path/"none.toml")]) == 2
    assert "no such network file" in capsys.readouterr().err


@pytest.mark.parametrize("name, words", [("network_garbled.toml", "not a positive number"),
                                          ("network_not_toml.toml", "not TOML")])
def test_garbled_file_fails(name, words, capsys):
    assert zeros.main(["--range", "hi", "--network", str(CASES/name)]) == 2
    assert words in capsys.readouterr().err


def test_missing_key_fails(tmp_path):
    text = (CASES/"network_good.toml").read_text().replace("cc2_f = 1.6e-11\n", "")
    path = tmp_path/"short.toml"
    path.write_text(text)
    with pytest.raises(network.NetworkError, match="cc2_f"):
        network.load(path, "hi")


def test_cli_prints_zeros(capsys):
    assert zeros.main(["--range", "hi", "--network", str(CASES/"network_good.toml")]) == 0
    out = capsys.readouterr().out
    assert "f - LO (MHz)" in out
    assert len([line for line in out.splitlines() if line.strip()[:1].isdigit()]) >= 1


# Zeros bench: block simulation output

BANDS_CASE = CASES/"bands_good.toml"
LP_CASE = 2.5e-8


def case_points():
    table = bands.load(BANDS_CASE)
    return table, zeros.parse_points((CASES/"zeros_coupling.log").read_text(), table)


def test_parse_bank_case():
    found = zeros.parse_bank((CASES/"zeros_bank.log").read_text())
    assert found == {"cb": pytest.approx(1.5e-10, rel=1e-12), "cnode": pytest.approx(5e-13, rel=1e-12)}


def test_parse_points_case():
    table, points = case_points()
    assert len(points) == 10
    p = points[("hi", 4, "high_end")]
    assert p["f"] == pytest.approx(1.26e9)
    assert (p["cc1"], p["cc"], p["cc2"]) == pytest.approx((1.9e-11, 1.14e-11, 1.5e-11))
    assert (p["cn1"], p["cn2"]) == pytest.approx((2.5e-13, 6.0e-13))


def test_offsets_case_match_nodal_nulls():
    table, points = case_points()
    bank = zeros.parse_bank((CASES/"zeros_bank.log").read_text())
    found = zeros.offsets(table, bank, points, LP_CASE)
    for (range_name, code, end), offset in found.items():
        p = points[(range_name, code, end)]
        lo = p["f"] - bands.ZERO_CENTRE_HZ
        elements = zeros.retuned(bank["cb"], bank["cnode"] + p["cn1"], bank["cnode"] + p["cn2"],
                                 p["cc1"], p["cc"], p["cc2"], LP_CASE, lo)
        nulls = [f for f in nodal_nulls(elements, 0.5*lo, 3*lo) if f > lo]
        print(f"range {range_name} code {code} {end}: {offset/1e6:+.3f} MHz")
        assert offset == pytest.approx(min(nulls) - lo, rel=1e-3)

    # the least offset is at the low end of the lowest code, the greatest at a high end of the high range
    assert min(found, key=found.get) == ("lo", 0, "low_end")
    assert max(found, key=found.get) == ("hi", 0, "high_end")
    assert min(found.values()) == pytest.approx(27.71e6, rel=1e-3)
    assert max(found.values()) == pytest.approx(84.84e6, rel=1e-3)


@pytest.mark.parametrize("old, new, words", [
    ("point hi 4 high_end 1.26e+09 1.9e-11", "point hi 4 high_end 1.26e+09 abc", "unreadable"),
    ("point hi 4 high_end", "point hi 4 middle", "no values for range hi code 4 high end"),
    ("point lo 1 low_end 5.6e+08", "point lo 1 low_end 5.7e+08", "was run at 570.000 MHz"),
    ("6e-13 1.2e-15\nNo. of Data Rows : 1\npoint lo 0 high_end",
     "6e-13 1.2e-12\nNo. of Data Rows : 1\npoint lo 0 high_end", "far node"),
    ("5.6e+08 6e-11 3.1e-11 5e-11 2.5e-13 6e-13 1.2e-15", "5.6e+08 6e-11 3.1e-11 5e-11 2.5e-13 6e-13", "6 values"),
])
def test_garbled_coupling_output_fails(old, new, words):
    text = (CASES/"zeros_coupling.log").read_text()
    assert old in text
    with pytest.raises(zeros.ZerosError, match=words):
        zeros.parse_points(text.replace(old, new, 1), bands.load(BANDS_CASE))


def test_repeated_point_fails():
    text = (CASES/"zeros_coupling.log").read_text()
    line = next(line for line in text.splitlines() if line.startswith("point lo 2 low_end"))
    with pytest.raises(zeros.ZerosError, match="twice"):
        zeros.parse_points(text + line + "\n", bands.load(BANDS_CASE))


@pytest.mark.parametrize("old, new, words", [
    ("bank cb 1.5e-10", "bank cb 1.5e-20", "implausible"),
    ("bank cnode 5e-13", "", "no bank cnode"),
    ("bank cnode 5e-13", "bank cnode nan", "not finite"),
])
def test_garbled_bank_output_fails(old, new, words):
    text = (CASES/"zeros_bank.log").read_text().replace(old, new)
    with pytest.raises(zeros.ZerosError, match=words):
        zeros.parse_bank(text)


def test_no_zero_above_lo_fails():
    with pytest.raises(zeros.ZerosError, match="no zero above"):
        zeros.upper_offset(PAPER, 20e9)


def test_coupling_deck_covers_every_setting():
    table = bands.load(BANDS_CASE)
    text = zeros.coupling_deck("header.spice", "cells.spice", table)
    assert text.count("\nreset\n") == 5
    assert text.count("ac lin 1 ") == 10
    assert "alterparam select_range=0" in text and "alterparam select_range=1" in text
    assert "alterparam select_band2=1" in text
    assert re.search(r"(?m)^Xcopy1 c1rfin c1n1 c1n2 c1rfout range band0 band1 band2 band3 vdd vdd 0 coupling$", text)


def test_band_setting_prints_span(capsys):
    assert zeros.main(["--range", "hi", "--band", "2", "--bands", str(BANDS_CASE),
                       "--network", str(CASES/"network_good.toml")]) == 0
    out = capsys.readouterr().out
    assert "does not use code 2" in out and "BAND 0: LO 800.00 to 1000.00 MHz" in out
    assert "low end" in out and "high end" in out


# Zeros bench against a stand-in for ngspice

@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    init = tmp_path/"pdk"/"ihp-sg13g2"/"libs.tech"/"ngspice"/".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* kit start-up\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path/"pdk"))

    # print the case logs for the bank and the coupling decks
    program = tmp_path/"bin"/"ngspice"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\n"
                       f"if grep -q '^\\* zeros bench: C_B' deck.sp; then cat {CASES/'zeros_bank.log'}; "
                       f"else cat \"$FAKE_COUPLING_LOG\"; fi\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_COUPLING_LOG", str(CASES/"zeros_coupling.log"))

    run = tmp_path/"run"
    run.mkdir()
    (run/"header.spice").write_text("* tt\n")
    (run/"cells.spice").write_text(".subckt bank N S0 S1 S2 S3 VDD VSS\n.ends\n"
                                   ".subckt coupling RFIN N1 N2 RFOUT RANGE BAND0 BAND1 BAND2 BAND3 READY VDD VSS\n.ends\n")
    for name, file in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        monkeypatch.setenv(name, str(run/file))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return run


def bench_args():
    return ["--bench", "--bands", str(BANDS_CASE), "--network", str(CASES/"network_good.toml")]


def test_bench_prints_figures(bench_folder, capsys):
    assert zeros.main(bench_args()) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["offset_min_mhz"]) == pytest.approx(27.71, abs=0.01)
    assert float(figures["offset_max_mhz"]) == pytest.approx(84.84, abs=0.01)
    assert (bench_folder/"coupling"/"deck.sp").is_file() and (bench_folder/"bank"/".spiceinit").is_file()


def test_bench_failed_simulation_fails(bench_folder, tmp_path, monkeypatch, capsys):
    log = tmp_path/"failed.log"
    log.write_text("Error: unknown subckt: coupling\n")
    monkeypatch.setenv("FAKE_COUPLING_LOG", str(log))
    assert zeros.main(bench_args()) == 1
    captured = capsys.readouterr()
    assert "unknown subckt" in captured.err and "offset_min_mhz" not in captured.out


def test_bench_missing_output_fails(bench_folder, tmp_path, monkeypatch, capsys):
    log = tmp_path/"short.log"
    log.write_text("\n".join(line for line in (CASES/"zeros_coupling.log").read_text().splitlines()
                             if not line.startswith("point lo 2")))
    monkeypatch.setenv("FAKE_COUPLING_LOG", str(log))
    assert zeros.main(bench_args()) == 1
    assert "no values for range lo code 2" in capsys.readouterr().err


def test_bench_needs_both_blocks(bench_folder, capsys):
    (bench_folder/"cells.spice").write_text(".subckt bank N S0 S1 S2 S3 VDD VSS\n.ends\n")
    assert zeros.main(bench_args()) == 1
    assert "lacks coupling" in capsys.readouterr().err
