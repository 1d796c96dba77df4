# Block simulation tests
import math

import numpy as np
import pytest

from dawnotch import blocks, model, network

LO = 1.0e9


def square_gates(lo=LO, gap_s=20e-12, high=1.2):
    """Eight gates, each high for a quarter period less the gap, bank 2 a copy of bank 1."""
    period = 1/lo
    t = np.arange(blocks.SAMPLES)*period/blocks.SAMPLES
    columns = []
    for k in range(blocks.PATHS):
        start = k*period/4 + gap_s/2
        stop = (k + 1)*period/4 - gap_s/2
        columns.append(np.where((t >= start) & (t < stop), high, 0.0))
    return np.column_stack(columns + columns)


def storage_readings(cb_f, cb_ohm, hold_ohm):
    """Probe currents at the storage node for C_B with a series resistance and a hold resistor."""
    readings = {}
    for name, frequency in (("store_hold", blocks.HOLD_HZ), ("store", blocks.STORAGE_HZ),
                            ("store_series", blocks.SERIES_HZ)):
        w = 2*math.pi*frequency
        readings[name] = -(1j*w*cb_f/(1 + 1j*w*cb_f*cb_ohm) + 1/hold_ohm)
    w = 2*math.pi*blocks.SERIES_HZ
    readings["channel"] = -1/(cb_ohm + 1/(1j*w*cb_f))
    return readings


@pytest.mark.parametrize("cb_f, cb_ohm, hold_ohm", [(151e-12, 0.3, 12e3), (40e-12, 2.5, 3e3), (151e-12, 0.0, 12e3)])
def test_storage_recovers_capacitance_series_and_hold(cb_f, cb_ohm, hold_ohm):
    readings = storage_readings(cb_f, cb_ohm, hold_ohm)
    cb, series, hold = blocks.storage(readings["store_hold"], readings["store"], readings["store_series"], "log")
    assert cb == pytest.approx(cb_f, rel=1e-4)
    assert series == pytest.approx(cb_ohm, abs=1e-4)
    assert hold == pytest.approx(hold_ohm, rel=1e-3)


def test_channel_resistance_is_the_real_part_of_the_copy():
    readings = storage_readings(150e-12, 0.23, 1e18)
    assert blocks.channel_resistance(readings["channel"], "log") == pytest.approx(0.23, abs=1e-9)
    with pytest.raises(blocks.BlockError, match="in series"):
        blocks.channel_resistance(storage_readings(150e-12, -2.0, 1e18)["channel"], "log")
    with pytest.raises(blocks.BlockError, match="no current"):
        blocks.channel_resistance(0j, "log")


def test_storage_with_a_negative_series_resistance_fails():
    readings = storage_readings(151e-12, -1.0, 12e3)
    with pytest.raises(blocks.BlockError, match="in series"):
        blocks.storage(readings["store_hold"], readings["store"], readings["store_series"], "log")


def test_period_samples_take_the_last_period_on_the_clock_zero():
    period = 1/LO
    time = np.linspace(8*period, 10*period, 2001)
    wave = np.column_stack([np.cos(2*math.pi*LO*time + k) for k in range(8)])
    samples, drift = blocks.period_samples(time, wave, LO)
    assert samples.shape == (blocks.SAMPLES, 8)
    expected = np.cos(2*math.pi*np.arange(blocks.SAMPLES)/blocks.SAMPLES + 3)
    assert np.max(np.abs(samples[:, 3] - expected)) < 1e-3
    assert drift < 1e-3


def test_period_samples_need_two_periods():
    period = 1/LO
    time = np.linspace(9.5*period, 10*period, 200)
    with pytest.raises(blocks.BlockError, match="not over two periods"):
        blocks.period_samples(time, np.zeros((200, 8)), LO)


def test_conductance_follows_the_sweep_and_refuses_a_gate_outside_it():
    sweep_v = np.linspace(-0.3, 1.5, 181)
    sweep_s = np.clip(sweep_v - 0.4, 0, None)
    assert blocks.conductance(np.array([0.0, 0.9]), sweep_v, sweep_s) == pytest.approx([0.0, 0.5])
    with pytest.raises(blocks.BlockError, match="outside the swept"):
        blocks.conductance(np.array([1.6]), sweep_v, sweep_s)


def test_threshold_gap_reads_the_gap_between_neighbours():
    gap = blocks.threshold_gap(square_gates(gap_s=20e-12), 0.6, LO)
    step = 1/LO/blocks.SAMPLES
    assert abs(gap - 20e-12) <= 2*step


def test_threshold_gap_fails_on_a_gate_that_never_switches():
    gates = square_gates()
    gates[:, 2] = 0.0
    with pytest.raises(blocks.BlockError, match="crosses the switch threshold"):
        blocks.threshold_gap(gates, 0.6, LO)


def test_threshold_from_the_sweep():
    sweep_v = np.linspace(-0.3, 1.5, 901)
    sweep_s = 1e-2*np.clip(sweep_v - 0.4, 0, None)
    level = 100e-9*200/0.13/50e-3
    vt = blocks.threshold(sweep_v, sweep_s, "sg13_lv_nmos w=200u l=0.13u ng=40")
    assert vt == pytest.approx(0.4 + level/1e-2, abs=2e-3)


