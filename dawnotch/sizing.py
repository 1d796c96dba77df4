# Coupling and tank sizing
import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from . import network

LO_HZ = {"hi": 1.0e9, "lo": 0.6e9}
NOTCH_WINDOW_HZ = (40e6, 80e6)
CHANNEL_HZ = 5e6

# search targets, each inside its row with some margin for the transistors
LOSS_MAX_DB = 6.0
BW_MIN_MHZ = 11.0
BW_MAX_MHZ = 24.0
ZERO_WINDOW_MHZ = (45.0, 75.0)

# fine grid across the passband, coarse grid across the notch window
PASSBAND_HZ = np.arange(-25e6, 25.1e6, 0.5e6)
NOTCH_HZ = np.arange(NOTCH_WINDOW_HZ[0], NOTCH_WINDOW_HZ[1] + 1e6, 2e6)
OFFSETS_HZ = np.concatenate([PASSBAND_HZ, NOTCH_HZ])
AT_LO = int(np.argmin(np.abs(PASSBAND_HZ)))

# parasitics at N1 and N2: the core's wiring (extracted), the drains of four switches, and the
# section switches of the coupling (AC runs of the coupling block at tt)
WIRING_F = 0.3e-12
DRAIN_F_PER_UM = 0.64e-15
SECTION_F = {"hi": 0.65e-12, "lo": 0.6e-12}
PORT_F = 0.2e-12


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    rsw_ohm_um: float
    gap_s: float


