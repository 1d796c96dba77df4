# Sizing search on the harmonic-transfer model
import argparse
import copy
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from dawnotch import model, network, zeros

ROOT = Path(__file__).resolve().parents[1]
RANGES = {"lo": "600", "hi": "1000"}

# Held by the search, each inside its row with margin for the transistors
LOSS_MAX_DB = 6.0
BW_MHZ = (10.5, 24.5)
CHANNEL_HALF_HZ = 5e6
CHANNEL_LOSS_MAX_DB = 6.3
CHANNEL_DROP_MAX_DB = 2.8
ZERO_WINDOW_MHZ = (45.0, 75.0)

# The rows' own limits, for a search of what no margin at all would allow
ROW_LOSS_MAX_DB = 6.5
ROW_BW_MHZ = (10.0, 25.0)
ROW_ZERO_WINDOW_MHZ = (40.0, 80.0)
WINDOW_HZ = (40e6, 80e6)

# A coarse grid keeps one candidate near a second on one core. The chosen point is solved again on
# the model bench's own grid and harmonics.
HARMONICS = 32
PASSBAND_HZ = np.arange(-31e6, 31.1e6, 2e6)
NOTCH_HZ = np.arange(40e6, 80.1e6, 2.5e6)

# The low range's coupling at tt (Cc1 + Cc + Cc2) stands in for the coupling's MIM, which python3 -m
# dawnotch.bands works out for every code: 99.6 pF took 166,199 um2 of the 174,800 um2 that MIM.gR allows.
LO_COUPLING_MAX_PF = 102.0

# Drain of one switch at N1 or N2, per um (bank schematic's junction and overlap at 0 V, tt)
DRAIN_F_PER_UM = 0.64e-15

SWITCH = re.compile(r"^XM0\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s+.*\bw=([\d.]+)u", re.IGNORECASE | re.MULTILINE)

# bounds: switch width (um), C_B scale, log10 Lp (nH), Cc1, Cc2, Cc of each range (pF)
NAMES = ("width_um", "cb_scale", "log_lp_nh", "hi_cc1_pf", "hi_cc2_pf", "hi_cc_pf", "lo_cc1_pf", "lo_cc2_pf", "lo_cc_pf")
BOUNDS = [(150, 450), (0.4, 1.3), (math.log10(3), math.log10(40))] + [(2, 60)]*6


class SearchError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    nets: dict
    moves: dict = None


def reference_width(root=ROOT):
    found = SWITCH.search((Path(root)/"spice"/"bank.sp").read_text())
    if not found:
        raise SearchError("spice/bank.sp has no switch XM0 with its width in um")
    return float(found.group(1))


def set_node_shunt(corners, farads):
    """Replace the shunt capacitance at N1 and N2 of every network, for a study of what the nodes cost."""
    for corner in corners:
        for net in corner.nets.values():
            c = net.c.copy()
            for node in (1, 2):
                network.stamp(c, node, None, farads - c[node].sum())
            net.c = c


def load_corners(folders):
    """Model networks of each corner from the parameter files that the model bench wrote."""
    corners = []
    for folder in folders:
        folder = Path(folder)
        nets = {}
        for band, name in RANGES.items():
            path = folder/f"parameters_{name}.toml"
            try:
                nets[band] = model.load(path)
            except model.ModelError as error:
                raise SearchError(str(error)) from None
        corner = model_corner(folder/"parameters_1000.toml")
        corners.append(Corner(corner, nets))
    if not corners:
        raise SearchError("no corner to search over")

    # A candidate's coupling is its value at tt. Each corner moves it as its own measured coupling
    # moves against tt's (the MIM corner and the section switches), so the corners keep their spread.
    reference = next((corner for corner in corners if corner.name == "tt"), corners[0])
    for corner in corners:
        corner.moves = {band: tuple(now/then for now, then in zip(coupling(net), coupling(reference.nets[band])))
                        for band, net in corner.nets.items()}
    return corners


def model_corner(path):
    found = re.search(r'^corner\s*=\s*"([^"]+)"', Path(path).read_text(), re.MULTILINE)
    if not found:
        raise SearchError(f"{path}: names no corner")
    return found.group(1)


# Candidate networks

