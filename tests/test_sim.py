# ==============================================================================
# test_sim.py  make sim runner, its rows and its table
# ==============================================================================

import subprocess
import sys

import pytest

import signoff_standin
from benches import runs, sim

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

ROWS_OF_CONFIG = [
    {"name": "own", "figure": "tone.gain_db", "min": 12},
    {"name": "s21", "figure": "sparam.s21_min_db", "min": 12, "unit": "dB"},
    {"name": "nf_stretch", "figure": "noise.nf_2g4_db", "max": 4.5, "stretch": True, "corners": ["tt"]},
    {"name": "s21_cold", "figure": "sparam.s21_2g4_db", "min": 12, "corners": ["ss_cold"]},
    {"name": "pm", "figure": "loop.pm_deg", "min": 50},
]


def test_rows_at_tt():
    here, elsewhere = sim.rows_at({"spec": ROWS_OF_CONFIG}, ("sparam", "noise", "tone"), "tt")
    assert [row["name"] for row in here] == ["own", "s21", "nf_stretch"]
    assert [row["name"] for row in elsewhere] == ["s21_cold"]


def test_row_with_samples_is_refused():
    config = {"spec": [{"name": "yield", "figure": "sparam.s21_2g4_pass", "min": 0.95, "samples": 100}]}
    with pytest.raises(sim.SimError, match="row yield needs samples or a sweep"):
        sim.rows_at(config, ("sparam",), "tt")


def test_project_rows_at_tt():
    config = runs.load(sim.CONFIG)
    here, elsewhere = sim.rows_at(config, sim.BENCHES, sim.CORNER)
    assert [row["name"] for row in here] == ["s11_margin", "s21", "nf", "s11", "k", "b1", "power",
                                             "nf_stretch", "function_tt", "function"]
    assert {row["name"] for row in elsewhere} == {"s21_2g4_cold", "s21_min_hot"}
    assert sim.extracted_cells(config) == {
        "lna_core": "the RC extraction of build/layout/lna_core.gds"}


# ------------------------------------------------------------------------------
# Run note
# ------------------------------------------------------------------------------

SPARAM = """\
sparam tt: s21_min_db=17.517, s11_max_db=-7.7386, k_min=1e+99, b1_min=0.35831
row s21, met on the schematic: 17.517 dB (at least 12) at tt
Not a sign-off. Schematic of lna_match; runs in build/sim/sparam/spec
"""


def test_run_note_is_read():
    assert sim.run_note(SPARAM) == (["lna_match"], "build/sim/sparam/spec")
    assert sim.run_note("Not a sign-off. Schematic of lna_match and lna_core; runs in x/spec") == \
        (["lna_match", "lna_core"], "x/spec")
    assert sim.run_note("Not a sign-off. All from layouts; runs in x/spec") == ([], "x/spec")


@pytest.mark.parametrize("text, message", [
    ("sparam tt: s21_min_db=17.5\n", "0 lines start with 'Not a sign-off.'"),
    ("Not a sign-off. Schematic of lna_match.", "no run folder"),
])
def test_missing_run_note_fails(text, message):
    with pytest.raises(sim.SimError, match=message):
        sim.run_note(text)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

VERDICTS = """\
sparam tt: s21_min_db=17.517, k_min=1e+99
row s21, met on the schematic: 17.517 dB (at least 12) at tt
row k, met on the schematic: 1e+99 (above 1) at tt
"""


def test_verdicts_are_read():
    assert sim.verdicts(VERDICTS) == {
        "s21": ("met on the schematic", "17.517 dB", "at least 12"),
        "k": ("met on the schematic", "1e+99", "above 1")}


@pytest.mark.parametrize("text, message", [
    ("row s21 met: 17.5 dB (at least 12) at tt", "is no row verdict"),
    ("row s21, met: 17.5 dB at tt", "is no row verdict"),
    (VERDICTS + "row k, missed: 0.5 (above 1) at tt\n", "row k is printed twice"),
])
def test_garbled_verdict_fails(text, message):
    with pytest.raises(sim.SimError, match=message):
        sim.verdicts(text)


ROWS = [{"name": "s21", "figure": "sparam.s21_min_db", "min": 12, "unit": "dB"},
        {"name": "k", "figure": "sparam.k_min", "min": 1},
        {"name": "nf_stretch", "figure": "noise.nf_2g4_db", "max": 3.5, "unit": "dB", "stretch": True},
        {"name": "power", "figure": "power.pdc_mw", "max": 28, "unit": "mW"}]
