# Merged core against its extracted fingers

import argparse
import math
import re
import sys
from pathlib import Path

from dawnotch import tb

FINGERS = Path("build/extracted/core.spice")
# one frequency for every net, since the rows judge the ratio of the two cores and not the value
FREQUENCY = 100e6
CORE = "core"
COPY = "core_fingers"

# Path 0 of each bank: every kind of merged device sits on one of these nets. G0 carries the final
# inverters' gates, s1_0 and s2_0 the switch gates with the inverters' drains, N1 and N2 the switch
# drains, and the storage nodes C_B.
GATE_NETS = ("g0", "s1_0", "s2_0")
NODE_NETS = ("n1", "n2", "xbank1_b0", "xbank2_b0")
PORTS = ("n1", "n2", "g0", "g1", "g2", "g3")

# G0 to G3 low turns every switch on, high turns every switch off
STATES = {"on": 0, "off": 1}

CAPACITANCE = re.compile(r"^capacitance\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


class FingersError(RuntimeError):
    pass


def fingers_copy(text):
    """The extracted netlist with its core renamed, so that both cores fit in one deck."""
    text, opened = re.subn(rf"^(\.subckt\s+){CORE}(\s)", rf"\g<1>{COPY}\2", text, count=1,
                           flags=re.MULTILINE | re.IGNORECASE)
    text, closed = re.subn(rf"^(\.ends)\s+{CORE}\s*$", rf"\1 {COPY}", text, flags=re.MULTILINE | re.IGNORECASE)
    if opened != 1:
        raise FingersError(f"the extracted netlist defines no subcircuit {CORE}")
    if closed != 1:
        raise FingersError(f"the extracted netlist has no '.ends {CORE}'")
    return text


def deck(header, merged, fingers):
    """Both cores side by side with every probed net on its own source, one AC run per net and state."""
    lines = ["* merged core against its extracted fingers", *header, f".include {merged}", f".include {fingers}",
             ".param state=0", "Vsupply vdd 0 {vdd}", ""]

    # hold every probed net at its DC level
    for prefix, instance, subcircuit in (("m", "xmerged", CORE), ("f", "xfingers", COPY)):
        lines.append(f"{instance} {' '.join(prefix + port for port in PORTS)} vdd 0 {subcircuit}")
        for port in PORTS:
            level = "{vdd*state}" if port.startswith("g") else "0"
            lines.append(f"V{prefix}{port} {prefix}{port} 0 dc {level} ac 0")
        for net in GATE_NETS + NODE_NETS:
            if net in PORTS:
                continue
            level = "{vdd*(1-state)}" if net.startswith("s") else "0"
            lines.append(f"V{prefix}{net} {instance}.{net} 0 dc {level} ac 0")
        lines.append("")

    # drive one net of both cores at a time
    lines += [".control", "set num_threads=1"]
    omega = f"{2 * math.pi * FREQUENCY:.12g}"
    for state, level in STATES.items():
        lines += [f"alterparam state={level}", "reset"]
        for net in GATE_NETS + NODE_NETS:
            lines += [f"alter @vm{net}[acmag]=1", f"alter @vf{net}[acmag]=1",
                      f"ac lin 1 {FREQUENCY:.9g} {FREQUENCY:.9g}",
                      f"let merged = -imag(i(vm{net}))/{omega}", f"let fingers = -imag(i(vf{net}))/{omega}",
                      f'echo "capacitance {net} {state} $&merged $&fingers"',
                      f"alter @vm{net}[acmag]=0", f"alter @vf{net}[acmag]=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_capacitances(text, where):
    """Capacitance of each net and state in the merged core and in the fingers, in farad."""
    found = {}
    for net, state, merged, fingers in CAPACITANCE.findall(text):
        key = (net.lower(), state)
        if key in found:
            raise FingersError(f"{where}: {net} {state} appears twice")
        try:
            pair = (float(merged), float(fingers))
        except ValueError:
            raise FingersError(f"{where}: unreadable capacitance of {net} {state}") from None
        if not all(math.isfinite(value) and value > 0 for value in pair):
            raise FingersError(f"{where}: capacitance of {net} {state} is {pair}, not a positive number")
        found[key] = pair
    missing = [f"{net} {state}" for state in STATES for net in GATE_NETS + NODE_NETS if (net, state) not in found]
    if missing:
        raise FingersError(f"{where}: no capacitance of {', '.join(missing)}")
    return found


def worst_error(capacitances, nets):
    """Largest deviation of the merged core from the fingers over nets and states, in %, with its net and state."""
    worst = None
    for (net, state), (merged, fingers) in capacitances.items():
        if net not in nets:
            continue
        error = 100 * (merged / fingers - 1)
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, net, state)
    if worst is None:
        raise FingersError(f"no capacitance of {', '.join(nets)}")
    return worst


def bench(root):
    setup, base = tb.signoff_setup(root, None)
    source = Path(root) / FINGERS
    if not source.is_file():
        raise FingersError(f"{source} is missing (make core-netlist writes it)")
    run = tb.Folder(Path(base) / "fingers")
    run.folder.mkdir(parents=True, exist_ok=True)
    copy = run.folder / "core_fingers.spice"
    copy.write_text(fingers_copy(source.read_text(errors="replace")))
    tb.write_run(run, deck(setup.header, setup.includes[0], copy.resolve()))

    tb.progress(f"fingers started in {run.folder}")
    code, cpu = tb.simulate(run)
    tb.progress(f"fingers finished with code {code} after {cpu:.1f} CPU s")
    text = tb.check_log(run.folder, code)
    capacitances = read_capacitances(text, run.folder / "run.log")

    # report every net, then the worst of each group
    for (net, state), (merged, fingers) in sorted(capacitances.items()):
        tb.progress(f"{net:10s} {state:3s}: merged {merged * 1e15:10.2f} fF, fingers {fingers * 1e15:10.2f} fF")
    figures = {}
    for name, nets in (("gate_c_error_pct", GATE_NETS), ("node_c_error_pct", NODE_NETS)):
        error, net, state = worst_error(capacitances, nets)
        tb.progress(f"{name}: {error:+.3f} % at {net}, switches {state}")
        figures[name] = abs(error)
    figures["cpu_s"] = cpu
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.fingers")
    parser.add_argument("--bench", action="store_true", required=True,
                        help="signoff command bench at the corner in SIGNOFF_*")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        figures = bench(Path(arguments.root).resolve())
    except (FingersError, tb.BenchError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
