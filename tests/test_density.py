# ==============================================================================
# test_density.py  current density of recorded wires on drawn layouts
# ==============================================================================

import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import density

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "density.py"
CASES  = Path(__file__).resolve().parent / "cases"
BENCH  = ROOT / "benches" / "currents.sp"

# GDS layers of the kit
LAYERS = {
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}

# Cell 1's two first driver instances carry 1.259614 mA in density_currents.txt
DRIVERS = ["XCELL1.XMN1", "XCELL1.XMN2"]
LOAD    = ["XCELL1.XRL"]
CUT     = 0.19
PITCH   = 0.5


def draw(shapes, name="lna_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    return layout, cell


def cuts(layer, count, x=0.0, y=0.0):
    return [(layer, (x + step * PITCH, y, x + step * PITCH + CUT, y + CUT)) for step in range(count)]


def strap(name, layer, box, devices, flow="x"):
    return {"name": name, "net": "VSS", "layer": layer, "box": list(box),
            "flow": flow, "devices": devices}


def drop(name, layer, box, devices):
    return {"name": name, "net": "VSS", "layer": layer, "box": list(box), "devices": devices}


def write(tmp_path, shapes, wires, currents=None, cell="lna_core"):
    layout, _ = draw(shapes)
    gds = tmp_path / "lna_core.gds"
    layout.write(str(gds))
    record = tmp_path / "lna_core.wires.json"
    record.write_text(json.dumps({"cell": cell, "wires": wires}))
    return gds, record, currents or CASES / "density_currents.txt"


def currents_file(tmp_path, currents):
    lines = ["lna_core DC currents, A"] + [f"{name} {value}" for name, value in currents.items()]
    path = tmp_path / "currents.txt"
    path.write_text("\n".join(lines + [f"end {len(currents)}"]) + "\n")
    return path


def rows(tmp_path, shapes, wires, currents=None):
    return density.measure(*write(tmp_path, shapes, wires, currents), "lna_core")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Straps and via arrays sized right
# ------------------------------------------------------------------------------

def test_strap_and_via_array_pass(tmp_path):
    shapes = [("Metal3", (0, 0, 40, 3.2))] + cuts("Via1", 4)
    wires  = [strap("load strap", "Metal3", (0, 0, 40, 3.2), LOAD),
              drop("driver drop", "Via1", (-0.1, -0.1, 2.0, 0.3), DRIVERS)]
    found  = rows(tmp_path, shapes, wires)

    assert [row.problems for row in found] == [[], []]
    assert found[0].size == pytest.approx(3.2)
    assert found[0].current == pytest.approx(6.20436, rel=1e-6)
    assert found[0].capacity == pytest.approx(6.4, rel=1e-9)
    assert found[1].size == 4
    assert found[1].current == pytest.approx(1.259614, rel=1e-6)
    assert found[1].capacity == pytest.approx(1.6, rel=1e-9)

    text, passed = density.lines(found)
    assert passed
    assert text[-1] == "density: PASS"
    assert text[-2] == "highest ratio 0.969, load strap"


def test_cli_passes_and_prints_every_entry(tmp_path):
    shapes = [("TopMetal2", (0, 0, 100, 1))] + cuts("TopVia2", 1, y=0.2)
    wires  = [strap("VSS strap, cell 1 to cell 2", "TopMetal2", (0, 0, 100, 1), DRIVERS + LOAD),
              drop("VSS climb, cell 1", "TopVia2", (-0.5, 0, 1, 1), DRIVERS)]
    result = run(*write(tmp_path, shapes, wires))
    lines  = result.stdout.splitlines()

    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1] == "density: PASS"
    assert lines[1].split()[-6:] == ["TopMetal2", "1.000", "um", "7.4640", "16.000", "0.466"]
    assert lines[2].split()[-6:] == ["TopVia2", "1", "cuts", "1.2596", "10.000", "0.126"]


# ------------------------------------------------------------------------------
# Known answers of every layer
# ------------------------------------------------------------------------------
# The densities of the kit's technology LEF, in mA per um or mA a cut. Each
# wire carries 0.6 of its capacity at the full size and 1.2 at half of it, so
# a density off by a factor of 2 turns one of the two verdicts round.

