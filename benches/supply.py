#!/usr/bin/env python3
# ==============================================================================
# supply.py  worst supply and ground pieces of the core
# ==============================================================================

import os
import re
import struct
import sys
from pathlib import Path

RAW = "supply.raw"

# A device-terminal piece ends in tN (v(xdut.vss__label6xt31)), an inner wire
# node in nN.
PIECE = re.compile(r"^v\(xdut\.(vss|vdd|vddo)__\w*t\d+\)$")


class SupplyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Raw file
# ------------------------------------------------------------------------------

def last_point(path):
    """Return {name: value} at the last time point of a real binary raw file."""
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SupplyError(f"{path.name}: not a binary raw file")

    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise SupplyError(f"{path.name}: unread variable line '{line}'")
            names.append(words[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key] = value.strip()

    if fields.get("Flags") != "real":
        raise SupplyError(f"{path.name}: flags '{fields.get('Flags')}', expected real")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    if count != len(names) or points < 1:
        raise SupplyError(f"{path.name}: {len(names)} names for {count} variables, "
                          f"{points} points")

    body = data[marker + len(b"Binary:\n"):]
    size = 8 * count
    if len(body) != size * points:
        raise SupplyError(f"{path.name}: {len(body)} bytes for {points} points "
                          f"of {count} variables")
    values = struct.unpack(f"<{count}d", body[size * (points - 1):])
    return dict(zip(names, values))


# ------------------------------------------------------------------------------
# Drops
# ------------------------------------------------------------------------------

def worst(values, net, sign, port):
    """Largest rise (sign +1) or drop (sign -1) of a net's terminal pieces."""
    pieces = {name: value for name, value in values.items()
              if (match := PIECE.match(name)) and match.group(1) == net}
    if not pieces:
        raise SupplyError(f"no terminal pieces of {net.upper()} in {RAW}, "
                          "as in an extraction without wiring resistance")
    name = max(pieces, key=lambda piece: sign * (pieces[piece] - port))
    return 1e3 * sign * (pieces[name] - port), name[2:-1], len(pieces)


def node(values, name):
    if name not in values:
        raise SupplyError(f"{RAW} has no vector {name}")
    return values[name]


def main():
    values = last_point(Path(os.environ.get("SIGNOFF_DIR", ".")) / RAW)
    vdd = node(values, "v(vdd)")
    vddo = node(values, "v(vddo)")

    vss_rise, vss_name, vss_count = worst(values, "vss", 1, 0.0)
    vdd_drop, vdd_name, vdd_count = worst(values, "vdd", -1, vdd)
    vddo_drop, vddo_name, vddo_count = worst(values, "vddo", -1, vddo)
    supply_drop = vss_rise + max(vdd_drop, vddo_drop)

    # names and counts without '=', so that only the figures are judged
    print(f"supply: {vss_count} VSS, {vdd_count} VDD and {vddo_count} VDDO terminal pieces")
    print(f"supply: worst VSS piece {vss_name}, worst VDD piece {vdd_name}, "
          f"worst VDDO piece {vddo_name}")
    print(f"vss_rise_mv = {vss_rise:.3f}")
    print(f"vdd_drop_mv = {vdd_drop:.3f}")
    print(f"vddo_drop_mv = {vddo_drop:.3f}")
    print(f"supply_drop_mv = {supply_drop:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SupplyError, OSError, KeyError, ValueError, struct.error) as error:
        print(f"supply: error, {error}", file=sys.stderr)
        sys.exit(1)
