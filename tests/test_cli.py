# ==============================================================================
# test_cli.py  post scripts run as python3 -m rfmeas.<module>
# ==============================================================================

import math

import numpy as np
import pytest

from ngspice_files import (CASES, figure_lines, figures, run_module, write_noise,
                           write_sparam, write_tran)
from rfmeas import MODULES

BOLTZMANN = 1.380649e-23
GRID      = np.array([0.1, 0.5, 1.0, 2.0, 2.4, 3.0, 4.0, 5.0, 6.0, 10.0, 20.0]) * 1e9


def assert_refused(result, reason):
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert reason in result.stderr


# ------------------------------------------------------------------------------
# Figures printed
# ------------------------------------------------------------------------------

def test_sparam_from_signoff_dir(tmp_path):
    through = 10 ** (-6 / 20)
    write_sparam(tmp_path / "sparam.dat", GRID, 0.1, through, through, 0.2)
    result = run_module("sparam", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == ["s21_min_db", "s11_max_db", "s22_max_db", "k_min",
                           "b1_min", "s21_2g4_db", "s21_5g_db"]
    assert found["s21_min_db"] == pytest.approx(-6.0, abs=1e-4)
    assert found["s11_max_db"] == pytest.approx(-20.0, abs=1e-4)
    assert found["s22_max_db"] == pytest.approx(-13.9794, abs=1e-4)
    assert found["s21_5g_db"] == pytest.approx(-6.0, abs=1e-4)


def test_unilateral_k_is_printed_as_1e99(tmp_path):
    path = write_sparam(tmp_path / "uni.dat", GRID, 0.1, 10, 0, 0.2)
    result = run_module("sparam", path)
    assert result.returncode == 0, result.stderr
    assert "k_min = 1e+99" in result.stdout.splitlines()


def test_noise_figure_and_shares(tmp_path):
    # inoise^2 of twice 4kTR at 290 K gives F = 3
    columns = {"inoise_spectrum": math.sqrt(2 * 4 * BOLTZMANN * 290 * 50),
               "onoise_q1": 2e-10, "onoise_r1": 1e-10, "onoise_q2": 1e-10,
               "onoise_spectrum": math.sqrt(6) * 1e-10}
    path = write_noise(tmp_path / "lna.dat", [1e9, 5e9], columns)
    result = run_module("noise", path, "--source", "rsrc", "--freq", "2.4e9",
                        "--shares", "2")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"nf_2g4_db": pytest.approx(4.77121, abs=1e-4)}
    shares = [line.split() for line in result.stdout.splitlines()
              if line.startswith("noise share")]
    assert [share[2] for share in shares] == ["q1", "r1"]
    assert float(shares[0][3]) == pytest.approx(66.67, abs=0.01)
    assert len(result.stdout.splitlines()) == 3

    other = run_module("noise", path, "--source", "rsrc", "--rsource", "100",
                       "--shares", "0")
    assert other.stdout.splitlines() == ["nf_2g4_db = 3.0103"]


def test_noisy_source_is_refused():
    result = run_module("noise", CASES / "noise_osdi.dat", "--source", "rsrc")
    assert_refused(result, "source rsrc makes 25.00 %")
    assert "noisy=0" in result.stderr


