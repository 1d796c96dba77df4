# Harmonic-transfer model tests
import numpy as np
import pytest

from dawnotch import model, network


def test_ideal_switches_match_the_exact_switched_solve():
    values = network.load("design/network.toml", "hi")
    freqs = values["lo_hz"] + np.array([-100e6, -10e6, 2e6, 40e6, 64e6, 100e6])
    exact = 20*np.log10(np.abs(network.s21_switched(values, freqs, overlap_s=-25e-12)))
    net = model.ideal(values, overlap_s=-25e-12, harmonics=100)
    assert np.max(np.abs(model.gain_db(net, freqs, 100) - exact)) < 0.05


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such parameter file"):
        model.load(tmp_path/"absent.toml")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path/"garbled.toml"
    path.write_text("[clock]\nlo_hz = 'fast'\n")
    with pytest.raises(model.ModelError):
        model.load(path)
