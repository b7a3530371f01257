# ==============================================================================
# noise.py  noise figure and device shares from .noise
# ==============================================================================
"""Noise figure and per-device noise shares from an ngspice noise plot.

The densities are in V/sqrt(Hz). The source resistor must be silent
(``noisy=0``), and the noise factor is taken from the input-referred density
at the source's voltage, F = 1 + inoise_spectrum^2 / (4 k T0 Rs) with
T0 = 290 K. The deck's source and circuit temperatures do not enter F. A
resistor's instance ``temp=`` must not be used to set a source to 290 K,
because ngspice 45 adds it to 300.15 K in .noise. Squared densities are
interpolated linearly in frequency.

The source is given by name. A silent source has no column or a zero one. A
source that makes noise fails the run, because inoise_spectrum then holds the
source's own noise as well and F reads one unit high at 290 K.

Device shares use the top-level columns onoise_<device>. A column whose name is
another column's name followed by ``_``, ``.`` or a space and a suffix
(``_thermal``, ``_1overf``, ``_body 1/f noise`` and the like) is a part of that
device and is left out.
The top-level powers must add up to onoise_spectrum^2 within 1 %, otherwise
columns were lost or misread and the run fails. The check is made even when
no shares are printed.

With a matched resistive pad of loss L in place of the amplifier, the expected
factor is F = 1 + (L - 1) T / T0 at the circuit temperature T. T is read from
the column circuit_temperature_c that the pad deck adds to the plot, and from
SIGNOFF_TEMP. Both are in degrees C and must agree within 0.01 K when both are
present, and the run fails when neither is.
"""

import argparse
import math
import os
import sys

import numpy as np

from rfmeas import cli, wrdata

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

PREFIX                = "onoise_"
TOTAL                 = "onoise_spectrum"
INPUT                 = "inoise_spectrum"
TEMPERATURE           = "circuit_temperature_c"
TEMPERATURE_VARIABLE  = "SIGNOFF_TEMP"
FREQUENCY             = 2.4e9
SOURCE_RESISTANCE     = 50.0
BOLTZMANN             = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
ZERO_CELSIUS          = 273.15
TEMPERATURE_TOLERANCE = 0.01
SHARES                = 12
BALANCE_TOLERANCE     = 0.01
SUFFIX_MARKS          = ("_", ".", " ")


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

def device_columns(table):
    """Top-level contribution columns, in file order."""
    names = [name for name in table.names
             if name.lower().startswith(PREFIX) and name.lower() != TOTAL]
    lowered = {name.lower() for name in names}
    top = []
    for name in names:
        key = name.lower()
        cuts = [index for index, character in enumerate(key)
                if index > len(PREFIX) and character in SUFFIX_MARKS]
        if not any(key[:index] in lowered for index in cuts):
            top.append(name)
    return top


def power_at(table, name, frequency):
    """Squared density of column NAME at FREQUENCY, in V^2/Hz."""
    return wrdata.interpolate(table.scale, table.real(name) ** 2, frequency,
                              table.path)


def input_power(table, frequency):
    """Squared input-referred density at FREQUENCY, in V^2/Hz."""
    if not table.has(INPUT):
        raise wrdata.MeasurementError(
            f"{table.path}: no column {INPUT} (it is written with the noise "
            f"plot of .noise)")
    density = table.real(INPUT)
    invalid = ~(np.isfinite(density) & (density > 0))
    if np.any(invalid):
        index = int(np.argmax(invalid))
        raise wrdata.MeasurementError(
            f"{table.path}: {INPUT} is {density[index]:.6g} at "
            f"{table.scale[index]:.6g} Hz, it must be above zero")
    return power_at(table, INPUT, frequency)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def balance(table, frequency):
    """Top-level powers by device and the total, after the 1 % check."""
    table.require_scale("frequency")
    total = power_at(table, TOTAL, frequency)
    if total <= 0:
        raise wrdata.MeasurementError(
            f"{table.path}: {TOTAL} is zero at {frequency:.6g} Hz")

    columns = device_columns(table)
    if not columns:
        raise wrdata.MeasurementError(
            f"{table.path}: no onoise_<device> columns (give .noise a "
            f"points-per-summary value)")
    powers = {name[len(PREFIX):]: power_at(table, name, frequency)
              for name in columns}
    summed = sum(powers.values())
    if abs(summed - total) > BALANCE_TOLERANCE * total:
        raise wrdata.MeasurementError(
            f"{table.path}: device contributions add up to "
            f"{100 * summed / total:.2f} % of {TOTAL}^2 at {frequency:.6g} Hz, "
            f"so columns are missing or misread")
    return powers, total


def require_silent(table, source, powers, total, frequency):
    for device, power in powers.items():
        if device.lower() == source.lower() and power != 0:
            raise wrdata.MeasurementError(
                f"{table.path}: source {source} makes "
                f"{100 * power / total:.2f} % of {TOTAL}^2 at "
                f"{frequency:.6g} Hz, it must be silent (noisy=0)")


def noise_factor(table, source, frequency=FREQUENCY,
                 resistance=SOURCE_RESISTANCE):
    """F = 1 + inoise^2 / (4 k T0 Rs), with SOURCE silent."""
    if not (math.isfinite(resistance) and resistance > 0):
        raise wrdata.MeasurementError(
            f"source resistance {resistance} is not above zero")
    powers, total = balance(table, frequency)
    require_silent(table, source, powers, total, frequency)
    reference = 4 * BOLTZMANN * REFERENCE_TEMPERATURE * resistance
    factor = 1 + input_power(table, frequency) / reference
    if not math.isfinite(factor):
        raise wrdata.MeasurementError(f"{table.path}: noise factor is {factor}")
    return factor


