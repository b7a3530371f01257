#!/usr/bin/env python3
# ==============================================================================
# inductors.py  match figures with the inductors at their tolerance
# ==============================================================================
"""Usage: python3 doc/inductors.py [--jobs N] [--signoff PROGRAM]

Runs the inductors_sp and inductors_nf benches of signoff/lna.toml at tt and
ss_hot for the nominal match and for L1 and L2 moved by 5 % each way with a Q
of 8, reads the figures that signoff sim prints and writes doc/inductors.md.
"""

import argparse
import sys
import textwrap
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import runs  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CONFIG   = "signoff/lna.toml"
RUNS     = ROOT / "build" / "inductors"
OUTPUT   = ROOT / "doc" / "inductors.md"
CORNERS  = ("tt", "ss_hot")
BENCHES  = ("inductors_nf", "inductors_sp")
JOBS     = 2
POLL_S   = 2.0
STEP     = 0.05
Q_MOVED  = 8

# name: L1 factor, L2 factor, Q
CASES = {
    "nominal":            (1.0, 1.0, 10),
    "both up":            (1 + STEP, 1 + STEP, Q_MOVED),
    "both down":          (1 - STEP, 1 - STEP, Q_MOVED),
    "L1 up, L2 down":     (1 + STEP, 1 - STEP, Q_MOVED),
    "L1 down, L2 up":     (1 - STEP, 1 + STEP, Q_MOVED),
}

# column: bench, printed figure, heading, row of signoff/lna.toml
COLUMNS = {
    "s21":  ("inductors_sp", "s21_min_db",  "S21 lowest (dB)",   "s21"),
    "s11":  ("inductors_sp", "s11_max_db",  "S11 highest (dB)",  "s11_margin"),
    "nf24": ("inductors_nf", "nf_2g4_db",   "NF 2.4 GHz (dB)",   "nf"),
    "nf15": ("inductors_nf", "nf_1g575_db", "NF 1.575 GHz (dB)", "nf_gnss"),
}


class InductorError(runs.RunError):
    pass


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def limits(config):
    """{column: (limit, "min" or "max")} of the row that each column is marked against."""
    found = {}
    for column, (_, figure, _, name) in COLUMNS.items():
        rows = [row for row in config.get("spec", []) if row.get("name") == name]
        if len(rows) != 1:
            raise InductorError(f"{len(rows)} rows are named {name}, not 1")
        row = rows[0]
        if row.get("figure", "").partition(".")[2] != figure:
            raise InductorError(f"row {name} judges {row.get('figure')}, not {figure}")
        kinds = [kind for kind in ("min", "max") if kind in row]
        if len(kinds) != 1:
            raise InductorError(f"row {name} needs one limit, min or max")
        found[column] = (float(row[kinds[0]]), kinds[0])
    return found


def bound_text(bound):
    limit, kind = bound
    return f"{'at least' if kind == 'min' else 'at most'} {limit:g} dB"


def bounds_text(bounds):
    """The rows' limits in words, as the table marks them."""
    noise = [bound_text(bounds[column]) for column in ("nf24", "nf15")]
    if noise[0] == noise[1]:
        noise_text = f"the noise figures {noise[0]}"
    else:
        noise_text = f"the noise figures {noise[0]} at 2.4 GHz and {noise[1]} at 1.575 GHz"
    return f"S21 {bound_text(bounds['s21'])}, S11 {bound_text(bounds['s11'])}, {noise_text}"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def planned_runs():
    """{(case, corner, bench): run} of every case."""
    planned = {}
    for bench in BENCHES:
        for case, (l1, l2, q) in CASES.items():
            for corner in CORNERS:
                folder = RUNS / case.replace(",", "").replace(" ", "_") / bench / corner
                at = (("l1_scale", l1), ("l2_scale", l2), ("q_inductor", q))
                planned[(case, corner, bench)] = runs.Run(f"{bench} at {corner}, {case}", CONFIG,
                                                          bench, corner, folder, at)
    return planned


