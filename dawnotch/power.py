# Supply power bench

import argparse
import dataclasses
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dawnotch import tb

LO = 1.2e9
STOP = 60e-9
AVERAGE_FROM = 20e-9
STEP = 2e-12
FIGURE = re.compile(r"^power_mw = (\S+)\s*$", re.MULTILINE)

# Supply split: each block of the top level on its own ammeter
GROUPS = {"clkbuf": "clock", "divider": "clock", "phasegen": "clock",
          "predrv": "drive", "core": "drive", "coupling": "signal"}
SPLIT = ("clock", "drive", "signal")
SPLIT_TOLERANCE = 0.02

# Sweep against the LO
SWEEP = (("lo", 0.4e9), ("lo", 0.6e9), ("lo", 0.8e9), ("hi", 0.8e9), ("hi", 1.0e9), ("hi", 1.2e9))
SWEEP_WORKERS = 3
EXTRACTED = Path("build/layout/core_merged.spice")
RECORD = Path("runs/power-lo.md")
PLOT = Path("doc/power-lo.png")
SWEEP_COMMAND = "make power-sweep"


@dataclasses.dataclass(frozen=True)
class Point:
    range_name: str
    lo: float
    band: int

    @property
    def name(self):
        return f"{self.range_name}_{self.lo / 1e6:.0f}mhz"


