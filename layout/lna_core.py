# ==============================================================================
# lna_core.py  draws lna_core from the kit's PCells
# ==============================================================================

import argparse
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
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN    = 2
TEXT   = 25

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The signal row runs from RFG at the left edge to RFOUT at the right. The
# bias row lies under it. Each row has its devices at y = 0 with gates up,
# a channel of Metal3 tracks above them and a zone for MIM capacitors above
# that. Every terminal rises (or a resistor's top end falls) on Metal2 to the
# track of its net, so Metal2 runs vertical and Metal3 horizontal.
SIGNAL_Y   = 0.0
BIAS_Y     = -150.0
CHANNEL_Y  = 11.0     # first track above a row's device baseline
CAP_GAP    = 4.0      # channel top to the capacitor zone
GAP        = 1.4      # between device footprints
TRACK_W    = 0.5
TRACK_SP   = 0.5
SUPPLY_W   = 2.0
VERTICAL_W = 0.3
SUPPLIES   = {"VSS", "VDD", "VDDO"}

# Signal row tracks, bottom up. Chain nets of alternate stages share a track,
# as do the local nets of every cell instance.
SIGNAL_TRACKS = [
    ["VSS"], ["VDD"], ["VDDO"], ["VBN"], ["VBP"], ["SX"], ["SY"],
    ["RFG", "G3", "GB"], ["G2", "G4"], ["D1", "D3"], ["D2", "D4"],
    ["*_PG", "*_PGA", "SRC"], ["*_PK", "SG"], ["*_PGB", "RFOUT"],
]

