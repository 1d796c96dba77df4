# Filter bench
import argparse
import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dawnotch import network, tb, tonefit

LO_HZ = {"lo": 0.6e9, "hi": 1.0e9}
WINDOW_HZ = (40e6, 80e6)
WANTED_DBM = -30.0


def deepest_point(values):
    """Frequency of the least gain 40 to 80 MHz above the LO, from the ideal-switch solve."""
    lo = values["lo_hz"]
    freqs = lo + np.arange(WINDOW_HZ[0], WINDOW_HZ[1] + 0.5e6, 0.5e6)
    gain = np.abs(network.s21_switched(values, freqs))
    return float(freqs[int(np.argmin(gain))])


def plans(root):
    """Tones of each range: the wanted tone at the LO, and in the high range the deepest point."""
    path = Path(root)/"design"/"network.toml"
    hi = network.load(path, "hi")
    deep = deepest_point(hi)
    tb.progress(f"deepest point {(deep - hi['lo_hz'])/1e6:+.1f} MHz from the LO, taken from the ideal-switch solve "
                f"of the equivalent network in {path} (the harmonic-transfer model is not built yet)")
    wanted = {band: tb.Tone(lo, WANTED_DBM) for band, lo in LO_HZ.items()}
    notch = tb.Tone(deep, WANTED_DBM)
    return {
        "lo": {"lo": ([wanted["lo"]], [wanted["lo"].frequency])},
        "hi": {"hi": ([wanted["hi"], notch], [wanted["hi"].frequency, notch.frequency])},
    }, wanted, notch


def run(root):
    setup, base = tb.signoff_setup(root, None)
    plan, wanted, notch = plans(root)

    # run both ranges at once, two ngspice runs each
    setups = {band: dataclasses.replace(setup, lo=lo, range_name=band, lp=tb.choose_lp(root, band, None),
                                        band=tb.choose_band(root, band, lo))
              for band, lo in LO_HZ.items()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {band: pool.submit(tb.measure, setups[band], Path(base)/band, plan[band], f"dawnotch filter {band}")
                   for band in LO_HZ}
        results = {band: future.result() for band, future in futures.items()}

    fits = {band: result[0][band] for band, result in results.items()}
    gain_600 = tb.gain_db(fits["lo"], wanted["lo"])
    gain_1000 = tb.gain_db(fits["hi"], wanted["hi"])
    return {
        "il_600_db": -gain_600,
        "il_1000_db": -gain_1000,
        "rejection_db": gain_1000 - tb.gain_db(fits["hi"], notch),
        "deepest_offset_mhz": (notch.frequency - LO_HZ["hi"])/1e6,
        "cpu_s": max(max(result[1].values()) for result in results.values()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.filter")
    parser.add_argument("--bench", action="store_true", required=True, help="signoff command bench at the corner in SIGNOFF_*")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        figures = run(Path(arguments.root).resolve())
        for name, value in figures.items():
            if not math.isfinite(value):
                raise tb.BenchError(f"{name} is not finite")
    except (tb.BenchError, tonefit.FitError, network.NetworkError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
