# Harmonic-transfer model tests
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from dawnotch import model, network

CASES = Path(__file__).parent / "cases"


def test_ideal_switches_match_the_exact_switched_solve():
    values = network.load("design/network.toml", "hi")
    freqs = values["lo_hz"] + np.array([-100e6, -10e6, 2e6, 40e6, 64e6, 100e6])
    exact = 20*np.log10(np.abs(network.s21_switched(values, freqs, overlap_s=-25e-12)))
    net = model.ideal(values, overlap_s=-25e-12, harmonics=100)
    assert np.max(np.abs(model.gain_db(net, freqs, 100) - exact)) < 0.05


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such parameter file"):
        model.load(tmp_path/"absent.toml")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path/"garbled.toml"
    path.write_text("[clock]\nlo_hz = 'fast'\n")
    with pytest.raises(model.ModelError):
        model.load(path)


# Single bank across a 50 ohm line

LO_HZ = 1.0e9
RSW_OHM = 3.0
CB_F = 150e-12
NEAR_LO = np.array([-3e6, -1e6, -0.3e6, 0.3e6, 1e6, 3e6])


def line_with_one_bank(harmonics, hold_ohm=1e18, cb_f=CB_F):
    """Ideal switches at N1, with RFIN, N1 and RFOUT tied into one node and no switches at N2."""
    period = 1/LO_HZ
    quarter = period/model.PATHS
    bank = [model.spectrum_of_window(k*quarter, (k + 1)*quarter, period, 1/RSW_OHM, harmonics)
            for k in range(model.PATHS)]
    empty = [np.zeros(4*harmonics + 1, dtype=complex)]*model.PATHS
    g = np.zeros((4, 4))
    network.stamp(g, 0, 1, 1e6)
    network.stamp(g, 1, 3, 1e6)
    network.stamp(g, 2, None, 1.0)
    return model.Network(lo_hz=LO_HZ, c=np.zeros((4, 4)), g=g, lp_h=1e-6, lp_ohm=1e9, cb_f=cb_f,
                         hold_ohm=hold_ohm, spectra=[bank, empty])


def extrapolated_gain_db(freqs, hold_ohm=1e18):
    # Truncation grounds every node above the last harmonic. With ideal switches and nothing else at N1,
    # the steps of the N1 voltage above harmonic N then dissipate in Rsw instead of Rs + Rsw, and the
    # gain near the LO reads low by about 24/N dB. Extrapolating from 50 and 100 harmonics leaves 0.005 dB.
    coarse = model.gain_db(line_with_one_bank(50, hold_ohm), freqs, 50)
    fine = model.gain_db(line_with_one_bank(100, hold_ohm), freqs, 100)
    return 2*fine - coarse, fine


def textbook_gain_db(offsets, hold_ohm=1e18, cb_f=CB_F, source_ohm=25.0):
    """LTI equivalent of a 4-path filter with ideal switches, as a shunt impedance across the line."""
    paths = model.PATHS
    gamma = paths*math.sin(math.pi/paths)**2/math.pi**2
    shunt = paths*gamma*(source_ohm + RSW_OHM)/(1 - paths*gamma)
    baseband = 1/(2j*math.pi*np.asarray(offsets)*cb_f + 1/hold_ohm)
    z = RSW_OHM + 1/(1/shunt + 1/(gamma*baseband))
    return 20*np.log10(np.abs(2*z/(2*z + model.R0)))


def exact_gain_db(offsets, cb_f=CB_F):
    # Cc1 of 1 uF and Lp of 1 fH tie RFIN, N1 and RFOUT together, and 1e-21 F leaves the N2 bank off the line
    values = {"cb_f": cb_f, "cnode_f": 1e-18, "cport_f": 1e-18, "lp_h": 1e-15, "q_lp": 1e3, "rsw_ohm": RSW_OHM,
              "lo_hz": LO_HZ, "cc1_f": 1e-6, "cc_f": 1e-21, "cc2_f": 1e-21}
    return 20*np.log10(np.abs(network.s21_switched(values, LO_HZ + np.asarray(offsets))))


@pytest.mark.parametrize("hold_ohm", [1e18, 12e3])
def test_single_bank_matches_the_textbook_four_path_result(hold_ohm):
    gains, _ = extrapolated_gain_db(LO_HZ + NEAR_LO, hold_ohm)
    expected = textbook_gain_db(NEAR_LO, hold_ohm)
    print("offset MHz, model and textbook dB:", *(f"{d/1e6:+.1f} {m:.4f} {t:.4f}" for d, m, t in
                                                  zip(NEAR_LO, gains, expected)))

    # The textbook holds each baseband voltage constant while its switch conducts, an error that scales
    # as T/((Rs + Rsw) C_B) and reaches 0.031 dB at LO +- 3 MHz here against the exact switched solve.
    assert np.max(np.abs(gains - expected)) < 0.04


def test_single_bank_matches_the_exact_switched_solve():
    offsets = np.append(NEAR_LO, [10e6, 30e6])
    gains, fine = extrapolated_gain_db(LO_HZ + offsets)
    exact = exact_gain_db(offsets)
    assert np.max(np.abs(gains - exact)) < 0.01

    # check the size of the truncation error at 100 harmonics
    near = slice(0, NEAR_LO.size)
    assert np.all((exact - fine)[near] > 0.15) and np.all((exact - fine)[near] < 0.3)