def measured_point(corner, width0_um):
    """Candidate of the design as measured: its own width, C_B, Lp and the coupling of each range."""
    hi, lo = coupling(corner.nets["hi"]), coupling(corner.nets["lo"])
    return np.array([width0_um, 1.0, math.log10(corner.nets["hi"].lp_h*1e9), hi[0]*1e12, hi[2]*1e12, hi[1]*1e12,
                     lo[0]*1e12, lo[2]*1e12, lo[1]*1e12])


def coupling(net):
    """Series coupling Cc1, Cc and Cc2 of a measured network, from its off-diagonal capacitances."""
    return -net.c[0, 1], -net.c[1, 2], -net.c[2, 3]


def candidate(net, x, band, width0_um, moves=(1.0, 1.0, 1.0)):
    """The measured network with its switches, C_B, Lp and coupling moved to the candidate x, the coupling
    moved again by the corner's own moves (Cc1, Cc, Cc2 against tt)."""
    values = dict(zip(NAMES, x))
    scale = values["width_um"]/width0_um
    moved = copy.copy(net)
    moved.spectra = [[spectrum*scale for spectrum in bank] for bank in net.spectra]
    moved.cb_f = net.cb_f*values["cb_scale"]
    moved.cb_ohm = net.cb_ohm/values["cb_scale"]
    moved.lp_h = 10**values["log_lp_nh"]*1e-9
    moved.lp_ohm = net.lp_ohm*moved.lp_h/net.lp_h
    c = net.c.copy()
    drains = 4*DRAIN_F_PER_UM*(values["width_um"] - width0_um)
    c[1, 1] += drains
    c[2, 2] += drains
    for (i, j), now, wanted, move in zip(((0, 1), (1, 2), (2, 3)), coupling(net),
                                         (values[f"{band}_cc1_pf"], values[f"{band}_cc_pf"], values[f"{band}_cc2_pf"]),
                                         moves):
        network.stamp(c, i, j, wanted*move*1e-12 - now)
    moved.c = c
    return moved


def upper_zero_mhz(net):
    """Upper zero of the lossless network with the same C_B, node shunts, coupling and Lp."""
    shunt = net.c.sum(axis=1)
    cc1, cc, cc2 = coupling(net)
    elements = zeros.retuned(net.cb_f, shunt[1], shunt[2], cc1, cc, cc2, net.lp_h, net.lo_hz)
    try:
        return zeros.upper_offset(elements, net.lo_hz)/1e6
    except zeros.ZerosError:
        return math.inf


def edge(offsets, gains, level, peak, step):
    """Offset where gains falls through level from the peak, or the grid's end if it never does."""
    i = peak
    while 0 <= i + step < offsets.size:
        if gains[i + step] < level <= gains[i]:
            share = (gains[i] - level)/(gains[i] - gains[i + step])
            return offsets[i] + share*(offsets[i + step] - offsets[i])
        i += step
    return offsets[i]


def figures(net, harmonics=HARMONICS, notch=True):
    """Loss at the LO, 3-dB band, channel figures and rejection of one network."""
    lo = net.lo_hz
    at_lo = -model.loss_at_lo(net, harmonics)
    gains = model.gain_db(net, lo + PASSBAND_HZ, harmonics)
    peak = int(np.argmax(gains))
    level = max(gains[peak], at_lo) - 3.0103
    low, high = edge(PASSBAND_HZ, gains, level, peak, -1), edge(PASSBAND_HZ, gains, level, peak, +1)
    inside = np.abs(PASSBAND_HZ) <= CHANNEL_HALF_HZ + 1
    ends = np.interp([-CHANNEL_HALF_HZ, CHANNEL_HALF_HZ], PASSBAND_HZ, gains)
    worst = min(ends.min(), gains[inside].min(), at_lo)
    result = {"il_db": -at_lo, "low_mhz": low/1e6, "high_mhz": high/1e6, "bw_mhz": (high - low)/1e6,
              "channel_db": -worst, "drop_db": max(gains[peak], at_lo) - worst, "zero_mhz": upper_zero_mhz(net)}
    if notch:
        window = model.gain_db(net, lo + NOTCH_HZ, harmonics)
        deepest = int(np.argmin(window))
        result["rejection_db"] = at_lo - window[deepest]
        result["deepest_mhz"] = NOTCH_HZ[deepest]/1e6
    return result


