# ==============================================================================
# test_noise.py  noise figure, resistive pad and device shares
# ==============================================================================

import math

import numpy as np
import pytest

from ngspice_files import CASES, write_noise
from rfmeas import noise, wrdata
from rfmeas.wrdata import MeasurementError

BOLTZMANN = 1.380649e-23
FREQUENCY = [1e9, 5e9]
HOT       = 358.15

# input-referred noise power of a 50 ohm source at 290 K, in V^2/Hz
SOURCE_290 = 4 * BOLTZMANN * 290 * 50

# a pad's own noise, split over its three resistors
SPLIT = {"rpad1": 0.5, "rpad2": 0.3, "rpad3": 0.2}


def pad_columns(loss_db, kelvin, source=None, celsius=None):
    """Columns of a matched pad at KELVIN, fed from a silent 50 ohm source.

    SOURCE, when given, is the density of an onoise_rsrc column. CELSIUS, when
    given, adds the circuit temperature column of the pad deck.
    """
    loss = 10 ** (loss_db / 10)
    inoise_power = 4 * BOLTZMANN * kelvin * 50 * (loss - 1)
    onoise_power = inoise_power / (4 * loss)
    columns = {"inoise_spectrum": math.sqrt(inoise_power)}
    if celsius is not None:
        columns["circuit_temperature_c"] = celsius
    for device, part in SPLIT.items():
        density = math.sqrt(part * onoise_power)
        columns[f"onoise_{device}"] = density
        columns[f"onoise_{device}_1overf"] = 0.0
        columns[f"onoise_{device}_thermal"] = density
    if source is not None:
        columns["onoise_rsrc"] = source
        columns["onoise_rsrc_thermal"] = source
    columns["onoise_spectrum"] = math.sqrt(onoise_power + np.square(source or 0.0))
    return columns


def table(tmp_path, columns, frequency=FREQUENCY, name="noise.dat"):
    return wrdata.read(write_noise(tmp_path / name, frequency, columns),
                       complex_pairs=False)


def nf_db(data, **options):
    return 10 * math.log10(noise.noise_factor(data, "rsrc", 2.4e9, **options))


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def test_input_density_of_twice_the_source_gives_3(tmp_path):
    columns = {"inoise_spectrum": math.sqrt(2 * SOURCE_290),
               "onoise_q1": 1e-9, "onoise_spectrum": 1e-9}
    data = table(tmp_path, columns)
    assert noise.noise_factor(data, "rsrc", 2.4e9) == pytest.approx(3.0, rel=1e-9)
    assert nf_db(data) == pytest.approx(4.771213, abs=1e-6)
    assert nf_db(data, resistance=100) == pytest.approx(3.010300, abs=1e-6)


@pytest.mark.parametrize("loss_db", [3.0, 6.0])
def test_matched_pad_at_290_k_reads_its_loss(tmp_path, loss_db):
    assert nf_db(table(tmp_path, pad_columns(loss_db, 290))) == \
        pytest.approx(loss_db, abs=1e-6)


@pytest.mark.parametrize("loss_db, expected_db", [(6.0, 6.703965), (3.0, 3.481391)])
def test_matched_pad_at_358_k(tmp_path, loss_db, expected_db):
    loss = 10 ** (loss_db / 10)
    assert nf_db(table(tmp_path, pad_columns(loss_db, HOT))) == \
        pytest.approx(10 * math.log10(1 + (loss - 1) * HOT / 290), abs=1e-6)
    assert nf_db(table(tmp_path, pad_columns(loss_db, HOT), name="again.dat")) == \
        pytest.approx(expected_db, abs=1e-6)


def test_squared_densities_are_interpolated(tmp_path):
    # at 2.4 GHz inoise^2 is 1.4 units; interpolating densities gives 1.38
    columns = {
        "inoise_spectrum": np.sqrt(SOURCE_290 * np.array([1.0, 2.0])),
        "onoise_q1":       1e-9,
        "onoise_spectrum": 1e-9,
    }
    assert nf_db(table(tmp_path, columns, [2e9, 3e9])) == \
        pytest.approx(10 * math.log10(2.4), abs=1e-6)


