# Merged core against its extracted fingers
import pytest

from dawnotch import fingers

EXTRACTED = """* core, extracted by Magic
.subckt core N1 N2 G0 G1 G2 G3 VDD VSS
X0 N1 s1_0 xbank1_b0 VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
.ends core
"""


def log(values):
    return "\n".join(f"capacitance {net} {state} {merged:g} {copy:g}" for (net, state), (merged, copy) in values.items())


def complete(merged=100e-15, copy=100e-15):
    return {(net, state): (merged, copy) for state in fingers.STATES for net in fingers.GATE_NETS + fingers.NODE_NETS}


def test_fingers_copy_renames_the_core():
    text = fingers.fingers_copy(EXTRACTED)
    assert ".subckt core_fingers N1 N2 G0" in text and text.rstrip().endswith(".ends core_fingers")
    assert "X0 N1 s1_0 xbank1_b0 VSS sg13_lv_nmos" in text
    with pytest.raises(fingers.FingersError, match="no subcircuit core"):
        fingers.fingers_copy(EXTRACTED.replace(".subckt core ", ".subckt bank "))
    with pytest.raises(fingers.FingersError, match="no '.ends core'"):
        fingers.fingers_copy(EXTRACTED.replace(".ends core", ".ends"))


def test_deck_drives_each_net_of_both_cores():
    text = fingers.deck((".include header.lib",), "/run/merged.spice", "/run/core_fingers.spice")
    assert "xmerged mn1 mn2 mg0 mg1 mg2 mg3 vdd 0 core" in text
    assert "xfingers fn1 fn2 fg0 fg1 fg2 fg3 vdd 0 core_fingers" in text
    # switch gates sit opposite to G, storage nodes at 0 V
    assert "Vms1_0 xmerged.s1_0 0 dc {vdd*(1-state)} ac 0" in text
    assert "Vfxbank2_b0 xfingers.xbank2_b0 0 dc 0 ac 0" in text
    assert text.count("ac lin 1 100000000 100000000") == 2 * len(fingers.GATE_NETS + fingers.NODE_NETS)


def test_worst_error_known_answer():
    values = complete()
    values[("s1_0", "off")] = (245.79e-15, 334.02e-15)
    values[("n1", "on")] = (861e-15, 860e-15)
    found = fingers.read_capacitances(log(values), "log")
    error, net, state = fingers.worst_error(found, fingers.GATE_NETS)
    assert (net, state) == ("s1_0", "off") and error == pytest.approx(-26.414, abs=1e-3)
    error, net, state = fingers.worst_error(found, fingers.NODE_NETS)
    assert (net, state) == ("n1", "on") and error == pytest.approx(100/860, rel=1e-3)


@pytest.mark.parametrize("first, second", [((90e-15, 100e-15), (103e-15, 100e-15)),
                                           ((103e-15, 100e-15), (90e-15, 100e-15))])
def test_worst_error_takes_the_larger_in_either_order(first, second):
    values = complete()
    values[("g0", "on")], values[("s2_0", "off")] = first, second
    error, _, _ = fingers.worst_error(values, fingers.GATE_NETS)
    assert error == pytest.approx(-10.0)


def test_missing_or_garbled_capacitance_fails():
    values = complete()
    del values[("xbank2_b0", "off")]
    with pytest.raises(fingers.FingersError, match="no capacitance of xbank2_b0 off"):
        fingers.read_capacitances(log(values), "log")
    with pytest.raises(fingers.FingersError, match="not a positive number"):
        fingers.read_capacitances(log(complete(copy=-1e-15)), "log")
    with pytest.raises(fingers.FingersError, match="unreadable"):
        fingers.read_capacitances(log(complete()).replace("1e-13", "1e-1x", 1), "log")
    with pytest.raises(fingers.FingersError, match="appears twice"):
        fingers.read_capacitances(log(complete()) + "\ncapacitance g0 on 1e-13 1e-13", "log")


def test_bench_without_the_extraction_fails(tmp_path, monkeypatch, capsys):
    setup = fingers.tb.Setup(lo=1e9, range_name="hi", lp=27.7e-9, header=(), includes=(tmp_path / "merged.spice",))
    monkeypatch.setattr(fingers.tb, "signoff_setup", lambda root, lp: (setup, tmp_path / "run"))
    assert fingers.main(["--bench", "--root", str(tmp_path)]) == 1
    assert "core.spice is missing" in capsys.readouterr().err
