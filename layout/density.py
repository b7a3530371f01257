# ==============================================================================
# density.py  DC current density of the core's supply wiring
# ==============================================================================

import argparse
import json
import math
import re
import sys
from collections import namedtuple

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and densities
# ------------------------------------------------------------------------------
# Densities of the kit's technology LEF, in mA per um of width for metals
# and in mA a cut for vias
# layer          GDS         density
METALS = {
    "Metal1":    ((8, 0),      1.0),
    "Metal2":    ((10, 0),     2.0),
    "Metal3":    ((30, 0),     2.0),
    "Metal4":    ((50, 0),     2.0),
    "Metal5":    ((67, 0),     2.0),
    "TopMetal1": ((126, 0),   15.0),
    "TopMetal2": ((134, 0),   16.0),
}
CUTS = {
    "Via1":      ((19, 0),     0.4),
    "Via2":      ((29, 0),     0.4),
    "Via3":      ((49, 0),     0.4),
    "Via4":      ((66, 0),     0.4),
    "TopVia1":   ((125, 0),    1.4),
    "TopVia2":   ((133, 0),   10.0),
}

FLOWS        = ("x", "y")
METAL_KEYS   = {"name", "net", "layer", "box", "flow", "devices"}
CUT_KEYS     = {"name", "net", "layer", "box", "devices"}
RECORD_KEYS  = {"cell", "wires"}
HEADER       = "{cell} DC currents, A"
DEVICE       = re.compile(r"[a-z0-9_]+(\.[a-z0-9_]+)*")
UNMATCHED    = "the record does not match the drawing"

Wire = namedtuple("Wire", "name net layer box flow devices")
Row  = namedtuple("Row", "wire size current capacity problems")


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def load(path, top):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from error
    if header != b"\x00\x06\x00\x02":
        raise CheckError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot parse {path}: {error}") from error

    cell = layout.cell(top)
    if cell is None:
        raise CheckError(f"{path} has no cell {top}")
    return layout, cell


def flat(layout, cell, layer):
    number, datatype = {**METALS, **CUTS}[layer][0]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_box(layout, box):
    return db.Box(*(int(round(value / layout.dbu)) for value in box))


# ------------------------------------------------------------------------------
# Wire record
# ------------------------------------------------------------------------------

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_wire(item, index):
    where = f"wire {index}"
    if not isinstance(item, dict):
        raise CheckError(f"{where} is not an object")

    name = item.get("name")
    if not isinstance(name, str) or not name.strip():
        raise CheckError(f"{where} has no name")
    where = f"wire {index} ({name})"

    layer = item.get("layer")
    if layer not in METALS and layer not in CUTS:
        raise CheckError(f"{where} has an unknown layer {layer!r}")
    allowed = METAL_KEYS if layer in METALS else CUT_KEYS
    extra   = sorted(set(item) - allowed)
    missing = sorted(allowed - set(item))
    if extra:
        raise CheckError(f"{where} has keys {', '.join(extra)} that a {layer} entry does not take")
    if missing:
        raise CheckError(f"{where} lacks {', '.join(missing)}")

    net = item["net"]
    if not isinstance(net, str) or not net.strip():
        raise CheckError(f"{where} has no net")

    box = item["box"]
    if not isinstance(box, list) or len(box) != 4 or not all(is_number(value) for value in box):
        raise CheckError(f"{where} has a box that is not four numbers")
    if not (box[0] < box[2] and box[1] < box[3]):
        raise CheckError(f"{where} has a box without area, or with its corners swapped")

    flow = item.get("flow")
    if layer in METALS and flow not in FLOWS:
        raise CheckError(f"{where} has flow {flow!r}, not x or y")

    devices = item["devices"]
    if not isinstance(devices, list) or not devices:
        raise CheckError(f"{where} names no devices")
    names = []
    for device in devices:
        if not isinstance(device, str) or not DEVICE.fullmatch(device.lower()):
            raise CheckError(f"{where} has a device name {device!r} that is no instance path")
        if device.lower() in names:
            raise CheckError(f"{where} names {device} twice")
        names.append(device.lower())

    return Wire(name, net, layer, tuple(float(value) for value in box), flow, tuple(names))


def read_record(path, cell):
    try:
        with open(path) as stream:
            record = json.load(stream)
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from error
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot parse {path}: {error}") from error

    if not isinstance(record, dict) or set(record) != RECORD_KEYS:
        raise CheckError(f"{path} must hold exactly the keys cell and wires")
    if record["cell"] != cell:
        raise CheckError(f"{path} describes cell {record['cell']!r}, not {cell}")
    if not isinstance(record["wires"], list) or not record["wires"]:
        raise CheckError(f"{path} holds no wires")

    wires = [read_wire(item, index) for index, item in enumerate(record["wires"], start=1)]
    seen  = set()
    for wire in wires:
        if wire.name in seen:
            raise CheckError(f"{path} names the wire {wire.name!r} twice")
        seen.add(wire.name)
    return wires


