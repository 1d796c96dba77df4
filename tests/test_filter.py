# Filter bench
from pathlib import Path

import numpy as np
import pytest

from dawnotch import filter as filter_bench
from dawnotch import network

CASES = Path(__file__).parent/"cases"


def test_deepest_point_is_the_least_gain_in_the_window():
    values = network.load(CASES/"network_good.toml", "hi")
    deep = filter_bench.deepest_point(values)
    assert 1.04e9 <= deep <= 1.08e9
    fine = np.arange(1.04e9, 1.0801e9, 0.25e6)
    gain = np.abs(network.s21_switched(values, fine))
    assert abs(deep - fine[np.argmin(gain)]) <= 0.5e6
    # the wanted tone is well above the deepest point
    assert abs(network.s21_switched(values, [1.0e9])[0]) > 5*gain.min()


def test_plans_need_the_network_file(tmp_path):
    with pytest.raises(network.NetworkError, match="no such network file"):
        filter_bench.plans(tmp_path)


def test_plans_put_the_notch_tone_in_the_high_range_only(tmp_path):
    (tmp_path/"design").mkdir()
    (tmp_path/"design"/"network.toml").write_text((CASES/"network_good.toml").read_text())
    plan, wanted, notch = filter_bench.plans(tmp_path)
    assert [tone.frequency for tone in plan["lo"]["lo"][0]] == [0.6e9]
    assert [tone.frequency for tone in plan["hi"]["hi"][0]] == [1.0e9, notch.frequency]
    assert 40e6 <= notch.frequency - 1.0e9 <= 80e6
