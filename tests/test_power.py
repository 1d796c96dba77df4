# Supply power bench
import re
from pathlib import Path

import pytest

from dawnotch import power, tb


def setup(band=5):
    return tb.Setup(lo=1.2e9, range_name="hi", lp=12e-9, header=(".param vdd=1.2",),
                    includes=(Path("/x/dawnotch.sp"),), band=band)


def test_deck_takes_lp_and_band_from_the_setup():
    text = power.deck(setup())
    assert re.search(r"(?m)^Lp rfin lp 1.2e-08$", text)
    resistance = float(re.search(r"(?m)^Rlp lp rfout (\S+)$", text)[1])
    assert resistance == pytest.approx(2*3.141592653589793*1.2e9*12e-9/20)
    assert re.search(r"(?m)^Xdut rfin rfout ckp ckn vdd vdd 0 vdd 0 vdd vdd 0 dawnotch$", text)
    assert "fclk=2400000000" in text


def test_average_covers_whole_periods():
    text = power.deck(setup())
    start, stop = (float(value) for value in re.search(r"avg supply_mw from=(\S+) to=(\S+)", text).groups())
    assert start == pytest.approx(20e-9)
    periods = (stop - start)*1.2e9
    assert periods == pytest.approx(round(periods), abs=1e-6) and periods >= 40


def test_power_line_is_read(tmp_path):
    log = tmp_path/"run.log"
    log.write_text("Circuit: x\npower_mw = 1.234500e+01\nngspice done\n")
    assert power.read_power(log) == pytest.approx(12.345)


@pytest.mark.parametrize("text, message", [("nothing here\n", "0 power_mw lines"),
                                           ("power_mw = 3\npower_mw = 4\n", "2 power_mw lines"),
                                           ("power_mw = abc\n", "not a number"),
                                           ("power_mw = -2\n", "not a positive power")])
def test_bad_power_lines_fail(tmp_path, text, message):
    log = tmp_path/"run.log"
    log.write_text(text)
    with pytest.raises(tb.BenchError, match=message):
        power.read_power(log)


def test_band_code_is_checked():
    with pytest.raises(tb.BenchError, match="BAND code"):
        tb.band_nodes(16)
    assert tb.band_nodes(6) == ["0", "vdd", "vdd", "0"]
