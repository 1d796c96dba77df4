# Block simulations for the model
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dawnotch import bands, cb_impedance, extracted, model, tb

ROOT = Path(__file__).resolve().parents[1]
PATHS = model.PATHS
PORTS = model.NODES

# Gate transient. The clock path reaches four correct phases within 4 ns at every corner, but its
# bias still drifts for longer: after 6 ns the gates at ss_cold moved by 64 mV from one period to the next.
SETTLE_S = 10e-9
# enough for twice the harmonics that the model takes at a 0.4 GHz LO
SAMPLES = 1024
MAX_STEP = 5e-12
# An edge that moves by 1 ps between periods changes its gate by about 25 mV where it is steepest.
PERIODIC_SLACK = 0.05

# small-signal frequencies: C_B at a baseband offset inside the channel, the core's node load at 1 GHz
STORAGE_HZ = 10e6
CORE_HZ = 1.0e9

# The hold resistor shows alone well below the channel, and C_B's series resistance near the
# baseband offsets of the stopband, where its channel (non-quasi-static model) matters.
HOLD_HZ = 100e3
SERIES_HZ = 100e6

# switch sweep: drain at a few millivolts, as the switch sees across it in the passband
SWEEP_DRAIN_V = 1e-3
SWEEP_STEP_V = 2e-3
SWEEP_MARGIN_V = 0.3

# plausible values, to catch a probe that ngspice quietly made into a new node
CB_LIMITS_F = (10e-12, 1e-9)
CB_SERIES_LIMITS_OHM = (-0.05, 100.0)
NODE_LIMITS_F = (0.0, 20e-12)

