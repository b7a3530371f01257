#!/usr/bin/env python3
# ==============================================================================
# match_fit.py  fit of the off-core input match
# ==============================================================================
"""Usage: python3 doc/match_fit.py [--reuse] [--signoff PROGRAM]

Runs the coresp and corenoise benches of signoff/lna.toml on the extracted
core at the four corners, and of benches/crossings.toml at the crossings of
CROSSINGS, two at a time, into build/match_fit/. With --reuse
the runs found there are read instead. The core's two-port and noise
parameters are then cascaded with the five elements of lna_match, which are
fitted against the four corners at once and printed at the crossings too, and
doc/match_fit.md is written.
Run `make layout` first.
"""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import runs    # noqa: E402
from rfmeas import wrdata   # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CONFIG   = "signoff/lna.toml"
LIMITS   = ROOT / "signoff" / "lna.limits.toml"
CROSSING_CONFIG = "benches/crossings.toml"
RUNS     = ROOT / "build" / "match_fit"
OUTPUT   = ROOT / "doc" / "match_fit.md"
BENCHES  = ("corenoise", "coresp")
JOBS     = 2
POLL_S   = 2.0
SEED     = 1

Z0          = 50.0
BOLTZMANN   = 1.380649e-23
T0          = 290.0
KELVIN      = 273.15
BAND        = (1e9, 5e9)
STABILITY   = (0.1e9, 20e9)
Q_INDUCTOR  = 10.0
Q_FREQUENCY = 2.4e9
CMIM_ESR    = 0.055
RPPD_WIDTH  = 10e-6
RPPD_LENGTH = (1e-6, 3e-6)
SPOTS       = {"nf_1g2": 1.2e9, "nf_1g575": 1.575e9, "nf_2g4": 2.4e9}

# Crossings of benches/crossings.toml whose figures the record prints beside
# the four corners. The fit does not hold them: ff_hot_low (fast transistors
# with bcs passives at 1.08 V and 85 C) misses the noise figure at 2.4 GHz,
# and each of three fits that held it there cost IIP3 or S11 more than a
# tenth (doc/failures.rst note 51).
CROSSINGS = ("ff_hot_low",)

# Rows of the chain that the match moves, each held with room for the step
# from the fit to the benches. Where the reference match meets a row at a
# corner, the fit holds the row's limit there. Where it misses, the fit may
# not lose more than MISS_LOSS on the reference's figure.
ROOM      = 0.05
MISS_LOSS = 0.1
ROWS_HELD = (("s21_min_db", 12.0, +1), ("nf_2g4_db", 5.5, -1), ("nf_1g575_db", 5.5, -1))
K_MIN     = 1.2
B1_MIN    = 0.05

# The reference is the match fitted to the capacitance-only extraction (plate
# sides and rppd length in m, inductances in H), so that a second fit starts
# from the same bounds as the first.
REFERENCE = {"c1": 137.1e-6, "l2": 1.30e-9, "c2": 71.9e-6, "l1": 6.60e-9, "r1": 2.791e-6}

# IIP3 falls as the gain before cell 1 rises, so S21 at 2.4 GHz at ss_cold,
# where IIP3 is lowest, may rise by MISS_LOSS at most.
IIP3_CORNER = "ss_cold"

# C1 and C2 charge through the start-up bypass after enable, so their sum is
# held under the 40.8 pF of the first match, which settled in 712 ns.
GATE_C_MAX   = 36e-12

# The bought inductors at 5 % each way with a Q of 8, printed for each fit
TOLERANCE       = 0.05
Q_TOLERANCE     = 8.0
TOLERANCE_CASES = ((1 + TOLERANCE, 1 + TOLERANCE), (1 - TOLERANCE, 1 - TOLERANCE),
                   (1 + TOLERANCE, 1 - TOLERANCE), (1 - TOLERANCE, 1 + TOLERANCE))

