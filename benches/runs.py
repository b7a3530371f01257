# ==============================================================================
# runs.py  side-by-side signoff sim runs, figure lines and tree state
# ==============================================================================

import contextlib
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

LOG_LINES = 20
POLL_S    = 1.0
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load(path, root=ROOT, seen=None):
    """A configuration with its included files, their arrays joined."""
    seen = set() if seen is None else seen
    path = (root / path).resolve()
    if path in seen:
        raise RunError(f"{path.relative_to(root)} includes itself")
    seen.add(path)
    if not path.exists():
        raise RunError(f"there is no configuration {path}")

    config = tomllib.loads(path.read_text())
    includes = config.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        for key, value in load(name, root, seen).items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = config[key] + value
            else:
                config.setdefault(key, value)
    return config


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def settings_text(at):
    return "".join(f" {name}={value:g}" for name, value in at)


def is_close(text, value):
    try:
        return math.isclose(float(text), value)
    except ValueError:
        return False


def names_run(head, bench, corner, at):
    """Whether HEAD, the words before the colon, name BENCH at CORNER with the settings AT."""
    words = head.split(" ")
    if words[:2] != [bench, corner]:
        return False
    printed = dict(word.partition("=")[::2] for word in words[2:])
    if len(printed) != len(words) - 2 or set(printed) != {name for name, _ in at}:
        return False
    return all(is_close(printed[name], value) for name, value in at)


def printed_figures(text, bench, corner, at=()):
    """{name: value} of the one line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    # signoff sim prints the --at settings between the corner and the colon
    # (inductors_sp tt q_inductor=8.0: ...) as floats, so they are compared
    # as numbers.
    lines = []
    for line in text.splitlines():
        head, colon, rest = line.partition(":")
        if colon and names_run(head, bench, corner, at):
            lines.append(rest)
    label = f"{bench} {corner}{settings_text(at)}:"
    if len(lines) != 1:
        raise RunError(f"{len(lines)} lines start with '{label}', not 1")

    figures = {}
    for word in lines[0].split(","):
        match = re.fullmatch(rf"(\w+)=({NUMBER})", word.strip())
        if not match or not math.isfinite(float(match[2])):
            raise RunError(f"'{word.strip()}' is no figure")
        if match[1] in figures:
            raise RunError(f"{match[1]} is printed twice")
        figures[match[1]] = float(match[2])
    return figures


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    label: str
    config: str
    bench: str
    corner: str
    folder: Path
    at: tuple = ()
    suffix: str = ".log"

    @property
    def output(self):
        return self.folder.with_suffix(self.suffix)

    def command(self, program):
        # signoff sim names its folder after the configuration and the bench
        # alone, so two corners of one bench would share it. Every run gets
        # its own --out.
        settings = [word for name, value in self.at for word in ("--at", f"{name}={value:g}")]
        return [program, "sim", self.config, self.bench, "--corner", self.corner, "-j", "1",
                *settings, "--out", str(self.folder)]

    def figures(self, text):
        return printed_figures(text, self.bench, self.corner, self.at)


def tail(path, count=LOG_LINES):
    lines = path.read_text(errors="replace").splitlines()
    return lines[-count:]


def failure(run, reason):
    """REASON with the run's output and the tails of its logs."""
    lines = [f"{run.label}: {reason}", f"--- output of {run.output}"]
    lines += run.output.read_text(errors="replace").rstrip().splitlines() if run.output.exists() else []
    logs = sorted(run.folder.rglob("*.log"), key=lambda path: path.stat().st_mtime) \
        if run.folder.exists() else []
    for log in logs:
        lines += [f"--- last {LOG_LINES} lines of {log}", *tail(log)]
    return "\n".join(lines)


def stop(running):
    for process, _, _ in running.values():
        if process.poll() is None:
            with contextlib.suppress(ProcessLookupError):
                os.killpg(process.pid, signal.SIGTERM)
    for process, handle, _ in running.values():
        process.wait()
        handle.close()


def run_all(runs, jobs, program, read=None, poll_s=POLL_S, started=None, finished=None,
            accept=(0,)):
    """{run: READ(run, output)}, JOBS at once. The first failure stops the others.

    READ raises RunError on an output it cannot take. STARTED and FINISHED
    are the lines printed as a run starts and ends, with {label} and {seconds}.
    A run that ends with a status outside ACCEPT fails.
    """
    waiting, running, done = list(runs), {}, {}
    try:
        while waiting or running:
            while waiting and len(running) < jobs:
                run = waiting.pop(0)
                run.output.parent.mkdir(parents=True, exist_ok=True)
                handle = open(run.output, "w")
                process = subprocess.Popen(run.command(program), cwd=ROOT, stdout=handle,
                                           stderr=subprocess.STDOUT, start_new_session=True)
                running[run] = (process, handle, time.monotonic())
                if started:
                    print(started.format(label=run.label), flush=True)
            time.sleep(poll_s)

            for run in [run for run, (process, _, _) in running.items() if process.poll() is not None]:
                process, handle, start = running.pop(run)
                handle.close()
                if process.returncode not in accept:
                    raise RunError(failure(run, f"signoff sim ended with exit status {process.returncode}"))
                text = run.output.read_text()
                try:
                    done[run] = read(run, text) if read else text
                except RunError as error:
                    status = (f"signoff sim ended with exit status {process.returncode}: "
                              if process.returncode else "")
                    raise RunError(failure(run, status + str(error))) from None
                if finished:
                    print(finished.format(label=run.label, seconds=time.monotonic() - start), flush=True)
    finally:
        stop(running)
    return done


# ------------------------------------------------------------------------------
# Tree
# ------------------------------------------------------------------------------

def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise RunError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout


def tree_state(output):
    """(commit, paths changed in the tree beside OUTPUT)."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    written = str(output.relative_to(ROOT))
    changed = [line for line in git("status", "--porcelain").splitlines() if line[3:] != written]
    return commit, changed


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def exit_after(main, name, errors=()):
    """Exit with the status of MAIN, or with its RunError or ERRORS as 'NAME: error: ...'."""
    try:
        sys.exit(main())
    except (RunError, *errors) as error:
        sys.exit(f"{name}: error: {error}")