def load_corners(path):
    """Switch resistance (ohm um) and conduction gap of each corner, from a corner file such as design/switch.toml."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such corner file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML ({error})") from None
    table = data.get("corner")
    if not isinstance(table, dict) or not table:
        raise SizingError(f"{path}: needs [corner.NAME] tables")
    corners = []
    for name, entry in table.items():
        try:
            resistance, gap = float(entry["rsw_ohm_um"]), float(entry["gap_ps"])*1e-12
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: [corner.{name}] needs numbers rsw_ohm_um and gap_ps") from None
        if not (math.isfinite(resistance) and resistance > 0 and math.isfinite(gap)):
            raise SizingError(f"{path}: [corner.{name}] has rsw_ohm_um {resistance!r} and gap {gap!r}")
        corners.append(Corner(name, resistance, gap))
    return corners


def node_capacitance(width_um, band):
    return WIRING_F + 4*width_um*DRAIN_F_PER_UM + SECTION_F[band]


def figures(values, corner, width_um):
    """Loss at the LO, 3-dB band, channel loss and rejection of one network at one corner."""
    lo = values["lo_hz"]
    gain = 20*np.log10(np.abs(network.s21_switched(values, lo + OFFSETS_HZ, rsw=corner.rsw_ohm_um/width_um,
                                                   overlap_s=-corner.gap_s)))
    passband = gain[:PASSBAND_HZ.size]
    peak = int(np.argmax(passband))
    inside = passband >= passband[peak] - 3
    low = high = peak
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < passband.size - 1 and inside[high + 1]:
        high += 1
    edge = round(CHANNEL_HZ/(PASSBAND_HZ[1] - PASSBAND_HZ[0]))
    return {
        "il_db": -passband[AT_LO],
        "peak_mhz": PASSBAND_HZ[peak]/1e6,
        "band_low_mhz": PASSBAND_HZ[low]/1e6,
        "band_high_mhz": PASSBAND_HZ[high]/1e6,
        "bw_mhz": (PASSBAND_HZ[high] - PASSBAND_HZ[low])/1e6,
        "channel_db": max(-passband[AT_LO - edge], -passband[AT_LO + edge]),
        "rejection_db": passband[AT_LO] - gain[PASSBAND_HZ.size:].min(),
    }


def upper_zero_mhz(values):
    above = [f - values["lo_hz"] for f in network.zeros(values) if f > values["lo_hz"]]
    return min(above)/1e6 if above else math.inf


def candidate(x, band, width_um):
    cb, log_lp = x[0], x[1]
    cc1, cc2, cc = x[2:5] if band == "hi" else x[5:8]
    return {"cb_f": cb*1e-12, "lp_h": 10**log_lp*1e-9, "q_lp": 20.0, "cport_f": PORT_F, "lo_hz": LO_HZ[band],
            "cnode_f": node_capacitance(width_um, band), "cc1_f": cc1*1e-12, "cc2_f": cc2*1e-12, "cc_f": cc*1e-12,
            "rsw_ohm": 1.0}


def evaluate(x, corners, width_um):
    result = {}
    for band in LO_HZ:
        values = candidate(x, band, width_um)
        result[band] = {"zero_mhz": upper_zero_mhz(values),
                        "corners": {corner.name: figures(values, corner, width_um) for corner in corners}}
    return result


def misses(m, channel, loss_max_db=LOSS_MAX_DB):
    """Penalty of one range at one corner: loss, bandwidth and, if held, the channel rule."""
    penalty = 3*max(0.0, m["il_db"] - loss_max_db)
    penalty += 2*max(0.0, BW_MIN_MHZ - m["bw_mhz"]) + 2*max(0.0, m["bw_mhz"] - BW_MAX_MHZ)
    if channel:
        penalty += 3*max(0.0, m["channel_db"] - (loss_max_db + 0.3))
        penalty += 3*max(0.0, m["band_low_mhz"] + CHANNEL_HZ/1e6) + 3*max(0.0, CHANNEL_HZ/1e6 - m["band_high_mhz"])
    return penalty


def cost(x, corners, width_um, channel, loss_max_db=LOSS_MAX_DB):
    result = evaluate(x, corners, width_um)
    penalty = 0.0
    for band, part in result.items():
        penalty += sum(misses(m, channel, loss_max_db) for m in part["corners"].values())
        low, high = ZERO_WINDOW_MHZ
        zero = min(part["zero_mhz"], 1e3)
        penalty += max(0.0, low - zero) + max(0.0, zero - high)
    return -min(m["rejection_db"] for m in result["hi"]["corners"].values()) + penalty


def table(result):
    lines = ["| range | corner | loss at LO (dB) | peak (MHz) | 3-dB band (MHz) | BW (MHz) | loss at LO +- 5 MHz (dB) | "
             "rejection (dB) | upper zero (MHz) |", "|---|---|---|---|---|---|---|---|---|"]
    for band, part in result.items():
        for name, m in part["corners"].items():
            lines.append(f"| {band} | {name} | {m['il_db']:.2f} | {m['peak_mhz']:+.1f} | {m['band_low_mhz']:+.1f} to "
                         f"{m['band_high_mhz']:+.1f} | {m['bw_mhz']:.1f} | {m['channel_db']:.2f} | "
                         f"{m['rejection_db']:.1f} | {part['zero_mhz']:+.1f} |")
    return "\n".join(lines)


def write_network(path, x, width_um, typical, command):
    text = [f"# Generated by {command}", "", "[shared]", f"cb_f = {x[0]*1e-12:.4e}", f"lp_h = {10**x[1]*1e-9:.4e}",
            "q_lp = 20", f"switch_width_um = {width_um:g}", f"rsw_ohm = {typical.rsw_ohm_um/width_um:.4f}",
            f"gap_s = {typical.gap_s:.4e}", f"cport_f = {PORT_F:.4e}", ""]
    for band, part in (("hi", x[2:5]), ("lo", x[5:8])):
        text += [f"[range.{band}]", f"lo_hz = {LO_HZ[band]:.4e}", f"cnode_f = {node_capacitance(width_um, band):.4e}",
                 f"cc1_f = {part[0]*1e-12:.4e}", f"cc2_f = {part[1]*1e-12:.4e}", f"cc_f = {part[2]*1e-12:.4e}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.sizing")
    parser.add_argument("--switch-width-um", type=float, default=350.0)
    parser.add_argument("--corners", default="design/switch.toml", help="switch resistance and gap of each corner")
    parser.add_argument("--no-channel", action="store_true", help="drop the channel rule from the search")
    parser.add_argument("--loss-max-db", type=float, default=LOSS_MAX_DB, help="loss at the LO that the search holds")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--generations", type=int, default=40)
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--start", help="network file whose values seed the search")
    parser.add_argument("--out", default="build/sizing/network.toml",
                        help="network file to write; the benches read design/network.toml")
    args = parser.parse_args(argv)
    command = "python3 -m dawnotch.sizing " + " ".join(argv if argv is not None else sys.argv[1:])

    try:
        corners = load_corners(args.corners)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    width = args.switch_width_um
    print(f"sizing: switch {width:g} um, corners {', '.join(c.name for c in corners)}, seed {args.seed}, "
          f"{args.generations} generations, channel rule {'off' if args.no_channel else 'held'}", file=sys.stderr)

    # search C_B, Lp and both ranges' coupling
    bounds = [(20, 250), (0.5, 2.3)] + [(0.5, 45)]*6
    start = None
    if args.start:
        hi, lo = network.load(args.start, "hi"), network.load(args.start, "lo")
        start = [hi["cb_f"]*1e12, math.log10(hi["lp_h"]*1e9), hi["cc1_f"]*1e12, hi["cc2_f"]*1e12, hi["cc_f"]*1e12,
                 lo["cc1_f"]*1e12, lo["cc2_f"]*1e12, lo["cc_f"]*1e12]
    found = differential_evolution(cost, bounds, args=(corners, width, not args.no_channel, args.loss_max_db), seed=args.seed,
                                   maxiter=args.generations, popsize=10, tol=1e-8, polish=False, x0=start,
                                   workers=args.workers, updating="deferred" if args.workers > 1 else "immediate")

    # report every range and corner
    x = found.x
    print(f"C_B {x[0]:.1f} pF, Lp {10**x[1]:.2f} nH, high range Cc1/Cc2/Cc {x[2]:.2f}/{x[3]:.2f}/{x[4]:.2f} pF, "
          f"low range {x[5]:.2f}/{x[6]:.2f}/{x[7]:.2f} pF, cost {found.fun:.3f}")
    print(table(evaluate(x, corners, width)))
    typical = next((corner for corner in corners if corner.name == "tt"), corners[0])
    write_network(args.out, x, width, typical, command)
    print(f"sizing: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