@pytest.mark.parametrize("layer, per_um", [
    ("Metal1",    1.0),
    ("Metal2",    2.0),
    ("Metal3",    2.0),
    ("Metal4",    2.0),
    ("Metal5",    2.0),
    ("TopMetal1", 15.0),
    ("TopMetal2", 16.0),
])
def test_metal_density(tmp_path, layer, per_um):
    width   = 2.0
    current = 0.6 * per_um * width * 1e-3
    path    = currents_file(tmp_path, {"xa.xm": current})

    found = rows(tmp_path, [(layer, (0, 0, 20, width))],
                 [strap("full", layer, (0, 0, 20, width), ["XA.XM"]),
                  strap("half", layer, (0, 0, 20, width / 2), ["XA.XM"])], path)

    assert found[0].capacity == pytest.approx(per_um * width, rel=1e-9)
    assert found[0].current / found[0].capacity == pytest.approx(0.6, rel=1e-9)
    assert found[0].problems == []
    assert found[1].current / found[1].capacity == pytest.approx(1.2, rel=1e-9)
    assert found[1].problems == ["over the density"]


@pytest.mark.parametrize("layer, per_cut", [
    ("Via1",    0.4),
    ("Via2",    0.4),
    ("Via3",    0.4),
    ("Via4",    0.4),
    ("TopVia1", 1.4),
    ("TopVia2", 10.0),
])
def test_cut_density(tmp_path, layer, per_cut):
    current = 0.6 * per_cut * 4 * 1e-3
    path    = currents_file(tmp_path, {"xa.xm": current})
    shapes  = cuts(layer, 4) + cuts(layer, 2, y=10)

    found = rows(tmp_path, shapes,
                 [drop("four", layer, (-0.1, -0.1, 2.0, 0.3), ["XA.XM"]),
                  drop("two", layer, (-0.1, 9.9, 2.0, 10.3), ["XA.XM"])], path)

    assert [row.size for row in found] == [4, 2]
    assert found[0].capacity == pytest.approx(per_cut * 4, rel=1e-9)
    assert found[0].problems == []
    assert found[1].current / found[1].capacity == pytest.approx(1.2, rel=1e-9)
    assert found[1].problems == ["over the density"]


def test_width_is_taken_across_the_flow(tmp_path):
    box    = (0, 0, 3, 10)
    found  = rows(tmp_path, [("Metal2", box)],
                  [strap("along x", "Metal2", box, LOAD, flow="x"),
                   strap("along y", "Metal2", box, LOAD, flow="y")])

    assert [row.size for row in found] == [pytest.approx(10.0), pytest.approx(3.0)]
    assert [row.capacity for row in found] == [pytest.approx(20.0), pytest.approx(6.0)]
    assert [row.problems for row in found] == [[], ["over the density"]]


# ------------------------------------------------------------------------------
# Undersized wiring
# ------------------------------------------------------------------------------

def test_undersized_strap_fails(tmp_path):
    # 6.20436 mA on 3.0 um of Metal3 is 6.0 mA of capacity
    shapes = [("Metal3", (0, 0, 40, 3.0))]
    found  = rows(tmp_path, shapes, [strap("load strap", "Metal3", (0, 0, 40, 3.0), LOAD)])

    assert found[0].current / found[0].capacity == pytest.approx(1.03406, rel=1e-4)
    assert found[0].problems == ["over the density"]
    text, passed = density.lines(found)
    assert not passed
    assert text[-1] == "density: FAIL"


def test_too_few_cuts_fail(tmp_path):
    # 1.259614 mA through three Via1 cuts of 0.4 mA
    found = rows(tmp_path, cuts("Via1", 3), [drop("driver drop", "Via1", (-0.1, -0.1, 2.0, 0.3), DRIVERS)])

    assert found[0].size == 3
    assert found[0].current / found[0].capacity == pytest.approx(1.04968, rel=1e-4)
    assert found[0].problems == ["over the density"]


def test_cli_fails_on_undersized_wiring(tmp_path):
    shapes = [("Metal3", (0, 0, 40, 3.0))] + cuts("Via1", 4)
    wires  = [strap("load strap", "Metal3", (0, 0, 40, 3.0), LOAD),
              drop("driver drop", "Via1", (-0.1, -0.1, 2.0, 0.3), DRIVERS)]
    result = run(*write(tmp_path, shapes, wires))
    lines  = result.stdout.splitlines()

    assert result.returncode == 1
    assert lines[-1] == "density: FAIL"
    assert "load strap: over the density" in lines
    assert not any(line.startswith("driver drop:") for line in lines)


