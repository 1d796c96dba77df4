# Harmonic-transfer model tests
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from dawnotch import model, network, noise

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


# Noise

BOLTZMANN = model.BOLTZMANN
T0 = model.T0
STORAGE = [[f"b{bank}{k}" for k in range(4)] for bank in (1, 2)]


def held_on_network(values, rsw):
    """Network whose switches conduct all the time, each at its own resistance, with a lossy coupling."""
    bank_spectra = []
    for bank in rsw:
        spectra = []
        for ohms in bank:
            spectrum = np.zeros(4*model.HARMONICS + 1, dtype=complex)
            spectrum[2*model.HARMONICS] = 1/ohms
            spectra.append(spectrum)
        bank_spectra.append(spectra)
    c, _ = model.lti_matrices(values["cc1_f"], values["cc_f"], values["cc2_f"], values["cnode_f"],
                              values["cnode_f"], values["cport_f"])
    g = np.zeros((4, 4))
    network.stamp(g, 1, None, 1/2000)
    network.stamp(g, 2, None, 1/2600)
    network.stamp(g, 0, 1, 1/9000)
    return model.Network(lo_hz=values["lo_hz"], c=c, g=g, lp_h=values["lp_h"],
                         lp_ohm=2*math.pi*values["lo_hz"]*values["lp_h"]/values["q_lp"], cb_f=values["cb_f"],
                         hold_ohm=12e3, spectra=bank_spectra)


def lti_noise(net, f, rsw, kelvin, excess, shunt, coupling_excess):
    """The same circuit as a linear noise network at one frequency, with the storage nodes kept."""
    s = 2j*math.pi*f
    four_kt = 4*BOLTZMANN*kelvin
    lti = noise.NoiseNetwork((*model.NODES, *STORAGE[0], *STORAGE[1]))
    lti.resistor("rfin", None, model.R0, T0, "source")
    lti.resistor("rfout", None, model.R0, T0, "load")
    lti.block(model.NODES, net.g + s*net.c, kelvin, "coupling", coupling_excess)
    lp = net.lp_ohm + s*net.lp_h
    lti.admittance("rfin", "rfout", 1/lp)
    lti.noise_current("rfin", "rfout", four_kt*net.lp_ohm/abs(lp)**2, "lp")
    for bank, node in ((0, "n1"), (1, "n2")):
        for k, store in enumerate(STORAGE[bank]):
            lti.admittance(node, store, 1/rsw[bank][k])
            lti.noise_current(node, store, excess[bank][k]*four_kt/rsw[bank][k], "switches")
            lti.admittance(store, None, s*net.cb_f + 1/net.hold_ohm)
            lti.noise_current(store, None, four_kt/net.hold_ohm, "hold")
            lti.noise_current(store, None, shunt[bank][k], "shunt")
    return lti


@pytest.mark.parametrize("offset", [-7e6, 1e6, 45e6])
def test_switches_held_on_give_the_linear_noise_network(offset):
    values = network.load(CASES / "network_good.toml", "hi")
    rsw = [[3.0, 3.3, 2.8, 3.6], [2.9, 4.1, 3.1, 3.4]]
    excess = [[1.1, 1.4, 1.0, 1.2], [1.3, 1.0, 1.6, 1.1]]
    shunt = [[1e-24, 3e-24, 0.0, 2e-24], [4e-24, 1e-24, 2e-24, 0.0]]
    net = held_on_network(values, rsw)
    found = model.output_noise(net, offset, 330.0, excess, shunt, 1.25)
    lti = lti_noise(net, values["lo_hz"] + offset, rsw, 330.0, excess, shunt, 1.25)
    expected = lti.output_noise("rfout")
    print(f"offset {offset/1e6:+.0f} MHz:", ", ".join(f"{group} {value:.4e}" for group, value in found.items()))
    for group, value in expected.items():
        assert found[group] == pytest.approx(value, rel=1e-9, abs=0)
    assert found["harmonics"] < 1e-12*found["source"]
    assert model.noise_factor(found) == pytest.approx(noise.noise_factor(lti, "rfout"), rel=1e-9)


def slow_bank_noise_factor(offset, kelvin, cb_f, rsw=RSW_OHM, source_ohm=25.0):
    """Noise factor of one bank of ideal switches across the line, in the limit (Rs + Rsw) C_B >> T.

    The baseband capacitors then hold their voltage over each on-window, so each follows the window's
    average of its path current, V_k = H [s_k (Rs I - E_k)] with H = 1/(1/4 + j w C_B (Rs + Rsw)).
    The line sees Rs I at the input frequency directly through Rsw and, through the capacitors, the
    line's noise at every frequency (4l + 1) LO + offset with the weights |s_p|^2 of the window's
    Fourier series, and each switch's noise through both. Source and load are alike, so the load's
    share is half of the line's part.
    """
    gamma = 2/math.pi**2
    ratio = source_ohm/(source_ohm + rsw)
    h = 1/(0.25 + 2j*math.pi*offset*cb_f*(source_ohm + rsw))
    line = 4*BOLTZMANN*T0/source_ohm
    direct = abs(ratio*(rsw + gamma*source_ohm*h))**2*line
    folded = (ratio*source_ohm*abs(h))**2*gamma/4*(1 - 4*gamma)*line
    switches = ratio**2*4*BOLTZMANN*kelvin*rsw*(1 + gamma*abs(h)**2/4 - 2*gamma*h.real)
    return (direct/2 + folded/2 + switches)/(direct/2)


