# ==============================================================================
# probe_compare.py  schematic against extracted probe cells at tt
# ==============================================================================

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
WORK = os.path.join(ROOT, "build", "probe")

NETLISTS = {
    "schematic": os.path.join(ROOT, "layout", "probe", "{cell}.spice"),
    "extracted": os.path.join(ROOT, "build", "extracted", "{cell}.spice"),
}

# ------------------------------------------------------------------------------
# Operating points, as in benches/rfdevices.sp
# ------------------------------------------------------------------------------
VDD      = 1.20
VGS      = 0.70
VDS      = 0.60
VSG_LOAD = 0.68
V_SRC    = 0.55
V_IN     = 1.20

HEADER = f"""* probe comparison at tt, 27 C
.lib {MODELS}/models/cornerMOSlv.lib mos_tt
.lib {MODELS}/models/cornerRES.lib res_typ
.lib {MODELS}/models/cornerCAP.lib cap_typ
.temp 27
.option reltol=1e-4
.include {{netlist}}
"""

CONTROL = f"""
.control
pre_set num_threads=1
pre_osdi {MODELS}/osdi/psp103.osdi
pre_osdi {MODELS}/osdi/psp103_nqs.osdi
pre_osdi {MODELS}/osdi/r3_cmc.osdi
pre_osdi {MODELS}/osdi/mosvar.osdi
{{analysis}}
.endc
.end
"""

# Gate admittance with every other port on an ideal source.  VBN of probe_cell
# carries the same AC drive as G, so the bias resistor passes no signal current
# and Re(Zin) is that of the gate and its wiring.
ADMITTANCE = """ac lin 1 2.4e9 2.4e9
let yin = -i({source})
let rg = real(1/yin)
let cin = imag(yin)/(2*pi*2.4e9)*1e15
echo "rg_{port}_ohm = $&rg"
echo "cin_{port}_ff = $&cin"
"""

# ------------------------------------------------------------------------------
# Benches, one a measurement
# ------------------------------------------------------------------------------
BENCHES = {
    "probe_driver": [
        f"""VG g 0 dc {VGS} ac 1
VD d 0 {VDS}
XDUT g d 0 probe_driver
""" + CONTROL.replace("{analysis}", ADMITTANCE.format(source="vg", port="g")),
    ],
    "probe_cell": [
        f"""VG g 0 dc {VGS} ac 1
VB vbn 0 dc {VGS} ac 1
VD d 0 {VDS}
VP vbp 0 {VDD - VSG_LOAD}
VS vdd 0 {VDD}
XDUT g d vbn vbp vdd 0 probe_cell
""" + CONTROL.replace("{analysis}", ADMITTANCE.format(source="vg", port="g")),
        # The loads have no DC path to D, so a slow loop sets VBP to put D at
        # VDS, as the replica does in the chain.  1 Mohm into 1 F keeps the
        # loop out of every AC point, and loads D by 1 uS against the 0.75 mS
        # of 50 fF at 2.4 GHz.
        f"""VG g 0 dc {VGS} ac 1
VB vbn 0 {VGS}
VS vdd 0 {VDD}
CL d 0 50f
RF d df 1meg
CF df 0 1
BP vbp 0 v={VDD - VSG_LOAD} + 100*(v(df) - {VDS})
XDUT g d vbn vbp vdd 0 probe_cell
""" + CONTROL.replace("{analysis}", """ac lin 1 2.4e9 2.4e9
let gain = db(v(d)/v(g))
echo "gain_2g4_db = $&gain"
ac lin 1 5e9 5e9
let gain = db(v(d)/v(g))
echo "gain_5g_db = $&gain"
alter cl 60f
ac lin 1 5e9 5e9
let gain = db(v(d)/v(g))
echo "gain_5g_60f_db = $&gain"
op
let vbp = v(vbp)
let drain = v(d)
echo "vbp_v = $&vbp"
echo "drain_v = $&drain"
"""),
    ],
    "probe_follower": [
        f"""VI in 0 dc {V_IN} ac 1
VG sg 0 {VGS}
VO src 0 {V_SRC}
VS vddo 0 {VDD}
XDUT in sg src vddo 0 probe_follower
""" + CONTROL.replace("{analysis}", ADMITTANCE.format(source="vi", port="in")),
        f"""VI in 0 {V_IN}
VG sg 0 dc {VGS} ac 1
VO src 0 {V_SRC}
VS vddo 0 {VDD}
XDUT in sg src vddo 0 probe_follower
""" + CONTROL.replace("{analysis}", ADMITTANCE.format(source="vg", port="sg")),
    ],
}

FIGURE = re.compile(r"^(\w+) = (\S+)$")
ECHO   = re.compile(r'echo "(\w+) = ')


def simulate(cell, kind):
    netlist = NETLISTS[kind].format(cell=cell)
    if not os.path.isfile(netlist):
        sys.exit(f"probe_compare: {netlist} is missing; run make probe")
    figures = {}
    for number, bench in enumerate(BENCHES[cell]):
        deck = os.path.join(WORK, f"{cell}.{kind}.{number}.sp")
        with open(deck, "w") as handle:
            handle.write(HEADER.format(netlist=netlist) + bench)
        run = subprocess.run(["ngspice", "-b", deck], cwd=WORK, capture_output=True, text=True)
        with open(deck[:-3] + ".log", "w") as handle:
            handle.write(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"^Error|error:", run.stdout + run.stderr, re.M):
            sys.exit(f"probe_compare: ngspice failed on {deck}, see its .log")
        for line in run.stdout.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
        for name in ECHO.findall(bench):
            if name not in figures:
                sys.exit(f"probe_compare: {deck} printed no {name}, see its .log")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"probe_compare: {cell} {kind} {name} is {value}")
    return figures


def main():
    os.makedirs(WORK, exist_ok=True)
    rows = []
    for cell in BENCHES:
        schematic = simulate(cell, "schematic")
        extracted = simulate(cell, "extracted")
        if set(schematic) != set(extracted) or not schematic:
            sys.exit(f"probe_compare: {cell} printed different figures for the two netlists")
        for figures in (schematic, extracted):
            if "drain_v" in figures and abs(figures["drain_v"] - VDS) > 0.01:
                sys.exit(f"probe_compare: {cell} held D at {figures['drain_v']} V, not {VDS} V")
        for name in schematic:
            rows.append((cell, name, schematic[name], extracted[name]))

    lines = [f"{'cell':<16}{'figure':<16}{'schematic':>12}{'extracted':>12}{'change':>10}"]
    for cell, name, before, after in rows:
        if name.endswith("_db"):
            change = f"{after - before:+.2f} dB"
        else:
            change = f"{100 * (after - before) / abs(before):+.1f} %"
        lines.append(f"{cell:<16}{name:<16}{before:>12.4g}{after:>12.4g}{change:>10}")
    text = "\n".join(lines)
    print(text)
    with open(os.path.join(WORK, "compare.txt"), "w") as handle:
        handle.write(text + "\n")


if __name__ == "__main__":
    main()
