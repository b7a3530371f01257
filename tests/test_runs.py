# ==============================================================================
# test_runs.py  side-by-side signoff sim runs and their figure lines
# ==============================================================================

import time
from pathlib import Path

import pytest

import signoff_standin
from benches import runs

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

LIMITS = """\
[[spec]]
name   = "s21"
figure = "sparam.s21_min_db"
min    = 12

[[spec]]
name    = "s21_cold"
figure  = "sparam.s21_2g4_db"
min     = 12
corners = ["ss_cold"]
"""

CHAIN = """\
[[cell]]
name   = "lna_core"
layout = "build/layout/lna_core.gds"

[[spec]]
name   = "mid"
figure = "enable.rep_err_pct"
min    = -1
max    = 1
"""


def write_config(tmp_path, include='["limits.toml", "chain.toml"]'):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "chain.toml").write_text(CHAIN)
    (tmp_path / "top.toml").write_text(f'include = {include}\n\n[[spec]]\nname = "own"\n'
                                       f'figure = "tone.gain_db"\nmin = 12\n')
    return runs.load("top.toml", tmp_path)


def test_included_rows_are_joined(tmp_path):
    config = write_config(tmp_path)
    assert [row["name"] for row in config["spec"]] == ["own", "s21", "s21_cold", "mid"]
    assert config["cell"][0]["name"] == "lna_core"
    assert "include" not in config


def test_include_of_one_file(tmp_path):
    config = write_config(tmp_path, '"limits.toml"')
    assert [row["name"] for row in config["spec"]] == ["own", "s21", "s21_cold"]


def test_include_loop_fails(tmp_path):
    (tmp_path / "a.toml").write_text('include = "b.toml"\n')
    (tmp_path / "b.toml").write_text('include = ["a.toml"]\n')
    with pytest.raises(runs.RunError, match="a.toml includes itself"):
        runs.load("a.toml", tmp_path)


def test_missing_include_fails(tmp_path):
    with pytest.raises(runs.RunError, match="there is no configuration"):
        write_config(tmp_path, '["limits.toml", "nokit.toml"]')


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

NOTE = "Not a sign-off. Schematic of lna_match; runs in build/sim/sparam/spec"
SPARAM = f"""\
sparam tt: s21_min_db=17.517, s11_max_db=-7.7386, k_min=1e+99, b1_min=0.35831
row s21, met on the schematic: 17.517 dB (at least 12) at tt
{NOTE}
"""
SETTINGS = (("l1_scale", 1.05), ("l2_scale", 0.95), ("q_inductor", 8))
MOVED = f"""\
inductors_sp tt l1_scale=1.05 l2_scale=0.95 q_inductor=8.0: s21_min_db=16.68, s11_max_db=-8.2
{NOTE}
"""


def test_known_line_is_read():
    assert runs.printed_figures(SPARAM, "sparam", "tt") == {
        "s21_min_db": 17.517, "s11_max_db": -7.7386, "k_min": 1e99, "b1_min": 0.35831}


def test_line_with_settings_is_read():
    assert runs.printed_figures(MOVED, "inductors_sp", "tt", SETTINGS) == {
        "s21_min_db": 16.68, "s11_max_db": -8.2}


@pytest.mark.parametrize("text, bench, corner, at, message", [
    (SPARAM, "sparam", "ss_hot", (), "0 lines start with 'sparam ss_hot:', not 1"),
    (NOTE, "sparam", "tt", (), "0 lines start with 'sparam tt:', not 1"),
    (SPARAM.replace("sparam tt:", "sparam tt vdd=1.08:"), "sparam", "tt", (), "0 lines start"),
    (SPARAM.replace("sparam tt:", "sparam ttx:"), "sparam", "tt", (), "0 lines start"),
    (SPARAM + SPARAM, "sparam", "tt", (), "2 lines start with 'sparam tt:', not 1"),
    (MOVED, "inductors_sp", "tt", (), "0 lines start with 'inductors_sp tt:'"),
    (MOVED, "inductors_sp", "tt", SETTINGS[:2],
     "0 lines start with 'inductors_sp tt l1_scale=1.05 l2_scale=0.95:'"),
    (MOVED, "inductors_sp", "tt", (("l1_scale", 1.05), ("l2_scale", 1.05), ("q_inductor", 8)),
     "0 lines start"),
    (MOVED + MOVED, "inductors_sp", "tt", SETTINGS, "2 lines start"),
])
def test_missing_or_repeated_line_fails(text, bench, corner, at, message):
    with pytest.raises(runs.RunError, match=message):
        runs.printed_figures(text, bench, corner, at)


