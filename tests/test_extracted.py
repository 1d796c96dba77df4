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
    # one finger's width, m copies: the kit divides the fringe capacitance by ng, not by m
    assert parameters["w"] == "10u" and parameters["l"] == "0.13u"
    assert parameters["m"] == "2" and "ng" not in parameters
    # the merged drain is net B, where the first finger has its source and the second its drain;
    # each copy takes the fingers' mean
    assert float(parameters["ad"]) == pytest.approx((1.9e-12 + 3.4e-12)/2)
    assert float(parameters["as"]) == pytest.approx((1.9e-12 + 1.9e-12)/2)
    assert float(parameters["pd"]) == pytest.approx((10.38e-6 + 20.68e-6)/2)
    assert float(parameters["ps"]) == pytest.approx((10.38e-6 + 10.38e-6)/2)


def test_fingers_of_other_widths_stay_apart():
    wide = "X9 B S N1 VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=20u l=0.13u pre_layout=0"
    text, fingers, count = extracted.merge_fingers(NETLIST.replace(".ends core", wide + "\n.ends core"))
    assert (fingers, count) == (4, 3)
    switches = sorted((fields[6], fields[8]) for fields in devices(text) if fields[5] == "sg13_lv_nmos")
    assert switches == [("w=10u", "m=2"), ("w=20u", "m=1")]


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


# capacitor model without the card's gate resistance

MODULE = """.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 rfmode=0
.include sg13g2_moslv_parm.lib
.ends
.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 as=0 rfmode=0 pre_layout=1
.include sg13g2_moslv_parm.lib
.if (rfmode == 0)
    Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
.else
    .if (as <= 1e-50)
        .if (ng > 1)
            Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp_rf
        .else
            Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp_rf
        .endif
    .else
        Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp_rf
    .endif
.endif
.ends
"""

PARAMETERS = """.model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1
+ rshg          =  'rfmode * 3.0'              rgo           =  'rfmode * 40.0'
.model sg13g2_lv_pmos_psp_rf pspnqs103va type = -1
+ swnqs         =  'rfmode * 5.0'
+ rshg          =  'rfmode * 20.0'             rgo           =  'rfmode * 22.0'
.model nmoscl_psp_rf pspnqs103va type = +1
+ rshg          =  'rfmode * 3.0'              rgo           =  'rfmode * 40.0'
"""


def test_capacitors_get_rfmode_and_the_model_include(tmp_path):
    model_file = tmp_path/"models"/"pmos.lib"
    inverter = "X4 N1 S VDD VDD sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u pre_layout=0\n.ends core"
    text, _, _ = extracted.merge_fingers(NETLIST.replace(".ends core", inverter), model_file)
    lines = text.splitlines()
    assert lines[2].startswith("*") and lines[3] == f".include {model_file.resolve()}"
    rfmode = {fields[2]: "rfmode=1" in fields for fields in devices(text) if fields[5] == "sg13_lv_pmos"}
    assert rfmode == {"B": True, "S": False}
    assert all("rfmode=1" not in fields for fields in devices(text) if fields[5] == "sg13_lv_nmos")


def test_gate_resistance_zeroed_in_the_pmos_card_only():
    text = extracted.zero_gate_resistance(PARAMETERS)
    lines = text.splitlines()
    assert lines[4].split() == ["+", "rshg", "=", "0.0", "rgo", "=", "0.0"]
    assert lines[1] == PARAMETERS.splitlines()[1] and lines[6] == PARAMETERS.splitlines()[6]
    with pytest.raises(extracted.ExtractedError, match="no model card"):
        extracted.zero_gate_resistance(PARAMETERS.replace("lv_pmos_psp_rf", "lv_pmos_psp_x"))
    with pytest.raises(extracted.ExtractedError, match="rshg and rgo"):
        extracted.zero_gate_resistance(PARAMETERS.replace("'rfmode * 22.0'", "22.0"))


def test_shadow_pmos_adds_the_drawn_gate():
    text = extracted.shadow_pmos(MODULE, "/build/parm.lib")
    assert text.startswith(".subckt sg13_lv_pmos") and "sg13_lv_nmos" not in text
    assert ".include /build/parm.lib" in text and "sg13g2_moslv_parm.lib" not in text
    assert text.count("Nsg13_lv_pmos d gate s b sg13g2_lv_pmos_psp_rf") == 3
    assert "Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp\n" in text
    resistor = next(line.split() for line in text.splitlines() if line.strip().startswith("Rgate"))
    assert resistor[1:3] == ["g", "gate"]

    # the layout's figure: 12297.6 um in 288 fingers of 1 um is 0.086 ohm, written either way
    for w, ng, m in ((12297.6e-6, 288, 1), (42.7e-6, 1, 288)):
        assert eval(resistor[3].strip("'"), {"w": w, "ng": ng, "l": 1e-6, "m": m}) == pytest.approx(0.0864, abs=1e-3)
    assert eval(resistor[3].strip("'"), {"w": 42.7e-6, "ng": 1, "l": 1e-6, "m": 1}) == pytest.approx(24.9, abs=0.1)
    with pytest.raises(extracted.ExtractedError, match="three RF devices"):
        extracted.shadow_pmos(MODULE.replace("d g s b sg13g2_lv_pmos_psp_rf", "d g s b other", 1), "/p.lib")
    with pytest.raises(extracted.ExtractedError, match="no subcircuit"):
        extracted.shadow_pmos(MODULE.replace("sg13_lv_pmos d", "sg13_lv_pmosx d"), "/p.lib")


def test_models_written_from_the_kit(tmp_path):
    kit = tmp_path/"pdk"/"ihp-sg13g2"/"libs.tech"/"ngspice"/"models"
    kit.mkdir(parents=True)
    (kit/"sg13g2_moslv_mod.lib").write_text(MODULE)
    (kit/"sg13g2_moslv_parm.lib").write_text(PARAMETERS)
    model = extracted.write_models(tmp_path/"out", str(tmp_path/"pdk"))
    assert model.read_text().startswith("* Generated by python3 -m dawnotch.extracted")
    assert f".include {tmp_path/'out'/'sg13g2_moslv_parm_nogate.lib'}" in model.read_text()
    assert (kit/"sg13g2_moslv_parm.lib").read_text() == PARAMETERS
    with pytest.raises(extracted.ExtractedError, match="missing"):
        extracted.write_models(tmp_path/"out", str(tmp_path/"nokit"))
