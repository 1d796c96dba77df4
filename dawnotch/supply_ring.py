# Supply ring at start-up
import argparse
import os
import re
import shutil
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from dawnotch import blocks, tb

SAVED = ("v(vdd)", "v(vss)", "v(xdut.xcore.s1_0)")
WINDOWS_NS = ((2, 6), (6, 10), (10, 14), (14, 18), (18, 22), (22, 26), (26, 30), (30, 34), (34, 40))
REPORT = Path("build/layout/core_report.txt")
REPORT_KEYS = {"vdd": "rail_vdd_ohm", "vss": "rail_vss_ohm", "wiring": "snubber_wiring_ohm"}
ROW_ENDS = ("left", "right")

# ring fit: start after the clock path has started, stop where the ring sinks into the residue
RING_START_S = 4e-9
RING_FLOOR = 0.02
RING_HYSTERESIS = 0.01


@dataclass(frozen=True)
class Rails:
    """Resistances that the capacitance-only extraction leaves out, in ohm.

    vdd and vss are the supply straps from the pins to one row end's decoupling, shared by that row
    end's branches, and wiring is one branch's own drawn wiring and poly gates."""
    vdd: float
    vss: float
    wiring: float


def read_report(path):
    """Rails from the layout report that make layout writes."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing (make layout writes it)")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)", line)
        if match and match.group(1) in REPORT_KEYS.values():
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
    missing = [key for key in REPORT_KEYS.values() if key not in values]
    if missing:
        raise ValueError(f"{path} gives no {', '.join(missing)}")
    return Rails(**{name: values[key] for name, key in REPORT_KEYS.items()})


def parse_rails(text):
    """Rails from 'VDD,VSS,WIRING' in ohm."""
    try:
        vdd, vss, wiring = (float(part) for part in text.split(","))
    except ValueError:
        raise ValueError(f"rails must be three resistances VDD,VSS,WIRING in ohm, not {text!r}") from None
    if min(vdd, vss, wiring) < 0:
        raise ValueError(f"rails must not be negative: {text!r}")
    return Rails(vdd, vss, wiring)


def add_rails(text, rails):
    """The core's text with each decoupling branch behind its row end's straps and its own wiring.

    The first half of the decoupling capacitors (XMd) lies at the left row end and the second half
    at the right. Each one's snubber (XRd) is found by its gate net. A resistance of zero is left out,
    since ngspice stalls on zero-ohm resistors."""
    capacitors = re.findall(r"(?m)^(XMd\d+) VDD (\S+) VDD VDD ", text)
    if not capacitors or len(capacitors) % 2:
        raise ValueError(f"the core has {len(capacitors)} decoupling capacitors, not an even number")
    added = []

    def joined(near, far, ohm, name):
        if ohm > 0:
            added.append(f"{name} {near} {far} {ohm:.6g}")
            return near
        return far

    supply = {}
    for end in ROW_ENDS:
        supply[end] = (joined(f"VDD_{end}", "VDD", rails.vdd, f"Rrail_vdd_{end}"),
                       joined(f"VSS_{end}", "VSS", rails.vss, f"Rrail_vss_{end}"))
    for index, (name, gate) in enumerate(capacitors):
        vdd, vss = supply[ROW_ENDS[2*index//len(capacitors)]]
        wired = joined(f"{name}_gate", vss if gate == "VSS" else gate, rails.wiring, f"Rwiring_{name}")
        text = re.sub(rf"(?m)^{name} VDD {gate} VDD VDD ", f"{name} {vdd} {wired} {vdd} {vdd} ", text)
        if gate == "VSS":
            continue
        text, count = re.subn(rf"(?m)^(XRd\d+ {gate}) VSS ", rf"\1 {vss} ", text)
        if count != 1:
            raise ValueError(f"{name}'s gate net {gate} reaches {count} snubbers, not one")
    closing = re.search(r"(?m)^\.ends core\b", text)
    if not closing:
        raise ValueError("the core has no '.ends core'")
    lines = "* supply straps and drawn wiring from the layout report\n" + "".join(line + "\n" for line in added)
    return text[:closing.start()] + lines + text[closing.start():]


def core_copy(root, folder, snubber, rails=None):
    """spice/ copied into folder, with the decoupling gates straight on VSS unless snubber is set,
    and each decoupling branch behind rails unless they are None."""
    spice = Path(folder)/"spice"
    if spice.exists():
        shutil.rmtree(spice)
    shutil.copytree(Path(root)/"spice", spice)
    path = spice/"core.sp"
    text = path.read_text()
    if not snubber:
        text = re.sub(r"(?m)^(XMd\d+ VDD) \S+", r"\1 VSS", text)
        text = re.sub(r"(?m)^XRd\d+ .*\n", "", text)
    if rails is not None:
        text = add_rails(text, rails)
    path.write_text(text)
    return spice


def turns(signal, hysteresis):
    """Indices of the alternating extrema of signal, each one confirmed once the signal has
    turned back from it by more than hysteresis, so that numerical noise makes none."""
    extrema = []
    direction = 0
    candidate = 0
    for index, value in enumerate(signal):
        if direction == 0:
            if abs(value - signal[0]) > hysteresis:
                direction = 1 if value > signal[0] else -1
                candidate = index
        elif direction*(value - signal[candidate]) > 0:
            candidate = index
        elif direction*(signal[candidate] - value) > hysteresis:
            extrema.append(candidate)
            direction = -direction
            candidate = index
    return extrema


def ring(time, signal, start=RING_START_S):
    """Frequency (Hz) and Q of a decaying ring, from the extrema of signal after start.

    Each swing between neighbouring extrema cancels a slow drift of the baseline. The swings decay
    as exp(-t / tau), and Q = pi f tau."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or not np.all(np.isfinite(signal)) or not np.all(np.diff(time) > 0):
        raise ValueError("the ring needs one finite signal on rising times")
    inside = time >= start
    time, signal = time[inside], signal[inside]
    if time.size < 3:
        raise ValueError(f"no ring after {start*1e9:g} ns: too few samples")
    extrema = turns(signal, RING_HYSTERESIS*np.ptp(signal))
    if len(extrema) < 4:
        raise ValueError(f"no ring after {start*1e9:g} ns: {len(extrema)} extrema")
    values = signal[extrema]
    swings = np.abs(np.diff(values))
    middles = (time[extrema][1:] + time[extrema][:-1])/2
    kept = np.flatnonzero(swings < RING_FLOOR*swings[0])
    count = kept[0] if kept.size else swings.size
    if count < 3:
        raise ValueError(f"no ring after {start*1e9:g} ns: {count} swings above the residue")
    frequency = 1/(2*np.mean(np.diff(time[extrema][:count + 1])))
    fit = np.polyfit(middles[:count], np.log(swings[:count]), 1)
    if fit[0] >= 0:
        raise ValueError("the ring does not decay")
    decay = -1/fit[0]

    # refine both on the samples up to the residue, since a ring of low Q gives few extrema
    end = time[extrema][min(count + 1, len(extrema) - 1)]
    span = (time >= time[extrema][0]) & (time <= end)
    guess = (signal[span].mean(), 0.0, values[0], time[extrema][0], frequency, decay)

    def damped(t, offset, drift, amplitude, peak, frequency, decay):
        return offset + drift*(t - start) + amplitude*np.exp(-(t - peak)/decay)*np.cos(2*np.pi*frequency*(t - peak))

    # the covariance is not used, so its warning is let pass
    try:
        with np.errstate(over="ignore", invalid="ignore"), warnings.catch_warnings():
            warnings.simplefilter("ignore", optimize.OptimizeWarning)
            fitted, _ = optimize.curve_fit(damped, time[span], signal[span], p0=guess, maxfev=20000)
    except RuntimeError as error:
        raise ValueError(f"the ring fit did not converge: {error}") from None
    if not 0.7 < abs(fitted[4])/frequency < 1.4 or not 0 < fitted[5] < 10*decay:
        raise ValueError(f"the ring fit strayed from the extrema's {frequency/1e6:.0f} MHz")
    frequency, decay = abs(fitted[4]), fitted[5]
    return frequency, np.pi*frequency*decay


