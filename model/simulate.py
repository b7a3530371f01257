# ==============================================================================
# simulate.py  ngspice runs of the Verilog-A LNA model
# ==============================================================================
"""S21, IIP3 and noise figure of model/lna.va in ngspice.

The model is compiled with OpenVAF and loaded with ``pre_osdi`` in the deck's
.control section. Every bench drives rfin from a 50 ohm source and loads rfout
with 50 ohm, so S21 = 2 V(rfout) / V(src). IIP3 and the noise figure are read
with rfmeas.iip3 and rfmeas.noise, as on the transistor benches.

Each run writes its deck, log and data into the given folder and deletes the
old data first. A failed run, a missing file or one that does not parse
raises :class:`SimulationError` (a :class:`ModelError`) with the tail
of the ngspice log.
"""

import argparse
import itertools
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rfmeas import cli, iip3, noise, wrdata

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

ROOT    = Path(__file__).resolve().parents[1]
SOURCE  = ROOT / "model" / "lna.va"
OPENVAF = "openvaf"
NGSPICE = "ngspice"

RESISTANCE  = 50.0
FREQUENCY   = 2.4e9
STAGES      = 6
KEYS        = ("rin", "cin", "lin", "en", "rout", "cout", "stages")
STAGE_KEYS  = ("a1", "a3", "b3", "fp", "fz")
POSITIVE    = ("rin", "rout")
NONNEGATIVE = ("cin", "lin", "en", "cout", "fp")

# two-tone transient, as benches/twotone.sp
F1          = 2.40e9
F2          = 2.41e9
PIN_DBM     = -35.0
TRAN_STEP   = 5e-12
TRAN_START  = 10e-9
TRAN_WINDOW = 100e-9

NOISE_SPAN  = 0.05
AC_COLUMNS  = ["frequency", "v(rfout)", "v(rfout)", "v(src)", "v(src)"]
MATCH       = 1e-8
TIMEOUT     = 600
TAIL_LINES  = 20

# ngspice -b exits 0 after these, so the log is searched for them
LOG_FAULTS = re.compile(
    r"^\s*(error|fatal)\b|unrecognized parameter|timestep too small",
    re.IGNORECASE | re.MULTILINE)


class ModelError(wrdata.MeasurementError):
    """Any failure to get a figure from the model."""


class ParameterError(ModelError):
    """A parameter dict that the model cannot take."""


class SimulationError(ModelError):
    """A run of openvaf or ngspice that gave no trustworthy data."""


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def tail(text, lines=TAIL_LINES):
    return "\n".join(text.strip().splitlines()[-lines:])


def compile(osdi_path):
    """Compile model/lna.va into OSDI_PATH and return its absolute path."""
    osdi = Path(osdi_path).resolve()
    osdi.parent.mkdir(parents=True, exist_ok=True)
    osdi.unlink(missing_ok=True)
    try:
        result = subprocess.run([OPENVAF, str(SOURCE), "-o", str(osdi)],
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise SimulationError(
            f"{OPENVAF} is not installed, {SOURCE} cannot be compiled") from None
    if result.returncode != 0 or not osdi.is_file():
        raise SimulationError(
            f"{OPENVAF} failed on {SOURCE} (exit {result.returncode}):\n"
            f"{tail(result.stdout + result.stderr)}")
    return osdi


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} is {value}, not finite")
    return value


def check_keys(found, expected, label):
    if not isinstance(found, dict):
        raise ParameterError(f"{label} is a {type(found).__name__}, not a dict")
    missing = [key for key in expected if key not in found]
    unknown = sorted(set(found) - set(expected), key=str)
    if missing:
        raise ParameterError(f"{label} has no {', '.join(missing)}")
    if unknown:
        raise ParameterError(f"{label} has unknown keys {', '.join(map(str, unknown))}")


def model_values(params):
    """Flat instance parameters of lna.va from a parameter dict.

    The dict holds rin, cin, lin, en, rout, cout (ohm, F, H, V/sqrt(Hz)) and
    stages, a list of six dicts of a1, a3, b3, fp and fz (Hz, 0 for none).
    """
    check_keys(params, KEYS, "parameters")
    stages = params["stages"]
    if not isinstance(stages, (list, tuple)) or len(stages) != STAGES:
        count = len(stages) if isinstance(stages, (list, tuple)) else "no"
        raise ParameterError(f"parameters have {count} stages, {STAGES} are needed")

    values = {key: number(params[key], key) for key in KEYS if key != "stages"}
    for index, stage in enumerate(stages):
        check_keys(stage, STAGE_KEYS, f"stage {index}")
        for key in STAGE_KEYS:
            values[f"{key}_{index}"] = number(stage[key], f"stage {index} {key}")

    for name, value in values.items():
        kind = name.split("_")[0]
        if kind in POSITIVE and not value > 0:
            raise ParameterError(f"{name} is {value:g}, it must be above 0")
        if kind in NONNEGATIVE and value < 0:
            raise ParameterError(f"{name} is {value:g}, it must not be negative")
    return values


