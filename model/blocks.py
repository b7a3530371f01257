# ==============================================================================
# blocks.py  block decks of the chain for the model fit
# ==============================================================================
"""Block decks of lna_top, each stage loaded by the stages after it.

The blocks are the schematic subcircuits that signoff writes into its
netlist. Every RF instance (rfmode=1) is split into its drawn fingers with
the diffusion areas of one finger, as the extraction of the drawn core has
them, and every net gets the capacitance that the extraction gives it.
"""

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "lna_core.spice"

# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------

# stage name, input node, output node of each model stage
STAGES = [
    ("match",  "rfin", "rfg"),
    ("cell1",  "rfg",  "g2"),
    ("cell2",  "g2",   "g3"),
    ("cell3",  "g3",   "g4"),
    ("cell4",  "g4",   "gb"),
    ("buffer", "gb",   "rfout"),
]

# groups of lna_core instances that each deck holds, and the stages each
# deck measures. A stage is loaded by every stage after it, because the later
# stages feed back to it through the shared VDD, VBN and VBP (with cells 3 and
# 4 left out, cell 1 gained 1.1 dB more at 2.4 GHz than in the whole chain).
# The buffer's sink gate hangs on G4, so cell 4 and the buffer share a deck.
DECKS = {
    "match": (["match", "cell1", "cell2", "cell3", "cell4", "buffer"], ["match"]),
    "cell1": (["cell1", "cell2", "cell3", "cell4", "buffer"], ["cell1"]),
    "cell2": (["cell2", "cell3", "cell4", "buffer"], ["cell2"]),
    "cell3": (["cell3", "cell4", "buffer"], ["cell3"]),
    "cell4": (["cell4", "buffer"], ["cell4", "buffer"]),
}

PORTS = {"RFG": "rfg", "RFOUT": "rfout", "EN": "en", "IBIAS": "ibias",
         "VDD": "vdd", "VDDO": "vddo", "VSS": "0"}
SUPPLIES = {"vdd", "vddo", "vss", "0"}

# diffusion of one drawn finger: 0.19 um beyond the gate on each side
FINGER_DIFFUSION = 0.19e-6

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class BlockError(Exception):
    """A netlist that the block decks cannot be built from."""


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk]?)", text.lower())
    if not match:
        raise BlockError(f"cannot read the value {text}")
    unit = match.group(2)
    return float(match.group(1)) * (1e6 if unit == "meg" else 1e3 if unit == "k" else SCALE[unit])


def subcircuits(text):
    """Every .subckt of TEXT by name: (ports, body lines)."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            found[name] = (words[2:], [])
        elif key == ".ends":
            name = None
        elif name and not line.startswith("*"):
            if words[0].startswith("+"):
                found[name][1][-1] += " " + line.lstrip("+ ").rstrip()
            else:
                found[name][1].append(line.rstrip())
    return found


def wiring(netlist_text):
    """Capacitors of the extracted lna_core: (net, net, farads), nets in deck names."""
    cells = subcircuits(netlist_text)
    if "lna_core" not in cells:
        raise BlockError("the netlist holds no lna_core")
    found = []
    for line in cells["lna_core"][1]:
        words = line.split()
        if not words[0].upper().startswith("C") or len(words) < 4:
            continue
        found.append((node(words[1]), node(words[2]), value(words[3])))
    if not found:
        raise BlockError("the extracted lna_core holds no capacitors; was it extracted?")
    return found


def core_instances():
    """Instance lines of the schematic lna_core, grouped by stage."""
    ports, body = subcircuits(CORE.read_text())["lna_core"]
    groups = {}
    for line in body:
        words = line.split()
        name = words[0].upper()
        stage = re.match(r"X(?:CELL|CC)(\d)", name)
        group = f"cell{stage.group(1)}" if stage else "buffer" if name == "XBUF" else "bias"
        groups.setdefault(group, []).append(words)
    return groups


def node(net):
    return PORTS.get(net.upper(), net.lower())


# ------------------------------------------------------------------------------
# Drawn fingers
# ------------------------------------------------------------------------------

def split_fingers(line):
    """One RF instance line as its fingers, each with one finger's diffusions."""
    words = line.split()
    params = dict(word.split("=", 1) for word in words if "=" in word)
    if params.get("rfmode") != "1":
        return [line]
    fingers = int(params.get("ng", "1"))
    width = value(params["w"]) / fingers
    area = FINGER_DIFFUSION * width
    perimeter = width + 2 * FINGER_DIFFUSION
    head = [word for word in words if "=" not in word]
    return [f"{head[0]}_F{index} {' '.join(head[1:])} w={width:.6g} l={params['l']} ng=1 "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} "
            f"pre_layout=0 rfmode=1"
            for index in range(fingers)]


def chain_instances():
    """Chain cell instances of lna_core: name, cell, {deck net: cell port}."""
    found = []
    for group in ("cell1", "cell2", "cell3", "cell4", "buffer"):
        for words in core_instances().get(group, []):
            positional = [word for word in words if "=" not in word]
            cell = positional[-1].lower()
            if cell.startswith("lna_"):
                found.append((words[0].lower(), cell, [node(net) for net in positional[1:-1]]))
    return found


