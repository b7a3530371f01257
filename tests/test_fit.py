# ==============================================================================
# test_fit.py  model fit against blocks of known parameters
# ==============================================================================

import math
import shutil

import numpy as np
import pytest

from model import bench, fit
from rfmeas import wrdata

CASES = __import__("pathlib").Path(__file__).parent / "cases"

A1, A3, B3, POLE = -4.0, 40.0, -25.0, 3e9


def block(tmp_path, name, analysis, amplitude=0.0):
    text = (CASES / "fit_block.sp").read_text()
    text = text.replace("AMPLITUDE", f"{amplitude:g}").replace("ANALYSIS", analysis)
    return bench.run(tmp_path / name, text, "out.dat")


def swept(tmp_path):
    path = block(tmp_path, "ac", "ac lin 57 0.4e9 6.0e9\nwrdata out.dat v(in) v(out)")
    freqs, found = bench.phasors(path, ("in", "out"))
    return freqs, found["out"] / found["in"]


def gain_at(tmp_path, name, amplitude):
    analysis = ("tran 0.25p 20n 0 0.25p\nlinearize v(in) v(out)\nwrdata out.dat v(in) v(out)")
    path = block(tmp_path, name, analysis, amplitude)
    table = wrdata.read(path)
    found = {}
    for node in ("in", "out"):
        time, values, step = bench.tone.node_signal(table, f"v({node})")
        found[node] = bench.tone.tone_phasor(time, values, step, 2.4e9, 10e-9, str(path))
    return abs(found["in"]), found["out"] / found["in"]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_gain_and_pole_come_back(tmp_path):
    freqs, response = swept(tmp_path)
    result = fit.pole_zero(freqs, response, 2.4e9)

    assert result["a1"] == pytest.approx(A1, rel=1e-3)
    assert result["fp"] == pytest.approx(POLE, rel=1e-3)
    assert result["fz"] == 0.0


def test_cubic_terms_come_back(tmp_path):
    x1, gain1 = gain_at(tmp_path, "small", 0.05)
    x2, gain2 = gain_at(tmp_path, "large", 0.10)
    ratio = fit.cubic_ratio(x1, gain1, x2, gain2)

    assert (ratio * A1).real == pytest.approx(A3, rel=0.02)
    assert (ratio * A1).imag == pytest.approx(B3, rel=0.02)


def test_magnitudes_alone_miss_the_quadrature_term(tmp_path):
    # the fit of the first model took magnitudes only: the quadrature term
    # moves the magnitude in second order only, so the fit loses it
    x1, gain1 = gain_at(tmp_path, "small", 0.05)
    x2, gain2 = gain_at(tmp_path, "large", 0.10)
    ratio = fit.cubic_ratio(x1, abs(gain1), x2, abs(gain2))

    assert ratio.imag == 0
    assert abs(ratio * A1 - complex(A3, B3)) > 0.9 * abs(B3)


def test_zero_and_pole_of_a_lead_lag():
    freqs = np.linspace(0.4e9, 6e9, 57)
    response = fit.stage_response(2.5, 4e9, -9e9, freqs)
    result = fit.pole_zero(freqs, response, 2.4e9)

    assert result["a1"] == pytest.approx(2.5, rel=1e-6)
    assert result["fp"] == pytest.approx(4e9, rel=1e-6)
    assert result["fz"] == pytest.approx(-9e9, rel=1e-6)


def test_port_shunt_of_a_known_impedance():
    omega = 2 * math.pi * 2.4e9
    impedance = 1 / (1 / 80.0 + 1j * omega * 0.3e-12)
    assert fit.shunt(impedance, 2.4e9) == pytest.approx((80.0, 0.3e-12, 0.0))

    inductive = 1 / (1 / 80.0 + 1 / (1j * omega * 5e-9))
    assert fit.shunt(inductive, 2.4e9) == pytest.approx((80.0, 0.0, 5e-9))


# ------------------------------------------------------------------------------
# Bad block outputs
# ------------------------------------------------------------------------------

def test_missing_block_output_fails(tmp_path):
    with pytest.raises(wrdata.MeasurementError):
        bench.phasors(tmp_path / "nothing.dat", ("in", "out"))


def test_garbled_block_output_fails(tmp_path):
    path = block(tmp_path, "ac", "ac lin 57 0.4e9 6.0e9\nwrdata out.dat v(in) v(out)")
    lines = path.read_text().splitlines()
    lines[20] = lines[20][:25]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wrdata.MeasurementError):
        bench.phasors(path, ("in", "out"))


def test_block_output_without_its_node_fails(tmp_path):
    path = block(tmp_path, "ac", "ac lin 57 0.4e9 6.0e9\nwrdata out.dat v(in)")
    with pytest.raises(wrdata.MeasurementError):
        bench.phasors(path, ("in", "out"))


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        block(tmp_path, "bad", "ac lin 57 0.4e9 6.0e9\nwrdata out.dat v(nowhere)")


def test_response_with_a_nan_fails():
    freqs = np.linspace(0.4e9, 6e9, 57)
    response = fit.stage_response(2.0, 3e9, 0.0, freqs)
    response[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.pole_zero(freqs, response, 2.4e9)


def test_two_equal_amplitudes_fail():
    with pytest.raises(fit.FitError):
        fit.cubic_ratio(0.05, 4.0, 0.05, 3.9)
