# Control logic bench
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dawnotch import logic

ROOT = Path(__file__).resolve().parents[1]

FUNCTION_PASS = "ctrl_tb: reset\nctrl_tb: 367 checks\nfailures = 0\nctrl_tb done\n"
FUNCTION_FAIL = ("FAIL range rises, synchroniser output at 100 ns: ...\n"
                 "FAIL range rises, settled at 440 ns: ...\n"
                 "failures = 2\nctrl_tb done\n")
RESET_PASS = "ctrl_reset_tb: release\nunknown_outputs = 0\nreset_failures = 0\nctrl_reset_tb done\n"
RESET_UNKNOWN = ("UNKNOWN after reset at 30 ns: outputs 0000x00\n"
                 "UNKNOWN after reset at 50 ns: outputs 00xxx00\n"
                 "unknown_outputs = 4\nreset_failures = 1\nctrl_reset_tb done\n")


def test_function_counts_are_read():
    assert logic.parse_function(FUNCTION_PASS) == 0
    assert logic.parse_function(FUNCTION_FAIL) == 2


def test_reset_counts_are_read():
    assert logic.parse_reset(RESET_PASS) == (0, 0)
    assert logic.parse_reset(RESET_UNKNOWN) == (4, 1)


@pytest.mark.parametrize("text, message", [
    ("", "did not finish"),
    ("failures = 0\n", "did not finish"),
    ("error: watchdog stopped the run\nfailures = 0\nctrl_tb done\n", "reports an error"),
    ("ctrl_tb done\n", "0 'failures =' lines"),
    ("failures = 0\nfailures = 0\nctrl_tb done\n", "2 'failures =' lines"),
    ("failures = x\nctrl_tb done\n", "not a count"),
    ("failures = -1\nctrl_tb done\n", "not a count"),
    ("FAIL something\nfailures = 0\nctrl_tb done\n", "lists 1"),
])
def test_garbled_function_output_fails(text, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.parse_function(text)


@pytest.mark.parametrize("text, message", [
    ("unknown_outputs = 0\nreset_failures = 0\n", "did not finish"),
    ("reset_failures = 0\nctrl_reset_tb done\n", "0 'unknown_outputs =' lines"),
    ("unknown_outputs = 0\nctrl_reset_tb done\n", "0 'reset_failures =' lines"),
    ("unknown_outputs = 2.5\nreset_failures = 0\nctrl_reset_tb done\n", "not a count"),
    ("unknown_outputs = 3\nreset_failures = 0\nctrl_reset_tb done\n", "lists none"),
])
def test_garbled_reset_output_fails(text, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.parse_reset(text)


def test_missing_iverilog_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main(["--bench", "--root", str(ROOT)]) == 1
    captured = capsys.readouterr()
    assert "iverilog is not on PATH" in captured.err
    assert captured.out == ""


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    for path in (*logic.SOURCES, *logic.BENCHES.values()):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    (tmp_path / "rtl" / "ctrl.sv").write_text("module ctrl (\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    assert logic.main(["--bench", "--root", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "iverilog failed" in captured.err
    assert captured.out == ""


def test_bench_passes_on_the_design(tmp_path):
    result = subprocess.run([sys.executable, "-m", "dawnotch.logic", "--bench"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_outputs = 0\n"


def test_planted_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for path in (*logic.SOURCES, *logic.BENCHES.values()):
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, copy / path)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/ctrl_range.patch")], cwd=copy,
                   check=True, capture_output=True)
    text, _ = logic.simulate(copy, tmp_path, "ctrl_tb")
    assert logic.parse_function(text) > 0
