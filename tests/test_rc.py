# ==============================================================================
# test_rc.py  chain configurations and the RC table
# ==============================================================================

import sys
import time
import tomllib

import pytest

from benches import make_rc
from doc import rc

# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

CHAIN = {
    "library": {"cells": ["lna_match", "lna_core"], "schematic": "spice/{cell}.spice"},
    "cell":    [{"name": "lna_core", "layout": "build/layout/lna_core.gds", "parasitics": "c"}],
    "spice":   {"options": "klu reltol=1e-4 rshunt=1e10"},
    "bench":   [{"name": "sparam", "deck": "benches/sparam.sp", "post": "python3 -m rfmeas.sparam"},
                {"name": "twotone", "deck": "benches/twotone.sp", "minutes": 30}],
}
LIMITS = {
    "kind":   "models",
    "kit":    "ihp-sg13g2",
    "models": {"no_liberty": "an RF amplifier"},
    "corner": [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
               {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs"}],
    "spec":   [{"name": "s21", "figure": "sparam.s21_min_db", "min": 12}],
}


def test_configuration_sets_the_core_alone():
    config = make_rc.configuration(CHAIN, LIMITS, "rc")
    assert config["cell"] == [{"name": "lna_core", "layout": "build/layout/lna_core.gds",
                               "parasitics": "rc"}]
    assert config["corner"] == LIMITS["corner"]
    assert "spec" not in config
    for key in ("library", "spice", "bench"):
        assert config[key] == CHAIN[key]
    assert CHAIN["cell"][0]["parasitics"] == "c"


def test_written_configuration_reads_back():
    config = make_rc.configuration(CHAIN, LIMITS, "rc")
    text = make_rc.toml_text(config, "# header")
    assert tomllib.loads(text) == config
    assert 'parasitics = "rc"' in text


def test_project_chain_differs_only_in_parasitics():
    chain = tomllib.loads(make_rc.CHAIN.read_text())
    limits = tomllib.loads(make_rc.LIMITS.read_text())
    c_only = make_rc.configuration(chain, limits, "c")
    with_rc = make_rc.configuration(chain, limits, "rc")
    assert [corner["name"] for corner in with_rc["corner"]] == ["tt", "ss_cold", "ss_hot", "ff_cold"]
    assert {key: value for key, value in c_only.items() if key != "cell"} == \
           {key: value for key, value in with_rc.items() if key != "cell"}
    assert [cell.get("parasitics") for cell in with_rc["cell"] if cell["name"] == "lna_core"] == ["rc"]


@pytest.mark.parametrize("chain, message", [
    ({**CHAIN, "cell": []}, "0 \\[\\[cell\\]\\] entries"),
    ({**CHAIN, "cell": [{"name": "lna_core", "parasitics": "c"}]}, "no layout"),
    ({**CHAIN, "cell": [{**CHAIN["cell"][0], "parasitics": "rc"}]}, "not the capacitance-only"),
    ({**CHAIN, "kit": "sky130"}, "both set kit"),
    ({**CHAIN, "include": ["other.toml"]}, "includes other files"),
])
def test_configuration_refuses(chain, message):
    with pytest.raises(make_rc.ConfigError, match=message):
        make_rc.configuration(chain, LIMITS, "rc")


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

SPARAM = """\
sparam tt: s21_min_db=17.517, s11_max_db=-7.7386, s22_max_db=-7.6714, k_min=17.578, b1_min=0.35831, s21_2g4_db=22.679, s21_5g_db=17.517
Not a sign-off. Schematic of lna_match; runs in build/rc/runs/c/sparam/tt/spec
"""


def test_printed_line_is_read():
    figures = rc.printed_figures(SPARAM, "sparam", "tt")
    assert figures["s21_2g4_db"] == 22.679
    assert figures["s21_5g_db"] == 17.517
    assert figures["s11_max_db"] == -7.7386
    assert len(figures) == 7


@pytest.mark.parametrize("text, message", [
    (SPARAM, "0 lines start with 'sparam ss_hot:'"),
    (SPARAM.replace("s21_2g4_db=22.679", "s21_2g4_db=none"), "'s21_2g4_db=none' is no figure"),
    (SPARAM.replace("k_min=17.578", "k_min=17.5.78"), "is no figure"),
    ("sparam tt: the post of bench sparam exited with 1: ModuleNotFoundError\n", "is no figure"),
    (SPARAM + SPARAM, "2 lines start"),
])
def test_garbled_print_fails(text, message):
    corner = "ss_hot" if "0 lines" in message else "tt"
    with pytest.raises(rc.RcError, match=message):
        rc.printed_figures(text, "sparam", corner)


def test_missing_figure_fails():
    printed = {"sparam": rc.printed_figures(SPARAM, "sparam", "tt"),
               "noise": {"nf_2g4_db": 3.83}, "tone": {"pout_dbm": -17.4}}
    with pytest.raises(rc.RcError, match="tone at tt printed no gain_db"):
        rc.columns_of(printed, "tt")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def columns(s21_2g4, s21_5g, s21_min, nf_2g4, tone_gain):
    return dict(zip(rc.FIGURES, (s21_2g4, s21_5g, s21_min, nf_2g4, tone_gain)))


RESULTS = {
    ("c", "tt"):      columns(22.68, 17.52, 17.52, 3.83, 22.64),
    ("rc", "tt"):     columns(10.23, 1.74, 1.74, 6.10, 10.20),
    ("c", "ss_hot"):  columns(21.00, 16.31, 16.31, 4.67, 21.57),
    ("rc", "ss_hot"): columns(20.60, 15.81, 15.70, 4.70, 21.20),
}


def test_known_table():
    lines = rc.table_lines(RESULTS, ["tt", "ss_hot"])
    assert len(lines) == 4
    assert lines[0].startswith("| Corner | S21 at 2.4 GHz, C-only | S21 at 2.4 GHz, RC |")
    assert lines[0].endswith("| S21 RC - C-only at 2.4 GHz | S21 RC - C-only at 5 GHz |")
    assert lines[1] == "|---" * 13 + "|"
    assert lines[2] == ("| tt | 22.68 | 10.23 | 17.52 | 1.74 | 17.52 | 1.74 | 3.83 | 6.10 "
                        "| 22.64 | 10.20 | -12.45, over | -15.78, over |")
    assert lines[3] == ("| ss_hot | 21.00 | 20.60 | 16.31 | 15.81 | 16.31 | 15.70 | 4.67 | 4.70 "
                        "| 21.57 | 21.20 | -0.40 | -0.50 |")
    assert rc.corners_met(RESULTS, ["tt", "ss_hot"]) == ["ss_hot"]


def test_document_names_the_command_and_the_corners_left_out():
    text = rc.document(RESULTS, ["tt", "ss_hot"], ["tt", "ss_cold", "ss_hot", "ff_cold"],
                       rc.command_line(["tt", "ss_hot"], ["tt", "ss_cold", "ss_hot", "ff_cold"], 2),
                       "at commit 1234567, with no uncommitted changes in the tree", 300, 2)
    assert "Generated by `make rc CORNERS='tt ss_hot' JOBS=2` at commit 1234567" in text
    assert "The budget is met at 1 of the 2 corners run." in text
    assert "The corners ss_cold and ff_cold were not run." in text
    assert "The 12 runs took 5.0 minutes of wall time, 2 at a time." in text


def test_command_line_of_every_corner():
    assert rc.command_line(["tt", "ss_hot"], ["tt", "ss_hot"], 8) == "make rc"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# stands in for signoff sim: noise fails at once, every other bench waits
FAKE_SIGNOFF = """\
import sys
import time
bench, corner = sys.argv[3], sys.argv[5]
if bench == "noise":
    print(f"{bench} {corner}: the post of bench noise exited with 1: no noise.dat")
    sys.exit(1)
time.sleep(float(sys.argv[-1] == "wait") * 60)
print(f"{bench} {corner}: gain_db=21.5, pout_dbm=-18.5")
"""


def fake_signoff(tmp_path, monkeypatch):
    script = tmp_path / "fake_signoff.py"
    script.write_text(FAKE_SIGNOFF)
    program = tmp_path / "signoff"
    program.write_text(f"#!/bin/sh\nexec {sys.executable} {script} \"$@\"\n")
    program.chmod(0o755)
    monkeypatch.setattr(rc, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(rc, "POLL_S", 0.05)
    return str(program)


def test_runs_are_read_from_their_own_logs(tmp_path, monkeypatch):
    program = fake_signoff(tmp_path, monkeypatch)
    runs = [rc.Run("c", "tone", "tt"), rc.Run("rc", "tone", "tt"), rc.Run("c", "tone", "ss_hot")]
    rc.run_all(runs, 2, program)
    assert len({run.folder for run in runs}) == 3
    for run in runs:
        assert rc.printed_figures(run.log.read_text(), "tone", run.corner)["gain_db"] == 21.5


def test_failed_run_stops_the_others(tmp_path, monkeypatch):
    program = fake_signoff(tmp_path, monkeypatch)
    waiting = rc.Run("c", "tone", "tt")
    monkeypatch.setattr(rc.Run, "command",
                        lambda run, name: [name, "sim", "config", run.bench, "--corner", run.corner,
                                           "wait" if run == waiting else "go"])
    start = time.monotonic()
    with pytest.raises(rc.RcError, match="noise at tt on rc failed with exit 1:\n"
                                         "noise tt: the post of bench noise exited"):
        rc.run_all([waiting, rc.Run("rc", "noise", "tt"), rc.Run("c", "sparam", "tt")], 2, program)
    assert time.monotonic() - start < 30
    assert "gain_db" not in waiting.log.read_text()
