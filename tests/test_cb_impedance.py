# Impedance of one C_B
import math

import pytest

from dawnotch import cb_impedance

BANK = """* bank
.subckt bank N S0 S1 S2 S3 VDD VSS
XP0 VDD B0 VDD VDD sg13_lv_pmos w=12297.6u l=1u ng=288 ad=2336.5p as=2466.3p pd=12407u ps=13096.3u rfmode=1
.ends bank
"""

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
"""


def write_point(path, frequency, impedances):
    fields = [f"{frequency:.12g}"]
    for impedance in impedances:
        current = -1/impedance
        fields += [f"{current.real:.12g}", f"{current.imag:.12g}"]
    path.write_text(" ".join(fields) + "\n")


def test_sizes_without_rfmode():
    sizes = cb_impedance.capacitor_sizes(BANK)
    assert "rfmode" not in sizes and "ng" not in sizes
    parameters = dict(field.split("=") for field in sizes.split())
    # 288 fingers of 42.7 um, each with its share of the junctions
    assert parameters["l"] == "1u" and parameters["m"] == "288"
    assert float(parameters["w"]) == pytest.approx(42.7e-6)
    assert float(parameters["ad"]) == pytest.approx(2336.5e-12/288)
    assert float(parameters["ps"]) == pytest.approx(13096.3e-6/288)
    with pytest.raises(cb_impedance.ImpedanceError, match="not a number"):
        cb_impedance.capacitor_sizes(BANK.replace("ng=288", "ng=many"))
    with pytest.raises(cb_impedance.ImpedanceError, match="no pMOS capacitor"):
        cb_impedance.capacitor_sizes(BANK.replace("XP0", "XQ0"))
    with pytest.raises(cb_impedance.ImpedanceError, match="has no l"):
        cb_impedance.capacitor_sizes(BANK.replace(" l=1u", ""))


def test_corners_from_the_limits():
    assert cb_impedance.corners(LIMITS) == {"tt": ("mos_tt", 1.2, 27.0), "ss_hot": ("mos_ss", 1.08, 85.0)}
    with pytest.raises(cb_impedance.ImpedanceError, match="no process"):
        cb_impedance.corners(LIMITS.replace('"ss"', '"nokit"'))
    with pytest.raises(cb_impedance.ImpedanceError, match="no \\[\\[corner\\]\\]"):
        cb_impedance.corners("")


def test_known_impedance(tmp_path):
    # 0.2 ohm and 150 pF at 1 GHz, against the quasi-static 153 pF alone
    frequency = 1e9
    reactance = 1/(2*math.pi*frequency*150e-12)
    quasi = complex(0, -1/(2*math.pi*frequency*153e-12))
    write_point(tmp_path/"point.txt", frequency, [quasi, complex(0.2, -reactance)])
    found = cb_impedance.read_point(tmp_path/"point.txt", frequency)
    assert found[1].real == pytest.approx(0.2, rel=1e-6) and found[1].imag == pytest.approx(-reactance, rel=1e-6)
    assert cb_impedance.capacitance(found[1], frequency) == pytest.approx(150e-12, rel=1e-6)
    assert cb_impedance.capacitance(found[0], frequency) == pytest.approx(153e-12, rel=1e-6)
    assert "0.200 - j1.061 | 150.0" in cb_impedance.table({"tt": {frequency: found}})


def test_bad_points_fail(tmp_path):
    with pytest.raises(cb_impedance.ImpedanceError, match="missing"):
        cb_impedance.read_point(tmp_path/"none.txt", 1e9)
    (tmp_path/"short.txt").write_text("1e9 0.1 0.2\n")
    with pytest.raises(cb_impedance.ImpedanceError, match="one row"):
        cb_impedance.read_point(tmp_path/"short.txt", 1e9)
    write_point(tmp_path/"moved.txt", 1e8, [1 - 1j, 1 - 1j])
    with pytest.raises(cb_impedance.ImpedanceError, match="expected 1e\\+09"):
        cb_impedance.read_point(tmp_path/"moved.txt", 1e9)
    (tmp_path/"zero.txt").write_text("1e9 0 0 0.1 0.2\n")
    with pytest.raises(cb_impedance.ImpedanceError, match="no finite current"):
        cb_impedance.read_point(tmp_path/"zero.txt", 1e9)
