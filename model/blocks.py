# ==============================================================================
# blocks.py  block decks of the chain for the model fit
# ==============================================================================
"""Block decks of lna_top, each on the extracted lna_core of the chain.

Every deck holds the whole extracted core with its wiring, and forces one
stage's input at the gate plate of the coupling capacitor that feeds it.
"""

import re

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

# gate net of each coupling capacitor and the drain net on its other plate
COUPLING = {
    "g2": "d1",
    "g3": "d2",
    "g4": "d3",
    "gb": "d4",
}

CORE = "lna_core"


class BlockError(Exception):
    """A netlist that the block decks cannot be built from."""


# ------------------------------------------------------------------------------
# Extracted core
# ------------------------------------------------------------------------------

def net_of(piece):
    """Net of a piece of the RC extraction: g2__label5xt4 belongs to g2."""
    return piece.split("__")[0].lower()


def core_body(netlist_text):
    """Lines of the one lna_core subcircuit, continuation lines joined."""
    body, inside, found = [], False, 0
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CORE
            if inside:
                found += 1
        elif key == ".ends":
            inside = False
        elif inside and words[0].startswith("+"):
            if not body:
                raise BlockError(f"the .subckt line of {CORE} is continued, which is not read")
            body[-1] += " " + line.lstrip("+ ").rstrip()
        elif inside:
            body.append(line.rstrip())
    if found != 1:
        raise BlockError(f"the netlist holds {found} subcircuits {CORE}, not one")
    return body


def plate(body, drain, gate):
    """Piece of GATE on the cap_cmim between the nets DRAIN and GATE."""
    found = []
    for line in body:
        nodes = [word for word in line.split() if "=" not in word]
        if not nodes or not nodes[0].upper().startswith("X") or nodes[-1].lower() != "cap_cmim":
            continue
        ends = nodes[1:-1]
        if len(ends) != 2:
            raise BlockError(f"unread cap_cmim line in {CORE}: {line}")
        nets = [net_of(end) for end in ends]
        if sorted(nets) == sorted([drain, gate]):
            found.append(ends[nets.index(gate)])
    if not found:
        raise BlockError(f"{CORE} holds no cap_cmim between {drain} and {gate}")
    if len(found) > 1:
        raise BlockError(f"{CORE} holds {len(found)} cap_cmim between {drain} and {gate} "
                         f"(plates {', '.join(found)}), so the input of the stage is not one node")
    return found[0]


def plates(netlist_text):
    """Gate plate piece of every coupling capacitor, by gate net."""
    body = core_body(netlist_text)
    return {gate: plate(body, drain, gate) for gate, drain in COUPLING.items()}


def with_ports(netlist_text, ports):
    """NETLIST_TEXT with PORTS added to the .subckt line of lna_core.

    Inner pieces cannot be reached from the deck's top level, so the plates
    become ports. Every other line is kept as it is.
    """
    lines = netlist_text.splitlines(keepends=True)
    heads = [index for index, line in enumerate(lines)
             if re.match(rf"\s*\.subckt\s+{CORE}(\s|$)", line, re.IGNORECASE)]
    if len(heads) != 1:
        raise BlockError(f"the netlist holds {len(heads)} subcircuits {CORE}, not one")
    index = heads[0]
    if index + 1 < len(lines) and lines[index + 1].startswith("+"):
        raise BlockError(f"the .subckt line of {CORE} is continued, which is not read")

    # ports go before the first parameter of the line
    match = re.match(r"(\s*\.subckt(?:\s+[^\s=]+(?=\s|$))+)(.*)", lines[index], re.IGNORECASE | re.DOTALL)
    lines[index] = match.group(1) + "".join(f" {port}" for port in ports) + match.group(2)
    return "".join(lines)


def core_library(netlist_text):
    """The netlist with the coupling plates of lna_core as its last ports."""
    found = plates(netlist_text)
    return with_ports(netlist_text, [found[gate] for gate in COUPLING])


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

# the plates are the deck's nets g2 to gb
CHAIN = f"""\
XMATCH  rfin  rfg   0     lna_match
XCORE   rfg   rfout en    ibias vdd   vddo  0     {' '.join(f'{gate:5}' for gate in COUPLING)} {CORE}
RLOAD   rfout 0     50 noisy=0
"""


def deck(name, header, library, drive, analysis):
    """Deck NAME: the chain on the extracted core, the drive and ANALYSIS."""
    lines = [f"* model block {name}", f".include {header}", f".include {library}",
             BIAS, CHAIN, drive, analysis, ".end"]
    return "\n".join(lines) + "\n"


def drive_lines(name, amplitude=None, ac=1):
    """AC source of deck NAME, and a sine of AMPLITUDE for a transient.

    Every deck but the match's forces its stage's input through 100 pF, and
    ends RFIN in the 50 ohm of the quiet source.
    """
    sine = f" sin(0 {amplitude:.6g} 2.4e9)" if amplitude else ""
    source = f"VS      src   0     dc 0 ac {ac}{sine}"
    if name == "match":
        return source + "\nRSRC    src   rfin  50 noisy=0"
    first = STAGES[[stage for stage, _, _ in STAGES].index(name)][1]
    return source + f"\nCDRV    src   {first:5} 100p\nRSRC    rfin  0     50 noisy=0"