def deck(root, folder, lo, stop, snubber, rails=None):
    spice = core_copy(root, folder, snubber, rails)
    setting = blocks.settings(root, [lo])[0]
    env = blocks.Environment(header=tb.typical_header(), includes=(*tb.project_includes(spice), tb.stimulus_file(root)),
                             switch=blocks.switch_device(root), storage="xbank1.b0", corner="tt", vdd=1.2)
    text = blocks.gates_deck(env, setting)

    # record the supply from t = 0 in place of the last two periods of the gates
    lines = []
    for line in text.splitlines():
        if line.startswith("save "):
            line = f"save {' '.join(SAVED)}"
        elif line.startswith("tran "):
            line = f"tran 10p {stop:.6g} 0 {blocks.MAX_STEP:.6g} uic"
        elif line.startswith("wrdata "):
            line = f"wrdata gates.txt {' '.join(SAVED)}"
        lines.append(line)

        # start the decoupling charged behind its straps, as the deck starts it on the supply
        if line.startswith(".ic v(vdd)") and rails is not None and rails.vdd > 0:
            lines.append(".ic " + " ".join(f"v(xdut.xcore.vdd_{end})={{vdd}}" for end in ROW_ENDS))
    return "\n".join(lines) + "\n"


def report(path, lo):
    data = np.loadtxt(path, skiprows=1)
    time, supply, gate = data[:, 0], data[:, 1] - data[:, 2], data[:, 3]
    period = 1/lo

    # ring: supply averaged over one LO period, which removes the LO's own ripple
    step = period/round(period/5e-12)
    uniform = np.arange(0, time[-1], step)
    average = np.convolve(np.interp(uniform, time, supply), np.ones(round(period/step))*step/period, mode="valid")
    middle = uniform[:average.size] + period/2
    try:
        frequency, quality = ring(middle, average)
        if frequency < 0.9*lo:
            print(f"ring of the period-averaged supply after {RING_START_S*1e9:g} ns: {frequency/1e6:.0f} MHz, Q {quality:.1f}")
        else:
            print("ring of the period-averaged supply: none below the LO, and the average hides any above it")
    except ValueError as error:
        print(f"ring of the period-averaged supply: {error}")
    spectrum_time = uniform[uniform > 10e-9]
    residue = np.interp(spectrum_time, time, supply)
    spectrum = np.abs(np.fft.rfft((residue - residue.mean())*np.hanning(residue.size)))
    frequencies = np.fft.rfftfreq(residue.size, step)
    below = (frequencies > 50e6) & (frequencies < 0.9*lo)
    if below.any():
        print(f"strongest supply line below the LO after 10 ns: {frequencies[below][np.argmax(spectrum[below])]/1e6:.0f} MHz")
    for start, end in WINDOWS_NS:
        inside = (middle >= start*1e-9) & (middle < end*1e-9)
        if inside.sum() > 1:
            print(f"{start:3d} to {end:3d} ns: supply averaged over a period moves {np.ptp(average[inside])*1e3:6.2f} mV")

    # gate change from one period to the next, and the ripple within a period
    for index in range(2, int(time[-1]/period), 2):
        instants = np.linspace(index*period, (index + 1)*period, 256, endpoint=False)
        drift = np.abs(np.interp(instants, time, gate) - np.interp(instants - period, time, gate)).max()
        ripple = np.ptp(np.interp(instants, time, supply))
        print(f"period from {index*period*1e9:6.2f} ns: gate s1_0 moves {drift*1e3:6.1f} mV, supply ripple {ripple*1e3:5.1f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.supply_ring")
    parser.add_argument("--lo", type=float, default=0.6e9, help="LO in Hz (default %(default)g)")
    parser.add_argument("--stop", type=float, default=40e-9, help="stop time in s (default %(default)g)")
    parser.add_argument("--supply", choices=("package", "pad"), default="package")
    parser.add_argument("--no-snubber", action="store_true", help="decoupling gates straight on VSS")
    parser.add_argument("--report", default=str(REPORT), help="layout report that gives the rails (default %(default)s)")
    parser.add_argument("--rails", help="VDD,VSS,WIRING in ohm in place of the report's, 0,0,0 as the benches see it")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()

    # take the rails from the command line or the layout report
    try:
        rails = parse_rails(arguments.rails) if arguments.rails else read_report(root/arguments.report)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    name = (f"{arguments.supply}_{'bare' if arguments.no_snubber else 'snubber'}_{arguments.lo/1e6:.0f}mhz"
            f"_rails_{rails.vdd:g}_{rails.vss:g}_{rails.wiring:g}")
    folder = root/"build"/"supply_ring"/name

    try:
        os.environ[tb.SUPPLY_VARIABLE] = arguments.supply
        tb.progress(f"{name}: rails {rails.vdd:g} ohm VDD and {rails.vss:g} ohm VSS a row end, {rails.wiring:g} ohm a branch")
        text = deck(root, folder, arguments.lo, arguments.stop, not arguments.no_snubber, rails)
        tb.progress(f"{name}: schematic core at tt, {arguments.stop*1e9:g} ns, in {folder}")
        _, cpu = blocks.simulate(folder, text)
    except (tb.BenchError, blocks.BlockError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    tb.progress(f"{name}: done in {cpu:.1f} CPU s")
    report(folder/"gates.txt", arguments.lo)
    return 0


if __name__ == "__main__":
    sys.exit(main())