def test_slow_bank_limit_at_rsw_zero_is_four_phase_folding():
    # with no switch resistance, a 4-phase bank folds the line's noise from every (4l + 1) LO, F = pi^2/8
    assert slow_bank_noise_factor(1e4, T0, 100*CB_F, rsw=0.0) == pytest.approx(math.pi**2/8, rel=1e-12)


def test_single_bank_noise_matches_the_slow_capacitor_limit():
    # C_B of 15 nF puts the ripple error of the limit near 0.0003 dB, and the band within 0.1 MHz of the LO
    cb_f = 100*CB_F
    offsets = [-3e4, 1e4, 3e4, 1e5]
    figures = {}
    for harmonics in (50, 100):
        net = line_with_one_bank(harmonics, cb_f=cb_f)
        figures[harmonics] = np.array([model.noise_figure_db(net, offset, T0, harmonics=harmonics)
                                       for offset in offsets])

    # extrapolate the 1/N truncation error of ideal switches as for the gain
    found = 2*figures[100] - figures[50]
    expected = 10*np.log10([slow_bank_noise_factor(offset, T0, cb_f) for offset in offsets])
    print("NF in dB, model and limit:", *(f"{m:.4f} {e:.4f}" for m, e in zip(found, expected)))

    # The model reaches the limit as 1/N (0.25 dB off at 100 harmonics, 0.066 dB at 400), and the
    # extrapolation leaves up to 0.007 dB.
    assert np.max(np.abs(found - expected)) < 0.015


def test_network_built_with_more_harmonics_solves_at_fewer():
    values = network.load(CASES / "network_good.toml", "hi")
    freqs = values["lo_hz"] + np.array([-20e6, 5e6, 60e6])
    wide = model.gain_db(model.ideal(values, harmonics=100), freqs, 40)
    assert wide == pytest.approx(model.gain_db(model.ideal(values, harmonics=40), freqs, 40), abs=1e-9)
    with pytest.raises(model.ModelError, match="cannot fill"):
        model.gain_db(model.ideal(values, harmonics=20), freqs, 40)


def available_gain(net, f, harmonics=model.HARMONICS):
    """Available power gain from a 50 ohm source to RFOUT, from two solves of the model's own system."""
    size = 2*harmonics + 1
    omegas = 2*math.pi*model.harmonic_grid(f, net.lo_hz, harmonics)
    matrix = model.system(net, omegas, harmonics)
    out = 3*size + harmonics
    drive = np.zeros(4*size, dtype=complex)
    drive[harmonics] = 1/model.R0
    v_loaded = np.linalg.solve(matrix, drive)[out]
    probe = np.zeros(4*size, dtype=complex)
    probe[out] = 1.0
    z_loaded = np.linalg.solve(matrix, probe)[out]

    # take the 50 ohm load off to find the output's Thevenin source
    z_out = 1/(1/z_loaded - 1/model.R0)
    v_open = v_loaded*(model.R0 + z_out)/model.R0
    return model.R0*abs(v_open)**2/z_out.real


@pytest.mark.parametrize("offset", [-7e6, 1e6, 45e6])
def test_unclocked_passive_network_at_t0_has_inverse_available_gain(offset):
    values = network.load(CASES / "network_good.toml", "hi")
    net = held_on_network(values, [[3.0, 3.3, 2.8, 3.6], [2.9, 4.1, 3.1, 3.4]])
    factor = model.noise_factor(model.output_noise(net, offset, model.T0))
    assert factor == pytest.approx(1/available_gain(net, values["lo_hz"] + offset), rel=1e-6)



# Closed-form periodic solve of one bank