@pytest.mark.parametrize("figures, message", [
    ("s21_min_db=17.5, k_min=nan", "'k_min=nan' is no figure"),
    ("s21_min_db=17.5, k_min=none", "'k_min=none' is no figure"),
    ("s21_min_db=17.5, k_min=1e999", "'k_min=1e999' is no figure"),
    ("s21_min_db=17.5 dB, k_min=1e+99", "'s21_min_db=17.5 dB' is no figure"),
    ("s21_min_db=17.5, b1_min=0.35.831", "'b1_min=0.35.831' is no figure"),
    ("s21_min_db=17.5, b1_min=0.3..0.4(sigma 0.02)", "is no figure"),
    ("s21_min_db=17.5,, k_min=1e+99", "'' is no figure"),
    ("", "'' is no figure"),
    ("s21_min_db=17.5, s21_min_db=17.6", "s21_min_db is printed twice"),
    ("layout of lna_core: there is no file build/layout/lna_core.gds",
     "'layout of lna_core: there is no file build/layout/lna_core.gds' is no figure"),
])
def test_garbled_figure_fails(figures, message):
    with pytest.raises(runs.RunError, match=message):
        runs.printed_figures(f"sparam tt: {figures}\n{NOTE}\n", "sparam", "tt")


def test_command_line():
    run = runs.Run("moved", "signoff/lna.toml", "inductors_sp", "ss_hot", Path("build/x"), SETTINGS)
    assert run.command("signoff") == [
        "signoff", "sim", "signoff/lna.toml", "inductors_sp", "--corner", "ss_hot", "-j", "1",
        "--at", "l1_scale=1.05", "--at", "l2_scale=0.95", "--at", "q_inductor=8",
        "--out", "build/x"]
    assert run.output == Path("build/x.log")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture
def program(tmp_path, monkeypatch):
    return signoff_standin.program(tmp_path, monkeypatch)


def planned(tmp_path, *benches, corner="tt"):
    return [runs.Run(f"{bench} at {corner}", "config.toml", bench, corner,
                     tmp_path / "runs" / bench / corner) for bench in benches]


def test_runs_are_read_from_their_own_folders(tmp_path, program, capsys):
    started = planned(tmp_path, "tone", "power", "stages")
    done = runs.run_all(started, 2, program, read=runs.Run.figures, poll_s=0.01,
                        started="x: {label} started", finished="x: {label} done in {seconds:.0f} s")
    assert done == {run: {"gain_db": 21.5, "pout_dbm": -18.5} for run in started}
    assert len({run.folder for run in started}) == 3
    for run in started:
        assert (run.folder / "spec" / run.bench / "tt" / "run.log").exists()
    lines = capsys.readouterr().out.splitlines()
    assert sorted(lines[:2]) == ["x: power at tt started", "x: tone at tt started"]
    assert "x: stages at tt done in 0 s" in lines


def test_output_is_kept_without_a_reader(tmp_path, program):
    (run,) = planned(tmp_path, "tone")
    assert runs.run_all([run], 1, program, poll_s=0.01)[run].startswith("tone tt: gain_db=21.5")