def inner_owner(net, instances):
    for instance in instances:
        if net.startswith(instance + "_"):
            return instance
    return None


def block_library(netlist_text, caps):
    """The schematic blocks as drawn, one copy of each chain cell for each instance.

    Each copy carries the extracted capacitors of its inner nets, which the
    extraction names instance_net (xcell3a_pga), to the instance's own ports
    where the other end is one, and to VSS otherwise.
    """
    cells = subcircuits(netlist_text)
    lines, renamed = [], {}
    for name in ("lna_match", "lna_bias", "lna_replica", "lna_pdown"):
        lines += _subckt(cells, name, name, [])
    instances = chain_instances()
    names = [instance for instance, _, _ in instances]
    for instance, cell, nets in instances:
        if cell not in cells:
            raise BlockError(f"the netlist holds no {cell}; list it in the bench's cell")
        ports = cells[cell][0]
        port_of = dict(zip(nets, ports))
        inner = []
        for first, second, farads in caps:
            first_inside = inner_owner(first, names) == instance
            second_inside = inner_owner(second, names) == instance
            local = lambda net: net[len(instance) + 1:].upper()
            if first_inside and second_inside:
                inner.append((local(first), local(second), farads))
            elif first_inside:
                inner.append((local(first), port_of.get(second, "VSS"), farads))
            elif second_inside:
                inner.append((local(second), port_of.get(first, "VSS"), farads))
        copy = f"{cell}__{instance}"
        lines += _subckt(cells, cell, copy, inner)
        renamed[instance] = copy
    return "\n".join(lines) + "\n", renamed


def _subckt(cells, name, copy, inner):
    if name not in cells:
        raise BlockError(f"the netlist holds no {name}; list it in the bench's cell")
    ports, body = cells[name]
    lines = [f".subckt {copy} {' '.join(ports)}"]
    for line in body:
        lines += split_fingers(line)
    for index, (first, second, farads) in enumerate(inner):
        lines.append(f"CXW{index} {first} {second} {farads:.6g}")
    lines.append(f".ends {copy}")
    return lines


def top_wiring(caps, nets, renamed):
    """Capacitor lines between the deck's own nets; other ends go to ground."""
    instances = {instance: nets_of for instance, _, nets_of in chain_instances()}
    lines = []
    for index, (first, second, farads) in enumerate(caps):
        ends = []
        for net, other in ((first, second), (second, first)):
            owner = inner_owner(net, instances)
            if owner:
                continue
            if net not in nets or net in SUPPLIES:
                continue
            other_owner = inner_owner(other, instances)
            if other_owner and other_owner in renamed and net in instances[other_owner]:
                # inside the instance's copy already
                continue
            ends.append(net)
        if len(ends) == 2:
            lines.append(f"CXW{index} {ends[0]} {ends[1]} {farads:.6g}")
        elif len(ends) == 1:
            lines.append(f"CXW{index} {ends[0]} 0 {farads:.6g}")
    return lines


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

BIAS = """\
VSUP    sup   0     {vdd}
LDD     sup   fdd   1n
RDD     fdd   vdd   0.5
LDO     sup   fdo   1n
RDO     fdo   vddo  0.5
BIB     sup   ibias i=100u*(temper+273.15)/300.15
RIB     sup   ibias 1meg
VEN     ensrc 0     {vdd}
REN     ensrc en    1k
"""


@dataclass
class Deck:
    name: str
    text: str
    stages: list


def deck(name, header, library, renamed, caps, drive, analysis):
    """Deck NAME: the bias blocks, its stage groups, the drive and ANALYSIS."""
    groups, measured = DECKS[name]
    instances = core_instances()
    lines = [f"* model block {name}", f".include {header}", f".include {library}", BIAS]

    nets = set()
    for group in ["bias"] + groups:
        for words in instances.get(group, []):
            positional = [word for word in words if "=" not in word]
            params = [word for word in words if "=" in word]
            nodes = [node(net) for net in positional[1:-1]]
            cell = renamed.get(words[0].lower(), positional[-1])
            lines.append(" ".join([words[0]] + nodes + [cell] + params))
            nets.update(nodes)

    if "match" in groups:
        lines.append("XMATCH  rfin  rfg   0     lna_match")
        nets.update({"rfin", "rfg"})
    if "buffer" in groups:
        lines.append("RLOAD   rfout 0     50 noisy=0")

    # extracted wiring between the deck's nets
    present = {instance for instance in renamed
               if any(line.split()[0].lower() == instance for line in lines if line.strip())}
    lines += top_wiring(caps, nets, present)

    lines += [drive, analysis, ".end"]
    return Deck(name, "\n".join(lines) + "\n", measured)


def drive_lines(name, amplitude=None, ac=1):
    """AC source of deck NAME, and a sine of AMPLITUDE for a transient."""
    sine = f" sin(0 {amplitude:.6g} 2.4e9)" if amplitude else ""
    source = f"VS      src   0     dc 0 ac {ac}{sine}"
    if name == "match":
        return source + "\nRSRC    src   rfin  50 noisy=0"
    first = STAGES[[stage for stage, _, _ in STAGES].index(name)][1]
    return source + f"\nCDRV    src   {first}  100p"
