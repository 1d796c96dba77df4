# Noise figure estimate

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from dawnotch import blocks, model, network, tb

BOLTZMANN = 1.380649e-23
T0 = 290.0
KELVIN = 273.15
LO_BENCH = 1.0e9
BAND = "hi"
PATHS = network.PATHS
KIT = tb.KIT

# sweeps of the path runs and of the coupling run about the LO
OFFSET_START = 1e6
OFFSET_STOP = 20e6
OFFSET_POINTS = 20
LO_SPAN = 1e6

# The model's harmonic grid is singular at the LO itself, so nf_db is the worse of LO - 1 MHz and LO + 1 MHz.
NF_OFFSET = 1e6

PORT_OHM = 50.0
REFERENCE_OHM = 1000.0
RUNS = {"off": None, **{f"path{k}": k for k in range(PATHS)}}
PARALLEL = 2
PORTS = ("rfin", "n1", "n2", "rfout")
POLY_MODELS = ("rsil", "rppd", "rhigh")

# limits of the simulation checks
TEMPERATURE_SLACK_K = 0.5
GAIN_SLACK = 1e-3
BOSMA_SLACK = 0.05
EXCESS_LIMIT = 1.5
POLY_SLACK = 0.01
NODE_LIMIT_V = 0.01
CONDUCTION_RATIO = 10.0
FIT_SLACK = 0.02

