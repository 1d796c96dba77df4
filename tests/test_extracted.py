# Finger merge of the extracted core
import pytest

from dawnotch import extracted

NETLIST = """* core, extracted by Magic
.subckt core N1 S B VDD VSS
X0 N1 S B VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X1 B S N1 VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X2 VDD B VDD VDD sg13_lv_pmos ad=17.7p pd=93.7u as=0 ps=0 w=93.3u l=5u pre_layout=0
X3 B VSS cap_cmim l=75u w=75u
C0 N1 VSS 12.5f
.ends core
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_parallel_fingers_become_one_device():
    text, fingers, count = extracted.merge_fingers(NETLIST)
    assert (fingers, count) == (3, 2)
    switch = next(fields for fields in devices(text) if fields[5] == "sg13_lv_nmos")
    assert switch[1:5] == ["B", "S", "N1", "VSS"]
    parameters = dict(field.split("=") for field in switch[6:])
    assert float(parameters["w"]) == pytest.approx(20e-6)
    assert parameters["ng"] == "2" and parameters["l"] == "0.13u"
    # the merged drain is net B, where the first finger has its source and the second its drain
    assert float(parameters["ad"]) == pytest.approx(1.9e-12 + 3.4e-12)
    assert float(parameters["as"]) == pytest.approx(1.9e-12 + 1.9e-12)
    assert float(parameters["pd"]) == pytest.approx(10.38e-6 + 20.68e-6)
    assert float(parameters["ps"]) == pytest.approx(10.38e-6 + 10.38e-6)


def test_other_lines_stay():
    text, _, _ = extracted.merge_fingers(NETLIST)
    assert "X3 B VSS cap_cmim l=75u w=75u" in text and "C0 N1 VSS 12.5f" in text
    lines = text.splitlines()
    assert lines[1].startswith(".subckt core") and lines[2].startswith("XM0") and lines[-1] == ".ends core"


@pytest.mark.parametrize("line, message", [
    ("X9 N1 S B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u l=0.13u", "without w"),
    ("X9 N1 S B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1x l=0.13u", "not a number"),
    ("X9 N1 S B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u ng=2", "cannot split"),
    ("X9 N1 S B VSS sg13_lv_nmos ad=1p garbled w=1u l=0.13u", "NAME=VALUE")])
def test_garbled_fingers_fail(line, message):
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.merge_fingers(NETLIST.replace(".ends core", line + "\n.ends core"))


def test_missing_netlist_fails(tmp_path, capsys):
    assert extracted.main([str(tmp_path/"none.spice"), str(tmp_path/"out.spice")]) == 2
    assert "signoff extract" in capsys.readouterr().err