def test_noise_without_shares(tmp_path):
    columns = {"inoise_spectrum": math.sqrt(4 * BOLTZMANN * 290 * 50),
               "onoise_rsrc": 0.0, "onoise_q1": 1e-10, "onoise_spectrum": 1e-10}
    write_noise(tmp_path / "noise.dat", [1e9, 6e9], columns)
    result = run_module("noise", "--source", "rsrc", "--freq", "5e9", "--shares", "0",
                        signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["nf_5g_db = 3.0103"]


def pad_file(path, kelvin, celsius=None):
    """Noise plot of a matched 6 dB pad at KELVIN with a silent source."""
    loss = 10 ** 0.6
    inoise_power = 4 * BOLTZMANN * kelvin * 50 * (loss - 1)
    columns = {"inoise_spectrum": math.sqrt(inoise_power)}
    if celsius is not None:
        columns["circuit_temperature_c"] = celsius
    columns["onoise_rpad1"] = math.sqrt(inoise_power / (4 * loss))
    columns["onoise_spectrum"] = math.sqrt(inoise_power / (4 * loss))
    return write_noise(path, [2.3e9, 2.5e9], columns)


def test_pad_figures(tmp_path):
    pad_file(tmp_path / "noise.dat", 358.15, celsius=85)
    result = run_module("noise", "--source", "rsrc", "--pad-loss-db", "6",
                        "--shares", "0", signoff_dir=tmp_path, signoff_temp=85)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == ["pad_nf_db", "pad_expected_db", "pad_err_db", "pad_temp_c"]
    assert found["pad_nf_db"] == pytest.approx(6.70396, abs=1e-5)
    assert found["pad_expected_db"] == pytest.approx(6.70396, abs=1e-5)
    assert abs(found["pad_err_db"]) < 1e-6
    assert found["pad_temp_c"] == pytest.approx(85.0, abs=1e-9)


def test_pad_temperature_from_signoff_alone(tmp_path):
    path = pad_file(tmp_path / "noise.dat", 233.15)
    result = run_module("noise", path, "--source", "rsrc", "--pad-loss-db", "6",
                        signoff_temp=-40)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["pad_expected_db"] == pytest.approx(5.31054, abs=1e-5)
    assert abs(found["pad_err_db"]) < 1e-6

    wrong = run_module("noise", path, "--source", "rsrc", "--pad-loss-db", "6",
                       signoff_temp=27)
    assert wrong.returncode == 0, wrong.stderr
    assert figures(wrong.stdout)["pad_err_db"] < -0.5


def test_pad_without_a_temperature_is_refused(tmp_path):
    path = pad_file(tmp_path / "noise.dat", 300.15)
    assert_refused(run_module("noise", path, "--source", "rsrc", "--pad-loss-db", "6"),
                   "no circuit temperature")
    pad_file(tmp_path / "hot.dat", 358.15, celsius=85)
    assert_refused(run_module("noise", tmp_path / "hot.dat", "--source", "rsrc",
                              "--pad-loss-db", "6", signoff_temp=27),
                   "but SIGNOFF_TEMP is 27 C")


def test_tone_and_iip3(tmp_path):
    step = 25e-12
    time = step * np.arange(10001)
    x = 0.05 * (np.cos(2 * math.pi * 2.40e9 * time) + np.cos(2 * math.pi * 2.41e9 * time))
    write_tran(tmp_path / "tran.dat", time, "v(rfout)", 10 * x - x ** 3)
    pin_dbm = 10 * math.log10(0.05 ** 2 / 100 / 1e-3)

    intercept = run_module("iip3", "--node", "v(rfout)", "--f1", "2.40e9", "--f2", "2.41e9",
                           "--pin-dbm", pin_dbm, "--rload", "50", signoff_dir=tmp_path)
    assert intercept.returncode == 0, intercept.stderr
    found = figures(intercept.stdout)
    assert found["iip3_dbm"] == pytest.approx(10 * math.log10(4 / 3 * 10 / 100 / 1e-3), abs=0.1)
    assert found["gain_db"] == pytest.approx(20.0, abs=0.05)

    write_tran(tmp_path / "sine.dat", time, "v(rfout)",
               0.1 * np.sin(2 * math.pi * 2.4e9 * time))
    single = run_module("tone", tmp_path / "sine.dat", "--node", "v(rfout)", "--freq", "2.4e9",
                        "--pin-dbm", "-40", "--rload", "50", "--start", "10e-9")
    assert single.returncode == 0, single.stderr
    assert figures(single.stdout) == {"gain_db": pytest.approx(30.0, abs=0.01),
                                      "pout_dbm": pytest.approx(-10.0, abs=0.01)}


def test_package_lists_its_modules():
    result = run_module("__main__")
    assert result.returncode == 0
    listed = [line.split()[0] for line in result.stdout.splitlines()[1:]]
    assert listed == list(MODULES)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    assert_refused(run_module("sparam", tmp_path / "absent.dat"), "no such file")


def test_empty_file(tmp_path):
    (tmp_path / "noise.dat").write_text("")
    assert_refused(run_module("noise", "--source", "rsrc", signoff_dir=tmp_path),
                   "empty file")


def test_no_signoff_dir():
    assert_refused(run_module("tone", "--node", "v(rfout)", "--freq", "2.4e9",
                              "--pin-dbm", "-40", "--rload", "50"),
                   "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("name, reason", [
    ("sparam_truncated.dat",      "line 5 has 6 fields"),
    ("sparam_nan.dat",            "'nan' is not a finite number"),
    ("sparam_no_s21.dat",         "no column S_2_1"),
    ("sparam_header_only.dat",    "header but no data"),
    ("sparam_ngspice_error.dat",  "ngspice error text"),
    ("sparam_not_increasing.dat", "not strictly increasing"),
    ("sparam_short_band.dat",     "does not cover 1e+09 to 5e+09"),
])
def test_garbled_sparam_files(name, reason):
    assert_refused(run_module("sparam", CASES / name), reason)


def test_noise_file_with_a_dropped_column():
    assert_refused(run_module("noise", CASES / "noise_dropped_column.dat", "--source", "rsrc"),
                   "columns are missing or misread")


def test_adaptive_time_steps():
    assert_refused(run_module("iip3", CASES / "tran_adaptive.dat", "--node", "v(rfout)",
                              "--f1", "2.40e9", "--f2", "2.41e9", "--pin-dbm", "-30",
                              "--rload", "50"),
                   "not uniform")


def test_bad_argument():
    assert_refused(run_module("tone", CASES / "tran_adaptive.dat", "--node", "v(rfout)",
                              "--freq", "-1", "--pin-dbm", "-40", "--rload", "50"),
                   "must be above zero")
