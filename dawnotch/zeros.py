# Zero calculator and zeros bench
import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import bands, blocks, network, tb

ROOT = Path(__file__).resolve().parents[1]
RANGE_LEVELS = {"lo": 0, "hi": 1}

# C_B is read at the baseband frequency of a tone at the zero, and the node capacitance near the LO
BANK_CB_HZ = bands.ZERO_CENTRE_HZ
BANK_NODE_HZ = 1.0e9

# ngspice quietly makes a new node for an inner name that the netlist lacks, so the bank's values
# are held to plausible limits.
CB_LIMITS_F = (10e-12, 1e-9)
NODE_LIMITS_F = (0.0, 20e-12)

# The polynomial has no element from RFIN to N2 or from N1 to RFOUT, so the coupling may carry
# at most this share of Cc between them.
CROSS_SHARE = 0.01

POINT = re.compile(r"^point\s+(lo|hi)\s+(\d+)\s+(low_end|high_end)\s+(.*)$", re.MULTILINE)
POINT_FIELDS = ("f", "cc1", "cc", "cc2", "cn1", "cn2", "cross")
BANK = re.compile(r"^bank\s+(\S+)\s+(.*)$", re.MULTILINE)
BANK_FIELDS = ("cb", "cnode")


class ZerosError(RuntimeError):
    pass


def progress(message):
    print(f"zeros: {message}", file=sys.stderr, flush=True)


# Zeros of one network

def upper_offset(elements, lo):
    """Offset from the LO of the lowest zero above it."""
    above = [f - lo for f in network.zeros_of(elements) if f > lo]
    if not above:
        raise ZerosError(f"no zero above an LO of {lo/1e9:.4f} GHz")
    return min(above)


def retuned(cb, cnode1, cnode2, cc1, cc, cc2, lp, lo):
    """Lossless elements with both tanks at the LO."""
    cp = network.TANK_FACTOR*cb
    lt = 1/((2*math.pi*lo)**2*cp)
    return {"l1": lt, "c1": cp + cnode1, "l2": lt, "c2": cp + cnode2, "cc1": cc1, "cc": cc, "cc2": cc2, "lp": lp}


def show_range(path, range_name):
    values = network.load(path, range_name)
    lo = values["lo_hz"]
    found = network.zeros(values)
    a, b, c = network.polynomial(network.lossless(values))
    print(f"range {range_name}, LO {lo/1e9:.3f} GHz, tank C_p {network.tank(values)[0]*1e12:.1f} pF")
    print(f"polynomial in w^2: {a:.4e} x^3 - {b:.4e} x^2 + {c:.4e} x - 1")
    if not found:
        raise ZerosError("no positive real root")
    print(f"{'zero':>6} {'f (MHz)':>12} {'f - LO (MHz)':>14}")
    for index, f in enumerate(found, 1):
        print(f"{index:>6} {f/1e6:>12.3f} {(f - lo)/1e6:>+14.3f}")
    upper = upper_offset(network.lossless(values), lo)
    print(f"upper zero, held 40 to 80 MHz above the LO: {upper/1e6:+.3f} MHz")


def show_band(path, bands_path, range_name, code):
    values = network.load(path, range_name)
    chosen = bands.nearest_code(range_name, code, bands_path)
    band = bands.load(bands_path)[range_name][chosen]
    if chosen != code:
        print(f"range {range_name} does not use code {code}, which selects its nearest sub-band, code {chosen}")
    print(f"range {range_name}, BAND {chosen}: LO {band['lo_min_hz']/1e6:.2f} to {band['lo_max_hz']/1e6:.2f} MHz, "
          f"C_B {values['cb_f']*1e12:.1f} pF, Lp {values['lp_h']*1e9:.2f} nH")
    print(f"{'end':>9} {'LO (MHz)':>9} {'Cc1 (pF)':>9} {'Cc (pF)':>8} {'Cc2 (pF)':>9}  zeros (MHz from the LO)")
    for end, lo in (("low_end", band["lo_min_hz"]), ("high_end", band["lo_max_hz"])):
        e = band[end]
        elements = retuned(values["cb_f"], e["cnode1_f"], e["cnode2_f"], e["cc1_f"], e["cc_f"], e["cc2_f"],
                           values["lp_h"], lo)
        found = network.zeros_of(elements)
        if not found:
            raise ZerosError(f"no positive real root at {lo/1e6:.2f} MHz")
        print(f"{end.replace('_', ' '):>9} {lo/1e6:>9.2f} {e['cc1_f']*1e12:>9.3f} {e['cc_f']*1e12:>8.3f} "
              f"{e['cc2_f']*1e12:>9.3f}  " + ", ".join(f"{(f - lo)/1e6:+.2f}" for f in found))
    print("The upper zero is the lowest one above the LO, which the sub-band holds 40 to 80 MHz above it.")


