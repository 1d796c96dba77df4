# Control logic flow bench
from pathlib import Path

import pytest

from dawnotch import flow

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC_REPORT = """  violation type: Short
    srcs: net12 net13
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
  violation type: Metal Spacing
    srcs: net4 net5
    bbox = ( 1.1, 2.2 ) - ( 1.3, 2.4 ) on Layer Metal3
"""

STA_OUTPUT = """Startpoint: settle_count[1]
            14.5294   slack (MET)
setup_slack = 14.5294
hold_slack = 0.3164
"""


def test_clean_route_counts_zero():
    assert flow.parse_drc(ROUTE_LOG, "") == 0


def test_last_count_and_antennas_add_up():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    log = log.replace("Found 0 net violations.", "Found 1 net violations.")
    assert flow.parse_drc(log, DRC_REPORT) == 3


@pytest.mark.parametrize("log, report, message", [
    ("", "", "no detailed-route violation count"),
    ("[INFO DRT-0199]   Number of violations = many.\n", "", "not a count"),
    (ROUTE_LOG, DRC_REPORT, "lists 2"),
    (ROUTE_LOG.replace("[INFO ANT-0002] Found 0 net violations.\n", ""), "", "no antenna check"),
])
def test_garbled_route_output_fails(log, report, message):
    with pytest.raises(flow.BenchError, match=message):
        flow.parse_drc(log, report)


def test_worst_of_setup_and_hold():
    assert flow.parse_slack(STA_OUTPUT) == pytest.approx(0.3164)
    negative = STA_OUTPUT.replace("setup_slack = 14.5294", "setup_slack = -0.2500")
    assert flow.parse_slack(negative) == pytest.approx(-0.25)


@pytest.mark.parametrize("text, message", [
    ("", "no setup_slack line"),
    ("setup_slack = 1.0\n", "no hold_slack line"),
    ("setup_slack = 1.0\nhold_slack = abc\n", "not a number"),
    ("setup_slack = 1.0\nhold_slack = 1e+30\n", "no path was timed"),
    ("setup_slack = 1.0\nsetup_slack = 2.0\nhold_slack = 1.0\n", "two setup_slack lines"),
])
def test_garbled_sta_output_fails(text, message):
    with pytest.raises(flow.BenchError, match=message):
        flow.parse_slack(text)


def test_sta_script_derates_and_reads_spef(tmp_path):
    (tmp_path / "6_final.spef").write_text("*SPEF\n")
    script = flow.sta_script(Path("/lib/slow.lib"), tmp_path, Path("/platform"))
    assert "set_timing_derate -early 0.95" in script
    assert "set_timing_derate -late 1.05" in script
    assert f"read_spef {tmp_path / '6_final.spef'}" in script
    assert script.count("read_liberty") == 1


def test_sta_script_estimates_without_spef(tmp_path):
    script = flow.sta_script(Path("/lib/fast.lib"), tmp_path, Path("/platform"))
    assert "read_spef" not in script
    assert "estimate_parasitics -placement" in script
    assert "source /platform/setRC.tcl" in script


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="missing"):
        flow.read_file(tmp_path / "5_route_drc.rpt")


def test_missing_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main(["--bench"]) == 1
    captured = capsys.readouterr()
    assert "FLOW_HOME" in captured.err
    assert captured.out == ""
