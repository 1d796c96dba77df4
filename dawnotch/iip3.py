# Long two-tone run

import argparse
import dataclasses
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dawnotch import tb, tonefit

POWERS_DBM = (-16.0, -10.0, -4.0)
WORKERS = 3

LIMITS = Path("signoff/dawnotch.limits.toml")
CONFIGURATION = Path("signoff/dawnotch.toml")
NETLIST = Path("build/layout/core_merged.spice")
RECORD = Path("runs/iip3")
GENERATOR = "make iip3 (python3 -m dawnotch.iip3)"
KEPT = "<!-- Written by hand below this line; make iip3 keeps it. -->"

# Passives and bipolars default to the typical libraries, as signoff's own header does.
PASSIVES = ("res", "cap", "hbt")
SEED_OPTION = "seed=1"


# Corners

def read_corners(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise tb.BenchError(f"{path} can't be read: {error}") from None
    return read_corners_text(text, path)


def read_corners_text(text, path="the limits"):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise tb.BenchError(f"{path} can't be read: {error}") from None
    corners = table.get("corner")
    if not isinstance(corners, list) or not corners:
        raise tb.BenchError(f"{path} has no [[corner]] table")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise tb.BenchError(f"a corner of {path} has no {key}")
    return corners


def spice_options(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise tb.BenchError(f"{path} can't be read: {error}") from None
    options = table.get("spice", {}).get("options")
    if not isinstance(options, str):
        raise tb.BenchError(f"{path} has no [spice] options")
    return options


def corner_header(corner, options, pdk_root):
    """Model header of one corner, line for line as signoff writes it for a command bench."""
    models = Path(pdk_root) / tb.KIT / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    res, cap, hbt = (corner.get(name, "typ") for name in PASSIVES)
    return (
        f"* {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option {SEED_OPTION} {options}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    )


# Runs

@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    measurement: str
    setup: tb.Setup
    tones: tuple
    frequencies: tuple
    folder: Path


def power_name(power):
    return f"twotone_{'m' if power < 0 else 'p'}{abs(power):g}dbm"


def points(root, corners, options, pdk_root, powers=POWERS_DBM):
    netlist = (Path(root) / NETLIST).resolve()
    if not netlist.is_file():
        raise tb.BenchError(f"{netlist} is missing (make core-netlist)")
    given = tb.netlist_names(netlist)
    includes = (netlist, *tb.project_includes(Path(root) / "spice", given), tb.stimulus_file(root))
    lp = tb.choose_lp(root, "hi", None)
    band = tb.choose_band(root, "hi", tb.LO_BENCH)

    chosen = []
    for corner in corners:
        setup = tb.Setup(lo=tb.LO_BENCH, range_name="hi", lp=lp, band=band, includes=includes,
                         header=corner_header(corner, options, pdk_root))
        folder = Path(root) / "build" / "iip3" / corner["name"]
        _, (tones, frequencies) = tb.small_plan(setup.lo)
        chosen.append(Point(corner["name"], "small", setup, tuple(tones), tuple(frequencies), folder))
        ramped = dataclasses.replace(setup, ramp=tb.IIP3_RAMP, stop=tb.IIP3_STOP)
        for power in powers:
            tones, frequencies = tb.two_tone_plan(setup.lo, power)
            chosen.append(Point(corner["name"], power_name(power), ramped, tuple(tones), tuple(frequencies), folder))
    return chosen


def read_all(chosen):
    """Records of an earlier run, for a record rewritten without simulating."""
    records = {}
    for point in chosen:
        for sign in (1, -1):
            run = tb.Run(point.measurement, sign, point.folder)
            records[(point.corner, run.name)] = tb.check_run(run.folder, 0, point.setup.stop, point.setup.step)
    return records


def earlier_run(path):
    path = Path(path)
    try:
        run = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise tb.BenchError(f"{path} can't be read: {error}") from None
    keys = ("generator", "commit", "runs", "cpu_s", "cpu_max_s", "stop_ns", "ramp_ns")
    missing = [key for key in keys if key not in run]
    if missing:
        raise tb.BenchError(f"{path} has no {', '.join(missing)}")
    return {key: run[key] for key in (*keys, "workers", "step_ps") if key in run}


def simulate_all(chosen, workers=WORKERS):
    """Run every pair, workers runs at a time, and return the CPU seconds of each run."""
    runs = []
    for point in chosen:
        for sign in (1, -1):
            run = tb.Run(point.measurement, sign, point.folder)
            title = f"dawnotch iip3 long run, {point.corner}, {run.name.replace('_', ' ')}"
            tb.write_run(run, tb.deck(title, point.setup, list(point.tones), sign))
            runs.append((point, run))

    count = len(runs)
    done = []

    def one(item):
        point, run = item
        tb.progress(f"{point.corner} {run.name} started")
        code, cpu = tb.simulate(run)
        done.append(run.name)
        tb.progress(f"{point.corner} {run.name} finished with code {code} after {cpu:.1f} CPU s ({len(done)} of {count})")
        return code, cpu

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(one, runs))

    # check every run before giving up, so the log names all failures
    records, cpu, failures = {}, {}, []
    for (point, run), (code, seconds) in zip(runs, outcomes):
        cpu[(point.corner, run.name)] = seconds
        try:
            records[(point.corner, run.name)] = tb.check_run(run.folder, code, point.setup.stop, point.setup.step)
        except tb.BenchError as error:
            failures.append(str(error))
    if failures:
        raise tb.BenchError("; ".join(failures))
    return records, cpu


# Figures

def slope(powers, levels):
    """Least-squares slope of output level against input power, in dB per dB."""
    return float(np.polyfit(np.asarray(powers, dtype=float), np.asarray(levels, dtype=float), 1)[0])


def figures(chosen, records, powers=POWERS_DBM):
    results = {}
    for corner in dict.fromkeys(point.corner for point in chosen):
        own = {point.measurement: point for point in chosen if point.corner == corner}

        def pair(name):
            return records[(corner, f"{name}_plus")], records[(corner, f"{name}_minus")]

        small = own["small"]
        fit = tonefit.fit_pair(*pair("small"), small.frequencies, small.setup.lo)
        gain = tonefit.transducer_gain_db(fit.phasor(small.tones[0].frequency), small.tones[0].amplitude)

        rows = []
        for power in powers:
            point = own[power_name(power)]
            fit = tonefit.fit_pair(*pair(point.measurement), point.frequencies, point.setup.lo)
            im3 = tonefit.load_dbm(fit.phasor(point.frequencies[0]))
            rows.append({
                "input_dbm": power,
                "im3_out_dbm": im3,
                "im3_high_out_dbm": tonefit.load_dbm(fit.phasor(point.frequencies[3])),
                "tone_out_dbm": tonefit.load_dbm(fit.phasor(point.frequencies[1])),
                "iip3_dbm": tonefit.iip3_dbm(power, gain, im3),
                "im3_drift_db": tonefit.drift_db(*pair(point.measurement), point.frequencies, point.setup.lo,
                                                 point.frequencies[0]),
            })
        for previous, row in zip(rows, rows[1:]):
            row["step_slope_db_per_db"] = slope([previous["input_dbm"], row["input_dbm"]],
                                                [previous["im3_out_dbm"], row["im3_out_dbm"]])
        results[corner] = {
            "gain_lo_db": gain,
            "slope_db_per_db": slope(powers, [row["im3_out_dbm"] for row in rows]),
            "slope_high_db_per_db": slope(powers, [row["im3_high_out_dbm"] for row in rows]),
            "points": rows,
        }
    return results


# Record

def commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise tb.BenchError(f"git can't name the commit: {error}") from None
    return head + (" with uncommitted changes" if changed else "")


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}"


def write_toml(path, run, results):
    lines = [f"# Generated by {GENERATOR}; do not edit.", ""]
    for key, value in run.items():
        lines.append(f"{key} = {toml_value(value)}")
    for corner, result in results.items():
        lines += ["", f"[corner.{corner}]"]
        lines += [f"{key} = {toml_value(result[key])}" for key in ("gain_lo_db", "slope_db_per_db", "slope_high_db_per_db")]
        for row in result["points"]:
            lines += ["", f"[[corner.{corner}.point]]"]
            lines += [f"{key} = {toml_value(value)}" for key, value in row.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def span(values, digits=2):
    low, high = min(values), max(values)
    return f"{low:.{digits}f}" if f"{low:.{digits}f}" == f"{high:.{digits}f}" else f"{low:.{digits}f} to {high:.{digits}f}"


def write_markdown(path, run, results, corners):
    rows = [row for result in results.values() for row in result["points"]]
    powers = ", ".join(f"{power:g}" for power in POWERS_DBM)
    settings = {corner["name"]: corner for corner in corners}

    lines = [
        "# IIP3 at every corner",
        "",
        f"<!-- Generated by {GENERATOR} down to the line that says otherwise. -->",
        "",
        "The out-of-band IIP3 is measured with two tones 40 and 80 MHz above a 1.0 GHz LO, whose IM3 product "
        "2 f1 - f2 lands on the LO. The product is referred to the input through the small-signal gain at the LO, "
        "which a pair of -30 dBm runs gives at the same corner.",
        f"Each two-tone point is a pair of {run['stop_ns']:g} ns transients with inverted tones, ramped up over "
        f"{run['ramp_ns']:g} ns, on the extracted core"
        + (f", with a step limit of {run['step_ps']:g} ps" if "step_ps" in run else "")
        + ". The fit takes the last 50 LO periods. "
        "The drift is the product's level in the second half of that window less its level in the first half, "
        "so a product that still rings from the tones' start shows a drift of several dB.",
        "Each corner's model header is built from its [[corner]] table line for line as signoff writes it for a "
        "command bench, and the netlist is the extracted core that signoff gives the benches.",
        "",
        f"The runs were simulated by `make iip3` at commit {run['commit']}, with input powers of {powers} dBm per tone "
        f"at every corner of the specification. The {run['runs']} ngspice runs took {run['cpu_s'] / 60:.0f} CPU "
        f"minutes ({run['cpu_max_s']:.0f} CPU s for the longest run), {run.get('workers', WORKERS)} at a time. "
        f"The iip3 bench in CI runs the {tb.IIP3_INPUT_DBM:g} dBm point at tt alone.",
        "",
        "## Results",
        "",
        "| corner | process | supply (V) | temperature (C) | gain at the LO (dB) | IM3 slope at the LO (dB/dB) "
        "| IM3 slope at LO + 120 MHz (dB/dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        setting = settings[corner]
        lines.append(f"| {corner} | {setting['process']} | {setting['vdd']:g} | {setting['temp']:g} "
                     f"| {result['gain_lo_db']:.2f} | {result['slope_db_per_db']:.2f} | {result['slope_high_db_per_db']:.2f} |")
    lines += [
        "",
        "The slopes above are fitted over all three input powers.",
        "",
        "| corner | input per tone (dBm) | IM3 at the LO (dBm) | slope from the power below (dB/dB) "
        "| drift (dB) | IM3 at LO + 120 MHz (dBm) | IIP3 (dBm) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        for row in result["points"]:
            step = f"{row['step_slope_db_per_db']:.2f}" if "step_slope_db_per_db" in row else ""
            lines.append(f"| {corner} | {row['input_dbm']:g} | {row['im3_out_dbm']:.2f} | {step} "
                         f"| {row['im3_drift_db']:+.2f} | {row['im3_high_out_dbm']:.2f} | {row['iip3_dbm']:.2f} |")

    # summary over the corners
    lines += [""]
    for low, high in zip(POWERS_DBM, POWERS_DBM[1:]):
        steps = [row["step_slope_db_per_db"] for row in rows if row["input_dbm"] == high]
        lines.append(f"From {low:g} to {high:g} dBm the product at the LO rises by {span(steps)} dB/dB over the corners.")
    ci = [row["iip3_dbm"] for row in rows if row["input_dbm"] == tb.IIP3_INPUT_DBM]
    if ci:
        lines.append(f"At {tb.IIP3_INPUT_DBM:g} dBm, the input power of the CI bench, the IIP3 is {span(ci, 1)} dBm "
                     "against a limit of 15 dBm at least.")
    lines.append(f"The drift within the fit window is {span([row['im3_drift_db'] for row in rows])} dB.")
    lines += ["", KEPT]

    # keep the part written by hand
    path = Path(path)
    kept = path.read_text().partition(KEPT)[2] if path.is_file() else ""
    path.write_text("\n".join(lines) + (kept if kept else "\n"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.iip3")
    parser.add_argument("--root", default=".", help="project folder (default: the working folder)")
    parser.add_argument("--corner", action="append", help="run this corner only (repeatable; default: every corner)")
    parser.add_argument("--record", default=str(RECORD), help="record path without suffix (default %(default)s)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="simulations at a time (default %(default)s)")
    parser.add_argument("--refit", action="store_true",
                        help="rewrite the record from the runs in build/iip3, with the commit and CPU of its TOML")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise tb.BenchError("PDK_ROOT is not set")
        corners = read_corners(root / LIMITS)
        if arguments.corner:
            unknown = set(arguments.corner) - {corner["name"] for corner in corners}
            if unknown:
                raise tb.BenchError(f"no corner {', '.join(sorted(unknown))} in {root / LIMITS}")
            corners = [corner for corner in corners if corner["name"] in arguments.corner]
        options = spice_options(root / CONFIGURATION)
        chosen = points(root, corners, options, pdk_root)
        tb.progress(f"{len(chosen) * 2} runs at {', '.join(corner['name'] for corner in corners)}, "
                    f"{max(1, arguments.workers)} at a time")

        record = root / arguments.record
        if arguments.refit:
            run = earlier_run(record.with_suffix(".toml"))
            results = figures(chosen, read_all(chosen))
        else:
            records, cpu = simulate_all(chosen, max(1, arguments.workers))
            results = figures(chosen, records)
            setup = next(point.setup for point in chosen if point.setup.ramp > 0)
            run = {
                "generator": GENERATOR,
                "commit": commit(root),
                "runs": len(cpu),
                "cpu_s": sum(cpu.values()),
                "cpu_max_s": max(cpu.values()),
                "workers": max(1, arguments.workers),
                "step_ps": setup.step * 1e12,
                "stop_ns": setup.stop * 1e9,
                "ramp_ns": setup.ramp * 1e9,
            }
    except (tb.BenchError, tonefit.FitError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1

    record.parent.mkdir(parents=True, exist_ok=True)
    write_toml(record.with_suffix(".toml"), run, results)
    write_markdown(record.with_suffix(".md"), run, results, corners)
    for corner, result in results.items():
        for row in result["points"]:
            print(f"{corner} {row['input_dbm']:g} dBm: IM3 {row['im3_out_dbm']:.2f} dBm, drift {row['im3_drift_db']:+.2f} dB, "
                  f"IIP3 {row['iip3_dbm']:.2f} dBm", flush=True)
        print(f"{corner}: slope {result['slope_db_per_db']:.2f} dB/dB", flush=True)
    print(f"record in {record.with_suffix('.md')} and {record.with_suffix('.toml')}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
