# Harmonic-transfer model
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dawnotch import network

R0 = 50.0
PATHS = network.PATHS
NODES = ("rfin", "n1", "n2", "rfout")

# Default truncation for smooth conductance shapes. With gate edges of 28 ps (20-80 %) and gaps of 10 to
# 30 ps, the loss at the LO, the 3-dB edges and the deepest point move by under 0.005 dB and 0.05 MHz
# from 40 to 80 harmonics (tests/test_model.py). Faster edges need more: at 20 ps the deepest point
# moves by 0.13 MHz at 40 harmonics and by under 0.01 MHz at 50.
HARMONICS = 40

# The gate edges take the same time at any LO, so a lower LO needs more harmonics to reach the same
# frequency: the solve keeps HARMONICS up to 1 GHz and reaches 40 GHz below that. At 0.6 GHz, 40
# harmonics moved the channel's lower end by 0.054 dB against 80 at ff_hot.
HARMONIC_REACH_HZ = 40e9


def harmonics_for(lo_hz):
    """Harmonics that the solve uses at an LO."""
    return max(HARMONICS, math.ceil(HARMONIC_REACH_HZ/lo_hz - 1e-9))

# An ideal switch has a rectangular conductance, whose Fourier series falls only as 1/m. Truncation
# grounds every node above the last harmonic, so the error depends on what N1 and N2 see up there. With
# the design's node capacitance, 100 harmonics stay within 0.05 dB of the exact switched solve. One bank
# of 3 ohm switches alone across a 50 ohm line reads about 24/N dB low near the LO.
IDEAL_HARMONICS = 100

# Truncation guard: every figure is solved again at twice the harmonics and must move by no more
# than this. The passband figures get the tighter bound, since they are read against 6.5 dB rows.
TRUNCATION_PASSBAND_DB = 0.05
TRUNCATION_STOPBAND_DB = 0.2

# Search spans around the LO
PASSBAND_SPAN_HZ = 60e6
WINDOW_HZ = (40e6, 80e6)
STEP_HZ = 0.25e6


class ModelError(ValueError):
    pass


@dataclass
class Network:
    """Elements of the whole filter in the form that the solve uses.

    c and g are the 4 x 4 nodal capacitance and conductance matrices of everything linear between
    RFIN, N1, N2 and RFOUT (coupling, node parasitics, port loads). spectra[b][k] holds the Fourier
    coefficients g_m, m = -M..M, of switch k of bank b over one LO period. C_B has cb_ohm in series
    (the channel of its pMOS capacitors) and hold_ohm across.
    """
    lo_hz: float
    c: np.ndarray
    g: np.ndarray
    lp_h: float
    lp_ohm: float
    cb_f: float
    hold_ohm: float
    spectra: list
    cb_ohm: float = 0.0


# Conductance spectra

