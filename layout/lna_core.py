# ==============================================================================
# lna_core.py  draws lna_core from the kit's PCells
# ==============================================================================

import argparse
import json
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = KIT
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import atexit
import shutil
import tempfile

import klayout.db as db

# The kit's PyCell library writes its preprocessed modules under one fixed
# name in the temporary folder and deletes them, so two drawings at once (the
# planted faults are built in parallel) removed each other's files. Each run
# gets its own folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="lna_core_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
    "TopVia2": 133, "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# Cut rules of the kit deck: size, space, space inside an array of more than
# three rows and columns (one direction), enclosure below and above
CUT_RULES = {
    "Via1":    (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via2":    (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via3":    (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via4":    (0.19, 0.22, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 1.06, 0.50, 0.50),
}
PIN    = 2
TEXT   = 25

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The signal row runs from RFG at the left edge to RFOUT at the right. The
# bias row lies under it, drawn like the signal row and mirrored, so the two
# rows face each other across one TopMetal2 VSS strap. Each row has its
# devices at y = 0 with gates up, a channel of Metal3 tracks above them and a
# zone for MIM capacitors above that. Signal terminals rise on Metal2 to the
# track of their net. Every device whose source is a supply drops it through
# a via stack under the device straight to the TopMetal2 strap of that supply:
# VSS below the devices, VDD (VDDO at the buffer) over the channel.
SIGNAL_Y   = 0.0
BIAS_Y     = -38.0    # local VSS strap of the mirrored bias row on the signal row's
CHANNEL_Y  = 11.0     # first track above a row's device baseline
CAP_GAP    = 4.0      # channel top to the capacitor zone
GAP        = 1.4      # between device footprints
TRACK_W    = 0.5
TRACK_SP   = 0.5
SUPPLY_W   = 2.0
RF_W       = 1.5      # chain tracks on Metal3 alone: see RF_SP
RF_SP      = 1.5      # after a chain track: its coupling to the next chain net is Miller feedback
WIDE_W     = 3.0      # buffer tracks (SRC, SG, RFOUT), doubled on Metal4: they drive 50 ohm
WIDE_NETS  = {"SRC", "SG", "RFOUT"}
VERTICAL_W = 0.3
RF_VERTICAL_W = 0.3   # drain and gate risers: a wider riser added more capacitance than it saved resistance
SUPPLIES   = {"VSS", "VDD", "VDDO"}
RF_NETS    = {"RFG", "G2", "G3", "G4", "GB", "D1", "D2", "D3", "D4", "SRC", "SG", "RFOUT"}

# Supply straps and the stacks under the devices, row coordinates. TopMetal2
# stays at 28 um, under the 30 um at which the kit asks for slits.
VSS_STRAP  = (-33.0, -5.0)
VDD_STRAP  = (0.0, 28.0)
PAD_Y      = (-3.6, -0.4)   # Metal1 to Metal5 under a device
DROP_Y     = (-11.0, -5.5)  # TopMetal1 landing of a VSS stack
RISE_Y     = (0.5, 8.0)     # TopMetal1 landing of a VDD stack, over the device
CROSS_X    = (-12.0, -4.0)  # TopMetal1 from the bias row's VDD strap to the signal row's

# Signal row tracks, bottom up. Chain nets of alternate stages share a track,
# as do the local nets of every cell instance.
SIGNAL_TRACKS = [
    ["VSS"], ["VDD"], ["VDDO"], ["VBN"], ["VBP"], ["SX"], ["SY"],
    ["RFG", "G3", "GB"], ["G2", "G4"], ["D1", "D3"], ["D2", "D4"],
    ["*_PG", "*_PGA", "SRC"], ["*_PK", "SG"], ["*_PGB", "RFOUT"], ["ENB"],
]

# Bias row tracks, bottom up
BIAS_TRACKS = [
    ["VSS"], ["VDD"], ["VDDO"], ["VBN"], ["VBP"], ["SX"], ["SY"],
    ["IBIAS", "REP"], ["NB", "REF"], ["NR", "DIO"], ["NM", "TAIL"], ["RTM", "TLP"], ["RBM", "TGN"],
    ["PD", "RFT", "ST"], ["ENB"], ["ENI"], ["EN", "TB1"], ["TB2"], ["ED"],
    ["EDB"], ["NDD"], ["NDO"],
]


def track_of(tracks, net):
    for index, names in enumerate(tracks):
        for name in names:
            if name == net or (name.startswith("*") and net.endswith(name[1:])):
                return index
    raise SystemExit(f"lna_core: net {net} has no track")


# ------------------------------------------------------------------------------
# Items of a row
# ------------------------------------------------------------------------------
def mos(name, kind, w, l, ng, d, g, s, b, schematic=None, dummy=False):
    return dict(type="mos", name=name, kind=kind, w=w, l=l, ng=ng,
                d=d, g=g, s=s, b=b, schematic=schematic or name, dummy=dummy)


def res(name, w, l, a, b, segments=1, schematic=None, pad=False):
    return dict(type="res", name=name, w=w, l=l, a=a, b=b, segments=segments,
                schematic=schematic or name, pad=pad)


def cap(name, size, top, bottom):
    return dict(type="cap", name=name, size=size, top=top, bottom=bottom)


def ring():
    return dict(type="ring")


def space(width):
    return dict(type="space", width=width)


def grid(value):
    """Snap to the kit's 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def um(text):
    return float(text.rstrip("u"))


# ------------------------------------------------------------------------------
# Blocks, with the nets of lna_core
# ------------------------------------------------------------------------------
def cell_in(prefix, G, D):
    pg = f"{prefix}_PG"
    items = [cap("XCP", 36.5, pg, G), ring(),
             mos("XMGS", "pmos", "4u", "0.13u", 2, G, "SY", "VBN", "VBN")]
    for index in range(1, 17):
        items.append(mos(f"XMN{index}", "nmos", "10u", "0.13u", 5, D, G, "VSS", "VSS"))
    for index in range(1, 5):
        items.append(mos(f"XMP{index}", "pmos", "30u", "0.13u", 5, D, pg, "VDD", "VDD"))
    items += [res("XRL", "7u", "2.765u", "VDD", D, pad=True), ring(),
              res("XRG", "0.5u", "9.6u", G, "VBN"),
              res("XRP", "0.5u", "39.1u", pg, "VBP"),
              res("XRPG", "0.5u", "272u", pg, "ENB", segments=8)]
    return [dict(item, prefix=prefix) for item in items]


def cell(prefix, G, D, split):
    pga, pk, pgb = f"{prefix}_PGA", f"{prefix}_PK", f"{prefix}_PGB"
    load = ("35u", 5) if split else ("56u", 8)
    items = [cap("XCPA", 18.3, pk, D)]
    if split:
        items.append(cap("XCPB", 18.3, pgb, "VDD"))
    items += [mos("XMGS", "pmos", "3u", "0.13u", 2, G, "SY", "VBN", "VBN"),
             mos("XMAS", "nmos", "1u", "0.13u", 1, pga, "SX", "VBP", "VSS"),
             mos("XMN", "nmos", "24u", "0.13u", 12, D, G, "VSS", "VSS"),
             mos("XMPA", "pmos", load[0], "0.13u", load[1], D, pga, "VDD", "VDD")]
    if split:
        items.append(mos("XMPB", "pmos", "21u", "0.13u", 3, D, pgb, "VDD", "VDD"))
    items += [res("XRS", "0.5u", "5.28u", "VDD", D),
              res("XRG", "0.5u", "39.1u", G, "VBN"),
              res("XRPA", "0.5u", "78.2u", pga, "VBP"),
              res("XRPK", "2u", "5.90u" if split else "4.36u", pga, pk)]
    if split:
        items.append(res("XRPB", "0.5u", "78.2u", pgb, "VBP"))
    return [dict(item, prefix=prefix) for item in items]


def buffer(prefix):
    items = [res("XRB", "0.5u", "19.2u", "GB", "VDDO")]
    for index in range(1, 5):
        items.append(mos(f"XMF{index}", "nmos", "40u", "0.13u", 10, "VDDO", "GB", "SRC", "VSS"))
    for index in range(1, 5):
        items.append(mos(f"XMS{index}", "nmos", "20u", "0.13u", 10, "SRC", "SG", "VSS", "VSS"))
    items += [res("XRSG", "0.5u", "19.2u", "SG", "VBN"),
              space(4.0),
              cap("XCSG", 51.6, "G4", "SG"),
              cap("XCO1", 63.2, "RFOUT", "SRC"),
              cap("XCO2", 63.2, "RFOUT", "SRC")]
    return [dict(item, prefix=prefix) for item in items]


def coupling(name, size, top, bottom):
    return [dict(space(size + 6.0), prefix=""),
            dict(cap(name, size, top, bottom), prefix="", back=size + 3.0)]


def signal_row():
    items = cell_in("XCELL1", "RFG", "D1")
    items += coupling("XCC1", 51.6, "G2", "D1")
    for suffix in "AB":
        items += cell(f"XCELL2{suffix}", "G2", "D2", split=True)
    items += coupling("XCC2", 51.6, "G3", "D2")
    for suffix in "ABC":
        items += cell(f"XCELL3{suffix}", "G3", "D3", split=False)
    items += coupling("XCC3", 63.2, "G4", "D3")
    for suffix in "ABC":
        items += cell(f"XCELL4{suffix}", "G4", "D4", split=False)
    items += coupling("XCC4", 63.2, "GB", "D4")
    items += buffer("XBUF")
    return items


def bias_row():
    items = [
        # reference and its copy, unit fingers of 4 um at 2 um
        res("XRI", "2u", "0.5u", "IBIAS", "NB"),
        mos("XMR", "nmos", "64u", "2u", 16, "NR", "NB", "VSS", "VSS"),
        mos("XMRC", "nmos", "32u", "0.5u", 8, "NB", "VBN", "NR", "VSS"),
        mos("XMST", "nmos", "2u", "0.13u", 1, "NB", "NB", "VBN", "VSS"),
        mos("XMM", "nmos", "64u", "2u", 16, "NM", "NB", "VSS", "VSS"),
        mos("XMC", "nmos", "32u", "0.5u", 8, "PD", "VBN", "NM", "VSS"),
        mos("XMPD", "pmos", "80u", "2u", 10, "PD", "PD", "VDD", "VDD"),
        mos("XMPM", "pmos", "328u", "2u", 41, "VBN", "PD", "VDD", "VDD"),
        mos("XMB", "nmos", "8u", "0.13u", 4, "VBN", "VBN", "VSS", "VSS"),
    ]
    items = [dict(item, prefix="XBIAS") for item in items]

    replica = [
        # replica cell beside the OTA, fingers as in the cells
        mos("XRN", "nmos", "6u", "0.13u", 3, "REP", "VBN", "VSS", "VSS"),
        mos("XRP", "pmos", "14u", "0.13u", 2, "REP", "VBP", "VDD", "VDD"),
        res("XRS", "0.5u", "21.1u", "VDD", "REP"),
        mos("XMCL", "pmos", "2u", "0.13u", 1, "VSS", "REP", "VBP", "VDD"),
        mos("XMRU", "pmos", "1u", "0.13u", 1, "REP", "ENI", "VDD", "VDD"),
        # mid-rail divider, each resistor two interleaved units in series
        res("XRT1", "0.5u", "19.55u", "VDD", "RTM", schematic="XRT"),
        res("XRB1", "0.5u", "19.55u", "REF", "RBM"),
        res("XRT2", "0.5u", "19.55u", "RTM", "REF"),
        res("XRB2", "0.5u", "19.55u", "RBM", "RFT"),
        mos("XMSW", "nmos", "16u", "0.13u", 4, "RFT", "ENI", "VSS", "VSS"),
    ]
    # OTA pair in unit fingers, ABBA, with a dummy at each end
    pair = {"A": ("XMIP", "DIO", "REP"), "B": ("XMIN", "VBP", "REF")}
    replica.append(mos("XMDL", "nmos", "5u", "0.5u", 1, "VSS", "VSS", "VSS", "VSS"))
    for index, side in enumerate("ABBA"):
        name, drain, gate = pair[side]
        replica.append(mos(f"{name}_{index}", "nmos", "5u", "0.5u", 1, drain, gate, "TAIL", "VSS"))
    replica.append(mos("XMDR", "nmos", "5u", "0.5u", 1, "VSS", "VSS", "VSS", "VSS"))
    replica += [
        mos("XMLD", "pmos", "16u", "1u", 4, "DIO", "DIO", "VDD", "VDD"),
        mos("XMLO", "pmos", "16u", "1u", 4, "VBP", "DIO", "VDD", "VDD"),
        # tail from its own leg, at low current density
        mos("XMTL", "nmos", "2u", "0.13u", 1, "TLP", "VBN", "VSS", "VSS"),
        mos("XMLP", "pmos", "8u", "1u", 2, "TLP", "TLP", "VDD", "VDD"),
        mos("XMLQ", "pmos", "4u", "1u", 1, "TGN", "TLP", "VDD", "VDD"),
        mos("XMTD", "nmos", "64u", "0.5u", 16, "TGN", "TGN", "VSS", "VSS"),
        mos("XMT", "nmos", "64u", "0.5u", 16, "TAIL", "TGN", "VSS", "VSS"),
        # start-up tail boost
        mos("XMTB", "nmos", "8u", "0.13u", 4, "TB1", "VBN", "VSS", "VSS"),
        mos("XMTS1", "nmos", "4u", "0.13u", 2, "TB2", "ENI", "TB1", "VSS"),
        mos("XMTS2", "nmos", "4u", "0.13u", 2, "TAIL", "EDB", "TB2", "VSS"),
        res("XRED", "0.5u", "577u", "ED", "ENI", segments=10),
        mos("XCED", "pmos", "10u", "10u", 1, "VDD", "ED", "VDD", "VDD"),
        mos("XMRE", "nmos", "1u", "0.13u", 1, "ED", "ENB", "VSS", "VSS"),
        mos("XMEN", "nmos", "0.5u", "0.13u", 1, "EDB", "ED", "VSS", "VSS"),
        mos("XMEP", "pmos", "1u", "0.13u", 1, "EDB", "ED", "VDD", "VDD"),
        cap("XCR", 25.8, "REF", "VSS"),
        cap("XCP1", 57.7, "VBP", "VDD"),
        cap("XCP2", 57.7, "VBP", "VDD"),
    ]
    items += [dict(item, prefix="XREP") for item in replica]

    pdown = [
        mos("XMN1", "nmos", "1u", "0.13u", 1, "ENB", "EN", "VSS", "VSS"),
        mos("XMP1", "pmos", "2u", "0.13u", 1, "ENB", "EN", "VDD", "VDD"),
        mos("XMN2", "nmos", "2u", "0.13u", 1, "ENI", "ENB", "VSS", "VSS"),
        mos("XMP2", "pmos", "4u", "0.13u", 1, "ENI", "ENB", "VDD", "VDD"),
        mos("XMSN", "nmos", "8u", "0.13u", 2, "VBN", "ENB", "VSS", "VSS"),
        mos("XMSP", "pmos", "8u", "0.13u", 2, "VBP", "ENI", "VDD", "VDD"),
        res("XRST", "0.5u", "606u", "ST", "VBN", segments=12),
        mos("XCST", "pmos", "14u", "14u", 1, "VDD", "ST", "VDD", "VDD"),
        mos("XMRS", "nmos", "1u", "0.13u", 1, "ST", "ENB", "VSS", "VSS"),
        mos("XMI1N", "nmos", "2u", "0.13u", 1, "SX", "ST", "VSS", "VSS"),
        mos("XMI1P", "pmos", "0.3u", "4u", 1, "SX", "ST", "VDD", "VDD"),
        mos("XMRX", "pmos", "1u", "0.13u", 1, "SX", "ENI", "VDD", "VDD"),
        mos("XMI2N", "nmos", "1u", "0.13u", 1, "SY", "SX", "VSS", "VSS"),
        mos("XMI2P", "pmos", "2u", "0.13u", 1, "SY", "SX", "VDD", "VDD"),
    ]
    items += [dict(item, prefix="XPD") for item in pdown]

    # bias decoupling and the damped supply decoupling
    decoupling = [
        cap("XCB", 57.7, "VBN", "VSS"),
        res("XRDD", "40u", "0.5u", "VDD", "NDD"),
        res("XRDO", "40u", "0.5u", "VDDO", "NDO"),
        cap("XCDD1", 70.7, "NDD", "VSS"),
        cap("XCDD2", 70.7, "NDD", "VSS"),
        cap("XCDD3", 70.7, "NDD", "VSS"),
        cap("XCDD4", 70.7, "NDD", "VSS"),
        cap("XCDO1", 63.2, "NDO", "VSS"),
        cap("XCDO2", 63.2, "NDO", "VSS"),
    ]
    items += [dict(item, prefix="") for item in decoupling]
    return items


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Core:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}
        self.wires = []

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYERS[name], purpose)

    def rect(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = (grid(value) for value in (x1, y1, x2, y2))
        self.top.shapes(self.layer(name)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, size):
        x, y = grid(x), grid(y)
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, x, y, text):
        self.top.shapes(self.layer(metal, PIN)).insert(
            db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(self.layer(metal, TEXT)).insert(db.DText(text, x, y))

    def pcell(self, kind, x, y, **parameters):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(kind, "SG13_dev", parameters)
            if cell is None:
                raise SystemExit(f"lna_core: the kit has no PCell {kind}")
            self.cells[key] = cell
        cell = self.cells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(grid(x), grid(y))))
        return cell

    def boxes(self, cell, name, x, y):
        found = set()
        for shape in cell.shapes(self.layer(name)).each():
            if not shape.is_text():
                box = shape.dbbox().moved(x, y)
                found.add((round(box.left, 3), round(box.bottom, 3),
                           round(box.right, 3), round(box.top, 3)))
        return sorted(found)

    # --------------------------------------------------------------------------
    # Vias
    # --------------------------------------------------------------------------
    def stack(self, x, y, low, high):
        # Pads enclose every cut by 0.05 um or more, and TopMetal1 takes its
        # minimum width of 1.64 um.
        for index in range(METALS.index(low), METALS.index(high)):
            cut = CUTS[index]
            if cut == "TopVia1":
                self.square("Metal5", x, y, 0.62)
                self.square("TopVia1", x, y, 0.42)
                self.square("TopMetal1", x, y, 1.64)
                continue
            self.square(METALS[index], x, y, 0.70)
            self.square(METALS[index + 1], x, y, 0.70)
            for dx in (-0.205, 0.205):
                for dy in (-0.205, 0.205):
                    self.square(cut, x + dx, y + dy, 0.19)

    def cut(self, name, x, y):
        self.square(name, x, y, 0.19)

    def array(self, cut, x1, y1, x2, y2):
        """Fill a box that both metals cover with cuts; return their count."""
        size, space, dense, below, above = CUT_RULES[cut]
        margin = max(below, above) + 0.005
        width, height = x2 - x1 - 2 * margin, y2 - y1 - 2 * margin
        columns = int((width - size) / (size + space) + 1e-6) + 1
        rows = int((height - size) / (size + space) + 1e-6) + 1
        if columns > 3 and rows > 3:
            rows = int((height - size) / (size + dense) + 1e-6) + 1
        if columns < 1 or rows < 1 or width < size - 1e-6 or height < size - 1e-6:
            raise SystemExit(f"lna_core: no room for {cut} in {x1:.2f},{y1:.2f} {x2:.2f},{y2:.2f}")
        pitch_x = size + space
        pitch_y = size + (dense if columns > 3 and rows > 3 else space)
        x0 = grid((x1 + x2) / 2 - (columns - 1) * pitch_x / 2)
        y0 = grid((y1 + y2) / 2 - (rows - 1) * pitch_y / 2)
        for column in range(columns):
            for row in range(rows):
                # whole grid steps, so rounding never eats into the space
                x = x0 + round(column * pitch_x / 0.005) * 0.005
                y = y0 + round(row * pitch_y / 0.005) * 0.005
                self.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return columns * rows

    def climb(self, low, high, box, devices, net, name):
        """Metals from low to high over one box, with full cut arrays between."""
        first, last = METALS.index(low), METALS.index(high)
        for metal in METALS[first:last + 1]:
            self.rect(metal, *box)
        for cut in CUTS[first:last]:
            self.array(cut, *box)
            self.record(net, cut, box, devices, name)

    def record(self, net, layer, box, devices, name, flow=None):
        entry = dict(name=f"{name}, {layer}", net=net, layer=layer, box=[round(v, 3) for v in box],
                     devices=list(devices))
        if flow:
            entry["flow"] = flow
        self.wires.append(dict(entry, cell=self.top.name))

    # --------------------------------------------------------------------------
    # Supply stacks
    # --------------------------------------------------------------------------
    def pad(self, net, x1, x2, top, device, row):
        """Metal1 to TopMetal1 under a device, landing under its strap."""
        low, high = PAD_Y
        name = f"{net} stack of {device}"
        devices = [device] if device else []
        self.climb("Metal1", "Metal5", (x1, low, x2, high), devices, net, name)
        if net == "VSS":
            self.rect("Metal5", x1, DROP_Y[0], x2, high)
            land = (x1, DROP_Y[0], x2, DROP_Y[1])
        else:
            land = (x1, RISE_Y[0], x2, min(max(top + 0.5, 4.0), RISE_Y[1]))
            self.rect("Metal5", x1, low, x2, land[3])
        self.climb("Metal5", "TopMetal1", land, devices, net, name)
        self.climb("TopMetal1", "TopMetal2", land, devices, net, name)
        row["pads"].append(dict(net=net, x1=x1, x2=x2, device=device))

    # --------------------------------------------------------------------------
    # Transistor
    # --------------------------------------------------------------------------
    def mos(self, item, x, row):
        """Draw one PCell with its straps and tap; return its terminals.

        The fingers' gates join in a poly bar above the device, the sources
        in a Metal1 bar below it and the drains in a Metal2 bar across it.
        The tap under the source bar is joined to it where source and bulk
        are one net.
        """
        fingers = item["ng"]
        x0 = x + 3.4
        cell = self.pcell(item["kind"], x0, 0, w=item["w"], l=item["l"], ng=str(fingers))
        device = ".".join(part for part in (item["prefix"], item["schematic"]) if part)
        dummy = len({item["d"], item["g"], item["s"], item["b"]}) == 1
        if dummy:
            # a dummy is not in the schematic and carries no current
            device = None

        stripes = sorted({box for box in self.boxes(cell, "Metal1", x0, 0)
                          if box[3] - box[1] >= 0.29 and box[2] - box[0] < 0.2})
        gates = self.boxes(cell, "GatPoly", x0, 0)
        active = [box for box in self.boxes(cell, "Activ", x0, 0)]
        a_left = min(box[0] for box in active)
        a_right = max(box[2] for box in active)
        top = max(box[3] for box in active)
        if len(stripes) != fingers + 1 or len(gates) != fingers:
            raise SystemExit(f"lna_core: {item['prefix']}.{item['name']} drew "
                             f"{len(stripes)} stripes and {len(gates)} gates")

        # gate bar
        # The poly bar stays 0.15 um clear of the diffusion and its Metal1
        # 0.22 um clear of the stripes, which end level with it.
        g_left = gates[0][0] - 0.10
        g_right = gates[-1][2] + 0.10
        self.rect("GatPoly", g_left, top + 0.15, g_right, top + 0.55)
        for poly in gates:
            centre = (poly[0] + poly[2]) / 2
            self.rect("GatPoly", poly[0], poly[3], poly[2], top + 0.15)
            self.square("Cont", centre, top + 0.35, 0.16)
        gate_x = a_left - 1.0
        self.rect("Metal1", gate_x - 0.2, top + 0.22, g_right, top + 0.60)
        self.cut("Via1", gate_x, top + 0.41)

        # source bar
        pad = item["s"] in SUPPLIES and item["s"] == item["b"]
        for stripe in stripes[0::2]:
            self.rect("Metal1", stripe[0], -1.3, stripe[2], stripe[1])
        source_x = a_left - 2.0
        self.rect("Metal1", source_x - 0.2, -1.3, stripes[-1][2], -0.4)
        if not pad:
            self.cut("Via1", source_x, -1.06)
            self.cut("Via1", source_x, -0.64)
        if item["s"] in RF_NETS:
            # a chain source carries the stage current: cuts along the bar
            self.array("Via1", a_left, -1.3, stripes[-1][2], -0.4)
            self.rect("Metal2", source_x - RF_VERTICAL_W / 2, -1.3, stripes[-1][2], -0.4)

        # drain bar
        drain_y = top / 2
        drains = stripes[1::2]
        for stripe in drains:
            centre = (stripe[0] + stripe[2]) / 2
            self.rect("Metal1", centre - 0.145, drain_y - 0.17, centre + 0.145, drain_y + 0.17)
            self.cut("Via1", centre, drain_y)
        drain_x = a_right + 0.9
        bar = (drains[0][0] - 0.10, drain_y - 0.25, drain_x + 0.15, drain_y + 0.25)
        self.rect("Metal2", *bar)

        # tap
        tap_kind = "ntap1" if item["kind"] == "pmos" else "ptap1"
        self.pcell(tap_kind, a_left, -2.8, w=f"{a_right - a_left:.2f}u", l="1u")
        terminals = [(gate_x, top + 0.41, item["g"], device, False)]
        if item["d"] == "VDDO":
            # The follower drains take VDDO straight up to its strap.
            land = (bar[0], bar[1], bar[2], max(top + 1.0, bar[3] + 2.4))
            name = f"{item['d']} stack of {device}"
            self.array("Via2", *bar)
            self.record(item["d"], "Via2", bar, [device], name)
            self.climb("Metal3", "TopMetal2", land, [device], item["d"], name)
            row["pads"].append(dict(net=item["d"], x1=bar[0], x2=bar[2], device=device))
        else:
            terminals.append((drain_x, drain_y, item["d"], device, True))
        if pad:
            self.rect("Metal1", a_left + 0.21, -1.9, a_right - 0.21, -1.3)
            self.pad(item["s"], a_left - 2.2, a_right + 0.6, top, device, row)
        elif item["s"] == item["b"]:
            self.rect("Metal1", a_left + 0.21, -1.9, a_right - 0.21, -1.3)
            terminals.append((source_x, -1.1, item["s"], device, True))
        else:
            tap_x = a_left - 3.0
            self.rect("Metal1", tap_x - 0.2, -2.75, a_left + 0.5, -1.85)
            self.cut("Via1", tap_x, -2.51)
            self.cut("Via1", tap_x, -2.09)
            terminals.append((source_x, -1.1, item["s"], device, True))
            terminals.append((tap_x, -2.7, item["b"], device, False))
        if item["kind"] == "pmos":
            self.rect("NWell", a_left - 0.4, -3.2, a_right + 0.4, top + 0.31)

        right = drain_x + 0.15
        return terminals, right, top

    # --------------------------------------------------------------------------
    # Poly resistor, straight or in series segments
    # --------------------------------------------------------------------------
    def resistor(self, item, x, row):
        width = um(item["w"])
        length = um(item["l"])
        segments = item["segments"]
        unit = length / segments
        pitch = width + 1.6
        x0 = x + 1.6
        device = ".".join(part for part in (item["prefix"], item["schematic"]) if part)
        ends = []
        for index in range(segments):
            xs = x0 + index * pitch
            self.pcell("rppd", xs, 0, w=f"{width:.2f}u", l=f"{unit:.3f}u", b="0")
            ends.append((xs, xs + width))
        bottom_y, top_y = -0.28, unit + 0.28

        # series jumpers, alternately at the top and the bottom
        for index in range(segments - 1):
            y = top_y if index % 2 == 0 else bottom_y
            self.rect("Metal1", ends[index][0] + 0.02, y - 0.15,
                      ends[index + 1][1] - 0.02, y + 0.15)

        terminals = []
        if item["pad"]:
            # A load resistor takes its supply end straight down into a stack
            # and its other end up on a riser as wide as the head.
            left, right_end = ends[0]
            self.rect("Metal1", left, PAD_Y[0], right_end, bottom_y + 0.15)
            self.pad(item["a"], left, right_end, unit + 3.0, device, row)
            self.array("Via1", left + 0.1, top_y - 0.15, right_end - 0.1, top_y + 0.15)
            self.rect("Metal2", left, top_y - 0.25, right_end, top_y + 0.25)
            b_x = (left + right_end) / 2
            terminals.append((b_x, top_y, item["b"], device, True, width - 2.0))
            return terminals, right_end + 0.2

        # first end at the bottom, brought out to the left
        a_x = x0 - 0.9
        self.rect("Metal1", a_x - 0.2, bottom_y - 0.15, ends[0][0] + 0.3, bottom_y + 0.15)
        self.cut("Via1", a_x, bottom_y)
        terminals.append((a_x, bottom_y, item["a"], device, True))

        # last end at the top for an odd count, at the bottom for an even one
        last = ends[-1]
        b_x = (last[0] + last[1]) / 2
        if segments % 2:
            self.cut("Via1", b_x, top_y)
            terminals.append((b_x, top_y, item["b"], device, True))
        else:
            b_x = last[1] + 0.9
            self.rect("Metal1", last[1] - 0.3, bottom_y - 0.15, b_x + 0.2, bottom_y + 0.15)
            self.cut("Via1", b_x, bottom_y)
            terminals.append((b_x, bottom_y, item["b"], device, True))
        right = max(b_x + 0.2, last[1] + 0.2)
        return terminals, right

    # --------------------------------------------------------------------------
    # Rows
    # --------------------------------------------------------------------------
    def row(self, name, items, tracks):
        """Place a row's items left to right and bring every terminal up."""
        self.top = self.layout.create_cell(name)
        row = dict(name=name, cell=self.top, tracks=tracks, extent={}, stacks=[],
                   pads=[], loads={}, ties=[])

        offsets, y = [], CHANNEL_Y
        for names in tracks:
            if names[0] in SUPPLIES:
                width = SUPPLY_W
            elif any(net in WIDE_NETS for net in names):
                width = WIDE_W
            elif any(net in RF_NETS for net in names):
                width = RF_W
            else:
                width = TRACK_W
            offsets.append((y, y + width))
            y += width + (RF_SP if any(net in RF_NETS for net in names) else TRACK_SP)
        row["offsets"] = offsets
        cap_y = y + CAP_GAP

        terminals, caps, rings = [], [], []
        x, ring_start, tallest, cap_x = 0.0, None, 0.0, 0.0
        for item in items:
            kind = item["type"]
            if kind == "mos":
                found, right, top = self.mos(item, x, row)
                terminals += found
                tallest = max(tallest, top)
                x = right + GAP
            elif kind == "res":
                found, right = self.resistor(item, x, row)
                terminals += found
                x = right + GAP
            elif kind == "space":
                x += item["width"]
            elif kind == "ring":
                if ring_start is None:
                    ring_start = x
                    x += 3.0
                else:
                    rings.append((ring_start, x + 0.5, tallest))
                    x += 4.0
            elif kind == "cap":
                left = max(x - item.get("back", 0.0), cap_x)
                caps.append((item, left))
                cap_x = left + item["size"] + 4.0
        row["width"] = max(x, cap_x)

        # capacitors, their plates brought down to the tracks
        # Each plate drops on a 5 um strap with cut arrays at its track, so a
        # chain capacitor adds well under an ohm in series.
        for item, left in caps:
            size = item["size"]
            self.pcell("cmim", left, cap_y, w=f"{size:.2f}u", l=f"{size:.2f}u")
            b_x = left + 3.5
            low, high = row["offsets"][track_of(tracks, item["bottom"])]
            self.climb("Metal3", "Metal5", (b_x - 2.5, low, b_x + 2.5, high), [], item["bottom"], "")
            self.rect("Metal5", b_x - 2.5, low, b_x + 2.5, cap_y)
            t_x = left + size - 3.5
            low, high = row["offsets"][track_of(tracks, item["top"])]
            self.climb("Metal3", "Metal5", (t_x - 2.5, low, t_x + 2.5, high), [], item["top"], "")
            self.climb("Metal5", "TopMetal1", (t_x - 2.5, low, t_x + 2.5, max(high, low + 2.0)),
                       [], item["top"], "")
            self.rect("TopMetal1", t_x - 2.5, low, t_x + 2.5, cap_y + 2.0)
            for net, x in ((item["bottom"], b_x), (item["top"], t_x)):
                self.span(row, net, x - 2.5)
                self.span(row, net, x + 2.5)
            row["stacks"] += [b_x, t_x]

        # guard ring
        for start, end, height in rings:
            terminals.append(self.guard(start, end, height) + (None, False))

        # verticals
        for terminal in terminals:
            tx, ty, net, device, carries = terminal[:5]
            wide = terminal[5] if len(terminal) > 5 else None
            if net in SUPPLIES and carries and device:
                row["loads"].setdefault(net, set()).add(device)
            y_track = self.track_y(row, net)
            low, high = row["offsets"][track_of(row["tracks"], net)]
            width = wide or (RF_VERTICAL_W if net in RF_NETS else VERTICAL_W)
            self.rect("Metal2", tx - width / 2, min(ty, low) - 0.15,
                      tx + width / 2, max(ty, high) + 0.15)
            if wide or net in RF_NETS:
                self.array("Via2", tx - width / 2, low, tx + width / 2, high)
            else:
                cuts = (-0.41, 0.0, 0.41) if net in SUPPLIES else (0.0,)
                for dy in cuts:
                    self.cut("Via2", tx, y_track + dy)
            self.span(row, net, tx)
        self.ties(row)
        self.top = self.core
        return row

    def track_y(self, row, net):
        low, high = row["offsets"][track_of(row["tracks"], net)]
        return (low + high) / 2

    def span(self, row, net, x):
        low, high = row["extent"].get(net, (x, x))
        row["extent"][net] = (min(low, x), max(high, x))

    def ties(self, row):
        """Join each supply track to its strap where the rows are open."""
        busy = [(pad["x1"] - 1.0, pad["x2"] + 1.0) for pad in row["pads"]]
        busy += [(x - 4.5, x + 4.5) for x in row["stacks"]]
        spots, x = [], 2.0
        while x < row["width"] - 2.0:
            if all(x + 3.5 <= low or x - 3.5 >= high for low, high in busy):
                spots.append(x)
                busy.append((x - 3.5, x + 3.5))
                x += 7.0
            else:
                x += 0.5
        wanted = ["VSS", "VDD"] + (["VDDO"] if row["name"] == "lna_signal_row" else [])
        for net in wanted:
            low, high = row["extent"][net]
            taken = [x for _, x in row["ties"]]
            free = [spot for spot in spots if spot not in taken]
            if not free:
                raise SystemExit(f"lna_core: no room to tie {net} in {row['name']}")
            if net == "VDDO":
                # under the VDDO strap, which starts at the follower drains
                start = min(pad["x1"] for pad in row["pads"] if pad["net"] == "VDDO")
                picks = [min([spot for spot in free if spot > start] or free,
                             key=lambda spot: abs(spot - start))]
            else:
                inside = [spot for spot in free if low <= spot <= high] or free
                picks = {inside[round(index * (len(inside) - 1) / 2)] for index in range(3)}
            for spot in sorted(picks):
                self.tie(row, net, spot)

    def tie(self, row, net, x):
        low, high = row["offsets"][track_of(row["tracks"], net)]
        devices = sorted(row["loads"].get(net, set()))
        name = f"{net} track tie at x = {x:.1f} in {row['name']}"
        if net == "VSS":
            self.rect("Metal4", x - 0.5, DROP_Y[0], x + 0.5, high)
            self.array("Via3", x - 0.5, low, x + 0.5, high)
            self.record(net, "Via3", (x - 0.5, low, x + 0.5, high), devices, name)
            self.climb("Metal4", "TopMetal2", (x - 1.0, DROP_Y[0], x + 1.0, DROP_Y[1]),
                       devices, net, name)
        else:
            # 4 um wide for two TopVia2 and four TopVia1 cuts: the signal row's
            # VDD track feeds the eight load shunts
            self.climb("Metal3", "TopMetal2", (x - 2.0, low, x + 2.0, high), devices, net, name)
        row["ties"].append((net, x))
        self.span(row, net, x)

    def tracks(self, row):
        """Metal3 track of every net over the reach of its connections."""
        self.top = row["cell"]
        used = {}
        for net, (low_x, high_x) in row["extent"].items():
            index = track_of(row["tracks"], net)
            for other, low, high in used.get(index, []):
                if low_x - 2.0 < high and low - 2.0 < high_x:
                    raise SystemExit(f"lna_core: {net} and {other} overlap "
                                     f"on track {index} of {row['name']}")
            used.setdefault(index, []).append((net, low_x, high_x))
            low, high = row["offsets"][index]
            self.rect("Metal3", low_x - 0.5, low, high_x + 0.5, high)
            if net in WIDE_NETS:
                # Metal4 beside Metal3 halves the track's resistance
                self.rect("Metal4", low_x - 0.5, low, high_x + 0.5, high)
                x = low_x
                while x <= high_x:
                    if all(abs(x - stack) > 3.5 for stack in row["stacks"]):
                        self.array("Via3", x - 0.3, low, x + 0.3, high)
                    x += 6.0
        self.top = self.core

    def guard(self, x1, x2, height):
        """Substrate ring round cell 1's transistors; returns its terminal."""
        bottom, top = -5.0, height + 1.6
        self.pcell("ptap1", x1, bottom, w=f"{x2 - x1:.2f}u", l="1u")
        self.pcell("ptap1", x1, top, w=f"{x2 - x1:.2f}u", l="1u")
        self.pcell("ptap1", x1, bottom + 1.0, w="1u", l=f"{top - bottom - 1.0:.2f}u")
        self.pcell("ptap1", x2 - 1.0, bottom + 1.0, w="1u", l=f"{top - bottom - 1.0:.2f}u")
        for box in ((x1, bottom, x1 + 1.0, top + 1.0), (x2 - 1.0, bottom, x2, top + 1.0),
                    (x1, bottom, x2, bottom + 1.0), (x1, top, x2, top + 1.0)):
            self.rect("Metal1", box[0] + 0.05, box[1] + 0.05, box[2] - 0.05, box[3] - 0.05)
        self.cut("Via1", x1 + 0.5, bottom + 0.5)
        return (x1 + 0.5, bottom + 0.5, "VSS")


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
SHARED = ["VDDO", "VBN", "VBP", "SX", "SY", "ENB"]
PORTS = {"RFG": ("signal", "left"), "RFOUT": ("signal", "right"),
         "EN": ("bias", "left"), "IBIAS": ("bias", "left")}


def core_y(row, y):
    """Row coordinate to core coordinate; the bias row is mirrored."""
    return SIGNAL_Y + y if row["name"] == "lna_signal_row" else BIAS_Y - y


def straps(core, signal, bias):
    """TopMetal2 supply straps, their crossing, and the record of both."""
    right = max(signal["width"], bias["width"]) + 2.0
    left = CROSS_X[0]
    vddo = [pad for pad in signal["pads"] if pad["net"] == "VDDO"]
    vddo_from = min(pad["x1"] for pad in vddo) - 2.0
    vdd_to = vddo_from - 6.0

    # The ports sit at the middle of the chain's stacks, so no cell is
    # more than half a strap from its supply.
    def middle(net):
        places = [(pad["x1"] + pad["x2"]) / 2 for pad in signal["pads"] if pad["net"] == net]
        return grid((min(places) + max(places)) / 2)

    def pieces(net, rows, box, port_x):
        """Strap cut between stacks; each piece carries what lies beyond it."""
        places = []
        for row in rows:
            places += [((pad["x1"] + pad["x2"]) / 2, pad["device"]) for pad in row["pads"]
                       if pad["net"] == net and pad["device"]]
            places += [(x, device) for tie_net, x in row["ties"] if tie_net == net
                       for device in sorted(row["loads"].get(net, set()))]
        places.sort()
        edges = sorted({box[0], box[2], port_x} | {x for x, _ in places})
        for low, high in zip(edges, edges[1:]):
            if high - low < 1e-3:
                continue
            if port_x <= low:
                devices = sorted({device for x, device in places if x >= high})
            else:
                devices = sorted({device for x, device in places if x <= low})
            if devices:
                core.record(net, "TopMetal2", (low, box[1], high, box[3]), devices,
                            f"{net} strap from x = {low:.1f} to {high:.1f}", flow="x")

    vss = (left, VSS_STRAP[0], right, VSS_STRAP[1])
    vdd = (left, VDD_STRAP[0], vdd_to, VDD_STRAP[1])
    vddo_box = (vddo_from, VDD_STRAP[0], signal["width"] + 2.0, VDD_STRAP[1])
    bias_vdd = (left, BIAS_Y - VDD_STRAP[1], bias["width"] + 2.0, BIAS_Y - VDD_STRAP[0])
    for box in (vss, vdd, vddo_box, bias_vdd):
        core.rect("TopMetal2", *box)
    pieces("VSS", [signal, bias], vss, middle("VSS"))
    pieces("VDD", [signal], vdd, middle("VDD"))
    pieces("VDDO", [signal], vddo_box, vddo_box[2])
    pieces("VDD", [bias], bias_vdd, left)

    # bias row VDD fed from the signal row's strap on TopMetal1
    feeds = sorted({pad["device"] for pad in bias["pads"] if pad["net"] == "VDD" and pad["device"]}
                   | bias["loads"].get("VDD", set()))
    upper = (CROSS_X[0], VDD_STRAP[0] + 2.0, CROSS_X[1], VDD_STRAP[1] - 2.0)
    lower = (CROSS_X[0], bias_vdd[1] + 2.0, CROSS_X[1], bias_vdd[3] - 2.0)
    core.rect("TopMetal1", CROSS_X[0], lower[1], CROSS_X[1], upper[3])
    core.record("VDD", "TopMetal1", (CROSS_X[0], lower[3], CROSS_X[1], upper[1]), feeds,
                "VDD crossing from the signal row to the bias row", flow="y")
    for box, end in ((upper, "signal"), (lower, "bias")):
        core.array("TopVia2", *box)
        core.record("VDD", "TopVia2", box, feeds, f"VDD crossing at the {end} row")

    core.label("TopMetal2", middle("VSS"), (VSS_STRAP[0] + VSS_STRAP[1]) / 2, "VSS")
    core.label("TopMetal2", middle("VDD"), (VDD_STRAP[0] + VDD_STRAP[1]) / 2, "VDD")
    core.label("TopMetal2", vddo_box[2] - 2.0, (VDD_STRAP[0] + VDD_STRAP[1]) / 2, "VDDO")


def draw(path, record):
    core = Core("lna_core")
    core.core = core.top
    signal = core.row("lna_signal_row", signal_row(), SIGNAL_TRACKS)
    bias = core.row("lna_bias_row", bias_row(), BIAS_TRACKS)

    # Shared nets, each joined on Metal4 where neither row has a stack. Where
    # the two rows' reaches of a net do not overlap, the join lies between them.
    busy = []
    for row in (signal, bias):
        busy += [(pad["x1"] - 1.0, pad["x2"] + 1.0) for pad in row["pads"]]
        busy += [(x - 4.5, x + 4.5) for x in row["stacks"]]
        busy += [(x - 2.0, x + 2.0) for _, x in row["ties"]]
    joins = {}
    for net in SHARED:
        low = max(signal["extent"][net][0], bias["extent"][net][0])
        high = min(signal["extent"][net][1], bias["extent"][net][1])
        x = (low + high) / 2
        step = 0.5
        while any(low_x < x + 0.8 and x - 0.8 < high_x for low_x, high_x in busy):
            x += step
            step = -step - 0.5 if step > 0 else -step + 0.5
            if abs(step) > 2 * abs(high - low) + 400:
                raise SystemExit(f"lna_core: no room to join {net}")
        busy.append((x - 2.0, x + 2.0))
        joins[net] = x
        core.span(signal, net, x)
        core.span(bias, net, x)
    for net, x in joins.items():
        y_low = core_y(bias, core.track_y(bias, net))
        y_high = core_y(signal, core.track_y(signal, net))
        core.rect("Metal4", x - 0.3, y_low - 0.35, x + 0.3, y_high + 0.35)
        for y in (y_low, y_high):
            core.stack(x, y, "Metal3", "Metal4")

    # ports at the ends of their tracks
    for net, (row_name, end) in PORTS.items():
        row = signal if row_name == "signal" else bias
        low, high = row["extent"][net]
        x = low - 0.3 if end == "left" else high + 0.3
        core.label("Metal3", x, core_y(row, core.track_y(row, net)), net)

    # Local nets of the repeated cells carry their schematic names, so that
    # the extraction finds the RF loads on them and probes can reach them.
    # The chain and bias nets that testbenches probe are named the same way.
    probed = {"D1": "d1", "D2": "d2", "D3": "d3", "D4": "d4", "G2": "g2",
              "G3": "g3", "G4": "g4", "GB": "gb", "VBN": "vbn", "VBP": "vbp",
              "SX": "sx", "SY": "sy", "REP": "xrep_rep"}
    for row in (signal, bias):
        for net, (low, high) in row["extent"].items():
            named = net.startswith("XCELL") and net != "XCELL1_PG"
            if named or net in probed:
                y = core_y(row, core.track_y(row, net))
                core.top.shapes(core.layer("Metal3", TEXT)).insert(
                    db.DText(probed.get(net, net.lower()), grid((low + high) / 2), grid(y)))

    core.tracks(signal)
    core.tracks(bias)
    core.top.insert(db.DCellInstArray(signal["cell"].cell_index(), db.DTrans(0, SIGNAL_Y)))
    core.top.insert(db.DCellInstArray(bias["cell"].cell_index(),
                                      db.DTrans(db.DTrans.M0, db.DVector(0, BIAS_Y))))
    straps(core, signal, bias)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    core.layout.write(path)
    write_record(core, bias, record)
    box = core.top.dbbox()
    print(f"lna_core: wrote {path}, {box.width():.1f} x {box.height():.1f} um")


def write_record(core, bias, path):
    """Supply wires and cuts with the devices whose current they carry."""
    wires = []
    for wire in core.wires:
        if not wire["devices"]:
            continue
        box = wire["box"]
        if wire["cell"] == "lna_bias_row":
            box = [box[0], round(BIAS_Y - box[3], 3), box[2], round(BIAS_Y - box[1], 3)]
        entry = {key: value for key, value in wire.items() if key != "cell"}
        entry["box"] = box
        wires.append(entry)
    with open(path, "w") as handle:
        json.dump({"cell": "lna_core", "wires": wires}, handle, indent=1)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="draw lna_core")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "lna_core.gds"))
    arguments = parser.parse_args()
    draw(arguments.out, os.path.splitext(arguments.out)[0] + ".wires.json")