# ------------------------------------------------------------------------------
# Device currents
# ------------------------------------------------------------------------------

def read_currents(path, cell):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise CheckError(f"cannot parse {path}: {error}") from error

    lines = text.splitlines()
    if not lines or lines[0].strip() != HEADER.format(cell=cell):
        raise CheckError(f"{path} does not start with '{HEADER.format(cell=cell)}'")

    # The bench writes the count last, so a file cut short has no end line.
    currents = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) == 2 and fields[0] == "end":
            if not fields[1].isdigit() or int(fields[1]) != len(currents):
                raise CheckError(f"{path} line {number}: end count {fields[1]} against "
                                 f"{len(currents)} devices")
            if any(rest.strip() for rest in lines[number:]):
                raise CheckError(f"{path} has lines after its end line")
            if not currents:
                raise CheckError(f"{path} holds no devices")
            return currents

        if len(fields) != 2 or not DEVICE.fullmatch(fields[0].lower()):
            raise CheckError(f"{path} line {number} is not 'device current': {line!r}")
        try:
            current = float(fields[1])
        except ValueError:
            raise CheckError(f"{path} line {number} has no number: {line!r}") from None
        if not math.isfinite(current) or current < 0:
            raise CheckError(f"{path} line {number} has current {fields[1]}")
        device = fields[0].lower()
        if device in currents:
            raise CheckError(f"{path} line {number} repeats {fields[0]}")
        currents[device] = current

    raise CheckError(f"{path} has no end line, so it was cut short")


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(layout, cell, wires, currents):
    regions = {}
    rows    = []
    for wire in wires:
        if wire.layer not in regions:
            regions[wire.layer] = flat(layout, cell, wire.layer)
        drawn    = regions[wire.layer]
        box      = db.Region(to_box(layout, wire.box))
        problems = []

        absent = [device for device in wire.devices if device not in currents]
        if absent:
            problems.append(f"no current for {', '.join(absent)}")
        # fsum gives the same total in any order of the devices
        current = math.fsum(currents.get(device, 0.0) for device in wire.devices) * 1e3

        if wire.layer in METALS:
            x1, y1, x2, y2 = wire.box
            size     = y2 - y1 if wire.flow == "x" else x2 - x1
            capacity = METALS[wire.layer][1] * size
            if not (box - drawn).is_empty():
                problems.append(f"{UNMATCHED}, {wire.layer} does not cover the box")
        else:
            size     = drawn.inside(box).count()
            capacity = CUTS[wire.layer][1] * size
            if size == 0:
                problems.append(f"{UNMATCHED}, no {wire.layer} cut inside the box")

        if capacity > 0 and not absent and current > capacity:
            problems.append("over the density")
        rows.append(Row(wire, size, current, capacity, problems))
    return rows


def measure(gds, record, currents_path, cell_name):
    layout, cell = load(gds, cell_name)
    wires        = read_record(record, cell_name)
    currents     = read_currents(currents_path, cell_name)
    return check(layout, cell, wires, currents)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def lines(rows):
    width = max([len("wire")] + [len(row.wire.name) for row in rows])
    text  = [f"{'wire':{width}s}  {'layer':9s}  {'width or cuts':>13s}  "
             f"{'current mA':>10s}  {'capacity mA':>11s}  {'ratio':>6s}"]
    for row in rows:
        if row.wire.layer in METALS:
            size = f"{row.size:10.3f} um"
        else:
            size = f"{row.size:8d} cuts"
        ratio = f"{row.current / row.capacity:6.3f}" if row.capacity > 0 else f"{'-':>6s}"
        text.append(f"{row.wire.name:{width}s}  {row.wire.layer:9s}  {size:>13s}  "
                    f"{row.current:10.4f}  {row.capacity:11.3f}  {ratio}")

    for row in rows:
        for problem in row.problems:
            text.append(f"{row.wire.name}: {problem}")

    rated = [row for row in rows if row.capacity > 0]
    if rated:
        worst = max(rated, key=lambda row: row.current / row.capacity)
        text.append(f"highest ratio {worst.current / worst.capacity:.3f}, {worst.wire.name}")

    passed = not any(row.problems for row in rows)
    text.append("density: PASS" if passed else "density: FAIL")
    return text, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC current density of recorded wires and vias")
    parser.add_argument("gds")
    parser.add_argument("wires", help="wire record, JSON")
    parser.add_argument("currents", help="device currents written by benches/currents.sp")
    parser.add_argument("--cell", default="lna_core", help="top cell (default: lna_core)")
    args = parser.parse_args(argv)

    try:
        rows = measure(args.gds, args.wires, args.currents, args.cell)
    except CheckError as error:
        print(f"density: {error}", file=sys.stderr)
        print("density: FAIL")
        return 2

    text, passed = lines(rows)
    print("\n".join(text))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