def test_values_are_parsed_and_a_repeat_fails():
    values = blocks.parse_values("value store -1.5e-05 -9.6e-03\nnoise\nvalue y_x 1 2\n", "log")
    assert values["store"] == complex(-1.5e-05, -9.6e-03)
    with pytest.raises(blocks.BlockError, match="appears twice"):
        blocks.parse_values("value a 1 2\nvalue a 1 2\n", "log")


def test_missing_value_fails():
    with pytest.raises(blocks.BlockError, match="no value core_a_n1"):
        blocks.need({}, "core_a_n1", "log")


def test_switch_device_is_read_from_the_bank(tmp_path):
    (tmp_path/"spice").mkdir()
    (tmp_path/"spice"/"bank.sp").write_text("* bank\nXM0 N S0 B0 VSS sg13_lv_nmos w=200u l=0.13u ng=40\n")
    assert blocks.switch_device(tmp_path) == "sg13_lv_nmos w=200u l=0.13u ng=40"
    (tmp_path/"spice"/"bank.sp").write_text("* bank\n")
    with pytest.raises(blocks.BlockError, match="no switch XM0"):
        blocks.switch_device(tmp_path)


def test_storage_node_is_flat_in_an_extracted_core(tmp_path):
    flat = tmp_path/"flat.spice"
    flat.write_text(".subckt core N1 N2\nXM0 N1 s1_0 xbank1_b0 VSS sg13_lv_nmos\n.ends\n")
    nested = tmp_path/"nested.spice"
    nested.write_text(".subckt core N1 N2\nXbank1 N1 S1_0 bank\n.ends\n")
    assert blocks.storage_node(flat) == "xbank1_b0"
    assert blocks.storage_node(nested) == "xbank1.b0"


def test_parameters_round_trip_through_the_model(tmp_path):
    values = network.load("design/network.toml", "hi")
    setting = blocks.Setting("1000", LO, "hi", 10, values["lp_h"])
    w = 2*math.pi*LO
    c = np.zeros((4, 4))
    for i, j, value in ((0, 1, values["cc1_f"]), (1, 2, values["cc_f"]), (2, 3, values["cc2_f"])):
        network.stamp(c, i, j, value)
    readings = {}
    for i, port in enumerate(blocks.PORTS):
        for j, driven in enumerate(blocks.PORTS):
            readings[f"y_1000_{port}_{driven}"] = -1j*w*c[i, j]
    for copy, index in (("a", 1), ("b", 2)):
        for node, row in (("n1", 1), ("n2", 2)):
            readings[f"core_{copy}_{node}"] = -1j*2*math.pi*blocks.CORE_HZ*(values["cnode_f"] if row == index else 0.0)
    readings.update(storage_readings(values["cb_f"], 0.3, 12e3))
    sweep_v = np.linspace(-0.3, 1.5, 901)
    sweep_s = np.clip(sweep_v - 0.4, 0, None)/0.8/values["rsw_ohm"]
    tables = blocks.parameters(setting, square_gates(), sweep_v, sweep_s, readings, "log", "tt")
    path = tmp_path/"parameters.toml"
    blocks.write_parameters(path, tables)
    net = model.load(path)
    assert net.cb_f == pytest.approx(values["cb_f"])
    assert net.hold_ohm == pytest.approx(12e3)
    assert net.cb_ohm == pytest.approx(0.3)
    assert net.c[1, 1] == pytest.approx(values["cc1_f"] + values["cc_f"] + values["cnode_f"])
    assert net.c[0, 3] == pytest.approx(0.0, abs=1e-18)
    assert abs(net.spectra[0][0][net.spectra[0][0].size//2]) == pytest.approx((0.25 - 20e-12*LO)/values["rsw_ohm"], rel=0.02)


def test_implausible_storage_capacitance_fails():
    setting = blocks.Setting("1000", LO, "hi", 10, 27e-9)
    readings = {f"y_1000_{p}_{d}": 0j for p in blocks.PORTS for d in blocks.PORTS}
    readings.update({f"core_{c}_{n}": 0j for c in "ab" for n in ("n1", "n2")})
    readings.update(storage_readings(1e-15, 0.0, 1e4))
    sweep_v = np.linspace(-0.3, 1.5, 10)
    with pytest.raises(blocks.BlockError, match="C_B of"):
        blocks.parameters(setting, square_gates(), sweep_v, np.ones(10), readings, "log", "tt")


def test_implausible_core_node_load_fails():
    setting = blocks.Setting("1000", LO, "hi", 10, 27e-9)
    readings = {f"y_1000_{p}_{d}": 0j for p in blocks.PORTS for d in blocks.PORTS}
    readings.update({f"core_{c}_{n}": 0j for c in "ab" for n in ("n1", "n2")})
    readings["core_a_n1"] = -1j*2*math.pi*blocks.CORE_HZ*50e-12
    readings.update(storage_readings(150e-12, 0.0, 1e4))
    sweep_v = np.linspace(-0.3, 1.5, 10)
    with pytest.raises(blocks.BlockError, match="the core loads n1"):
        blocks.parameters(setting, square_gates(), sweep_v, np.ones(10), readings, "log", "tt")
