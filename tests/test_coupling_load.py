# Coupling load figures
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("coupling_load_post", ROOT/"benches"/"coupling_load_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)


def settings_text(c_n1=0.3e-12, g_n1=50e-6, c_n2=0.2e-12, g_n2=20e-6, worst=None, supply=1.2, drop=0.01):
    """A loads.txt as the deck writes it, every setting alike except the worst one."""
    lines = ["coupling_load settings"]
    for range_name, frequency in post.RANGES.items():
        omega = 2*math.pi*frequency
        for code in range(post.CODES):
            scale = 2.0 if (range_name, code) == worst else 1.0
            lines.append(f"bias {range_name} {code} {supply} -1e-8 {drop if code else 3*drop} 0")
            lines.append(f"load {range_name} {code} {frequency:g} {scale*g_n1:.6g} {scale*omega*c_n1:.6g} "
                         f"{g_n2:.6g} {omega*c_n2:.6g}")
    lines.append("coupling_load done")
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path/"loads.txt"
    path.write_text(text)
    return path


def test_known_load(tmp_path):
    loads, lowest = post.read(write(tmp_path, settings_text(worst=("hi", 10))))
    found = post.figures(loads, lowest)
    print(found)
    assert found["c_n1_pf"] == pytest.approx(0.6, rel=1e-4)
    assert found["c_n1_lo_pf"] == pytest.approx(0.3, rel=1e-4)
    assert found["g_n1_ms"] == pytest.approx(0.1, rel=1e-4)
    assert found["c_n2_pf"] == pytest.approx(0.2, rel=1e-4)
    assert found["g_n2_ms"] == pytest.approx(0.02, rel=1e-4)
    assert found["off_node_min_v"] == pytest.approx(1.17, abs=1e-6)


def test_capacitance_uses_each_range_frequency(tmp_path):
    # the same susceptance at 0.6 GHz is 5/3 of the capacitance at 1.0 GHz
    text = settings_text().splitlines()
    omega_hi = 2*math.pi*1e9
    rows = [line if not line.startswith("load lo") else
            " ".join(line.split()[:4] + ["0", f"{omega_hi*0.3e-12:.6g}", "0", "0"]) for line in text]
    found = post.figures(*post.read(write(tmp_path, "\n".join(rows) + "\n")))
    assert found["c_n1_lo_pf"] == pytest.approx(0.5, rel=1e-4)


def test_negative_conductance_is_kept(tmp_path):
    found = post.figures(*post.read(write(tmp_path, settings_text(g_n1=-40e-6))))
    assert found["g_n1_ms"] == pytest.approx(-0.04, rel=1e-4)


def test_missing_setting_fails(tmp_path):
    text = "\n".join(line for line in settings_text().splitlines() if not line.startswith("load hi 7 "))
    with pytest.raises(post.LoadError, match="no load line for range hi code 7"):
        post.read(write(tmp_path, text + "\n"))


def test_missing_bias_fails(tmp_path):
    text = "\n".join(line for line in settings_text().splitlines() if not line.startswith("bias lo 3 "))
    with pytest.raises(post.LoadError, match="no bias line for range lo code 3"):
        post.read(write(tmp_path, text + "\n"))


def test_unfinished_run_fails(tmp_path):
    text = settings_text().replace("coupling_load done\n", "")
    with pytest.raises(post.LoadError, match="stopped before"):
        post.read(write(tmp_path, text))


@pytest.mark.parametrize("old, new, words", [
    ("load hi 3 1e+09", "load hi 3 1.2e+09", "not 1e"),
    ("load hi 3 1e+09", "load hi 3 fast", "not a number"),
    ("load hi 3 1e+09", "load mid 3 1e+09", "no setting"),
    ("bias lo 2 1.2", "bias lo 2 nan", "not finite"),
    ("bias lo 2 1.2 -1e-8 0.01 0", "bias lo 2 1.2", "at least one"),
    ("coupling_load settings", "Error: no such vector", "unreadable"),
])
def test_garbled_line_fails(tmp_path, old, new, words):
    text = settings_text()
    assert old in text
    with pytest.raises(post.LoadError, match=words):
        post.read(write(tmp_path, text.replace(old, new, 1)))


def test_main_without_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    assert "missing" in capsys.readouterr().err


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path, settings_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("c_n1_pf", "g_n1_ms", "c_n2_pf", "g_n2_ms", "off_node_min_v"):
        assert math.isfinite(float(printed[name]))