def spectrum_of_samples(samples, harmonics):
    """Fourier coefficients g_m = (1/T) integral g(t) exp(-j m w0 t) dt from uniform samples over a period."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 4*harmonics + 2:
        raise ModelError(f"{count} samples of a period cannot give {2*harmonics} harmonics")
    coefficients = np.fft.fft(samples)/count
    orders = np.arange(-2*harmonics, 2*harmonics + 1)
    return coefficients[orders % count]


def spectrum_of_window(start, stop, period, conductance, harmonics):
    """Fourier coefficients of a rectangular conductance, on from start to stop."""
    orders = np.arange(-2*harmonics, 2*harmonics + 1)
    w0 = 2*math.pi/period
    result = np.empty(orders.size, dtype=complex)
    for index, m in enumerate(orders):
        if m == 0:
            result[index] = conductance*(stop - start)/period
        else:
            result[index] = conductance*(np.exp(-1j*m*w0*start) - np.exp(-1j*m*w0*stop))/(1j*m*w0*period)
    return result


def toeplitz(spectrum, harmonics):
    """Conversion matrix G[n, m] = g_(n-m) over the harmonics -N..N."""
    size = 2*harmonics + 1
    centre = spectrum.size//2
    if centre < 2*harmonics:
        raise ModelError(f"a spectrum of orders up to {centre} cannot fill the conversion matrix of {harmonics} harmonics")
    rows = np.arange(size)[:, None] - np.arange(size)[None, :]
    return spectrum[centre + rows]


# Solve

def storage_admittance(omegas, cb_f, cb_ohm, hold_ohm):
    """Admittance at a storage node: C_B with its series resistance, and the hold resistor across."""
    return 1j*omegas*cb_f/(1 + 1j*omegas*cb_f*cb_ohm) + 1/hold_ohm


def harmonic_grid(f, lo_hz, harmonics):
    return f + lo_hz*np.arange(-harmonics, harmonics + 1)


def bank_admittance(spectra, cb_f, hold_ohm, omegas, harmonics, cb_ohm=0.0):
    """Harmonic admittance of one bank at its RF node.

    Switch k carries I = G_k (V_N - V_B) into its storage node, where G_k (V_N - V_B) = D V_B with
    D = diag(Y_B(w_n)), Y_B the storage admittance. So V_B = (D + G_k)^-1 G_k V_N and the path admits
    Y_k = G_k - G_k (D + G_k)^-1 G_k. The bank is the sum over its four paths.
    """
    d = np.diag(storage_admittance(omegas, cb_f, cb_ohm, hold_ohm))
    total = np.zeros((omegas.size, omegas.size), dtype=complex)
    for spectrum in spectra:
        gk = toeplitz(spectrum, harmonics)
        total += gk - gk @ np.linalg.solve(d + gk, gk)
    return total


def system(net, omegas, harmonics):
    """Nodal matrix of the whole filter over the harmonic grid omegas."""
    size = 2*harmonics + 1
    matrix = np.zeros((4*size, 4*size), dtype=complex)

    # linear elements, one block per node pair
    for i in range(4):
        for j in range(4):
            block = net.g[i, j] + 1j*omegas*net.c[i, j]
            matrix[i*size:(i + 1)*size, j*size:(j + 1)*size] += np.diag(block)
    ports = 1/R0
    lp = 1/(net.lp_ohm + 1j*omegas*net.lp_h)
    for i, j, value in ((0, 0, ports), (3, 3, ports), (0, 0, lp), (3, 3, lp), (0, 3, -lp), (3, 0, -lp)):
        matrix[i*size:(i + 1)*size, j*size:(j + 1)*size] += np.diag(value*np.ones(size))

    # banks at N1 and N2
    for node, spectra in ((1, net.spectra[0]), (2, net.spectra[1])):
        matrix[node*size:(node + 1)*size, node*size:(node + 1)*size] += bank_admittance(
            spectra, net.cb_f, net.hold_ohm, omegas, harmonics, net.cb_ohm)

    return matrix


def port_solve(net, omegas, harmonics, drive):
    """Node voltages for a current drive at RFIN, with RFIN and RFOUT eliminated harmonic by harmonic.

    Everything at the ports is linear, so their blocks of the nodal matrix are diagonal across the
    harmonics. The Schur complement on N1 and N2 is then half the size of system(), and solves about
    eight times faster. Returns the voltages of RFIN, N1, N2 and RFOUT, one row each.
    """
    size = 2*harmonics + 1
    lp = 1/(net.lp_ohm + 1j*omegas*net.lp_h)
    y = np.empty((4, 4, size), dtype=complex)
    for i in range(4):
        for j in range(4):
            y[i, j] = net.g[i, j] + 1j*omegas*net.c[i, j]
    y[0, 0] += 1/R0 + lp
    y[3, 3] += 1/R0 + lp
    y[0, 3] -= lp
    y[3, 0] -= lp

    # ports' 2 x 2 inverse at each harmonic
    outer, inner = (0, 3), (1, 2)
    det = y[0, 0]*y[3, 3] - y[0, 3]*y[3, 0]
    inverse = {(0, 0): y[3, 3]/det, (0, 3): -y[0, 3]/det, (3, 0): -y[3, 0]/det, (3, 3): y[0, 0]/det}

    # complement on N1 and N2, banks included
    reduced = np.zeros((2*size, 2*size), dtype=complex)
    for a, i in enumerate(inner):
        for b, j in enumerate(inner):
            block = y[i, j] - sum(y[i, o]*inverse[o, q]*y[q, j] for o in outer for q in outer)
            reduced[a*size:(a + 1)*size, b*size:(b + 1)*size] += np.diag(block)
    for a, spectra in enumerate(net.spectra):
        reduced[a*size:(a + 1)*size, a*size:(a + 1)*size] += bank_admittance(
            spectra, net.cb_f, net.hold_ohm, omegas, harmonics, net.cb_ohm)

    # solve the inner nodes, then the ports
    inverted = {o: sum(inverse[o, q]*drive[q] for q in outer) for o in outer}
    right = np.concatenate([drive[i] - sum(y[i, o]*inverted[o] for o in outer) for i in inner])
    middle = np.linalg.solve(reduced, right).reshape(2, size)
    rest = {o: drive[o] - sum(y[o, i]*middle[a] for a, i in enumerate(inner)) for o in outer}
    ports = {o: sum(inverse[o, q]*rest[q] for q in outer) for o in outer}
    return np.array([ports[0], middle[0], middle[1], ports[3]])


def s21(net, freqs, harmonics=None):
    """Transducer gain from a 50 ohm source at RFIN to a 50 ohm load at RFOUT.

    Every node voltage is v(t) = sum_n V_n exp(j (w + n w0) t). A linear element gives
    I_n = Y(j (w + n w0)) V_n, a bank couples the harmonics of its node, and the source drives
    the n = 0 term of RFIN through R0. S21 = 2 V_RFOUT,0 is the output at the input frequency.
    """
    harmonics = harmonics or harmonics_for(net.lo_hz)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    size = 2*harmonics + 1
    result = np.empty(freqs.size, dtype=complex)
    for index, f in enumerate(freqs):
        omegas = 2*math.pi*harmonic_grid(f, net.lo_hz, harmonics)
        if np.any(np.abs(omegas) < 1.0):
            raise ModelError(f"{f/1e6:.3f} MHz puts a harmonic at DC, where the solve is singular")
        drive = np.zeros((4, size), dtype=complex)
        drive[0, harmonics] = 1/R0
        result[index] = 2*port_solve(net, omegas, harmonics, drive)[3, harmonics]
    return result


def gain_db(net, freqs, harmonics=None):
    return 20*np.log10(np.abs(s21(net, freqs, harmonics)))


def s21_at_lo(net, phase_rad=0.0, harmonics=None):
    """Transducer gain of a real tone exactly at the LO, cos(w0 t + phase) with the clock's t = 0.

    Its baseband lands at DC, where the two sidebands of the real tone meet, so the grid is
    n w0 with the source driving n = +1 and n = -1 by (1/2) exp(+-j phase). S21 is the output's
    n = +1 phasor over the source's.
    """
    harmonics = harmonics or harmonics_for(net.lo_hz)
    size = 2*harmonics + 1
    drive = np.zeros((4, size), dtype=complex)
    drive[0, harmonics + 1] = np.exp(1j*phase_rad)/2/R0
    drive[0, harmonics - 1] = np.exp(-1j*phase_rad)/2/R0
    voltages = port_solve(net, 2*math.pi*net.lo_hz*np.arange(-harmonics, harmonics + 1), harmonics, drive)
    return 2*voltages[3, harmonics + 1]/(np.exp(1j*phase_rad)/2)


# Noise

BOLTZMANN = 1.380649e-23
T0 = 290.0
LOAD_GROUP = "load"
SOURCE_GROUP = "source"


def _per_path(value, name):
    try:
        array = np.broadcast_to(np.asarray(value, dtype=float), (2, PATHS))
    except ValueError:
        raise ModelError(f"{name} must be one number or one for each of the {PATHS} paths of both banks") from None
    if not (np.all(np.isfinite(array)) and np.all(array >= 0)):
        raise ModelError(f"{name} must hold finite numbers of zero or more")
    return array


def output_noise(net, offset_hz, kelvin, switch_excess=1.0, shunt_density=0.0, coupling_excess=1.0,
                 harmonics=None):
    """Noise density at RFOUT at LO + offset_hz in V^2/Hz, by group.

    The output is the n = 0 term of RFOUT, V_out = e^T A^-1 J, where A is the nodal matrix of system()
    and J the noise currents injected at each node and harmonic. One solve A^T z = e gives the transfer
    z from every injection. A noise current with the harmonic correlation matrix S (S[n, m] =
    <I_n I_m*>) then gives z^T S z*. Inside a path, with w = (D + G_k)^-T D z_N at its RF node N,

        a current from N into the storage node reaches the output through  t_s = -w,
        a current into the storage node reaches it through                 t_b = z_N - w.

    The switch is white noise modulated by its conductance, S = 4kT x G_k with G_k[n, m] = g_(n-m) and x
    the excess over thermal (switch_excess). C_B's series resistance is a voltage 4kT x R_s in series
    with the capacitor, which drives 4kT x R_s |Y_C|^2 into the storage node, with the same excess x
    as its path's switch, since a measured excess covers the whole path. The hold resistor, the shunt current at the storage node
    (shunt_density, A^2/Hz), Lp's series resistance, the coupling's real part g (times
    coupling_excess) and both ports are stationary, so S is diagonal across harmonics. The ports are at
    T0 and everything else at kelvin. The source's noise at n = 0 is the group "source", at the other
    harmonics "harmonics" (noise folded from the LO's harmonics and the image).
    """
    harmonics = harmonics or harmonics_for(net.lo_hz)
    switch_excess = _per_path(switch_excess, "switch_excess")
    shunt_density = _per_path(shunt_density, "shunt_density")
    if not (math.isfinite(kelvin) and kelvin > 0 and math.isfinite(coupling_excess) and coupling_excess >= 0):
        raise ModelError("the temperature must be positive and the coupling's excess zero or more")
    conductance = (net.g + net.g.T)/2
    if np.linalg.eigvalsh(conductance).min() < -1e-9*max(np.abs(conductance).max(), 1e-30):
        raise ModelError("the coupling's conductance matrix is not passive")

    size = 2*harmonics + 1
    omegas = 2*math.pi*harmonic_grid(net.lo_hz + offset_hz, net.lo_hz, harmonics)
    if np.any(np.abs(omegas) < 1.0):
        raise ModelError(f"an offset of {offset_hz/1e6:.3f} MHz puts a harmonic at DC, where the solve is singular")
    unit = np.zeros(4*size)
    unit[3*size + harmonics] = 1.0
    z = np.linalg.solve(system(net, omegas, harmonics).T, unit).reshape(4, size)
    four_kt = 4*BOLTZMANN*kelvin
    densities = {}

    # ports
    source = 4*BOLTZMANN*T0/R0*np.abs(z[0])**2
    densities[SOURCE_GROUP] = float(source[harmonics])
    densities["harmonics"] = float(source.sum() - source[harmonics])
    densities[LOAD_GROUP] = float(4*BOLTZMANN*T0/R0*np.sum(np.abs(z[3])**2))

    # Lp series resistance
    lp = net.lp_ohm + 1j*omegas*net.lp_h
    densities["lp"] = float(np.sum(four_kt*net.lp_ohm/np.abs(lp)**2*np.abs(z[0] - z[3])**2))

    # coupling
    densities["coupling"] = float(coupling_excess*four_kt*np.einsum("in,ij,jn->", z, conductance, z.conj()).real)

    # switches, hold resistors and storage-node currents
    d = storage_admittance(omegas, net.cb_f, net.cb_ohm, net.hold_ohm)
    capacitor = 1j*omegas*net.cb_f/(1 + 1j*omegas*net.cb_f*net.cb_ohm)
    series = four_kt*net.cb_ohm*np.abs(capacitor)**2
    switches = hold = shunt = channel = 0.0
    for bank, node in ((0, 1), (1, 2)):
        for k, spectrum in enumerate(net.spectra[bank]):
            gk = toeplitz(spectrum, harmonics)
            w = np.linalg.solve((np.diag(d) + gk).T, d*z[node])
            reach = np.abs(z[node] - w)**2
            into_storage = np.sum(reach)
            switches += switch_excess[bank, k]*four_kt*(w @ gk @ w.conj()).real
            hold += four_kt/net.hold_ohm*into_storage
            shunt += shunt_density[bank, k]*into_storage
            channel += switch_excess[bank, k]*np.sum(series*reach)
    densities["switches"] = float(switches)
    densities["hold"] = float(hold)
    densities["shunt"] = float(shunt)
    densities["cb_channel"] = float(channel)
    return densities


def noise_factor(densities):
    """Output noise less the load's over the source's alone at the input frequency."""
    if densities.get(SOURCE_GROUP, 0) <= 0:
        raise ModelError("no noise from the source reaches RFOUT")
    factor = sum(value for group, value in densities.items() if group != LOAD_GROUP)/densities[SOURCE_GROUP]
    if not math.isfinite(factor):
        raise ModelError("the noise factor is not finite")
    return factor


def noise_figure_db(net, offset_hz, kelvin, switch_excess=1.0, shunt_density=0.0, coupling_excess=1.0,
                    harmonics=None):
    densities = output_noise(net, offset_hz, kelvin, switch_excess, shunt_density, coupling_excess, harmonics)
    return 10*math.log10(noise_factor(densities))


# Networks from the equivalent-network values

def lti_matrices(cc1, cc, cc2, cnode1, cnode2, cport):
    c = np.zeros((4, 4))
    for i, j, value in ((0, 1, cc1), (1, 2, cc), (2, 3, cc2)):
        network.stamp(c, i, j, value)
    for i, value in ((0, cport), (1, cnode1), (2, cnode2), (3, cport)):
        network.stamp(c, i, None, value)
    return c, np.zeros((4, 4))


def ideal(values, rsw=None, overlap_s=0.0, harmonics=IDEAL_HARMONICS, hold_ohm=math.inf):
    """Network of ideal switches, each conducting a quarter period plus overlap_s, as network.s21_switched."""
    rsw = values["rsw_ohm"] if rsw is None else rsw
    period = 1/values["lo_hz"]
    quarter = period/PATHS
    bank = [spectrum_of_window(k*quarter - overlap_s/2, (k + 1)*quarter + overlap_s/2, period, 1/rsw, harmonics)
            for k in range(PATHS)]
    c, g = lti_matrices(values["cc1_f"], values["cc_f"], values["cc2_f"], values["cnode_f"], values["cnode_f"],
                        values["cport_f"])
    return Network(lo_hz=values["lo_hz"], c=c, g=g, lp_h=values["lp_h"],
                   lp_ohm=2*math.pi*values["lo_hz"]*values["lp_h"]/values["q_lp"], cb_f=values["cb_f"],
                   hold_ohm=hold_ohm if math.isfinite(hold_ohm) else 1e18, spectra=[bank, list(bank)])


# Parameter files

PARAMETER_SECTIONS = ("clock", "bank", "lp", "coupling", "switch")


def _number(table, key, where, low=None, high=None):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} must be a finite number, got {value!r}")
    if (low is not None and value < low) or (high is not None and value > high):
        raise ModelError(f"{where}: {key} = {value!r} lies outside {low} to {high}")
    return float(value)


def _matrix(table, key, where):
    value = table.get(key)
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {key} must be a 4 x 4 table of numbers") from None
    if array.shape != (4, 4) or not np.all(np.isfinite(array)):
        raise ModelError(f"{where}: {key} must be a 4 x 4 table of finite numbers")
    return array


def load(path, harmonics=None):
    """Network from a parameter file that the model bench writes from its block simulations.

    Its spectra serve a solve of up to harmonics, by default twice harmonics_for(LO), so that the
    truncation guard can solve at twice the harmonics of the figures.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a TOML parameter file ({error})") from None
    for section in PARAMETER_SECTIONS:
        if not isinstance(data.get(section), dict):
            raise ModelError(f"{path}: the section [{section}] is missing")
    where = str(path)
    lo_hz = _number(data["clock"], "lo_hz", f"{where} [clock]", 1e8, 1e10)
    harmonics = harmonics or 2*harmonics_for(lo_hz)
    cb_f = _number(data["bank"], "cb_f", f"{where} [bank]", 1e-12, 1e-9)
    hold_ohm = _number(data["bank"], "hold_ohm", f"{where} [bank]", 1.0, 1e15)
    cb_ohm = _number(data["bank"], "cb_ohm", f"{where} [bank]", 0.0, 100.0)
    lp_h = _number(data["lp"], "lp_h", f"{where} [lp]", 1e-11, 1e-6)
    q = _number(data["lp"], "q", f"{where} [lp]", 1.0, 1e4)
    c = _matrix(data["coupling"], "c_f", f"{where} [coupling]")
    g = _matrix(data["coupling"], "g_s", f"{where} [coupling]")
    if np.any(np.abs(c) > 1e-9) or np.any(np.diag(c) < 0):
        raise ModelError(f"{where} [coupling]: c_f holds an implausible capacitance")

    # conductance over one period, a list of samples for each switch of each bank
    spectra = []
    for bank in ("bank1", "bank2"):
        paths = data["switch"].get(bank)
        if not isinstance(paths, list) or len(paths) != PATHS:
            raise ModelError(f"{where} [switch]: {bank} must list the conductance samples of {PATHS} switches")
        shapes = []
        for k, samples in enumerate(paths):
            try:
                array = np.array(samples, dtype=float)
            except (TypeError, ValueError):
                raise ModelError(f"{where} [switch]: {bank} switch {k} holds a value that is not a number") from None
            if array.ndim != 1 or not np.all(np.isfinite(array)) or np.any(array < 0) or array.max() <= 0:
                raise ModelError(f"{where} [switch]: {bank} switch {k} needs finite conductances of zero or more")
            shapes.append(spectrum_of_samples(array, harmonics))
        spectra.append(shapes)
    return Network(lo_hz=lo_hz, c=c, g=g, lp_h=lp_h, lp_ohm=2*math.pi*lo_hz*lp_h/q, cb_f=cb_f,
                   hold_ohm=hold_ohm, spectra=spectra, cb_ohm=cb_ohm)


# Figures of a response

def sweep(net, start, stop, step=STEP_HZ, harmonics=None):
    """Gain on a grid offset by half a step from the LO, whose own response needs s21_at_lo."""
    offsets = np.arange(start - net.lo_hz, stop - net.lo_hz + step/2, step) + step/2
    freqs = net.lo_hz + offsets[offsets <= stop - net.lo_hz]
    return freqs, gain_db(net, freqs, harmonics)


def crossing(freqs, gains, level, index, direction):
    """Frequency where gains falls through level, walking from index in direction (+1 or -1)."""
    i = index
    while 0 <= i + direction < freqs.size:
        j = i + direction
        if gains[j] < level <= gains[i]:
            share = (gains[i] - level)/(gains[i] - gains[j])
            return freqs[i] + share*(freqs[j] - freqs[i])
        i = j
    raise ModelError(f"the response stays within 3 dB of its peak up to {freqs[i]/1e6:.2f} MHz")


def passband(net, harmonics=None, step=STEP_HZ):
    """Peak, 3-dB edges and bandwidth of the passband around the LO."""
    lo = net.lo_hz
    freqs, gains = sweep(net, lo - PASSBAND_SPAN_HZ, lo + PASSBAND_SPAN_HZ, step, harmonics)
    near = np.abs(freqs - lo) <= PASSBAND_SPAN_HZ/2
    peak = int(np.flatnonzero(near)[np.argmax(gains[near])])
    level = gains[peak] - 3.0103
    low = crossing(freqs, gains, level, peak, -1)
    high = crossing(freqs, gains, level, peak, +1)
    return {"peak_hz": float(freqs[peak]), "peak_db": float(gains[peak]), "low_hz": low, "high_hz": high,
            "bw_hz": high - low}


def channel(net, half_width_hz=5e6, harmonics=None, step=STEP_HZ):
    """Worst loss over LO +- half_width, and the worst drop below the passband peak there."""
    lo = net.lo_hz
    band = passband(net, harmonics, step)
    freqs = lo + np.linspace(-half_width_hz, half_width_hz, 21)
    freqs = freqs[freqs != lo]
    gains = np.append(gain_db(net, freqs, harmonics), -loss_at_lo(net, harmonics))
    return {"loss_db": float(-gains.min()), "drop_db": float(band["peak_db"] - gains.min()), **band}


def deepest(net, span=WINDOW_HZ, harmonics=None, step=STEP_HZ):
    """Frequency and gain of the least gain between LO + span[0] and LO + span[1]."""
    freqs, gains = sweep(net, net.lo_hz + span[0], net.lo_hz + span[1], step, harmonics)
    index = int(np.argmin(gains))
    return float(freqs[index]), float(gains[index])


def truncation(net, points, harmonics=None):
    """Check each figure's gain at harmonics and at twice as many, or raise ModelError.

    points lists (name, frequency, tolerance_db), with frequency None for a tone exactly at the LO.
    The network's spectra must reach twice the harmonics (model.load with 2 x harmonics).
    Returns the largest move in dB.
    """
    harmonics = harmonics or harmonics_for(net.lo_hz)
    worst = 0.0
    for name, frequency, tolerance in points:
        if frequency is None:
            gains = [-loss_at_lo(net, count) for count in (harmonics, 2*harmonics)]
        else:
            gains = [float(gain_db(net, [frequency], count)[0]) for count in (harmonics, 2*harmonics)]
        move = abs(gains[1] - gains[0])
        if not math.isfinite(move) or move > tolerance:
            raise ModelError(f"{name}: {gains[0]:.3f} dB at {harmonics} harmonics and {gains[1]:.3f} dB at "
                             f"{2*harmonics}, more than {tolerance:g} dB apart, so the solve is not converged")
        worst = max(worst, move)
    return worst


def loss_at_lo(net, harmonics=None):
    return float(-20*math.log10(abs(s21_at_lo(net, 0.0, harmonics))))


def rejection(net, span=WINDOW_HZ, harmonics=None, step=STEP_HZ):
    """Gain at the LO over the gain at the deepest point of span."""
    f, gain = deepest(net, span, harmonics, step)
    return f, -loss_at_lo(net, harmonics) - gain
