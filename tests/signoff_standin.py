# ==============================================================================
# signoff_standin.py  stand-in for signoff sim in the run tests
# ==============================================================================

import sys

# A bench named in FAIL exits 1 with a log, one in MISSED prints its figures
# and rows and exits 1 as for a missed row, one in SILENT prints no figure
# line, one in GARBLED prints no figures, one in ELSEWHERE names another run
# folder, and one in WAIT keeps a child process running for a minute. The
# others first wait for the file AFTER, where that is set.
# FIGURES_<BENCH> sets the figures that a bench prints, and ROWS_<BENCH> its
# row lines, separated by semicolons. Settings given by --at follow the
# corner in the figure line, as signoff sim prints them.
SCRIPT = """\
import os
import subprocess
import sys
import time
from pathlib import Path

bench, corner, out = sys.argv[3], sys.argv[5], Path(sys.argv[-1])
at = sorted(sys.argv[index + 1].split("=") for index, word in enumerate(sys.argv) if word == "--at")
label = " ".join([bench, corner, *(f"{name}={float(value)}" for name, value in at)])
log = out / "spec" / bench / corner / "run.log"
log.parent.mkdir(parents=True, exist_ok=True)
log.write_text("".join(f"line {number}\\n" for number in range(1, 31)))
note = f"Not a sign-off. Schematic of lna_match; runs in {out}/spec"

def listed(name):
    return bench in os.environ.get(name, "").split()

ready = os.environ.get("AFTER")
while ready and not listed("WAIT") and not Path(ready).exists():
    time.sleep(0.01)

if listed("FAIL"):
    print(f"{label}: layout of lna_core: there is no file build/layout/lna_core.gds")
    print(note)
    sys.exit(1)
if listed("WAIT"):
    child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(60)"])
    (out / "child.part").write_text(str(child.pid))
    (out / "child.part").rename(out / "child.pid")
    child.wait()
if listed("ELSEWHERE"):
    note = note.replace(str(out), "build/signoff/lna.sim.shared")
if listed("GARBLED"):
    print(f"{label}: the post of bench {bench} exited with 1: no noise.dat")
elif not listed("SILENT"):
    figures = os.environ.get(f"FIGURES_{bench.upper()}", "gain_db=21.5, pout_dbm=-18.5")
    print(f"{label}: {figures}")
    for line in os.environ.get(f"ROWS_{bench.upper()}", "").split(";"):
        if line:
            print(line)
print(note)
if listed("MISSED"):
    sys.exit(1)
"""

BEHAVIOURS = ("FAIL", "MISSED", "AFTER", "SILENT", "GARBLED", "ELSEWHERE", "WAIT")


def program(folder, monkeypatch, module=None):
    """The stand-in as a program in FOLDER, with no bench told to misbehave.

    The runs of MODULE go below FOLDER, and are polled often.
    """
    script = folder / "signoff_standin.py"
    script.write_text(SCRIPT)
    path = folder / "signoff"
    path.write_text(f"#!/bin/sh\nexec {sys.executable} {script} \"$@\"\n")
    path.chmod(0o755)

    for name in BEHAVIOURS:
        monkeypatch.delenv(name, raising=False)
    if module is not None:
        monkeypatch.setattr(module, "RUNS", folder / "runs")
        monkeypatch.setattr(module, "POLL_S", 0.01)
    return str(path)
