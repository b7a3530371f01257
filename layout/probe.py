# ==============================================================================
# probe.py  draws the RF device probe cells from the kit's PCells
# ==============================================================================

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = KIT
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT  = os.path.join(ROOT, "build", "layout")

# ------------------------------------------------------------------------------
# Device shapes
# ------------------------------------------------------------------------------
# Width and fingers of each drawn device, as in layout/probe/{cell}.spice
SHAPES = {
    "driver1":  ("10u", 5),
    "driver":   ("24u", 12),
    "diode":    ("36u", 6),
    "source":   ("18u", 3),
    "follower": ("40u", 10),
    "sink":     ("20u", 10),
}
LENGTH = "0.13u"
R_GATE = ("0.5u", "39.1u")
R_LOAD = ("0.5u", "78.2u")
C_LOAD = "18.3u"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN    = 2
TEXT   = 25


class Probe:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.name = name
        self.top = self.layout.create_cell(name)

    def layer(self, name, purpose=0):
        number, _ = LAYERS[name]
        return self.layout.layer(number, purpose)

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, x, y, text):
        self.pin(metal, x, y)
        self.top.shapes(self.layer(metal, TEXT)).insert(db.DText(text, x, y))

    def pin(self, metal, x, y):
        self.top.shapes(self.layer(metal, PIN)).insert(
            db.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))

    def pcell(self, kind, x, y, **parameters):
        cell = self.layout.create_cell(kind, "SG13_dev", parameters)
        if cell is None:
            raise SystemExit(f"probe: the kit has no PCell {kind}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def shapes_of(self, cell, name, x, y):
        boxes = set()
        for shape in cell.shapes(self.layer(name)).each():
            if not shape.is_text():
                box = shape.dbbox().moved(x, y)
                boxes.add((round(box.left, 3), round(box.bottom, 3),
                           round(box.right, 3), round(box.top, 3)))
        return sorted(boxes)

    # ------------------------------------------------------------------------------
    # Via stacks
    # ------------------------------------------------------------------------------
    def via(self, x, y, low, high):
        # Pads enclose every cut by 0.05 um, and TopMetal1 takes its minimum
        # width of 1.64 um.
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

    def square(self, name, x, y, size):
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # ------------------------------------------------------------------------------
    # Transistor with its gate, source and drain straps
    # ------------------------------------------------------------------------------
    def mos(self, kind, shape, x, drain_y, source_bottom=-1.2):
        """Place one PCell at (x, 0) and strap it.

        The gate fingers are joined by a poly bar above the device, the sources
        by a Metal1 bar below it and the drains by a Metal2 bar at drain_y.
        """
        width, fingers = SHAPES[shape]
        cell = self.pcell(kind, x, 0, w=width, l=LENGTH, ng=str(fingers))
        stripes = [box for box in self.shapes_of(cell, "Metal1", x, 0)
                   if box[3] - box[1] > 0.5]
        gates = self.shapes_of(cell, "GatPoly", x, 0)
        active = max(self.shapes_of(cell, "Activ", x, 0),
                     key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        if len(stripes) != fingers + 1 or len(gates) != fingers:
            raise SystemExit(f"probe: {kind} {shape} drew {len(stripes)} "
                             f"diffusion stripes and {len(gates)} gates")
        top = active[3]

        # gate bar
        # The poly bar stays 0.15 um clear of the diffusion and its Metal1 0.22 um
        # clear of the diffusion stripes, which end level with it.
        left = gates[0][0] - 0.10
        right = gates[-1][2] + 0.10
        self.rect("GatPoly", left, top + 0.15, right, top + 0.55)
        for poly in gates:
            centre = (poly[0] + poly[2]) / 2
            self.rect("GatPoly", poly[0], poly[3], poly[2], top + 0.15)
            self.square("Cont", centre, top + 0.35, 0.16)
        self.rect("Metal1", left, top + 0.22, right, top + 0.60)

        # source bar
        for stripe in stripes[0::2]:
            self.rect("Metal1", stripe[0], source_bottom, stripe[2], stripe[1])
        self.rect("Metal1", stripes[0][0], source_bottom, stripes[-1][2], -0.40)

        # drain bar
        for stripe in stripes[1::2]:
            centre = (stripe[0] + stripe[2]) / 2
            self.square("Metal1", centre, drain_y, 0.29)
            self.square("Via1", centre, drain_y, 0.19)
        drains = stripes[1::2]
        self.rect("Metal2", drains[0][0] - 0.10, drain_y - 0.25,
                  drains[-1][2] + 0.10, drain_y + 0.25)

        return {
            "gate": (left, top + 0.22, right, top + 0.60),
            "source": (stripes[0][0], source_bottom, stripes[-1][2], -0.40),
            "drain": (drains[0][0] - 0.10, drain_y - 0.25,
                      drains[-1][2] + 0.10, drain_y + 0.25),
            "active": active,
        }

    # ------------------------------------------------------------------------------
    # Taps
    # ------------------------------------------------------------------------------
    def ptap(self, x1, x2, y):
        """Substrate tie strip with its diffusion from y - 1 to y."""
        self.pcell("ptap1", x1, y - 1.0, w=f"{x2 - x1:.2f}u", l="1u")

    def ntap(self, x1, x2, y):
        """Well tie strip, 1 um high so that its buried layer meets NBL.a."""
        self.pcell("ntap1", x1, y - 1.0, w=f"{x2 - x1:.2f}u", l="1u")

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        path = os.path.join(OUT, f"{self.name}.gds")
        self.layout.write(path)
        print(f"probe: wrote {path}")


# ------------------------------------------------------------------------------
# probe_driver
# ------------------------------------------------------------------------------
def probe_driver():
    probe = Probe("probe_driver")
    device = probe.mos("nmos", "driver1", 0, drain_y=1.0)
    active = device["active"]
    probe.ptap(active[0], active[2], -0.9)

    gate, drain, source = device["gate"], device["drain"], device["source"]
    probe.label("Metal1", (gate[0] + gate[2]) / 2, (gate[1] + gate[3]) / 2, "G")
    probe.rect("Metal2", drain[2], drain[1], drain[2] + 1.5, drain[3])
    probe.label("Metal2", drain[2] + 1.0, (drain[1] + drain[3]) / 2, "D")
    probe.label("Metal1", (source[0] + source[2]) / 2, -0.70, "VSS")
    probe.write()


# ------------------------------------------------------------------------------
# probe_cell
# ------------------------------------------------------------------------------
def probe_cell():
    probe = Probe("probe_cell")

    # transistor row
    driver = probe.mos("nmos", "driver", 0, drain_y=1.0)
    diode = probe.mos("pmos", "diode", driver["active"][2] + 3.6, drain_y=1.0)
    source = probe.mos("pmos", "source", diode["active"][2] + 2.0, drain_y=1.0)
    edge = source["active"][2]
    probe.ptap(driver["active"][0], driver["active"][2], -0.9)
    probe.ntap(diode["active"][0], edge, -0.9)
    probe.rect("NWell", diode["active"][0] - 0.31, -2.14,
               edge + 0.31, diode["active"][3] + 0.31)
    probe.rect("Metal1", diode["source"][2], -1.0, source["source"][0], -0.40)
    probe.rect("Metal2", driver["drain"][2], 0.75, source["drain"][2], 1.25)

    # gate resistors, each above the gate bar that it feeds
    base = 10.0
    resistors = {}
    for name, device, size in (("gate", driver, R_GATE), ("diode", diode, R_LOAD),
                               ("source", source, R_LOAD)):
        x = (device["gate"][0] + device["gate"][2]) / 2 - 0.25
        probe.pcell("rppd", x, base, w=size[0], l=size[1], b="0")
        probe.rect("Metal1", x + 0.02, device["gate"][1], x + 0.48, base - 0.13)
        resistors[name] = (x + 0.25, base + float(size[1].rstrip("u")))

    # VBP joins the two load resistors at their upper ends
    top_load = resistors["diode"][1]
    probe.rect("Metal1", resistors["diode"][0] - 0.23, top_load + 0.13,
               resistors["source"][0] + 0.23, top_load + 0.43)

    # MIM capacitors to the right of the row
    cap_x = edge + 4.8
    probe.pcell("cmim", cap_x, 10.0, w=C_LOAD, l=C_LOAD)
    probe.pcell("cmim", cap_x, 32.0, w=C_LOAD, l=C_LOAD)

    # D to the bottom plate of CPA
    probe.rect("Metal2", source["drain"][2], 0.75, cap_x - 0.8, 1.25)
    probe.via(cap_x - 1.2, 1.0, "Metal2", "Metal5")
    probe.rect("Metal5", cap_x - 1.55, 0.65, cap_x, 10.0)

    # VDD to the bottom plate of CPB
    x_vdd = cap_x + 20.8
    probe.rect("Metal1", source["source"][2], -1.0, x_vdd + 0.7, -0.40)
    probe.via(x_vdd, -0.70, "Metal1", "Metal5")
    probe.rect("Metal5", x_vdd - 0.35, -1.05, x_vdd + 0.35, 40.0)
    probe.rect("Metal5", cap_x + 18.0, 35.0, x_vdd + 0.35, 40.0)

    # PGA to the top plate of CPA
    x_pga = resistors["diode"][0]
    x_stack = cap_x - 2.5
    probe.via(x_pga, 8.25, "Metal1", "Metal2")
    probe.rect("Metal2", x_pga, 8.0, x_stack, 8.5)
    probe.via(x_stack, 8.25, "Metal2", "TopMetal1")
    probe.rect("TopMetal1", x_stack - 0.82, 7.43, x_stack + 0.82, 14.0)
    probe.rect("TopMetal1", x_stack - 0.82, 12.36, cap_x + 1.0, 14.0)

    # PGB to the top plate of CPB
    x_pgb = resistors["source"][0]
    probe.via(x_pgb, 7.2, "Metal1", "Metal3")
    probe.rect("Metal3", x_pgb - 0.35, 7.2, x_pgb + 0.35, 45.0)
    probe.via(x_pgb, 45.0, "Metal3", "TopMetal1")
    probe.rect("TopMetal1", x_pgb - 0.82, 44.18, cap_x + 1.0, 45.82)

    # ports
    x_gate = resistors["gate"][0]
    probe.label("Metal1", x_gate, 5.0, "G")
    probe.label("Metal2", driver["active"][2] + 1.8, 1.0, "D")
    probe.label("Metal1", x_gate, resistors["gate"][1] + 0.28, "VBN")
    probe.label("Metal1", x_pga, top_load + 0.28, "VBP")
    probe.label("Metal1", cap_x + 8.0, -0.70, "VDD")
    probe.label("Metal1", (driver["source"][0] + driver["source"][2]) / 2, -0.70, "VSS")
    probe.write()


# ------------------------------------------------------------------------------
# probe_follower
# ------------------------------------------------------------------------------
def probe_follower():
    probe = Probe("probe_follower")
    follower = probe.mos("nmos", "follower", 0, drain_y=2.0, source_bottom=-1.0)
    sink_x = follower["active"][2] + 3.6
    sink = probe.mos("nmos", "sink", sink_x, drain_y=1.0, source_bottom=-2.2)

    # one substrate strip under both, tied to the sink's sources
    probe.ptap(follower["active"][0], sink["active"][2], -1.9)

    # SRC: follower sources to the sink drains
    x_src = follower["active"][2] + 1.8
    probe.rect("Metal1", follower["source"][2], -1.0, x_src + 0.35, -0.40)
    probe.via(x_src, -0.70, "Metal1", "Metal2")
    probe.rect("Metal2", x_src - 0.35, -0.70, x_src + 0.35, 1.25)
    probe.rect("Metal2", x_src - 0.35, 0.75, sink["drain"][0], 1.25)

    # ports
    gate_f, gate_s = follower["gate"], sink["gate"]
    probe.label("Metal1", (gate_f[0] + gate_f[2]) / 2, (gate_f[1] + gate_f[3]) / 2, "IN")
    probe.label("Metal1", (gate_s[0] + gate_s[2]) / 2, (gate_s[1] + gate_s[3]) / 2, "SG")
    probe.label("Metal1", x_src, -0.70, "SRC")
    drain_f = follower["drain"]
    probe.label("Metal2", (drain_f[0] + drain_f[2]) / 2, 2.0, "VDDO")
    probe.label("Metal1", (sink["source"][0] + sink["source"][2]) / 2, -2.4, "VSS")
    probe.write()


if __name__ == "__main__":
    probe_driver()
    probe_cell()
    probe_follower()