def checked(run, text):
    """The figures of a finished run, which must hold its bench's columns."""
    figures = run.figures(text)
    for bench, name, _, _ in COLUMNS.values():
        if bench == run.bench and name not in figures:
            raise InductorError(f"printed no {name}")
    return figures


def run_figures(planned, jobs, program):
    """{(case, corner): {column: value}}. The first failure stops the others."""
    done = runs.run_all(planned.values(), jobs, program, read=checked, poll_s=POLL_S,
                        started="inductors: {label} started", finished="inductors: {label} done")
    results = {}
    for (case, corner, bench), run in planned.items():
        values = results.setdefault((case, corner), {})
        for column, (column_bench, name, _, _) in COLUMNS.items():
            if column_bench == bench:
                values[column] = done[run][name]
    return results


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def missed(bound, value):
    limit, kind = bound
    return value < limit if kind == "min" else value > limit


def table_lines(results, bounds):
    heading = ["Case", "L1", "L2", "Q", "Corner"] + [title for _, _, title, _ in COLUMNS.values()]
    lines = ["| " + " | ".join(heading) + " |", "|---" * len(heading) + "|"]
    for case, (l1, l2, q) in CASES.items():
        for corner in CORNERS:
            cells = [case, f"{l1:.2f}", f"{l2:.2f}", f"{q}", corner]
            for column in COLUMNS:
                value = results[(case, corner)][column]
                cells.append(f"{value:.2f}" + ", missed" * missed(bounds[column], value))
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def verdict(results, bounds):
    broken = sorted({COLUMNS[column][3] for values in results.values()
                     for column, value in values.items() if missed(bounds[column], value)})
    if not broken:
        rows = [row for _, _, _, row in COLUMNS.values()]
        return (f"Every case meets the rows {', '.join(rows[:-1])} and {rows[-1]} at both corners, "
                f"so the match holds them with its inductors at +-{STEP * 100:.0f} % and a Q of "
                f"{Q_MOVED}.")
    return (f"The rows {', '.join(broken)} are missed in at least one case, so the match "
            f"does not hold them with its inductors at +-{STEP * 100:.0f} % and a Q of {Q_MOVED}.")


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def origin():
    """The commit, and whether the tree held changes beside doc/inductors.md."""
    commit, changed = runs.tree_state(OUTPUT)
    return commit + (", with uncommitted changes" if changed else "")


def document(results, bounds, made_at, wall_s, jobs):
    marks = textwrap.wrap(
        "L1 and L2 are the factors on the nominal inductances, and Q is the inductors' Q at "
        "2.4 GHz, set as a series resistance. The table marks a figure outside its row "
        f"({bounds_text(bounds)}) as missed.", width=72, break_on_hyphens=False)
    lines = [
        "# Inductor tolerance",
        "",
        f"Generated by `make inductors` at {made_at}. The figures are from lna_top",
        "with the drawn lna_core from its RC extraction and lna_match as",
        "schematic, each the print of `signoff sim signoff/lna.toml BENCH --corner",
        "CORNER` with the inductor factors and Q given by `--at` (benches",
        "inductors_sp and inductors_nf).",
        "",
        "## 1. Figures by case",
        "",
        *marks,
        "",
        *table_lines(results, bounds),
        "",
        verdict(results, bounds),
        f"The {len(CASES) * len(CORNERS) * len(BENCHES)} runs took {wall_s / 60:.1f} minutes "
        f"of wall time, {jobs} at a time.",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/inductors.py",
                                     description="Match figures with the inductors at their tolerance.")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs at once (default {JOBS})")
    parser.add_argument("--signoff", default="signoff", help="sign-off command")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")

    bounds = limits(runs.load(CONFIG))
    made_at = origin()
    start = time.monotonic()
    results = run_figures(planned_runs(), arguments.jobs, arguments.signoff)
    wall_s = time.monotonic() - start

    text = document(results, bounds, made_at, wall_s, arguments.jobs)
    OUTPUT.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    runs.exit_after(main, "inductors")
