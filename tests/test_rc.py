# ==============================================================================
# test_rc.py  chain configurations and the RC table
# ==============================================================================

import time
import tomllib

import pytest

import signoff_standin
from benches import make_rc, runs
from doc import rc

# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

CHAIN = {
    "library": {"cells": ["lna_match", "lna_core"], "schematic": "spice/{cell}.spice"},
    "cell":    [{"name": "lna_core", "layout": "build/layout/lna_core.gds", "parasitics": "rc"}],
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
    config = make_rc.configuration(CHAIN, LIMITS, "c")
    assert config["cell"] == [{"name": "lna_core", "layout": "build/layout/lna_core.gds",
                               "parasitics": "c"}]
    assert config["corner"] == LIMITS["corner"]
    assert "spec" not in config
    for key in ("library", "spice", "bench"):
        assert config[key] == CHAIN[key]
    assert CHAIN["cell"][0]["parasitics"] == "rc"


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
    ({**CHAIN, "cell": [{"name": "lna_core", "parasitics": "rc"}]}, "no layout"),
    ({**CHAIN, "cell": [{**CHAIN["cell"][0], "parasitics": "c"}]}, "not the RC extraction"),
    ({**CHAIN, "cell": [{"name": "lna_core", "layout": "build/layout/lna_core.gds"}]},
     "not the RC extraction"),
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


def test_missing_figure_fails():
    printed = {"sparam": runs.printed_figures(SPARAM, "sparam", "tt"),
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

@pytest.fixture
def program(tmp_path, monkeypatch):
    return signoff_standin.program(tmp_path, monkeypatch, rc)


def test_every_bench_runs_on_both_extractions(tmp_path, program):
    planned = rc.planned_runs(["tt", "ss_hot"])
    assert list(planned)[:3] == [("c", "tt", "noise"), ("rc", "tt", "noise"), ("c", "ss_hot", "noise")]
    assert len({run.folder for run in planned.values()}) == 12
    run = planned[("rc", "ss_hot", "sparam")]
    assert run.command("signoff") == ["signoff", "sim", "build/rc/lna_rc.toml", "sparam", "--corner",
                                      "ss_hot", "-j", "1", "--out", str(tmp_path / "runs/rc/sparam/ss_hot")]
    assert run.output == tmp_path / "runs" / "rc" / "sparam" / "ss_hot.log"


def test_runs_are_read_from_their_own_logs(tmp_path, program, monkeypatch):
    monkeypatch.setattr(rc, "BENCHES", ("tone",))
    printed = rc.run_figures(rc.planned_runs(["tt", "ss_hot"]), 2, program)
    assert printed == {(extraction, corner): {"tone": {"gain_db": 21.5, "pout_dbm": -18.5}}
                       for extraction in ("c", "rc") for corner in ("tt", "ss_hot")}


def test_failed_run_stops_the_others(tmp_path, program, monkeypatch):
    monkeypatch.setenv("FAIL", "noise")
    monkeypatch.setenv("WAIT", "tone")
    monkeypatch.setattr(rc, "BENCHES", ("tone", "noise", "sparam"))
    planned = rc.planned_runs(["tt"])
    start = time.monotonic()
    with pytest.raises(runs.RunError, match="noise at tt on c: signoff sim ended with exit status 1\n"
                                            "--- output of "):
        rc.run_figures(planned, 3, program)
    assert time.monotonic() - start < 30
    assert "gain_db" not in planned[("c", "tt", "tone")].output.read_text()