def evaluate(x, corners, width0_um, harmonics=HARMONICS):
    return {corner.name: {band: figures(candidate(net, x, band, width0_um, corner.moves[band]), harmonics, band == "hi")
                          for band, net in corner.nets.items()} for corner in corners}


def penalty(m, channel, window=ZERO_WINDOW_MHZ, loss_max=LOSS_MAX_DB, bw=BW_MHZ):
    cost = 3*max(0.0, m["il_db"] - loss_max)
    cost += 2*max(0.0, bw[0] - m["bw_mhz"]) + 2*max(0.0, m["bw_mhz"] - bw[1])
    zero = min(m["zero_mhz"], 1e3)
    cost += 0.5*max(0.0, window[0] - zero) + 0.5*max(0.0, zero - window[1])
    if channel:
        cost += 3*max(0.0, m["channel_db"] - CHANNEL_LOSS_MAX_DB) + 3*max(0.0, m["drop_db"] - CHANNEL_DROP_MAX_DB)
    return cost


def cost(x, corners, width0_um, channel, objective="rejection", window=ZERO_WINDOW_MHZ, loss_max=LOSS_MAX_DB,
         bw=BW_MHZ):
    """Least rejection over the corners, or the worst channel loss, with a penalty for every miss."""
    try:
        result = evaluate(x, corners, width0_um)
    except (np.linalg.LinAlgError, model.ModelError):
        return 1e3
    total = sum(penalty(m, channel and objective == "rejection", window, loss_max, bw) for corner in result.values()
                for m in corner.values())
    values = dict(zip(NAMES, x))
    total += 2*max(0.0, values["lo_cc1_pf"] + values["lo_cc_pf"] + values["lo_cc2_pf"] - LO_COUPLING_MAX_PF)
    if objective == "channel":
        return max(m["channel_db"] for corner in result.values() for m in corner.values()) + total
    return -min(corner["hi"]["rejection_db"] for corner in result.values()) + total


# Studies of the measured networks

def corner_study(corners, reference="tt"):
    """Rejection of each corner's high range as measured, and with one part at a time taken from the reference
    corner: its switch shapes, its coupling and node capacitance, its C_B, then all three."""
    base = next((corner for corner in corners if corner.name == reference), None)
    if base is None:
        raise SearchError(f"the corner study needs the {reference} corner")
    ref = base.nets["hi"]
    rows = {}
    for corner in corners:
        net = corner.nets["hi"]
        swaps = {"as measured": {}, f"{reference} switch": {"spectra": ref.spectra},
                 f"{reference} coupling and nodes": {"c": ref.c}, f"{reference} C_B": {"cb_f": ref.cb_f, "cb_ohm": ref.cb_ohm},
                 f"all three of {reference}": {"spectra": ref.spectra, "c": ref.c, "cb_f": ref.cb_f, "cb_ohm": ref.cb_ohm}}
        rows[corner.name] = {}
        for name, parts in swaps.items():
            moved = copy.copy(net)
            for key, value in parts.items():
                setattr(moved, key, value)
            rows[corner.name][name] = figures(moved, None)
    return rows


def width_study(corners, scales):
    """High range of each measured network with its switch conductance scaled, the rest of the network held,
    without and with the wider switches' drains at N1 and N2 (scale 1 is the measured width)."""
    rows = {}
    for corner in corners:
        net = corner.nets["hi"]
        rows[corner.name] = {}
        for scale in scales:
            moved = copy.copy(net)
            moved.spectra = [[spectrum*scale for spectrum in bank] for bank in net.spectra]
            bare = figures(moved, None)
            c = net.c.copy()
            drains = 4*DRAIN_F_PER_UM*reference_width()*(scale - 1)
            c[1, 1] += drains
            c[2, 2] += drains
            moved = copy.copy(moved)
            moved.c = c
            rows[corner.name][scale] = (bare, figures(moved, None))
    return rows


