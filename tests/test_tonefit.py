# Tone fit tests

import math
from pathlib import Path

import numpy as np
import pytest

from dawnotch import tonefit
from dawnotch.tonefit import FitError

CASES = Path(__file__).parent / "cases"
LO = 1.0e9
STEP = 5e-12


def axis(start=0.0, stop=250e-9, step=STEP):
    return start + step * np.arange(int(round((stop - start) / step)) + 1)


def tone(time, frequency, amplitude, degrees=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + math.radians(degrees))


def db_error(phasor, amplitude):
    return 20 * math.log10(abs(phasor) / amplitude)


def degrees_error(phasor, degrees):
    return (math.degrees(np.angle(phasor)) - degrees + 180) % 360 - 180


# Known answers

def test_amplitude_and_phase_of_two_tones():
    time = axis(100e-9)
    value = 0.3 + tone(time, 1.02e9, 0.02, 30) + tone(time, 1.06e9, 0.005, -120) + tone(time, 2 * LO, 0.1, 45)
    fit = tonefit.fit_tones(time, value, [1.02e9, 1.06e9], LO)
    assert abs(db_error(fit.phasor(1.02e9), 0.02)) < 0.01
    assert abs(degrees_error(fit.phasor(1.02e9), 30)) < 0.1
    assert abs(db_error(fit.phasor(1.06e9), 0.005)) < 0.01
    assert abs(degrees_error(fit.phasor(1.06e9), -120)) < 0.1
    assert fit.dc == pytest.approx(0.3, abs=1e-9)


def test_phase_refers_to_zero_of_the_time_axis():
    time = axis(173e-9)
    fit = tonefit.fit_tones(time, tone(time, 1.04e9, 0.01, 10), [1.04e9], LO)
    assert abs(degrees_error(fit.phasors[0], 10)) < 0.1


def test_half_amplitude_reads_six_db_lower():
    time = axis()
    full = tonefit.fit_tones(time, tone(time, 1.06e9, 0.02), [1.06e9], LO).phasors[0]
    half = tonefit.fit_tones(time, tone(time, 1.06e9, 0.01), [1.06e9], LO).phasors[0]
    assert 20 * math.log10(abs(half) / abs(full)) == pytest.approx(-6.0206, abs=0.01)


def test_inverted_signal_reads_180_degrees_off():
    time = axis()
    upright = tonefit.fit_tones(time, tone(time, 1.06e9, 0.02, 25), [1.06e9], LO).phasors[0]
    inverted = tonefit.fit_tones(time, -tone(time, 1.06e9, 0.02, 25), [1.06e9], LO).phasors[0]
    assert abs(degrees_error(inverted, 25 + 180)) < 0.1
    assert abs(degrees_error(inverted / upright, 180)) < 0.1


def test_only_the_last_fifty_periods_count():
    time = axis()
    settled = time >= 190e-9
    value = np.where(settled, tone(time, 1.06e9, 0.01), tone(time, 1.06e9, 0.05))
    fit = tonefit.fit_tones(time, value, [1.06e9], LO)
    assert abs(db_error(fit.phasors[0], 0.01)) < 0.01


def test_uneven_steps_are_resampled():
    generator = np.random.default_rng(7)
    time = np.cumsum(generator.uniform(1e-12, 6e-12, 60000))
    time = time[time <= 250e-9]
    fit = tonefit.fit_tones(time, tone(time, 1.06e9, 0.02, 60), [1.06e9], LO)
    assert abs(db_error(fit.phasors[0], 0.02)) < 0.01
    assert abs(degrees_error(fit.phasors[0], 60)) < 0.1


def test_harmonics_near_a_tone_are_left_out():
    time = axis()
    fit = tonefit.fit_tones(time, tone(time, LO, 0.01), [LO, 2.01e9], LO)
    assert fit.harmonics == (3, 4, 5, 6, 7, 8)


# Pair measurement at the LO

def test_pair_removes_feedthrough_at_the_lo():
    time = axis()
    wanted = tone(time, LO, 0.01, 0)
    feedthrough = tone(time, LO, 0.001, 70) + tone(time, 2 * LO, 0.02, 10) + 0.05
    plus = wanted + feedthrough
    minus = -wanted + feedthrough

    paired = tonefit.fit_pair((time, plus), (time, minus), [LO], LO)
    assert abs(db_error(paired.phasors[0], 0.01)) < 0.05
    assert abs(degrees_error(paired.phasors[0], 0)) < 0.1

    # a single run reads the feedthrough as part of the tone
    single = tonefit.fit_tones(time, plus, [LO], LO)
    assert abs(db_error(single.phasors[0], 0.01)) > 0.05


def test_pair_of_a_cubic_gives_its_iip3():
    first, second = LO + 40e6, LO + 80e6
    cubic = -0.4
    time = axis()
    source = tonefit.source_amplitude(-10)

    def run(sign):
        node = sign * (tone(time, first, source / 2) + tone(time, second, source / 2))
        return 1e-3 * np.cos(2 * np.pi * LO * time) + node + 0.2 * node**2 + cubic * node**3

    fit = tonefit.fit_pair((time, run(1)), (time, run(-1)), [LO, first, second, 2 * second - first], LO)
    im3 = tonefit.load_dbm(fit.phasor(LO))
    measured = tonefit.iip3_dbm(-10, 0.0, im3)

    expected = 10 * math.log10(4 / (3 * abs(cubic)) / (2 * 50) / 1e-3)
    assert measured == pytest.approx(expected, abs=0.05)