PRINTED = {"sparam": {"s21": ("met", "17.517 dB", "at least 12"), "k": ("met", "1e+99", "above 1")},
           "noise": {"nf_stretch": ("missed", "3.8723 dB", "at most 3.5")},
           "power": {"power": ("missed", "28.4 mW", "at most 28")}}


def test_judged_rows():
    results = sim.judged(ROWS, PRINTED)
    assert [(row["name"], value, verdict) for row, value, _, verdict in results] == [
        ("s21", "17.517 dB", "met"), ("k", "1e+99", "met"), ("nf_stretch", "3.8723 dB", "missed"),
        ("power", "28.4 mW", "missed")]
    assert sim.missed(results) == ["power"]


def test_row_without_its_verdict_fails():
    printed = {**PRINTED, "noise": {"nf": ("met", "3.1 dB", "at most 5.5")}}
    with pytest.raises(sim.SimError, match="noise printed no verdict of row nf_stretch"):
        sim.judged(ROWS, printed)


def test_row_of_a_bench_that_did_not_run_fails():
    printed = {bench: rows for bench, rows in PRINTED.items() if bench != "power"}
    with pytest.raises(sim.SimError, match="power printed no verdict of row power"):
        sim.judged(ROWS, printed)


def test_not_measured_row_is_missed():
    printed = {**PRINTED, "power": {"power": ("not measured", "no value", "at most 28")}}
    assert sim.missed(sim.judged(ROWS, printed)) == ["power"]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_known_table():
    lines = sim.table_lines(sim.judged(ROWS, PRINTED), "tt")
    assert lines == [
        "Row         Figure             Value      Limit        At tt, from signoff",
        "----------  -----------------  ---------  -----------  -------------------",
        "s21         sparam.s21_min_db  17.517 dB  at least 12  met",
        "k           sparam.k_min       1e+99      above 1      met",
        "nf_stretch  noise.nf_2g4_db    3.8723 dB  at most 3.5  missed, stretch",
        "power       power.pdc_mw       28.4 mW    at most 28   missed",
    ]


def test_report_names_the_netlists_and_the_other_corners():
    extracted = {"lna_core": "the RC extraction of build/layout/lna_core.gds"}
    elsewhere = [{"name": "s21_cold", "corners": ["ss_cold"]}]
    lines = sim.report(sim.judged(ROWS[:1], PRINTED), elsewhere, extracted, {"lna_match"}, "tt")
    assert lines[0] == ("Figures of lna_top at tt only, with lna_core from the RC extraction of "
                        "build/layout/lna_core.gds and lna_match from the schematic.")
    assert lines[-1] == "Rows of other corners alone, judged by signoff run: s21_cold (ss_cold)."


def test_extracted_cell_on_its_schematic_fails():
    extracted = {"lna_core": "the RC extraction of build/layout/lna_core.gds"}
    with pytest.raises(sim.SimError, match="signoff ran lna_core from the schematic"):
        sim.netlist_line(extracted, {"lna_match", "lna_core"}, "tt")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture
def program(tmp_path, monkeypatch):
    return signoff_standin.program(tmp_path, monkeypatch, sim)


def test_runs_are_read_from_their_own_folders(tmp_path, program):
    done = sim.run_benches(("tone", "power", "stages"), tmp_path / "runs", 2, program)
    assert done == {bench: ({}, ["lna_match"]) for bench in ("tone", "power", "stages")}
    for bench in done:
        assert (tmp_path / "runs" / bench / "spec" / bench / "tt" / "run.log").exists()
        assert (tmp_path / "runs" / f"{bench}.out").exists()


@pytest.mark.parametrize("variable, message", [
    ("FAIL", "power: signoff sim ended with exit status 1: 'layout of lna_core: there is no "
             "file build/layout/lna_core.gds' is no figure\n--- output of "),
    ("SILENT", "power: 0 lines start with 'power tt:', not 1\n--- output of "),
    ("GARBLED", "power: 'the post of bench power exited with 1: no noise.dat' is no figure\n"),
    ("ELSEWHERE", "power: ran in build/signoff/lna.sim.shared/spec, outside its own folder"),
])
def test_failed_run_shows_its_output_and_log(tmp_path, program, monkeypatch, variable, message):
    monkeypatch.setenv(variable, "power")
    with pytest.raises(runs.RunError) as raised:
        sim.run_benches(("tone", "power"), tmp_path / "runs", 2, program)
    text = str(raised.value)
    assert text.startswith(message)
    assert "Not a sign-off. Schematic of lna_match" in text
    assert f"--- last {runs.LOG_LINES} lines of " in text
    assert text.endswith("\n".join(f"line {number}" for number in range(11, 31)))