def noise_shares(table, frequency=FREQUENCY):
    """(device, percent of onoise_spectrum^2), largest first."""
    powers, total = balance(table, frequency)
    shares = [(device, 100.0 * power / total) for device, power in powers.items()]
    return sorted(shares, key=lambda share: share[1], reverse=True)


def figure_name(frequency):
    return f"nf_{cli.frequency_tag(frequency)}_db"


# ------------------------------------------------------------------------------
# Resistive pad
# ------------------------------------------------------------------------------

def pad_factor(loss_db, temperature):
    """Noise factor of a matched pad of LOSS_DB at TEMPERATURE in K."""
    if not (math.isfinite(loss_db) and loss_db > 0):
        raise wrdata.MeasurementError(f"pad loss {loss_db} dB is not above zero")
    if not (math.isfinite(temperature) and temperature > 0):
        raise wrdata.MeasurementError(
            f"temperature {temperature} K is not above zero")
    loss = 10 ** (loss_db / 10)
    return 1 + (loss - 1) * temperature / REFERENCE_TEMPERATURE


def circuit_temperature(table, setting):
    """Circuit temperature in K from the table and SETTING, both in C.

    SETTING is the text of SIGNOFF_TEMP, or None where it is not set.
    """
    readings = []
    if table.has(TEMPERATURE):
        values = table.real(TEMPERATURE)
        if np.ptp(values) > 0:
            raise wrdata.MeasurementError(
                f"{table.path}: {TEMPERATURE} runs from {values.min():.6g} to "
                f"{values.max():.6g}, one temperature was expected")
        readings.append((f"{TEMPERATURE} of {table.path}", float(values[0])))
    if setting is not None and setting.strip():
        try:
            readings.append((TEMPERATURE_VARIABLE, float(setting)))
        except ValueError:
            raise wrdata.MeasurementError(
                f"{TEMPERATURE_VARIABLE} is '{setting}', not a number") from None
    if not readings:
        raise wrdata.MeasurementError(
            f"{table.path}: no circuit temperature, the file has no column "
            f"{TEMPERATURE} and {TEMPERATURE_VARIABLE} is not set")

    (first, celsius), *others = readings
    for label, value in others:
        if not abs(value - celsius) <= TEMPERATURE_TOLERANCE:
            raise wrdata.MeasurementError(
                f"{first} is {celsius:.6g} C but {label} is {value:.6g} C")
    kelvin = celsius + ZERO_CELSIUS
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise wrdata.MeasurementError(f"{first} is {celsius:.6g} C, below 0 K")
    return kelvin


def pad_check(table, source, loss_db, temperature, frequency=FREQUENCY,
              resistance=SOURCE_RESISTANCE):
    """(measured, expected, measured - expected) noise figure in dB."""
    measured = 10 * math.log10(noise_factor(table, source, frequency, resistance))
    expected = 10 * math.log10(pad_factor(loss_db, temperature))
    return measured, expected, measured - expected


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 0:
        raise argparse.ArgumentTypeError(f"'{text}' is negative")
    return value


def measure(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rfmeas.noise",
        description="Noise figure and device shares of an ngspice noise plot.")
    parser.add_argument("file", nargs="?",
                        help="wrdata file (default $SIGNOFF_DIR/noise.dat)")
    parser.add_argument("--source", required=True,
                        help="instance name of the source resistor, which must "
                             "be silent (noisy=0)")
    parser.add_argument("--rsource", type=cli.positive, default=SOURCE_RESISTANCE,
                        help="source resistance in ohm (default 50)")
    parser.add_argument("--freq", type=cli.positive, default=FREQUENCY,
                        help="frequency in Hz (default 2.4e9)")
    parser.add_argument("--shares", type=count, default=SHARES,
                        help="devices to list, 0 for none (default 12)")
    parser.add_argument("--pad-loss-db", type=cli.positive,
                        help="loss of a matched resistive pad in place of the "
                             "amplifier; prints the pad figures instead of the "
                             "noise figure")
    arguments = parser.parse_args(argv)

    table = wrdata.read(cli.input_path(arguments.file, "noise.dat"),
                        complex_pairs=False)
    if arguments.pad_loss_db is None:
        factor = noise_factor(table, arguments.source, arguments.freq,
                              arguments.rsource)
        lines = [cli.figure_line(figure_name(arguments.freq),
                                 10 * np.log10(factor))]
    else:
        kelvin = circuit_temperature(table, os.environ.get(TEMPERATURE_VARIABLE))
        measured, expected, error = pad_check(
            table, arguments.source, arguments.pad_loss_db, kelvin,
            arguments.freq, arguments.rsource)
        lines = [cli.figure_line("pad_nf_db", measured),
                 cli.figure_line("pad_expected_db", expected),
                 cli.figure_line("pad_err_db", error),
                 cli.figure_line("pad_temp_c", kelvin - ZERO_CELSIUS)]

    shares = noise_shares(table, arguments.freq)[:arguments.shares]
    width = max((len(device) for device, _ in shares), default=0)
    lines += [f"noise share  {device:<{width}}  {percent:6.2f} %"
              for device, percent in shares]
    return lines


def main(argv=None):
    return cli.run("rfmeas.noise", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
