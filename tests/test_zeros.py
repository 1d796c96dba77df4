# Zero calculator
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from dawnotch import network, zeros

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