def load_params(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

def deck(title, values, osdi, circuit, analysis, options=""):
    # ports on the first card line, then a line per stage
    groups = itertools.groupby(values.items(), key=lambda item: item[0].partition("_")[2])
    card = [" ".join(f"{name}={value!r}" for name, value in group) for _, group in groups]
    lines = [f"* lna model: {title}",
             ".model lna_model lna",
             *(f"+ {line}" for line in card),
             "",
             *circuit,
             "NDUT    rfin  rfout 0     lna_model",
             *([options] if options else []),
             "",
             ".control",
             "pre_set num_threads=1",
             f"pre_osdi {Path(osdi).resolve()}",
             "set wr_vecnames",
             "set wr_singlescale",
             *analysis,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, netlist, output):
    """Run deck NAME in FOLDER and return the path of its OUTPUT file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / output
    log = folder / f"{name}.log"
    data.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(netlist)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([NGSPICE, "-b", f"{name}.sp"], cwd=folder,
                                env=environment, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        raise SimulationError(f"{NGSPICE} is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(
            f"{folder / name}.sp: ngspice ran for more than {TIMEOUT} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)

    fault = LOG_FAULTS.search(text)
    if result.returncode != 0:
        reason = f"ngspice exited with {result.returncode}"
    elif fault:
        reason = f"ngspice reported '{fault.group(0).strip()}'"
    elif not data.is_file() or data.stat().st_size == 0:
        reason = f"ngspice wrote no {output}"
    else:
        return data
    raise SimulationError(f"{folder / name}.sp: {reason}; end of {log}:\n{tail(text)}")


def checked(read, path, log):
    """READ(PATH), with the ngspice log's tail on any failure."""
    try:
        return read(path)
    except wrdata.MeasurementError as error:
        text = Path(log).read_text() if Path(log).is_file() else ""
        raise SimulationError(f"{error}; end of {log}:\n{tail(text)}") from None


# ------------------------------------------------------------------------------
# S21
# ------------------------------------------------------------------------------

def read_ac(path, frequencies):
    """Complex S21 from the appended rows of one-point AC runs."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except UnicodeDecodeError:
        raise SimulationError(f"{path}: not a text file") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or [word.lower() for word in rows[0]] != AC_COLUMNS:
        raise SimulationError(f"{path}: header is not {' '.join(AC_COLUMNS)}")
    data = rows[1:]
    if len(data) != len(frequencies):
        raise SimulationError(
            f"{path}: {len(data)} rows, {len(frequencies)} frequencies were run")
    for row, fields in enumerate(data, start=1):
        if len(fields) != len(AC_COLUMNS) or not all(map(wrdata.NUMBER.fullmatch, fields)):
            raise SimulationError(f"{path}: row {row} is not "
                                  f"{len(AC_COLUMNS)} finite numbers")

    values = np.array(data, dtype=float)
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: a value overflows a double")
    if not np.allclose(values[:, 0], frequencies, rtol=MATCH, atol=0):
        raise SimulationError(f"{path}: frequencies differ from those that were run")
    output = values[:, 1] + 1j * values[:, 2]
    source = values[:, 3] + 1j * values[:, 4]
    if np.any(source == 0):
        raise SimulationError(f"{path}: v(src) is zero")
    return 2 * output / source


def s21(params, osdi, freqs, folder):
    """S21 between 50 ohm ports at every frequency of FREQS."""
    values = model_values(params)
    frequencies = np.atleast_1d(np.asarray(freqs, dtype=float))
    if frequencies.ndim != 1 or not len(frequencies) or \
            not np.all(np.isfinite(frequencies) & (frequencies > 0)):
        raise ParameterError(f"frequencies {freqs} must be a list of values above 0")

    circuit = ["VS      src   0     dc 0 ac 1",
               f"RSRC    src   rfin  {RESISTANCE:g}",
               f"RLOAD   rfout 0     {RESISTANCE:g}"]
    # Each frequency is a one-point AC run appended to ac.dat, so that any list
    # of frequencies can be asked for. Only the first run writes the header.
    analysis = []
    for index, frequency in enumerate(frequencies):
        if index == 1:
            analysis += ["unset wr_vecnames", "set appendwrite"]
        analysis += [f"ac lin 1 {frequency:.17g} {frequency:.17g}",
                     "wrdata ac.dat v(rfout) v(src)"]

    data = run(folder, "ac", deck("ac", values, osdi, circuit, analysis), "ac.dat")
    return checked(lambda path: read_ac(path, frequencies), data, Path(folder) / "ac.log")


# ------------------------------------------------------------------------------
# IIP3
# ------------------------------------------------------------------------------

def iip3_dbm(params, osdi, folder, f1=F1, f2=F2, pin_dbm=PIN_DBM):
    """Two-tone IIP3, each tone PIN_DBM available from 50 ohm."""
    values = model_values(params)
    if not 0 < f1 < f2:
        raise ParameterError(f"tones {f1:g} and {f2:g} Hz must rise from above 0")

    # open-circuit peak of a tone with PIN_DBM available
    amplitude = math.sqrt(8 * RESISTANCE * 1e-3 * 10 ** (pin_dbm / 10))
    spacing = f2 - f1
    periods = max(1, math.ceil(TRAN_WINDOW * spacing - 1e-6))
    stop = TRAN_START + periods / spacing

    circuit = [f"VS1     src   mid   dc 0 sin(0 {amplitude:.12g} {f1:.12g})",
               f"VS2     mid   0     dc 0 sin(0 {amplitude:.12g} {f2:.12g})",
               f"RSRC    src   rfin  {RESISTANCE:g}",
               f"RLOAD   rfout 0     {RESISTANCE:g}"]
    analysis = ["save v(rfout)",
                f"tran {TRAN_STEP:g} {stop:.12g} 0 {TRAN_STEP:g}",
                "linearize v(rfout)",
                "wrdata tran.dat v(rfout)"]
    text = deck("two tones", values, osdi, circuit, analysis, ".options method=gear")
    data = run(folder, "tran", text, "tran.dat")

    def measure(path):
        result = iip3.measure_table(wrdata.read(path), "v(rfout)", f1, f2,
                                    pin_dbm, RESISTANCE, TRAN_START)
        return result["iip3_dbm"]

    return checked(measure, data, Path(folder) / "tran.log")


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def nf_db(params, osdi, folder, freq=FREQUENCY):
    """Noise figure against a 50 ohm source at 290 K."""
    values = model_values(params)
    if not (math.isfinite(freq) and freq > 0):
        raise ParameterError(f"frequency {freq} must be above 0")

    # RSRC is silent and rfmeas.noise adds its 290 K noise, as in benches/noise.sp
    circuit = ["VS      src   0     dc 0 ac 1",
               f"RSRC    src   rfin  {RESISTANCE:g} noisy=0",
               f"RLOAD   rfout 0     {RESISTANCE:g} noisy=0"]
    low, high = freq * (1 - NOISE_SPAN), freq * (1 + NOISE_SPAN)
    analysis = [f"noise v(rfout) VS lin 3 {low:.17g} {high:.17g} 1",
                "setplot noise1",
                "wrdata noise.dat all"]
    data = run(folder, "noise", deck("noise", values, osdi, circuit, analysis),
               "noise.dat")

    def measure(path):
        table = wrdata.read(path, complex_pairs=False)
        return 10 * math.log10(noise.noise_factor(table, "rsrc", freq, RESISTANCE))

    return checked(measure, data, Path(folder) / "noise.log")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.simulate",
        description="S21, IIP3 and noise figure of the Verilog-A LNA model.")
    parser.add_argument("params", help="JSON file of the model parameters")
    parser.add_argument("--osdi", required=True,
                        help="compiled model, built from model/lna.va when it is "
                             "missing or older than the source")
    parser.add_argument("--folder",
                        help="folder of the decks and data (default: the OSDI's)")
    arguments = parser.parse_args(argv)

    params = load_params(arguments.params)
    model_values(params)
    osdi = Path(arguments.osdi)
    if not osdi.is_file() or osdi.stat().st_mtime < SOURCE.stat().st_mtime:
        osdi = compile(osdi)
    folder = Path(arguments.folder) if arguments.folder else osdi.resolve().parent

    tag = cli.frequency_tag(FREQUENCY)
    gain = abs(s21(params, osdi, [FREQUENCY], folder)[0])
    if not gain > 0:
        raise SimulationError(f"S21 at {FREQUENCY:g} Hz is zero")
    return [cli.figure_line(f"s21_{tag}_db", 20 * math.log10(gain)),
            cli.figure_line("iip3_dbm", iip3_dbm(params, osdi, folder)),
            cli.figure_line(noise.figure_name(FREQUENCY), nf_db(params, osdi, folder))]


def main(argv=None):
    return cli.run("model.simulate", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
