# Supply power bench

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from dawnotch import tb

LO = 1.2e9
STOP = 60e-9
AVERAGE_FROM = 20e-9
STEP = 2e-12
FIGURE = re.compile(r"^power_mw = (\S+)\s*$", re.MULTILINE)


def deck(setup):
    """Whole filter at its LO with terminated ports, averaging the supply power after start-up."""
    lines = [f"* dawnotch supply power at a {setup.lo / 1e9:.2f} GHz LO", *setup.header,
             *(f".include {path}" for path in setup.includes), ""]

    # filter, supply through the resistance of a pad
    lines += [
        f"* EN tied high, RANGE to the supply for hi and to ground for lo, BAND code {setup.band}",
        f"Xdut rfin rfout ckp ckn {tb.dut_pins(setup)} vdd vdd 0 dawnotch",
        "* The run skips the operating point (uic), which converges only through ngspice's transient",
        "* fallback. VDD starts charged, because a ramp would couple through the pMOS capacitors.",
        "Vsupply supply 0 {vdd}",
        "Rsupply supply vdd 0.1",
        ".ic v(vdd)={vdd}",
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
    lines += [
        ".control",
        "set num_threads=1",
        "save i(Vsupply) v(supply)",
        f"tran {STEP:.6g} {STOP:.6g} 0 {2 * STEP:.6g} uic",
        "let supply_mw = -v(supply)*i(Vsupply)*1e3",
        "let power = -1",
        f"meas tran power avg supply_mw from={AVERAGE_FROM:.6g} to={AVERAGE_FROM + periods / setup.lo:.12g}",
        "if power < 0",
        '  echo "error: no supply power was measured"',
        "else",
        '  echo "power_mw = $&power"',
        "end",
        ".endc",
        ".end",
    ]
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


def run(root):
    setup, base = tb.signoff_setup(root, None)
    setup = dataclasses.replace(setup, lo=LO, band=tb.choose_band(root, "hi", LO))
    run = tb.Run("power", 1, Path(base))
    tb.write_run(run, deck(setup))
    tb.progress(f"power started in {run.folder}")
    code, cpu = tb.simulate(run)
    tb.progress(f"power finished with code {code} after {cpu:.1f} CPU s")
    log = run.folder / "run.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    found = tb.LOG_ERROR.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0]
        raise tb.BenchError(f"ngspice reported '{line.strip()}' in {log}")
    if code != 0:
        raise tb.BenchError(f"ngspice exited with code {code} in {run.folder}")
    return {"power_mw": read_power(log), "cpu_s": cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.power")
    parser.add_argument("--bench", action="store_true", required=True, help="signoff command bench at the corner in SIGNOFF_*")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    try:
        figures = run(Path(arguments.root).resolve())
    except tb.BenchError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