def test_textbook_error_scales_with_the_baseband_ripple():
    error = textbook_gain_db(NEAR_LO) - exact_gain_db(NEAR_LO)
    tenfold = textbook_gain_db(NEAR_LO/10, cb_f=10*CB_F) - exact_gain_db(NEAR_LO/10, cb_f=10*CB_F)
    assert np.max(np.abs(error)) == pytest.approx(0.031, abs=0.002)
    assert tenfold == pytest.approx(error/10, abs=0.0005)


# Truncation on the design's conductance shapes

VDD = 1.2
THRESHOLD_V = 0.4
EDGE_S = 28e-12
SAMPLES = 4000


def switch_shapes(lo_hz, gap_s, edge_s=EDGE_S, on_ohm=RSW_OHM):
    """Conductance over one period of the four switches of a bank.

    Each gate is a pair of tanh edges with edge_s from 20 to 80 %, placed so that adjacent gates leave
    gap_s between their threshold crossings. Above the threshold the switch conducts as the square of
    the overdrive, reaching 1/on_ohm with the gate at VDD.
    """
    period = 1/lo_hz
    t = np.arange(SAMPLES)*period/SAMPLES
    tau = edge_s/(2*math.atanh(0.6))
    lead = tau*math.atanh(2*THRESHOLD_V/VDD - 1)
    shapes = []
    for k in range(model.PATHS):
        start = k*period/model.PATHS + gap_s/2 - lead
        stop = start + period/model.PATHS - gap_s + 2*lead
        gate = sum(VDD/2*(np.tanh((t - start - shift)/tau) - np.tanh((t - stop - shift)/tau))
                   for shift in (-period, 0.0, period))
        shapes.append(np.clip(gate - THRESHOLD_V, 0, None)**2/(VDD - THRESHOLD_V)**2/on_ohm)
    return shapes


def shaped_network(values, shapes, harmonics, hold_ohm=12e3):
    bank = [model.spectrum_of_samples(shape, harmonics) for shape in shapes]
    c, g = model.lti_matrices(values["cc1_f"], values["cc_f"], values["cc2_f"], values["cnode_f"],
                              values["cnode_f"], values["cport_f"])
    return model.Network(lo_hz=values["lo_hz"], c=c, g=g, lp_h=values["lp_h"],
                         lp_ohm=2*math.pi*values["lo_hz"]*values["lp_h"]/values["q_lp"], cb_f=values["cb_f"],
                         hold_ohm=hold_ohm, spectra=[bank, list(bank)])


def brackets(net, harmonics, step=2e6):
    """Coarse points around the passband peak, each 3-dB edge and the deepest point of the window."""
    lo = net.lo_hz
    freqs = lo + np.arange(-model.PASSBAND_SPAN_HZ, model.PASSBAND_SPAN_HZ + step/2, step) + step/4
    gains = model.gain_db(net, freqs, harmonics)
    near = np.abs(freqs - lo) <= model.PASSBAND_SPAN_HZ/2
    peak = int(np.flatnonzero(near)[np.argmax(gains[near])])
    level = gains[peak] - 3.0103
    low = peak - np.flatnonzero(gains[peak::-1] < level)[0]
    high = peak + np.flatnonzero(gains[peak:] < level)[0]
    window = lo + np.arange(model.WINDOW_HZ[0], model.WINDOW_HZ[1], step) + step/4
    deepest = window[np.argmin(model.gain_db(net, window, harmonics))]
    return {"peak": (freqs[peak] - step, freqs[peak] + step), "low": (freqs[low], freqs[peak]),
            "high": (freqs[peak], freqs[high]), "deepest": (max(deepest - step, window[0]), min(deepest + step, window[-1]))}


def figures(net, harmonics, around):
    """Loss at the LO, 3-dB edges and the deepest point, each solved to 1 kHz."""
    def gain(f):
        return float(model.gain_db(net, f, harmonics)[0])

    peak = optimize.minimize_scalar(lambda f: -gain(f), bounds=around["peak"], method="bounded",
                                    options={"xatol": 1e3})
    level = -peak.fun - 3.0103
    low = optimize.brentq(lambda f: gain(f) - level, *around["low"], xtol=1e3)
    high = optimize.brentq(lambda f: gain(f) - level, *around["high"], xtol=1e3)
    deepest = optimize.minimize_scalar(gain, bounds=around["deepest"], method="bounded", options={"xatol": 1e3})
    return {"lo_db": -model.loss_at_lo(net, harmonics), "low_mhz": low/1e6, "high_mhz": high/1e6,
            "deepest_mhz": deepest.x/1e6, "deepest_db": deepest.fun}


@pytest.mark.parametrize("gap_s", [10e-12, 30e-12])
def test_figures_converge_at_the_default_truncation(gap_s):
    values = network.load(CASES / "network_good.toml", "hi")
    shapes = switch_shapes(values["lo_hz"], gap_s)
    coarse = shaped_network(values, shapes, model.HARMONICS)
    around = brackets(coarse, model.HARMONICS)
    first = figures(coarse, model.HARMONICS, around)
    second = figures(shaped_network(values, shapes, 2*model.HARMONICS), 2*model.HARMONICS, around)
    for name in first:
        print(f"gap {gap_s*1e12:.0f} ps, {name}: {first[name]:.4f} at {model.HARMONICS} harmonics, "
              f"{second[name]:.4f} at {2*model.HARMONICS}")
    for name in ("lo_db", "deepest_db"):
        assert abs(first[name] - second[name]) < 0.01
    for name in ("low_mhz", "high_mhz", "deepest_mhz"):
        assert abs(first[name] - second[name]) < 0.05
