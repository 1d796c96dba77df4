# Zero calculator
import argparse
import sys

from . import network


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make zeros", description="Transmission zeros of the equivalent network")
    parser.add_argument("--range", dest="band", choices=("lo", "hi"))
    parser.add_argument("--network", default="design/network.toml")
    parser.add_argument("--bench", action="store_true", help="print the zero offsets at the range edges as figures")
    args = parser.parse_args(argv)
    if args.bench:
        return edges(args.network)
    if args.band is None:
        parser.error("--range lo|hi is needed")

    try:
        values = network.load(args.network, args.band)
    except network.NetworkError as error:
        print(f"zeros: {error}", file=sys.stderr)
        return 2

    # solve the polynomial and print each zero against the LO
    lo = values["lo_hz"]
    found = network.zeros(values)
    a, b, c = network.polynomial(network.lossless(values))
    print(f"range {args.band}, LO {lo/1e9:.3f} GHz, tank C_p {network.tank(values)[0]*1e12:.1f} pF")
    print(f"polynomial in w^2: {a:.4e} x^3 - {b:.4e} x^2 + {c:.4e} x - 1")
    if not found:
        print("zeros: no positive real root", file=sys.stderr)
        return 1
    print(f"{'zero':>6} {'f (MHz)':>12} {'f - LO (MHz)':>14}")
    for index, f in enumerate(found, 1):
        print(f"{index:>6} {f/1e6:>12.3f} {(f - lo)/1e6:>+14.3f}")
    return 0


RANGE_EDGES_HZ = {"lo": (0.4e9, 0.8e9), "hi": (0.8e9, 1.2e9)}


def upper_offset(values, lo):
    """Offset from the LO of the first zero above it, with the tank retuned to that LO."""
    retuned = dict(values, lo_hz=lo)
    above = [f - lo for f in network.zeros(retuned) if f > lo]
    if not above:
        raise network.NetworkError(f"no zero above an LO of {lo/1e9:.2f} GHz")
    return min(above)


def edges(path):
    """Figures of the zero window at both ends of both ranges."""
    try:
        offsets = {}
        for band, ends in RANGE_EDGES_HZ.items():
            values = network.load(path, band)
            for lo in ends:
                offsets[(band, lo)] = upper_offset(values, lo)
                print(f"zeros: range {band} LO {lo/1e9:.1f} GHz, upper zero at LO {offsets[(band, lo)]/1e6:+.1f} MHz",
                      file=sys.stderr)
    except network.NetworkError as error:
        print(f"zeros: {error}", file=sys.stderr)
        return 2
    print(f"offset_min_mhz = {min(offsets.values())/1e6:.2f}")
    print(f"offset_max_mhz = {max(offsets.values())/1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
