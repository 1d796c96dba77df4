# Equivalent network
import math
import tomllib
from pathlib import Path

import numpy as np

TANK_FACTOR = math.pi**2/4
HARMONIC_SHUNT = 4.28
R0 = 50.0
PATHS = 4

KEYS = ("cb_f", "cnode_f", "cport_f", "lp_h", "q_lp", "rsw_ohm", "lo_hz", "cc1_f", "cc_f", "cc2_f")


class NetworkError(ValueError):
    pass


def load(path, band):
    """Return the values of one range from a network file as a flat dict."""
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"{path}: no such network file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise NetworkError(f"{path}: not TOML ({error})") from None
    if band not in ("lo", "hi"):
        raise NetworkError(f"range must be lo or hi, not {band!r}")
    shared = data.get("shared")
    ranges = data.get("range", {})
    if not isinstance(shared, dict) or band not in ranges:
        raise NetworkError(f"{path}: needs [shared] and [range.{band}]")
    values = dict(shared)
    values.update(ranges[band])
    for key in KEYS:
        if key not in values:
            raise NetworkError(f"{path}: [range.{band}] or [shared] lacks {key}")
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise NetworkError(f"{path}: {key} = {value!r} is not a positive number")
        values[key] = float(value)
    return values


def stamp(matrix, i, j, value):
    """Add a two-terminal element between nodes i and j (j None for ground)."""
    matrix[i, i] += value
    if j is not None:
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value


def tank(values):
    """Parallel tank of one bank near the LO: capacitance and inductance."""
    cp = TANK_FACTOR*values["cb_f"]
    lt = 1/((2*math.pi*values["lo_hz"])**2*cp)
    return cp, lt


# Zeros from the sixth-order polynomial

def lossless(values):
    """Resonator elements of the lossless main path: L1, C1, L2, C2 and the coupling."""
    cp, lt = tank(values)
    c = cp + values["cnode_f"]
    return {"l1": lt, "c1": c, "l2": lt, "c2": c,
            "cc1": values["cc1_f"], "cc": values["cc_f"], "cc2": values["cc2_f"], "lp": values["lp_h"]}


def polynomial(elements):
    """Coefficients (a, b, c) of a x^3 - b x^2 + c x - 1 = 0 in x = omega^2, from y'12 = 1/(s Lp)."""
    e = elements
    c1p = e["c1"] + e["cc1"] + e["cc"]
    c2p = e["c2"] + e["cc2"] + e["cc"]
    k = c1p*c2p - e["cc"]**2
    a = e["l1"]*e["l2"]*e["lp"]*e["cc"]*e["cc1"]*e["cc2"]
    b = e["l1"]*e["l2"]*k
    c = e["l1"]*c1p + e["l2"]*c2p
    return a, b, c


def zeros(values):
    """Positive real transmission zeros in Hz, ascending, of a network file's values."""
    return zeros_of(lossless(values))


def zeros_of(elements):
    a, b, c = polynomial(elements)
    roots = np.roots([a, -b, c, -1.0])
    real = sorted(r.real for r in roots if abs(r.imag) <= 1e-9*abs(r) and r.real > 0)
    return [math.sqrt(x)/(2*math.pi) for x in real]


def y21(elements, f):
    """Short-circuit transfer admittance of the lossless network with Lp, by a nodal solve."""
    e = elements
    s = 2j*math.pi*f
    y = np.array([[s*e["c1"] + 1/(s*e["l1"]) + s*e["cc1"] + s*e["cc"], -s*e["cc"]],
                  [-s*e["cc"], s*e["c2"] + 1/(s*e["l2"]) + s*e["cc2"] + s*e["cc"]]])
    # drive port 1 at 1 V with port 2 shorted
    v = np.linalg.solve(y, np.array([s*e["cc1"], 0]))
    return -s*e["cc2"]*v[1] - 1/(s*e["lp"])


# Transducer gain of the equivalent network

def s21_equivalent(values, f, rsw=None):
    """S21 with each bank as a lossy tank: switch resistance in series, harmonic shunt across."""
    s = 2j*math.pi*f
    rsw = values["rsw_ohm"] if rsw is None else rsw
    cp, lt = tank(values)
    rsh = HARMONIC_SHUNT*(R0 + rsw)
    ztank = 1/(1/rsh + s*cp + 1/(s*lt))
    ybank = 1/(rsw + ztank)
    cc1, cc, cc2, cn, cport = (values[k] for k in ("cc1_f", "cc_f", "cc2_f", "cnode_f", "cport_f"))
    rl = 2*math.pi*values["lo_hz"]*values["lp_h"]/values["q_lp"]
    ylp = 1/(rl + s*values["lp_h"])
    y = np.zeros((4, 4), dtype=complex)

    def branch(i, j, admittance):
        stamp(y, i, j, admittance)

    branch(0, None, 1/R0 + s*cport)
    branch(3, None, 1/R0 + s*cport)
    branch(0, 1, s*cc1)
    branch(1, 2, s*cc)
    branch(2, 3, s*cc2)
    branch(1, None, s*cn + ybank)
    branch(2, None, s*cn + ybank)
    branch(0, 3, ylp)
    v = np.linalg.solve(y, np.array([1/R0, 0, 0, 0]))
    return 2*v[3]


