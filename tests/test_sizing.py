# Sizing search
from pathlib import Path

import numpy as np
import pytest

from dawnotch import network, sizing

CASES = Path(__file__).parent/"cases"


def test_corners_are_read():
    corners = sizing.load_corners(CASES/"switch_corners.toml")
    assert [(c.name, c.rsw_ohm_um, c.gap_s) for c in corners] == [("tt", 800.0, pytest.approx(20e-12)),
                                                                   ("ss_cold", 1440.0, pytest.approx(30e-12))]


@pytest.mark.parametrize("name, message", [("switch_corners_garbled.toml", "needs numbers"),
                                           ("network_not_toml.toml", "not TOML"),
                                           ("no_such_file.toml", "no such corner file")])
def test_bad_corner_files_fail(name, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load_corners(CASES/name)


def test_figures_follow_the_switched_solve():
    values = network.load(CASES/"network_good.toml", "hi")
    corner = sizing.Corner("tt", 3.1*200, 0.0)
    m = sizing.figures(values, corner, 200)
    gain = 20*np.log10(np.abs(network.s21_switched(values, [1.0e9, 0.995e9, 1.005e9], rsw=3.1)))
    assert m["il_db"] == pytest.approx(-gain[0], abs=1e-9)
    assert m["channel_db"] == pytest.approx(max(-gain[1], -gain[2]), abs=1e-9)
    assert m["band_low_mhz"] <= m["peak_mhz"] <= m["band_high_mhz"]
    assert m["bw_mhz"] == pytest.approx(m["band_high_mhz"] - m["band_low_mhz"])


def test_rejection_is_read_against_the_lo():
    values = network.load(CASES/"network_good.toml", "hi")
    m = sizing.figures(values, sizing.Corner("tt", 620, 0.0), 200)
    window = 1.0e9 + np.arange(40e6, 81e6, 2e6)
    floor = 20*np.log10(np.abs(network.s21_switched(values, window, rsw=3.1))).min()
    assert m["rejection_db"] == pytest.approx(-m["il_db"] - floor, abs=1e-9)


def test_wider_switches_load_the_nodes():
    assert sizing.node_capacitance(400, "lo") - sizing.node_capacitance(200, "lo") == pytest.approx(4*200*0.64e-15)
    assert sizing.node_capacitance(200, "hi") > sizing.node_capacitance(200, "lo")