def test_failed_run_shows_its_output_and_log(tmp_path, program, monkeypatch):
    monkeypatch.setenv("FAIL", "power")
    with pytest.raises(runs.RunError) as raised:
        runs.run_all(planned(tmp_path, "tone", "power"), 2, program, poll_s=0.01)
    text = str(raised.value)
    assert text.startswith("power at tt: signoff sim ended with exit status 1\n--- output of ")
    assert "power tt: layout of lna_core: there is no file" in text
    assert f"--- last {runs.LOG_LINES} lines of " in text
    assert text.endswith("\n".join(f"line {number}" for number in range(11, 31)))
    assert "line 10\n" not in text


def test_accepted_status_is_read(tmp_path, program, monkeypatch):
    monkeypatch.setenv("MISSED", "power")
    started = planned(tmp_path, "tone", "power")
    done = runs.run_all(started, 2, program, read=runs.Run.figures, poll_s=0.01, accept=(0, 1))
    assert done == {run: {"gain_db": 21.5, "pout_dbm": -18.5} for run in started}
    with pytest.raises(runs.RunError, match="^power at tt: signoff sim ended with exit status 1\n"):
        runs.run_all(planned(tmp_path, "power"), 1, program, read=runs.Run.figures, poll_s=0.01)


def test_accepted_status_without_figures_fails(tmp_path, program, monkeypatch):
    monkeypatch.setenv("FAIL", "power")
    with pytest.raises(runs.RunError) as raised:
        runs.run_all(planned(tmp_path, "power"), 1, program, read=runs.Run.figures, poll_s=0.01,
                     accept=(0, 1))
    assert str(raised.value).startswith("power at tt: signoff sim ended with exit status 1: "
                                        "'layout of lna_core: there is no file")


def test_unread_output_fails_with_its_log(tmp_path, program, monkeypatch):
    monkeypatch.setenv("GARBLED", "power")
    with pytest.raises(runs.RunError) as raised:
        runs.run_all(planned(tmp_path, "tone", "power"), 2, program, read=runs.Run.figures,
                     poll_s=0.01)
    text = str(raised.value)
    assert text.startswith("power at tt: 'the post of bench power exited with 1: no noise.dat' "
                           "is no figure\n--- output of ")
    assert text.endswith("line 30")


def gone(pid):
    """Whether PID has ended, waiting up to 10 s. A zombie has ended."""
    deadline = time.monotonic() + 10
    while time.monotonic() < deadline:
        try:
            state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except FileNotFoundError:
            return True
        if state == "Z":
            return True
        time.sleep(0.05)
    return False


@pytest.mark.parametrize("behaviour", ["FAIL", "GARBLED"])
def test_failed_run_stops_the_others(tmp_path, program, monkeypatch, behaviour):
    waiting, failing = planned(tmp_path, "tone", "noise")
    child = waiting.folder / "child.pid"
    monkeypatch.setenv(behaviour, "noise")
    monkeypatch.setenv("WAIT", "tone")
    monkeypatch.setenv("AFTER", str(child))
    start = time.monotonic()
    with pytest.raises(runs.RunError, match="noise at tt: "):
        runs.run_all([waiting, failing], 2, program, read=runs.Run.figures, poll_s=0.01)
    assert time.monotonic() - start < 30
    assert "tone tt:" not in waiting.output.read_text()

    # the stand-in's own child is in the run's process group, and stops with it
    assert gone(int(child.read_text()))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_exit_after_names_the_script():
    def main():
        raise runs.RunError("noise at tt: signoff sim ended with exit status 1")

    with pytest.raises(SystemExit) as raised:
        runs.exit_after(main, "rc")
    assert raised.value.code == "rc: error: noise at tt: signoff sim ended with exit status 1"


def test_exit_after_takes_further_errors():
    with pytest.raises(SystemExit) as raised:
        runs.exit_after(lambda: int("x"), "match_fit", (ValueError,))
    assert raised.value.code.startswith("match_fit: error: invalid literal")
    with pytest.raises(SystemExit) as raised:
        runs.exit_after(lambda: 0, "match_fit")
    assert raised.value.code == 0
