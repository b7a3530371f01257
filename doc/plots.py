#!/usr/bin/env python3
# ==============================================================================
# plots.py  datasheet plots and Touchstone files of lna_top
# ==============================================================================
"""Usage: python3 doc/plots.py [figures | touchstone]

The figures need matplotlib, which the product code does not import. Each
title says whether lna_core was the extracted layout or the schematic, read
from the run's own netlist, and names the run folder and the commit it ran at.
The sparam run of ``touchstone`` is taken for the figures when all four
corners are there, so run ``make touchstone`` again after a change.
"""

import argparse
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfmeas import noise, sparam, wrdata  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CONFIG          = "signoff/lna.toml"
LIMITS          = ROOT / "signoff" / "lna.limits.toml"
CORNERS         = ["tt", "ss_cold", "ss_hot", "ff_cold"]
TEMPERATURES    = [-40, 27, 85]
SOURCE          = "rsrc"
SPOT            = 2.4e9
CORES           = 3

DOC             = ROOT / "doc"
TOUCHSTONE      = ROOT / "build" / "touchstone"
SPARAM_RUN      = TOUCHSTONE / "sparam"
NOISE_RUN       = ROOT / "build" / "plots" / "noiseband"
TEMPERATURE_RUN = ROOT / "build" / "plots" / "temperature"
MODEL_RUN       = ROOT / "build" / "plots" / "model"
IIP3_FREQUENCIES = [1.0e9, 1.5e9, 2.0e9, 2.4e9, 3.0e9, 3.5e9, 4.0e9, 4.5e9, 5.0e9]
STAMP           = "commit.txt"

SPARAM_RANGE    = (0.5e9, 8e9)
NOISE_RANGE     = (0.5e9, 6e9)
SIZE            = (8, 3.2)
DPI             = 100


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                          capture_output=True, text=True)
    return done.stdout.strip() or "no commit"