# ------------------------------------------------------------------------------
# Cuts counted
# ------------------------------------------------------------------------------

def test_cuts_across_the_box_edge_do_not_count(tmp_path):
    # the fourth cut reaches 0.09 um past the box
    found = rows(tmp_path, cuts("Via1", 4), [drop("drop", "Via1", (-0.1, -0.1, 1.6, 0.3), DRIVERS)])
    assert found[0].size == 3


def test_repeated_cut_shapes_count_once(tmp_path):
    found = rows(tmp_path, cuts("Via2", 4) + cuts("Via2", 4),
                 [drop("drop", "Via2", (-0.1, -0.1, 2.0, 0.3), DRIVERS)])
    assert found[0].size == 4


def test_cuts_of_another_layer_do_not_count(tmp_path):
    found = rows(tmp_path, cuts("Via1", 4) + cuts("Via3", 1),
                 [drop("drop", "Via2", (-0.1, -0.1, 2.0, 0.3), DRIVERS)])
    assert found[0].size == 0
    assert found[0].problems == [f"{density.UNMATCHED}, no Via2 cut inside the box"]


def test_shapes_of_subcells_are_flattened(tmp_path):
    layout, top = draw([])
    child = layout.create_cell("stack")
    for layer, box in cuts("TopVia1", 3) + [("TopMetal1", (0, -1, 2, 1))]:
        child.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(10, 20))))

    wires = [drop("climb", "TopVia1", (9.9, 19.9, 12, 20.3), DRIVERS),
             strap("plate", "TopMetal1", (10, 19, 12, 21), DRIVERS, flow="y")]
    found = density.check(layout, top, [density.read_wire(item, 1) for item in wires],
                          density.read_currents(CASES / "density_currents.txt", "lna_core"))

    assert [row.size for row in found] == [3, pytest.approx(2.0)]
    assert [row.problems for row in found] == [[], []]


# ------------------------------------------------------------------------------
# Record against the drawing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("box", [
    (0, 0, 40.5, 3.2),
    (-0.01, 0, 40, 3.2),
    (0, 0, 40, 3.21),
])
def test_box_beyond_the_metal_fails(tmp_path, box):
    found = rows(tmp_path, [("Metal3", (0, 0, 40, 3.2))], [strap("load strap", "Metal3", box, LOAD)])
    assert found[0].problems == [f"{density.UNMATCHED}, Metal3 does not cover the box"]


def test_box_over_a_gap_fails(tmp_path):
    shapes = [("Metal3", (0, 0, 20, 3.2)), ("Metal3", (20.01, 0, 40, 3.2))]
    found  = rows(tmp_path, shapes, [strap("load strap", "Metal3", (0, 0, 40, 3.2), LOAD)])
    assert found[0].problems == [f"{density.UNMATCHED}, Metal3 does not cover the box"]


def test_abutting_shapes_cover_the_box(tmp_path):
    shapes = [("Metal3", (0, 0, 20, 3.2)), ("Metal3", (20, 0, 40, 3.2))]
    found  = rows(tmp_path, shapes, [strap("load strap", "Metal3", (0, 0, 40, 3.2), LOAD)])
    assert found[0].problems == []


def test_box_on_another_layer_fails(tmp_path):
    found = rows(tmp_path, [("Metal4", (0, 0, 40, 3.2))], [strap("load strap", "Metal3", (0, 0, 40, 3.2), LOAD)])
    assert found[0].problems == [f"{density.UNMATCHED}, Metal3 does not cover the box"]


def test_cli_fails_on_unmatched_record(tmp_path):
    result = run(*write(tmp_path, [("Metal3", (0, 0, 40, 3.2))],
                        [strap("load strap", "Metal3", (0, 0, 41, 3.2), LOAD)]))
    assert result.returncode == 1
    assert f"load strap: {density.UNMATCHED}, Metal3 does not cover the box" in result.stdout
    assert result.stdout.splitlines()[-1] == "density: FAIL"


# ------------------------------------------------------------------------------
# Device currents
# ------------------------------------------------------------------------------

def test_device_without_current_fails(tmp_path):
    found = rows(tmp_path, [("Metal3", (0, 0, 40, 10))],
                 [strap("load strap", "Metal3", (0, 0, 40, 10), ["XCELL1.XRL", "XCELL1.XMN9"])])
    assert found[0].problems == ["no current for xcell1.xmn9"]
    assert not density.lines(found)[1]