# C1, L2, C2, L1, R1 in F, H, F, H, ohm
NAMES  = ("c1", "l2", "c2", "l1", "r1")
LOWER  = np.array([3e-12, 0.3e-9, 2e-12, 1e-9, 20.0])
UPPER  = np.array([40e-12, 4e-9, 40e-12, 15e-9, 80.0])
MATCH   = ROOT / "spice" / "lna_match.spice"
SUFFIX  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def folder(bench, corner):
    return RUNS / bench / corner


def run_all(program, corners):
    """Every bench at every corner, JOBS at once. The first failure stops the others."""
    # corenoise at ss_cold takes about three times as long as at the other
    # corners, so it starts first and the rest fill in beside it
    corners = sorted(corners, key=lambda corner: corner != "ss_cold")
    planned = [runs.Run(f"{bench} at {corner}", config_of(corner), bench, corner,
                        folder(bench, corner))
               for bench in BENCHES for corner in corners]
    runs.run_all(planned, JOBS, program, poll_s=POLL_S, started="match_fit: {label} started",
                 finished="match_fit: {label} done")


def data_file(bench, corner, name):
    path = folder(bench, corner) / "spec" / bench / corner / name
    if not path.exists():
        raise FitError(f"{path.relative_to(ROOT)} is missing; run without --reuse")
    return path


# ------------------------------------------------------------------------------
# Core data
# ------------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    kelvin: float
    frequency: np.ndarray       # S-parameter grid
    s: np.ndarray               # core, (n, 2, 2), port 1 at RFG
    rppd_z: np.ndarray          # (2, n), the two lengths of RPPD_LENGTH
    cmim_f_m2: float
    noise_frequency: np.ndarray
    correlation: np.ndarray     # (m, 3): C11, C22 in V^2/Hz, A^2/Hz; C21
    noise_residual: float       # largest misfit of the five runs, in dB


def noise_parameters(runs):
    """Chain-form correlation of the core from runs at several source impedances.

    Each run gives inoise^2 = |en + in Zs|^2
    = C11 + C22 |Zs|^2 + 2 (Re C21 Re Zs - Im C21 Im Zs), linear in the four
    real unknowns, solved at each frequency by least squares.
    """
    frequency = runs[0][0]
    rows = []
    residual = 0.0
    for index in range(len(frequency)):
        design, measured = [], []
        for run_frequency, power, impedance in runs:
            if abs(run_frequency[index] - frequency[index]) > 1.0:
                raise FitError("the noise runs have different frequencies")
            zs = impedance[index]
            design.append([1.0, abs(zs) ** 2, 2 * zs.real, -2 * zs.imag])
            measured.append(power[index])
        design, measured = np.array(design), np.array(measured)
        weights = 1 / measured
        solution, *_ = np.linalg.lstsq(design * weights[:, None], measured * weights,
                                       rcond=None)
        fitted = design @ solution
        residual = max(residual, float(np.max(np.abs(10 * np.log10(fitted / measured)))))
        rows.append([solution[0], solution[1], solution[2] + 1j * solution[3]])
    return frequency, np.array(rows, dtype=complex), residual


def load_corner(name, kelvin):
    table = wrdata.read(data_file("coresp", name, "coresp.dat"))
    frequency = table.scale
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    for (row, column), column_name in {(0, 0): "S_1_1", (1, 0): "S_2_1",
                                       (0, 1): "S_1_2", (1, 1): "S_2_2"}.items():
        s[:, row, column] = table.complex(column_name)
    parts = [table.complex(f"S_{port}_{port}") for port in (3, 4, 5)]
    impedance = [Z0 * (1 + part) / (1 - part) for part in parts]

    # the plate is 100 um a side, read at 2.4 GHz
    spot = int(np.argmin(np.abs(frequency - 2.4e9)))
    reactance = (impedance[2][spot] - CMIM_ESR).imag
    cmim = -1 / (2 * math.pi * frequency[spot] * reactance) / (100e-6) ** 2

    runs = []
    for index in range(1, 6):
        noise = wrdata.read(data_file("corenoise", name, f"corenoise{index}.dat"),
                            complex_pairs=False)
        f = noise.scale
        omega = 2 * math.pi * f
        zs = (noise.real("rsrc") + 1j * omega * noise.real("lsrc")
              + 1 / (1j * omega * noise.real("csrc")))
        runs.append((f, noise.real("inoise_spectrum") ** 2, zs))
    noise_frequency, correlation, residual = noise_parameters(runs)

    return Corner(name, kelvin, frequency, s, np.array(impedance[:2]), cmim,
                  noise_frequency, correlation, residual)


