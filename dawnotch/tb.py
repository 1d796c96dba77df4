# Transistor testbench runner

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dawnotch import tonefit

STOP = 150e-9
MARGIN_PERIODS = 2
CLOCK_AMPLITUDE = 0.6
LP_Q = 20
PARALLEL = 4
RANGE_NODES = {"hi": "vdd", "lo": "0"}
BAND_BITS = 4
KIT = "ihp-sg13g2"
EXTRACTED = Path("build/layout/core_merged.spice")

# package of the IP: bond wires of the supply and the ground, each set in parallel
BOND_HENRY = 1e-9
BOND_OHM = 0.1
SUPPLY_PINS = 4
GROUND_PINS = 4

# The benches feed the IP through the stated package. The drawn snubber resistors of the decoupling
# damp the ring of the bond loop with the decoupling near 500 MHz, which otherwise has a Q of about 15
# (runs/supply.md). DAWNOTCH_SUPPLY=package or pad chooses the feed of a run.
PACKAGE = True
SUPPLY_VARIABLE = "DAWNOTCH_SUPPLY"
PAD_OHM = 0.1
OUTPUT = "rfout.txt"

# An 8 ps step limit with a truncation error factor of 14 and a relative tolerance of 1e-3, stopping
# at 150 ns, fits the gains at the LO and at LO + 60 MHz within 0.010 and 0.072 dB of a run at
# 2 ps with a truncation factor of 7 and a tolerance of 1e-4, in 0.72 times the Newton iterations
# of a 5 ps limit. Stopping at 130 ns instead leaves the LO's gain 0.1 dB short of settled
# (runs/cpu-time.md).
STEP = 8e-12
TRTOL = 14.0
RELTOL = 1e-3

# Bench tones
LO_BENCH = 1.0e9
WANTED_DBM = -30.0
OFFSET = 60e6
BLOCKER_DBM = -5.0
IM3_OFFSETS = (40e6, 80e6)

# Two-tone inputs of -4 dBm each, ramped up over 125 ns with the integral of a 4-term
# Blackman-Harris window. Tones that start abruptly ring in the passband with a time constant of
# about 27 ns, and in the window that ends at 200 ns this ringing at the LO stood 30 dB above the
# IM3 product. The window's low sidelobes keep the ramp's spectrum 40 and 80 MHz from the LO small
# enough that the product has settled within 1 dB by the fit window. At tt and ff_hot the product
# at -10 dBm lies within 8 dB of the level that -16 dBm gives (about -123 dBm at the load), so the
# bench takes -4 dBm, where the product stands more than 25 dB clear of it (runs/iip3.md).
IIP3_INPUT_DBM = -4.0
IIP3_RAMP = 125e-9
IIP3_STOP = 200e-9
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)

LOG_ERROR = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|could not find|unknown subckt|no such vector|undefined parameter",
    re.IGNORECASE | re.MULTILINE,
)
SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^[ \t]*\.include[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)


PROGRESS_LOCK = threading.Lock()


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tone:
    frequency: float
    power_dbm: float

    @property
    def amplitude(self):
        return tonefit.source_amplitude(self.power_dbm)


@dataclass(frozen=True)
class Setup:
    lo: float
    range_name: str
    lp: float
    header: tuple
    includes: tuple
    band: int = 0
    step: float = STEP
    stop: float = STOP
    trtol: float = TRTOL
    reltol: float = RELTOL
    ramp: float = 0.0
    periods: int = tonefit.PERIODS


@dataclass(frozen=True)
class Run:
    measurement: str
    sign: int
    base: Path

    @property
    def name(self):
        return f"{self.measurement}_{'plus' if self.sign > 0 else 'minus'}"

    @property
    def folder(self):
        return self.base / self.name


def progress(message):
    with PROGRESS_LOCK:
        sys.stderr.write(f"tb: {message}\n")
        sys.stderr.flush()


# Inputs

def parse_tones(text):
    tones = []
    for item in filter(None, (part.strip() for part in text.split(","))):
        try:
            frequency, power = (float(field) for field in item.split(":"))
        except ValueError:
            raise BenchError(f"tone {item!r} is not frequency:dBm") from None
        if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(power)):
            raise BenchError(f"tone {item!r} needs a positive frequency and a finite power")
        tones.append(Tone(frequency, power))
    if not tones:
        raise BenchError("no tone given")
    return tones


