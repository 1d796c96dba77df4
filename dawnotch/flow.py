# Control logic flow bench

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "ctrl"
CONFIG = Path("flow/ctrl/config.mk")
NUM_CORES = 2
LIBRARIES = {
    "slow": "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

# Backstops against a hung tool; the flow takes about two minutes
FLOW_SECONDS = 3600
STA_SECONDS = 600

DRC_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$", re.MULTILINE)
SLACK = re.compile(r"^(setup|hold)_slack = (.*?)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def progress(message):
    sys.stderr.write(f"flow: {message}\n")
    sys.stderr.flush()


def run_folder(root):
    """$SIGNOFF_DIR under signoff, else build/flow in the project."""
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) if base else Path(root) / "build" / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def count(text, source):
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"{source}: {text!r} is not a count")
    return int(text)


def parse_drc(route_log, drc_report, source="route"):
    """Violations left by the detailed router, and antenna nets after routing."""
    totals = DRC_TOTAL.findall(route_log)
    if not totals:
        raise BenchError(f"{source}: no detailed-route violation count")
    drc = count(totals[-1], source)
    entries = len(DRC_ENTRY.findall(drc_report))
    if entries != drc:
        raise BenchError(f"{source}: the log counts {drc} violations and the DRC report lists {entries}")
    antennas = ANTENNA_NETS.findall(route_log)
    if not antennas:
        raise BenchError(f"{source}: no antenna check after routing")
    return drc + count(antennas[-1], source)


def parse_slack(text, source="sta"):
    """Worst of setup and hold slack, in ns, from the STA script's own lines."""
    found = dict.fromkeys(("setup", "hold"))
    for check, value in SLACK.findall(text):
        if found[check] is not None:
            raise BenchError(f"{source}: two {check}_slack lines")
        try:
            found[check] = float(value)
        except ValueError:
            raise BenchError(f"{source}: {check}_slack = {value!r} is not a number") from None
        if not math.isfinite(found[check]) or abs(found[check]) > 1e6:
            raise BenchError(f"{source}: {check}_slack = {value!r}, so no path was timed")
    for check, value in found.items():
        if value is None:
            raise BenchError(f"{source}: no {check}_slack line")
    return min(found.values())


def sta_script(library, results, platform):
    """OpenSTA on the routed netlist with the flow's SPEF, else OpenROAD with RC estimated from placement."""
    spef = results / "6_final.spef"
    lines = [f"read_liberty {library}"]
    if spef.is_file():
        lines += [f"read_verilog {results / '6_final.v'}", f"link_design {DESIGN}",
                  f"read_sdc {results / '6_final.sdc'}", f"read_spef {spef}"]
    else:
        lines += [f"read_db {results / '6_final.odb'}", f"read_sdc {results / '6_final.sdc'}",
                  f"source {platform / 'setRC.tcl'}", "estimate_parasitics -placement"]
    lines += [
        "set_propagated_clock [all_clocks]",
        f"set_timing_derate -early {DERATE_EARLY}",
        f"set_timing_derate -late {DERATE_LATE}",
        "report_checks -path_delay max -digits 4",
        "report_checks -path_delay min -digits 4",
        'puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"',
        'puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"',
    ]
    return "\n".join(lines) + "\n"


def run_flow(root, folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not hold the flow's Makefile")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    # clear the last run, so no stale result is read
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)

    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={(Path(root) / CONFIG).resolve()}", f"PLATFORM={PLATFORM}",
               f"WORK_HOME={folder}", f"NUM_CORES={NUM_CORES}"]
    progress(f"running the flow in {folder}")
    log = folder / "flow.log"
    with log.open("w") as handle:
        try:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=FLOW_SECONDS)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the flow did not finish in {FLOW_SECONDS} s ({log})") from None
    if result.returncode != 0:
        raise BenchError(f"the flow stopped with code {result.returncode} ({log})")
    return Path(flow_home) / "platforms" / PLATFORM


def read_file(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def time_corner(folder, platform, corner):
    results = folder / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.v", "6_final.sdc", "6_final.odb"):
        if not (results / name).is_file():
            raise BenchError(f"{results / name} is missing")
    library = platform / LIBRARIES[corner]
    if not library.is_file():
        raise BenchError(f"{library} is missing")
    tool = "sta" if (results / "6_final.spef").is_file() else "openroad"
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not on PATH")

    script = folder / f"sta_{corner}.tcl"
    script.write_text(sta_script(library, results, platform))
    progress(f"timing the {corner} corner")
    try:
        result = subprocess.run([tool, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                capture_output=True, text=True, timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{tool} did not finish in {STA_SECONDS} s at the {corner} corner") from None
    log = folder / f"sta_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^Error", result.stdout + result.stderr):
        raise BenchError(f"{tool} failed at the {corner} corner ({log})")
    return parse_slack(result.stdout, str(log))


def run(root):
    folder = run_folder(root)
    platform = run_flow(root, folder)

    # routing violations
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    violations = parse_drc(read_file(logs / "5_2_route.log"), read_file(reports / "5_route_drc.rpt"),
                           str(logs / "5_2_route.log"))
    progress(f"{violations} routing and antenna violations")

    # one corner loaded at a time
    figures = {"violations": violations}
    for corner in ("slow", "fast"):
        figures[f"slack_{corner}_ns"] = time_corner(folder, platform, corner)
        progress(f"worst slack at the {corner} corner {figures[f'slack_{corner}_ns']:.4f} ns")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"{used.ru_utime + used.ru_stime:.0f} CPU s in the flow and STA")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.flow")
    parser.add_argument("--bench", action="store_true", required=True, help="signoff command bench")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        figures = run(Path(arguments.root).resolve())
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"violations = {figures['violations']}", flush=True)
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}", flush=True)
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