def test_zero_source_column_is_silent(tmp_path):
    absent = nf_db(table(tmp_path, pad_columns(6.0, 290)))
    zero = nf_db(table(tmp_path, pad_columns(6.0, 290, source=0.0), name="zero.dat"))
    assert zero == pytest.approx(absent, abs=1e-9)
    assert zero == pytest.approx(6.0, abs=1e-6)


def test_noisy_source_fails(tmp_path):
    density = math.sqrt(SOURCE_290 / (4 * 10 ** 0.6))
    columns = pad_columns(6.0, 290, source=density)
    with pytest.raises(MeasurementError, match="source RSRC makes 25.12 %"):
        noise.noise_factor(table(tmp_path, columns), "RSRC", 2.4e9)


def test_frequency_outside_the_data_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not cover 6e\\+09"):
        noise.noise_factor(table(tmp_path, pad_columns(3.0, 290)), "rsrc", 6e9)


def test_missing_input_density_fails(tmp_path):
    columns = pad_columns(6.0, 290)
    del columns["inoise_spectrum"]
    with pytest.raises(MeasurementError, match="no column inoise_spectrum"):
        noise.noise_factor(table(tmp_path, columns), "rsrc", 2.4e9)


@pytest.mark.parametrize("density, shown", [(0.0, "0"), (-1.5e-9, "-1.5e-09")])
def test_input_density_not_above_zero_fails(tmp_path, density, shown):
    columns = pad_columns(6.0, 290)
    columns["inoise_spectrum"] = [columns["inoise_spectrum"], density]
    with pytest.raises(MeasurementError,
                       match=f"inoise_spectrum is {shown} at 5e\\+09 Hz"):
        noise.noise_factor(table(tmp_path, columns), "rsrc", 2.4e9)


@pytest.mark.parametrize("resistance", [0.0, -50.0, math.inf, math.nan])
def test_source_resistance_must_be_above_zero(tmp_path, resistance):
    with pytest.raises(MeasurementError, match="source resistance"):
        noise.noise_factor(table(tmp_path, pad_columns(6.0, 290)), "rsrc", 2.4e9,
                           resistance)


@pytest.mark.parametrize("text, reason", [
    ("1e9 1e9 2e-9\n5e9 5e9 2e-9\n", "first line holds numbers"),
    (" frequency frequency inoise_spectrum onoise_spectrum\n 1e9 1e9 2e-9 1e-9\n"
     " 5e9 5e9 nan 1e-9\n", "'nan' is not a finite number"),
    (" frequency frequency inoise_spectrum onoise_spectrum\n 1e9 1e9 2e-9 1e-9\n"
     " 5e9 5e9 1e999 1e-9\n", "overflows a double"),
])
def test_garbled_text_fails(tmp_path, text, reason):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=reason):
        noise.noise_factor(wrdata.read(path, complex_pairs=False), "rsrc", 2.4e9)


def test_truncated_pad_file_fails():
    with pytest.raises(MeasurementError, match="line 3 has 9 fields, the header names 14"):
        wrdata.read(CASES / "noise_pad_truncated.dat", complex_pairs=False)


def test_ngspice_divider_has_a_noisy_source():
    # rsrc, r1 and rl all 50 ohm at one temperature: rl gives 4/6 of the total
    divider = wrdata.read(CASES / "noise_divider.dat")
    shares = dict(noise.noise_shares(divider, 2.4e9))
    assert shares["rl"] == pytest.approx(200 / 3, abs=1e-3)
    assert shares["r1"] == pytest.approx(100 / 6, abs=1e-3)
    with pytest.raises(MeasurementError, match="source rsrc makes 16.67 %"):
        noise.noise_factor(divider, "rsrc", 2.4e9)


