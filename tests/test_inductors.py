# ==============================================================================
# test_inductors.py  inductor tolerance runs, limits and table
# ==============================================================================

import re

import pytest

import signoff_standin
from benches import runs
from doc import inductors

BOUNDS = inductors.limits(runs.load(inductors.CONFIG))

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_limits_are_those_of_the_rows():
    assert BOUNDS == {"s21": (12.0, "min"), "s11": (-8.0, "max"), "nf24": (5.5, "max"),
                      "nf15": (5.5, "max")}


ROWS = [{"name": "s21", "figure": "sparam.s21_min_db", "min": 12},
        {"name": "s11_margin", "figure": "sparam.s11_max_db", "max": -8},
        {"name": "nf", "figure": "noise.nf_2g4_db", "max": 5.5},
        {"name": "nf_gnss", "figure": "gnss.nf_1g575_db", "max": 5.0}]


def test_limits_of_other_rows():
    bounds = inductors.limits({"spec": ROWS})
    assert bounds["nf15"] == (5.0, "max")
    assert inductors.bounds_text(bounds) == ("S21 at least 12 dB, S11 at most -8 dB, the noise "
                                             "figures at most 5.5 dB at 2.4 GHz and at most 5 dB "
                                             "at 1.575 GHz")


@pytest.mark.parametrize("rows, message", [
    (ROWS[1:], "0 rows are named s21, not 1"),
    (ROWS + ROWS[:1], "2 rows are named s21, not 1"),
    ([{**ROWS[0], "figure": "sparam.s21_2g4_db"}, *ROWS[1:]],
     "row s21 judges sparam.s21_2g4_db, not s21_min_db"),
    ([{**ROWS[0], "max": 30}, *ROWS[1:]], "row s21 needs one limit, min or max"),
    ([{"name": "s21", "figure": "sparam.s21_min_db"}, *ROWS[1:]], "row s21 needs one limit"),
])
def test_limits_refuse(rows, message):
    with pytest.raises(inductors.InductorError, match=message):
        inductors.limits({"spec": rows})


def test_missed_follows_each_limit():
    assert inductors.missed(BOUNDS["s21"], 11.9)
    assert not inductors.missed(BOUNDS["s21"], 12.0)
    assert inductors.missed(BOUNDS["s11"], -7.9)
    assert not inductors.missed(BOUNDS["s11"], -8.0)
    assert inductors.missed(BOUNDS["nf15"], 5.51)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_verdict_names_the_broken_row():
    good = {"s21": 15.0, "s11": -9.0, "nf24": 4.5, "nf15": 5.0}
    results = {(case, corner): dict(good) for case in inductors.CASES for corner in inductors.CORNERS}
    assert inductors.verdict(results, BOUNDS).startswith(
        "Every case meets the rows s21, s11_margin, nf and nf_gnss at both corners")
    results[("both up", "ss_hot")]["s11"] = -7.5
    assert inductors.verdict(results, BOUNDS).startswith("The rows s11_margin are missed")


def test_document_is_that_of_its_own_table():
    # doc/inductors.md is written from a full run, so its table and the
    # limits of signoff/lna.toml give back the same text
    text = (inductors.ROOT / "doc" / "inductors.md").read_text()
    results = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] in inductors.CASES:
            results[(cells[0], cells[4])] = {column: float(cell.split(",")[0])
                                             for column, cell in zip(inductors.COLUMNS, cells[5:])}
    made_at = re.search(r"make inductors` at (.+?)\. The figures", text)[1]
    minutes = float(re.search(r"took ([\d.]+) minutes", text)[1])
    jobs = int(re.search(r"(\d+) at a time", text)[1])
    assert len(results) == len(inductors.CASES) * len(inductors.CORNERS)
    assert inductors.document(results, BOUNDS, made_at, minutes * 60, jobs) == text


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture
def program(tmp_path, monkeypatch):
    return signoff_standin.program(tmp_path, monkeypatch, inductors)


def test_runs_move_the_inductors(tmp_path, program):
    planned = inductors.planned_runs()
    assert len(planned) == 20
    run = planned[("L1 up, L2 down", "ss_hot", "inductors_sp")]
    assert run.command("signoff") == [
        "signoff", "sim", "signoff/lna.toml", "inductors_sp", "--corner", "ss_hot", "-j", "1",
        "--at", "l1_scale=1.05", "--at", "l2_scale=0.95", "--at", "q_inductor=8",
        "--out", str(tmp_path / "runs" / "L1_up_L2_down" / "inductors_sp" / "ss_hot")]
    assert run.output.name == "ss_hot.log"


def test_figures_of_every_case(program, monkeypatch):
    monkeypatch.setenv("FIGURES_INDUCTORS_SP", "s21_min_db=16.69, s11_max_db=-8.71, k_min=17.2")
    monkeypatch.setenv("FIGURES_INDUCTORS_NF", "nf_2g4_db=4.11, nf_1g575_db=4.59")
    results = inductors.run_figures(inductors.planned_runs(), 4, program)
    assert results == {(case, corner): {"s21": 16.69, "s11": -8.71, "nf24": 4.11, "nf15": 4.59}
                       for case in inductors.CASES for corner in inductors.CORNERS}


def test_missing_figure_fails(program, monkeypatch):
    monkeypatch.setenv("FIGURES_INDUCTORS_NF", "nf_2g4_db=4.11")
    with pytest.raises(runs.RunError, match="inductors_nf at tt, nominal: printed no nf_1g575_db\n"):
        inductors.run_figures(inductors.planned_runs(), 1, program)


def test_command_writes_the_document(tmp_path, program, monkeypatch, capsys):
    monkeypatch.setenv("FIGURES_INDUCTORS_SP", "s21_min_db=11.5, s11_max_db=-8.71")
    monkeypatch.setenv("FIGURES_INDUCTORS_NF", "nf_2g4_db=4.11, nf_1g575_db=4.59")
    monkeypatch.setattr(inductors, "OUTPUT", tmp_path / "inductors.md")
    monkeypatch.setattr(inductors, "origin", lambda: "1234567")
    assert inductors.main(["--signoff", program, "--jobs", "4"]) == 0
    text = (tmp_path / "inductors.md").read_text()
    assert "| L1 down, L2 up | 0.95 | 1.05 | 8 | ss_hot | 11.50, missed | -8.71 | 4.11 | 4.59 |" in text
    assert "The rows s21 are missed in at least one case" in text
    assert "The 20 runs took 0.0 minutes of wall time, 4 at a time." in text
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "inductors: inductors_nf at tt, nominal started"
    assert "inductors: inductors_sp at ss_hot, L1 down, L2 up done" in lines
