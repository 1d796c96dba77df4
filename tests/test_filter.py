# Filter bench
from dawnotch import filter as filter_bench


def test_plans_put_the_notch_tone_in_the_high_range_only():
    plan, wanted, notch = filter_bench.plans(1.048125e9)
    assert [tone.frequency for tone in plan["lo"]["lo"][0]] == [0.6e9]
    assert [tone.frequency for tone in plan["hi"]["hi"][0]] == [1.0e9, 1.048125e9]
    assert notch.frequency == wanted["hi"].frequency + 48.125e6