def test_verilog_a_sources():
    # nmos 2, nr1 1 and rsrc 1 of a total of 4 units
    sources = wrdata.read(CASES / "noise_osdi.dat", complex_pairs=False)
    assert noise.device_columns(sources) == [
        "onoise_n.x1.mn.nsg13_lv_nmos", "onoise_n.x1.xr.nr1", "onoise_rsrc"]
    shares = noise.noise_shares(sources, 2.4e9)
    assert shares[0] == ("n.x1.mn.nsg13_lv_nmos", pytest.approx(50.0, abs=1e-6))
    assert dict(shares)["n.x1.xr.nr1"] == pytest.approx(25.0, abs=1e-6)
    with pytest.raises(MeasurementError, match="source rsrc makes 25.00 %"):
        noise.noise_factor(sources, "rsrc", 2.4e9)


@pytest.mark.parametrize("frequency, name", [
    (2.4e9, "nf_2g4_db"), (5e9, "nf_5g_db"), (1.575e9, "nf_1g575_db"),
    (900e6, "nf_900m_db"), (10e9, "nf_10g_db"),
])
def test_figure_name(frequency, name):
    assert noise.figure_name(frequency) == name


# ------------------------------------------------------------------------------
# Resistive pad
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("loss_db, kelvin, factor", [
    (6.0, 290.0,  3.981072), (6.0, HOT, 4.681624), (6.0, 233.15, 3.396679),
    (3.0, HOT,    2.229149), (10.0, 290.0, 10.0),
])
def test_pad_factor(loss_db, kelvin, factor):
    assert noise.pad_factor(loss_db, kelvin) == pytest.approx(factor, abs=1e-6)


@pytest.mark.parametrize("loss_db, kelvin", [(0.0, 290.0), (-6.0, 290.0),
                                             (6.0, 0.0), (6.0, math.nan)])
def test_pad_factor_refuses_bad_arguments(loss_db, kelvin):
    with pytest.raises(MeasurementError, match="not above zero"):
        noise.pad_factor(loss_db, kelvin)


def test_pad_check_of_a_true_pad(tmp_path):
    data = table(tmp_path, pad_columns(6.0, HOT))
    measured, expected, error = noise.pad_check(data, "rsrc", 6.0, HOT)
    assert measured == pytest.approx(6.703965, abs=1e-6)
    assert expected == pytest.approx(6.703965, abs=1e-6)
    assert error == pytest.approx(0.0, abs=1e-7)


@pytest.mark.parametrize("term", ["inoise power", "pad temperature", "expected temperature",
                                  "loss", "source resistance", "boltzmann"])
@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_pad_check_catches_a_factor_of_2(tmp_path, monkeypatch, term, scale):
    pad_kelvin = HOT * scale if term == "pad temperature" else HOT
    expected_kelvin = HOT * scale if term == "expected temperature" else HOT
    loss_db = 6.0 + 10 * math.log10(scale) if term == "loss" else 6.0
    resistance = 50 * scale if term == "source resistance" else 50.0
    if term == "boltzmann":
        monkeypatch.setattr(noise, "BOLTZMANN", BOLTZMANN * scale)
    columns = pad_columns(6.0, pad_kelvin)
    if term == "inoise power":
        columns["inoise_spectrum"] *= math.sqrt(scale)
    data = table(tmp_path, columns)
    _, _, error = noise.pad_check(data, "rsrc", loss_db, expected_kelvin, 2.4e9,
                                  resistance)
    assert abs(error) > 0.5


# ------------------------------------------------------------------------------
# Circuit temperature
# ------------------------------------------------------------------------------

def test_temperature_from_the_deck(tmp_path):
    data = table(tmp_path, pad_columns(6.0, HOT, celsius=85.0))
    assert noise.circuit_temperature(data, None) == pytest.approx(HOT, abs=1e-9)
    assert noise.circuit_temperature(data, "85") == pytest.approx(HOT, abs=1e-9)
    assert noise.circuit_temperature(data, "") == pytest.approx(HOT, abs=1e-9)


def test_temperature_from_signoff(tmp_path):
    data = table(tmp_path, pad_columns(6.0, 233.15))
    assert noise.circuit_temperature(data, "-40") == pytest.approx(233.15, abs=1e-9)