def simulate(benches, folder, corners, at=None, names=None):
    """Run BENCHES at CORNERS into FOLDER; NAMES are its points if not the corners."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "-j", str(CORES), "--out", str(folder.relative_to(ROOT))]
    if at:
        command += ["--at", at]
    # signoff sim ends with status 1 when a row is missed, and the run's
    # data are still there to plot; any other status, or a point without
    # its folder, stops the plots.
    status = subprocess.run(command, cwd=ROOT).returncode
    if status not in (0, 1):
        sys.exit(f"plots: signoff sim {' '.join(benches)} ended with exit status {status}")
    missing = [f"{bench} at {name}" for bench in benches for name in names or corners
               if not (folder / "spec" / bench / name).is_dir()]
    if missing:
        sys.exit(f"plots: signoff sim ran no {', '.join(missing)}")
    (folder / STAMP).write_text(commit() + "\n")


def run_name(folder):
    """Run folder and the commit that it ran at."""
    stamp = folder / STAMP
    label = str(folder.relative_to(ROOT))
    if stamp.exists():
        label += f" at {stamp.read_text().strip()}"
    return label


def netlist_source(folder):
    """What lna_core was in a run point, from the header of its cells.spice."""
    text = (folder / "cells.spice").read_text(errors="replace")
    return "extracted core" if "* lna_core, extracted" in text else "schematic"


def points(folder, bench, names):
    return {name: folder / "spec" / bench / name for name in names}


def complete(folders, filename):
    return all((folder / filename).exists() for folder in folders.values())


def sparam_runs(fresh):
    folders = points(SPARAM_RUN, "sparam", CORNERS)
    if fresh or not complete(folders, "sparam.dat"):
        simulate(["sparam"], SPARAM_RUN, CORNERS)
    else:
        print(f"plots: reusing {run_name(SPARAM_RUN)}")
    return folders


def source_of(folders):
    sources = {netlist_source(folder) for folder in folders.values()}
    if len(sources) != 1:
        sys.exit(f"plots: the run points disagree on lna_core: {sorted(sources)}")
    return sources.pop()


# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------

def specification():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    rows = {row["name"]: row for row in limits["spec"]}
    corners = {corner["name"]: corner for corner in limits["corner"]}
    return rows, corners


def limit(rows, name):
    row = rows[name]
    return row.get("min", row.get("max"))


# ------------------------------------------------------------------------------
# Touchstone files
# ------------------------------------------------------------------------------

def touchstone():
    folders = sparam_runs(fresh=True)
    _, corners = specification()
    source = source_of(folders)
    if source != "extracted core":
        sys.exit(f"plots: the sparam run holds the {source} of lna_core, not its layout")

    for corner, folder in folders.items():
        settings = corners[corner]
        network = sparam.load(folder / "sparam.dat")
        network.comments = (
            f" lna_top, corner {corner} ({settings['process']}, "
            f"{settings['vdd']} V, {settings['temp']} C), 50 ohm ports\n"
            f" run {run_name(SPARAM_RUN)}, signoff sim {CONFIG} sparam\n"
            f" lna_core extracted from build/layout/lna_core.gds (C only), "
            f"lna_match from its schematic")
        path = TOUCHSTONE / f"lna_top_{corner}.s2p"
        network.write_touchstone(filename=path.name, dir=str(TOUCHSTONE), form="ri")
        print(f"plots: wrote {path.relative_to(ROOT)}")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def noise_figure_db(table, frequencies):
    return np.array([10 * np.log10(noise.noise_factor(table, SOURCE, frequency))
                     for frequency in frequencies])


def noise_sweep(table, frequency_range):
    frequency = table.scale[(table.scale >= frequency_range[0])
                            & (table.scale <= frequency_range[1])]
    return frequency, noise_figure_db(table, frequency)


def clip(table, frequency_range):
    keep = ((table["frequency"] >= frequency_range[0])
            & (table["frequency"] <= frequency_range[1]))
    return {name: values[keep] for name, values in table.items()}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def finish(plt, figure, axes, title, path):
    for axis in axes:
        axis.grid(True, lw=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path.relative_to(ROOT)}")


def draw_sparam(plt, networks, rows, label):
    figure, axes = plt.subplots(1, 3, figsize=SIZE, dpi=DPI)
    low, high = sparam.BAND
    limits = {"s21_db": limit(rows, "s21"), "s11_db": limit(rows, "s11"), "s22_db": None}
    names = {"s21_db": "S21 (dB)", "s11_db": "S11 (dB)", "s22_db": "S22 (dB)"}

    for axis, (key, name) in zip(axes, names.items()):
        axis.axvspan(low / 1e9, high / 1e9, color="0.92")
        for corner, network in networks.items():
            table = clip(sparam.sweep_table(network), SPARAM_RANGE)
            axis.plot(table["frequency"] / 1e9, table[key], lw=1, label=corner)
        if limits[key] is not None:
            axis.axhline(limits[key], color="k", lw=0.8, ls="--")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(name)
    axes[0].legend(fontsize=7)

    finish(plt, figure, axes, f"lna_top S-parameters, {label}", DOC / "sparam.png")


def draw_stability(plt, networks, rows, label):
    figure, (k_axis, b1_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner, network in networks.items():
        table = sparam.sweep_table(network)
        frequency = table["frequency"] / 1e9
        k_axis.semilogy(frequency, table["k"], lw=1, label=corner)
        b1_axis.plot(frequency, table["b1"], lw=1, label=corner)
    k_axis.axhline(limit(rows, "k"), color="k", lw=0.8, ls="--")
    b1_axis.axhline(limit(rows, "b1"), color="k", lw=0.8, ls="--")
    k_axis.set_ylabel("K")
    b1_axis.set_ylabel("B1")
    for axis in (k_axis, b1_axis):
        axis.set_xlabel("frequency (GHz)")
    k_axis.legend(fontsize=7)

    finish(plt, figure, (k_axis, b1_axis), f"lna_top stability, {label}",
           DOC / "stability.png")


def draw_noise(plt, sweeps, rows, label):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    low, high = sparam.BAND
    axis.axvspan(low / 1e9, high / 1e9, color="0.92")
    for corner, (frequency, figure_db) in sweeps.items():
        axis.plot(frequency / 1e9, figure_db, lw=1, label=corner)
    axis.axhline(limit(rows, "nf"), color="k", lw=0.8, ls="--")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.legend(fontsize=7)

    finish(plt, figure, [axis], f"lna_top noise figure, 290 K source, {label}",
           DOC / "noise.png")


def draw_temperature(plt, gains, figures_db, rows, label):
    figure, (gain_axis, noise_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    gain_axis.plot(TEMPERATURES, gains, marker="o", lw=1)
    noise_axis.plot(TEMPERATURES, figures_db, marker="o", lw=1)
    gain_axis.axhline(limit(rows, "s21"), color="k", lw=0.8, ls="--")
    noise_axis.axhline(limit(rows, "nf"), color="k", lw=0.8, ls="--")
    gain_axis.set_ylabel("S21 at 2.4 GHz (dB)")
    noise_axis.set_ylabel("noise figure at 2.4 GHz (dB)")
    for axis in (gain_axis, noise_axis):
        axis.set_xlabel("temperature (C)")
        axis.set_xticks(TEMPERATURES)

    finish(plt, figure, (gain_axis, noise_axis),
           f"lna_top at tt over temperature, {label}", DOC / "temperature.png")


# ------------------------------------------------------------------------------
# IIP3 on the model
# ------------------------------------------------------------------------------

def draw_iip3(plt, series, rows, label, path=DOC / "iip3.png"):
    """IIP3 of the model against the lower tone's frequency, a line a corner."""
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, results in series.items():
        frequency = np.array([point for point, _ in results]) / 1e9
        axis.plot(frequency, [value for _, value in results], marker="o", lw=1, label=corner)
    axis.axhline(limit(rows, "iip3"), color="k", lw=0.8, ls="--")
    axis.set_xlabel("lower tone (GHz), tones 10 MHz apart at -35 dBm")
    axis.set_ylabel("IIP3 (dBm)")
    axis.legend(fontsize=7)
    finish(plt, figure, [axis], f"lna_top IIP3, model fitted at each corner, run {label}", path)


