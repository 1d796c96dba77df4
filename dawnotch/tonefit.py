# Tone fit by least squares

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PERIODS = 50
MAX_HARMONIC = 8
SOURCE_OHM = 50.0
LOAD_OHM = 50.0

# Relative slack on the spacing and length rules, for frequencies and times read back from text
SLACK = 1e-9
TIME_SLACK = 1e-6


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class ToneFit:
    lo: float
    tones: tuple
    phasors: np.ndarray
    harmonics: tuple
    harmonic_phasors: np.ndarray
    dc: float
    residual_rms: float

    def phasor(self, frequency):
        for tone, value in zip(self.tones, self.phasors):
            if abs(tone - frequency) <= SLACK * self.lo:
                return complex(value)
        raise KeyError(f"{frequency:g} Hz was not fitted")


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # skip the vector names that wr_vecnames writes
            if not rows and number == 1 and not any(_is_number(field) for field in fields):
                continue
            raise FitError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
        if len(values) < 2:
            raise FitError(f"{path}:{number}: expected time and value, got {line.strip()!r}")
        if rows and len(values) != len(rows[0]):
            raise FitError(f"{path}:{number}: {len(values)} columns after {len(rows[0])}")
        rows.append(values)

    if not rows:
        raise FitError(f"{path}: no samples")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_plan(tones, lo, harmonics=None, max_harmonic=MAX_HARMONIC, nyquist=math.inf, periods=PERIODS):
    if not (math.isfinite(lo) and lo > 0):
        raise FitError(f"LO must be a positive frequency, got {lo!r}")
    tones = tuple(float(tone) for tone in tones)
    if not tones:
        raise FitError("no tone to fit")
    gap = lo / periods * (1 - SLACK)

    # check the tones
    for tone in tones:
        if not (math.isfinite(tone) and tone > 0):
            raise FitError(f"tone frequencies must be positive, got {tone!r}")
        if tone < gap:
            raise FitError(f"tone at {tone:g} Hz is closer than LO/{periods} to DC")
        if tone >= nyquist:
            raise FitError(f"tone at {tone:g} Hz is above the Nyquist rate {nyquist:g} Hz of the record")
    ordered = sorted(tones)
    for low, high in zip(ordered, ordered[1:]):
        if high - low < gap:
            raise FitError(f"tones at {low:g} and {high:g} Hz are closer than LO/{periods} ({lo / periods:g} Hz)")

    # pick the LO harmonics
    def clear(k):
        return all(abs(k * lo - tone) >= gap for tone in tones)

    if harmonics is None:
        return tuple(k for k in range(1, max_harmonic + 1) if k * lo < nyquist and clear(k))
    harmonics = tuple(int(k) for k in harmonics)
    for k in harmonics:
        if k < 1:
            raise FitError(f"harmonic number must be 1 or more, got {k}")
        if not clear(k):
            raise FitError(f"harmonic {k} x LO lies within LO/{periods} of a fitted tone and cannot be separated from it")
        if k * lo >= nyquist:
            raise FitError(f"harmonic {k} x LO is above the Nyquist rate {nyquist:g} Hz of the record")
    if len(set(harmonics)) != len(harmonics):
        raise FitError(f"harmonic list {harmonics} repeats a number")
    return harmonics


