# Impedance of one C_B

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from dawnotch import extracted

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES = (10e6, 100e6, 0.6e9, 1.0e9)
MODES = (0, 1)
PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
CAPACITOR = re.compile(r"^XP0\s+VDD\s+B0\s+VDD\s+VDD\s+sg13_lv_pmos\s+(.*)$", re.IGNORECASE | re.MULTILINE)


class ImpedanceError(ValueError):
    pass


def progress(text):
    print(f"cb_impedance: {text}", file=sys.stderr, flush=True)


def capacitor_sizes(bank_text):
    """Sizes of path 0's pMOS capacitor in the bank schematic as the merged core netlist writes the drawn
    fingers: one finger's width and junctions, m copies, and no rfmode."""
    found = CAPACITOR.search(bank_text)
    if found is None:
        raise ImpedanceError("no pMOS capacitor XP0 from VDD to B0 in the bank schematic")
    fields = found[1].split()
    try:
        sizes = dict(field.split("=", 1) for field in fields)
    except ValueError:
        raise ImpedanceError(f"a parameter of XP0 is not NAME=VALUE: {found[1]!r}") from None
    for name in ("w", "l", "ng", "ad", "as", "pd", "ps"):
        if name not in sizes:
            raise ImpedanceError(f"XP0 has no {name}")
    try:
        fingers = round(extracted.value(sizes["ng"], "XP0"))
        if fingers < 1:
            raise ImpedanceError(f"XP0 has ng={sizes['ng']}")
        per_finger = {name: extracted.value(sizes[name], "XP0")/fingers for name in ("w", "ad", "as", "pd", "ps")}
    except extracted.ExtractedError as error:
        raise ImpedanceError(str(error)) from None
    kept = " ".join(f"{name}={text}" for name, text in sizes.items()
                    if name not in ("rfmode", "ng", "m", "w", "ad", "as", "pd", "ps"))
    junctions = " ".join(f"{name}={per_finger[name]:.6g}" for name in ("ad", "as", "pd", "ps"))
    return f"w={per_finger['w']:.6g} {kept} m={fingers} {junctions}"


def corners(limits_text):
    table = tomllib.loads(limits_text)
    found = {}
    for corner in table.get("corner", []):
        if corner.get("process") not in PROCESSES:
            raise ImpedanceError(f"corner {corner.get('name')!r} has no process tt, ss or ff")
        found[corner["name"]] = (PROCESSES[corner["process"]], float(corner["vdd"]), float(corner["temp"]))
    if not found:
        raise ImpedanceError("no [[corner]] in the limits file")
    return found


def deck(corner, models, sizes, model_file):
    section, vdd, temp = corner
    lines = [
        f"* one C_B, {section} at {vdd:g} V and {temp:g} C",
        f".lib {models}/cornerMOSlv.lib {section}",
        f".temp {temp:g}",
        ".option reltol=1e-4 method=gear",
        "",
        "* the capacitor as the merged core netlist has it, inside a subcircuit that shadows the kit's pMOS",
        ".subckt cb storage supply rfmode=0",
        f".include {model_file}",
        f"XP supply storage supply supply sg13_lv_pmos {sizes} rfmode=rfmode",
        ".ends cb",
        "",
        f"Vsupply vdd 0 {vdd:g}",
    ]
    for mode in MODES:
        lines += [f"Vstore{mode} storage{mode} 0 dc 0 ac 1", f"Xcb{mode} storage{mode} vdd cb rfmode={mode}"]
    points = " ".join(f"{frequency:.6g}" for frequency in FREQUENCIES)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set numdgt=12",
        *[f"ac lin 1 {frequency:.6g} {frequency:.6g}\nwrdata point{index}.txt {' '.join(f'i(vstore{mode})' for mode in MODES)}"
          for index, frequency in enumerate(FREQUENCIES)],
        "quit",
        ".endc",
        f"* frequencies {points}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_point(path, frequency):
    """Impedance of each model from one wrdata file of the source currents (complex columns)."""
    if not Path(path).is_file():
        raise ImpedanceError(f"{path} is missing")
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    numbers = []
    for row in rows:
        try:
            numbers.append([float(field) for field in row])
        except ValueError:
            continue
    if len(numbers) != 1 or len(numbers[0]) != 1 + 2*len(MODES):
        raise ImpedanceError(f"{path}: expected one row of frequency and {len(MODES)} complex currents")
    row = numbers[0]
    if not math.isclose(row[0], frequency, rel_tol=1e-6):
        raise ImpedanceError(f"{path}: frequency {row[0]:g} Hz, expected {frequency:g} Hz")
    result = {}
    for index, mode in enumerate(MODES):
        current = complex(row[1 + 2*index], row[2 + 2*index])
        if current == 0 or not all(map(math.isfinite, (current.real, current.imag))):
            raise ImpedanceError(f"{path}: no finite current in rfmode {mode}")
        # the source current flows into its positive node, so the capacitor draws -i
        result[mode] = -1/current
    return result


def capacitance(impedance, frequency):
    return -1/(2*math.pi*frequency*impedance.imag)


def run_corner(name, corner, sizes, model_file, models, folder):
    folder = Path(folder)/name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models.parent/".spiceinit", folder/".spiceinit")
    (folder/"cb.sp").write_text(deck(corner, models, sizes, model_file))
    for stale in folder.glob("point*.txt"):
        stale.unlink()
    environment = {**os.environ, "PDK": extracted.KIT, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "cb.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder/"cb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ImpedanceError(f"ngspice stopped at {name} (log in {folder/'cb.log'})")
    return {frequency: read_point(folder/f"point{index}.txt", frequency) for index, frequency in enumerate(FREQUENCIES)}


def table(results):
    lines = ["| Corner | f (MHz) | rfmode 0 (ohm) | C (pF) | rfmode 1 (ohm) | C (pF) |", "|---|---|---|---|---|---|"]
    for name, points in results.items():
        for frequency, impedances in points.items():
            cells = []
            for mode in MODES:
                value = impedances[mode]
                cells += [f"{value.real:.3f} - j{-value.imag:.3f}", f"{capacitance(value, frequency)*1e12:.1f}"]
            lines.append(f"| {name} | {frequency/1e6:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.cb_impedance")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the limits file)")
    parser.add_argument("--out", default="build/cb_impedance", help="run folder (default %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        models = extracted.kit_models()
        sizes = capacitor_sizes((ROOT/"spice"/"bank.sp").read_text())
        found = corners((ROOT/"signoff"/"dawnotch.limits.toml").read_text())
        chosen = arguments.corner or list(found)
        for name in chosen:
            if name not in found:
                raise ImpedanceError(f"no corner {name!r} in the limits file")
        out = Path(arguments.out).resolve()
        model_file = extracted.write_models(out/"models")
        results = {}
        for name in chosen:
            progress(f"corner {name}")
            results[name] = run_corner(name, found[name], sizes, model_file, models, out)
    except (ImpedanceError, extracted.ExtractedError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"XP0 {sizes}")
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
