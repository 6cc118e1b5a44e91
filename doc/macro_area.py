#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro_area.py  device-area estimate of the whole macro
# ----------------------------------------------------------------------------
"""Sums the drawn area of every MIM capacitor, rppd resistor and MOS device
of the macro from its netlists, block by block, and prints the estimate
beside the two drawn areas (the master core and the logic's flow core).

Usage: macro_area.py [FLOW_CORE_UM2]

Only the master core and the logic are drawn. For the rest the area is the
devices' own footprint on their layout pitch: a MIM on its side plus the
0.6 um MIM spacing, a resistor on its width plus 1.8 um and its length plus
2 um for the heads, a MOS on W plus 1 um by L plus 1.5 um for its contacts.
Routing is not counted.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["build/netlist/rct_bias.spice", "build/netlist/rct_opamp.spice", "build/netlist/rct_fbank.spice",
           "build/netlist/rct_iref.spice", "build/netlist/rct_comp.spice", "spice/rct_filter.spice"]
VALUE = re.compile(r"(\w+)=(\{[^}]*\}|\S+)")
SCALE = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}

# The master core is drawn, and the slave's blocks are counted inside rct_filter.
BLOCKS = [("slave filter, banks, op-amps and resistors", "rct_filter"),
          ("bias and VCM", "rct_bias"),
          ("master reference", "rct_iref"),
          ("comparator", "rct_comp")]


def number(text, params):
    text = text.strip("{}")
    for name, value in params.items():
        text = re.sub(rf"\b{name}\b", repr(value), text)
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if match:
        return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)
    return float(eval(text, {"__builtins__": {}}))


def read_subckts():
    subckts = {}
    for path in SOURCES:
        name = None
        with open(os.path.join(ROOT, path)) as handle:
            for line in handle:
                words = line.split()
                if not words or words[0].startswith("*"):
                    continue
                if words[0].lower() == ".subckt":
                    name = words[1].lower()
                    defaults = {key: value for key, value in VALUE.findall(line)}
                    subckts[name] = {"defaults": defaults, "lines": []}
                elif words[0].lower().startswith(".ends"):
                    name = None
                elif name and words[0][0] in "xX":
                    subckts[name]["lines"].append(line.strip())
    return subckts


def footprint(model, values):
    w, l = values.get("w", 0.0) * 1e6, values.get("l", 0.0) * 1e6
    if model == "cap_cmim":
        return "MIM", (w + 0.6) * (l + 0.6)
    if model == "rppd":
        return "rppd", (w + 1.8) * (l + 2.0)
    if model.startswith("sg13_"):
        return "MOS", (w + 1.0) * (l + 1.5)
    return None, 0.0


def area(name, subckts, params, totals, weight):
    cell = subckts[name]
    scope = {key: number(value, {}) for key, value in cell["defaults"].items()}
    scope.update(params)
    for line in cell["lines"]:
        words = line.split()
        values = {key.lower(): number(value, scope) for key, value in VALUE.findall(line)}
        count = values.pop("m", 1.0) * weight
        target = [word for word in words[1:] if "=" not in word][-1].lower()
        if target in subckts:
            area(target, subckts, values, totals, count)
            continue
        kind, each = footprint(target, values)
        if kind:
            totals[kind] = totals.get(kind, 0.0) + each * count


def main():
    flow_core = float(sys.argv[1]) if len(sys.argv) > 1 else None
    subckts = read_subckts()
    grand = 0.0
    print(f"{'block':45s} {'MIM':>10s} {'rppd':>9s} {'MOS':>9s} {'um2':>10s}")
    for label, name in BLOCKS:
        totals = {}
        area(name, subckts, {}, totals, 1.0)
        block = sum(totals.values())
        grand += block
        print(f"{label:45s} {totals.get('MIM', 0):10.0f} {totals.get('rppd', 0):9.0f} "
              f"{totals.get('MOS', 0):9.0f} {block:10.0f}")
    print(f"{'devices of the blocks above':45s} {'':30s} {grand:10.0f}")
    if flow_core:
        print(f"{'logic, flow core (drawn)':45s} {'':30s} {flow_core:10.0f}")


if __name__ == "__main__":
    main()
