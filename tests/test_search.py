# Sizing search tests
import math

import numpy as np
import pytest

from dawnotch import blocks, model, network, search, zeros

SAMPLES = blocks.SAMPLES


def write_corner(folder, corner="tt", rsw=3.0, cb_f=150e-12, cb_ohm=0.2, coupling_scale=1.0):
    """Parameter files of both ranges, as the model bench writes them, from the design's network file."""
    folder.mkdir(parents=True, exist_ok=True)
    for band, name in search.RANGES.items():
        values = network.load("design/network.toml", band)
        c = np.zeros((4, 4))
        for i, j, value in ((0, 1, values["cc1_f"]), (1, 2, values["cc_f"]), (2, 3, values["cc2_f"])):
            network.stamp(c, i, j, value*coupling_scale)
        for node in (1, 2):
            network.stamp(c, node, None, values["cnode_f"])
        t = np.arange(SAMPLES)/SAMPLES
        shapes = [np.where((t >= k/4 + 0.01) & (t < (k + 1)/4 - 0.01), 1/rsw, 0.0).tolist() for k in range(4)]
        tables = {"about": {"corner": corner, "made_by": "tests/test_search.py"}, "clock": {"lo_hz": values["lo_hz"]},
                  "bank": {"cb_f": cb_f, "cb_ohm": cb_ohm, "hold_ohm": 12e3},
                  "lp": {"lp_h": values["lp_h"], "q": 20.0},
                  "coupling": {"c_f": c.tolist(), "g_s": np.zeros((4, 4)).tolist()},
                  "switch": {"bank1": shapes, "bank2": shapes}}
        blocks.write_parameters(folder/f"parameters_{name}.toml", tables)
    return folder


def same_point(corner):
    """Candidate that leaves every element of the measured networks where it is."""
    return list(search.measured_point(corner, 200.0))


def test_corners_are_read_with_their_names(tmp_path):
    corners = search.load_corners([write_corner(tmp_path/"a", "tt"), write_corner(tmp_path/"b", "ss_cold")])
    assert [corner.name for corner in corners] == ["tt", "ss_cold"]
    assert corners[1].nets["lo"].lo_hz == pytest.approx(0.6e9)
    assert corners[1].nets["hi"].cb_ohm == pytest.approx(0.2)


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(search.SearchError, match="no such parameter file"):
        search.load_corners([tmp_path/"absent"])
    folder = write_corner(tmp_path/"garbled")
    (folder/"parameters_600.toml").write_text("[clock]\nlo_hz = 'fast'\n")
    with pytest.raises(search.SearchError):
        search.load_corners([folder])


def test_unchanged_candidate_keeps_the_measured_network(tmp_path):
    corner = search.load_corners([write_corner(tmp_path/"tt")])[0]
    net = corner.nets["hi"]
    moved = search.candidate(net, same_point(corner), "hi", 200.0)
    assert np.allclose(moved.c, net.c, rtol=0, atol=1e-20)
    assert model.loss_at_lo(moved) == pytest.approx(model.loss_at_lo(net), abs=1e-9)


def test_candidate_moves_width_capacitor_coupling_and_lp(tmp_path):
    corner = search.load_corners([write_corner(tmp_path/"tt")])[0]
    net = corner.nets["hi"]
    x = same_point(corner)
    x[0], x[1], x[2], x[3], x[4], x[5] = 300.0, 0.5, math.log10(5.0), 20.0, 15.0, 9.0
    moved = search.candidate(net, x, "hi", 200.0)
    assert moved.spectra[0][1] == pytest.approx(1.5*net.spectra[0][1])
    assert moved.cb_f == pytest.approx(0.5*net.cb_f)
    assert moved.cb_ohm == pytest.approx(2*net.cb_ohm)
    assert moved.lp_h == pytest.approx(5e-9)
    assert moved.lp_ohm/moved.lp_h == pytest.approx(net.lp_ohm/net.lp_h)
    assert np.array(search.coupling(moved))*1e12 == pytest.approx([20.0, 9.0, 15.0])
    shunt = moved.c.sum(axis=1) - net.c.sum(axis=1)
    assert shunt == pytest.approx([0, 4*100*search.DRAIN_F_PER_UM, 4*100*search.DRAIN_F_PER_UM, 0], abs=1e-18)


def test_upper_zero_follows_the_polynomial(tmp_path):
    corner = search.load_corners([write_corner(tmp_path/"tt", cb_f=154e-12)])[0]
    net = corner.nets["hi"]
    values = network.load("design/network.toml", "hi")
    elements = zeros.retuned(154e-12, values["cnode_f"], values["cnode_f"], values["cc1_f"], values["cc_f"],
                             values["cc2_f"], values["lp_h"], values["lo_hz"])
    assert search.upper_zero_mhz(net) == pytest.approx(zeros.upper_offset(elements, values["lo_hz"])/1e6, rel=1e-6)


