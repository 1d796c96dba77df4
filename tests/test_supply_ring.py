# Supply ring study
import re
from pathlib import Path

import numpy as np
import pytest

from dawnotch import supply_ring

ROOT = Path(__file__).parents[1]

REPORT = """core_area_mm2 = 0.2853 (2129.3 x 134.0 um)
rail_vdd_ohm = 0.292 per row end (two outer edges in parallel)
rail_vss_ohm = 0.410 per row end (strap 0.386)
rails_ohm = 0.701 (VDD plus VSS per row end)
snubber_wiring_ohm = 0.523 (a branch's drawn wiring and poly gates)
"""

CORE = """* core
.subckt core N1 VDD VSS
XMd1 VDD DAMP1 VDD VDD sg13_lv_pmos w=10u l=1u
XMd2 VDD DAMP2 VDD VDD sg13_lv_pmos w=10u l=1u
XRd1 DAMP1 VSS VSS rsil w=20u l=2u
XRd2 DAMP2 VSS VSS rsil w=20u l=2u
.ends core
"""


def test_report_gives_the_rails(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text(REPORT)
    assert supply_ring.read_report(path) == supply_ring.Rails(vdd=0.292, vss=0.410, wiring=0.523)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        supply_ring.read_report(tmp_path / "report.txt")


def test_report_without_a_rail_fails(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text(REPORT.replace("rail_vss_ohm", "rail_ohm"))
    with pytest.raises(ValueError, match="rail_vss_ohm"):
        supply_ring.read_report(path)


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text(REPORT.replace("0.292", "0.2x2"))
    with pytest.raises(ValueError, match="not a number"):
        supply_ring.read_report(path)


@pytest.mark.parametrize("text", ["1,2", "1,2,x", "1,-2,3"])
def test_garbled_rails_fail(text):
    with pytest.raises(ValueError):
        supply_ring.parse_rails(text)


def test_rails_put_each_row_end_behind_its_straps():
    text = supply_ring.add_rails(CORE, supply_ring.Rails(0.3, 0.4, 0.5))
    assert "XMd1 VDD_left XMd1_gate VDD_left VDD_left " in text
    assert "XMd2 VDD_right XMd2_gate VDD_right VDD_right " in text
    assert "XRd1 DAMP1 VSS_left VSS rsil" in text and "XRd2 DAMP2 VSS_right VSS rsil" in text
    assert "Rwiring_XMd1 XMd1_gate DAMP1 0.5" in text
    assert "Rrail_vdd_left VDD_left VDD 0.3" in text and "Rrail_vss_right VSS_right VSS 0.4" in text
    assert text.rstrip().endswith(".ends core")


def test_rails_fail_on_an_odd_decoupling():
    text = re.sub(r"(?m)^XMd2 .*\n", "", CORE)
    with pytest.raises(ValueError, match="not an even number"):
        supply_ring.add_rails(text, supply_ring.Rails(0.3, 0.4, 0.5))


def test_rails_fail_on_a_gate_without_its_snubber():
    text = re.sub(r"(?m)^XRd2 .*\n", "", CORE)
    with pytest.raises(ValueError, match="reaches 0 snubbers"):
        supply_ring.add_rails(text, supply_ring.Rails(0.3, 0.4, 0.5))


def test_core_copy_pairs_the_project_decoupling_by_row_end(tmp_path):
    rails = supply_ring.Rails(0.3, 0.4, 0.5)
    text = (supply_ring.core_copy(ROOT, tmp_path, snubber=True, rails=rails) / "core.sp").read_text()
    assert re.findall(r"(?m)^XMd\d+ (\S+)", text) == ["VDD_left", "VDD_left", "VDD_right", "VDD_right"]
    assert re.findall(r"(?m)^XRd\d+ \S+ (\S+)", text) == ["VSS_left", "VSS_left", "VSS_right", "VSS_right"]


def test_ring_of_a_known_decay():
    time = np.arange(0, 40e-9, 5e-12)
    signal = 2e-3 + 1e-6*time/1e-9 + 5e-3*np.exp(-time/9.5e-9)*np.cos(2*np.pi*490e6*time + 0.3)
    frequency, quality = supply_ring.ring(time, signal)
    assert frequency == pytest.approx(490e6, rel=0.01)
    assert quality == pytest.approx(np.pi*490e6*9.5e-9, rel=0.03)


def test_ring_fails_without_a_decay():
    time = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(ValueError, match="does not decay"):
        supply_ring.ring(time, np.exp(time/20e-9)*np.sin(2*np.pi*500e6*time))


def test_ring_fails_on_a_flat_or_garbled_signal():
    time = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(ValueError, match="no ring"):
        supply_ring.ring(time, np.exp(-time/1e-9))
    signal = np.sin(2*np.pi*500e6*time)
    signal[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        supply_ring.ring(time, signal)


def test_rails_of_zero_leave_the_core_as_drawn():
    text = supply_ring.add_rails(CORE, supply_ring.Rails(0, 0, 0))
    assert "XMd1 VDD DAMP1 VDD VDD " in text and "XRd2 DAMP2 VSS VSS rsil" in text
    assert not re.search(r"(?m)^R", text)


def test_ring_ignores_numerical_noise():
    time = np.arange(0, 40e-9, 5e-12)
    noise = np.random.default_rng(7).normal(0, 5e-8, time.size)
    signal = 1.2 + 3e-3*np.exp(-time/1.1e-9)*np.cos(2*np.pi*460e6*time) + noise
    frequency, quality = supply_ring.ring(time, signal)
    assert frequency == pytest.approx(460e6, rel=0.02)
    assert quality == pytest.approx(np.pi*460e6*1.1e-9, rel=0.05)


def test_deck_starts_the_decoupling_charged_behind_its_straps(tmp_path, monkeypatch):
    monkeypatch.setenv("DAWNOTCH_SUPPLY", "package")
    text = supply_ring.deck(ROOT, tmp_path, 0.6e9, 40e-9, True, supply_ring.Rails(0.3, 0.4, 0.5))
    assert ".ic v(xdut.xcore.vdd_left)={vdd} v(xdut.xcore.vdd_right)={vdd}" in text.splitlines()
    bare = supply_ring.deck(ROOT, tmp_path, 0.6e9, 40e-9, True, supply_ring.Rails(0, 0.4, 0.5))
    assert "xcore.vdd_left" not in bare
