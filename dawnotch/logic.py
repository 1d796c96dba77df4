# Control logic bench

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SOURCES = ("rtl/ctrl.sv",)
BENCHES = {"ctrl_tb": "rtl/ctrl_tb.sv", "ctrl_reset_tb": "rtl/ctrl_reset_tb.sv"}

# A hung simulator is stopped here, which the benches' own cycle watchdogs should never reach
HANG_SECONDS = 600


class BenchError(RuntimeError):
    pass


def progress(message):
    sys.stderr.write(f"logic: {message}\n")
    sys.stderr.flush()


def run_folder(root, name):
    """$SIGNOFF_DIR under signoff, else build/NAME in the project."""
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) if base else Path(root) / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def read_count(text, name, source):
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{source} holds {len(found)} '{name} =' lines, not one")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{source}: {name} = {found[0]!r} is not a count")
    return int(found[0])


def check_finished(text, top, source):
    if re.search(r"(?m)^error:", text):
        raise BenchError(f"{source} reports an error")
    if not re.search(rf"(?m)^{top} done\s*$", text):
        raise BenchError(f"{source} did not finish (no '{top} done' line)")


def parse_function(text, source="ctrl_tb"):
    """Failures of the function testbench, checked against its FAIL lines."""
    check_finished(text, "ctrl_tb", source)
    failures = read_count(text, "failures", source)
    listed = len(re.findall(r"(?m)^FAIL ", text))
    if listed != failures:
        raise BenchError(f"{source} prints failures = {failures} but lists {listed}")
    return failures


def parse_reset(text, source="ctrl_reset_tb"):
    """Unknown outputs and outputs left set by reset, from the reset test."""
    check_finished(text, "ctrl_reset_tb", source)
    unknown = read_count(text, "unknown_outputs", source)
    not_cleared = read_count(text, "reset_failures", source)
    listed = len(re.findall(r"(?m)^UNKNOWN ", text))
    if unknown and not listed:
        raise BenchError(f"{source} prints unknown_outputs = {unknown} but lists none")
    return unknown, not_cleared


def simulate(root, folder, top):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    sources = [str((Path(root) / path).resolve()) for path in (*SOURCES, BENCHES[top])]
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)

    # compile
    progress(f"compiling {top}")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *sources],
                              cwd=folder, capture_output=True, text=True)
    (folder / f"{top}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {top}: {compiled.stderr.strip()[:400]}")

    # simulate
    progress(f"running {top}")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True,
                                text=True, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} did not finish in {HANG_SECONDS} s") from None
    log = folder / f"{top}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {top} ({log})")
    return result.stdout, str(log)


def run(root):
    folder = run_folder(root, "logic")
    progress(f"run folder {folder}")
    text, log = simulate(root, folder, "ctrl_tb")
    failures = parse_function(text, log)
    progress(f"ctrl_tb: {failures} failures")
    text, log = simulate(root, folder, "ctrl_reset_tb")
    unknown, not_cleared = parse_reset(text, log)
    progress(f"ctrl_reset_tb: {unknown} unknown outputs, {not_cleared} outputs not cleared")
    return {"failures": failures + not_cleared, "unknown_outputs": unknown}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.logic")
    parser.add_argument("--bench", action="store_true", required=True, help="signoff command bench")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        figures = run(Path(arguments.root).resolve())
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
