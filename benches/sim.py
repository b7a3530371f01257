#!/usr/bin/env python3
# ==============================================================================
# sim.py  chain benches at tt side by side, with limits
# ==============================================================================
"""Usage: python3 benches/sim.py [--jobs N] [--signoff PROGRAM] [--runs FOLDER]

Runs `signoff sim signoff/lna.toml BENCH --corner tt` for the chain's benches
at once, each in its own folder, and prints the rows that hold at tt with the
figures, limits and verdicts that signoff printed for them.
"""

import argparse
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import runs  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CONFIG = "signoff/lna.toml"
CORNER = "tt"
RUNS   = ROOT / "build" / "sim"
POLL_S = 0.5

# longest first, so that fewer jobs than benches still end early
BENCHES = ("tone", "noise", "power", "sparam", "stages")

PARASITICS = {"c": "C-only", "rc": "RC"}


class SimError(runs.RunError):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def split_figure(figure):
    bench, _, name = figure.partition(".")
    return bench, name


def rows_at(config, benches, corner):
    """(rows judged at CORNER, rows of other corners) whose figures BENCHES print."""
    here, elsewhere = [], []
    for row in config.get("spec", []):
        if split_figure(row["figure"])[0] not in benches:
            continue
        if corner not in row.get("corners", [corner]):
            elsewhere.append(row)
            continue
        # One plain run per bench gives neither samples nor a sweep, and such
        # a row must not be judged on it.
        if "samples" in row or "at" in row:
            raise SimError(f"row {row['name']} needs samples or a sweep, which "
                           f"one run at {corner} does not give")
        here.append(row)
    return here, elsewhere


def extracted_cells(config):
    """{cell: words} of every cell simulated from its layout."""
    cells = {}
    for cell in config.get("cell", []):
        if cell.get("layout"):
            # signoff extracts capacitance alone unless the cell says otherwise
            parasitics = cell.get("parasitics", "c")
            cells[cell["name"]] = f"the {PARASITICS.get(parasitics, parasitics)} extraction of {cell['layout']}"
    return cells


# ------------------------------------------------------------------------------
# Run note
# ------------------------------------------------------------------------------

def run_note(text):
    """(cells on their schematics, run folder) from signoff's closing note."""
    lines = [line for line in text.splitlines() if line.startswith("Not a sign-off.")]
    if len(lines) != 1:
        raise SimError(f"{len(lines)} lines start with 'Not a sign-off.', not 1")

    folder = re.search(r"runs in (\S+)$", lines[0])
    if not folder:
        raise SimError(f"no run folder in '{lines[0]}'")
    schematic = re.search(r"Schematic of ([\w, ]+?);", lines[0])
    cells = re.split(r",\s*|\s+and\s+", schematic[1]) if schematic else []
    return cells, folder[1]


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def verdicts(text):
    """{row: (verdict, value, limit)} of signoff's lines 'row NAME, VERDICT: VALUE (LIMIT) at ...'."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = re.fullmatch(r"row (\w+), ([^:]+): (.+?) \((.+)\) at .+", line)
        if not match:
            raise SimError(f"'{line}' is no row verdict")
        if match[1] in found:
            raise SimError(f"row {match[1]} is printed twice")
        found[match[1]] = (match[2], match[3], match[4])
    return found


def judged(rows, printed):
    """(row, value, limit, verdict) for each row, from signoff's lines {bench: {row: ...}}."""
    results = []
    for row in rows:
        bench, _ = split_figure(row["figure"])
        if row["name"] not in printed.get(bench, {}):
            raise SimError(f"{bench} printed no verdict of row {row['name']}")
        verdict, value, limit = printed[bench][row["name"]]
        results.append((row, value, limit, verdict))
    return results


def status(row, verdict):
    return f"{verdict}, stretch" if row.get("stretch") else verdict


def missed(results):
    return [row["name"] for row, _, _, verdict in results
            if not verdict.startswith("met") and not row.get("stretch")]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table_lines(results, corner):
    heading = ["Row", "Figure", "Value", "Limit", f"At {corner}, from signoff"]
    body = [[row["name"], row["figure"], value, limit, status(row, verdict)]
            for row, value, limit, verdict in results]
    widths = [max(len(line[column]) for line in [heading, *body]) for column in range(len(heading))]

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [line(heading), line(["-" * width for width in widths]), *map(line, body)]


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def netlist_line(extracted, schematic, corner):
    if overlap := sorted(set(extracted) & set(schematic)):
        raise SimError(f"signoff ran {words(overlap)} from the schematic, not the layout")
    parts = [f"{cell} from {source}" for cell, source in extracted.items()]
    if schematic:
        parts.append(f"{words(sorted(schematic))} from the schematic")
    return f"Figures of lna_top at {corner} only, with {words(parts)}."


def report(results, elsewhere, extracted, schematic, corner):
    lines = [netlist_line(extracted, schematic, corner), "",
             *table_lines(results, corner)]
    if elsewhere:
        lines += ["", "Rows of other corners alone, judged by signoff run: "
                  + ", ".join(f"{row['name']} ({', '.join(row['corners'])})" for row in elsewhere)
                  + "."]
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def bench_run(bench, folder):
    return runs.Run(bench, CONFIG, bench, CORNER, folder / bench, suffix=".out")


def checked(run, text):
    """Row verdicts and schematic cells of a finished run."""
    run.figures(text)
    rows = verdicts(text)
    schematic, folder = run_note(text)

    printed_folder = (ROOT / folder).resolve()
    if run.folder.resolve() not in (printed_folder, *printed_folder.parents):
        raise SimError(f"ran in {folder}, outside its own folder {run.folder}")
    return rows, schematic


def run_benches(benches, folder, jobs, program):
    """{bench: (row verdicts, schematic cells)}. The first failure stops the others."""
    planned = [bench_run(bench, folder) for bench in benches]
    # signoff sim ends with status 1 when a row is missed as well as when a
    # run fails; the output of either is read, and one without its figures
    # fails there, so that a missed row reaches the table.
    done = runs.run_all(planned, jobs, program, read=checked, poll_s=POLL_S,
                        finished="sim: {label} done in {seconds:.0f} s", accept=(0, 1))
    return {run.bench: done[run] for run in planned}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/sim.py",
                                     description="Chain benches at tt with their limits.")
    parser.add_argument("--jobs", type=int, default=len(BENCHES),
                        help=f"runs at once (default {len(BENCHES)})")
    parser.add_argument("--signoff", default="signoff", help="sign-off command")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the runs")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")

    config = runs.load(CONFIG)
    rows, elsewhere = rows_at(config, BENCHES, CORNER)
    folder = arguments.runs.resolve()

    print(f"sim: {words(BENCHES)} at {CORNER}, {min(arguments.jobs, len(BENCHES))} at once", flush=True)
    start = time.monotonic()
    done = run_benches(BENCHES, folder, arguments.jobs, arguments.signoff)
    wall_s = time.monotonic() - start

    printed = {bench: rows for bench, (rows, _) in done.items()}
    schematic = {cell for _, cells in done.values() for cell in cells}
    results = judged(rows, printed)
    lines = report(results, elsewhere, extracted_cells(config), schematic, CORNER)
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    print("", *lines, "", f"The runs took {wall_s:.0f} s and are in {shown}.", sep="\n")

    if names := missed(results):
        raise SimError(f"missed at {CORNER}: {', '.join(names)}")
    return 0


if __name__ == "__main__":
    runs.exit_after(main, "sim")