def test_figures_read_loss_band_and_rejection_against_the_lo(tmp_path):
    corner = search.load_corners([write_corner(tmp_path/"tt")])[0]
    net = corner.nets["hi"]
    m = search.figures(net, model.HARMONICS)
    assert m["il_db"] == pytest.approx(model.loss_at_lo(net), abs=1e-9)
    assert m["low_mhz"] < 0 < m["high_mhz"]
    assert m["bw_mhz"] == pytest.approx(m["high_mhz"] - m["low_mhz"])
    window = model.gain_db(net, net.lo_hz + search.NOTCH_HZ)
    assert m["rejection_db"] == pytest.approx(-m["il_db"] - window.min(), abs=1e-9)
    assert m["channel_db"] >= m["il_db"]


def test_penalty_counts_each_miss_in_both_directions():
    good = {"il_db": 5.0, "bw_mhz": 18.0, "zero_mhz": 60.0, "channel_db": 6.0, "drop_db": 2.0}
    assert search.penalty(good, True) == 0
    assert search.penalty({**good, "il_db": 7.0}, True) == pytest.approx(3.0)
    assert search.penalty({**good, "bw_mhz": 9.5}, True) == pytest.approx(2.0)
    assert search.penalty({**good, "bw_mhz": 25.5}, True) == pytest.approx(2.0)
    assert search.penalty({**good, "zero_mhz": 35.0}, True) == pytest.approx(5.0)
    assert search.penalty({**good, "zero_mhz": 85.0}, True) == pytest.approx(5.0)
    assert search.penalty({**good, "channel_db": 7.3}, True) == pytest.approx(3.0)
    assert search.penalty({**good, "channel_db": 7.3}, False) == 0


def test_node_shunt_study_sets_both_nodes(tmp_path):
    corners = search.load_corners([write_corner(tmp_path/"tt")])
    search.set_node_shunt(corners, 0.3e-12)
    for net in corners[0].nets.values():
        assert net.c.sum(axis=1)[1:3] == pytest.approx([0.3e-12, 0.3e-12], abs=1e-18)
        assert net.c.sum(axis=1)[[0, 3]] == pytest.approx([0, 0], abs=1e-18)


def test_penalty_takes_the_zero_window_given():
    good = {"il_db": 5.0, "bw_mhz": 18.0, "zero_mhz": 30.0, "channel_db": 6.0, "drop_db": 2.0}
    assert search.penalty(good, True, (20.0, 40.0)) == 0
    assert search.penalty(good, True) == pytest.approx(7.5)


def test_channel_objective_is_the_worst_channel_loss(tmp_path):
    corners = search.load_corners([write_corner(tmp_path/"tt")])
    x = same_point(corners[0])
    result = search.evaluate(x, corners, 200.0)
    worst = max(m["channel_db"] for m in result["tt"].values())
    misses = sum(search.penalty(m, False, (0.0, 1e3)) for m in result["tt"].values())
    assert search.cost(x, corners, 200.0, True, "channel", (0.0, 1e3)) == pytest.approx(worst + misses)


def test_written_network_moves_only_what_the_point_moves(tmp_path):
    corner = search.load_corners([write_corner(tmp_path/"tt")])[0]
    same = search.network_text(same_point(corner), corner, 200.0, "design/network.toml", "test")
    (tmp_path/"same.toml").write_text(same)
    for band in ("lo", "hi"):
        before, after = network.load("design/network.toml", band), network.load(tmp_path/"same.toml", band)
        assert after == pytest.approx(before, rel=1e-4)

    # wider switches, half C_B, 10 nH and twice the high range's Cc
    point = same_point(corner)
    point[0], point[1], point[2] = 300.0, 0.5, 1.0
    point[5] *= 2
    (tmp_path/"moved.toml").write_text(search.network_text(point, corner, 200.0, "design/network.toml", "test"))
    before, after = network.load("design/network.toml", "hi"), network.load(tmp_path/"moved.toml", "hi")
    assert after["cb_f"] == pytest.approx(before["cb_f"]/2, rel=1e-4)
    assert after["lp_h"] == pytest.approx(10e-9, rel=1e-4)
    assert after["rsw_ohm"] == pytest.approx(before["rsw_ohm"]*200/300, rel=1e-4)
    assert after["cc_f"] == pytest.approx(2*before["cc_f"], rel=1e-4)
    assert after["cc1_f"] == pytest.approx(before["cc1_f"], rel=1e-4)
    assert after["cnode_f"] == pytest.approx(before["cnode_f"] + 4*search.DRAIN_F_PER_UM*100, rel=1e-4)
    assert network.load(tmp_path/"moved.toml", "lo")["cc_f"] == pytest.approx(network.load("design/network.toml", "lo")["cc_f"], rel=1e-4)


