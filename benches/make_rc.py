#!/usr/bin/env python3
# ==============================================================================
# make_rc.py  chain configurations on either extraction of lna_core
# ==============================================================================
"""Write build/rc/lna_c.toml and build/rc/lna_rc.toml from benches/chain.toml
and the corners of signoff/lna.limits.toml.

An included file cannot be overridden, so each configuration is a whole copy
of chain.toml with the parasitics of lna_core set. They hold no rows, so that
signoff sim fails only on a run that failed, never on a figure out of its
limit.
"""

import json
import math
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
CHAIN  = ROOT / "benches" / "chain.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
OUT    = ROOT / "build" / "rc"

CORE         = "lna_core"
EXTRACTIONS  = {"lna_c": "c", "lna_rc": "rc"}
LIMITS_KEYS  = ("kind", "kit", "models", "corner")


class ConfigError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def configuration(chain, limits, parasitics):
    """chain.toml with the corners of the limits and lna_core on PARASITICS."""
    if "include" in chain:
        raise ConfigError("chain.toml includes other files, which are not copied")
    if not limits.get("corner"):
        raise ConfigError("the limits hold no [[corner]]")

    merged = {key: limits[key] for key in LIMITS_KEYS if key in limits}
    for key, value in chain.items():
        if key not in merged:
            merged[key] = value
        elif isinstance(merged[key], list) and isinstance(value, list):
            merged[key] = merged[key] + value
        else:
            raise ConfigError(f"chain.toml and the limits both set {key}")

    cores = [cell for cell in merged.get("cell", []) if cell.get("name") == CORE]
    if len(cores) != 1:
        raise ConfigError(f"chain.toml has {len(cores)} [[cell]] entries for {CORE}, not 1")
    core = cores[0]
    if not core.get("layout"):
        raise ConfigError(f"{CORE} has no layout in chain.toml, so its schematic would be simulated")
    if core.get("parasitics", "c") != "rc":
        raise ConfigError(f"chain.toml simulates {CORE} with parasitics = "
                          f"\"{core.get('parasitics', 'c')}\", not the RC extraction")

    merged["cell"] = [dict(cell) for cell in merged["cell"]]
    for cell in merged["cell"]:
        if cell.get("name") == CORE:
            cell["parasitics"] = parasitics
    return merged


# ------------------------------------------------------------------------------
# TOML text
# ------------------------------------------------------------------------------

def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if math.isnan(value):
            return "nan"
        if math.isinf(value):
            return "inf" if value > 0 else "-inf"
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{json.dumps(key)} = {value_text(item)}"
                               for key, item in value.items()) + "}"
    raise ConfigError(f"no TOML form for {value!r}")


def is_table_array(value):
    return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)


def table_lines(table):
    width = max((len(key) for key in table), default=0)
    return [f"{key:<{width}} = {value_text(value)}" for key, value in table.items()]


def toml_text(config, header):
    scalars = {key: value for key, value in config.items()
               if not isinstance(value, dict) and not is_table_array(value)}
    lines = [header, ""] + table_lines(scalars)
    for key, value in config.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + table_lines(value)
    for key, value in config.items():
        if is_table_array(value):
            for item in value:
                lines += ["", f"[[{key}]]"] + table_lines(item)
    text = "\n".join(lines).lstrip("\n") + "\n"

    # read back, so that a value the writer mangles stops here and not in signoff
    if tomllib.loads(text) != config:
        raise ConfigError("the written TOML does not read back as the configuration")
    return text


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    chain = tomllib.loads(CHAIN.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    OUT.mkdir(parents=True, exist_ok=True)
    header = ("# Generated by benches/make_rc.py from benches/chain.toml and the "
              "corners of signoff/lna.limits.toml. Do not edit.")
    for name, parasitics in EXTRACTIONS.items():
        path = OUT / f"{name}.toml"
        path.write_text(toml_text(configuration(chain, limits, parasitics), header))
        print(f"make_rc: wrote {path.relative_to(ROOT)}, {CORE} parasitics = \"{parasitics}\"")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ConfigError as error:
        sys.exit(f"make_rc: error: {error}")
