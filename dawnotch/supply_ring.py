# Supply ring at start-up
import argparse
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from dawnotch import blocks, tb

SAVED = ("v(vdd)", "v(vss)", "v(xdut.xcore.s1_0)")
WINDOWS_NS = ((2, 6), (6, 10), (10, 14), (14, 18), (18, 22), (22, 26), (26, 30), (30, 34), (34, 40))


def core_copy(root, folder, snubber):
    """spice/ copied into folder, with the decoupling gates straight on VSS unless snubber is set."""
    spice = Path(folder)/"spice"
    if spice.exists():
        shutil.rmtree(spice)
    shutil.copytree(Path(root)/"spice", spice)
    if not snubber:
        path = spice/"core.sp"
        text = re.sub(r"(?m)^(XMd\d+ VDD) \S+", r"\1 VSS", path.read_text())
        path.write_text(re.sub(r"(?m)^XRd\d+ .*\n", "", text))
    return spice


def deck(root, folder, lo, stop, snubber):
    spice = core_copy(root, folder, snubber)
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
    return "\n".join(lines) + "\n"


def report(path, lo):
    data = np.loadtxt(path, skiprows=1)
    time, supply, gate = data[:, 0], data[:, 1] - data[:, 2], data[:, 3]
    period = 1/lo

    # ring: supply averaged over one LO period, which removes the LO's own ripple
    step = 5e-12
    uniform = np.arange(0, time[-1], step)
    average = np.convolve(np.interp(uniform, time, supply), np.ones(round(period/step))*step/period, mode="valid")
    middle = uniform[:average.size] + period/2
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
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()
    name = f"{arguments.supply}_{'bare' if arguments.no_snubber else 'snubber'}_{arguments.lo/1e6:.0f}mhz"
    folder = root/"build"/"supply_ring"/name

    try:
        os.environ[tb.SUPPLY_VARIABLE] = arguments.supply
        text = deck(root, folder, arguments.lo, arguments.stop, not arguments.no_snubber)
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
