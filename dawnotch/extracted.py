# Finger merge of the extracted core

import argparse
import os
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
KIT = "ihp-sg13g2"
MODEL_FOLDER = "libs.tech/ngspice/models"
PMOS_CARD = "sg13g2_lv_pmos_psp_rf"
PMOS_SUBCKT = "sg13_lv_pmos"
POLY_OHM_SQUARE = 7.0


class ExtractedError(ValueError):
    pass


def value(text, where):
    found = NUMBER.fullmatch(text)
    if not found or found[2][:1].lower() not in SCALE:
        raise ExtractedError(f"{where}: {text!r} is not a number")
    return float(found[1])*SCALE[found[2][:1].lower()]


def is_capacitor(model, drain, gate, source, bulk):
    return model == PMOS_SUBCKT and drain == source == bulk and gate != drain


def merge_fingers(text, model_file=None):
    """Merge parallel MOS fingers of a flat netlist into one instance each.

    Magic writes every finger as a device of its own. Fingers with the same model, length, width,
    gate and bulk, between the same two nets, become one instance of one finger's width with m set
    to their count and each junction area and perimeter the fingers' mean, which the kit's
    subcircuit passes on as mult. Writing them as one wide device with ng fingers would not do,
    because the kit's lv cards divide the outer fringe capacitance by ng, so such a device carries
    the fringe of one finger. A pMOS with source, drain and bulk on one net is a capacitor. With
    model_file, each capacitor gets rfmode=1 and the netlist includes the file inside the
    subcircuit, where its pMOS definition shadows the kit's in ngspice. Returns the netlist and
    the device counts before and after."""
    kept, groups, order = [], {}, []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][:1] in "Xx" or len(fields) < 6 or fields[5] not in MOS_MODELS:
            kept.append(line)
            continue

        # read one finger
        drain, gate, source, bulk, model = fields[1:6]
        where = f"line {number}"
        try:
            parameters = dict(field.split("=", 1) for field in fields[6:])
        except ValueError:
            raise ExtractedError(f"{where}: a parameter is not NAME=VALUE in {line.strip()!r}") from None
        for name in ("w", "l", *SUMMED):
            if name not in parameters:
                raise ExtractedError(f"{where}: {model} without {name}")
        for name in ("w", "l"):
            if value(parameters[name], where) <= 0:
                raise ExtractedError(f"{where}: {name}={parameters[name]} is not a size")
        ends = tuple(sorted((drain, source)))
        key = (model, ends, gate, bulk, parameters["l"], parameters["w"])
        swapped = drain != ends[0]
        if key not in groups:
            groups[key] = {"count": 0, **{name: 0.0 for name in SUMMED}, "extra": {
                name: text for name, text in parameters.items() if name not in ("w", "l", "ng", "m", *SUMMED)}}
            order.append(key)
        group = groups[key]
        for name in ("ng", "m"):
            if name in parameters and value(parameters[name], where) != 1:
                raise ExtractedError(f"{where}: {name}={parameters[name]} on a finger, which the merge cannot split")
        group["count"] += 1
        pairs = (("ad", "as"), ("pd", "ps"))
        for drain_name, source_name in pairs:
            drain_value, source_value = value(parameters[drain_name], where), value(parameters[source_name], where)
            if swapped:
                drain_value, source_value = source_value, drain_value
            group[drain_name] += drain_value
            group[source_name] += source_value

    # write one device a group, ahead of the first line after the subcircuit header
    devices = []
    for index, key in enumerate(order):
        model, (drain, source), gate, bulk, length, width = key
        group = groups[key]
        count = group["count"]
        extra = "".join(f" {name}={text}" for name, text in group["extra"].items() if name != "rfmode")
        if model_file is not None and is_capacitor(model, drain, gate, source, bulk):
            extra += " rfmode=1"
        junctions = " ".join(f"{name}={group[name] / count:.6g}" for name in ("ad", "as", "pd", "ps"))
        devices.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={width} l={length} m={count} "
                       f"{junctions}{extra}")
    header = next((i for i, line in enumerate(kept) if line.lower().startswith(".subckt")), None)
    if header is None:
        raise ExtractedError("no .subckt line")
    shadow = [] if model_file is None else [
        "* the capacitors' pMOS model without the model card's gate resistance (generated, see below)",
        f".include {Path(model_file).resolve()}"]
    merged = kept[:header + 1] + shadow + devices + kept[header + 1:]
    fingers = sum(group["count"] for group in groups.values())
    return "\n".join(merged) + "\n", fingers, len(devices)


