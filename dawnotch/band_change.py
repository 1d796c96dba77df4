# Blocker run at the moment ready is asserted

import argparse
import dataclasses
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

from dawnotch import bands, iip3, tb, tonefit

SETTLE = 320e-9
CHANGE_AT = 1e-9
EDGE = 100e-12
SETTLE_STEP = 0.2e-9
RELEASE = 1e-9
WORKERS = 3
LIMITS = Path("signoff/dawnotch.limits.toml")
CONFIGURATION = Path("signoff/dawnotch.toml")
COUPLING = Path("spice/coupling.sp")
BANK = Path("spice/bank.sp")
BUILD = Path("build/band_change")
SETTLED = "settled.txt"
WATCHED = "watched.txt"
PORT_NODES = {"rfin", "rfout", "n1", "n2"}
CHANGE = re.compile(r"^(lo|hi):(\d{1,2})-(lo|hi):(\d{1,2})$")
CAPACITOR = re.compile(r"^\s*X\S+\s+(\S+)\s+(\S+)\s+cap_cmim\b", re.IGNORECASE | re.MULTILINE)
STORAGE = re.compile(r"\b(xbank([12])_b[0-3])\b", re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class Code:
    range_name: str
    band: int

    def __str__(self):
        return f"{self.range_name}:{self.band}"


@dataclasses.dataclass(frozen=True)
class Change:
    old: Code
    new: Code

    def __str__(self):
        return f"{self.old}-{self.new}"

    @property
    def name(self):
        return f"{self.old.range_name}{self.old.band}_to_{self.new.range_name}{self.new.band}"


# Inputs

def parse_change(text):
    """A change written as RANGE:BAND-RANGE:BAND, for example lo:0-lo:15."""
    found = CHANGE.match(text.strip()) if isinstance(text, str) else None
    if not found:
        raise tb.BenchError(f"change {text!r} is not RANGE:BAND-RANGE:BAND with RANGE lo or hi (lo:0-lo:15)")
    old_range, old_band, new_range, new_band = found.groups()
    old, new = Code(old_range, int(old_band)), Code(new_range, int(new_band))
    for code in (old, new):
        if not 0 <= code.band < 2**tb.BAND_BITS:
            raise tb.BenchError(f"change {text!r}: BAND {code.band} is not 0 to {2**tb.BAND_BITS - 1}")
    if old == new:
        raise tb.BenchError(f"change {text!r} changes nothing")
    return Change(old, new)


def section_nodes(text):
    """Section nodes of the coupling: the plates of its capacitors that are not N1, N2 or a port."""
    nodes = []
    for first, second in CAPACITOR.findall(text):
        for node in (first.lower(), second.lower()):
            if node not in PORT_NODES and node not in nodes:
                nodes.append(node)
    if not nodes:
        raise tb.BenchError("the coupling has no section node")
    return nodes


def coupling_ports(text):
    found = re.search(r"^\s*\.subckt\s+coupling\s+(.+)$", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise tb.BenchError("no subcircuit coupling")
    return [port.lower() for port in found.group(1).split()]


def storage_nodes(text):
    """Storage nodes of the extracted core by bank, from its net names."""
    found = {}
    for name, bank in STORAGE.findall(text):
        found.setdefault(int(bank), set()).add(name.lower())
    if sorted(found) != [1, 2] or any(len(names) != 4 for names in found.values()):
        raise tb.BenchError("the core netlist does not name four storage nodes in each bank (xbank1_b0 ...)")
    return {bank: sorted(names) for bank, names in found.items()}


def lo_of(code, root):
    """Centre of the LO span that a code serves."""
    try:
        low, high = bands.span(code.range_name, code.band, Path(root) / "design" / "bands.toml")
    except (bands.BandError, KeyError) as error:
        raise tb.BenchError(f"no LO span for {code}: {error}") from None
    return round((low + high) / 2, -3)


def fit_periods(lo):
    """LO periods of the fit window, so that the window starts as long after the tones as at 1.0 GHz."""
    return max(20, round(tonefit.PERIODS * lo / tb.LO_BENCH)) if lo < tb.LO_BENCH else tonefit.PERIODS


# Settling of the section nodes

def select_levels(code, vdd):
    """Levels of RANGE and BAND0 to BAND3 for a code."""
    nodes = [tb.RANGE_NODES[code.range_name], *tb.band_nodes(code.band)]
    return [vdd if node == "vdd" else 0.0 for node in nodes]


def settling_deck(change, header, coupling, bank, nodes, vdd, lp, lo, settle=SETTLE):
    """Coupling alone from the old code's operating point until READY has risen, settle after the change.
    Both bank nodes carry their bank with every switch on, which is how the clocked bank loads them over
    microseconds."""
    lines = [f"* dawnotch band change settling, {change}", *header, f".include {coupling}", f".include {bank}", ""]

    # selects step at CHANGE_AT
    lines.append("Vsupply vdd 0 {vdd}")
    names = ["range", "band0", "band1", "band2", "band3"]
    for name, old, new in zip(names, select_levels(change.old, vdd), select_levels(change.new, vdd)):
        lines.append(f"V{name} {name} 0 pwl(0 {old:g} {CHANGE_AT:.6g} {old:g} {CHANGE_AT + EDGE:.6g} {new:g})")
    lines += [f"Vready ready 0 pwl(0 {vdd:g} {CHANGE_AT:.6g} {vdd:g} {CHANGE_AT + EDGE:.6g} 0 "
              f"{CHANGE_AT + settle:.6g} 0 {CHANGE_AT + settle + EDGE:.6g} {vdd:g})",
              f"Xdut rfin n1 n2 rfout {' '.join(names)} ready vdd 0 coupling", ""]

    # ports, Lp and banks
    lines += [
        "Rsource rfin 0 50",
        "Rload rfout 0 50",
        f"Lp rfin lp {lp:.12g}",
        f"Rlp lp rfout {tb.series_resistance(lp, lo):.12g}",
        "Xbank1 n1 vdd vdd vdd vdd vdd 0 bank",
        "Xbank2 n2 vdd vdd vdd vdd vdd 0 bank",
        "",
    ]

    # operating point of the old code, then the change
    probes = [f"xdut.{node}" for node in nodes] + ["n1", "n2"]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({probe})" for probe in probes),
        f"tran {SETTLE_STEP:.6g} {CHANGE_AT + settle + RELEASE:.6g} 0 {SETTLE_STEP:.6g}",
        "let last = length(time) - 1",
        f"echo \"node before settled\" > {SETTLED}",
    ]
    for probe in probes:
        lines += [f"let before = v({probe})[0]", f"let settled = v({probe})[last]",
                  f"echo \"{probe} $&before $&settled\" >> {SETTLED}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_settled(path, nodes):
    """Voltages before the change and at the settling time, by node."""
    path = Path(path)
    if not path.is_file():
        raise tb.BenchError(f"{path} is missing")
    rows = {}
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise tb.BenchError(f"{path}: garbled line {line!r}")
        try:
            before, settled = float(fields[1]), float(fields[2])
        except ValueError:
            raise tb.BenchError(f"{path}: garbled line {line!r}") from None
        if not (math.isfinite(before) and math.isfinite(settled)):
            raise tb.BenchError(f"{path}: {fields[0]} is not finite")
        rows[fields[0].lower()] = (before, settled)
    missing = [node for node in [*(f"xdut.{node}" for node in nodes), "n1", "n2"] if node not in rows]
    if missing:
        raise tb.BenchError(f"{path} lacks {', '.join(missing)}")
    return rows


def initial_state(settled, nodes, storage):
    """Starting values of the whole-filter run: every section node, both bank nodes and the storage nodes."""
    initial = [(f"xdut.xcoupling.{node}", settled[f"xdut.{node}"][1]) for node in nodes]
    for bank, node in ((1, "n1"), (2, "n2")):
        initial.append((f"xdut.{node}", settled[node][1]))
        initial += [(f"xdut.xcore.{name}", settled[node][1]) for name in storage[bank]]
    return initial


# Whole filter

@dataclasses.dataclass(frozen=True)
class Point:
    change: Change
    corner: str
    setup: tb.Setup
    folder: Path
    initial: tuple
    watched: tuple


def plan(lo):
    wanted = tb.Tone(lo, tb.WANTED_DBM)
    offset = tb.Tone(lo + tb.OFFSET, tb.WANTED_DBM)
    blocker = tb.Tone(lo + tb.OFFSET, tb.BLOCKER_DBM)
    frequencies = [wanted.frequency, offset.frequency]
    return wanted, {"small": ([wanted, offset], frequencies), "blocker": ([wanted, blocker], frequencies)}


def decks(point):
    _, measurements = plan(point.setup.lo)
    written = {}
    for measurement, (tones, _) in measurements.items():
        for sign in (1, -1):
            run = tb.Run(measurement, sign, point.folder)
            title = f"dawnotch band change {point.change}, {point.corner}, {run.name.replace('_', ' ')}"
            written[run] = tb.deck(title, point.setup, tones, sign, point.initial, point.watched)
    return written


def read_watched(path):
    path = Path(path)
    if not path.is_file():
        raise tb.BenchError(f"{path} is missing")
    rows = {}
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        try:
            rows[fields[0]] = (float(fields[1]), float(fields[2]))
        except (IndexError, ValueError):
            raise tb.BenchError(f"{path}: garbled line {line!r}") from None
    if not rows:
        raise tb.BenchError(f"{path} holds no node")
    return rows


def figures(point, records):
    wanted, measurements = plan(point.setup.lo)
    fits = {}
    for measurement, (_, frequencies) in measurements.items():
        fits[measurement] = tonefit.fit_pair(records[f"{measurement}_plus"], records[f"{measurement}_minus"],
                                             frequencies, point.setup.lo, periods=point.setup.periods)
    gain = tb.gain_db(fits["small"], wanted)
    blocked = tb.gain_db(fits["blocker"], wanted)
    watched = {}
    for sign in ("plus", "minus"):
        for node, (least, greatest) in read_watched(point.folder / f"blocker_{sign}" / WATCHED).items():
            old = watched.get(node, (math.inf, -math.inf))
            watched[node] = (min(old[0], least), max(old[1], greatest))
    return {"loss_db": -gain, "gain_drop_db": tonefit.gain_drop_db(gain, blocked),
            "selectivity_db": tonefit.selectivity_db(gain, tb.gain_db(fits["small"], measurements["small"][0][1])),
            "watched": watched}


# Runs

def prepare(root, changes, corners, pdk_root, settle=SETTLE):
    """Settle every change at every corner and lay out the whole-filter points."""
    root = Path(root)
    coupling_text = (root / COUPLING).read_text()
    nodes = section_nodes(coupling_text)
    ports = coupling_ports(coupling_text)
    if ports[9:10] != ["ready"]:
        raise tb.BenchError(f"the coupling's tenth port is {ports[9] if len(ports) > 9 else 'missing'}, not READY")
    includes = tb.extracted_includes(root)
    storage = storage_nodes(Path(includes[0]).read_text())
    options = iip3.spice_options(root / CONFIGURATION)

    points, settled_all = [], {}
    for change in changes:
        lo = lo_of(change.new, root)
        lp = tb.choose_lp(root, change.new.range_name, None)
        for corner in corners:
            header = iip3.corner_header(corner, options, pdk_root)
            folder = root / BUILD / change.name / corner["name"]

            # section nodes settle from the old code's bias
            settling_folder = folder / "settle"
            settling_folder.mkdir(parents=True, exist_ok=True)
            (settling_folder / SETTLED).unlink(missing_ok=True)
            (settling_folder / "run.log").unlink(missing_ok=True)
            (settling_folder / "deck.sp").write_text(settling_deck(
                change, header, (root / COUPLING).resolve(), (root / BANK).resolve(), nodes, corner["vdd"], lp, lo,
                settle))
            tb.write_spiceinit(settling_folder)
            tb.progress(f"{change} at {corner['name']}: settling {settle * 1e9:g} ns")
            code, _ = tb.simulate(SimpleNamespace(folder=settling_folder))
            check_settling(settling_folder, code)
            settled = read_settled(settling_folder / SETTLED, nodes)
            settled_all[(str(change), corner["name"])] = settled

            setup = tb.Setup(lo=lo, range_name=change.new.range_name, lp=lp, band=change.new.band,
                             header=header, includes=includes, periods=fit_periods(lo))
            watched = tuple(f"xdut.xcoupling.{node}" for node in nodes)
            points.append(Point(change, corner["name"], setup, folder, tuple(initial_state(settled, nodes, storage)),
                                watched))
    return points, settled_all, nodes


def check_settling(folder, code):
    log = Path(folder) / "run.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    if not text:
        raise tb.BenchError(f"{log} is missing or empty")
    found = tb.LOG_ERROR.search(text)
    if found or code != 0:
        raise tb.BenchError(f"the settling run in {folder} failed (code {code})")


def simulate_all(points, workers=WORKERS):
    runs = []
    for point in points:
        for run, text in decks(point).items():
            tb.write_run(run, text)
            (run.folder / WATCHED).unlink(missing_ok=True)
            runs.append((point, run))

    count, done = len(runs), []

    def one(item):
        point, run = item
        tb.progress(f"{point.change} {point.corner} {run.name} started")
        code, cpu = tb.simulate(run)
        done.append(run.name)
        tb.progress(f"{point.change} {point.corner} {run.name} finished with code {code} after {cpu:.1f} CPU s "
                    f"({len(done)} of {count})")
        return code, cpu

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(one, runs))

    # check every run before giving up, so the log names all failures
    records, cpu, failures = {}, {}, []
    for (point, run), (code, seconds) in zip(runs, outcomes):
        key = (str(point.change), point.corner)
        cpu[key + (run.name,)] = seconds
        try:
            records.setdefault(key, {})[run.name] = tb.check_run(run.folder, code, point.setup.stop, point.setup.step)
        except tb.BenchError as error:
            failures.append(str(error))
    if failures:
        raise tb.BenchError("; ".join(failures))
    return records, cpu


def report(points, results, settled_all, nodes, cpu):
    lines = ["change corner lo_mhz loss_db gain_drop_db selectivity_db moved_node moved_before_v moved_settled_v "
             "n1_settled_mv least_off_node least_off_v"]
    for point in points:
        key = (str(point.change), point.corner)
        result, settled = results[key], settled_all[key]

        # node that moved most across the change, and how far it still has to go
        moves = {node: settled[f"xdut.{node}"] for node in nodes}
        moved = max(moves, key=lambda node: abs(moves[node][0] - moves[node][1]))
        least = min(result["watched"], key=lambda node: result["watched"][node][0])
        lines.append(f"{point.change} {point.corner} {point.setup.lo / 1e6:.2f} {result['loss_db']:.3f} "
                     f"{result['gain_drop_db']:.3f} {result['selectivity_db']:.2f} {moved} {moves[moved][0]:.4f} "
                     f"{moves[moved][1]:.4f} {settled['n1'][1] * 1e3:.2f} {least.split('.')[-1]} "
                     f"{result['watched'][least][0]:.4f}")
    lines.append(f"runs {len(cpu)}, {sum(cpu.values()) / 60:.1f} CPU minutes, longest {max(cpu.values()):.0f} CPU s")
    return "\n".join(lines) + "\n"


def write_nodes(path, points, results, settled_all, nodes):
    """Every section node before the change, at the settling time and its range in the blocker runs."""
    lines = ["change corner node before_v settled_v least_v greatest_v"]
    for point in points:
        key = (str(point.change), point.corner)
        for node in nodes:
            before, settled = settled_all[key][f"xdut.{node}"]
            least, greatest = results[key]["watched"][f"xdut.xcoupling.{node}"]
            lines.append(f"{point.change} {point.corner} {node} {before:.4f} {settled:.4f} {least:.4f} {greatest:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.band_change")
    parser.add_argument("--change", action="append", required=True,
                        help="RANGE:BAND-RANGE:BAND, for example lo:0-lo:15 (repeatable)")
    parser.add_argument("--corner", action="append", help="corner of the limits (repeatable; default: every corner)")
    parser.add_argument("--settle", type=float, default=SETTLE, help="time from the change to ready (default %(default)g s)")
    parser.add_argument("--record", default="results",
                        help="name of the results in build/band_change, without suffix (default %(default)s)")
    parser.add_argument("--dry-run", action="store_true", help="settle and write the decks, simulate no whole filter")
    parser.add_argument("--root", default=".", help="project folder (default: the working folder)")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise tb.BenchError("PDK_ROOT is not set")
        if not (math.isfinite(arguments.settle) and 10e-9 <= arguments.settle <= 100e-6):
            raise tb.BenchError(f"--settle {arguments.settle!r} is not 10 ns to 100 us")
        changes = [parse_change(text) for text in arguments.change]
        corners = iip3.read_corners(root / LIMITS)
        if arguments.corner:
            unknown = set(arguments.corner) - {corner["name"] for corner in corners}
            if unknown:
                raise tb.BenchError(f"no corner {', '.join(sorted(unknown))} in {root / LIMITS}")
            corners = [corner for corner in corners if corner["name"] in arguments.corner]

        points, settled_all, nodes = prepare(root, changes, corners, pdk_root, arguments.settle)
        if arguments.dry_run:
            for point in points:
                for run, text in decks(point).items():
                    tb.write_run(run, text)
            tb.progress(f"decks written under {root / BUILD}")
            return 0

        tb.progress(f"{len(points) * 4} whole-filter runs, {WORKERS} at a time, commit {iip3.commit(root)}")
        records, cpu = simulate_all(points)
        results = {(str(point.change), point.corner): figures(point, records[(str(point.change), point.corner)])
                   for point in points}
    except (tb.BenchError, tonefit.FitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1

    text = report(points, results, settled_all, nodes, cpu)
    (root / BUILD / f"{arguments.record}.txt").write_text(f"commit {iip3.commit(root)}\n" + text)
    write_nodes(root / BUILD / f"{arguments.record}_nodes.txt", points, results, settled_all, nodes)
    print(text, end="", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
