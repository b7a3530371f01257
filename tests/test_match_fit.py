# ==============================================================================
# test_match_fit.py  cascade, noise and runs of the match fit
# ==============================================================================

import math

import numpy as np
import pytest

import signoff_standin
from doc import match_fit

K = match_fit.BOLTZMANN

# ------------------------------------------------------------------------------
# Two-port algebra
# ------------------------------------------------------------------------------

def random_s(count, seed=3):
    generator = np.random.default_rng(seed)
    return 0.4 * (generator.normal(size=(count, 2, 2)) + 1j * generator.normal(size=(count, 2, 2)))


def test_abcd_round_trip():
    s = random_s(7)
    assert np.allclose(match_fit.s_of_abcd(match_fit.abcd_of_s(s)), s)


def test_empty_match_leaves_the_core():
    s = random_s(5)
    series = np.zeros(5, dtype=complex)
    shunt = np.full(5, 1e15, dtype=complex)
    assert np.allclose(match_fit.chain_s(series, shunt, s), s, atol=1e-9)


def test_series_resistor_before_a_through():
    # 50 ohm in series before an ideal through into 50 ohm: S11 = 1/3, S21 = 2/3
    through = np.tile(np.array([[0, 1], [1, 0]], dtype=complex), (3, 1, 1))
    s = match_fit.chain_s(np.full(3, 50 + 0j), np.full(3, 1e15 + 0j), through)
    assert np.allclose(s[:, 0, 0], 1 / 3)
    assert np.allclose(s[:, 1, 0], 2 / 3)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_parameters_are_recovered():
    frequency = np.array([1e9, 2e9])
    truth = np.array([[2e-19, 3e-23, 4e-21 - 2e-21j], [3e-19, 5e-23, 1e-21 + 3e-21j]])
    impedances = [50, 20, 150, 50 + 30j, 50 - 60j]
    runs = []
    for zs in impedances:
        zs = np.full(2, zs, dtype=complex)
        power = (truth[:, 0].real + truth[:, 1].real * abs(zs) ** 2
                 + 2 * (truth[:, 2] * zs).real)
        runs.append((frequency, power, zs))
    _, correlation, residual = match_fit.noise_parameters(runs)
    assert np.allclose(correlation, truth, rtol=1e-9)
    assert residual < 1e-9


def test_noiseless_core_behind_a_series_resistor():
    # F = 1 + (T / T0) R / Rs for a series resistor and a noiseless, open input
    kelvin, resistance = 358.15, 20.0
    correlation = np.zeros((1, 3), dtype=complex)
    nf = match_fit.noise_figure(np.array([resistance + 0j]), np.array([1e15 + 0j]),
                                correlation, kelvin)
    expected = 10 * math.log10(1 + kelvin / match_fit.T0 * resistance / match_fit.Z0)
    assert nf[0] == pytest.approx(expected, abs=1e-9)


def test_lossless_match_adds_no_noise():
    correlation = np.array([[4 * K * 290 * 30, 0, 0]], dtype=complex)
    bare = match_fit.noise_figure(np.array([1e-12 + 0j]), np.array([1e15 + 0j]), correlation, 300.0)
    reactive = match_fit.noise_figure(np.array([0 + 40j]), np.array([0 - 500j]), correlation, 300.0)
    # a lossless network moves the core's noise but adds none of its own
    assert bare[0] == pytest.approx(10 * math.log10(1 + 30 / 50), abs=1e-9)
    assert np.isfinite(reactive[0])
    zero = match_fit.noise_figure(np.array([0 + 40j]), np.array([0 - 500j]),
                                  np.zeros((1, 3), dtype=complex), 300.0)
    assert zero[0] == pytest.approx(0, abs=1e-12)


# ------------------------------------------------------------------------------
# Present match
# ------------------------------------------------------------------------------

def test_spice_numbers_with_suffix_and_expression():
    assert match_fit.spice_number("131.3u") == pytest.approx(131.3e-6)
    assert match_fit.spice_number("{1.3n*l2_scale}") == pytest.approx(1.3e-9)
    with pytest.raises(match_fit.FitError):
        match_fit.spice_number("l2_scale")


def test_present_match_is_read_from_the_schematic():
    parts = match_fit.present_match()
    assert set(parts) == set(match_fit.NAMES)
    assert all(value > 0 for value in parts.values())


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def test_the_crossing_comes_from_its_own_configuration():
    corners = match_fit.record_corners()
    assert list(corners)[:4] == ["tt", "ss_cold", "ss_hot", "ff_cold"]
    assert corners["ff_hot_low"] == pytest.approx(85 + 273.15)
    assert match_fit.config_of("ff_hot_low") == "benches/crossings.toml"
    assert match_fit.config_of("ss_hot") == "signoff/lna.toml"
    assert list(match_fit.four_corners(corners)) == ["tt", "ss_cold", "ss_hot", "ff_cold"]


def test_a_missing_crossing_stops_the_fit(monkeypatch):
    monkeypatch.setattr(match_fit, "CROSSINGS", ("nocrossing",))
    with pytest.raises(match_fit.FitError, match="no corner nocrossing"):
        match_fit.record_corners()


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_runs_start_with_the_longest(tmp_path, monkeypatch, capsys):
    program = signoff_standin.program(tmp_path, monkeypatch, match_fit)
    match_fit.run_all(program, ["tt", "ss_cold", "ss_hot"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "match_fit: corenoise at ss_cold started"
    assert len([line for line in lines if line.endswith(" done")]) == 6
    for bench in match_fit.BENCHES:
        assert (match_fit.folder(bench, "ss_hot") / "spec" / bench / "ss_hot" / "run.log").exists()
        assert match_fit.folder(bench, "ss_hot").with_suffix(".log").exists()