def check_lp(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{where} must be a number in henries, got {value!r}")
    if not (1e-11 <= value <= 1e-6):
        raise BenchError(f"{where} ({value!r}) is not an inductance in henries (10 pH to 1 uH)")
    return float(value)


def read_lp(path, range_name):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing, so Lp is unknown (give it with --lp)")
    try:
        network = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path} is not valid TOML: {error}") from None

    # take the range's own Lp, else the one that both ranges share
    ranges = network.get("range")
    own = ranges.get(range_name) if isinstance(ranges, dict) else None
    for section, where in ((own, f"range.{range_name}"), (network.get("shared"), "shared")):
        if isinstance(section, dict) and "lp_h" in section:
            return check_lp(section["lp_h"], f"{path} {where}.lp_h")
    raise BenchError(f"{path} has no lp_h in [range.{range_name}] or [shared]")


def choose_lp(root, range_name, override):
    if override is not None:
        progress(f"Lp {override:.4g} H from the command line")
        return check_lp(override, "--lp")
    return read_lp(Path(root) / "design" / "network.toml", range_name)


def choose_band(root, range_name, lo):
    """BAND code whose sub-band holds the LO, from design/bands.toml."""
    from dawnotch import bands

    try:
        code = bands.code_for(range_name, lo, Path(root) / "design" / "bands.toml")
    except bands.BandError as error:
        raise BenchError(str(error)) from None
    progress(f"range {range_name}, LO {lo / 1e9:.3f} GHz: BAND code {code}")
    return code


def series_resistance(lp, lo):
    return 2 * math.pi * lo * lp / LP_Q


