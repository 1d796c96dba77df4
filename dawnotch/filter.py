# Filter bench
import argparse
import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dawnotch import blocks, model, tb, tonefit

LO_HZ = {"lo": 0.6e9, "hi": 1.0e9}
WANTED_DBM = -30.0

# The 0.6 GHz pair fits its one tone over 25 LO periods, so the baseband settles about as long
# before the window as at 1.0 GHz within the same stop time. 50 periods read the loss 0.16 dB high
# at tt, and 25 periods came within 0.03 dB of a 200 ns run (runs/cpu-time.md).
FIT_PERIODS = {"lo": 25, "hi": tonefit.PERIODS}


def plans(notch_hz):
    """Tones of each range: the wanted tone at the LO, and in the high range the model's deepest point."""
    wanted = {band: tb.Tone(lo, WANTED_DBM) for band, lo in LO_HZ.items()}
    notch = tb.Tone(notch_hz, WANTED_DBM)
    return {
        "lo": {"lo": ([wanted["lo"]], [wanted["lo"].frequency])},
        "hi": {"hi": ([wanted["hi"], notch], [wanted["hi"].frequency, notch.frequency])},
    }, wanted, notch


def model_figures(root, base):
    """Loss at each LO and the deepest point above the 1.0 GHz LO, from the model at this corner."""
    env, _ = blocks.environment(root)
    found, cpu = blocks.measure(root, env, Path(base)/"model", blocks.settings(root, LO_HZ.values()))
    losses = {band: model.loss_at_lo(found[f"{lo/1e6:.0f}"][0]) for band, lo in LO_HZ.items()}
    notch_hz, _ = model.deepest(found[f"{LO_HZ['hi']/1e6:.0f}"][0])
    for band, lo in LO_HZ.items():
        model.truncation(found[f"{lo/1e6:.0f}"][0], [("loss at the LO", None, model.TRUNCATION_PASSBAND_DB)])
    model.truncation(found[f"{LO_HZ['hi']/1e6:.0f}"][0], [("deepest point", notch_hz, model.TRUNCATION_STOPBAND_DB)])
    tb.progress(f"model: loss {losses['lo']:.2f} dB at 0.6 GHz and {losses['hi']:.2f} dB at 1.0 GHz, deepest point "
                f"{(notch_hz - LO_HZ['hi'])/1e6:+.3f} MHz from the LO ({cpu:.1f} CPU s of block simulations)")
    return losses, notch_hz


def run(root):
    setup, base = tb.signoff_setup(root, None)
    tb.progress("supply through the package" if tb.package_feed() else "supply through a pad")
    losses, notch_hz = model_figures(root, base)
    plan, wanted, notch = plans(notch_hz)

    # run both ranges at once, two ngspice runs each
    setups = {band: dataclasses.replace(setup, lo=lo, range_name=band, lp=tb.choose_lp(root, band, None),
                                        band=tb.choose_band(root, band, lo), periods=FIT_PERIODS[band])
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
        "model_gap_600_db": abs(losses["lo"] + gain_600),
        "model_gap_1000_db": abs(losses["hi"] + gain_1000),
        "model_il_600_db": losses["lo"],
        "model_il_1000_db": losses["hi"],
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
    except (tb.BenchError, tonefit.FitError, blocks.BlockError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