PROJECT_FIGURES = {
    "FIGURES_SPARAM": "s21_min_db=16.986, s11_max_db=-8.709, k_min=17.797, b1_min=0.35819",
    "FIGURES_NOISE":  "nf_2g4_db=3.8723",
    "FIGURES_TONE":   "gain_db=22.875",
    "FIGURES_POWER":  "pdc_mw=27.09",
    "FIGURES_STAGES": "chain_2g4_db=22.922",
    "ROWS_SPARAM": "row s21, met on the schematic: 16.986 dB (at least 12) at tt;"
                   "row s11, met on the schematic: -8.709 dB (at most -7) at tt;"
                   "row k, met on the schematic: 17.797 (above 1) at tt;"
                   "row b1, met on the schematic: 0.35819 (above 0) at tt;"
                   "row s11_margin, met on the schematic: -8.709 dB (at most -8) at tt",
    "ROWS_NOISE":  "row nf, met on the schematic: 3.8723 dB (at most 5.5) at tt;"
                   "row nf_stretch, met on the schematic: 3.8723 dB (at most 4.5) at tt",
    "ROWS_TONE":   "row function_tt, met on the schematic: 22.875 dB (at least 12) at tt;"
                   "row function, met on the schematic: 22.875 dB (at least 12) at tt",
    "ROWS_POWER":  "row power, met on the schematic: 27.09 mW (at most 28) at tt",
}


def table_rows(lines):
    """{row: status} of the printed table, whose columns are two spaces apart."""
    first = lines.index(next(line for line in lines if line.startswith("Row "))) + 2
    body = lines[first:lines.index("", first)]
    return {line.split()[0]: [cell.strip() for cell in line.split("  ") if cell.strip()][-1]
            for line in body}


def test_project_table_at_tt(tmp_path, program, monkeypatch, capsys):
    for name, figures in PROJECT_FIGURES.items():
        monkeypatch.setenv(name, figures)
    assert sim.main(["--signoff", program, "--runs", str(tmp_path / "runs")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert ("Figures of lna_top at tt only, with lna_core from the RC extraction of "
            "build/layout/lna_core.gds and lna_match from the schematic.") in lines
    met = "met on the schematic"
    assert table_rows(lines) == {"s21": met, "nf": met, "s11": met, "k": met, "b1": met,
                                 "power": met, "nf_stretch": f"{met}, stretch",
                                 "function_tt": met, "function": met, "s11_margin": met}


def test_missed_row_fails_after_the_table(tmp_path, program, monkeypatch, capsys):
    for name, figures in PROJECT_FIGURES.items():
        monkeypatch.setenv(name, figures)
    monkeypatch.setenv("FIGURES_POWER", "pdc_mw=28.4")
    monkeypatch.setenv("ROWS_POWER", "row power, missed: 28.4 mW (at most 28) at tt")
    # signoff sim ends with status 1 on a missed row
    monkeypatch.setenv("MISSED", "power")
    with pytest.raises(sim.SimError, match="missed at tt: power"):
        sim.main(["--signoff", program, "--runs", str(tmp_path / "runs")])
    rows = table_rows(capsys.readouterr().out.splitlines())
    assert rows["power"] == "missed"
    assert rows["s21"] == "met on the schematic"


def test_command_exits_non_zero_with_the_failing_output(tmp_path, program, monkeypatch):
    monkeypatch.setenv("FAIL", "noise")
    done = subprocess.run([sys.executable, str(sim.ROOT / "benches" / "sim.py"), "--signoff", program,
                           "--runs", str(tmp_path / "runs")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "sim: error: noise: signoff sim ended with exit status 1: " in done.stderr
    assert "noise tt: layout of lna_core: there is no file build/layout/lna_core.gds" in done.stderr
    assert "\n" + "\n".join(f"line {number}" for number in range(11, 31)) + "\n" in done.stderr