def study_table(kind, rows):
    if kind == "corner":
        lines = ["| corner | network | rejection (dB) | deepest point (MHz) | loss at LO (dB) |", "|---|---|---|---|---|"]
        for name, cases in rows.items():
            for case, m in cases.items():
                lines.append(f"| {name} | {case} | {m['rejection_db']:.2f} | {m['deepest_mhz']:+.1f} | {m['il_db']:.2f} |")
        return "\n".join(lines)
    lines = ["| corner | switch conductance (times) | rejection, no drains (dB) | loss, no drains (dB) | "
             "rejection with drains (dB) | loss with drains (dB) | upper zero with drains (MHz) |",
             "|---|---|---|---|---|---|---|"]
    for name, cases in rows.items():
        for scale, (bare, drained) in cases.items():
            lines.append(f"| {name} | {scale:g} | {bare['rejection_db']:.2f} | {bare['il_db']:.2f} | "
                         f"{drained['rejection_db']:.2f} | {drained['il_db']:.2f} | {drained['zero_mhz']:+.1f} |")
    return "\n".join(lines)


# Network file of a point

def network_text(x, corner, width0_um, design, command):
    """The design's network file moved to a candidate: C_B, Lp and switch resistance set, the coupling of
    each range scaled by the candidate's over the corner's measured coupling, and the node capacitance
    raised by the wider switches' drains."""
    values = dict(zip(NAMES, x))
    try:
        data = tomllib.loads(Path(design).read_text())
        shared, ranges = dict(data["shared"]), {band: dict(data["range"][band]) for band in RANGES}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SearchError(f"{design}: not a network file ({error})") from None
    shared["cb_f"] *= values["cb_scale"]
    shared["lp_h"] = 10**values["log_lp_nh"]*1e-9
    shared["rsw_ohm"] *= width0_um/values["width_um"]
    for band, section in ranges.items():
        for key, now, wanted in zip(("cc1_f", "cc_f", "cc2_f"), coupling(corner.nets[band]),
                                    (values[f"{band}_cc1_pf"], values[f"{band}_cc_pf"], values[f"{band}_cc2_pf"])):
            section[key] *= wanted*1e-12/now
        section["cnode_f"] += 4*DRAIN_F_PER_UM*(values["width_um"] - width0_um)

    def entry(key, value):
        return f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4e}"

    lines = [f"# Generated by {command}", "", "[shared]"] + [entry(k, v) for k, v in shared.items()]
    for band in ("hi", "lo"):
        lines += ["", f"[range.{band}]"] + [entry(k, v) for k, v in ranges[band].items()]
    return "\n".join(lines) + "\n"


# Report

