# Noise figure estimate tests

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from dawnotch import blocks as blocks_module
from dawnotch import model, network, noise
from dawnotch.noise import NoiseError, NoiseNetwork, PathNoise, PortRun

CASES = Path(__file__).parent / "cases"
T0 = noise.T0
ROOM = 300.15
R0 = 50.0


def near(value, rel):
    # noise densities are far below pytest.approx's default absolute slack of 1e-12
    return pytest.approx(value, rel=rel, abs=0)


# Ladders with an independent available gain

def ladder_network(elements, f, kelvin=T0):
    """Ladder between a source at the first node and a load at the last, each resistor at kelvin."""
    s = 2j*math.pi*f
    nodes = ["node0"]
    for kind, _, _ in elements:
        if kind == "series":
            nodes.append(f"node{len(nodes)}")
    net = NoiseNetwork(nodes)
    net.resistor(nodes[0], None, R0, T0, "source")
    net.resistor(nodes[-1], None, R0, T0, "load")
    here = 0
    for kind, part, value in elements:
        a, b = (nodes[here], nodes[here + 1]) if kind == "series" else (nodes[here], None)
        if part == "R":
            net.resistor(a, b, value, kelvin)
        else:
            net.admittance(a, b, s*value if part == "C" else 1/(s*value))
        if kind == "series":
            here += 1
    return net, nodes[-1]


def available_gain(elements, f):
    """G_A from the ABCD matrix of the cascade, with a 50 ohm source."""
    s = 2j*math.pi*f
    chain = np.eye(2, dtype=complex)
    for kind, part, value in elements:
        impedance = value if part == "R" else (s*value if part == "L" else 1/(s*value))
        step = [[1, impedance], [0, 1]] if kind == "series" else [[1, 0], [1/impedance, 1]]
        chain = chain @ np.array(step, dtype=complex)
    (a, b), (c, d) = chain
    z_out = (d*R0 + b)/(c*R0 + a)
    return R0/(abs(a + c*R0)**2*z_out.real)


def reverse(elements):
    return list(reversed(elements))


# unequal shunt arms, so that the two directions differ
ATTENUATOR_LIGHT = [("shunt", "R", 500.0), ("series", "R", 12.0), ("shunt", "R", 60.0)]
ATTENUATOR_HEAVY = [("shunt", "R", 96.0), ("series", "R", 71.0), ("shunt", "R", 240.0)]
LC_LADDER = [("series", "R", 4.0), ("series", "L", 6e-9), ("shunt", "C", 3.3e-12),
             ("shunt", "R", 900.0), ("series", "C", 8.2e-12), ("series", "R", 2.0)]
RC_LADDER = [("series", "R", 20.0), ("shunt", "C", 4e-12), ("series", "R", 35.0), ("shunt", "C", 1.5e-12)]


@pytest.mark.parametrize("elements, f", [(ATTENUATOR_LIGHT, 1e9), (ATTENUATOR_HEAVY, 1e9),
                                         (LC_LADDER, 1.0e9), (RC_LADDER, 0.6e9)])
@pytest.mark.parametrize("direction", ["forward", "reverse"])
def test_passive_network_at_t0_gives_inverse_available_gain(elements, f, direction):
    elements = elements if direction == "forward" else reverse(elements)
    net, output = ladder_network(elements, f)
    nf = noise.to_db(noise.noise_factor(net, output))
    assert nf == pytest.approx(-10*math.log10(available_gain(elements, f)), abs=0.01)


@pytest.mark.parametrize("elements", [ATTENUATOR_LIGHT, ATTENUATOR_HEAVY, LC_LADDER])
def test_swapped_ports_are_caught(elements):
    forward, output = ladder_network(elements, 1e9)
    backward, _ = ladder_network(reverse(elements), 1e9)
    difference = noise.to_db(noise.noise_factor(forward, output)) - noise.to_db(noise.noise_factor(backward, output))
    assert abs(difference) > 0.1
    assert noise.to_db(noise.noise_factor(forward, output)) == pytest.approx(
        -10*math.log10(available_gain(elements, 1e9)), abs=0.01)