# Bench decks

def bank_deck(header, netlist, bank_file=None):
    return "\n".join([
        "* zeros bench: C_B and the node capacitance of one bank",
        f".include {header}",
        f".include {netlist}",
        *([f".include {bank_file}"] if bank_file else []),
        "Vsupply vdd 0 {vdd}",
        "",
        "* Every switch is off. One copy is driven at its storage node B0 and the other at N.",
        "Xstore nstore 0 0 0 0 vdd 0 bank",
        "Vhold nstore 0 dc 0 ac 0",
        "Vstore xstore.b0 0 dc 0 ac 1",
        "Xnode nnode 0 0 0 0 vdd 0 bank",
        "Vnode nnode 0 dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {BANK_CB_HZ:.6g} {BANK_CB_HZ:.6g}",
        "let cb = imag(-i(vstore))/(2*pi*real(frequency))",
        "echo \"bank cb $&cb\"",
        f"ac lin 1 {BANK_NODE_HZ:.6g} {BANK_NODE_HZ:.6g}",
        "let cnode = imag(-i(vnode))/(2*pi*real(frequency))",
        "echo \"bank cnode $&cnode\"",
        ".endc",
        ".end",
        "",
    ])


def coupling_deck(header, netlist, table):
    """One run over every RANGE and BAND setting, each at both ends of its span."""
    lines = [
        "* zeros bench: Cc1, Cc, Cc2 and the node loads of the coupling at every setting",
        f".include {header}",
        f".include {netlist}",
        ".param select_range=0 select_band0=0 select_band1=0 select_band2=0 select_band3=0",
        "Vsupply vdd 0 {vdd}",
        "Vrange range 0 {vdd*select_range}",
        *(f"Vband{bit} band{bit} 0 {{vdd*select_band{bit}}}" for bit in range(bands.BITS)),
        "",
        "* Copy 1 is driven at N1 and copy 2 at N2, with every other port held at 0 V.",
    ]
    for copy, driven in ((1, "n1"), (2, "n2")):
        ports = [f"c{copy}{port}" for port in ("rfin", "n1", "n2", "rfout")]
        lines.append(f"Xcopy{copy} {' '.join(ports)} range band0 band1 band2 band3 vdd vdd 0 coupling")
        for port in ("rfin", "n1", "n2", "rfout"):
            lines.append(f"V{copy}{port} c{copy}{port} 0 dc 0 ac {1 if port == driven else 0}")
    lines += ["", ".control", "set num_threads=1"]

    for range_name, codes in table.items():
        for code, band in sorted(codes.items()):
            levels = {"select_range": RANGE_LEVELS[range_name],
                      **{f"select_band{bit}": code >> bit & 1 for bit in range(bands.BITS)}}
            lines += [f"alterparam {name}={level}" for name, level in levels.items()]
            lines.append("reset")
            for end, lo in (("low_end", band["lo_min_hz"]), ("high_end", band["lo_max_hz"])):
                f = lo + bands.ZERO_CENTRE_HZ
                lines += [
                    f"ac lin 1 {f:.9g} {f:.9g}",
                    "let freq = real(frequency)",
                    "let w = 2*pi*freq",
                    "let cc1 = imag(i(v1rfin))/w",
                    "let cc = imag(i(v1n2))/w",
                    "let cc2 = imag(i(v2rfout))/w",
                    "let cn1 = -imag(i(v1rfin) + i(v1n1) + i(v1n2) + i(v1rfout))/w",
                    "let cn2 = -imag(i(v2rfin) + i(v2n1) + i(v2n2) + i(v2rfout))/w",
                    "let cross = (abs(imag(i(v1rfout))) + abs(imag(i(v2rfin))))/w",
                    f"echo \"point {range_name} {code} {end} $&freq $&cc1 $&cc $&cc2 $&cn1 $&cn2 $&cross\"",
                ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Output of the runs

def numbers(text, count, where):
    fields = text.split()
    if len(fields) != count:
        raise ZerosError(f"{where}: {len(fields)} values, expected {count}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ZerosError(f"{where}: unreadable values {text.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise ZerosError(f"{where}: a value is not finite")
    return values


def parse_bank(text, where="bank run"):
    """C_B and the node capacitance of one bank from its run log."""
    found = {}
    for name, rest in BANK.findall(text):
        if name not in BANK_FIELDS:
            raise ZerosError(f"{where}: unknown bank value {name!r}")
        if name in found:
            raise ZerosError(f"{where}: bank {name} appears twice")
        found[name] = numbers(rest, 1, f"{where}, bank {name}")[0]
    for name in BANK_FIELDS:
        if name not in found:
            raise ZerosError(f"{where}: no bank {name} line")
    cb, cnode = found["cb"], found["cnode"]
    if not CB_LIMITS_F[0] <= cb <= CB_LIMITS_F[1]:
        raise ZerosError(f"{where}: C_B of {cb*1e12:.4g} pF is implausible, so B0 may no longer be the bank's storage node")
    if not NODE_LIMITS_F[0] <= cnode <= NODE_LIMITS_F[1]:
        raise ZerosError(f"{where}: node capacitance of {cnode*1e12:.4g} pF is implausible")
    return found


def parse_points(text, table, where="coupling run"):
    """Coupling values of every setting and span end that the table asks for, from the run log."""
    points = {}
    for range_name, code, end, rest in POINT.findall(text):
        key = (range_name, int(code), end)
        if key in points:
            raise ZerosError(f"{where}: {' '.join(map(str, key))} appears twice")
        values = dict(zip(POINT_FIELDS, numbers(rest, len(POINT_FIELDS), f"{where}, {' '.join(map(str, key))}")))
        points[key] = values
    for range_name, codes in table.items():
        for code, band in codes.items():
            for end, lo in (("low_end", band["lo_min_hz"]), ("high_end", band["lo_max_hz"])):
                key = (range_name, code, end)
                if key not in points:
                    raise ZerosError(f"{where}: no values for range {range_name} code {code} {end.replace('_', ' ')}")
                p = points[key]
                if not math.isclose(p["f"], lo + bands.ZERO_CENTRE_HZ, rel_tol=1e-4):
                    raise ZerosError(f"{where}: {' '.join(map(str, key))} was run at {p['f']/1e6:.3f} MHz, "
                                     f"not {(lo + bands.ZERO_CENTRE_HZ)/1e6:.3f} MHz")
                if min(p["cc1"], p["cc"], p["cc2"]) <= 0 or min(p["cn1"], p["cn2"]) < 0:
                    raise ZerosError(f"{where}: {' '.join(map(str, key))} has a coupling or node load below zero")
                if p["cross"] > CROSS_SHARE*p["cc"]:
                    raise ZerosError(f"{where}: {' '.join(map(str, key))} couples a port to the far node by "
                                     f"{p['cross']*1e15:.1f} fF, which the polynomial leaves out")
    return points


def offsets(table, bank, points, lp):
    """Upper-zero offset in Hz at both ends of every code's span."""
    result = {}
    for range_name, codes in table.items():
        for code, band in sorted(codes.items()):
            for end, lo in (("low_end", band["lo_min_hz"]), ("high_end", band["lo_max_hz"])):
                p = points[(range_name, code, end)]
                elements = retuned(bank["cb"], bank["cnode"] + p["cn1"], bank["cnode"] + p["cn2"],
                                   p["cc1"], p["cc"], p["cc2"], lp, lo)
                try:
                    result[(range_name, code, end)] = upper_offset(elements, lo)
                except ZerosError as error:
                    raise ZerosError(f"range {range_name} code {code}, {end.replace('_', ' ')}: {error}") from None
    return result


# Bench

def simulate(folder, text):
    try:
        return blocks.simulate(folder, text)
    except blocks.BlockError as error:
        raise ZerosError(str(error)) from None


def environment():
    found = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise ZerosError(f"{name} is not set")
        found[name] = Path(value).resolve()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not found[name].is_file():
            raise ZerosError(f"{name} names {found[name]}, which is missing")
    names = tb.netlist_names(found["SIGNOFF_NETLIST"])
    if "coupling" not in names:
        raise ZerosError("the netlist lacks coupling; list it in the bench's cell")

    # A drawn core is flat, so the bank comes from its schematic, which LVS holds to the layout.
    found["bank"] = None
    if "bank" not in names:
        found["bank"] = (Path(__file__).resolve().parent.parent/"spice"/"bank.sp")
        if not found["bank"].is_file():
            raise ZerosError(f"the netlist lacks bank and {found['bank']} is missing")
        progress(f"bank from {found['bank']}, since the netlist has none")
    return found


def bench(network_path, bands_path):
    env = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    progress(f"corner {corner}, vdd {os.environ.get('SIGNOFF_VDD', '?')} V, temperature {os.environ.get('SIGNOFF_TEMP', '?')} C")
    table = bands.load(bands_path)
    lp = network.load(network_path, "hi")["lp_h"]
    header, netlist, base = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]

    # simulate the bank, then every coupling setting
    cpu = {}
    progress("bank run started")
    text, cpu["bank"] = simulate(base/"bank", bank_deck(header, netlist, env["bank"]))
    bank = parse_bank(text, f"{base/'bank'/'run.log'}")
    progress(f"bank run done in {cpu['bank']:.1f} CPU s: C_B {bank['cb']*1e12:.2f} pF, "
             f"node {bank['cnode']*1e12:.3f} pF")
    progress("coupling run started")
    text, cpu["coupling"] = simulate(base/"coupling", coupling_deck(header, netlist, table))
    points = parse_points(text, table, f"{base/'coupling'/'run.log'}")
    progress(f"coupling run done in {cpu['coupling']:.1f} CPU s")

    # solve the polynomial at every span end
    found = offsets(table, bank, points, lp)
    for range_name, codes in table.items():
        loads = [points[(range_name, code, end)] for code in codes for end in ("low_end", "high_end")]
        progress(f"range {range_name}: the coupling block loads N1 with {min(p['cn1'] for p in loads)*1e12:.3f} to "
                 f"{max(p['cn1'] for p in loads)*1e12:.3f} pF and N2 with {min(p['cn2'] for p in loads)*1e12:.3f} to "
                 f"{max(p['cn2'] for p in loads)*1e12:.3f} pF, its wire estimates included")
        progress(f"range {range_name}: code, LO span (MHz), Cc1 and Cc2 (pF) at the low end, upper zero (MHz from the LO)")
        for code, band in sorted(codes.items()):
            p = points[(range_name, code, "low_end")]
            progress(f"  {code:>2}  {band['lo_min_hz']/1e6:8.2f} to {band['lo_max_hz']/1e6:8.2f}  "
                     f"{p['cc1']*1e12:7.3f} {p['cc2']*1e12:7.3f}  "
                     f"{found[(range_name, code, 'low_end')]/1e6:+7.2f} to {found[(range_name, code, 'high_end')]/1e6:+7.2f}")
    progress(f"CPU {sum(cpu.values()):.1f} s in ngspice")
    print(f"offset_min_mhz = {min(found.values())/1e6:.3f}")
    print(f"offset_max_mhz = {max(found.values())/1e6:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make zeros", description="Transmission zeros of the equivalent network")
    parser.add_argument("--range", dest="range_name", choices=("lo", "hi"))
    parser.add_argument("--band", type=int, help="BAND code: its span and the zeros at its ends")
    parser.add_argument("--network", default=str(ROOT/"design"/"network.toml"))
    parser.add_argument("--bands", default=str(bands.BANDS_FILE))
    parser.add_argument("--bench", action="store_true",
                        help="signoff command bench: the upper zero at every span end, at the corner in SIGNOFF_*")
    args = parser.parse_args(argv)

    try:
        if args.bench:
            if args.range_name or args.band is not None:
                raise ZerosError("--bench takes no --range or --band")
            bench(args.network, args.bands)
        elif args.range_name is None:
            parser.error("--range lo|hi is needed")
        elif args.band is None:
            show_range(args.network, args.range_name)
        else:
            show_band(args.network, args.bands, args.range_name, args.band)
    except ZerosError as error:
        print(f"zeros: {error}", file=sys.stderr)
        return 1
    except (bands.BandError, network.NetworkError) as error:
        print(f"zeros: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
