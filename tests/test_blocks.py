# ==============================================================================
# test_blocks.py  coupling plates and ports of the extracted core
# ==============================================================================

from pathlib import Path

import pytest

from model import blocks

CASE = Path(__file__).parent / "cases" / "blocks_rc.spice"
HEADER = ".subckt lna_core RFG RFOUT EN IBIAS VDD VDDO VSS"


@pytest.fixture
def text():
    return CASE.read_text()


def test_plates_are_the_gate_pieces(text):
    assert blocks.plates(text) == {
        "g2": "g2__label5xt4",
        "g3": "g3__label11xt6",
        "g4": "g4__label16xt7",
        "gb": "gb",
    }


def test_ports_added_and_body_kept(text):
    library = blocks.core_library(text)
    old, new = text.splitlines(keepends=True), library.splitlines(keepends=True)
    assert len(new) == len(old)
    index = old.index(HEADER + "\n")
    assert new[index] == HEADER + " g2__label5xt4 g3__label11xt6 g4__label16xt7 gb\n"
    assert new[:index] + new[index + 1:] == old[:index] + old[index + 1:]


def test_ports_go_before_parameters():
    text = ".subckt lna_core RFG VSS scale=1\nR1 RFG VSS 50\n.ends lna_core\n"
    assert blocks.with_ports(text, ["N4"]) == (
        ".subckt lna_core RFG VSS N4 scale=1\nR1 RFG VSS 50\n.ends lna_core\n")


def test_missing_plate_fails(text):
    without = text.replace("X1 g2__label5xt4 d1__label4xt61 cap_cmim l=51.6u w=51.6u\n", "")
    with pytest.raises(blocks.BlockError, match="no cap_cmim between d1 and g2"):
        blocks.core_library(without)


def test_doubled_plate_fails(text):
    doubled = text.replace(".ends lna_core",
                           "X8 d2__label6xt30 g3__label11xt9 cap_cmim l=51.6u w=51.6u\n.ends lna_core")
    with pytest.raises(blocks.BlockError, match="2 cap_cmim between d2 and g3"):
        blocks.core_library(doubled)


def test_netlist_without_core_fails(text):
    with pytest.raises(blocks.BlockError, match="0 subcircuits lna_core"):
        blocks.core_library(text.replace("lna_core", "lna_other"))
