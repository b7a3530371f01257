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
import contextlib
import os
import re
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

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

# column: bench, printed figure, heading, limit of a row, kind of limit
COLUMNS = {
    "s21":  ("inductors_sp", "s21_min_db",   "S21 lowest (dB)",  12.0, "min"),
    "s11":  ("inductors_sp", "s11_max_db",   "S11 highest (dB)", -8.0, "max"),
    "nf24": ("inductors_nf", "nf_2g4_db",    "NF 2.4 GHz (dB)",  5.5,  "max"),
    "nf15": ("inductors_nf", "nf_1g575_db",  "NF 1.575 GHz (dB)", 5.5, "max"),
}
ROWS = {"s21": "s21", "s11": "s11_margin", "nf24": "nf", "nf15": "nf_gnss"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InductorError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    case: str
    bench: str
    corner: str

    @property
    def label(self):
        return f"{self.bench} at {self.corner}, {self.case}"

    @property
    def folder(self):
        return RUNS / self.case.replace(",", "").replace(" ", "_") / self.bench / self.corner

    @property
    def log(self):
        return self.folder.with_suffix(".log")

    def command(self, program):
        l1, l2, q = CASES[self.case]
        return [program, "sim", CONFIG, self.bench, "--corner", self.corner, "-j", "1",
                "--at", f"l1_scale={l1:g}", "--at", f"l2_scale={l2:g}",
                "--at", f"q_inductor={q:g}", "--out", str(self.folder)]


def stop(running):
    for process, _ in running.values():
        if process.poll() is None:
            with contextlib.suppress(ProcessLookupError):
                os.killpg(process.pid, signal.SIGTERM)
    for process, handle in running.values():
        process.wait()
        handle.close()


def run_all(runs, jobs, program):
    """Run side by side, JOBS at once. The first failure stops the others."""
    waiting, running = list(runs), {}
    try:
        while waiting or running:
            while waiting and len(running) < jobs:
                run = waiting.pop(0)
                run.log.parent.mkdir(parents=True, exist_ok=True)
                handle = open(run.log, "w")
                process = subprocess.Popen(run.command(program), cwd=ROOT, stdout=handle,
                                           stderr=subprocess.STDOUT, start_new_session=True)
                running[run] = (process, handle)
                print(f"inductors: {run.label} started", flush=True)
            time.sleep(POLL_S)

            for run in [run for run, (process, _) in running.items() if process.poll() is not None]:
                process, handle = running.pop(run)
                handle.close()
                if process.returncode:
                    raise InductorError(f"{run.label} failed with exit {process.returncode}:\n"
                                        + run.log.read_text().rstrip())
                print(f"inductors: {run.label} done", flush=True)
    finally:
        stop(running)


def printed_figures(text, run):
    """Figures of the one line 'BENCH CORNER...: name=value, ...' of signoff sim."""
    lines = [line.split(": ", 1)[1] for line in text.splitlines()
             if line.startswith(f"{run.bench} {run.corner}") and ": " in line
             and "=" in line.split(": ", 1)[1]]
    if len(lines) != 1:
        raise InductorError(f"{run.label}: {len(lines)} figure lines, not 1")
    figures = {}
    for word in lines[0].split(", "):
        match = re.fullmatch(rf"(\w+)=({NUMBER})", word.strip())
        if not match:
            raise InductorError(f"{run.label}: '{word}' is no figure")
        figures[match[1]] = float(match[2])
    return figures


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def missed(column, value):
    _, _, _, limit, kind = COLUMNS[column]
    return value < limit if kind == "min" else value > limit


def table_lines(results):
    heading = ["Case", "L1", "L2", "Q", "Corner"] + [title for _, _, title, _, _ in COLUMNS.values()]
    lines = ["| " + " | ".join(heading) + " |", "|---" * len(heading) + "|"]
    for case, (l1, l2, q) in CASES.items():
        for corner in CORNERS:
            cells = [case, f"{l1:.2f}", f"{l2:.2f}", f"{q}", corner]
            for column in COLUMNS:
                value = results[(case, corner)][column]
                cells.append(f"{value:.2f}" + ", missed" * missed(column, value))
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def verdict(results):
    broken = sorted({ROWS[column] for (case, _), values in results.items()
                     for column, value in values.items() if missed(column, value)})
    if not broken:
        return (f"Every case meets the rows s21, s11_margin, nf and nf_gnss at both corners, "
                f"so the match holds them with its inductors at +-{STEP * 100:.0f} % and a Q of "
                f"{Q_MOVED}.")
    return (f"The rows {', '.join(broken)} are missed in at least one case, so the match "
            f"does not hold them with its inductors at +-{STEP * 100:.0f} % and a Q of {Q_MOVED}.")


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise InductorError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout


def origin():
    """The commit, and whether the tree held changes beside doc/inductors.md."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    output = str(OUTPUT.relative_to(ROOT))
    changed = [line for line in git("status", "--porcelain").splitlines()
               if line[3:] != output]
    return commit + (", with uncommitted changes" if changed else "")


def document(results, made_at, wall_s, jobs):
    lines = [
        "# Inductor tolerance",
        "",
        f"Generated by `make inductors` at {made_at}. The figures are from lna_top",
        "with the drawn lna_core from its C-only extraction and lna_match as",
        "schematic, each the print of `signoff sim signoff/lna.toml BENCH --corner",
        "CORNER` with the inductor factors and Q given by `--at` (benches",
        "inductors_sp and inductors_nf).",
        "",
        "## 1. Figures by case",
        "",
        "L1 and L2 are the factors on the nominal inductances, and Q is the",
        "inductors' Q at 2.4 GHz, set as a series resistance. The table marks a",
        "figure outside its row (S21 at least 12 dB, S11 at most -8 dB, the noise",
        "figures at most 5.5 dB) as missed.",
        "",
        *table_lines(results),
        "",
        verdict(results),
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

    made_at = origin()
    runs = [Run(case, bench, corner) for bench in BENCHES for case in CASES for corner in CORNERS]
    start = time.monotonic()
    run_all(runs, arguments.jobs, arguments.signoff)
    wall_s = time.monotonic() - start

    results = {}
    for run in runs:
        figures = printed_figures(run.log.read_text(), run)
        values = results.setdefault((run.case, run.corner), {})
        for column, (bench, name, _, _, _) in COLUMNS.items():
            if bench == run.bench:
                if name not in figures:
                    raise InductorError(f"{run.label} printed no {name}")
                values[column] = figures[name]

    text = document(results, made_at, wall_s, arguments.jobs)
    OUTPUT.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InductorError as error:
        sys.exit(f"inductors: error: {error}")