def kit_models(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractedError("PDK_ROOT is not set")
    folder = Path(root)/KIT/MODEL_FOLDER
    for name in ("sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"):
        if not (folder/name).is_file():
            raise ExtractedError(f"{folder/name} is missing")
    return folder


def zero_gate_resistance(parameters):
    """The kit's lv MOS model cards with rshg and rgo of the pMOS RF card set to 0."""
    lines = parameters.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.model\s+{PMOS_CARD}\s", line)), None)
    if start is None:
        raise ExtractedError(f"no model card {PMOS_CARD} in the kit's lv MOS parameters")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].strip() and not lines[i].startswith("+")), len(lines))
    found = 0
    for i in range(start, end):
        line, count = re.subn(r"(\b(?:rshg|rgo)\s*=\s*)'rfmode\s*\*\s*[0-9.]+'", r"\g<1>0.0", lines[i])
        found += count
        lines[i] = line
    if found != 2:
        raise ExtractedError(f"{PMOS_CARD}: expected rshg and rgo once each, changed {found}")
    return "\n".join(lines) + "\n"


def shadow_pmos(module, parameter_file):
    """The kit's sg13_lv_pmos subcircuit that reads parameter_file and, with rfmode=1, puts the drawn
    poly gate resistance in series with the gate."""
    found = re.search(rf"^\.subckt\s+{PMOS_SUBCKT}\s.*?^\.ends\b.*?$", module, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if found is None:
        raise ExtractedError(f"no subcircuit {PMOS_SUBCKT} in the kit's lv MOS models")
    text, count = re.subn(r"^\.include\s+sg13g2_moslv_parm\.lib\s*$", f".include {parameter_file}", found[0],
                          flags=re.MULTILINE)
    if count != 1:
        raise ExtractedError(f"{PMOS_SUBCKT}: expected one include of the parameter file, found {count}")

    # gate node of the RF branch only
    head, separator, rf_branch = text.partition("\n.else\n")
    if not separator:
        raise ExtractedError(f"{PMOS_SUBCKT}: no rfmode branch")
    rf_branch, count = re.subn(r"^(\s*Nsg13_lv_pmos\s+d\s+)g(\s+s\s+b\s+sg13g2_lv_pmos_psp_rf)", r"\1gate\2",
                               rf_branch, flags=re.MULTILINE)
    if count != 3:
        raise ExtractedError(f"{PMOS_SUBCKT}: expected three RF devices, found {count}")
    gate = ("    * drawn poly gate: fingers contacted at both ends, a twelfth of each finger's squares. Divide by m\n"
            "    * here, because the kit passes m to the MOS model alone.\n"
            f"    Rgate g gate '{POLY_OHM_SQUARE:g}*w/(12*ng*ng*l*m)'\n")
    return head + separator + gate + rf_branch + "\n"


def write_models(folder, pdk_root=None):
    """Write the shadowing pMOS model into folder from the kit's files. Returns its path."""
    kit = kit_models(pdk_root)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    origin = f"* Generated by python3 -m dawnotch.extracted from {kit}; do not edit\n"
    parameters = folder/"sg13g2_moslv_parm_nogate.lib"
    parameters.write_text(origin + zero_gate_resistance((kit/"sg13g2_moslv_parm.lib").read_text()))
    model = folder/"sg13_lv_pmos_nogate.lib"
    model.write_text(origin + shadow_pmos((kit/"sg13g2_moslv_mod.lib").read_text(), parameters))
    return model


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.extracted")
    parser.add_argument("netlist", help="flat netlist that signoff extract wrote")
    parser.add_argument("output")
    parser.add_argument("--nqs", metavar="FOLDER", help="write the capacitors' pMOS model without the card's gate "
                        "resistance into FOLDER, and give the capacitors rfmode=1 with that model")
    arguments = parser.parse_args(argv)
    source = Path(arguments.netlist)
    if not source.is_file():
        print(f"extracted: {source} is missing (run signoff extract first)", file=sys.stderr)
        return 2
    try:
        model = None
        if arguments.nqs:
            model = write_models(arguments.nqs)
            print(f"extracted: pMOS capacitor model without the card's gate resistance written to {model}", file=sys.stderr)
        text, fingers, devices = merge_fingers(source.read_text(), model)
    except ExtractedError as error:
        print(f"extracted: {source}: {error}", file=sys.stderr)
        return 2
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"extracted: {fingers} MOS fingers merged into {devices} devices, written to {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