def subckt_names(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def netlist_names(path, seen=None):
    """Subcircuits that a netlist defines, also through the files that it includes."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return set()
    seen.add(path)

    # leave a missing nested file to ngspice, which reports it
    if not path.is_file():
        return set()
    text = path.read_text(errors="replace")
    names = subckt_names(text)
    for included in INCLUDE.findall(text):
        names |= netlist_names(path.parent / included.strip("'\""), seen)
    return names


def project_includes(spice_folder, given=frozenset()):
    """spice/*.sp files that define a subcircuit not already given by the netlist."""
    chosen, defined = [], {}
    for path in sorted(Path(spice_folder).glob("*.sp")):
        names = subckt_names(path.read_text())
        if not names or names <= given:
            continue
        if names & given:
            raise BenchError(f"{path} defines {', '.join(sorted(names & given))}, which the netlist also defines, "
                             f"together with {', '.join(sorted(names - given))}")
        for name in names:
            if name in defined:
                raise BenchError(f"subcircuit {name} is defined in both {defined[name]} and {path}")
            defined[name] = path
        chosen.append(path.resolve())
    if "dawnotch" not in defined and "dawnotch" not in given:
        raise BenchError(f"no subcircuit dawnotch in {spice_folder} or the netlist")
    return chosen


def typical_header(vdd=1.2, temp=27):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    models = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"
    return (
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".temp {temp:g}",
        ".option reltol=1e-4 method=gear",
        f".param vdd={vdd:g}",
    )


# Deck

def ramp_expression(length):
    """Envelope rising from 0 to 1 over length seconds, the integral of a Blackman-Harris window."""
    x = f"time/{length:.6g}"
    terms = [f"{BLACKMAN_HARRIS[0]}*{x}"]
    for order, weight in enumerate(BLACKMAN_HARRIS[1:], 1):
        sign = "-" if order % 2 else "+"
        terms.append(f"{sign} {weight / (2 * math.pi * order):.10g}*sin({2 * math.pi * order:.12g}*{x})")
    return f"(time < {length:.6g} ? ({' '.join(terms)})/{BLACKMAN_HARRIS[0]} : 1)"


def band_nodes(code):
    """Supply or ground for BAND0 to BAND3, least significant bit first."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2**BAND_BITS:
        raise BenchError(f"BAND code {code!r} is not a whole number from 0 to {2**BAND_BITS - 1}")
    return ["vdd" if code >> bit & 1 else "0" for bit in range(BAND_BITS)]


def dut_pins(setup):
    """RANGE and BAND nodes of the filter for one setup."""
    return " ".join([RANGE_NODES[setup.range_name], *band_nodes(setup.band)])


def package_feed():
    """True where the run feeds the IP through the package, from DAWNOTCH_SUPPLY or else PACKAGE."""
    choice = os.environ.get(SUPPLY_VARIABLE, "").strip().lower()
    if not choice:
        return PACKAGE
    if choice not in ("package", "pad"):
        raise BenchError(f"{SUPPLY_VARIABLE} is {choice!r}, not package or pad")
    return choice == "package"


def supply_lines(package=None):
    """Supply source, through a pad's resistance or through the package's bond wires to VDD and VSS."""
    if package is None:
        package = package_feed()
    if not package:
        return ["* supply through the resistance of a pad, VSS on the bench's ground",
                "Vsupply supply 0 {vdd}", f"Rsupply supply vdd {PAD_OHM:g}", "Vground vss 0 0", ".ic v(vdd)={vdd}"]
    return [
        f"* package: {SUPPLY_PINS} supply and {GROUND_PINS} ground bond wires of {BOND_HENRY * 1e9:g} nH and "
        f"{BOND_OHM:g} ohm each",
        "Vsupply supply 0 {vdd}",
        f"Lsupply supply supply_wire {BOND_HENRY / SUPPLY_PINS:.6g}",
        f"Rsupply supply_wire vdd {BOND_OHM / SUPPLY_PINS:.6g}",
        f"Lground ground_wire 0 {BOND_HENRY / GROUND_PINS:.6g}",
        f"Rground vss ground_wire {BOND_OHM / GROUND_PINS:.6g}",
        ".ic v(vdd)={vdd} v(vss)=0",
    ]


def divider_state():
    """Starting state of the divider's latches, one of its four legal states."""
    return ".ic " + " ".join(f"v(xdut.xdivider.{latch}.{side})={level}" for latch in ("xl1", "xl2")
                             for side, level in (("a", "{vdd}"), ("ab", "0")))


def dut_lines(range_name, band, lo):
    """The filter with its supply and clock source, as every whole-circuit run has them."""
    return [
        f"* EN and READY tied high, RANGE to the supply for hi and to ground for lo, BAND code {band}",
        f"Xdut rfin rfout ckp ckn {RANGE_NODES[range_name]} {' '.join(band_nodes(band))} vdd vdd vdd vss dawnotch",
        "* Start from the DC operating point with the divider's latches held in one legal state. From",
        "* every node at 0 V the section nodes of the coupling stay away from their operating values for",
        "* microseconds, and at ss_cold that start read the loss at the LO 1 dB low.",
        divider_state(),
        *supply_lines(),
        f"Xclock ckp ckn 0 benchclock fclk={2 * lo:.12g} amp={CLOCK_AMPLITUDE:g}",
    ]


def deck(title, setup, tones, sign, initial=(), watched=()):
    """One run of a pair. initial holds (node, volts) starting values, and each watched node's least and
    greatest voltage in the record go to watched.txt."""
    lines = [f"* {title}", *setup.header, *(f".include {path}" for path in setup.includes), ""]

    # filter under test
    lines += [
        *dut_lines(setup.range_name, setup.band, setup.lo),
        f".option trtol={setup.trtol:g} reltol={setup.reltol:g}",
        "",
    ]

    # source tones
    lines.append("* Every tone is a cosine of phase 0 at t = 0, where the clock starts at phase 0.")
    node = "0"
    for index, tone in enumerate(tones, 1):
        lines.append(f"Vtone{index} src{index} {node} dc 0 sin(0 {sign * tone.amplitude:.12g} {tone.frequency:.12g} 0 0 90)")
        node = f"src{index}"
    if setup.ramp > 0:
        lines += [f"* Tones ramped up over {setup.ramp * 1e9:g} ns", f"Bramp ramped 0 v=v({node})*{ramp_expression(setup.ramp)}"]
        node = "ramped"
    lines += [f"Rsource {node} rfin 50", "Rload rfout 0 50", ""]

    # Lp with its Q at the LO
    lines += [
        f"Lp rfin lp {setup.lp:.12g}",
        f"Rlp lp rfout {series_resistance(setup.lp, setup.lo):.12g}",
        "",
    ]

    # starting values
    if initial:
        lines += ["* starting values of the run, which skips the operating point (uic)",
                  ".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in initial), ""]

    # transient and record
    start = setup.stop - (setup.periods + MARGIN_PERIODS) / setup.lo
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "set norefvalue",
        "save v(rfout)" + "".join(f" v({node})" for node in watched),
        f"tran {setup.step:.6g} {setup.stop:.6g} {start:.12g} {setup.step:.6g}" + (" uic" if initial else ""),
    ]
    if watched:
        lines.append("echo \"node least greatest\" > watched.txt")
        for node in watched:
            lines += [f"let least = vecmin(v({node}))", f"let greatest = vecmax(v({node}))",
                      f"echo \"{node} $&least $&greatest\" >> watched.txt"]
    lines += [
        "linearize v(rfout)",
        f"wrdata {OUTPUT} v(rfout)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Simulation

def write_run(run, text):
    run.folder.mkdir(parents=True, exist_ok=True)
    for stale in (OUTPUT, "run.log"):
        (run.folder / stale).unlink(missing_ok=True)
    (run.folder / "deck.sp").write_text(text)

    write_spiceinit(run.folder)


def write_spiceinit(folder, without_klu=False):
    """Copy the kit start-up file, which ngspice reads from the working folder, on one thread."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    kit_init = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_init.is_file():
        raise BenchError(f"{kit_init} is missing")
    lines = kit_init.read_text().splitlines()
    if without_klu:
        lines = [line for line in lines if not re.match(r"\s*option\s+klu\b", line, re.IGNORECASE)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\nset num_threads=1\n")


def simulate(run):
    """Run ngspice on one prepared folder and return its exit code and CPU seconds."""
    program = shutil.which("ngspice")
    if program is None:
        raise BenchError("ngspice is not on PATH")
    environment = os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"}
    with open(run.folder / "run.log", "w") as log:
        process = subprocess.Popen([program, "-b", "deck.sp"], cwd=run.folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)

        # Reap the child with wait4 to get its own CPU time, since other runs are in flight.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


@dataclass(frozen=True)
class Folder:
    folder: Path


def check_log(folder, code):
    """The log of one finished run, after the log and the exit code show no failure."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    text = log.read_text(errors="replace")
    found = LOG_ERROR.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0]
        raise BenchError(f"ngspice reported '{line.strip()}' in {log}")
    if code != 0:
        raise BenchError(f"ngspice exited with code {code} in {folder}")
    return text


def check_run(folder, code, stop=STOP, step=STEP):
    folder = Path(folder)
    check_log(folder, code)
    try:
        time, value = tonefit.read_wrdata(folder / OUTPUT)
    except tonefit.FitError as error:
        raise BenchError(str(error)) from None
    # linearize lays its grid from the start time, so the last point may fall short by a step
    if time[-1] < stop - 2 * step:
        raise BenchError(f"{folder / OUTPUT} ends at {time[-1]:.6g} s, before the stop time {stop:.6g} s")
    return time, value


def run_all(runs, decks, stop=STOP, step=STEP):
    for run in runs:
        write_run(run, decks[run.name])

    def one(run):
        progress(f"{run.name} started in {run.folder}")
        code, cpu = simulate(run)
        progress(f"{run.name} finished with code {code} after {cpu:.1f} CPU s")
        return code, cpu

    with ThreadPoolExecutor(max_workers=min(PARALLEL, len(runs))) as pool:
        outcomes = list(pool.map(one, runs))

    # check every run before giving up, so the log names all failures
    records, cpu, failures = {}, {}, []
    for run, (code, seconds) in zip(runs, outcomes):
        cpu[run.name] = seconds
        try:
            records[run.name] = check_run(run.folder, code, stop, step)
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))
    return records, cpu


def measure(setup, base, plan, title):
    """Simulate each measurement of plan as a pair with inverted stimulus and fit half the difference.

    plan maps a measurement name to (source tones, fitted frequencies)."""
    base = Path(base)
    start = setup.stop - (setup.periods + MARGIN_PERIODS) / setup.lo
    if start <= 0:
        raise BenchError(f"{setup.periods} periods of a {setup.lo:.4g} Hz LO do not fit in {setup.stop:.3g} s")
    if setup.ramp > start:
        raise BenchError(f"the tone ramp of {setup.ramp:.3g} s runs into the fit window, which starts at {start:.3g} s")
    for measurement, (_, frequencies) in plan.items():
        try:
            tonefit.check_plan(frequencies, setup.lo, periods=setup.periods)
        except tonefit.FitError as error:
            raise BenchError(f"{measurement}: {error}") from None

    runs, decks = [], {}
    for measurement, (tones, _) in plan.items():
        for sign in (1, -1):
            run = Run(measurement, sign, base)
            runs.append(run)
            decks[run.name] = deck(f"{title}, {run.name.replace('_', ' ')}", setup, tones, sign)

    records, cpu = run_all(runs, decks, setup.stop, setup.step)
    write_cpu_log(base / "cpu.log", cpu)

    fits = {}
    for measurement, (tones, frequencies) in plan.items():
        try:
            fits[measurement] = tonefit.fit_pair(records[f"{measurement}_plus"], records[f"{measurement}_minus"],
                                                 frequencies, setup.lo, periods=setup.periods)
        except tonefit.FitError as error:
            raise BenchError(f"{measurement}: {error}") from None
        write_fit_log(base / f"{measurement}_fit.log", tones, fits[measurement])
    return fits, cpu


def write_cpu_log(path, cpu):
    lines = [f"{name} {seconds:.2f} s" for name, seconds in cpu.items()]
    Path(path).write_text("CPU time of each ngspice run\n" + "\n".join(lines) + "\n")


def write_fit_log(path, tones, fit):
    sources = {tone.frequency: tone for tone in tones}
    lines = ["Fitted tones (cosine phase at t = 0)", "frequency_hz amplitude_v phase_deg source_dbm gain_db gain_phase_deg"]
    for frequency, phasor in zip(fit.tones, fit.phasors):
        row = f"{frequency:.9g} {abs(phasor):.6e} {math.degrees(math.atan2(phasor.imag, phasor.real)):.3f}"
        if frequency in sources:
            gain = tonefit.transducer_gain(phasor, sources[frequency].amplitude)
            row += f" {sources[frequency].power_dbm:g} {20 * math.log10(abs(gain)):.4f} {math.degrees(math.atan2(gain.imag, gain.real)):.3f}"
        lines.append(row)
    lines.append(f"harmonics {' '.join(map(str, fit.harmonics))}, residual {fit.residual_rms:.3e} V rms")
    Path(path).write_text("\n".join(lines) + "\n")


def gain_db(fit, tone):
    return tonefit.transducer_gain_db(fit.phasor(tone.frequency), tone.amplitude)


# Benches

def bench_tb(setup, base):
    wanted = Tone(setup.lo, WANTED_DBM)
    offset = Tone(setup.lo + OFFSET, WANTED_DBM)
    blocker = Tone(setup.lo + OFFSET, BLOCKER_DBM)
    frequencies = [wanted.frequency, offset.frequency]
    plan = {"small": ([wanted, offset], frequencies), "blocker": ([wanted, blocker], frequencies)}
    fits, cpu = measure(setup, base, plan, "dawnotch tb")

    gain = gain_db(fits["small"], wanted)
    return {
        "selectivity_db": tonefit.selectivity_db(gain, gain_db(fits["small"], offset)),
        "gain_drop_db": tonefit.gain_drop_db(gain, gain_db(fits["blocker"], wanted)),
        "il_1000_db": -gain,
        "cpu_s": max(cpu.values()),
    }


def small_plan(lo):
    wanted = Tone(lo, WANTED_DBM)
    offset = Tone(lo + OFFSET, WANTED_DBM)
    return wanted, ([wanted, offset], [wanted.frequency, offset.frequency])


def two_tone_plan(lo, input_dbm):
    """Two tones 40 and 80 MHz above the LO, fitted with their IM3 products, the one at the LO first."""
    first, second = (Tone(lo + shift, input_dbm) for shift in IM3_OFFSETS)
    im3_low = 2 * first.frequency - second.frequency
    im3_high = 2 * second.frequency - first.frequency
    return [first, second], [im3_low, first.frequency, second.frequency, im3_high]


def im3_drift_db(folder, name, frequencies, lo):
    """Change of the IM3 product at the LO from the first to the second half of the fit window."""
    plus, minus = (read_record(Path(folder) / f"{name}_{side}") for side in ("plus", "minus"))
    try:
        return tonefit.drift_db(plus, minus, frequencies, lo, frequencies[0])
    except tonefit.FitError as error:
        raise BenchError(f"{name}: {error}") from None


def read_record(folder):
    try:
        return tonefit.read_wrdata(folder / OUTPUT)
    except tonefit.FitError as error:
        raise BenchError(str(error)) from None


def bench_iip3(setup, base):
    base = Path(base)
    wanted, small = small_plan(setup.lo)
    two_tone = two_tone_plan(setup.lo, IIP3_INPUT_DBM)

    # run the small pair as bench tb does and the ramped two-tone pair beside it
    ramped = dataclasses.replace(setup, ramp=IIP3_RAMP, stop=IIP3_STOP)
    with ThreadPoolExecutor(max_workers=2) as pool:
        small_run = pool.submit(measure, setup, base / "small", {"small": small}, "dawnotch iip3")
        two_tone_run = pool.submit(measure, ramped, base / "twotone", {"twotone": two_tone}, "dawnotch iip3")
        (small_fits, small_cpu), (two_tone_fits, two_tone_cpu) = small_run.result(), two_tone_run.result()

    # refer IM3 at the LO to the input, IIP3 = Pin + (Pin + G_LO - P_IM3,out) / 2
    im3_low = two_tone[1][0]
    gain = gain_db(small_fits["small"], wanted)
    im3_dbm = tonefit.load_dbm(two_tone_fits["twotone"].phasor(im3_low))
    return {
        "iip3_dbm": tonefit.iip3_dbm(IIP3_INPUT_DBM, gain, im3_dbm),
        "gain_lo_db": gain,
        "im3_out_dbm": im3_dbm,
        "im3_drift_db": im3_drift_db(base / "twotone", "twotone", two_tone[1], setup.lo),
        "cpu_s": max(*small_cpu.values(), *two_tone_cpu.values()),
    }


BENCHES = {"tb": bench_tb, "iip3": bench_iip3}


def signoff_setup(root, lp_override):
    environment = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        environment[name] = Path(value).resolve()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment[name].is_file():
            raise BenchError(f"{name} names {environment[name]}, which is missing")
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {os.environ.get('SIGNOFF_VDD', '?')} V, "
             f"temperature {os.environ.get('SIGNOFF_TEMP', '?')} C")

    # include only the project subcircuits that the netlist does not define
    given = netlist_names(environment["SIGNOFF_NETLIST"])
    spice_files = project_includes(Path(root) / "spice", given)
    stimulus = stimulus_file(root)
    setup = Setup(
        lo=LO_BENCH,
        range_name="hi",
        lp=choose_lp(root, "hi", lp_override),
        header=(f".include {environment['SIGNOFF_HEADER']}",),
        includes=(environment["SIGNOFF_NETLIST"], *spice_files, stimulus),
        band=choose_band(root, "hi", LO_BENCH),
    )
    return setup, environment["SIGNOFF_DIR"]


def stimulus_file(root):
    path = (Path(root) / "benches" / "stimulus.sp").resolve()
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def extracted_includes(root):
    """Extracted core, then the project's schematics of every other block."""
    netlist = (Path(root) / EXTRACTED).resolve()
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing (make core-netlist builds it)")
    given = netlist_names(netlist)
    if "core" not in given:
        raise BenchError(f"{netlist} defines no subcircuit core")
    return (netlist, *project_includes(Path(root) / "spice", given), stimulus_file(root))


def tones_mode(root, lo, range_name, tones, lp_override, step=STEP, stop=STOP, trtol=TRTOL, reltol=RELTOL,
               core="extracted"):
    if core == "extracted":
        includes = extracted_includes(root)
    else:
        includes = (*project_includes(Path(root) / "spice"), stimulus_file(root))
    progress(f"{core} core, {includes[0]}")
    setup = Setup(
        lo=lo,
        range_name=range_name,
        lp=choose_lp(root, range_name, lp_override),
        header=typical_header(),
        includes=includes,
        band=choose_band(root, range_name, lo),
        step=step,
        stop=stop,
        trtol=trtol,
        reltol=reltol,
    )
    base = Path(root) / "build" / "tb" / (f"{core}_{range_name}_{lo / 1e6:.0f}mhz_{step * 1e12:g}ps_{stop * 1e9:g}ns_"
                                          f"trtol{trtol:g}_reltol{reltol:g}")
    fits, cpu = measure(setup, base, {"tones": (tones, [tone.frequency for tone in tones])}, "dawnotch tb")

    fit = fits["tones"]
    for tone in tones:
        phasor = fit.phasor(tone.frequency)
        gain = tonefit.transducer_gain(phasor, tone.amplitude)
        print(f"tone {tone.frequency / 1e6:10.3f} MHz: source {tone.power_dbm:7.2f} dBm, "
              f"S21 {20 * math.log10(abs(gain)):8.3f} dB at {math.degrees(math.atan2(gain.imag, gain.real)):7.2f} deg, "
              f"output {tonefit.load_dbm(phasor):8.3f} dBm")
    print(f"longest run: {max(cpu.values()):.1f} CPU s (log in {base})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.tb")
    parser.add_argument("--bench", choices=sorted(BENCHES), help="signoff command bench at the corner in SIGNOFF_*")
    parser.add_argument("--lo", type=float, help="LO frequency in Hz")
    parser.add_argument("--range", dest="range_name", choices=sorted(RANGE_NODES))
    parser.add_argument("--tones", help="frequency:dBm pairs separated by commas (available source power)")
    parser.add_argument("--lp", type=float, help="Lp in henries, in place of design/network.toml")
    parser.add_argument("--step", type=float, default=STEP, help="transient step limit in s (default %(default)g)")
    parser.add_argument("--stop", type=float, default=STOP, help="transient stop time in s (default %(default)g)")
    parser.add_argument("--trtol", type=float, default=TRTOL, help="truncation error factor (default %(default)g)")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="relative tolerance (default %(default)g)")
    parser.add_argument("--core", choices=("extracted", "schematic"), default="extracted",
                        help="core netlist of the tones mode (default %(default)s, after make core-netlist)")
    parser.add_argument("--root", default=".", help="project folder (default: the working folder)")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()

    try:
        if arguments.bench:
            if arguments.tones or arguments.lo or arguments.range_name:
                raise BenchError("--bench takes no --lo, --range or --tones")
            setup, base = signoff_setup(root, arguments.lp)
            figures = BENCHES[arguments.bench](setup, base)
            for name, value in figures.items():
                if not math.isfinite(value):
                    raise BenchError(f"{name} is not finite")
            for name, value in figures.items():
                print(f"{name} = {value:.4f}", flush=True)
        else:
            if arguments.lo is None or arguments.range_name is None or arguments.tones is None:
                raise BenchError("give --bench, or all of --lo, --range and --tones")
            if not (math.isfinite(arguments.lo) and arguments.lo > 0):
                raise BenchError(f"--lo must be a positive frequency, got {arguments.lo!r}")
            if not (0 < arguments.step <= 20e-12 and 0 < arguments.stop <= 1e-6 and 1 <= arguments.trtol <= 100
                    and 1e-6 <= arguments.reltol <= 1e-2):
                raise BenchError("--step, --stop, --trtol or --reltol is out of range")
            tones_mode(root, arguments.lo, arguments.range_name, parse_tones(arguments.tones), arguments.lp,
                       arguments.step, arguments.stop, arguments.trtol, arguments.reltol, arguments.core)
    except (BenchError, tonefit.FitError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
