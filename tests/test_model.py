# ==============================================================================
# test_model.py  Verilog-A LNA model against closed forms
# ==============================================================================

import copy
import json
import math
import subprocess
import sys

import numpy as np
import pytest

from ngspice_files import CASES, ROOT, figure_lines, figures
from model import simulate
from model.simulate import ParameterError, SimulationError

BOLTZMANN = 1.380649e-23
R0        = 50.0
FREQS     = np.array([0.1e9, 1e9, 2.4e9, 3e9, 5e9, 10e9])

# input-referred noise power of a 50 ohm source at 290 K, in V^2/Hz
SOURCE_290 = 4 * BOLTZMANN * 290 * R0


def unity():
    return {"a1": 1.0, "a3": 0.0, "b3": 0.0, "fp": 0.0, "fz": 0.0}


def chain(**changes):
    """Matched and unity-gain parameters, with CHANGES on top.

    A key stage_K takes a dict of changes to stage K.
    """
    params = {"rin": 50.0, "cin": 0.0, "lin": 0.0, "en": 0.0,
              "rout": 50.0, "cout": 0.0, "stages": [unity() for _ in range(6)]}
    for key, value in changes.items():
        if key.startswith("stage_"):
            params["stages"][int(key[6:])].update(value)
        else:
            params[key] = value
    return params


def input_impedance(params, frequency):
    s = 2j * math.pi * frequency
    admittance = 1 / params["rin"] + s * params["cin"]
    if params["lin"] > 0:
        admittance += 1 / (s * params["lin"])
    return 1 / admittance


def expected_s21(params, frequency):
    """2 V(rfout) / V(src) of the model's equations with 50 ohm ports."""
    s = 2j * math.pi * frequency
    zin = input_impedance(params, frequency)
    voltage = zin / (R0 + zin)
    for stage in params["stages"]:
        voltage *= stage["a1"]
        if stage["fz"] != 0:
            voltage *= 1 + s / (2 * math.pi * stage["fz"])
        if stage["fp"] > 0:
            voltage /= 1 + s / (2 * math.pi * stage["fp"])
    rout = params["rout"]
    return 2 * voltage / rout / (1 / rout + s * params["cout"] + 1 / R0)


def db(value):
    return 20 * np.log10(np.abs(value))


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    return simulate.compile(tmp_path_factory.mktemp("osdi") / "lna.osdi")


# ------------------------------------------------------------------------------
# S21
# ------------------------------------------------------------------------------

def test_gain_and_pole(osdi, tmp_path):
    params = chain(stage_1={"a1": 10.0, "fp": 3e9})
    measured = simulate.s21(params, osdi, FREQS, tmp_path)

    # half of the source reaches rfin and half of y5 reaches the load
    expected = 2 * 0.5 * 10 / (1 + 1j * FREQS / 3e9) * 0.5
    assert db(measured) == pytest.approx(db(expected), abs=0.01)
    assert db(measured[3]) == pytest.approx(20 * math.log10(5) - 3.0103, abs=0.01)
    assert np.angle(measured, deg=True) == pytest.approx(
        -np.degrees(np.arctan(FREQS / 3e9)), abs=0.05)


def test_zero_and_pole(osdi, tmp_path):
    params = chain(stage_3={"a1": 2.0, "fz": 1e9, "fp": 4e9})
    measured = simulate.s21(params, osdi, FREQS, tmp_path)

    magnitude = 10 * np.log10((1 + (FREQS / 1e9) ** 2) / (1 + (FREQS / 4e9) ** 2))
    phase = np.degrees(np.arctan(FREQS / 1e9) - np.arctan(FREQS / 4e9))
    assert db(measured) == pytest.approx(magnitude, abs=0.01)
    assert np.angle(measured, deg=True) == pytest.approx(phase, abs=0.05)
    assert db(measured[-1]) == pytest.approx(10 * math.log10(101 / 7.25), abs=0.01)


def test_ports_and_six_stages(osdi, tmp_path):
    # rfin resonates at 2.4 GHz, so there S21 is that of rin alone
    capacitance = 0.4e-12
    inductance = 1 / ((2 * math.pi * 2.4e9) ** 2 * capacitance)
    params = chain(rin=80.0, cin=capacitance, lin=inductance,
                   rout=30.0, cout=0.3e-12,
                   stage_0={"a1": 1.5, "fz": 6e9},
                   stage_1={"a1": 3.0, "fp": 8e9},
                   stage_2={"a1": -2.0, "fp": 5e9, "fz": 2e9},
                   stage_3={"a1": -1.2, "fz": -9e9},
                   stage_4={"a1": 0.8},
                   stage_5={"fp": 12e9})
    measured = simulate.s21(params, osdi, FREQS, tmp_path)
    expected = np.array([expected_s21(params, frequency) for frequency in FREQS])

    assert db(measured) == pytest.approx(db(expected), abs=0.01)
    assert np.angle(measured / expected, deg=True) == pytest.approx(0.0, abs=0.05)
    resonant = expected_s21(chain(**{**params, "cin": 0.0, "lin": 0.0}), 2.4e9)
    assert db(measured[2]) == pytest.approx(db(resonant), abs=0.01)


