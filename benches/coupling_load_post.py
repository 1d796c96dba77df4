# Coupling load figures
import math
import os
import sys
from pathlib import Path

RANGES = {"lo": 0.6e9, "hi": 1.0e9}
CODES = 16
NODES = ("n1", "n2")


class LoadError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LoadError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LoadError(f"{where}: {text!r} is not finite")
    return value


def read(path):
    """Admittance rows and least off-node voltage of every setting, keyed by (range, code).

    An off section node should sit at the supply, so its voltage is the supply less its drop."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"{path}: missing, so the deck did not run")
    loads, lowest = {}, {}
    done = False
    for index, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        where = f"{path}:{index}"
        if not fields or fields[0] == "coupling_load":
            done = done or fields[1:] == ["done"]
            continue
        if fields[0] not in ("load", "bias") or len(fields) < 4:
            raise LoadError(f"{where}: unreadable line {line!r}")
        range_name, code = fields[1], fields[2]
        if range_name not in RANGES or not code.isdigit() or not 0 <= int(code) < CODES:
            raise LoadError(f"{where}: no setting {range_name} {code}")
        key = (range_name, int(code))
        values = [number(text, where) for text in fields[3:]]
        if fields[0] == "bias":
            if len(values) < 2 or values[0] <= 0:
                raise LoadError(f"{where}: a bias line needs the supply and at least one section node")
            lowest[key] = values[0] - max(values[1:])
            continue

        # frequency, then G and B at N1 and at N2
        if len(values) != 5:
            raise LoadError(f"{where}: a load line needs the frequency and four figures, not {len(values)}")
        frequency = values[0]
        if not math.isclose(frequency, RANGES[range_name], rel_tol=1e-3):
            raise LoadError(f"{where}: {range_name} is read at {frequency:g} Hz, not {RANGES[range_name]:g} Hz")
        omega = 2*math.pi*frequency
        loads[key] = {"n1": (values[1], values[2]/omega), "n2": (values[3], values[4]/omega)}
    if not done:
        raise LoadError(f"{path}: the deck stopped before its last setting")
    for key in ((r, code) for r in RANGES for code in range(CODES)):
        for table, what in ((loads, "load"), (lowest, "bias")):
            if key not in table:
                raise LoadError(f"{path}: no {what} line for range {key[0]} code {key[1]}")
    return loads, lowest


def figures(loads, lowest):
    """Worst capacitance (pF) and conductance (mS) at each node, per range and over both, and the least off-node voltage (V)."""
    result = {}
    for node in NODES:
        for r in RANGES:
            settings = [loads[(r, code)][node] for code in range(CODES)]
            result[f"c_{node}_{r}_pf"] = max(c for _, c in settings)*1e12
            result[f"g_{node}_{r}_ms"] = max(g for g, _ in settings)*1e3
        result[f"c_{node}_pf"] = max(result[f"c_{node}_{r}_pf"] for r in RANGES)
        result[f"g_{node}_ms"] = max(result[f"g_{node}_{r}_ms"] for r in RANGES)
    result["off_node_min_v"] = min(lowest.values())
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        loads, lowest = read(folder/"loads.txt")
    except LoadError as error:
        print(f"coupling_load: {error}", file=sys.stderr)
        return 1
    print(f"coupling_load: {len(loads)} settings read", file=sys.stderr)
    for name, value in figures(loads, lowest).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