# Bias row tracks, bottom up
BIAS_TRACKS = [
    ["VSS"], ["VDD"], ["VDDO"], ["VBN"], ["VBP"], ["SX"], ["SY"],
    ["IBIAS", "REP"], ["NB", "REF"], ["NR", "DIO"], ["NM", "TAIL"], ["RTM"], ["RBM"],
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
def mos(name, kind, w, l, ng, d, g, s, b, rf=False):
    return dict(type="mos", name=name, kind=kind, w=w, l=l, ng=ng,
                d=d, g=g, s=s, b=b)


def res(name, w, l, a, b, segments=1):
    return dict(type="res", name=name, w=w, l=l, a=a, b=b, segments=segments)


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
    items += [res("XRL", "4u", "1.58u", "VDD", D), ring(),
              res("XRG", "0.5u", "9.6u", G, "VBN"),
              res("XRP", "0.5u", "39.1u", pg, "VBP")]
    return [dict(item, prefix=prefix) for item in items]


def cell(prefix, G, D, split):
    pga, pk, pgb = f"{prefix}_PGA", f"{prefix}_PK", f"{prefix}_PGB"
    load = ("30u", 5) if split else ("48u", 8)
    items = [cap("XCPA", 18.3, pk, D)]
    if split:
        items.append(cap("XCPB", 18.3, pgb, "VDD"))
    items += [mos("XMGS", "pmos", "3u", "0.13u", 2, G, "SY", "VBN", "VBN"),
             mos("XMAS", "nmos", "1u", "0.13u", 1, pga, "SX", "VBP", "VSS"),
             mos("XMN", "nmos", "24u", "0.13u", 12, D, G, "VSS", "VSS"),
             mos("XMPA", "pmos", load[0], "0.13u", load[1], D, pga, "VDD", "VDD")]
    if split:
        items.append(mos("XMPB", "pmos", "18u", "0.13u", 3, D, pgb, "VDD", "VDD"))
    items += [res("XRG", "0.5u", "39.1u", G, "VBN"),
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
        mos("XRP", "pmos", "12u", "0.13u", 2, "REP", "VBP", "VDD", "VDD"),
        mos("XMCL", "pmos", "2u", "0.13u", 1, "VSS", "REP", "VBP", "VDD"),
        mos("XMRU", "pmos", "1u", "0.13u", 1, "REP", "ENI", "VDD", "VDD"),
        # mid-rail divider, each resistor two interleaved units in series
        res("XRT1", "0.5u", "19.55u", "VDD", "RTM"),
        res("XRB1", "0.5u", "19.55u", "REF", "RBM"),
        res("XRT2", "0.5u", "19.55u", "RTM", "REF"),
        res("XRB2", "0.5u", "19.55u", "RBM", "RFT"),
        mos("XMSW", "nmos", "16u", "0.13u", 4, "RFT", "ENI", "VSS", "VSS"),
    ]
    # OTA pair in unit fingers, ABBA ABBA, with a dummy at each end
    pair = {"A": ("XMIP", "DIO", "REP"), "B": ("XMIN", "VBP", "REF")}
    replica.append(mos("XMDL", "nmos", "5u", "2u", 1, "VSS", "VSS", "VSS", "VSS"))
    for index, side in enumerate("ABBAABBA"):
        name, drain, gate = pair[side]
        replica.append(mos(f"{name}_{index}", "nmos", "5u", "2u", 1, drain, gate, "TAIL", "VSS"))
    replica.append(mos("XMDR", "nmos", "5u", "2u", 1, "VSS", "VSS", "VSS", "VSS"))
    replica += [
        mos("XMLD", "pmos", "8u", "1u", 2, "DIO", "DIO", "VDD", "VDD"),
        mos("XMLO", "pmos", "8u", "1u", 2, "VBP", "DIO", "VDD", "VDD"),
        mos("XMT", "nmos", "2u", "0.13u", 1, "TAIL", "VBN", "VSS", "VSS"),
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

    # --------------------------------------------------------------------------
    # Transistor
    # --------------------------------------------------------------------------
    def mos(self, item, x):
        """Draw one PCell with its straps and tap; return its terminals.

        The fingers' gates join in a poly bar above the device, the sources
        in a Metal1 bar below it and the drains in a Metal2 bar across it.
        The tap under the source bar is joined to it where source and bulk
        are one net.
        """
        fingers = item["ng"]
        x0 = x + 3.4
        cell = self.pcell(item["kind"], x0, 0, w=item["w"], l=item["l"], ng=str(fingers))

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
        for stripe in stripes[0::2]:
            self.rect("Metal1", stripe[0], -1.3, stripe[2], stripe[1])
        source_x = a_left - 2.0
        self.rect("Metal1", source_x - 0.2, -1.3, stripes[-1][2], -0.4)
        self.cut("Via1", source_x, -1.06)
        self.cut("Via1", source_x, -0.64)

        # drain bar
        drain_y = top / 2
        drains = stripes[1::2]
        for stripe in drains:
            centre = (stripe[0] + stripe[2]) / 2
            self.rect("Metal1", centre - 0.145, drain_y - 0.17, centre + 0.145, drain_y + 0.17)
            self.cut("Via1", centre, drain_y)
        drain_x = a_right + 0.9
        self.rect("Metal2", drains[0][0] - 0.10, drain_y - 0.25,
                  drain_x + 0.15, drain_y + 0.25)

        # tap
        tap_kind = "ntap1" if item["kind"] == "pmos" else "ptap1"
        self.pcell(tap_kind, a_left, -2.8, w=f"{a_right - a_left:.2f}u", l="1u")
        terminals = [(gate_x, top + 0.41, item["g"]),
                     (drain_x, drain_y, item["d"])]
        if item["s"] == item["b"]:
            self.rect("Metal1", a_left + 0.21, -1.9, a_right - 0.21, -1.3)
            terminals.append((source_x, -1.1, item["s"]))
        else:
            tap_x = a_left - 3.0
            self.rect("Metal1", tap_x - 0.2, -2.75, a_left + 0.5, -1.85)
            self.cut("Via1", tap_x, -2.51)
            self.cut("Via1", tap_x, -2.09)
            terminals.append((source_x, -1.1, item["s"]))
            terminals.append((tap_x, -2.7, item["b"]))
        if item["kind"] == "pmos":
            self.rect("NWell", a_left - 0.4, -3.2, a_right + 0.4, top + 0.31)

        right = drain_x + 0.15
        return terminals, right, top

    # --------------------------------------------------------------------------
    # Poly resistor, straight or in series segments
    # --------------------------------------------------------------------------
    def resistor(self, item, x):
        width = um(item["w"])
        length = um(item["l"])
        segments = item["segments"]
        unit = length / segments
        pitch = width + 1.6
        x0 = x + 1.6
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

        # first end at the bottom, brought out to the left
        a_x = x0 - 0.9
        self.rect("Metal1", a_x - 0.2, bottom_y - 0.15, ends[0][0] + 0.3, bottom_y + 0.15)
        self.cut("Via1", a_x, bottom_y)
        terminals = [(a_x, bottom_y, item["a"])]

        # last end at the top for an odd count, at the bottom for an even one
        last = ends[-1]
        b_x = (last[0] + last[1]) / 2
        if segments % 2:
            self.cut("Via1", b_x, top_y)
            terminals.append((b_x, top_y, item["b"]))
        else:
            b_x = last[1] + 0.9
            self.rect("Metal1", last[1] - 0.3, bottom_y - 0.15, b_x + 0.2, bottom_y + 0.15)
            self.cut("Via1", b_x, bottom_y)
            terminals.append((b_x, bottom_y, item["b"]))
        right = max(b_x + 0.2, last[1] + 0.2)
        return terminals, right

    # --------------------------------------------------------------------------
    # Rows
    # --------------------------------------------------------------------------
    def row(self, name, items, tracks):
        """Place a row's items left to right and bring every terminal up."""
        self.top = self.layout.create_cell(name)
        row = dict(name=name, cell=self.top, tracks=tracks, extent={}, stacks=[])

        offsets, y = [], CHANNEL_Y
        for names in tracks:
            width = SUPPLY_W if names[0] in SUPPLIES else TRACK_W
            offsets.append((y, y + width))
            y += width + TRACK_SP
        row["offsets"] = offsets
        cap_y = y + CAP_GAP

        terminals, caps, rings = [], [], []
        x, ring_start, tallest, cap_x = 0.0, None, 0.0, 0.0
        for item in items:
            kind = item["type"]
            if kind == "mos":
                found, right, top = self.mos(item, x)
                terminals += found
                tallest = max(tallest, top)
                x = right + GAP
            elif kind == "res":
                found, right = self.resistor(item, x)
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
        for item, left in caps:
            size = item["size"]
            self.pcell("cmim", left, cap_y, w=f"{size:.2f}u", l=f"{size:.2f}u")
            b_x = left + 1.5
            b_y = self.track_y(row, item["bottom"])
            self.stack(b_x, b_y, "Metal3", "Metal5")
            self.rect("Metal5", b_x - 1.0, b_y - 0.35, b_x + 1.0, cap_y)
            t_x = left + size - 2.5
            t_y = self.track_y(row, item["top"])
            self.stack(t_x, t_y, "Metal3", "TopMetal1")
            self.rect("TopMetal1", t_x - 0.82, t_y, t_x + 0.82, cap_y + 2.0)
            self.span(row, item["bottom"], b_x)
            self.span(row, item["top"], t_x)
            row["stacks"] += [b_x, t_x]

        # guard ring
        for start, end, height in rings:
            terminals.append(self.guard(start, end, height))

        # verticals
        for tx, ty, net in terminals:
            y_track = self.track_y(row, net)
            cuts = (-0.41, 0.0, 0.41) if net in SUPPLIES else (0.0,)
            self.rect("Metal2", tx - VERTICAL_W / 2, min(ty, y_track + cuts[0]) - 0.15,
                      tx + VERTICAL_W / 2, max(ty, y_track + cuts[-1]) + 0.15)
            for dy in cuts:
                self.cut("Via2", tx, y_track + dy)
            self.span(row, net, tx)
        self.top = self.core
        return row

    def track_y(self, row, net):
        low, high = row["offsets"][track_of(row["tracks"], net)]
        return (low + high) / 2

    def span(self, row, net, x):
        low, high = row["extent"].get(net, (x, x))
        row["extent"][net] = (min(low, x), max(high, x))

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
SHARED = ["VSS", "VDD", "VDDO", "VBN", "VBP", "SX", "SY"]
PORTS = {"RFG": ("signal", "left"), "RFOUT": ("signal", "right"),
         "EN": ("bias", "left"), "IBIAS": ("bias", "left"),
         "VDD": ("signal", "left"), "VDDO": ("signal", "right"),
         "VSS": ("signal", "left")}


def draw(path):
    core = Core("lna_core")
    core.core = core.top
    signal = core.row("lna_signal_row", signal_row(), SIGNAL_TRACKS)
    bias = core.row("lna_bias_row", bias_row(), BIAS_TRACKS)

    # shared nets, each joined on Metal4 where neither row has a via stack
    stacks = sorted(signal["stacks"] + bias["stacks"])
    joins = {net: [] for net in SHARED}
    for net in SHARED:
        low = max(signal["extent"][net][0], bias["extent"][net][0])
        high = min(signal["extent"][net][1], bias["extent"][net][1])
        count = 6 if net in SUPPLIES and net != "VDDO" else 1
        step = (high - low) / count
        for index in range(count):
            x = low + step * (index + 0.5)
            taken = stacks + [join for other in joins.values() for join in other]
            while any(abs(x - other) < 4.0 for other in taken):
                x += 1.0
            joins[net].append(x)
            core.span(signal, net, x)
            core.span(bias, net, x)
    for net, places in joins.items():
        width = 3.0 if net in SUPPLIES else 0.6
        for x in places:
            y_low = BIAS_Y + core.track_y(bias, net)
            y_high = SIGNAL_Y + core.track_y(signal, net)
            core.rect("Metal4", x - width / 2, y_low - 0.35, x + width / 2, y_high + 0.35)
            for y in (y_low, y_high):
                core.stack(x, y, "Metal3", "Metal4")

    # ports at the ends of their tracks
    for net, (row_name, end) in PORTS.items():
        row = signal if row_name == "signal" else bias
        origin = SIGNAL_Y if row is signal else BIAS_Y
        low, high = row["extent"][net]
        x = low - 0.3 if end == "left" else high + 0.3
        core.label("Metal3", x, origin + core.track_y(row, net), net)

    # Local nets of the repeated cells carry their schematic names, so that
    # the extraction finds the RF loads on them and probes can reach them.
    # The chain and bias nets that testbenches probe are named the same way.
    probed = {"D1": "d1", "D2": "d2", "D3": "d3", "D4": "d4", "G2": "g2",
              "G3": "g3", "G4": "g4", "GB": "gb", "VBN": "vbn", "VBP": "vbp",
              "SX": "sx", "SY": "sy", "REP": "xrep_rep"}
    for row, origin in ((signal, SIGNAL_Y), (bias, BIAS_Y)):
        for net, (low, high) in row["extent"].items():
            named = net.startswith("XCELL") and net != "XCELL1_PG"
            if named or net in probed:
                y = origin + core.track_y(row, net)
                core.top.shapes(core.layer("Metal3", TEXT)).insert(
                    db.DText(probed.get(net, net.lower()), grid((low + high) / 2), grid(y)))

    core.tracks(signal)
    core.tracks(bias)
    core.top.insert(db.DCellInstArray(signal["cell"].cell_index(), db.DTrans(0, SIGNAL_Y)))
    core.top.insert(db.DCellInstArray(bias["cell"].cell_index(), db.DTrans(0, BIAS_Y)))

    os.makedirs(os.path.dirname(path), exist_ok=True)
    core.layout.write(path)
    box = core.top.dbbox()
    print(f"lna_core: wrote {path}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="draw lna_core")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "lna_core.gds"))
    draw(parser.parse_args().out)