def test_frequencies_in_any_order(osdi, tmp_path):
    params = chain(stage_1={"a1": 10.0, "fp": 3e9})
    forward = simulate.s21(params, osdi, [1e9, 5e9], tmp_path / "forward")
    backward = simulate.s21(params, osdi, [5e9, 1e9], tmp_path / "backward")
    single = simulate.s21(params, osdi, 5e9, tmp_path / "single")
    assert backward == pytest.approx(forward[::-1], rel=1e-6)
    assert single == pytest.approx(forward[1:], rel=1e-6)
    assert abs(forward[0]) > abs(forward[1])


# ------------------------------------------------------------------------------
# IIP3
# ------------------------------------------------------------------------------

def intercept_dbm(a1, a3, gain_before, b3=0.0):
    """Available power per tone whose amplitude at rfin reaches the intercept.

    The third-order product of a1 x + a3 x^3 with b3 in quadrature is
    3/4 |a3 + j b3| A^3 near f3. With rin = 50 ohm rfin sees half of the
    open-circuit source voltage, so a peak A at rfin is A^2 / (2 * 50) available.
    """
    amplitude = math.sqrt(4 / 3 * abs(a1 / complex(a3, b3))) / gain_before
    return 10 * math.log10(amplitude ** 2 / (2 * R0) / 1e-3)


@pytest.mark.parametrize("gain_before", [1.0, 2.0])
def test_cubic_stage_intercept(osdi, tmp_path, gain_before):
    # a3 puts the intercept at -10 dBm with unity gain before the stage
    a1, a3 = 10.0, -4000 / 3
    params = chain(stage_0={"a1": gain_before}, stage_2={"a1": a1, "a3": a3})
    expected = intercept_dbm(a1, a3, gain_before)
    assert expected == pytest.approx(-10.0 - 20 * math.log10(gain_before), abs=1e-9)

    # The tones drop with the gain ahead of the cubic stage, so that its drive
    # and the small error from its gain compression stay the same.
    pin_dbm = -35.0 - 20 * math.log10(gain_before)
    measured = simulate.iip3_dbm(params, osdi, tmp_path, pin_dbm=pin_dbm)
    assert measured == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("a3, b3", [(0.0, -4000 / 3), (-800.0, 1066.6666666666667)],
                         ids=["quadrature", "mixed"])
def test_quadrature_cubic_term_intercept(osdi, tmp_path, a3, b3):
    # |a3 + j b3| = 4000/3 in both cases: the intercept at -10 dBm again
    params = chain(stage_2={"a1": 10.0, "a3": a3, "b3": b3})
    expected = intercept_dbm(10.0, a3, 1.0, b3)
    assert expected == pytest.approx(-10.0, abs=1e-9)
    assert simulate.iip3_dbm(params, osdi, tmp_path) == pytest.approx(expected, abs=0.2)


def test_quadrature_term_adds_in_power_to_an_in_phase_one(osdi, tmp_path):
    # Stage 2 (a1 = 10, a3 = -1000) drives stage 4 through unity stage 3, so the
    # chain's output cubic term is a3_2 + c 10^3 for stage 4's term c. With c =
    # 0.5 in phase the two partly cancel (-500); with c = 0.5 in quadrature
    # they add as -1000 + 500 j.
    output_terms = {"opposed": ({"a3": 0.5}, complex(-500.0, 0.0)),
                    "crossed": ({"b3": 0.5}, complex(-1000.0, 500.0))}
    for name, (stage_4, term) in output_terms.items():
        params = chain(stage_2={"a1": 10.0, "a3": -1000.0}, stage_4=stage_4)
        amplitude_squared = 4 / 3 * 10.0 / abs(term)
        expected = 10 * math.log10(amplitude_squared / (2 * R0) / 1e-3)
        measured = simulate.iip3_dbm(params, osdi, tmp_path / name)
        assert measured == pytest.approx(expected, abs=0.2), name


