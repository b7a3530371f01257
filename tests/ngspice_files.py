# ==============================================================================
# ngspice_files.py  synthetic wrdata files and CLI runs for the tests
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# a line the sign-off tool would take as a figure
FIGURE = re.compile(r"^\s*[\w.()]+\s*=\s*[-+]?(\d|\.\d|inf|nan)", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------

def write_wrdata(path, scale_name, scale, vectors):
    """Write a file as ngspice wrdata does with wr_vecnames and wr_singlescale.

    VECTORS is a list of (name, values). Complex values take two columns.
    """
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))

    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_sparam(path, frequency, s11, s21, s12, s22):
    count = len(frequency)
    vectors = [(name, np.broadcast_to(np.asarray(values, dtype=complex), (count,)))
               for name, values in (("S_1_1", s11), ("S_2_1", s21),
                                    ("S_1_2", s12), ("S_2_2", s22))]
    return write_wrdata(path, "frequency", frequency, vectors)


def write_noise(path, frequency, columns):
    """COLUMNS maps names to V/sqrt(Hz) densities. The scale is written twice."""
    count = len(frequency)
    vectors = [("frequency", np.asarray(frequency, dtype=float))]
    vectors += [(name, np.broadcast_to(np.asarray(values, dtype=float), (count,)))
                for name, values in columns.items()]
    return write_wrdata(path, "frequency", frequency, vectors)


def write_tran(path, time, node, values):
    return write_wrdata(path, "time", time, [(node, values)])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_module(module, *arguments, signoff_dir=None, signoff_temp=None):
    """Run python3 -m rfmeas.MODULE from the project root."""
    environment = dict(os.environ)
    for name, value in (("SIGNOFF_DIR", signoff_dir), ("SIGNOFF_TEMP", signoff_temp)):
        environment.pop(name, None)
        if value is not None:
            environment[name] = str(value)
    return subprocess.run(
        [sys.executable, "-m", f"rfmeas.{module}", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if FIGURE.match(line)]


def figures(stdout):
    """Figure lines as a dict of floats."""
    result = {}
    for line in figure_lines(stdout):
        name, _, value = line.partition("=")
        result[name.strip()] = float(value)
    return result