def table(result):
    lines = ["| corner | range | loss at LO (dB) | 3-dB band (MHz) | BW (MHz) | channel loss (dB) | channel drop (dB) | "
             "upper zero (MHz) | rejection (dB) | deepest point (MHz) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for name, corner in result.items():
        for band, m in corner.items():
            rejection = f"{m['rejection_db']:.2f} | {m['deepest_mhz']:+.1f}" if "rejection_db" in m else " | "
            lines.append(f"| {name} | {band} | {m['il_db']:.2f} | {m['low_mhz']:+.1f} to {m['high_mhz']:+.1f} | "
                         f"{m['bw_mhz']:.1f} | {m['channel_db']:.2f} | {m['drop_db']:.2f} | {m['zero_mhz']:+.1f} | "
                         f"{rejection} |")
    return "\n".join(lines)


def describe(x):
    values = dict(zip(NAMES, x))
    return (f"switch {values['width_um']:.0f} um, C_B x {values['cb_scale']:.3f}, Lp {10**values['log_lp_nh']:.2f} nH, "
            f"high range Cc1/Cc2/Cc {values['hi_cc1_pf']:.2f}/{values['hi_cc2_pf']:.2f}/{values['hi_cc_pf']:.2f} pF, "
            f"low range {values['lo_cc1_pf']:.2f}/{values['lo_cc2_pf']:.2f}/{values['lo_cc_pf']:.2f} pF")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.search")
    parser.add_argument("folders", nargs="+", help="model bench run folders, one per corner, with parameters_*.toml")
    parser.add_argument("--no-channel", action="store_true", help="drop the channel rule from the search")
    parser.add_argument("--width-um", type=float, help="hold the switch width")
    parser.add_argument("--lp-nh", type=float, nargs=2, metavar=("LOW", "HIGH"), help="bounds of Lp")
    parser.add_argument("--cb-scale", type=float, help="hold the scale of C_B")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--generations", type=int, default=30)
    parser.add_argument("--population", type=int, default=8)
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--objective", choices=("rejection", "channel"), default="rejection",
                        help="maximise the least rejection, or minimise the worst loss over LO +- 5 MHz")
    parser.add_argument("--zero-mhz", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help=f"window that holds the upper zero (default {ZERO_WINDOW_MHZ}, or the row's "
                        f"{ROW_ZERO_WINDOW_MHZ} with --row-limits)")
    parser.add_argument("--node-pf", type=float, help="study: shunt capacitance at N1 and N2 at the reference width, "
                        "in place of the measured one")
    parser.add_argument("--row-limits", action="store_true", help="hold the rows' own loss, band and zero "
                        "window, with no margin for the transistors")
    parser.add_argument("--study", choices=("corner", "width"), help="no search: take parts of each corner from tt "
                        "(corner), or scale the switch conductance with the network held (width)")
    parser.add_argument("--scales", type=float, nargs="+", default=(1.0, 1.5, 2.0, 3.0),
                        help="switch conductance scales of the width study (default %(default)s)")
    parser.add_argument("--point", type=float, nargs=len(NAMES), metavar="X", help="evaluate one point, no search")
    parser.add_argument("--write", metavar="PATH", help="write the point as a network file, from design/network.toml "
                        "and the first corner's measured coupling")
    args = parser.parse_args(argv)

    try:
        corners = load_corners(args.folders)
        width0 = reference_width()
    except SearchError as error:
        print(f"search: {error}", file=sys.stderr)
        return 2
    if args.node_pf is not None:
        set_node_shunt(corners, args.node_pf*1e-12)
    window = tuple(args.zero_mhz) if args.zero_mhz else ROW_ZERO_WINDOW_MHZ if args.row_limits else ZERO_WINDOW_MHZ
    loss_max, bw = (ROW_LOSS_MAX_DB, ROW_BW_MHZ) if args.row_limits else (LOSS_MAX_DB, BW_MHZ)
    held = (f"loss {loss_max:g} dB, band {bw[0]:g} to {bw[1]:g} MHz, upper zero {window[0]:g} to {window[1]:g} MHz"
            + (" (the rows' own limits)" if args.row_limits else ""))
    print(f"search: corners {', '.join(c.name for c in corners)} at a {width0:g} um reference switch, "
          f"objective {args.objective}, {held}, channel rule {'off' if args.no_channel else 'held'}"
          + (f", node shunt set to {args.node_pf:g} pF" if args.node_pf is not None else ""), file=sys.stderr, flush=True)

    if args.study:
        try:
            rows = corner_study(corners) if args.study == "corner" else width_study(corners, args.scales)
        except SearchError as error:
            print(f"search: {error}", file=sys.stderr)
            return 2
        print(study_table(args.study, rows))
        return 0

    # search or take the given point
    bounds = list(BOUNDS)
    if args.width_um:
        bounds[0] = (args.width_um, args.width_um)
    if args.cb_scale:
        bounds[1] = (args.cb_scale, args.cb_scale)
    if args.lp_nh:
        bounds[2] = (math.log10(args.lp_nh[0]), math.log10(args.lp_nh[1]))
    start = measured_point(corners[0], width0)
    if args.point:
        x = np.array(args.point)
    else:
        # start from the design itself where it lies inside the bounds
        inside = all(low <= value <= high for value, (low, high) in zip(start, bounds))
        found = differential_evolution(cost, bounds, args=(corners, width0, not args.no_channel, args.objective, window,
                                                           loss_max, bw),
                                       seed=args.seed,
                                       maxiter=args.generations, popsize=args.population, tol=1e-8, polish=False,
                                       workers=args.workers, updating="deferred" if args.workers > 1 else "immediate",
                                       x0=start if inside else None)
        x = found.x
        print(f"search: cost {found.fun:.3f} after {found.nfev} candidates", file=sys.stderr)

    # report the point on the model bench's harmonics
    print("design as measured: " + describe(start))
    print(describe(x))
    print("point: " + " ".join(f"{value:.6g}" for value in x))
    print(table(evaluate(x, corners, width0, None)))
    if args.write:
        command = "python3 -m dawnotch.search " + " ".join(argv if argv is not None else sys.argv[1:])
        try:
            text = network_text(x, corners[0], width0, ROOT/"design"/"network.toml", command)
        except SearchError as error:
            print(f"search: {error}", file=sys.stderr)
            return 2
        Path(args.write).write_text(text)
        print(f"wrote {args.write}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