def test_quadrature_term_grows_with_frequency(osdi, tmp_path):
    # behind a zero without a pole, as the buffer's stage is
    f1, b3 = 4.0e9, -800.0
    params = chain(stage_4={"fz": 20e9}, stage_5={"a1": 10.0, "b3": b3})
    gain_before = abs(1 + 1j * f1 / 20e9)
    amplitude_squared = 4 / 3 * 10.0 / (abs(b3) * f1 / 2.4e9) / gain_before ** 2
    expected = 10 * math.log10(amplitude_squared / (2 * R0) / 1e-3)
    measured = simulate.iip3_dbm(params, osdi, tmp_path, f1=f1, f2=f1 + 10e6)
    assert measured == pytest.approx(expected, abs=0.3)


def test_fitted_model_runs_two_tones_at_4_ghz(osdi, tmp_path):
    # A bare d/dt of x^3 stalled this fit's transient at 4 GHz (timestep too
    # small at cell 4's nonlinearity), so the model takes it through a pole.
    params = json.loads((CASES / "model_fitted_ss_cold.json").read_text())
    params.pop("generated")
    at_band = simulate.iip3_dbm(params, osdi, tmp_path / "centre")
    at_4_ghz = simulate.iip3_dbm(params, osdi, tmp_path / "high", f1=4.0e9, f2=4.01e9)
    assert at_band == pytest.approx(-20.0, abs=0.1)
    assert abs(at_4_ghz - at_band) < 1.0


def test_linear_chain_has_no_intercept(osdi, tmp_path):
    with pytest.raises(SimulationError, match="noise floor"):
        simulate.iip3_dbm(chain(stage_2={"a1": 10.0}), osdi, tmp_path)


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def expected_nf_db(params, frequency):
    """en at the first stage's input, referred to the source voltage.

    rfin is V(src) Zin / (50 + Zin), so en is (50 + Zin) / Zin times larger at
    the source. Every other element of the model is silent.
    """
    zin = input_impedance(params, frequency)
    referred = params["en"] ** 2 * abs((R0 + zin) / zin) ** 2
    return 10 * math.log10(1 + referred / SOURCE_290)


@pytest.mark.parametrize("changes", [
    {"rin": 50.0},
    {"rin": 50.0, "cin": 0.5e-12},
    {"rin": 200.0, "cin": 0.3e-12, "lin": 10e-9},
], ids=["matched", "capacitive", "mismatched"])
def test_noise_figure(osdi, tmp_path, changes):
    params = chain(en=1e-9, stage_1={"a1": 10.0, "fp": 3e9},
                   stage_4={"a1": 4.0, "a3": -50.0}, **changes)
    expected = expected_nf_db(params, 2.4e9)
    measured = simulate.nf_db(params, osdi, tmp_path)
    assert measured == pytest.approx(expected, abs=0.05)


def test_noise_figure_of_matched_input():
    # F = 1 + 4 en^2 / (4 k T0 50) with en = 1 nV/sqrt(Hz)
    factor = 1 + 4e-18 / SOURCE_290
    assert expected_nf_db(chain(en=1e-9), 2.4e9) == pytest.approx(
        10 * math.log10(factor), abs=1e-9)
    assert 10 * math.log10(factor) == pytest.approx(7.778, abs=0.001)


# ------------------------------------------------------------------------------
# Parameters refused
# ------------------------------------------------------------------------------

def without_stage(params):
    del params["stages"][4]


def extra_stage(params):
    params["stages"].append(unity())


def without_fz(params):
    del params["stages"][2]["fz"]


def without_cout(params):
    del params["cout"]


def unknown_key(params):
    params["gain"] = 10.0


def negative_rin(params):
    params["rin"] = -50.0


def text_value(params):
    params["stages"][0]["a1"] = "10"


def not_finite(params):
    params["en"] = math.inf