def test_two_losses_differ_in_order():
    light, out_light = ladder_network(ATTENUATOR_LIGHT, 1e9)
    heavy, out_heavy = ladder_network(ATTENUATOR_HEAVY, 1e9)
    assert noise.noise_factor(heavy, out_heavy) > 2*noise.noise_factor(light, out_light)


def matched_attenuator(loss_db):
    k = 10**(loss_db/20)
    shunt = R0*(k + 1)/(k - 1)
    series = R0*(k*k - 1)/(2*k)
    return [("shunt", "R", shunt), ("series", "R", series), ("shunt", "R", shunt)]


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_attenuator_temperature_scales_added_noise(scale):
    # a matched attenuator of loss L at temperature T has F = 1 + (L - 1) T/T0
    loss = 10**(6/10)
    net, output = ladder_network(matched_attenuator(6), 1e9, kelvin=scale*T0)
    assert noise.noise_factor(net, output) == near(1 + (loss - 1)*scale, 1e-9)


def test_load_noise_is_left_out():
    net, output = ladder_network(ATTENUATOR_LIGHT, 1e9)
    densities = net.output_noise(output)
    assert densities["load"] > 0
    expected = (densities["source"] + densities["added"])/densities["source"]
    assert noise.noise_factor(net, output) == near(expected, 1e-12)


def test_network_without_source_fails():
    net = NoiseNetwork(["a"])
    net.resistor("a", None, 50.0, T0, "load")
    with pytest.raises(NoiseError, match="no noise from the source"):
        noise.noise_factor(net, "a")


def test_negative_density_fails():
    net = NoiseNetwork(["a"])
    with pytest.raises(NoiseError, match="not a non-negative number"):
        net.noise_current("a", None, float("nan"), "added")


def test_block_matches_resistor():
    by_block, by_resistor = NoiseNetwork(["a", "b"]), NoiseNetwork(["a", "b"])
    for net in (by_block, by_resistor):
        net.resistor("a", None, R0, T0, "source")
        net.resistor("b", None, R0, T0, "load")
    g = 1/70.0
    by_block.block(["a", "b"], np.array([[g, -g], [-g, g]]), 350.0)
    by_resistor.resistor("a", "b", 70.0, 350.0)
    assert noise.noise_factor(by_block, "b") == near(noise.noise_factor(by_resistor, "b"), 1e-12)


def test_active_block_fails():
    net = NoiseNetwork(["a", "b"])
    with pytest.raises(NoiseError, match="not passive"):
        net.block(["a", "b"], np.array([[-1e-3, 0], [0, 1e-3]]), T0)


# Folding through the model

@pytest.fixture(scope="module")
def folding_network():
    values = network.load(CASES / "network_good.toml", "hi")
    return model.ideal(values, overlap_s=-20e-12, harmonics=model.HARMONICS, hold_ohm=12e3)


def bank_of(white, series=3.0, shunt=0.0):
    return [path_with(ohms, density, series) for ohms, density in zip(white, np.broadcast_to(shunt, 4))]


def test_thermal_paths_fold_to_the_models_figure(folding_network):
    banks = [bank_of([3.0]*4), bank_of([3.0]*4)]
    nf, offset, shares = noise.fold(folding_network, banks, T0)
    expected = [model.noise_figure_db(folding_network, sign*noise.NF_OFFSET, T0) for sign in (-1, 1)]
    assert nf == near(max(expected), 1e-12)
    assert offset == (-1 if expected[0] > expected[1] else 1)*noise.NF_OFFSET
    assert "load" not in shares and sum(shares.values()) == near(1.0, 1e-12)


