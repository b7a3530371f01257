# ==============================================================================
# wiring.py  wiring resistances of the extracted core
# ==============================================================================

import argparse
import sys
from collections import defaultdict

import numpy as np

# ------------------------------------------------------------------------------
# Budgets (ohm)
# ------------------------------------------------------------------------------
SOURCE_CELL1 = 0.5
SOURCE_CELL  = 1.0
RF_NET       = 1.0

CELLS = [("cell 1", "RFG"), ("cell 2", "G2"), ("cell 3", "G3"), ("cell 4", "G4")]


class WiringError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def base(node):
    """Net of a piece: VSS__label39xt400 belongs to VSS."""
    return node.split("__")[0].upper()


def read(path):
    """Resistors and devices of the subcircuit lna_core in an RC netlist."""
    try:
        text = open(path).read()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error.strerror}")
    lines = text.replace("\n+", " ").splitlines()
    inside, resistors, devices = False, [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "lna_core"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        kind = words[0][0].upper()
        if kind == "R":
            try:
                value = float(words[3])
            except (IndexError, ValueError):
                raise WiringError(f"{path}:{number}: unread resistor '{line}'")
            if value <= 0:
                raise WiringError(f"{path}:{number}: resistor of {value} ohm")
            resistors.append((words[1], words[2], value))
        elif kind == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 3:
                raise WiringError(f"{path}:{number}: unread device '{line}'")
            devices.append((nodes[-1], nodes[:-1]))
        elif kind == "C":
            continue
        else:
            raise WiringError(f"{path}:{number}: unread line '{line}'")
    if not resistors or not devices:
        raise WiringError(f"{path}: no resistors or no devices in lna_core, "
                          "so it is no RC extraction of the core")
    return resistors, devices


# ------------------------------------------------------------------------------
# Effective resistance
# ------------------------------------------------------------------------------
def resistance(resistors, net, group_a, group_b):
    """Resistance of one net between two groups of its pieces, each shorted."""
    a, b = set(group_a), set(group_b)
    if not a or not b:
        raise WiringError(f"{net}: an empty group of pieces")
    if a & b:
        raise WiringError(f"{net}: the two groups share a piece")
    links = [(x, y, value) for x, y, value in resistors
             if base(x) == net.upper() and base(y) == net.upper()]
    nodes = sorted({node for x, y, _ in links for node in (x, y)} | a | b)
    index = {node: number for number, node in enumerate(nodes)}
    merged = {}
    for group in (a, b):
        first = min(index[node] for node in group)
        for node in group:
            merged[index[node]] = first
    size = len(nodes)
    conductance = np.zeros((size, size))
    for x, y, value in links:
        i, j = (merged.get(index[node], index[node]) for node in (x, y))
        if i == j:
            continue
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value
    source = merged[index[next(iter(a))]]
    sink = merged[index[next(iter(b))]]
    keep = [i for i in range(size) if merged.get(i, i) == i and i != sink]
    position = {node: number for number, node in enumerate(keep)}
    reduced = conductance[np.ix_(keep, keep)]
    current = np.zeros(len(keep))
    current[position[source]] = 1.0
    try:
        voltage = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise WiringError(f"{net}: the two groups are not joined by its wiring")
    return float(voltage[position[source]])


# ------------------------------------------------------------------------------
# Budget items
# ------------------------------------------------------------------------------
def terminals(devices, model_end, gate, net):
    """Pieces of net on the channel terminals of devices with this gate net."""
    found = []
    for model, nodes in devices:
        if model.endswith(model_end) and base(nodes[1]) == gate:
            found += [node for node in (nodes[0], nodes[2]) if base(node) == net]
    return found


def coupling(devices, net, other):
    """Piece of net on the capacitor between net and other."""
    for model, nodes in devices:
        if model == "cap_cmim" and {base(nodes[0]), base(nodes[1])} == {net, other}:
            return [node for node in nodes[:2] if base(node) == net]
    raise WiringError(f"no capacitor between {net} and {other}")


def items(resistors, devices):
    rows = []
    for number, (cell, gate) in enumerate(CELLS):
        pieces = terminals(devices, "nmos", gate, "VSS")
        if not pieces:
            raise WiringError(f"no driver of {cell} found on gate {gate}")
        limit = SOURCE_CELL1 if number == 0 else SOURCE_CELL
        rows.append((f"{cell} drivers' sources to the VSS port", "VSS",
                     resistance(resistors, "VSS", ["VSS"], pieces), limit))

    # chain nets, from the port or coupling plate to every device on them
    chain = [("RFG", ["RFG"]), ("D1", coupling(devices, "D1", "G2")),
             ("G2", coupling(devices, "G2", "D1")), ("D2", coupling(devices, "D2", "G3")),
             ("G3", coupling(devices, "G3", "D2")), ("D3", coupling(devices, "D3", "G4")),
             ("G4", coupling(devices, "G4", "D3")), ("D4", coupling(devices, "D4", "GB")),
             ("GB", coupling(devices, "GB", "D4")), ("RFOUT", ["RFOUT"])]
    for net, start in chain:
        ends = {node for model, nodes in devices if model != "cap_cmim" or net == "RFOUT"
                for node in nodes if base(node) == net} - set(start)
        if not ends:
            raise WiringError(f"no device on {net}")
        rows.append((f"{net}, its {'port' if start == [net] else 'coupling plate'} "
                     "to every device on it", net, resistance(resistors, net, start, ends),
                     RF_NET))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring resistances of lna_core")
    parser.add_argument("netlist", help="RC netlist of lna_core from signoff")
    arguments = parser.parse_args(argv)
    try:
        rows = items(*read(arguments.netlist))
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    print("| Item | Resistance | Budget |")
    print("|---|---|---|")
    for name, _, value, limit in rows:
        mark = "" if value <= limit else " (over)"
        print(f"| {name} | {value:.3f} ohm{mark} | {limit:g} ohm |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