def test_no_temperature_fails(tmp_path):
    data = table(tmp_path, pad_columns(6.0, HOT))
    for setting in (None, "", "  "):
        with pytest.raises(MeasurementError, match="no circuit temperature"):
            noise.circuit_temperature(data, setting)


@pytest.mark.parametrize("setting, reason", [
    ("27",    "circuit_temperature_c of .* is 85 C but SIGNOFF_TEMP is 27 C"),
    ("85.02", "but SIGNOFF_TEMP is 85.02 C"),
    ("hot",   "SIGNOFF_TEMP is 'hot', not a number"),
])
def test_temperatures_that_disagree_fail(tmp_path, setting, reason):
    data = table(tmp_path, pad_columns(6.0, HOT, celsius=85.0))
    with pytest.raises(MeasurementError, match=reason):
        noise.circuit_temperature(data, setting)


def test_temperature_below_0_k_fails(tmp_path):
    data = table(tmp_path, pad_columns(6.0, HOT))
    with pytest.raises(MeasurementError, match="below 0 K"):
        noise.circuit_temperature(data, "-300")


def test_temperature_column_must_be_constant(tmp_path):
    data = table(tmp_path, pad_columns(6.0, HOT, celsius=[85.0, 27.0]))
    with pytest.raises(MeasurementError, match="one temperature was expected"):
        noise.circuit_temperature(data, None)


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------

def test_shares_add_to_100_percent(tmp_path):
    shares = noise.noise_shares(table(tmp_path, pad_columns(6.0, 290)), 2.4e9)
    assert [device for device, _ in shares] == ["rpad1", "rpad2", "rpad3"]
    assert sum(percent for _, percent in shares) == pytest.approx(100.0, abs=1e-6)
    assert dict(shares)["rpad2"] == pytest.approx(30.0, abs=1e-6)


def test_sub_columns_are_not_devices(tmp_path):
    names = ["onoise_r1", "onoise_r1_thermal", "onoise_r10", "onoise_q1",
             "onoise_q1_ic", "onoise_q1_ib", "onoise_q1_1overf_ib", "onoise_spectrum"]
    columns = {name: 1e-10 for name in names}
    found = noise.device_columns(table(tmp_path, columns))
    assert found == ["onoise_r1", "onoise_r10", "onoise_q1"]


def test_dropped_column_fails_the_balance(tmp_path):
    columns = pad_columns(6.0, 290)
    for name in ("onoise_rpad2", "onoise_rpad2_1overf", "onoise_rpad2_thermal"):
        del columns[name]
    with pytest.raises(MeasurementError, match="add up to 70.00 %"):
        noise.noise_shares(table(tmp_path, columns), 2.4e9)
    with pytest.raises(MeasurementError, match="columns are missing"):
        noise.noise_factor(table(tmp_path, columns, name="again.dat"), "rsrc", 2.4e9)


@pytest.mark.parametrize("source", [None, 0.0])
@pytest.mark.parametrize("excess, passes", [(1.009, True), (1.011, False),
                                            (0.991, True), (0.989, False)])
def test_balance_tolerance_is_1_percent(tmp_path, source, excess, passes):
    columns = pad_columns(3.0, 290, source=source)
    columns["onoise_spectrum"] /= math.sqrt(excess)
    data = table(tmp_path, columns)
    if passes:
        total = sum(percent for _, percent in noise.noise_shares(data, 2.4e9))
        assert total == pytest.approx(100 * excess, abs=1e-4)
        assert nf_db(data) == pytest.approx(3.0, abs=1e-6)
    else:
        with pytest.raises(MeasurementError, match="columns are missing"):
            noise.noise_factor(data, "rsrc", 2.4e9)


def test_ngspice_file_with_a_dropped_column():
    with pytest.raises(MeasurementError, match="add up to 33.33 %"):
        noise.noise_shares(wrdata.read(CASES / "noise_dropped_column.dat"), 2.4e9)