@pytest.mark.parametrize("bank", [0, 1])
def test_each_path_keeps_its_own_excess_and_bank(folding_network, bank):
    # one path of one bank at twice its series resistance, the network's two banks unlike
    banks = [bank_of([3.0]*4), bank_of([3.0]*4)]
    banks[bank][2] = path_with(6.0, 2e-24, 3.0)
    excess = np.ones((2, 4))
    shunt = np.zeros((2, 4))
    excess[bank, 2], shunt[bank, 2] = 2.0, 2e-24
    nf, offset, _ = noise.fold(folding_network, banks, ROOM, offsets=(noise.NF_OFFSET,))
    assert nf == near(model.noise_figure_db(folding_network, offset, ROOM, excess, shunt), 1e-12)
    other = excess[::-1], shunt[::-1]
    assert abs(nf - model.noise_figure_db(folding_network, offset, ROOM, *other)) > 0.001


def test_excess_is_over_the_paths_own_series_resistance(folding_network):
    plain, _, _ = noise.fold(folding_network, [bank_of([3.0]*4), bank_of([3.0]*4)], ROOM)
    scaled, _, _ = noise.fold(folding_network, [bank_of([6.0]*4, series=6.0), bank_of([6.0]*4, series=6.0)], ROOM)
    assert scaled == near(plain, 1e-12)


def test_coupling_excess_raises_only_the_coupling_noise(folding_network):
    banks = [bank_of([3.0]*4), bank_of([3.0]*4)]
    lossy = model.Network(**{**folding_network.__dict__, "g": np.diag([0.0, 1/2000, 1/2000, 0.0])})
    _, _, plain = noise.fold(lossy, banks, ROOM, offsets=(noise.NF_OFFSET,))
    _, _, scaled = noise.fold(lossy, banks, ROOM, 1.25, offsets=(noise.NF_OFFSET,))
    ratio = {group: scaled[group]/plain[group] for group in plain if plain[group] > 0}
    share = plain["coupling"]
    assert ratio["coupling"] == near(1.25/(1 + 0.25*share), 1e-9)
    assert ratio["source"] == near(1/(1 + 0.25*share), 1e-9)


def test_fold_needs_two_banks_of_four_paths(folding_network):
    with pytest.raises(NoiseError, match="two banks of 4 paths"):
        noise.fold(folding_network, [bank_of([3.0]*4), bank_of([3.0]*4)[:3]], ROOM)
    with pytest.raises(NoiseError, match="two banks of 4 paths"):
        noise.fold(folding_network, [bank_of([3.0]*4)], ROOM)


def test_fold_at_the_lo_itself_fails(folding_network):
    with pytest.raises(NoiseError, match="harmonic at DC"):
        noise.fold(folding_network, [bank_of([3.0]*4), bank_of([3.0]*4)], ROOM, offsets=(0.0,))


def test_bench_refuses_a_network_at_another_lo(folding_network, tmp_path):
    net = model.Network(**{**folding_network.__dict__, "lo_hz": 0.6e9})
    setup = noise.Setup(header=(), includes=(), temperature=27.0, network_path=tmp_path / "network.toml")
    with pytest.raises(NoiseError, match="0.6 GHz LO"):
        noise.bench(setup, tmp_path, net)
    assert not any(tmp_path.iterdir())


# Path extraction from stored ngspice output

def stored_run(state):
    return noise.port_run(CASES / f"noise_path_{state}_ac.txt", CASES / f"noise_path_{state}_noise.txt", f"v({state})")


def test_reference_gives_4kt_at_27c():
    assert noise.reference_thermal(CASES / "noise_ref.txt") == near(noise.thermal(ROOM), 1e-5)


def test_ideal_path_known_answer():
    # noise_path.sp: 3 ohm switch, 150 pF with 100 kohm across it
    path = noise.path_noise(stored_run("on"), stored_run("off"), noise.reference_thermal(CASES / "noise_ref.txt"))
    assert path.white_ohm == near(3.0, 1e-3)
    assert path.shunt_density == near(noise.thermal(ROOM)/100e3, 0.01)
    assert np.median(path.capacitance) == near(150e-12, 1e-3)
    assert path.misfit < 0.01