SPECTRAL_PLOT = re.compile(r"^spectral plot (\S+): (.*)$", re.MULTILINE)
STUCK_OP = re.compile(r"transient op started|iteration limit reached|singular matrix", re.IGNORECASE)
OP_VALUE = re.compile(r"^\s*v\((\w+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
RUN_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class NoiseError(RuntimeError):
    pass


def progress(message):
    sys.stderr.write(f"noise: {message}\n")
    sys.stderr.flush()


def thermal(kelvin):
    return 4*BOLTZMANN*kelvin


# Noise analysis of a linear network

class NoiseNetwork:
    """Nodal admittance matrix at one frequency with noise current covariances kept per group."""

    def __init__(self, nodes):
        self.nodes = tuple(nodes)
        self.index = {name: i for i, name in enumerate(self.nodes)}
        self.y = np.zeros((len(self.nodes), len(self.nodes)), dtype=complex)
        self.covariance = {}

    def _incidence(self, a, b):
        u = np.zeros(len(self.nodes))
        for node, sign in ((a, 1.0), (b, -1.0)):
            if node is not None:
                u[self.index[node]] += sign
        return u

    def admittance(self, a, b, value):
        u = self._incidence(a, b)
        self.y += value*np.outer(u, u)

    def noise_current(self, a, b, density, group):
        if not (math.isfinite(density) and density >= 0):
            raise NoiseError(f"noise density {density!r} between {a} and {b} is not a non-negative number")
        u = self._incidence(a, b)
        self._add(group, density*np.outer(u, u))

    def resistor(self, a, b, ohms, kelvin, group="added"):
        self.admittance(a, b, 1/ohms)
        self.noise_current(a, b, thermal(kelvin)/ohms, group)

    def block(self, nodes, matrix, kelvin, group="added", excess=1.0):
        """A passive block given by its admittance matrix, with excess times the thermal noise of its real part."""
        matrix = np.asarray(matrix, dtype=complex)
        where = [self.index[node] for node in nodes]
        real = ((matrix + matrix.conj().T)/2).real
        if np.linalg.eigvalsh(real).min() < -1e-9*np.abs(real).max():
            raise NoiseError("the block's conductance matrix is not passive")
        self.y[np.ix_(where, where)] += matrix
        covariance = np.zeros(self.y.shape)
        covariance[np.ix_(where, where)] = excess*thermal(kelvin)*real
        self._add(group, covariance)

    def _add(self, group, covariance):
        self.covariance[group] = self.covariance.get(group, 0) + covariance

    def transfer(self, output):
        """Voltage at output for a unit current into each node."""
        unit = np.zeros(len(self.nodes))
        unit[self.index[output]] = 1.0
        return np.linalg.solve(self.y.T, unit)

    def output_noise(self, output):
        z = self.transfer(output)
        return {group: float((z @ covariance @ z.conj()).real) for group, covariance in self.covariance.items()}


def noise_factor(net, output, source="source", load="load"):
    """Output noise of everything but the load over that of the source alone."""
    densities = net.output_noise(output)
    if densities.get(source, 0) <= 0:
        raise NoiseError(f"no noise from the {source} reaches {output}")
    total = sum(value for group, value in densities.items() if group != load)
    factor = total/densities[source]
    if not math.isfinite(factor):
        raise NoiseError(f"the noise factor at {output} is not finite")
    return factor


def to_db(factor):
    return 10*math.log10(factor)


# ngspice output

def read_table(path, names):
    """Columns of a wrdata file whose header must list exactly names; a complex vector has two."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise NoiseError(f"{path}: empty")
    header = [field.lower() for field in lines[0]]
    if header != [name.lower() for name in names]:
        raise NoiseError(f"{path}: columns {' '.join(lines[0])}, expected {' '.join(names)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise NoiseError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise NoiseError(f"{path}:{number}: unreadable line {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise NoiseError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if not rows:
        raise NoiseError(f"{path}: no data rows")
    return np.array(rows).T


def read_ac(path, vector):
    frequency, real, imaginary = read_table(path, ("frequency", vector, vector))
    return frequency, real + 1j*imaginary


def read_noise(path):
    """Frequency and the output and input noise densities in V^2/Hz (ngspice writes V/sqrt(Hz))."""
    frequency, onoise, inoise = read_table(path, ("frequency", "onoise_spectrum", "inoise_spectrum"))
    if (onoise < 0).any() or (inoise < 0).any():
        raise NoiseError(f"{path}: negative noise density")
    return frequency, onoise**2, inoise**2


def same_grid(first, second, where):
    if first.shape != second.shape or not np.allclose(first, second, rtol=1e-9, atol=0):
        raise NoiseError(f"{where}: the frequency points of the ac and noise sweeps differ")


@dataclass(frozen=True)
class PortRun:
    """One port of a core run: driving-point admittance and short-circuit noise current density."""
    frequency: np.ndarray
    admittance: np.ndarray
    current_density: np.ndarray


def port_run(ac_path, noise_path, vector, port_ohm=PORT_OHM):
    frequency, gain = read_ac(ac_path, vector)
    noise_frequency, onoise, inoise = read_noise(noise_path)
    same_grid(frequency, noise_frequency, noise_path)
    if (gain == 0).any() or (inoise == 0).any():
        raise NoiseError(f"{noise_path}: zero gain or zero input noise")

    # check that the noise run's gain is the ac run's
    noise_gain = np.sqrt(onoise/inoise)
    if not np.allclose(noise_gain, np.abs(gain), rtol=GAIN_SLACK, atol=0):
        raise NoiseError(f"{noise_path}: gain {noise_gain[0]:.6g} differs from the ac run's {abs(gain[0]):.6g}")

    # The port is a noiseless resistor, so the input noise over its resistance squared is the
    # short-circuit noise current of what hangs on the node.
    admittance = (1/gain - 1)/port_ohm
    return PortRun(frequency, admittance, inoise/port_ohm**2)


def reference_thermal(noise_path, reference_ohm=REFERENCE_OHM, port_ohm=PORT_OHM):
    """4kT of the simulation, read from the noise of a plain resistor behind a noiseless port."""
    _, _, inoise = read_noise(noise_path)
    values = inoise/port_ohm**2*reference_ohm
    if values.max() > values.min()*(1 + 1e-6):
        raise NoiseError(f"{noise_path}: the reference resistor's noise is not white")
    return float(values.mean())


@dataclass(frozen=True)
class PathNoise:
    """Noise of one path against the baseband offset, and its fit to a white part and a 1/f^2 part."""
    frequency: np.ndarray
    rn_ohm: np.ndarray
    series_ohm: np.ndarray
    capacitance: np.ndarray
    white_ohm: float
    shunt_density: float
    misfit: float


def path_noise(on, off, four_kt, where="path"):
    """Series noise resistance of a path from the runs with it held on and with every path off."""
    same_grid(on.frequency, off.frequency, where)
    admittance = on.admittance - off.admittance
    current = on.current_density - off.current_density
    if (np.abs(admittance) < CONDUCTION_RATIO*np.abs(off.admittance)).any():
        raise NoiseError(f"{where} does not conduct: its admittance is under {CONDUCTION_RATIO:g} times that "
                         f"of the bank with every path off")
    if (current <= 0).any():
        raise NoiseError(f"{where} adds no noise to the bank with every path off")
    rn = current/(four_kt*np.abs(admittance)**2)
    capacitance = admittance.imag/(2*math.pi*on.frequency)

    # Split R_n into a white series part (switch channel, capacitor loss) and a current at the
    # baseband node (gate leakage shot noise), which the baseband capacitor turns into 1/f^2.
    basis = np.column_stack([np.ones_like(rn), (on.frequency[0]/on.frequency)**2])
    weights, _ = nnls(basis/rn[:, None], np.ones_like(rn))
    misfit = float(np.abs(basis @ weights/rn - 1).max())
    if misfit > FIT_SLACK:
        raise NoiseError(f"{where}: R_n is not a white part plus a 1/f^2 part (misfit {100*misfit:.1f} %)")
    shunt = weights[1]*four_kt*(2*math.pi*on.frequency[0]*np.median(capacitance))**2
    return PathNoise(on.frequency, rn, (1/admittance).real, capacitance, float(weights[0]), float(shunt), misfit)


def worst_path(paths):
    """Name and white noise resistance of the noisiest path."""
    if not paths:
        raise NoiseError("no path to compare")
    name = max(paths, key=lambda key: paths[key].white_ohm)
    return name, paths[name].white_ohm


def fold(net, banks, kelvin, coupling_excess=1.0, offsets=(-NF_OFFSET, NF_OFFSET)):
    """Noise figure in dB of the measured noise through the harmonic-transfer network, the worse of offsets.

    banks holds the PathNoise of each path of the bank at N1 and at N2, in path order. Each switch gets
    its path's white R_n over the path's own series resistance as its excess over thermal, and each
    storage node its path's shunt current. Returns the figure, its offset from the LO and the share of
    each group in the output noise there, the load left out.
    """
    if len(banks) != 2 or any(len(bank) != PATHS for bank in banks):
        raise NoiseError(f"the network has two banks of {PATHS} paths, got {[len(bank) for bank in banks]}")
    excess, shunt = [], []
    for bank in banks:
        series = [float(np.median(path.series_ohm)) for path in bank]
        if min(series) <= 0:
            raise NoiseError("a path has no series resistance to scale its noise by")
        excess.append([path.white_ohm/ohms for path, ohms in zip(bank, series)])
        shunt.append([path.shunt_density for path in bank])

    worst = None
    for offset in offsets:
        try:
            densities = model.output_noise(net, offset, kelvin, excess, shunt, coupling_excess)
            factor = model.noise_factor(densities)
        except model.ModelError as error:
            raise NoiseError(f"LO {offset/1e6:+g} MHz: {error}") from None
        if worst is None or factor > worst[0]:
            worst = (factor, offset, densities)
    factor, offset, densities = worst
    densities.pop(model.LOAD_GROUP)
    total = sum(densities.values())
    return to_db(factor), offset, {group: value/total for group, value in densities.items()}


# Coupling netlist

def coupling_admittance(path, frequency):
    """4 x 4 admittance matrix over RFIN, N1, N2 and RFOUT at one frequency of the coupling run."""
    names = ["frequency"]
    for column in range(len(PORTS)):
        for row in range(len(PORTS)):
            names += [f"v{column}{row}#branch"]*2
    table = read_table(path, names)
    row = at_frequency(table[0], frequency, path)
    values = table[1::2, row] + 1j*table[2::2, row]

    # a source's current flows out of the node, so the current into the block is its negative
    return -values.reshape(len(PORTS), len(PORTS)).T


def at_frequency(frequencies, frequency, where):
    found = np.flatnonzero(np.abs(frequencies/frequency - 1) < 1e-9)
    if found.size != 1:
        raise NoiseError(f"{where}: no single row at {frequency:.9g} Hz")
    return int(found[0])


def predicted_port_noise(matrix, four_kt, node, termination_ohm=PORT_OHM):
    """Thermal noise density at one port of a passive block with every port behind a noiseless resistor."""
    terminated = matrix + np.eye(len(PORTS))/termination_ohm
    unit = np.zeros(len(PORTS))
    unit[PORTS.index(node)] = 1.0
    z = np.linalg.solve(terminated.T, unit)
    real = ((matrix + matrix.conj().T)/2).real
    return float((z @ (four_kt*real) @ z.conj()).real)


def coupling_excess(measured, predicted, where, limit=EXCESS_LIMIT, slack=BOSMA_SLACK):
    """Noise of the coupling over the thermal noise of its loss.

    The section switches are biased by their gate drivers, so the coupling may give somewhat more
    than thermal noise. Less than thermal, or far more, means the run is wrong."""
    if predicted <= 0:
        raise NoiseError(f"{where}: no loss to make noise")
    ratio = measured/predicted
    if not (1 - slack <= ratio <= limit):
        raise NoiseError(f"{where}: .noise gives {ratio:.3f} times the thermal noise of its own loss, "
                         f"outside {1 - slack:g} to {limit:g}")
    return ratio


def check_thermal(measured, predicted, where, slack=BOSMA_SLACK):
    """.noise must give the thermal noise of a passive part's own loss, or the estimate rests on nothing."""
    if predicted <= 0:
        raise NoiseError(f"{where}: no loss to make noise")
    ratio = measured/predicted
    if abs(ratio - 1) > slack:
        raise NoiseError(f"{where}: .noise gives {ratio:.3f} times the thermal noise of its own loss")
    return ratio


def poly_ratio(run, four_kt, where):
    """Noise of a kit resistor over the thermal noise of its conductance, the worst over the sweep."""
    ratios = [check_thermal(current, four_kt*admittance.real, where, POLY_SLACK)
              for current, admittance in zip(run.current_density, run.admittance)]
    return max(ratios, key=lambda ratio: abs(ratio - 1))


# Decks

def core_deck(title, header, includes, on):
    """Core with path on held on in both banks (None holds every path off) and noiseless ports on N1 and N2."""
    lines = [f"* {title}", *header, *(f".include {path}" for path in includes), ""]
    lines += ["Xcore n1 n2 g0 g1 g2 g3 vdd 0 core", "Vdd vdd 0 {vdd}"]
    lines += [f"Vg{k} g{k} 0 {0 if k == on else '{vdd}'}" for k in range(PATHS)]
    lines += [""]

    # ports and the reference resistor
    lines += ["* The port resistors are noiseless, so the output noise is the core's own."]
    for port in (1, 2):
        lines += [f"V{port} p{port} 0 dc 0 ac 1", f"R{port} p{port} n{port} {PORT_OHM:g} noisy=0"]
    lines += ["Vref pref 0 dc 0 ac 1", f"Rport pref ref {PORT_OHM:g} noisy=0", f"Rref ref 0 {REFERENCE_OHM:g}", ""]

    sweep = f"lin {OFFSET_POINTS} {OFFSET_START:g} {OFFSET_STOP:g}"
    lines += [".control", *control_start(), "op", "print v(n1) v(n2)"]
    for port in (1, 2):
        lines += write_noise(f"v(n{port})", f"v{port}", sweep, f"noise_n{port}.txt")
    lines += write_noise("v(ref)", "vref", sweep, "noise_ref.txt")

    # drive one port at a time for the admittances
    for port, other in ((1, 2), (2, 1)):
        lines += [f"alter @v{port}[acmag]=1", f"alter @v{other}[acmag]=0", f"ac {sweep}", f"wrdata ac_n{port}.txt v(n{port})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def coupling_deck(title, header, includes, lo=LO_BENCH, band=0):
    """Four copies of the coupling for its admittance matrix and a fifth behind noiseless ports for its noise."""
    pins = " ".join(["vdd", *tb.band_nodes(band), "vdd"])
    lines = [f"* {title}", *header, *(f".include {path}" for path in includes), ""]
    lines += ["Vdd vdd 0 {vdd}", "", f"* admittance copies, RANGE high, BAND code {band}, each driven at one port"]
    for column in range(len(PORTS)):
        nodes = " ".join(f"c{column}{row}" for row in range(len(PORTS)))
        lines += [f"Xc{column} {nodes} {pins} vdd 0 coupling"]
        lines += [f"V{column}{row} c{column}{row} 0 dc 0 ac {1 if row == column else 0}" for row in range(len(PORTS))]
    lines += ["", "* noise copy, RANGE high"]
    lines += [f"Xcn {' '.join(f'q{row}' for row in range(len(PORTS)))} {pins} vdd 0 coupling"]
    for row in range(len(PORTS)):
        lines += [f"Vq{row} s{row} 0 dc 0 ac {1 if row == 1 else 0}", f"Rq{row} s{row} q{row} {PORT_OHM:g} noisy=0"]
    lines += ["Vref pref 0 dc 0 ac 1", f"Rport pref ref {PORT_OHM:g} noisy=0", f"Rref ref 0 {REFERENCE_OHM:g}", ""]
    lines += ["* kit resistors for the thermal noise check"]
    for model in POLY_MODELS:
        lines += [f"V{model} t{model} 0 dc 0 ac 1", f"R{model} t{model} k{model} {PORT_OHM:g} noisy=0",
                  f"X{model} k{model} 0 0 {model} w=1u l=10u"]
    lines += [""]

    sweep = f"lin 3 {lo - LO_SPAN:.12g} {lo + LO_SPAN:.12g}"
    branches = " ".join(f"v{column}{row}#branch" for column in range(len(PORTS)) for row in range(len(PORTS)))
    lines += [".control", *control_start(), "op", f"ac {sweep}", f"wrdata ac_coupling.txt {branches}"]
    lines += [f"wrdata ac_{model}.txt v(k{model})" for model in POLY_MODELS]
    for row in (1, 2):
        lines += write_noise(f"v(q{row})", f"vq{row}", sweep, f"noise_{PORTS[row]}.txt")
    lines += write_noise("v(ref)", "vref", sweep, "noise_ref.txt")
    for model in POLY_MODELS:
        lines += write_noise(f"v(k{model})", f"v{model}", sweep, f"noise_{model}.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_noise(output, source, sweep, filename):
    """A noise run and the write of its spectral densities.

    A sweep of two or more points leaves its integrated plot current and the spectral plot just
    before it, so the plot is stepped back once and echoed for the log check."""
    return [f"noise {output} {source} {sweep}", "setplot previous", 'echo "spectral plot $curplot: $curplotname"',
            f"wrdata {filename} onoise_spectrum inoise_spectrum"]


def control_start():
    return ["option sparse", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]


# Simulation

def prepare(folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / "run.log").unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)

    # copy the kit start-up file without KLU, which breaks .noise
    try:
        tb.write_spiceinit(folder, without_klu=True)
    except tb.BenchError as error:
        raise NoiseError(str(error)) from None


def simulate(folder):
    program = shutil.which("ngspice")
    if program is None:
        raise NoiseError("ngspice is not on PATH")
    environment = os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"}
    with open(Path(folder) / "run.log", "w") as log:
        result = subprocess.run([program, "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    return result.returncode


def check_log(folder, code):
    """Read a finished run's log: any error, a failed operating point or a non-zero exit fails it."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise NoiseError(f"{log} is missing")
    text = log.read_text(errors="replace")
    for pattern in (tb.LOG_ERROR, STUCK_OP):
        found = pattern.search(text)
        if found:
            line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0]
            raise NoiseError(f"ngspice reported '{line.strip()}' in {log}")
    if code != 0:
        raise NoiseError(f"ngspice exited with code {code} in {folder}")
    if "using klu" in text.lower():
        raise NoiseError(f"{log}: the run used KLU, which breaks .noise")
    return text


def check_spectral_plots(text, log, count):
    """Each noise file must come from its own spectral density plot."""
    found = SPECTRAL_PLOT.findall(text)
    if len(found) != count:
        raise NoiseError(f"{log}: {len(found)} noise writes, expected {count}")
    for plot, kind in found:
        if kind.strip() != "Noise Spectral Density Curves":
            raise NoiseError(f"{log}: noise written from plot {plot} ({kind.strip()}), not from spectral densities")
    if len({plot for plot, _ in found}) != count:
        raise NoiseError(f"{log}: two noise writes came from the same plot")


def run_temperature(text, log):
    found = RUN_TEMPERATURE.findall(text)
    if not found:
        raise NoiseError(f"{log}: no analysis temperature")
    values = {float(value) for value in found}
    if len(values) != 1:
        raise NoiseError(f"{log}: analyses ran at several temperatures {sorted(values)}")
    return values.pop()


def operating_point(text, log, nodes=("n1", "n2")):
    values = {name.lower(): float(value) for name, value in OP_VALUE.findall(text)}
    for node in nodes:
        if node not in values:
            raise NoiseError(f"{log}: no operating point of {node}")
        if abs(values[node]) > NODE_LIMIT_V:
            raise NoiseError(f"{log}: {node} sits at {values[node]:.4g} V, not near 0 V")
    return values


def run_decks(decks):
    """Simulate each folder's deck, two at a time, and return each log's text."""
    for folder, text in decks.items():
        prepare(folder, text)

    def one(folder):
        progress(f"ngspice in {folder}")
        return simulate(folder)

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        codes = list(pool.map(one, decks))

    logs, failures = {}, []
    for folder, code in zip(decks, codes):
        try:
            logs[folder] = check_log(folder, code)
        except NoiseError as error:
            failures.append(str(error))
    if failures:
        raise NoiseError("; ".join(failures))
    return logs


# Bench

@dataclass(frozen=True)
class Setup:
    header: tuple
    includes: tuple
    temperature: float
    network_path: Path
    band: int = 0
    vdd: float = 1.2


def needed_includes(root, netlist=None):
    """spice/ files for what the netlist does not define, checked for the subcircuits the decks use."""
    given = tb.netlist_names(netlist) if netlist is not None else set()
    try:
        files = tb.project_includes(Path(root) / "spice", given)
    except tb.BenchError as error:
        raise NoiseError(str(error)) from None
    defined = set(given)
    for path in files:
        defined |= tb.subckt_names(path.read_text())
    for name in ("core", "coupling", "bank"):
        if name not in defined:
            raise NoiseError(f"no subcircuit {name} in {Path(root) / 'spice'}" + (" or the netlist" if netlist else ""))
    return (*([Path(netlist).resolve()] if netlist is not None else []), *files)


def signoff_setup(root, network_path):
    environment = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        value = os.environ.get(name)
        if not value:
            raise NoiseError(f"{name} is not set")
        environment[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environment[name]).is_file():
            raise NoiseError(f"{name} names {environment[name]}, which is missing")
    try:
        temperature = float(environment["SIGNOFF_TEMP"])
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise NoiseError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number") from None
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {os.environ.get('SIGNOFF_VDD', '?')} V, "
             f"temperature {temperature:g} C")
    setup = Setup(
        header=(f".include {Path(environment['SIGNOFF_HEADER']).resolve()}",),
        includes=needed_includes(root, environment["SIGNOFF_NETLIST"]),
        temperature=temperature,
        network_path=Path(network_path),
        band=choose_band(root),
        vdd=vdd,
    )
    return setup, Path(environment["SIGNOFF_DIR"]).resolve()


def typical_setup(root, network_path):
    try:
        header = tb.typical_header()
    except tb.BenchError as error:
        raise NoiseError(str(error)) from None
    return Setup(header=header, includes=needed_includes(root), temperature=27.0, network_path=Path(network_path),
                 band=choose_band(root))


def choose_band(root):
    try:
        return tb.choose_band(root, BAND, LO_BENCH)
    except tb.BenchError as error:
        raise NoiseError(str(error)) from None


def load_values(path):
    try:
        return network.load(path, BAND)
    except network.NetworkError as error:
        raise NoiseError(str(error)) from None


def corner_network(setup, base):
    """Harmonic-transfer network of the filter at the bench's corner and a 1.0 GHz LO.

    Lp comes from the network file, and everything else from the block simulations at the corner.
    """
    load_values(setup.network_path)
    try:
        return blocks.network(setup, Path(base) / "blocks", LO_BENCH, vdd=setup.vdd)
    except (blocks.BlockError, model.ModelError, tb.BenchError) as error:
        raise NoiseError(str(error)) from None


@dataclass(frozen=True)
class Measured:
    """Noise sources of the core and the coupling at one corner."""
    kelvin: float
    banks: list
    coupling: np.ndarray
    coupling_excess: float


def run(setup, base):
    """Simulate the path and coupling decks and check that each ran at the corner's temperature."""
    base = Path(base)
    decks = {}
    for name, on in RUNS.items():
        title = "dawnotch noise, core with every path off" if on is None else f"dawnotch noise, core with path {on} held on"
        decks[base / name] = core_deck(title, setup.header, setup.includes, on)
    decks[base / "coupling"] = coupling_deck("dawnotch noise, coupling at the LO", setup.header, setup.includes,
                                             band=setup.band)
    logs = run_decks(decks)

    # check temperature and operating points
    kelvin = setup.temperature + KELVIN
    for folder, text in logs.items():
        used = run_temperature(text, folder / "run.log")
        if abs(used - setup.temperature) > TEMPERATURE_SLACK_K:
            raise NoiseError(f"{folder}: ran at {used:g} C, not at the corner's {setup.temperature:g} C")
        check_spectral_plots(text, folder / "run.log", 3 + len(POLY_MODELS) if folder.name == "coupling" else 3)
        if folder.name != "coupling":
            operating_point(text, folder / "run.log")
        four_kt = reference_thermal(folder / "noise_ref.txt")
        if abs(four_kt/thermal(kelvin) - 1) > TEMPERATURE_SLACK_K/kelvin:
            raise NoiseError(f"{folder}: the reference resistor gives 4kT = {four_kt:.5g}, "
                             f"not {thermal(kelvin):.5g} at {setup.temperature:g} C")
    return kelvin


def measure(base, kelvin):
    """Noise of each path and of the coupling from the output of finished runs."""
    base = Path(base)
    four_kt = thermal(kelvin)

    # extract each path of each bank
    banks = []
    for port in (1, 2):
        runs = {name: port_run(base / name / f"ac_n{port}.txt", base / name / f"noise_n{port}.txt", f"v(n{port})")
                for name in RUNS}
        bank = []
        for k in range(PATHS):
            where = f"N{port} path {k}"
            found = path_noise(runs[f"path{k}"], runs["off"], four_kt, where)
            progress(f"{where}: R_n {found.white_ohm:.3f} ohm white and {found.shunt_density:.3e} A^2/Hz at the "
                     f"baseband node (misfit {100*found.misfit:.2f} %), series resistance "
                     f"{np.median(found.series_ohm):.3f} ohm, C_B {np.median(found.capacitance)*1e12:.1f} pF")
            bank.append(found)
        banks.append(bank)

    # check the kit's resistors and the coupling's thermal noise, and take its loss
    for kind in POLY_MODELS:
        resistor = port_run(base / "coupling" / f"ac_{kind}.txt", base / "coupling" / f"noise_{kind}.txt",
                            f"v(k{kind})")
        ratio = poly_ratio(resistor, four_kt, f"kit resistor {kind}")
        progress(f"kit resistor {kind}: .noise is {ratio:.4f} times the thermal noise of its conductance")
    matrix = coupling_admittance(base / "coupling" / "ac_coupling.txt", LO_BENCH)
    excess = 1.0
    for node in ("n1", "n2"):
        frequencies, onoise, _ = read_noise(base / "coupling" / f"noise_{node}.txt")
        measured = float(onoise[at_frequency(frequencies, LO_BENCH, base / "coupling" / f"noise_{node}.txt")])
        ratio = coupling_excess(measured, predicted_port_noise(matrix, four_kt, node), f"coupling at {node.upper()}")
        excess = max(excess, ratio)
        progress(f"coupling at {node.upper()}: .noise is {ratio:.4f} times the thermal noise of its loss")
    progress(f"coupling noise taken as {excess:.4f} times the thermal noise of its loss")
    return Measured(kelvin, banks, matrix, excess)


def bench(setup, base, net):
    """Run the path and coupling decks and fold their noise through the harmonic-transfer network net."""
    if abs(net.lo_hz/LO_BENCH - 1) > 1e-9:
        raise NoiseError(f"the model network is set up for a {net.lo_hz/1e9:g} GHz LO, not {LO_BENCH/1e9:g} GHz")
    found = measure(base, run(setup, base))
    paths = {f"N{port} path {k}": path for port, bank in zip((1, 2), found.banks) for k, path in enumerate(bank)}
    name, rn = worst_path(paths)
    progress(f"noisiest path: {name}, R_n {rn:.3f} ohm")

    # compare the coupling of the netlist and of the model network
    omega = 2*math.pi*LO_BENCH
    for label, (row, column) in (("Cc1", (0, 1)), ("Cc", (1, 2)), ("Cc2", (2, 3))):
        progress(f"{label}: netlist {-found.coupling[row, column].imag/omega*1e12:.2f} pF, "
                 f"model network {-net.c[row, column]*1e12:.2f} pF")

    # fold through the model
    nf, offset, shares = fold(net, found.banks, found.kelvin, found.coupling_excess)
    progress(f"output noise at LO {offset/1e6:+g} MHz: "
             + ", ".join(f"{group} {100*share:.1f} %" for group, share in sorted(shares.items())))
    return {"nf_db": nf, "rn_ohm": rn}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dawnotch.noise",
                                     description="Noise figure estimate at a 1.0 GHz LO, RANGE high")
    parser.add_argument("--bench", action="store_true", help="signoff command bench at the corner in SIGNOFF_*")
    parser.add_argument("--network", default="design/network.toml", help="network values (default: %(default)s)")
    parser.add_argument("--work", help="run folder outside signoff (default: build/noise)")
    parser.add_argument("--root", default=".", help="project folder (default: the working folder)")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root).resolve()
    network_path = Path(arguments.network)
    if not network_path.is_absolute():
        network_path = root / network_path

    try:
        if arguments.bench:
            if arguments.work:
                raise NoiseError("--bench works in SIGNOFF_DIR and takes no --work")
            setup, base = signoff_setup(root, network_path)
        else:
            setup = typical_setup(root, network_path)
            base = Path(arguments.work).resolve() if arguments.work else root / "build" / "noise"
            progress(f"typical corner from the kit, 27 C, in {base}")
        progress("nf_db is an estimate: .noise of the core with each path held on, folded over four paths "
                 "by the harmonic-transfer model at LO +- 1 MHz (ngspice has no periodic noise analysis)")
        figures = bench(setup, base, corner_network(setup, base))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise NoiseError(f"{name} is not finite")
        for name, value in figures.items():
            print(f"{name} = {value:.4f}", flush=True)
        progress(f"nf_db = {figures['nf_db']:.3f} dB is an estimate, not a periodic noise analysis")
    except NoiseError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