def test_pair_runs_must_end_together():
    time = axis()
    with pytest.raises(FitError, match="end"):
        tonefit.fit_pair((time, tone(time, LO, 0.01)), (time[:-100], tone(time[:-100], LO, 0.01)), [LO], LO)


# Refused plans

def test_forced_lo_harmonic_at_a_tone_fails():
    time = axis()
    with pytest.raises(FitError, match="harmonic 1"):
        tonefit.fit_tones(time, tone(time, LO, 0.01), [LO], LO, harmonics=[1, 2])
    with pytest.raises(FitError, match="harmonic 1"):
        tonefit.fit_pair((time, tone(time, LO, 0.01)), (time, -tone(time, LO, 0.01)), [LO], LO, harmonics=[1])


def test_forced_harmonic_away_from_tones_is_kept():
    time = axis()
    fit = tonefit.fit_tones(time, tone(time, 1.06e9, 0.01), [1.06e9], LO, harmonics=[1, 2])
    assert fit.harmonics == (1, 2)


def test_tones_closer_than_lo_over_50_fail():
    time = axis()
    with pytest.raises(FitError, match="closer than LO/50"):
        tonefit.fit_tones(time, tone(time, LO, 0.01), [1.06e9, 1.075e9], LO)
    fit = tonefit.fit_tones(time, tone(time, 1.06e9, 0.01), [1.06e9, 1.08e9], LO)
    assert len(fit.phasors) == 2


@pytest.mark.parametrize("tones, lo", [([0.0], LO), ([-1.06e9], LO), ([1.06e9], 0.0), ([1.06e9], -LO), ([math.nan], LO), ([], LO)])
def test_bad_frequencies_fail(tones, lo):
    time = axis()
    with pytest.raises(FitError):
        tonefit.fit_tones(time, tone(time, 1.06e9, 0.01), tones, lo)


def test_short_record_fails():
    time = axis(0.0, 49.9e-9)
    with pytest.raises(FitError, match="shorter than 50 LO periods"):
        tonefit.fit_tones(time, tone(time, 1.06e9, 0.01), [1.06e9], LO)


def test_nan_sample_fails():
    time = axis()
    value = tone(time, 1.06e9, 0.01)
    value[-10] = math.nan
    with pytest.raises(FitError, match="not finite"):
        tonefit.fit_tones(time, value, [1.06e9], LO)


def test_mismatched_arrays_fail():
    time = axis()
    with pytest.raises(FitError, match="samples"):
        tonefit.fit_tones(time, tone(time, 1.06e9, 0.01)[:-1], [1.06e9], LO)


def test_tone_above_nyquist_fails():
    time = axis(step=50e-12)
    with pytest.raises(FitError, match="Nyquist"):
        tonefit.fit_tones(time, tone(time, 1.06e9, 0.01), [1.06e9, 12e9], LO)


# Simulator output files

def test_wrdata_with_names_is_read():
    time, value = tonefit.read_wrdata(CASES / "wrdata_names.txt")
    assert time.tolist() == [1.98e-07, 1.98005e-07, 1.9801e-07]
    assert value[1] == pytest.approx(-1.23456789e-3)


def test_wrdata_round_trip(tmp_path):
    time = axis()
    value = tone(time, 1.06e9, 0.02, 15)
    path = tmp_path / "rfout.txt"
    np.savetxt(path, np.column_stack([time, value]), fmt="%.12e", header="time v(rfout)", comments=" ")
    fit = tonefit.fit_tones(*tonefit.read_wrdata(path), [1.06e9], LO)
    assert abs(db_error(fit.phasors[0], 0.02)) < 0.01


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt", "no samples"),
    ("wrdata_garbled.txt", "unreadable line"),
    ("wrdata_one_column.txt", "expected time and value"),
    ("wrdata_missing.txt", "no such file"),
])
def test_bad_wrdata_fails(name, message):
    with pytest.raises(FitError, match=message):
        tonefit.read_wrdata(CASES / name)


# Power and gain

def test_power_conversions():
    assert tonefit.source_amplitude(-30) == pytest.approx(0.02, rel=1e-9)
    assert tonefit.available_dbm(0.02) == pytest.approx(-30, abs=1e-9)
    assert tonefit.load_dbm(1.0) == pytest.approx(10.0, abs=1e-9)


def test_matched_through_is_zero_db():
    source = tonefit.source_amplitude(-30)
    assert tonefit.transducer_gain_db(source / 2, source) == pytest.approx(0.0, abs=1e-9)
    assert tonefit.transducer_gain_db(source / 4, source) == pytest.approx(-6.0206, abs=1e-3)
    assert tonefit.transducer_gain(-source / 2, source) == pytest.approx(-1.0)


def test_gain_drop_in_both_orders():
    assert tonefit.gain_drop_db(-7.0, -7.5) == pytest.approx(0.5)
    assert tonefit.gain_drop_db(-7.5, -7.0) == pytest.approx(-0.5)


def test_selectivity_in_both_orders():
    assert tonefit.selectivity_db(-7.0, -30.0) == pytest.approx(23.0)
    assert tonefit.selectivity_db(-30.0, -7.0) == pytest.approx(-23.0)


def test_iip3_formula():
    assert tonefit.iip3_dbm(-10, -6, -76) == pytest.approx(20.0)
    assert tonefit.iip3_dbm(-10, -6, -66) == pytest.approx(15.0)
    assert tonefit.iip3_dbm(-10, -12, -76) == pytest.approx(17.0)