def split_top(text):
    """The top level with each block's VDD on an ammeter of its group, as subcircuit lines."""
    body, inside, ports = [], False, None
    for line in _joined(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "dawnotch":
            inside, ports = True, words[2:]
            continue
        if not inside:
            continue
        if keyword.startswith(".ends"):
            break
        if not keyword.startswith("x"):
            if "VDD" in words[1:]:
                raise tb.BenchError(f"top-level line '{line}' takes VDD but is no block, so its supply has no group")
            body.append(line)
            continue

        # name the block's own supply net after its group
        block = words[-1].lower()
        if "VDD" in words[1:-1]:
            if block not in GROUPS:
                raise tb.BenchError(f"block {block} of the top level has no supply group in {__name__}.GROUPS")
            words = [f"vdd_{GROUPS[block]}" if word == "VDD" else word for word in words]
        body.append(" ".join(words))
    if ports is None:
        raise tb.BenchError("no .subckt dawnotch in the top-level netlist")
    if "VDD" not in ports:
        raise tb.BenchError("the top level has no VDD port")
    if not inside or not body:
        raise tb.BenchError("the top level subcircuit dawnotch is empty or has no .ends")
    ammeters = [f"V{group} VDD vdd_{group} 0" for group in SPLIT]
    return [f".subckt dawnotch {' '.join(ports)}", *ammeters, *body, ".ends dawnotch"]


def _joined(text):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def top_file(includes):
    """The included file that defines the top level."""
    found = [Path(path) for path in includes
             if Path(path).is_file() and "dawnotch" in tb.subckt_names(Path(path).read_text(errors="replace"))]
    if len(found) != 1:
        raise tb.BenchError(f"{len(found)} included files define the top level dawnotch, not one")
    return found[0]


def deck(setup, top=None):
    """Whole filter at its LO with terminated ports, averaging the supply power after start-up.

    With the top level's text, the deck carries its own copy of it with the clock path, the drive
    chain and the coupling each on an ammeter, and prints their power as well."""
    includes = setup.includes
    if top is not None:
        split = split_top(top)
        includes = [path for path in includes
                    if not (Path(path).is_file()
                            and "dawnotch" in tb.subckt_names(Path(path).read_text(errors="replace")))]
    lines = [f"* dawnotch supply power at a {setup.lo / 1e9:.2f} GHz LO", *setup.header,
             *(f".include {path}" for path in includes), ""]
    if top is not None:
        lines += ["* top level copied from the IP's netlist at run time, with 0 V ammeters on the block supplies",
                  *split, ""]

    # filter, supply through the package
    lines += [
        f"* EN and READY tied high, RANGE to the supply for hi and to ground for lo, BAND code {setup.band}",
        f"Xdut rfin rfout ckp ckn {tb.dut_pins(setup)} vdd vdd vdd vss dawnotch",
        "* The run skips the operating point (uic), which converges only through ngspice's transient",
        "* fallback. VDD starts charged, because a ramp would couple through the pMOS capacitors.",
        *tb.supply_lines(),
        f"Xclock ckp ckn 0 benchclock fclk={2 * setup.lo:.12g} amp={tb.CLOCK_AMPLITUDE:g}",
        "",
    ]

    # ports terminated, Lp with its Q at the LO
    lines += [
        "Rsource rfin 0 50",
        "Rload rfout 0 50",
        f"Lp rfin lp {setup.lp:.12g}",
        f"Rlp lp rfout {tb.series_resistance(setup.lp, setup.lo):.12g}",
        "",
    ]

    # average after start-up
    periods = round((STOP - AVERAGE_FROM) * setup.lo)
    window = f"from={AVERAGE_FROM:.6g} to={AVERAGE_FROM + periods / setup.lo:.12g}"
    saved = "save i(Vsupply) v(supply)"
    if top is not None:
        saved += " v(vdd) " + " ".join(f"i(v.xdut.v{group})" for group in SPLIT)
    lines += [
        ".control",
        "set num_threads=1",
        saved,
        f"tran {STEP:.6g} {STOP:.6g} 0 {2 * STEP:.6g} uic",
        "let supply_mw = -v(supply)*i(Vsupply)*1e3",
        "let power = -1",
        f"meas tran power avg supply_mw {window}",
        "if power < 0",
        '  echo "error: no supply power was measured"',
        "else",
        '  echo "power_mw = $&power"',
        "end",
    ]

    # power of each group, measured the same way
    if top is not None:
        for group in SPLIT:
            lines += [
                f"let {group}_supply = v(vdd)*i(v.xdut.v{group})*1e3",
                f"let {group} = -1e9",
                f"meas tran {group} avg {group}_supply {window}",
                f'echo "{group}_mw = $&{group}"',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_power(log_path):
    """The power figure that the deck echoes, in mW."""
    text = Path(log_path).read_text(errors="replace")
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise tb.BenchError(f"{log_path} holds {len(found)} power_mw lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise tb.BenchError(f"{log_path}: power_mw = {found[0]!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise tb.BenchError(f"{log_path}: power_mw = {value!r} is not a positive power")
    return value


def read_split(log_path, total):
    """Clock, drive and coupling power that the deck echoes, in mW, checked against the total."""
    text = Path(log_path).read_text(errors="replace")
    split = {}
    for group in SPLIT:
        found = re.findall(rf"^{group}_mw = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise tb.BenchError(f"{log_path} holds {len(found)} {group}_mw lines, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise tb.BenchError(f"{log_path}: {group}_mw = {found[0]!r} is not a number") from None
        # a block that draws nothing averages to a few nW either side of zero
        if not (math.isfinite(value) and value >= -SPLIT_TOLERANCE * total):
            raise tb.BenchError(f"{log_path}: {group}_mw = {value!r} is not a power drawn from the supply")
        split[f"{group}_mw"] = value

    # the groups must account for the whole supply, so no block is left off an ammeter
    if abs(sum(split.values()) - total) > SPLIT_TOLERANCE * total:
        raise tb.BenchError(f"{log_path}: the groups add up to {sum(split.values()):.4f} mW against a total of "
                            f"{total:.4f} mW")
    return split


def check_log(folder, code):
    """Power of one finished run, after the log and the exit code show no failure."""
    tb.check_log(folder, code)
    return read_power(Path(folder) / "run.log")


def run(root):
    setup, base = tb.signoff_setup(root, None)
    setup = dataclasses.replace(setup, lo=LO, band=tb.choose_band(root, "hi", LO))
    run = tb.Run("power", 1, Path(base))
    tb.write_run(run, deck(setup, top_file(setup.includes).read_text()))
    tb.progress(f"power started in {run.folder}")
    code, cpu = tb.simulate(run)
    tb.progress(f"power finished with code {code} after {cpu:.1f} CPU s")
    total = check_log(run.folder, code)
    return {"power_mw": total, **read_split(run.folder / "run.log", total), "cpu_s": cpu}


# Sweep

def sweep_plan(root):
    """Every LO of the sweep with the BAND code whose sub-band holds it."""
    return [Point(range_name, lo, tb.choose_band(root, range_name, lo)) for range_name, lo in SWEEP]


def sweep_includes(root):
    """Extracted core, then the project's schematics of every other block."""
    netlist = (Path(root) / EXTRACTED).resolve()
    if not netlist.is_file():
        raise tb.BenchError(f"{netlist} is missing (make core-netlist builds it)")
    given = tb.netlist_names(netlist)
    if "core" not in given:
        raise tb.BenchError(f"{netlist} defines no subcircuit core")
    return (netlist, *tb.project_includes(Path(root) / "spice", given), tb.stimulus_file(root))


def sweep(root, base, workers=SWEEP_WORKERS):
    """Power of the whole filter at tt at every LO of the plan, as (point, mW, CPU s)."""
    root, base = Path(root), Path(base)
    plan = sweep_plan(root)
    header, includes = tb.typical_header(), sweep_includes(root)

    # write one folder per LO
    folders = []
    for point in plan:
        setup = tb.Setup(lo=point.lo, range_name=point.range_name, lp=tb.choose_lp(root, point.range_name, None),
                         header=header, includes=includes, band=point.band)
        folder = base / point.name
        tb.write_run(tb.Folder(folder), deck(setup))
        folders.append(folder)

    def one(folder):
        tb.progress(f"power {folder.name} started in {folder}")
        code, cpu = tb.simulate(tb.Folder(folder))
        tb.progress(f"power {folder.name} finished with code {code} after {cpu:.1f} CPU s")
        return code, cpu

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(folders)))) as pool:
        outcomes = list(pool.map(one, folders))

    # check every run before giving up, so the log names all failures
    results, failures = [], []
    for point, folder, (code, cpu) in zip(plan, folders, outcomes):
        try:
            results.append((point, check_log(folder, code), cpu))
        except tb.BenchError as error:
            failures.append(str(error))
    if failures:
        raise tb.BenchError("; ".join(failures))
    return results


def commit_of(root, generated=(RECORD, PLOT)):
    """Short hash of the checked-out commit, marked when tracked files other than the outputs differ."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise tb.BenchError(f"git cannot name the commit in {root}: {error}") from None
    if not head:
        raise tb.BenchError(f"git named no commit in {root}")
    changed = {line[3:].strip() for line in status.splitlines()} - {str(path) for path in generated}
    return f"{head} with uncommitted changes to {', '.join(sorted(changed))}" if changed else head


def record(results, commit, plot_name=PLOT.name):
    lines = [
        "# Supply power against the LO",
        "",
        f"This record and doc/{plot_name} are generated by `{SWEEP_COMMAND}` (`python3 -m dawnotch.power --sweep`).",
        "The whole filter runs as transistors with the extracted core at tt (1.2 V, 27 C), EN high, both ports "
        "terminated in 50 ohm and Lp at Q 20, with the BAND code whose sub-band holds each LO.",
        f"The supply power is averaged over whole LO periods from {AVERAGE_FROM * 1e9:g} ns to about "
        f"{STOP * 1e9:g} ns of the transient.",
        f"Commit {commit}, corner tt, command `{SWEEP_COMMAND}`.",
        "",
        "| LO (GHz) | RANGE | BAND | power (mW) | CPU (s) |",
        "|---|---|---|---|---|",
    ]
    for point, power_mw, cpu in results:
        lines.append(f"| {point.lo / 1e9:.1f} | {point.range_name} | {point.band} | {power_mw:.2f} | {cpu:.0f} |")
    lines += [
        "",
        "The specification's limit is 16 mW at most at a 1.2 GHz LO, typical. The other LOs have no limit.",
    ]
    return "\n".join(lines) + "\n"


def plot(results, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(4.8, 3.2), dpi=100)
    for range_name, marker, label in (("lo", "o", "RANGE low"), ("hi", "s", "RANGE high")):
        chosen = [(point.lo / 1e9, power_mw) for point, power_mw, _ in results if point.range_name == range_name]
        if chosen:
            axes.plot(*zip(*chosen), marker=marker, label=label)
    axes.plot([LO / 1e9], [16], linestyle="none", marker="v", color="grey", label="limit, 1.2 GHz only")
    axes.set_xlabel("LO (GHz)")
    axes.set_ylabel("supply power at tt (mW)")
    axes.set_ylim(0, 18)
    axes.grid(True, linewidth=0.5)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def sweep_main(root):
    results = sweep(root, root / "build" / "power-sweep")
    commit = commit_of(root)
    for point, power_mw, cpu in results:
        print(f"{point.range_name} {point.lo / 1e9:.1f} GHz BAND {point.band:2d}: {power_mw:.3f} mW, {cpu:.0f} CPU s",
              flush=True)
    (root / RECORD).write_text(record(results, commit))
    plot(results, root / PLOT)
    print(f"wrote {RECORD} and {PLOT}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.power")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--bench", action="store_true", help="signoff command bench at the corner in SIGNOFF_*")
    mode.add_argument("--sweep", action="store_true", help=f"every LO of the sweep at tt, writing {RECORD} and {PLOT}")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()
    try:
        if arguments.sweep:
            sweep_main(root)
            return 0
        figures = run(root)
    except tb.BenchError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