def closed_form_gain_db(offsets, gap_s, cb_f=CB_F, rsw=RSW_OHM, source_ohm=25.0, lo_hz=LO_HZ):
    """One bank of ideal switches across a matched line, solved in closed form.

    With no capacitance at the RF node, the capacitor of the conducting path is an RC of
    tau = (Rs + Rsw) C_B driven by the line's Thevenin source (half the input, 25 ohm), and it holds
    its charge for the rest of the period. In the gaps no path conducts and the node follows the source.
    For an input exp(j w t) each capacitor starts its window at x_k with x_k exp(j w T) equal to its
    value at the window's end, and the output at w is the node voltage averaged against exp(-j w t).
    """
    period = 1/lo_hz
    window = period/model.PATHS - gap_s
    tau = (source_ohm + rsw)*cb_f
    share = source_ohm/(source_ohm + rsw)
    decay = math.exp(-window/tau)
    gains = []
    for offset in np.atleast_1d(offsets):
        w = 2*math.pi*(lo_hz + offset)
        thevenin = 0.5
        lag = 1 + 1j*w*tau
        drop = model.PATHS*thevenin*window*1j*w*tau/lag
        for k in range(model.PATHS):
            start = k*period/model.PATHS + gap_s/2
            x = thevenin*np.exp(1j*w*start)*(np.exp(1j*w*window) - decay)/lag/(np.exp(1j*w*period) - decay)
            amplitude = x - thevenin*np.exp(1j*w*start)/lag
            rate = 1/tau + 1j*w
            drop -= amplitude*np.exp(-1j*w*start)*(1 - np.exp(-window*rate))/rate
        output = thevenin - share*drop/period
        gains.append(20*math.log10(abs(2*output)))
    return np.array(gains)


@pytest.mark.parametrize("gap_s", [0.0, 2e-12, 25e-12])
def test_exact_switched_solve_matches_the_closed_form_bank(gap_s):
    offsets = np.array([-100e6, -3e6, -0.3e6, 1e6, 10e6, 40e6, 64e6])
    values = {"cb_f": CB_F, "cnode_f": 1e-18, "cport_f": 1e-18, "lp_h": 1e-15, "q_lp": 1e3, "rsw_ohm": RSW_OHM,
              "lo_hz": LO_HZ, "cc1_f": 1e-6, "cc_f": 1e-21, "cc2_f": 1e-21}
    exact = 20*np.log10(np.abs(network.s21_switched(values, LO_HZ + offsets, overlap_s=-gap_s)))
    expected = closed_form_gain_db(offsets, gap_s)
    print("offset MHz, exact and closed form dB:", *(f"{d/1e6:+.1f} {e:.4f} {c:.4f}" for d, e, c in
                                                     zip(offsets, exact, expected)))
    assert np.max(np.abs(exact - expected)) < 0.002


def test_closed_form_bank_tells_the_gap_and_the_switch_apart():
    offsets = np.array([0.3e6, 60e6])
    base = closed_form_gain_db(offsets, 0.0)
    assert np.all(np.abs(closed_form_gain_db(offsets, 25e-12) - base) > 0.01)
    assert np.all(np.abs(closed_form_gain_db(offsets, 0.0, rsw=2*RSW_OHM) - base) > 0.05)


# Truncation guard

def test_truncation_guard_passes_a_converged_network():
    values = network.load("design/network.toml", "hi")
    net = shaped_network(values, switch_shapes(values["lo_hz"], 20e-12), 2*model.HARMONICS)
    move = model.truncation(net, [("loss at the LO", None, model.TRUNCATION_PASSBAND_DB),
                                  ("LO + 60 MHz", values["lo_hz"] + 60e6, model.TRUNCATION_STOPBAND_DB)])
    assert 0 <= move < model.TRUNCATION_PASSBAND_DB


def test_truncation_guard_fails_the_ideal_bank_with_no_node_capacitance():
    # Ideal switches with 2 ps gaps and nothing at the RF node converge only at hundreds of harmonics,
    # and 40 harmonics read the loss near the LO about 0.24 dB high against the closed form.
    period = 1/LO_HZ
    quarter = period/model.PATHS
    harmonics = 2*model.HARMONICS
    bank = [model.spectrum_of_window(k*quarter + 1e-12, (k + 1)*quarter - 1e-12, period, 1/RSW_OHM, harmonics)
            for k in range(model.PATHS)]
    net = line_with_one_bank(harmonics)
    net.spectra = [bank, net.spectra[1]]
    closed = closed_form_gain_db([0.3e6], 2e-12)[0]
    coarse = model.gain_db(net, [LO_HZ + 0.3e6], model.HARMONICS)[0]
    assert closed - coarse > 0.1
    with pytest.raises(model.ModelError, match="not converged"):
        model.truncation(net, [("LO + 0.3 MHz", LO_HZ + 0.3e6, model.TRUNCATION_PASSBAND_DB)])


def test_storage_series_resistance_fills_the_stopband():
    values = network.load("design/network.toml", "hi")
    net = shaped_network(values, switch_shapes(values["lo_hz"], 20e-12), model.HARMONICS)
    lossless = model.gain_db(net, [values["lo_hz"] + 60e6])[0]
    net.cb_ohm = 1.0
    lossy = model.gain_db(net, [values["lo_hz"] + 60e6])[0]
    assert lossy - lossless > 0.5


def test_lower_los_take_more_harmonics():
    assert model.harmonics_for(1.0e9) == model.HARMONICS
    assert model.harmonics_for(1.2e9) == model.HARMONICS
    assert model.harmonics_for(0.6e9) == 67
    assert model.harmonics_for(0.4e9) == 100