DEVICE = re.compile(r"^XM0\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_nmos\s+.*)$", re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^value\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


class BlockError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    name: str
    lo_hz: float
    range_name: str
    band: int
    lp_h: float


@dataclass(frozen=True)
class Environment:
    header: tuple
    includes: tuple
    switch: str
    storage: str
    corner: str
    vdd: float


@dataclass(frozen=True)
class Run:
    folder: Path


def progress(message):
    tb.progress(f"blocks: {message}")


# Inputs

def settings(root, los):
    """Range, BAND code and Lp of each LO: the low range below 0.8 GHz, the high range from there."""
    chosen = []
    for lo in los:
        range_name = "lo" if lo < 0.8e9 else "hi"
        try:
            band = bands.code_for(range_name, lo, Path(root)/"design"/"bands.toml")
        except bands.BandError as error:
            raise BlockError(str(error)) from None
        chosen.append(Setting(f"{lo/1e6:.0f}", lo, range_name, band, tb.choose_lp(root, range_name, None)))
    return chosen


def switch_device(root):
    """Model and sizes of a bank switch, from the bank schematic that LVS holds to the layout."""
    path = Path(root)/"spice"/"bank.sp"
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    found = DEVICE.search(path.read_text())
    if not found:
        raise BlockError(f"{path} has no switch XM0 of sg13_lv_nmos")
    return found.group(1).strip()


def storage_node(netlist):
    """Name of bank 1's first storage node inside the core: flat when extracted, nested in the schematic."""
    text = Path(netlist).read_text(errors="replace")
    return "xbank1_b0" if re.search(r"\bxbank1_b0\b", text, re.IGNORECASE) else "xbank1.b0"


def environment(root):
    setup, base = tb.signoff_setup(root, None)
    netlist = setup.includes[0]
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", ""))
    except ValueError:
        raise BlockError("SIGNOFF_VDD is not set to a supply voltage") from None
    env = Environment(header=setup.header, includes=setup.includes, switch=switch_device(root),
                      storage=storage_node(netlist), corner=os.environ.get("SIGNOFF_CORNER", "?"), vdd=vdd)
    return env, Path(base)


def network(setup, folder, lo_hz, root=ROOT, vdd=None):
    """Model network at one LO for a bench with its own header and includes, as the noise bench has.

    The includes start with the netlist, or with project files when the bench runs outside signoff,
    and vdd comes from SIGNOFF_VDD unless given."""
    if vdd is None:
        try:
            vdd = float(os.environ.get("SIGNOFF_VDD", ""))
        except ValueError:
            raise BlockError("SIGNOFF_VDD is not set to a supply voltage") from None
    netlist = Path(setup.includes[0])
    env = Environment(header=tuple(setup.header), includes=(*setup.includes, tb.stimulus_file(root)),
                      switch=switch_device(root), storage=storage_node(netlist),
                      corner=os.environ.get("SIGNOFF_CORNER", "?"), vdd=vdd)
    setting = settings(root, [lo_hz])[0]
    found, _ = measure(root, env, folder, [setting])
    return found[setting.name][0]


# Decks

def gates_deck(env, setting):
    """Whole filter with quiet ports, recording the eight switch gates over its last two LO periods."""
    period = 1/setting.lo_hz
    stop = (math.ceil(SETTLE_S*setting.lo_hz) + 2)*period
    gates = [f"v(xdut.xcore.s{bank}_{k})" for bank in (1, 2) for k in range(PATHS)]
    lines = [f"* model bench: switch gates at a {setting.lo_hz/1e9:.3f} GHz LO", *env.header,
             *(f".include {path}" for path in env.includes), ""]

    # filter as in the whole-circuit benches, so the divider settles into the same phase, ports terminated
    lines += [*tb.dut_lines(setting.range_name, setting.band, setting.lo_hz), "Rsource rfin 0 50", "Rload rfout 0 50", ""]

    # record
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=8",
        f"save {' '.join(gates)}",
        f"tran {period/SAMPLES:.9g} {stop:.12g} {stop - 2*period:.12g} {MAX_STEP:.6g}",
        "linearize",
        f"wrdata gates.txt {' '.join(gates)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def echo_value(name, vector):
    """Control lines that print a complex vector as 'value NAME real imaginary'."""
    return [f"let value_re = real({vector})", f"let value_im = imag({vector})",
            f"echo \"value {name} $&value_re $&value_im\""]


def coupling_lines(settings_list):
    """Four copies of the coupling, each driven at one port with the others at 0 V."""
    lines = [
        ".param select_range=0 select_band0=0 select_band1=0 select_band2=0 select_band3=0",
        "Vrange range 0 {vdd*select_range}",
        *(f"Vband{bit} band{bit} 0 {{vdd*select_band{bit}}}" for bit in range(bands.BITS)),
    ]
    for driven in PORTS:
        nodes = [f"k{driven}{port}" for port in PORTS]
        lines.append(f"Xk{driven} {' '.join(nodes)} range band0 band1 band2 band3 vdd vdd 0 coupling")
        for port in PORTS:
            lines.append(f"Vk{driven}{port} k{driven}{port} 0 dc 0 ac {1 if port == driven else 0}")
    control = []
    for setting in settings_list:
        levels = {"select_range": 1 if setting.range_name == "hi" else 0,
                  **{f"select_band{bit}": setting.band >> bit & 1 for bit in range(bands.BITS)}}
        control += [f"alterparam {name}={level}" for name, level in levels.items()]
        control += ["reset", f"ac lin 1 {setting.lo_hz:.9g} {setting.lo_hz:.9g}"]
        for driven in PORTS:
            for port in PORTS:
                control += echo_value(f"y_{setting.name}_{port}_{driven}", f"i(vk{driven}{port})")
    return lines, control


def channel_capacitor(root, folder):
    """Sizes of one C_B and the non-quasi-static pMOS model without the card's gate resistance.

    The netlists that signoff hands the benches keep C_B quasi-static, so the channel of its pMOS
    capacitors is measured on a copy of one C_B in this deck's own subcircuit, which shadows the kit's
    pMOS with the model that dawnotch.extracted writes from the kit.
    """
    path = Path(root)/"spice"/"bank.sp"
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    try:
        sizes = cb_impedance.capacitor_sizes(path.read_text())
        model_file = extracted.write_models(Path(folder)/"nqs")
    except (cb_impedance.ImpedanceError, extracted.ExtractedError) as error:
        raise BlockError(str(error)) from None
    return model_file, sizes


def small_deck(env, settings_list, channel):
    """Switch conductance against its gate, C_B and hold at a storage node, node loads of the core, coupling,
    and the series resistance of one C_B with its channel."""
    vdd = env.vdd
    lines = [f"* model bench: small-signal blocks at corner {env.corner}", *env.header,
             *(f".include {path}" for path in env.includes), "", "Vsupply vdd 0 {vdd}", ""]

    # switch alone, gate swept with the drain a millivolt above the source
    lines += [f"Xswitch drain gate 0 0 {env.switch}", f"Vdrain drain 0 dc {SWEEP_DRAIN_V:g}", "Vgate gate 0 dc 0", ""]

    # core with every switch off, driven at N1, at N2 and at a storage node
    lines.append("* G0 to G3 high hold every switch gate low")
    for copy, driven in (("a", "n1"), ("b", "n2"), ("c", "store")):
        lines.append(f"Xcore{copy} {copy}n1 {copy}n2 vdd vdd vdd vdd vdd 0 core")
        for node in ("n1", "n2"):
            lines.append(f"V{copy}{node} {copy}{node} 0 dc 0 ac {1 if node == driven else 0}")
    lines += [f"Vstore xcorec.{env.storage} 0 dc 0 ac 1", ""]

    # one C_B with its channel, non-quasi-static
    model_file, sizes = channel
    lines += [".subckt cbchannel storage supply", f".include {model_file}",
              f"XP supply storage supply supply sg13_lv_pmos {sizes} rfmode=1", ".ends cbchannel",
              "Vchannel nchannel 0 dc 0 ac 1", "Xchannel nchannel vdd cbchannel", ""]

    coupling, control_coupling = coupling_lines(settings_list)
    lines += coupling + [""]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    lines += [f"dc vgate {-SWEEP_MARGIN_V:g} {vdd + SWEEP_MARGIN_V:.6g} {SWEEP_STEP_V:g}",
              "let conductance = -i(vdrain)/" + f"{SWEEP_DRAIN_V:g}", "wrdata switch.txt conductance"]
    lines.append(f"ac lin 1 {CORE_HZ:.9g} {CORE_HZ:.9g}")
    for copy in ("a", "b"):
        for node in ("n1", "n2"):
            lines += echo_value(f"core_{copy}_{node}", f"i(v{copy}{node})")
    for name, frequency in (("store_hold", HOLD_HZ), ("store", STORAGE_HZ), ("store_series", SERIES_HZ)):
        lines += [f"ac lin 1 {frequency:.9g} {frequency:.9g}", *echo_value(name, "i(vstore)")]
    lines += echo_value("channel", "i(vchannel)")
    lines += control_coupling + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Output of the runs

def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("run.log", "gates.txt", "switch.txt"):
        (folder/stale).unlink(missing_ok=True)
    (folder/"deck.sp").write_text(text)
    try:
        tb.write_spiceinit(folder)
        code, cpu = tb.simulate(Run(folder))
    except tb.BenchError as error:
        raise BlockError(str(error)) from None
    log = folder/"run.log"
    output = log.read_text(errors="replace") if log.is_file() else ""
    found = tb.LOG_ERROR.search(output)
    if found:
        line = output[output.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0]
        raise BlockError(f"ngspice reported '{line.strip()}' in {log}")
    if code != 0:
        raise BlockError(f"ngspice exited with code {code} in {folder}")
    return output, cpu


def read_columns(path, count):
    """Scale and count columns of a wrdata file with vector names, each written as one real column."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path}: unreadable table ({error})") from None
    if data.shape[1] != count + 1 or data.shape[0] < 4:
        raise BlockError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, expected {count + 1} columns")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not finite")
    return data[:, 0], data[:, 1:]


def parse_values(text, where):
    """Complex values printed as 'value NAME real imaginary'."""
    values = {}
    for name, real, imaginary in VALUE.findall(text):
        if name in values:
            raise BlockError(f"{where}: {name} appears twice")
        try:
            value = complex(float(real), float(imaginary))
        except ValueError:
            raise BlockError(f"{where}: unreadable value {real} {imaginary} of {name}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise BlockError(f"{where}: {name} is not finite")
        values[name] = value
    return values


def need(values, name, where):
    if name not in values:
        raise BlockError(f"{where}: no value {name}")
    return values[name]


def period_samples(time, gates, lo_hz):
    """Gate voltages at SAMPLES uniform instants of the last LO period, t = 0 on the clock's own zero."""
    period = 1/lo_hz
    stop = round(time[-1]*lo_hz)/lo_hz
    if time[0] > stop - 2*period + 1e-13 or time[-1] < stop - period/SAMPLES:
        raise BlockError(f"the gate record runs from {time[0]:.4g} to {time[-1]:.4g} s, not over two periods")
    instants = stop - period + np.arange(SAMPLES)*period/SAMPLES
    last = np.column_stack([np.interp(instants, time, gates[:, k]) for k in range(gates.shape[1])])
    before = np.column_stack([np.interp(instants - period, time, gates[:, k]) for k in range(gates.shape[1])])
    return last, float(np.abs(last - before).max())


def conductance(gate_voltages, sweep_v, sweep_s):
    """Switch conductance at each gate voltage, from its DC sweep."""
    if gate_voltages.min() < sweep_v[0] or gate_voltages.max() > sweep_v[-1]:
        raise BlockError(f"a gate swings from {gate_voltages.min():.3f} to {gate_voltages.max():.3f} V, "
                         f"outside the swept {sweep_v[0]:.3f} to {sweep_v[-1]:.3f} V")
    return np.clip(np.interp(gate_voltages, sweep_v, sweep_s), 0.0, None)


def threshold_gap(gates, vt, lo_hz):
    """Least time from one gate falling through vt to the next gate of its bank rising through it."""
    period = 1/lo_hz
    step = period/SAMPLES
    gaps = []
    for bank in range(2):
        rises, falls = {}, {}
        for k in range(PATHS):
            wave = gates[:, bank*PATHS + k] - vt
            after = np.roll(wave, -1)
            up = np.flatnonzero((wave < 0) & (after >= 0))
            down = np.flatnonzero((wave >= 0) & (after < 0))
            if up.size != 1 or down.size != 1:
                raise BlockError(f"gate {k} of bank {bank + 1} crosses the switch threshold {up.size} times up and "
                                 f"{down.size} times down in a period")
            rises[k] = (up[0] + wave[up[0]]/(wave[up[0]] - after[up[0]]))*step
            falls[k] = (down[0] + wave[down[0]]/(wave[down[0]] - after[down[0]]))*step
        for k in range(PATHS):
            gaps.append((rises[(k + 1) % PATHS] - falls[k]) % period)
    gaps = [gap if gap < period/2 else gap - period for gap in gaps]
    return min(gaps)


def threshold(sweep_v, sweep_s, switch):
    """Gate voltage at which the switch carries 100 nA x W/L per 50 mV, the phases bench's threshold."""
    sizes = dict(re.findall(r"\b(w|l)=([\d.]+)u\b", switch))
    if "w" not in sizes or "l" not in sizes:
        raise BlockError(f"the switch line '{switch}' gives no w and l in um")
    level = 100e-9*float(sizes["w"])/float(sizes["l"])/50e-3
    above = np.flatnonzero(sweep_s >= level)
    if above.size == 0 or above[0] == 0:
        raise BlockError("the switch sweep does not cross its threshold")
    i = above[0]
    return float(np.interp(level, sweep_s[i - 1:i + 1], sweep_v[i - 1:i + 1]))


# Parameters

def storage(current_hold, current_store, current_series, where):
    """C_B, its series resistance and the hold resistance from the probe currents at three frequencies.

    Each probe current is minus the node's admittance. The hold conductance is the real part at
    HOLD_HZ less what the capacitor branch adds there, so two passes settle it.
    """
    w_hold, w_store, w_series = (2*math.pi*f for f in (HOLD_HZ, STORAGE_HZ, SERIES_HZ))
    y_hold, y_store, y_series = -current_hold, -current_store, -current_series
    if y_hold.real <= 0:
        raise BlockError(f"{where}: the storage node shows no conductance to ground")
    conductance = y_hold.real
    for _ in range(2):
        z_store = 1/(y_store - conductance)
        z_series = 1/(y_series - conductance)
        cb = -1/(w_store*z_store.imag) if z_store.imag < 0 else math.nan
        cb_ohm = z_series.real
        branch = 1j*w_hold*cb/(1 + 1j*w_hold*cb*cb_ohm)
        conductance = y_hold.real - branch.real
    if not CB_LIMITS_F[0] <= cb <= CB_LIMITS_F[1]:
        raise BlockError(f"{where}: C_B of {cb*1e12:.4g} pF is implausible, so the storage probe may have missed")
    if not CB_SERIES_LIMITS_OHM[0] <= cb_ohm <= CB_SERIES_LIMITS_OHM[1]:
        raise BlockError(f"{where}: C_B shows an implausible {cb_ohm:.4g} ohm in series")
    if conductance <= 0:
        raise BlockError(f"{where}: the storage node shows no conductance to ground")
    return cb, max(cb_ohm, 0.0), 1/conductance


def channel_resistance(current, where):
    """Series resistance of one C_B with its channel, from its probe current at SERIES_HZ."""
    if current == 0:
        raise BlockError(f"{where}: the copy of C_B draws no current")
    resistance = (-1/current).real
    if not CB_SERIES_LIMITS_OHM[0] <= resistance <= CB_SERIES_LIMITS_OHM[1]:
        raise BlockError(f"{where}: C_B shows an implausible {resistance:.4g} ohm in series")
    return max(resistance, 0.0)


def admittance(values, setting, where):
    y = np.empty((4, 4), dtype=complex)
    for i, port in enumerate(PORTS):
        for j, driven in enumerate(PORTS):
            y[i, j] = -need(values, f"y_{setting.name}_{port}_{driven}", where)
    return y


def parameters(setting, samples, sweep_v, sweep_s, values, where, corner):
    """Model parameters of one setting, as the TOML tables that model.load reads."""
    w_lo = 2*math.pi*setting.lo_hz
    w_core = 2*math.pi*CORE_HZ

    # coupling at the LO, the core's node loads added at N1 and N2
    y = admittance(values, setting, where)
    c = y.imag/w_lo
    g = y.real
    for i, copy in ((1, "a"), (2, "b")):
        for j, node in ((1, "n1"), (2, "n2")):
            load = (-need(values, f"core_{copy}_{node}", where)).imag/w_core
            if i == j and not NODE_LIMITS_F[0] <= load <= NODE_LIMITS_F[1]:
                raise BlockError(f"{where}: the core loads {PORTS[i]} with an implausible {load*1e12:.4g} pF")
            c[j, i] += load

    cb, _, hold = storage(need(values, "store_hold", where), need(values, "store", where),
                          need(values, "store_series", where), where)
    cb_ohm = channel_resistance(need(values, "channel", where), where)

    shapes = [conductance(samples[:, k], sweep_v, sweep_s) for k in range(2*PATHS)]
    return {
        "about": {"corner": corner, "made_by": "python3 -m dawnotch.model_bench (block simulations), generated"},
        "clock": {"lo_hz": setting.lo_hz},
        "bank": {"cb_f": cb, "cb_ohm": cb_ohm, "hold_ohm": hold},
        "lp": {"lp_h": setting.lp_h, "q": float(tb.LP_Q)},
        "coupling": {"c_f": c.tolist(), "g_s": g.tolist()},
        "switch": {"bank1": [shape.tolist() for shape in shapes[:PATHS]],
                   "bank2": [shape.tolist() for shape in shapes[PATHS:]]},
    }


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return f"{value:.9g}"


def write_parameters(path, tables):
    lines = ["# Model parameters from the model bench's block simulations (generated)"]
    for section, table in tables.items():
        lines += ["", f"[{section}]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# Block simulations of one corner

def measure(root, env, base, settings_list, clocks=None, parallel=tb.PARALLEL):
    """Run the block simulations and return, for each setting, its model Network and a few readings.

    clocks may map a setting's name to another setting whose gate run it shares: the gate shape is
    kept per period, which holds across a sub-band's few percent of LO span."""
    base = Path(base)
    clocks = clocks or {}
    gate_runs = {}
    for setting in settings_list:
        clock = clocks.get(setting.name, setting)
        gate_runs[setting.name] = clock
    jobs = {f"gates_{clock.name}": gates_deck(env, clock) for clock in gate_runs.values()}
    jobs["small"] = small_deck(env, settings_list, channel_capacitor(root, base))

    def one(name):
        progress(f"{name} started")
        text, cpu = simulate(base/name, jobs[name])
        progress(f"{name} done in {cpu:.1f} CPU s")
        return text, cpu

    with ThreadPoolExecutor(max_workers=min(parallel, len(jobs))) as pool:
        outcomes = dict(zip(jobs, pool.map(one, jobs)))

    where = str(base/"small"/"run.log")
    values = parse_values(outcomes["small"][0], where)
    sweep_v, sweep = read_columns(base/"small"/"switch.txt", 1)
    sweep_s = sweep[:, 0]
    vt = threshold(sweep_v, sweep_s, env.switch)
    vdd = env.vdd
    result = {}
    for setting in settings_list:
        clock = gate_runs[setting.name]
        folder = base/f"gates_{clock.name}"
        time, gates = read_columns(folder/"gates.txt", 2*PATHS)
        samples, drift = period_samples(time, gates, clock.lo_hz)
        if drift > PERIODIC_SLACK*vdd:
            raise BlockError(f"{folder}: the gates still move by {drift*1e3:.1f} mV from one period to the next")
        tables = parameters(setting, samples, sweep_v, sweep_s, values, where, env.corner)
        path = base/f"parameters_{setting.name}.toml"
        write_parameters(path, tables)
        try:
            net = model.load(path)
        except model.ModelError as error:
            raise BlockError(str(error)) from None
        g_on = max(max(shape) for shape in tables["switch"]["bank1"] + tables["switch"]["bank2"])
        result[setting.name] = (net, {
            "switch_ohm": 1/g_on,
            "gap_vt_ps": threshold_gap(samples, vt, clock.lo_hz)*1e12,
            "cb_pf": tables["bank"]["cb_f"]*1e12,
            "cb_ohm": tables["bank"]["cb_ohm"],
            "drift_mv": drift*1e3,
        })
        progress(f"{setting.name}: switch {1/g_on:.2f} ohm at its peak, gap at the threshold "
                 f"{result[setting.name][1]['gap_vt_ps']:.1f} ps, C_B {tables['bank']['cb_f']*1e12:.1f} pF, "
                 f"{tables['bank']['cb_ohm']:.3f} ohm in series, hold {tables['bank']['hold_ohm']/1e3:.1f} kohm, gates periodic within {drift*1e3:.1f} mV")
    cpu = sum(outcome[1] for outcome in outcomes.values())
    return result, cpu
