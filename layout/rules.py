# ==============================================================================
# rules.py  latch-up tie reach and wide-metal space
# ==============================================================================

import argparse
import math
import sys
from collections import namedtuple

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
    "TopMetal2":   (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# ------------------------------------------------------------------------------
# Limits (um)
# ------------------------------------------------------------------------------
LATCHUP = "LU.b"
WIDE    = "wide-metal space"
RULES   = [LATCHUP, WIDE]

TIE_REACH     = 20.0
CIRCLE_POINTS = 128

# Values of the kit deck. Metal1 has the 0.6 um case too (M1.f), and TM2.bR
# is one of the deck's recommended rules.
# check      layer        wider than  run above  space
WIDE_CHECKS = [
    ("M1.e",   "Metal1",     0.30,      1.0,     0.22),
    ("M1.f",   "Metal1",    10.0,      10.0,     0.60),
    ("M2.e",   "Metal2",     0.39,      1.0,     0.24),
    ("M2.f",   "Metal2",    10.0,      10.0,     0.60),
    ("M3.e",   "Metal3",     0.39,      1.0,     0.24),
    ("M3.f",   "Metal3",    10.0,      10.0,     0.60),
    ("M4.e",   "Metal4",     0.39,      1.0,     0.24),
    ("M4.f",   "Metal4",    10.0,      10.0,     0.60),
    ("M5.e",   "Metal5",     0.39,      1.0,     0.24),
    ("M5.f",   "Metal5",    10.0,      10.0,     0.60),
    ("TM2.bR", "TopMetal2",  5.0,      50.0,     5.00),
]

SHOWN = 5

Violation = namedtuple("Violation", "check box")


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Flat layers
# ------------------------------------------------------------------------------

def flat(layout, cell, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def located(layout, check, polygons):
    found = [Violation(check, polygon.bbox().to_dtype(layout.dbu)) for polygon in polygons.each()]
    return sorted(found, key=lambda item: (item.box.center().x, item.box.center().y))


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def latchup(layout, cell):
    activ = flat(layout, cell, "Activ")
    psd   = flat(layout, cell, "pSD")
    well  = flat(layout, cell, "NWell") + flat(layout, cell, "PWell.block")

    # N+ is Activ without pSD (nSD is not required), as in the kit deck
    nplus = activ - psd - flat(layout, cell, "nSD.block") - well
    ties  = (activ & psd) - well

    # The deck flags only N+ shapes that no octagon-sized tie reaches at all.
    # Here every part of N+ beyond a 20 um radius is flagged. The polygon
    # circle falls short of that radius by 6 nm at most.
    radius = to_dbu(layout, TIE_REACH)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
                         for step in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()

    return located(layout, LATCHUP, nplus - reach)


# ------------------------------------------------------------------------------
# Wide-metal space
# ------------------------------------------------------------------------------

def wide_space(layout, cell):
    found  = []
    metals = {}
    for check, name, width, run, space in WIDE_CHECKS:
        if name not in metals:
            metals[name] = flat(layout, cell, name)
        metal = metals[name]
        if metal.is_empty():
            continue

        # TopMetal2 inside IND is left out of the wide part, as the deck does
        source = metal - flat(layout, cell, "IND") if name == "TopMetal2" else metal
        half   = to_dbu(layout, width / 2)
        wide   = source.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding stays off because the wide part lies on top of its own
        # metal, and shielded checks then miss a wide line beside another
        # wide line and every notch. Extra markers only appear through a
        # neighbour that is itself too close.
        pairs = metal.separation_check(wide, to_dbu(layout, space),
                                       whole_edges=False,
                                       metrics=db.Region.Euclidian,
                                       min_projection=to_dbu(layout, run) + 1,
                                       shielded=False)
        found += located(layout, check, pairs.polygons(1).merged())
    return found


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(layout, cell):
    drawn = [name for name in ["Activ"] + METALS if not flat(layout, cell, name).is_empty()]
    if not drawn:
        raise LayoutError(f"cell {cell.name} holds no Activ and no metal")
    return {LATCHUP: latchup(layout, cell), WIDE: wide_space(layout, cell)}


def load(path, top=None):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error.strerror}") from error
    if header != b"\x00\x06\x00\x02":
        raise LayoutError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot parse {path}: {error}") from error

    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name one with --cell")
        return layout, tops[0]
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path} has no cell {top}")
    return layout, cell


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def lines(violations):
    text = []
    for rule in RULES:
        found  = violations[rule]
        places = " ".join(f"{item.check} ({item.box.center().x:.3f}, {item.box.center().y:.3f})"
                          for item in found[:SHOWN])
        more   = f" and {len(found) - SHOWN} more" if len(found) > SHOWN else ""
        text.append(f"{rule:18s} {len(found):4d} violations  {places}{more}".rstrip())
    passed = not any(violations[rule] for rule in RULES)
    text.append("rules: PASS" if passed else "rules: FAIL")
    return text, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal space of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", default=None, help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        violations = measure(layout, cell)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        print("rules: FAIL")
        return 2

    text, passed = lines(violations)
    print("\n".join(text))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
