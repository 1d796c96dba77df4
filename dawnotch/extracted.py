# Finger merge of the extracted core

import argparse
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")


class ExtractedError(ValueError):
    pass


def value(text, where):
    found = NUMBER.fullmatch(text)
    if not found or found[2][:1].lower() not in SCALE:
        raise ExtractedError(f"{where}: {text!r} is not a number")
    return float(found[1])*SCALE[found[2][:1].lower()]


def merge_fingers(text):
    """Merge parallel MOS fingers of a flat netlist into one device each.

    Magic writes every finger as a device of its own. Fingers with the same model, length, width,
    gate and bulk, between the same two nets, become one device with ng fingers, their widths and
    junction areas and perimeters summed. Returns the netlist and the device counts before and after."""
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
        total = value(width, f"device {index}")*group["count"]
        extra = "".join(f" {name}={text}" for name, text in group["extra"].items())
        devices.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={total:.6g} l={length} ng={group['count']} "
                       f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}{extra}")
    header = next((i for i, line in enumerate(kept) if line.lower().startswith(".subckt")), None)
    if header is None:
        raise ExtractedError("no .subckt line")
    merged = kept[:header + 1] + devices + kept[header + 1:]
    fingers = sum(group["count"] for group in groups.values())
    return "\n".join(merged) + "\n", fingers, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.extracted")
    parser.add_argument("netlist", help="flat netlist that signoff extract wrote")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    source = Path(arguments.netlist)
    if not source.is_file():
        print(f"extracted: {source} is missing (run signoff extract first)", file=sys.stderr)
        return 2
    try:
        text, fingers, devices = merge_fingers(source.read_text())
    except ExtractedError as error:
        print(f"extracted: {source}: {error}", file=sys.stderr)
        return 2
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"extracted: {fingers} MOS fingers merged into {devices} devices, written to {arguments.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