def test_device_names_ignore_case(tmp_path):
    found = rows(tmp_path, [("Metal3", (0, 0, 40, 10))],
                 [strap("strap", "Metal3", (0, 0, 40, 10), ["xcell1.xrl", "XBias.XMB"])])
    assert found[0].problems == []
    assert found[0].current == pytest.approx(6.20436 + 0.508399, rel=1e-6)


def test_unequal_currents_in_either_order(tmp_path):
    # A plain running sum of these three gives two different totals
    values = [0.00895, 0.00855, 0.0049]
    assert sum(values) != sum(reversed(values))

    path   = currents_file(tmp_path, {"xa.xm": values[0], "xb.xm": values[1], "xc.xm": values[2]})
    box    = (0, 0, 30, 1.4)
    wires  = [strap("forward", "TopMetal2", box, ["XA.XM", "XB.XM", "XC.XM"]),
              strap("backward", "TopMetal2", box, ["XC.XM", "XB.XM", "XA.XM"])]
    found  = rows(tmp_path, [("TopMetal2", box)], wires, path)

    assert found[0].current == found[1].current
    assert found[0].current == pytest.approx(22.4, rel=1e-12)
    assert found[0].problems == found[1].problems


# ------------------------------------------------------------------------------
# Currents file
# ------------------------------------------------------------------------------

def test_currents_file_is_read():
    currents = density.read_currents(CASES / "density_currents.txt", "lna_core")
    assert len(currents) == 8
    assert currents["xcell1.xrl"] == pytest.approx(6.20436e-3, rel=1e-9)
    assert currents["xpd.xrst"] == pytest.approx(1.35555e-7, rel=1e-9)


@pytest.mark.parametrize("case", ["garbled", "truncated", "dropped"])
def test_damaged_currents_file_fails(case):
    with pytest.raises(density.CheckError):
        density.read_currents(CASES / f"density_currents_{case}.txt", "lna_core")


@pytest.mark.parametrize("kept", range(1, 10))
def test_currents_file_cut_at_any_line_fails(tmp_path, kept):
    lines = (CASES / "density_currents.txt").read_text().splitlines()[:kept]
    path  = tmp_path / "currents.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(density.CheckError):
        density.read_currents(path, "lna_core")


@pytest.mark.parametrize("text", [
    "",
    "lna_core DC currents, A\nend 0\n",
    "lna_top DC currents, A\nxa.xm 1e-3\nend 1\n",
    "lna_core DC currents, A\nxa.xm 1e-3 A\nend 1\n",
    "lna_core DC currents, A\nxa.xm nan\nend 1\n",
    "lna_core DC currents, A\nxa.xm -1e-3\nend 1\n",
    "lna_core DC currents, A\nxa.xm 1e-3\nXA.XM 2e-3\nend 2\n",
    "lna_core DC currents, A\nxa.xm 1e-3\n\nend 1\n",
    "lna_core DC currents, A\nxa.xm 1e-3\nend 1\nxb.xm 1e-3\n",
    "lna_core DC currents, A\nError: no such vector\nxa.xm 1e-3\nend 1\n",
])
def test_malformed_currents_file_fails(tmp_path, text):
    path = tmp_path / "currents.txt"
    path.write_text(text)
    with pytest.raises(density.CheckError):
        density.read_currents(path, "lna_core")


def test_cli_fails_on_garbled_currents(tmp_path):
    shapes = [("Metal3", (0, 0, 40, 10))]
    gds, record, _ = write(tmp_path, shapes, [strap("strap", "Metal3", (0, 0, 40, 10), LOAD)])
    result = run(gds, record, CASES / "density_currents_garbled.txt")
    assert result.returncode == 2
    assert result.stdout.splitlines() == ["density: FAIL"]
    assert "line 5" in result.stderr


# ------------------------------------------------------------------------------
# Wire record
# ------------------------------------------------------------------------------

GOOD = strap("strap", "Metal3", (0, 0, 40, 10), LOAD)


@pytest.mark.parametrize("change", [
    {"layer": "Metal6"},
    {"layer": "Cont"},
    {"flow": "z"},
    {"flow": None},
    {"box": [0, 0, 40]},
    {"box": [40, 0, 0, 10]},
    {"box": [0, 0, 40, "10"]},
    {"box": [0, 0, 0, 10]},
    {"devices": []},
    {"devices": ["XCELL1.XRL", "xcell1.xrl"]},
    {"devices": "XCELL1.XRL"},
    {"devices": ["XCELL1 XRL"]},
    {"name": ""},
    {"net": ""},
    {"current": 1e-3},
])
def test_bad_record_entry_fails(tmp_path, change):
    wire = {**GOOD, **change}
    wire = {key: value for key, value in wire.items() if value is not None}
    with pytest.raises(density.CheckError):
        rows(tmp_path, [("Metal3", (0, 0, 40, 10))], [wire])