# Transducer gain with ideal switches

def s21_switched(values, freqs, rsw=None, overlap_s=0.0):
    """Exact periodic steady state of the 4-path network with ideal switches of resistance rsw.

    Each switch conducts for a quarter of the LO period plus overlap_s (negative for a gap).
    Returns S21 at each input frequency: the part of the output at that same frequency.
    """
    rsw = values["rsw_ohm"] if rsw is None else rsw
    cb, cc1, cc, cc2, cn, cport = (values[k] for k in ("cb_f", "cc1_f", "cc_f", "cc2_f", "cnode_f", "cport_f"))
    lp = values["lp_h"]
    f_lo = values["lo_hz"]
    rl = 2*math.pi*f_lo*lp/values["q_lp"]
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))

    # nodes RFIN, N1, N2, RFOUT, four storage nodes a bank, then the Lp current
    n = 13
    cmat = np.zeros((n, n))
    g0 = np.zeros((n, n))
    drive = np.zeros(n)

    def cap(i, j, c):
        stamp(cmat, i, j, c)

    cap(0, None, cport)
    cap(3, None, cport)
    cap(0, 1, cc1)
    cap(1, 2, cc)
    cap(2, 3, cc2)
    cap(1, None, cn)
    cap(2, None, cn)
    for node in range(4, 12):
        cap(node, None, cb)
    g0[0, 0] += 1/R0
    g0[3, 3] += 1/R0
    drive[0] = 1/R0
    cmat[12, 12] = lp
    g0[12, 0], g0[12, 3], g0[12, 12] = -1, 1, rl
    g0[0, 12], g0[3, 12] = 1, -1
    cinv = np.linalg.inv(cmat)
    b = cinv @ drive

    # diagonalise each interval once; the input frequency only shifts the eigenvalues
    period = 1/f_lo
    steps = []
    for duration, on in _intervals(period, period/PATHS, overlap_s):
        g = g0.copy()
        for k in on:
            for node, store in ((1, 4 + k), (2, 8 + k)):
                stamp(g, node, store, 1/rsw)
        lam, vec = np.linalg.eig(-cinv @ g)
        steps.append((duration, lam, vec, np.linalg.inv(vec) @ b, vec, np.linalg.inv(vec)))

    result = np.empty(freqs.size, dtype=complex)
    eye = np.eye(n)
    for index, f in enumerate(freqs):
        w = 2*math.pi*f
        parts = []
        phi_total = eye.astype(complex)
        gamma_total = np.zeros(n, dtype=complex)
        for duration, lam, vec, b_modal, _, vinv in steps:
            mu = lam - 1j*w
            grow = np.exp(mu*duration)
            phi = (vec*grow) @ vinv
            gamma = vec @ ((grow - 1)/mu*b_modal)
            parts.append((duration, mu, vec, vinv, phi, gamma, b_modal))
            phi_total = phi @ phi_total
            gamma_total = phi @ gamma_total + gamma
        y = np.linalg.solve(eye - phi_total, gamma_total)
        total = 0j
        for duration, mu, vec, vinv, phi, gamma, b_modal in parts:
            y_next = phi @ y + gamma
            modal = (vinv @ (y_next - y) - b_modal*duration)/mu
            total += vec[3] @ modal
            y = y_next
        result[index] = 2*total/period
    return result


def _intervals(period, quarter, overlap):
    """Split one period into intervals, each with the set of conducting paths."""
    marks = {0.0, period}
    for k in range(PATHS):
        marks.add((k*quarter - overlap/2) % period)
        marks.add(((k + 1)*quarter + overlap/2) % period)
    marks = sorted(marks)
    intervals = []
    for t0, t1 in zip(marks[:-1], marks[1:]):
        if t1 - t0 <= 0:
            continue
        middle = (t0 + t1)/2
        on = []
        for k in range(PATHS):
            start = k*quarter - overlap/2
            stop = (k + 1)*quarter + overlap/2
            if any(start + shift <= middle < stop + shift for shift in (-period, 0, period)):
                on.append(k)
        intervals.append((t1 - t0, tuple(on)))
    return intervals