def _check_record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise FitError("time and value must be one-dimensional")
    if time.size != value.size:
        raise FitError(f"time has {time.size} samples and value has {value.size}")
    if time.size < 2:
        raise FitError("record has fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise FitError("record contains a sample that is not finite")
    if np.any(np.diff(time) <= 0):
        raise FitError("record time does not increase")
    return time, value


def window(time, lo, periods=PERIODS):
    """Uniform grid over the last periods of LO, with the end point left out."""
    span = periods / lo
    start = time[-1] - span
    if start < time[0] - TIME_SLACK * span:
        raise FitError(f"record lasts {time[-1] - time[0]:.4g} s, shorter than {periods} LO periods ({span:.4g} s)")

    inside = time[time >= start - TIME_SLACK * span]
    step = float(np.median(np.diff(inside))) if inside.size > 1 else span
    count = max(int(math.ceil(span / step * (1 - 1e-6))), 2)
    return start + (span / count) * np.arange(count), span / count


def _resample(time, value, grid):
    span = grid[-1] - grid[0]
    if grid[0] < time[0] - TIME_SLACK * span or grid[-1] > time[-1] + TIME_SLACK * span:
        raise FitError("record does not cover the fit window")
    return np.interp(grid, time, value)


def _solve(grid, step, samples, tones, lo, harmonics, max_harmonic, periods=PERIODS):
    harmonics = check_plan(tones, lo, harmonics, max_harmonic, nyquist=0.5 / step, periods=periods)
    frequencies = [*map(float, tones), *(k * lo for k in harmonics)]

    # build the basis
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * grid
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.stack(columns, axis=1)

    # solve and check the rank
    solution, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < basis.shape[1]:
        raise FitError(f"fit basis has rank {rank} of {basis.shape[1]}")
    residual = samples - basis @ solution

    # convert to phasors, a cos + b sin = Re{(a - jb) exp(jwt)}
    phasors = solution[1::2] - 1j * solution[2::2]
    count = len(tones)
    return ToneFit(
        lo=float(lo),
        tones=tuple(map(float, tones)),
        phasors=phasors[:count],
        harmonics=harmonics,
        harmonic_phasors=phasors[count:],
        dc=float(solution[0]),
        residual_rms=float(np.sqrt(np.mean(residual**2))),
    )


def fit_tones(time, value, tones, lo, harmonics=None, max_harmonic=MAX_HARMONIC):
    check_plan(tones, lo, harmonics, max_harmonic)
    time, value = _check_record(time, value)
    grid, step = window(time, lo)
    samples = _resample(time, value, grid)
    return _solve(grid, step, samples, tones, lo, harmonics, max_harmonic)


def fit_pair(plus, minus, tones, lo, harmonics=None, max_harmonic=MAX_HARMONIC, periods=PERIODS):
    """Fit half the difference of two runs whose input tones have opposite signs.

    Whatever does not follow the sign of the stimulus, such as clock feedthrough at the LO, cancels,
    so a tone or an odd-order product at the LO can be fitted without the LO in the basis. The window
    is the last periods of the LO, and the tones must lie at least LO/periods apart."""
    check_plan(tones, lo, harmonics, max_harmonic, periods=periods)
    plus_time, plus_value = _check_record(*plus)
    minus_time, minus_value = _check_record(*minus)

    # share one grid
    grid, step = window(plus_time, lo, periods)
    if abs(plus_time[-1] - minus_time[-1]) > 0.5 * step:
        raise FitError(f"pair records end at {plus_time[-1]:.6g} s and {minus_time[-1]:.6g} s")
    difference = 0.5 * (_resample(plus_time, plus_value, grid) - _resample(minus_time, minus_value, grid))
    return _solve(grid, step, difference, tones, lo, harmonics, max_harmonic, periods)


# Power and gain for a 50 ohm source and load

def source_amplitude(available_dbm, ohm=SOURCE_OHM):
    """Open-circuit peak voltage of a source that makes the given available power."""
    return math.sqrt(8 * ohm * 1e-3 * 10 ** (available_dbm / 10))


def available_dbm(source_amplitude, ohm=SOURCE_OHM):
    return 10 * math.log10(abs(source_amplitude) ** 2 / (8 * ohm) / 1e-3)


def load_dbm(phasor, ohm=LOAD_OHM):
    return 10 * math.log10(abs(phasor) ** 2 / (2 * ohm) / 1e-3)


def transducer_gain(output_phasor, source_phasor, source_ohm=SOURCE_OHM, load_ohm=LOAD_OHM):
    """S21 from the load voltage and the open-circuit source voltage."""
    return 2 * complex(output_phasor) / complex(source_phasor) * math.sqrt(source_ohm / load_ohm)


def transducer_gain_db(output_phasor, source_phasor, source_ohm=SOURCE_OHM, load_ohm=LOAD_OHM):
    gain = abs(transducer_gain(output_phasor, source_phasor, source_ohm, load_ohm))
    if gain == 0:
        raise FitError("output tone is exactly zero")
    return 20 * math.log10(gain)


def selectivity_db(gain_lo_db, gain_offset_db):
    return gain_lo_db - gain_offset_db


def gain_drop_db(gain_db, blocked_gain_db):
    return gain_db - blocked_gain_db


def iip3_dbm(input_dbm, gain_lo_db, im3_output_dbm):
    """Out-of-band IIP3 from an IM3 product that lands at the LO.

    The product is referred to the input through the in-band gain at the LO, and the usual
    slope-3 extrapolation gives IIP3 = Pin + (Pin - (P_IM3,out - G_LO)) / 2."""
    im3_input_dbm = im3_output_dbm - gain_lo_db
    return input_dbm + (input_dbm - im3_input_dbm) / 2


def drift_db(plus, minus, tones, lo, frequency, periods=PERIODS):
    """Level change of one tone of a pair from the first to the second half of the fit window.

    A product that has settled keeps its level, while ringing from the start of the stimulus decays.
    Each half spans periods / 2 LO periods, so the tones must lie at least 2 LO / periods apart."""
    half = periods // 2
    plus_time, plus_value = _check_record(*plus)
    minus_time, minus_value = _check_record(*minus)
    end = plus_time[-1] - half / lo
    early = fit_pair((plus_time[plus_time <= end], plus_value[plus_time <= end]),
                     (minus_time[minus_time <= end], minus_value[minus_time <= end]), tones, lo, periods=half)
    late = fit_pair((plus_time, plus_value), (minus_time, minus_value), tones, lo, periods=half)
    return load_dbm(late.phasor(frequency)) - load_dbm(early.phasor(frequency))
