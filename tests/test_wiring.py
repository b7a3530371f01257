# ==============================================================================
# test_wiring.py  wiring resistances of an extracted netlist
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import wiring  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "wiring_small.spice")


@pytest.fixture
def netlist():
    return wiring.read(CASE)


def test_series_and_parallel(netlist):
    resistors, _ = netlist
    # 1 ohm, then two 2 ohm branches in parallel
    assert wiring.resistance(resistors, "VSS", ["VSS"], ["VSS__s1", "VSS__s2"]) == pytest.approx(2.0)
    # one branch alone: 1 + 2
    assert wiring.resistance(resistors, "VSS", ["VSS"], ["VSS__s1"]) == pytest.approx(3.0)


def test_groups_in_both_orders(netlist):
    resistors, _ = netlist
    forward = wiring.resistance(resistors, "D1", ["D1__p3"], ["D1__p1", "D1__p2"])
    backward = wiring.resistance(resistors, "D1", ["D1__p2", "D1__p1"], ["D1__p3"])
    assert forward == pytest.approx(2.0)
    assert backward == pytest.approx(forward)


def test_terminals_pick_the_net_on_either_side(netlist):
    _, devices = netlist
    assert sorted(wiring.terminals(devices, "nmos", "RFG", "VSS")) == ["VSS__s1", "VSS__s2"]
    assert wiring.coupling(devices, "D1", "G2") == ["D1__p3"]


def test_missing_capacitor_fails(netlist):
    _, devices = netlist
    with pytest.raises(wiring.WiringError):
        wiring.coupling(devices, "D2", "G3")


def test_disjoint_groups_fail(netlist):
    resistors, _ = netlist
    with pytest.raises(wiring.WiringError):
        wiring.resistance(resistors, "VSS", ["VSS"], ["VSS__s1", "VSS"])
    with pytest.raises(wiring.WiringError):
        wiring.resistance(resistors, "VSS", ["VSS"], ["VSS__nowhere"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(wiring.WiringError):
        wiring.read(str(tmp_path / "none.spice"))


def test_garbled_resistor_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(open(CASE).read().replace("R2 VSS__n1 VSS__s1 2.0", "R2 VSS__n1 VSS__s1 two"))
    with pytest.raises(wiring.WiringError):
        wiring.read(str(path))


def test_capacitance_only_netlist_fails(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text("".join(line for line in open(CASE) if not line.startswith("R")))
    with pytest.raises(wiring.WiringError):
        wiring.read(str(path))


def test_command_exits_non_zero_on_a_bad_netlist(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice")]) == 2
    assert "cannot read" in capsys.readouterr().err
