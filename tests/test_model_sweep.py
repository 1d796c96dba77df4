# Model sweep tests
from pathlib import Path

import pytest

from dawnotch import model_sweep

ROOT = Path(__file__).resolve().parents[1]


def good():
    return {"lo_hz": 1.0e9, "il_db": 6.0, "bw_mhz": 15.0, "edge_low_mhz": -7.0, "edge_high_mhz": 8.0,
            "channel_loss_db": 6.2, "channel_drop_db": 1.0, "deepest_mhz": 60.0, "rejection_db": 23.0}


def test_plan_covers_both_ends_of_every_sub_band_and_shares_gate_runs():
    settings, clocks = model_sweep.plan(ROOT)
    names = [setting.name for setting in settings]
    assert len(names) == len(set(names)) == 2*16*2 + 2
    assert {"lo_0_low_end", "hi_15_high_end", "600", "1000"} <= set(names)
    assert len({clock.name for clock in clocks.values()}) == 32
    for setting in settings:
        clock = clocks[setting.name]
        assert clock.range_name == setting.range_name and clock.band == setting.band
        assert abs(clock.lo_hz/setting.lo_hz - 1) < 0.05


def test_a_setting_inside_every_limit_has_no_miss():
    assert model_sweep.misses("hi_10_low_end", good()) == []


@pytest.mark.parametrize("key, value, words", [
    ("bw_mhz", 26.0, "bandwidth"),
    ("il_db", 6.6, "loss at the LO"),
    ("channel_drop_db", 3.5, "LO +- 5 MHz"),
    ("deepest_mhz", 40.125, "window's edge"),
])
def test_each_limit_gives_its_miss(key, value, words):
    figures = dict(good(), **{key: value})
    found = model_sweep.misses("hi_10_low_end", figures)
    assert len(found) == 1 and words in found[0]


def test_corner_headers_follow_the_limits(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    table = model_sweep.corners(ROOT)
    assert set(table) == {"tt", "ss_hot", "ss_cold", "ff_hot"}
    corner, header = table["ss_cold"]
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in header)
    assert ".temp -40" in header and ".param vdd=1.08" in header


def test_record_lists_each_setting_and_counts_misses(tmp_path):
    (tmp_path/"runs").mkdir()
    results = {"tt": ({"hi_10_low_end": good(), "hi_10_high_end": dict(good(), il_db=7.0)}, {}, 60.0)}
    model_sweep.write_record(tmp_path, results, {"tt": 60.0}, "abc1234")
    text = (tmp_path/"runs"/"model-sweep.md").read_text()
    assert "commit abc1234" in text and "| hi 10 low end |" in text
    assert "1 of 2 settings miss a limit at tt." in text
    assert "[tt.hi_10_high_end]" in (tmp_path/"runs"/"model-sweep.toml").read_text()