def model_iip3(folder):
    """IIP3 over the band from the model fitted in each corner's run."""
    from model import simulate as model_simulate

    series = {}
    for corner, point in points(folder, "model", CORNERS).items():
        params = json.loads((point / "model.json").read_text())["params"]
        osdi = model_simulate.compile(point / "lna.osdi")
        series[corner] = [
            (frequency, model_simulate.iip3_dbm(params, osdi, point / f"sweep_{frequency:.3g}",
                                                frequency, frequency + 10e6))
            for frequency in IIP3_FREQUENCIES]
    return series


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def figures():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows, _ = specification()

    # S-parameters and stability
    sparam_folders = sparam_runs(fresh=False)
    networks = {corner: sparam.load(folder / "sparam.dat")
                for corner, folder in sparam_folders.items()}
    label = f"{source_of(sparam_folders)}, run {run_name(SPARAM_RUN)}"
    draw_sparam(plt, networks, rows, label)
    draw_stability(plt, networks, rows, label)

    # noise over the band
    simulate(["noiseband"], NOISE_RUN, CORNERS)
    noise_folders = points(NOISE_RUN, "noiseband", CORNERS)
    tables = {corner: wrdata.read(folder / "noise.dat", complex_pairs=False)
              for corner, folder in noise_folders.items()}
    sweeps = {corner: noise_sweep(table, NOISE_RANGE) for corner, table in tables.items()}
    draw_noise(plt, sweeps, rows,
               f"{source_of(noise_folders)}, run {run_name(NOISE_RUN)}")

    # temperature at tt
    names = [f"tt_temp_{float(value)}" for value in TEMPERATURES]
    simulate(["sparam", "noise"], TEMPERATURE_RUN, ["tt"],
             at="temp=" + ",".join(str(value) for value in TEMPERATURES), names=names)
    gain_folders = points(TEMPERATURE_RUN, "sparam", names)
    noise_temperature_folders = points(TEMPERATURE_RUN, "noise", names)
    gains = [sparam.figures(sparam.load(folder / "sparam.dat"))["s21_2g4_db"]
             for folder in gain_folders.values()]
    figures_db = [noise_figure_db(wrdata.read(folder / "noise.dat", complex_pairs=False),
                                  [SPOT])[0]
                  for folder in noise_temperature_folders.values()]
    sources = {source_of(gain_folders), source_of(noise_temperature_folders)}
    draw_temperature(plt, gains, figures_db, rows,
                     f"{'/'.join(sorted(sources))}, run {run_name(TEMPERATURE_RUN)}")

    # IIP3 of the model over the band
    if not complete(points(MODEL_RUN, "model", CORNERS), "model.json"):
        simulate(["model"], MODEL_RUN, CORNERS)
    draw_iip3(plt, model_iip3(MODEL_RUN), rows, run_name(MODEL_RUN))

    # figures for the datasheet
    print(f"{'corner':<8}  {'S21 2.4 GHz':>11}  {'S21 5 GHz':>9}  {'NF 2.4 GHz':>10}  {'lowest K':>8}")
    for corner in CORNERS:
        spots = sparam.figures(networks[corner])
        at_spot = noise_figure_db(tables[corner], [SPOT])[0]
        print(f"{corner:<8}  {spots['s21_2g4_db']:11.2f}  {spots['s21_5g_db']:9.2f}  "
              f"{at_spot:10.2f}  {spots['k_min']:8.2f}")
    for temperature, gain, figure_db in zip(TEMPERATURES, gains, figures_db):
        print(f"tt {temperature:>4} C  S21 2.4 GHz {gain:.2f} dB  NF 2.4 GHz {figure_db:.2f} dB")


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("job", nargs="?", choices=["figures", "touchstone"],
                        default="figures")
    arguments = parser.parse_args()
    if arguments.job == "touchstone":
        touchstone()
    else:
        figures()


if __name__ == "__main__":
    main()