def scaled_copy(tmp_path, factor):
    lines = (CASES / "noise_path_on_noise.txt").read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        frequency, onoise, inoise = (float(field) for field in line.split())
        rows.append(f" {frequency:.15e}  {onoise*math.sqrt(factor):.15e}  {inoise*math.sqrt(factor):.15e}")
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_factor_of_two_in_density_is_caught(tmp_path):
    four_kt = noise.thermal(ROOM)
    plain = noise.path_noise(stored_run("on"), stored_run("off"), four_kt)
    doubled_run = noise.port_run(CASES / "noise_path_on_ac.txt", scaled_copy(tmp_path, 2.0), "v(on)")
    doubled = noise.path_noise(doubled_run, stored_run("off"), four_kt)
    assert doubled.white_ohm/plain.white_ohm == near(2.0, 1e-3)


def test_swapped_states_fail():
    with pytest.raises(NoiseError, match="does not conduct"):
        noise.path_noise(stored_run("off"), stored_run("on"), noise.thermal(ROOM))


def test_noise_from_another_port_fails():
    with pytest.raises(NoiseError, match="differs from the ac run"):
        noise.port_run(CASES / "noise_path_off_ac.txt", CASES / "noise_path_on_noise.txt", "v(off)")


def test_different_sweeps_fail(tmp_path):
    lines = (CASES / "noise_path_on_noise.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(NoiseError, match="frequency points"):
        noise.port_run(CASES / "noise_path_on_ac.txt", tmp_path / "short.txt", "v(on)")


def test_colored_noise_that_fits_nothing_fails():
    run = stored_run("off")
    frequency = run.frequency
    admittance = run.admittance + 2j*math.pi*frequency*150e-12 + 1e-4
    rn = 3.0*(frequency/frequency[0])**1.5
    on = PortRun(frequency, admittance, run.current_density + noise.thermal(ROOM)*rn*abs(admittance - run.admittance)**2)
    with pytest.raises(NoiseError, match="misfit"):
        noise.path_noise(on, run, noise.thermal(ROOM))


@pytest.mark.parametrize("name, message", [
    ("noise_garbled.txt", "unreadable line"),
    ("noise_nan.txt", "not finite"),
    ("noise_columns.txt", "expected frequency onoise_spectrum inoise_spectrum"),
    ("noise_missing.txt", "no such file"),
])
def test_bad_noise_output_fails(name, message):
    with pytest.raises(NoiseError, match=message):
        noise.read_noise(CASES / name)


def test_empty_noise_output_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(NoiseError, match="empty"):
        noise.read_noise(tmp_path / "empty.txt")
    (tmp_path / "header.txt").write_text(" frequency onoise_spectrum inoise_spectrum\n")
    with pytest.raises(NoiseError, match="no data rows"):
        noise.read_noise(tmp_path / "header.txt")


def path_with(white, shunt=1e-24, series=None):
    frequency = np.array([1e6, 2e6])
    series = white if series is None else series
    return PathNoise(frequency, np.full(2, white), np.full(2, series), np.full(2, 150e-12), white, shunt, 0.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_path_in_both_orders(order):
    values = {"a": path_with(3.1), "b": path_with(3.4)}
    paths = {name: values[name] for name in order}
    assert noise.worst_path(paths) == ("b", 3.4)


# Coupling and kit resistors

def write_coupling(path, matrix, frequencies=(0.999e9, 1.0e9, 1.001e9)):
    names = ["frequency"]
    columns = []
    for column in range(4):
        for row in range(4):
            names += [f"v{column}{row}#branch"]*2
            # a source's branch current is the negative of the current into the block
            columns += [-matrix[row, column].real, -matrix[row, column].imag]
    lines = [" ".join(names)]
    for f in frequencies:
        lines.append(" ".join(f"{value:.15e}" for value in (f, *columns)))
    path.write_text("\n".join(lines) + "\n")


def test_coupling_matrix_is_read_back(tmp_path):
    rng = np.random.default_rng(7)
    matrix = rng.normal(size=(4, 4)) + 1j*rng.normal(size=(4, 4))
    write_coupling(tmp_path / "ac.txt", matrix)
    assert noise.coupling_admittance(tmp_path / "ac.txt", 1.0e9) == near(matrix, 1e-12)
    with pytest.raises(NoiseError, match="no single row"):
        noise.coupling_admittance(tmp_path / "ac.txt", 1.2e9)


def test_predicted_port_noise_of_a_shunt_resistor():
    matrix = np.zeros((4, 4), dtype=complex)
    matrix[1, 1] = 1/2000
    expected = noise.thermal(ROOM)/2000*(1/(1/2000 + 1/50))**2
    assert noise.predicted_port_noise(matrix, noise.thermal(ROOM), "n1") == near(expected, 1e-12)
    assert noise.predicted_port_noise(matrix, noise.thermal(ROOM), "n2") == 0


def resistor_run(ohms, density_scale):
    frequency = np.array([0.999e9, 1e9, 1.001e9])
    admittance = np.full(3, 1/ohms + 1e-3j)
    return PortRun(frequency, admittance, density_scale*noise.thermal(ROOM)/ohms*np.ones(3))


def test_thermal_kit_resistor_passes():
    assert noise.poly_ratio(resistor_run(2000.0, 1.0), noise.thermal(ROOM), "rppd") == near(1.0, 1e-9)


@pytest.mark.parametrize("scale", [0.0, 0.5, 2.0])
def test_silent_or_wrong_kit_resistor_fails(scale):
    with pytest.raises(NoiseError, match="thermal noise of its own loss"):
        noise.poly_ratio(resistor_run(2000.0, scale), noise.thermal(ROOM), "rppd")


# Decks

def test_core_deck_holds_one_path_on():
    text = noise.core_deck("t", (".param vdd=1.2",), (Path("/x/core.sp"),), 2)
    assert "Vg2 g2 0 0" in text
    for k in (0, 1, 3):
        assert f"Vg{k} g{k} 0 {{vdd}}" in text
    assert "Xcore n1 n2 g0 g1 g2 g3 vdd 0 core" in text
    assert "R1 p1 n1 50 noisy=0" in text and "R2 p2 n2 50 noisy=0" in text
    assert "Rref ref 0 1000\n" in text
    assert "set num_threads=1" in text and "option sparse" in text
    assert text.count("setplot previous") == 3


def test_core_deck_with_every_path_off():
    text = noise.core_deck("t", (), (), None)
    for k in range(4):
        assert f"Vg{k} g{k} 0 {{vdd}}" in text


def test_coupling_deck_has_range_high_and_three_points():
    text = noise.coupling_deck("t", (), ())
    assert "Xc0 c00 c01 c02 c03 vdd 0 0 0 0 vdd vdd 0 coupling" in text
    assert "Xcn q0 q1 q2 q3 vdd 0 0 0 0 vdd vdd 0 coupling" in text
    coded = noise.coupling_deck("t", (), (), band=9)
    assert "Xc3 c30 c31 c32 c33 vdd vdd 0 0 vdd vdd vdd 0 coupling" in coded
    assert "ac lin 3 999000000 1001000000" in text
    for model in noise.POLY_MODELS:
        assert f"X{model} k{model} 0 0 {model}" in text


# Logs

@pytest.mark.parametrize("text, message", [
    ("Note: Transient op started\n", "Transient op started"),
    ("Error: no such vector onoise_spectrum\n", "no such vector"),
    ("Warning: singular matrix:  check node n1\n", "singular matrix"),
])
def test_bad_log_fails(tmp_path, text, message):
    (tmp_path / "run.log").write_text("Circuit: * t\n" + text)
    with pytest.raises(NoiseError, match=message):
        noise.check_log(tmp_path, 0)


def test_klu_and_exit_code_fail(tmp_path):
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\n")
    with pytest.raises(NoiseError, match="KLU"):
        noise.check_log(tmp_path, 0)
    (tmp_path / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(NoiseError, match="code 1"):
        noise.check_log(tmp_path, 1)
    with pytest.raises(NoiseError, match="missing"):
        noise.check_log(tmp_path / "none", 0)


def test_spectral_plot_check():
    good = "spectral plot noise2: Noise Spectral Density Curves\nspectral plot noise4: Noise Spectral Density Curves\n"
    noise.check_spectral_plots(good, "log", 2)
    with pytest.raises(NoiseError, match="not from spectral densities"):
        noise.check_spectral_plots(good.replace("noise4: Noise Spectral Density Curves", "ac1: AC Analysis"), "log", 2)
    with pytest.raises(NoiseError, match="same plot"):
        noise.check_spectral_plots(good.replace("noise4", "noise2"), "log", 2)
    with pytest.raises(NoiseError, match="expected 3"):
        noise.check_spectral_plots(good, "log", 3)


def test_operating_point_and_temperature():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nv(n1) = 4.4e-05\nv(n2) = 4.4e-05\n"
    assert noise.run_temperature(text, "log") == 27.0
    assert noise.operating_point(text, "log")["n1"] == near(4.4e-5, 1e-9)
    with pytest.raises(NoiseError, match="not near 0 V"):
        noise.operating_point(text.replace("v(n2) = 4.4e-05", "v(n2) = 0.6"), "log")
    with pytest.raises(NoiseError, match="no operating point of n1"):
        noise.operating_point("v(n2) = 0\n", "log")
    with pytest.raises(NoiseError, match="several temperatures"):
        noise.run_temperature(text + "Doing analysis at TEMP = 85.000000\n", "log")


# Command line and simulation

@pytest.fixture
def kit(tmp_path, monkeypatch):
    init = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* kit start-up\noption klu\nosdi 'psp103.osdi'\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return init


def test_prepare_drops_klu(tmp_path, kit):
    noise.prepare(tmp_path / "run", "* t\n.end\n")
    init = (tmp_path / "run" / ".spiceinit").read_text()
    assert "klu" not in init.lower()
    assert "osdi 'psp103.osdi'" in init and "set num_threads=1" in init


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    monkeypatch.setenv("PATH", f"{folder}:{__import__('os').environ['PATH']}")
    return program


@pytest.mark.parametrize("script", [
    "echo 'Note: Transient op started'",
    "echo 'Error: no such vector onoise_spectrum'",
    "exit 3",
])
def test_failed_simulation_fails(tmp_path, kit, fake_ngspice, script):
    fake_ngspice.write_text(f"#!/bin/sh\n{script}\n")
    fake_ngspice.chmod(0o755)
    with pytest.raises(NoiseError):
        noise.run_decks({tmp_path / "one": "* t\n.end\n", tmp_path / "two": "* t\n.end\n"})


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "spice").mkdir(parents=True)
    (root / "design").mkdir()
    ports = {"dawnotch": "RFIN RFOUT CKP CKN RANGE EN VDD VSS", "core": "N1 N2 G0 G1 G2 G3 VDD VSS",
             "bank": "N S0 S1 S2 S3 VDD VSS", "coupling": "RFIN N1 N2 RFOUT RANGE VDD VSS"}
    for name, pins in ports.items():
        (root / "spice" / f"{name}.sp").write_text(f"* {name}\n.subckt {name} {pins}\n.ends {name}\n")
    shutil.copy(CASES / "network_good.toml", root / "design" / "network.toml")
    shutil.copy(CASES / "bands_good.toml", root / "design" / "bands.toml")
    return root


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    folder = tmp_path / "corner"
    folder.mkdir()
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text("* cells\n.subckt bank N S0 S1 S2 S3 VDD VSS\n.ends bank\n")
    for name, value in {"SIGNOFF_HEADER": folder / "header.spice", "SIGNOFF_NETLIST": folder / "cells.spice",
                        "SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
                        "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, str(value))
    return folder


def test_signoff_setup_takes_bank_from_the_netlist(project, signoff):
    setup, base = noise.signoff_setup(project, project / "design" / "network.toml")
    names = [path.name for path in setup.includes]
    assert names[0] == "cells.spice"
    assert "bank.sp" not in names and "core.sp" in names and "coupling.sp" in names
    assert base == signoff.resolve()
    assert setup.temperature == 27.0


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_bench_without_signoff_variable_fails(project, signoff, monkeypatch, capsys, missing):
    monkeypatch.delenv(missing)
    assert noise.main(["--bench", "--root", str(project)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{missing} is not set" in captured.err


def test_bench_without_network_file_fails(project, signoff, capsys):
    (project / "design" / "network.toml").unlink()
    assert noise.main(["--bench", "--root", str(project)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such network file" in captured.err


def test_bench_with_failed_block_simulations_fails(project, signoff, monkeypatch, capsys):
    def failed(setup, folder, lo_hz, vdd):
        raise blocks_module.BlockError("ngspice exited with code 1 in gates_1000")

    monkeypatch.setattr(noise.blocks, "network", failed)
    assert noise.main(["--bench", "--root", str(project)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "gates_1000" in captured.err


def test_corner_network_comes_from_the_block_simulations(project, signoff, monkeypatch, folding_network):
    calls = []
    monkeypatch.setattr(noise.blocks, "network",
                        lambda setup, folder, lo_hz, vdd: calls.append((setup, folder, lo_hz, vdd)) or folding_network)
    setup, base = noise.signoff_setup(project, project / "design" / "network.toml")
    assert noise.corner_network(setup, base) is folding_network
    assert calls == [(setup, base / "blocks", noise.LO_BENCH, 1.2)]


def test_bench_without_coupling_fails(project, signoff, capsys):
    (project / "spice" / "coupling.sp").unlink()
    assert noise.main(["--bench", "--root", str(project)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no subcircuit coupling" in captured.err


# Coupling noise above thermal

def test_coupling_excess_is_read_and_bounded():
    assert noise.coupling_excess(1.16e-18, 1.0e-18, "coupling at N1") == pytest.approx(1.16)
    with pytest.raises(NoiseError, match="outside 0.95 to 1.5"):
        noise.coupling_excess(0.8e-18, 1.0e-18, "coupling at N1")
    with pytest.raises(NoiseError, match="outside 0.95 to 1.5"):
        noise.coupling_excess(2.0e-18, 1.0e-18, "coupling at N2")
    with pytest.raises(NoiseError, match="no loss"):
        noise.coupling_excess(1.0e-18, 0.0, "coupling at N2")


def test_coupling_excess_scales_only_the_coupling_noise():
    net = noise.NoiseNetwork(("a", "b"))
    net.resistor("a", None, 50.0, noise.T0, "source")
    net.resistor("b", None, 50.0, noise.T0, "load")
    matrix = np.array([[1e-3, -1e-3], [-1e-3, 1e-3]])
    net.block(("a", "b"), matrix, noise.T0, "coupling", excess=1.25)
    other = noise.NoiseNetwork(("a", "b"))
    other.resistor("a", None, 50.0, noise.T0, "source")
    other.resistor("b", None, 50.0, noise.T0, "load")
    other.block(("a", "b"), matrix, noise.T0, "coupling")
    scaled, plain = net.output_noise("b"), other.output_noise("b")
    assert scaled["coupling"] == pytest.approx(1.25*plain["coupling"])
    assert scaled["source"] == pytest.approx(plain["source"])