def test_cut_entry_takes_no_flow(tmp_path):
    wire = {**drop("drop", "Via1", (-0.1, -0.1, 2.0, 0.3), DRIVERS), "flow": "x"}
    with pytest.raises(density.CheckError):
        rows(tmp_path, cuts("Via1", 4), [wire])


@pytest.mark.parametrize("text", [
    "",
    "{\"cell\": \"lna_core\", \"wires\": []}",
    "{\"cell\": \"lna_core\"}",
    "{\"cell\": \"lna_core\", \"wires\": [], \"notes\": 1}",
    "{\"cell\": \"lna_top\", \"wires\": [" + json.dumps(GOOD) + "]}",
    "{\"cell\": \"lna_core\", \"wires\": [" + json.dumps(GOOD) + ", " + json.dumps(GOOD) + "]}",
    "{\"cell\": \"lna_core\", \"wires\": [" + json.dumps(GOOD)[:40],
    "[]",
])
def test_bad_record_fails(tmp_path, text):
    path = tmp_path / "lna_core.wires.json"
    path.write_text(text)
    with pytest.raises(density.CheckError):
        density.read_record(path, "lna_core")


# ------------------------------------------------------------------------------
# Input that cannot be checked
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["gds", "record", "currents"])
def test_cli_fails_on_missing_file(tmp_path, missing):
    files  = list(write(tmp_path, [("Metal3", (0, 0, 40, 10))], [GOOD]))
    index  = ["gds", "record", "currents"].index(missing)
    files[index] = tmp_path / "absent"
    result = run(*files)
    assert result.returncode == 2
    assert result.stdout.splitlines() == ["density: FAIL"]
    assert "cannot read" in result.stderr


def test_cli_fails_on_empty_record(tmp_path):
    gds, record, currents = write(tmp_path, [("Metal3", (0, 0, 40, 10))], [])
    result = run(gds, record, currents)
    assert result.returncode == 2
    assert "holds no wires" in result.stderr
    assert "PASS" not in result.stdout


def test_cli_fails_on_missing_cell(tmp_path):
    gds, record, currents = write(tmp_path, [("Metal3", (0, 0, 40, 10))], [GOOD])
    result = run(gds, record, currents, "--cell", "lna_top")
    assert result.returncode == 2
    assert result.stdout.splitlines() == ["density: FAIL"]


def test_text_file_is_no_gds(tmp_path):
    path = tmp_path / "lna_core.gds"
    path.write_text("lna_core\n")
    with pytest.raises(density.CheckError):
        density.load(path, "lna_core")


# ------------------------------------------------------------------------------
# Devices of the currents bench
# ------------------------------------------------------------------------------

def schematic_devices(cell="lna_core", prefix=""):
    text    = "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.spice")))
    blocks  = dict(re.findall(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.S | re.M | re.I))
    devices = {"nmos": set(), "pmos": set(), "rppd": set()}
    for line in blocks[cell].splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or not words[0].upper().startswith("X"):
            continue
        name, model = prefix + words[0].lower(), words[-1]
        if model in blocks:
            for kind, found in schematic_devices(model, name + ".").items():
                devices[kind] |= found
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd"):
            devices[model.replace("sg13_lv_", "")].add(name)
    return devices


def test_bench_lists_every_device_of_the_schematic():
    listed = {"nmos": set(), "pmos": set(), "rppd": set()}
    for kind, words in re.findall(r"^set (nmos|pmos|rppd) = \((.*)\)$", BENCH.read_text(), re.M):
        listed[kind] |= {word for word in words.split() if not word.startswith("$")}

    expected = schematic_devices()
    assert {"xcell1.xmn16", "xbuf.xms4", "xpd.xmi2n"} <= expected["nmos"]
    assert {"xcell2b.xmpb", "xrep.xced"} <= expected["pmos"]
    assert {"xcell1.xrl", "xcell4c.xrpk", "xrdd", "xrdo"} <= expected["rppd"]
    assert listed == expected