@pytest.mark.parametrize("change, reason", [
    (without_stage, "5 stages"),
    (extra_stage,   "7 stages"),
    (without_fz,    "stage 2 has no fz"),
    (without_cout,  "no cout"),
    (unknown_key,   "unknown keys gain"),
    (negative_rin,  "rin is -50"),
    (text_value,    "not a number"),
    (not_finite,    "not finite"),
])
def test_parameters_refused(tmp_path, change, reason):
    params = chain()
    change(params)
    with pytest.raises(ParameterError, match=reason):
        simulate.s21(params, tmp_path / "none.osdi", [2.4e9], tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_parameters_are_not_changed(osdi, tmp_path):
    params = chain(stage_2={"a1": 10.0, "a3": -4000 / 3})
    before = copy.deepcopy(params)
    simulate.s21(params, osdi, [2.4e9], tmp_path)
    assert params == before


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------

def fake_ngspice(monkeypatch, tmp_path, body):
    """Put a shell script in place of ngspice, run in the deck's folder."""
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setattr(simulate, "NGSPICE", str(script))


def test_garbled_ac_output(osdi, tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, "\n".join([
        "echo ' frequency v(rfout) v(rfout) v(src) v(src)' > ac.dat",
        "echo ' 2.4e9 2.5e+ -7.5e-01 1.0 0.0' >> ac.dat",
        "echo 'last words of the fake'"]))
    with pytest.raises(SimulationError, match="not 5 finite numbers") as error:
        simulate.s21(chain(), osdi, [2.4e9], tmp_path / "run")
    assert "last words of the fake" in str(error.value)


def test_ac_rows_missing(osdi, tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, "\n".join([
        "echo ' frequency v(rfout) v(rfout) v(src) v(src)' > ac.dat",
        "echo ' 1e9 2.5 0 1 0' >> ac.dat"]))
    with pytest.raises(SimulationError, match="1 rows, 2 frequencies"):
        simulate.s21(chain(), osdi, [1e9, 2e9], tmp_path / "run")


def test_truncated_transient(osdi, tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, "echo ' time v(rfout)' > tran.dat")
    with pytest.raises(SimulationError, match="header but no data"):
        simulate.iip3_dbm(chain(stage_2={"a1": 10.0, "a3": -1000.0}), osdi,
                          tmp_path / "run")


def test_noise_without_input_column(osdi, tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, "\n".join([
        "echo ' frequency onoise_ndut onoise_spectrum' > noise.dat",
        "echo ' 2.28e9 1e-9 1e-9' >> noise.dat",
        "echo ' 2.52e9 1e-9 1e-9' >> noise.dat"]))
    with pytest.raises(SimulationError, match="no column inoise_spectrum"):
        simulate.nf_db(chain(en=1e-9), osdi, tmp_path / "run")


def test_stale_output_is_not_read(osdi, tmp_path, monkeypatch):
    folder = tmp_path / "run"
    simulate.s21(chain(), osdi, [2.4e9], folder)
    assert (folder / "ac.dat").is_file()

    fake_ngspice(monkeypatch, tmp_path, "true")
    with pytest.raises(SimulationError, match="wrote no ac.dat"):
        simulate.s21(chain(), osdi, [2.4e9], folder)


def test_ngspice_exit_status(osdi, tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, "echo 'out of licences'\nexit 3")
    with pytest.raises(SimulationError, match="exited with 3") as error:
        simulate.nf_db(chain(en=1e-9), osdi, tmp_path / "run")
    assert "out of licences" in str(error.value)


def test_error_in_the_log(osdi, tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, "\n".join([
        "echo ' frequency v(rfout) v(rfout) v(src) v(src)' > ac.dat",
        "echo ' 2.4e9 2.5 0 1 0' >> ac.dat",
        "echo 'Error: no convergence in the operating point'"]))
    with pytest.raises(SimulationError, match="reported 'Error"):
        simulate.s21(chain(), osdi, [2.4e9], tmp_path / "run")


def test_model_that_does_not_load(tmp_path):
    broken = tmp_path / "broken.osdi"
    broken.write_text("not a shared object\n")
    with pytest.raises(SimulationError, match="couldn't be loaded"):
        simulate.s21(chain(), broken, [2.4e9], tmp_path / "run")


def test_noiseless_model_has_no_noise_figure(osdi, tmp_path):
    with pytest.raises(SimulationError, match="onoise_spectrum is zero"):
        simulate.nf_db(chain(), osdi, tmp_path)


def test_compiler_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "OPENVAF", str(tmp_path / "no_openvaf"))
    with pytest.raises(SimulationError, match="not installed"):
        simulate.compile(tmp_path / "lna.osdi")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "model.simulate", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_command_line(osdi, tmp_path):
    case = CASES / "model_cubic.json"
    result = run_cli(case, "--osdi", osdi, "--folder", tmp_path)
    assert result.returncode == 0, result.stderr

    params = json.loads(case.read_text())
    stage = params["stages"][2]
    found = figures(result.stdout)
    assert list(found) == ["s21_2g4_db", "iip3_dbm", "nf_2g4_db"]
    assert found["s21_2g4_db"] == pytest.approx(20 * math.log10(5), abs=0.01)
    assert found["iip3_dbm"] == pytest.approx(
        intercept_dbm(stage["a1"], stage["a3"], 1.0, stage["b3"]), abs=0.2)
    assert found["nf_2g4_db"] == pytest.approx(expected_nf_db(params, 2.4e9), abs=0.05)


def test_command_line_refuses_a_short_chain(osdi, tmp_path):
    params = json.loads((CASES / "model_cubic.json").read_text())
    del params["stages"][0]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(params))

    result = run_cli(path, "--osdi", osdi, "--folder", tmp_path)
    assert result.returncode == 1
    assert figure_lines(result.stdout) == []
    assert "5 stages, 6 are needed" in result.stderr