def test_garbled_design_file_fails_the_write(tmp_path):
    corner = search.load_corners([write_corner(tmp_path/"tt")])[0]
    (tmp_path/"bad.toml").write_text("[shared\\n")
    with pytest.raises(search.SearchError, match="not a network file"):
        search.network_text(same_point(corner), corner, 200.0, tmp_path/"bad.toml", "test")


def test_each_corner_moves_the_candidate_coupling_as_its_own_measured_one(tmp_path):
    corners = search.load_corners([write_corner(tmp_path/"ss", "ss_hot", coupling_scale=1.1),
                                   write_corner(tmp_path/"tt", "tt"), write_corner(tmp_path/"ff", "ff_hot", coupling_scale=0.9)])
    assert [corner.name for corner in corners] == ["ss_hot", "tt", "ff_hot"]
    x = same_point(corners[1])
    x[3], x[4], x[5] = 20.0, 15.0, 9.0
    for corner, scale in zip(corners, (1.1, 1.0, 0.9)):
        assert corner.moves["hi"] == pytest.approx((scale, scale, scale))
        moved = search.candidate(corner.nets["hi"], x, "hi", 200.0, corner.moves["hi"])
        assert np.array(search.coupling(moved))*1e12 == pytest.approx([20.0*scale, 9.0*scale, 15.0*scale])


def test_low_range_coupling_over_the_mim_proxy_is_penalised(tmp_path):
    corners = search.load_corners([write_corner(tmp_path/"tt")])
    x = same_point(corners[0])
    base = search.cost(x, corners, 200.0, False)
    over = list(x)
    over[6] += search.LO_COUPLING_MAX_PF - (x[6] + x[7] + x[8]) + 3.0
    result = search.evaluate(over, corners, 200.0)
    misses = sum(search.penalty(m, False) for m in result["tt"].values())
    worst = min(result["tt"]["hi"]["rejection_db"], 1e9)
    assert search.cost(over, corners, 200.0, False) == pytest.approx(-worst + misses + 2*3.0)
    assert base == pytest.approx(-search.evaluate(x, corners, 200.0)["tt"]["hi"]["rejection_db"]
                                 + sum(search.penalty(m, False) for m in search.evaluate(x, corners, 200.0)["tt"].values()))


def test_row_limits_loosen_loss_band_and_window():
    m = {"il_db": 6.3, "bw_mhz": 10.2, "zero_mhz": 42.0, "channel_db": 6.0, "drop_db": 2.0}
    assert search.penalty(m, False) > 0
    assert search.penalty(m, False, search.ROW_ZERO_WINDOW_MHZ, search.ROW_LOSS_MAX_DB, search.ROW_BW_MHZ) == 0
    assert search.penalty({**m, "il_db": 6.7}, False, search.ROW_ZERO_WINDOW_MHZ, search.ROW_LOSS_MAX_DB,
                          search.ROW_BW_MHZ) == pytest.approx(3*0.2)


def test_corner_study_takes_each_part_from_tt(tmp_path):
    corners = search.load_corners([write_corner(tmp_path/"tt", "tt"),
                                   write_corner(tmp_path/"ss", "ss_hot", rsw=4.0, cb_f=140e-12, coupling_scale=1.1)])
    rows = search.corner_study(corners)
    tt = rows["tt"]["as measured"]["rejection_db"]
    assert all(m["rejection_db"] == pytest.approx(tt, abs=1e-9) for m in rows["tt"].values())
    ss = rows["ss_hot"]
    assert ss["all three of tt"]["rejection_db"] == pytest.approx(tt, abs=1e-9)
    assert ss["as measured"]["rejection_db"] != pytest.approx(tt, abs=0.01)
    assert ss["tt switch"]["rejection_db"] != pytest.approx(ss["as measured"]["rejection_db"], abs=0.01)
    with pytest.raises(search.SearchError, match="needs the tt corner"):
        search.corner_study(corners[1:])


def test_width_study_scales_the_switch_and_adds_its_drains(tmp_path):
    corners = search.load_corners([write_corner(tmp_path/"tt")])
    rows = search.width_study(corners, (1.0, 2.0))["tt"]
    bare, drained = rows[1.0]
    assert bare["rejection_db"] == pytest.approx(drained["rejection_db"], abs=1e-9)
    moved = search.candidate(corners[0].nets["hi"], [400.0] + same_point(corners[0])[1:], "hi", 200.0)
    assert rows[2.0][1]["il_db"] == pytest.approx(search.figures(moved, None)["il_db"], abs=1e-9)
    assert rows[2.0][0]["il_db"] != pytest.approx(rows[2.0][1]["il_db"], abs=1e-3)
