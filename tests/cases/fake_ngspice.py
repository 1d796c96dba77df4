# Stand-in for ngspice in runner tests

import math
import os
import re
import sys

import numpy as np

LO = 1.0e9


def main():
    mode = os.environ.get("FAKE_NGSPICE_MODE", "filter")
    text = open(sys.argv[-1]).read()
    print(f"fake ngspice, mode {mode}")

    # read the deck
    tones = [(float(amplitude), float(frequency))
             for amplitude, frequency in re.findall(r"(?m)^Vtone\d+ \S+ \S+ dc 0 sin\(0 (\S+) (\S+) 0 0 90\)$", text)]
    step, stop, start, _ = (float(field) for field in re.search(r"(?m)^tran (\S+) (\S+) (\S+) (\S+)(?: uic)?$", text).groups())
    output = re.search(r"(?m)^wrdata (\S+) v\(rfout\)$", text)[1]

    if mode == "fail":
        print("Error: timestep too small")
        return 0
    if mode == "crash":
        return 3

    # build the output from the source tones
    time = start + step * np.arange(int(round((stop - start) / step)) + 1)
    if mode == "short":
        time = time[: time.size // 2]
    source = sum(amplitude * np.cos(2 * np.pi * frequency * time) for amplitude, frequency in tones)
    if mode == "cubic":
        value = 0.4 * source - 0.5 * source**3
    else:
        blocked = any(abs(amplitude) > 0.1 for amplitude, _ in tones)
        value = np.zeros_like(time)
        for amplitude, frequency in tones:
            if abs(frequency - LO) < 1:
                gain = 0.4 * (10 ** (-0.5 / 20) if blocked else 1.0)
                value += gain * amplitude * np.cos(2 * np.pi * frequency * time - math.radians(30))
            else:
                value += 0.04 * amplitude * np.cos(2 * np.pi * frequency * time)

    # add clock feedthrough, which does not follow the stimulus sign
    value += 0.01 + 0.008 * np.cos(2 * np.pi * LO * time + 1.0) + 0.02 * np.cos(4 * np.pi * LO * time)

    with open(output, "w") as file:
        file.write(" time                v(rfout)\n")
        for moment, sample in zip(time, value):
            file.write(f" {moment:.12e}  {sample:.12e}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
