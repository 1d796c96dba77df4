# Model bench
import argparse
import math
import sys
from pathlib import Path

from dawnotch import blocks, model, tb

LOS = (0.6e9, 1.0e9)
CHANNEL_HALF_WIDTH_HZ = 5e6

# The 3-dB edges are interpolated between points, so a 0.5 MHz grid places them within 0.01 MHz.
PASSBAND_STEP_HZ = 0.5e6

# The lower zero is broad and lies 150 to 300 MHz below the LO over the corners, so a coarse grid finds it.
LOWER_SPAN_HZ = (-400e6, -15e6)
LOWER_STEP_HZ = 1e6


def figures(net, name, harmonics=None):
    """Bandwidth and channel figures of one LO."""
    band = model.channel(net, CHANNEL_HALF_WIDTH_HZ, harmonics, PASSBAND_STEP_HZ)
    lo = net.lo_hz
    result = {
        f"bw_{name}_mhz": band["bw_hz"]/1e6,
        f"channel_loss_{name}_db": band["loss_db"],
        f"channel_drop_{name}_db": band["drop_db"],
        f"il_{name}_db": model.loss_at_lo(net, harmonics),
        f"edge_low_{name}_mhz": (band["low_hz"] - lo)/1e6,
        f"edge_high_{name}_mhz": (band["high_hz"] - lo)/1e6,
    }
    passband = model.TRUNCATION_PASSBAND_DB
    move = model.truncation(net, [("loss at the LO", None, passband),
                                  ("lower 3-dB edge", band["low_hz"], passband),
                                  ("upper 3-dB edge", band["high_hz"], passband),
                                  ("channel's lower end", lo - CHANNEL_HALF_WIDTH_HZ, passband),
                                  ("channel's upper end", lo + CHANNEL_HALF_WIDTH_HZ, passband)], harmonics)
    result[f"truncation_{name}_db"] = move
    blocks.progress(f"{name} MHz: 3-dB band {result[f'edge_low_{name}_mhz']:+.2f} to "
                    f"{result[f'edge_high_{name}_mhz']:+.2f} MHz, loss at the LO {result[f'il_{name}_db']:.2f} dB, "
                    f"worst over LO +- 5 MHz {band['loss_db']:.2f} dB")
    return result


def notch(net, harmonics=None):
    """Deepest point 40 to 80 MHz above the LO, and the lower zero."""
    deep_hz, rejection = model.rejection(net, harmonics=harmonics)
    low_hz, lower = model.rejection(net, LOWER_SPAN_HZ, harmonics, LOWER_STEP_HZ)
    if not LOWER_SPAN_HZ[0] + LOWER_STEP_HZ < low_hz - net.lo_hz < LOWER_SPAN_HZ[1] - LOWER_STEP_HZ:
        raise blocks.BlockError(f"the least gain below the LO lies at {(low_hz - net.lo_hz)/1e6:+.1f} MHz, the edge of "
                                "the searched span, so no lower zero was found")
    stopband = model.TRUNCATION_STOPBAND_DB
    move = model.truncation(net, [("deepest point", deep_hz, stopband), ("lower zero", low_hz, stopband)], harmonics)
    blocks.progress(f"deepest point {(deep_hz - net.lo_hz)/1e6:+.2f} MHz ({rejection:.2f} dB below the LO), "
                    f"lower zero {(low_hz - net.lo_hz)/1e6:+.2f} MHz ({lower:.2f} dB)")
    return {"deepest_offset_mhz": (deep_hz - net.lo_hz)/1e6, "rejection_db": rejection,
            "lower_zero_offset_mhz": (low_hz - net.lo_hz)/1e6, "lower_zero_rejection_db": lower,
            "truncation_notch_db": move}


def run(root):
    env, base = blocks.environment(root)
    found, cpu = blocks.measure(root, env, base, blocks.settings(root, LOS))
    result = {}
    for setting in blocks.settings(root, LOS):
        net, readings = found[setting.name]
        result.update(figures(net, setting.name))
        result[f"switch_{setting.name}_ohm"] = readings["switch_ohm"]
        result[f"gap_vt_{setting.name}_ps"] = readings["gap_vt_ps"]
        if setting.name == "1000":
            result.update(notch(net))
            result["cb_pf"] = readings["cb_pf"]
            result["cb_ohm"] = readings["cb_ohm"]
    result["cpu_s"] = cpu
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.model_bench")
    parser.add_argument("--bench", action="store_true", required=True, help="signoff command bench at the corner in SIGNOFF_*")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        result = run(Path(arguments.root).resolve())
        for name, value in result.items():
            if not math.isfinite(value):
                raise blocks.BlockError(f"{name} is not finite")
    except (blocks.BlockError, model.ModelError, tb.BenchError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