def spice_number(text):
    match = re.match(r"\{?([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise FitError(f"'{text}' is no number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def present_match():
    """Plate sides, inductances and rppd length of spice/lna_match.spice."""
    fields = {line.split()[0]: line.split() for line in MATCH.read_text().splitlines()
              if line.strip() and not line.startswith("*")}
    try:
        def geometry(name, key):
            return spice_number(next(word.split("=")[1] for word in fields[name]
                                     if word.startswith(key + "=")))
        return {"c1": geometry("XC1", "w"), "l2": spice_number(fields["L2"][3]),
                "c2": geometry("XC2", "w"), "l1": spice_number(fields["L1"][3]),
                "r1": geometry("XR1", "l")}
    except (KeyError, IndexError, StopIteration) as error:
        raise FitError(f"{MATCH.relative_to(ROOT)} has no {error} where it was expected") from None


def config_of(corner):
    return CROSSING_CONFIG if corner in CROSSINGS else CONFIG


def record_corners():
    """{name: kelvin} of the four corners of the limits file, then the CROSSINGS."""
    limits = tomllib.loads(LIMITS.read_text())
    found = {corner["name"]: corner["temp"] + KELVIN for corner in limits["corner"]}
    crossings = {corner["name"]: corner["temp"] + KELVIN
                 for corner in tomllib.loads((ROOT / CROSSING_CONFIG).read_text())["corner"]}
    for name in CROSSINGS:
        if name not in crossings:
            raise FitError(f"{CROSSING_CONFIG} has no corner {name}")
        found[name] = crossings[name]
    return found


def four_corners(mapping):
    """MAPPING without the CROSSINGS, which the fit does not take."""
    return {name: value for name, value in mapping.items() if name not in CROSSINGS}


# ------------------------------------------------------------------------------
# Match
# ------------------------------------------------------------------------------

# Parts are held as the plate side of C1 and C2 and the rppd length of R1 in
# m, and the inductances in H.

def inductor(inductance, omega, q=Q_INDUCTOR):
    return 2 * math.pi * Q_FREQUENCY * inductance / q + 1j * omega * inductance


def capacitor(side, corner, omega):
    return CMIM_ESR + 1 / (1j * omega * corner.cmim_f_m2 * side ** 2)


def rppd_impedance(corner, length, frequency):
    """rppd of LENGTH at RPPD_WIDTH, a line through the corner's two lengths."""
    short, long = RPPD_LENGTH
    low, high = (np.interp(frequency, corner.frequency, z.real)
                 + 1j * np.interp(frequency, corner.frequency, z.imag)
                 for z in corner.rppd_z)
    return low + (high - low) * (length - short) / (long - short)


def branches(parts, corner, frequency, q=(Q_INDUCTOR, Q_INDUCTOR)):
    """Series and shunt impedance of the match at FREQUENCY; Q of L1, L2."""
    omega = 2 * math.pi * frequency
    series = capacitor(parts["c1"], corner, omega) + inductor(parts["l2"], omega, q[1])
    shunt = (capacitor(parts["c2"], corner, omega) + inductor(parts["l1"], omega, q[0])
             + rppd_impedance(corner, parts["r1"], frequency))
    return series, shunt


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def abcd_of_s(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = Z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * Z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def s_of_abcd(abcd):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    denominator = a + b / Z0 + c * Z0 + d
    s11 = (a + b / Z0 - c * Z0 - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / Z0 - c * Z0 + d) / denominator
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def chain_s(series, shunt, core_s):
    """S-parameters of the match in front of the core."""
    one, zero = np.ones_like(series), np.zeros_like(series)
    series_abcd = np.stack([np.stack([one, series], -1), np.stack([zero, one], -1)], -2)
    shunt_abcd = np.stack([np.stack([one, zero], -1), np.stack([1 / shunt, one], -1)], -2)
    return s_of_abcd(series_abcd @ shunt_abcd @ abcd_of_s(core_s))


def noise_figure(series, shunt, correlation, kelvin):
    """Noise figure in dB of the match and core against a silent 50 ohm at 290 K.

    The source and series branch in parallel with the shunt branch give the
    impedance behind RFG and the open-circuit gain to it. The match's
    resistors sit at the corner's temperature, so by Nyquist they add
    4kT (Re Zback - Rs |H|^2) at RFG.
    """
    back = (Z0 + series) * shunt / (Z0 + series + shunt)
    gain = shunt / (Z0 + series + shunt)
    match = 4 * BOLTZMANN * kelvin * (back.real - Z0 * np.abs(gain) ** 2)
    c11, c22, c21 = correlation[:, 0].real, correlation[:, 1].real, correlation[:, 2]
    core = c11 + c22 * np.abs(back) ** 2 + 2 * (c21 * back).real
    return 10 * np.log10(1 + (match + core) / (4 * BOLTZMANN * T0 * Z0 * np.abs(gain) ** 2))


def decibels(values):
    return 20 * np.log10(np.abs(values))


def figures(parts, corner, q=(Q_INDUCTOR, Q_INDUCTOR)):
    """The benches' figures at CORNER for the match PARTS."""
    series, shunt = branches(parts, corner, corner.frequency, q)
    s = chain_s(series, shunt, corner.s)
    f = corner.frequency
    band = (f >= BAND[0] * (1 - 1e-9)) & (f <= BAND[1] * (1 + 1e-9))
    stable = (f >= STABILITY[0] * (1 - 1e-9)) & (f <= STABILITY[1] * (1 + 1e-9))
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    det = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(det) ** 2) / (2 * abs(s12 * s21))
    b1 = 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(det) ** 2
    s21_db = decibels(s21)
    result = {
        "s11_max_db": float(np.max(decibels(s11)[band])),
        "s21_min_db": float(np.min(s21_db[band])),
        "s21_2g4_db": float(np.interp(2.4e9, f, s21_db)),
        "k_min":      float(np.min(k[stable])),
        "b1_min":     float(np.min(b1[stable])),
    }

    series, shunt = branches(parts, corner, corner.noise_frequency, q)
    nf = noise_figure(series, shunt, corner.correlation, corner.kelvin)
    for name, spot in SPOTS.items():
        result[f"{name}_db"] = float(np.interp(spot, corner.noise_frequency, nf))
    return result


# ------------------------------------------------------------------------------
# Kit parts
# ------------------------------------------------------------------------------

def rppd_resistance(corner, length):
    return float(rppd_impedance(corner, length, np.array([Q_FREQUENCY]))[0].real)


def rppd_length(corner, resistance):
    """Length at RPPD_WIDTH whose resistance at 2.4 GHz is RESISTANCE."""
    short, long = RPPD_LENGTH
    low, high = rppd_resistance(corner, short), rppd_resistance(corner, long)
    return short + (resistance - low) * (long - short) / (high - low)


def parts_of_values(values, typical):
    """C1, L2, C2, L1, R1 in F, H and ohm at tt to plate sides and lengths."""
    c1, l2, c2, l1, r1 = values
    return {"c1": math.sqrt(c1 / typical.cmim_f_m2), "l2": l2,
            "c2": math.sqrt(c2 / typical.cmim_f_m2), "l1": l1,
            "r1": rppd_length(typical, r1)}


def rounded(parts):
    """Plates to 0.1 um, inductors to 0.05 nH, the rppd length to 1 nm."""
    return {"c1": round(parts["c1"] * 1e7) / 1e7, "l2": round(parts["l2"] * 2e10) / 2e10,
            "c2": round(parts["c2"] * 1e7) / 1e7, "l1": round(parts["l1"] * 2e10) / 2e10,
            "r1": round(parts["r1"] * 1e9) / 1e9}


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def all_figures(parts, corners, q=(Q_INDUCTOR, Q_INDUCTOR)):
    return {name: figures(parts, corner, q) for name, corner in corners.items()}


def moved(parts, factors):
    """PARTS with L1 and L2 scaled by FACTORS."""
    return {**parts, "l1": parts["l1"] * factors[0], "l2": parts["l2"] * factors[1]}


def spread(result):
    return result["ss_cold"]["s21_2g4_db"] - result["ss_hot"]["s21_min_db"]


def gate_capacitance(parts, typical):
    return typical.cmim_f_m2 * (parts["c1"] ** 2 + parts["c2"] ** 2)


def bounds(reference):
    """{(corner, figure): (bound, sense)} of the rows held, from the reference's figures."""
    found = {}
    for corner, row in reference.items():
        for key, limit, sense in ROWS_HELD:
            met = sense * (row[key] - limit) >= 0
            found[(corner, key)] = ((limit + sense * ROOM, sense) if met else
                                    (row[key] - sense * (MISS_LOSS - ROOM), sense))
    found[(IIP3_CORNER, "s21_2g4_db")] = (reference[IIP3_CORNER]["s21_2g4_db"] + MISS_LOSS - ROOM, -1)
    return found


def cost(parts, corners, held):
    """Penalties of the rows held, then the highest S11 of every corner."""
    result = all_figures(parts, corners)
    penalty = 0.0
    for (corner, key), (bound, sense) in held.items():
        penalty += max(0.0, sense * (bound - result[corner][key])) ** 2
    for row in result.values():
        penalty += max(0.0, K_MIN - row["k_min"]) ** 2
        penalty += max(0.0, B1_MIN - row["b1_min"]) ** 2
    penalty += max(0.0, (gate_capacitance(parts, corners["tt"]) - GATE_C_MAX) * 1e12) ** 2
    return 100 * penalty + max(row["s11_max_db"] for row in result.values())


def fit(corners, held):
    """Parts that hold the rows HELD with the lowest S11, as values."""
    typical = corners["tt"]
    span = np.log(UPPER) - np.log(LOWER)

    def values_of(unit):
        return np.exp(np.log(LOWER) + np.clip(unit, 0, 1) * span)

    def objective(unit):
        return cost(parts_of_values(values_of(unit), typical), corners, held)

    found = optimize.differential_evolution(objective, [(0, 1)] * 5, seed=SEED,
                                            popsize=15, maxiter=200, tol=1e-8,
                                            polish=False)
    polished = optimize.minimize(objective, found.x, method="Nelder-Mead",
                                 options={"xatol": 1e-6, "fatol": 1e-6, "maxiter": 4000})
    best = polished.x if polished.fun < found.fun else found.x
    return parts_of_values(values_of(best), typical), min(found.fun, polished.fun)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

ROWS = (("s11_max_db", "S11, highest 1 to 5 GHz (dB)", "{:.2f}"),
        ("s21_min_db", "S21, lowest 1 to 5 GHz (dB)", "{:.2f}"),
        ("s21_2g4_db", "S21 at 2.4 GHz (dB)", "{:.2f}"),
        ("nf_1g2_db", "NF at 1.2 GHz (dB)", "{:.2f}"),
        ("nf_1g575_db", "NF at 1.575 GHz (dB)", "{:.2f}"),
        ("nf_2g4_db", "NF at 2.4 GHz (dB)", "{:.2f}"),
        ("k_min", "K, lowest 0.1 to 20 GHz", "{:.1f}"),
        ("b1_min", "B1, lowest 0.1 to 20 GHz", "{:.3f}"))


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def origin():
    commit = git("rev-parse", "--short", "HEAD")
    output = str(OUTPUT.relative_to(ROOT))
    changed = [line for line in git("status", "--porcelain").splitlines()
               if line[3:] != output]
    return commit + (", with uncommitted changes" if changed else "")


def part_lines(parts, typical):
    resistance = rppd_resistance(typical, parts["r1"])
    return [
        "| Element | Part | Value at tt |",
        "|---|---|---|",
        f"| C1 | cap_cmim w=l={parts['c1'] * 1e6:.1f}u | "
        f"{typical.cmim_f_m2 * parts['c1'] ** 2 * 1e12:.2f} pF |",
        f"| L2 | inductor, Q = 10 at 2.4 GHz | {parts['l2'] * 1e9:.2f} nH, "
        f"{2 * math.pi * Q_FREQUENCY * parts['l2'] / Q_INDUCTOR:.2f} ohm |",
        f"| C2 | cap_cmim w=l={parts['c2'] * 1e6:.1f}u | "
        f"{typical.cmim_f_m2 * parts['c2'] ** 2 * 1e12:.2f} pF |",
        f"| L1 | inductor, Q = 10 at 2.4 GHz | {parts['l1'] * 1e9:.2f} nH, "
        f"{2 * math.pi * Q_FREQUENCY * parts['l1'] / Q_INDUCTOR:.2f} ohm |",
        f"| R1 | rppd w=10u l={parts['r1'] * 1e6:.3f}u | {resistance:.2f} ohm |",
    ]


def figure_lines(results, corners):
    lines = ["| Figure | " + " | ".join(corners) + " |",
             "|---" * (len(corners) + 1) + "|"]
    for key, title, style in ROWS:
        lines.append(f"| {title} | "
                     + " | ".join(style.format(results[name][key]) for name in corners) + " |")
    return lines + ["", f"The gain spread (S21 at 2.4 GHz at ss_cold less the lowest S21 at "
                        f"ss_hot) is {spread(results):.2f} dB."]


def tolerance_lines(parts, corners):
    corners = four_corners(corners)
    names = ["nominal, Q = 10"] + [f"L1 x {l1:.2f}, L2 x {l2:.2f}, Q = {Q_TOLERANCE:g}"
                                   for l1, l2 in TOLERANCE_CASES]
    cases = [all_figures(parts, corners)] + [
        all_figures(moved(parts, factors), corners, (Q_TOLERANCE,) * 2)
        for factors in TOLERANCE_CASES]
    lines = ["| Inductors | S11 highest (dB) | S21 lowest (dB) | NF at 1.575 GHz (dB) "
             "| NF at 2.4 GHz, ss_hot (dB) |", "|---|---|---|---|---|"]
    for name, result in zip(names, cases):
        rows = result.values()
        lines.append(f"| {name} | {max(row['s11_max_db'] for row in rows):.2f} "
                     f"| {min(row['s21_min_db'] for row in rows):.2f} "
                     f"| {max(row['nf_1g575_db'] for row in rows):.2f} "
                     f"| {result['ss_hot']['nf_2g4_db']:.2f} |")
    return lines


def timing(seconds, run_seconds):
    if run_seconds is None:
        return (f"The runs were read from build/match_fit, and the fit took {seconds:.0f} s.")
    return (f"The {len(BENCHES) * len(record_corners())} runs took {run_seconds / 60:.1f} minutes "
            f"of wall time, {JOBS} at a time, and the fit {seconds:.0f} s.")


TITLES = {key: title for key, title, _ in ROWS}


def bound_lines(held, reference):
    lines = ["| Corner | Figure | Reference | Held at |", "|---|---|---|---|"]
    for (corner, key), (bound, sense) in held.items():
        lines.append(f"| {corner} | {TITLES[key]} | {reference[corner][key]:.2f} "
                     f"| {'at least' if sense > 0 else 'at most'} {bound:.2f} |")
    return lines


def document(corners, reference, held, current, fitted, parts, seconds, run_seconds):
    names = list(corners)
    typical = corners["tt"]
    residual = max(corner.noise_residual for corner in corners.values())
    lines = [
        "# Input match fit",
        "",
        f"Generated by `python3 doc/match_fit.py{' --reuse' * (run_seconds is None)}` "
        f"at {origin()}. The figures are",
        "predictions: the two-port and noise parameters of the extracted lna_core",
        "(RC extraction) seen from RFG, from the coresp and corenoise benches of",
        "signoff/lna.toml at each corner (of benches/crossings.toml at a",
        "crossing), cascaded with lna_match in Python.",
        "The benches themselves judge the design.",
        "",
        "## 1. Fitted match",
        "",
        "The fit takes the five elements against all four corners at once and",
        "lowers the highest S11 of every corner from 1 to 5 GHz. The tables of",
        f"section 2 print the crossing {', '.join(CROSSINGS)} of benches/crossings.toml too, which the",
        "fit does not take: the noise figure at 2.4 GHz misses 5.5 dB there, and",
        "each of three fits that held it cost S11 or IIP3 more than a tenth",
        "(doc/failures.rst note 51). It holds the",
        "rows that the match moves against the reference match, the one fitted",
        "to the capacitance-only extraction. Where the reference meets a row at",
        f"a corner the fit holds the row with {ROOM} dB of room, and where the",
        f"reference misses it the fit may lose at most {MISS_LOSS - ROOM:.2f} dB on it.",
        f"S21 at 2.4 GHz at {IIP3_CORNER} may rise by as much, because IIP3 falls",
        f"with it. K stays at {K_MIN} or more, B1 at {B1_MIN} or more and C1 + C2 at",
        f"{GATE_C_MAX * 1e12:.0f} pF or less. The inductors carry a series resistance",
        "for Q = 10 at 2.4 GHz. The parts below are rounded to plate sides of",
        "0.1 um, inductances of 0.05 nH and rppd lengths of 1 nm.",
        "",
        *part_lines(parts, typical),
        "",
        "The table gives the rows held and their bounds.",
        "",
        *bound_lines(held, reference),
        "",
        "## 2. Predicted figures",
        "",
        "The table gives the prediction for the fitted parts at each corner.",
        "",
        *figure_lines(fitted, names),
        "",
        "The match in spice/lna_match.spice when the fit ran predicts the",
        "figures below, which the sparam, noise and gnss benches check.",
        "",
        *figure_lines(current, names),
        "",
        "The reference match predicts the figures below.",
        "",
        *figure_lines(reference, names),
        "",
        "## 3. Inductor tolerance",
        "",
        f"The table gives the fitted match with L1 and L2 moved by {TOLERANCE * 100:.0f} % each",
        f"way and a Q of {Q_TOLERANCE:g}, at the worst of the four corners in each case. The fit does",
        "not hold these cases.",
        "",
        *tolerance_lines(parts, corners),
        "",
        "## 4. Core noise parameters",
        "",
        "The core's four noise parameters come from five runs with source",
        "impedances of 50, 20 and 150 ohm, 50 ohm with 4 nH and 50 ohm with",
        "2 pF, by least squares. The five runs fit them within "
        f"{residual:.1e} dB at every frequency and corner.",
        "",
        timing(seconds, run_seconds),
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/match_fit.py",
                                     description="Fit of the off-core input match.")
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs in build/match_fit instead of running them")
    parser.add_argument("--signoff", default="signoff", help="sign-off command")
    arguments = parser.parse_args(argv)

    kelvins = record_corners()
    run_seconds = None
    if not arguments.reuse:
        start = time.monotonic()
        run_all(arguments.signoff, list(kelvins))
        run_seconds = time.monotonic() - start
    start = time.monotonic()
    corners = {name: load_corner(name, kelvin) for name, kelvin in kelvins.items()}

    current = all_figures(present_match(), corners)
    reference = all_figures(REFERENCE, corners)
    held = bounds(four_corners(reference))
    found, _ = fit(four_corners(corners), held)
    parts = rounded(found)
    fitted = all_figures(parts, corners)

    text = document(corners, reference, held, current, fitted, parts,
                    time.monotonic() - start, run_seconds)
    OUTPUT.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    runs.exit_after(main, "match_fit", (FitError, wrdata.MeasurementError))
