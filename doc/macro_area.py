#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro_area.py  device-area estimate of the whole macro
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LEF = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")

NETLISTS = ["build/netlist/rct_bias.spice", "build/netlist/rct_opamp.spice", "build/netlist/rct_fbank.spice",
            "build/netlist/rct_iref.spice", "build/netlist/rct_comp.spice", "spice/rct_filter.spice",
            "spice/rct_clkd.spice", "spice/rct_master.spice", "spice/rct_tune.spice", "spice/rct_ana.spice"]
TOP = "rct_ana"

# The master core is drawn, so its area comes from its layout.
DRAWN = {"rct_tunecore"}

BLOCKS = [("slave filter, banks, op-amps and resistors", "rct_filter"),
          ("bias and VCM", "rct_bias"),
          ("master reference", "rct_iref"),
          ("comparator", "rct_comp"),
          ("delayed clock", "rct_clkd")]
UPPER = "drivers and gates of rct_ana, rct_tune and rct_master"

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KINDS = ("MIM", "rppd", "MOS", "cells")

VALUE = re.compile(r"(\w+)=(\{[^}]*\}|\S+)")
SCALE = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}


class AreaError(Exception):
    pass


# ---------------------------------------------------------------- reading
def number(text, params):
    text = text.strip("{}")
    for name, value in params.items():
        text = re.sub(rf"\b{name}\b", repr(value), text)
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if match:
        return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)
    try:
        return float(eval(text, {"__builtins__": {}}))
    except Exception as error:
        raise AreaError(f"cannot evaluate '{text}': {error}") from error


def logical_lines(path):
    """Lines with their + continuations joined, comments dropped."""
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].startswith("+"):
                if not lines:
                    raise AreaError(f"{path}: continuation before any line")
                lines[-1] += " " + line.strip().lstrip("+")
            else:
                lines.append(line.strip())
    return lines


def read_subckts(paths):
    subckts = {}
    for path in paths:
        if not os.path.isfile(path):
            raise AreaError(f"no netlist {path}")
        name = None
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1].lower()
                defaults = {key: value for key, value in VALUE.findall(line)}
                subckts[name] = {"defaults": defaults, "lines": []}
            elif keyword.startswith(".ends"):
                name = None
            elif name and not keyword.startswith("."):
                subckts[name]["lines"].append(line)
    return subckts


def kit_cell_areas(lef_path):
    if not os.path.isfile(lef_path):
        raise AreaError(f"no standard-cell LEF {lef_path}")
    cells = {}
    macro = None
    with open(lef_path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1].lower()
            elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                cells[macro] = float(words[1]) * float(words[3])
                macro = None
    if not cells:
        raise AreaError(f"no cell sizes in {lef_path}")
    return cells


# ---------------------------------------------------------------- footprints
# Each device sits on its layout pitch without routing. A MIM gets the 0.6 um
# MIM spacing, a resistor 1.8 um of width and 2 um of heads, a MOS 1 um by
# 1.5 um for its contacts, and a kit cell its LEF size. An isolbox holds MOS
# devices that are counted on their own, so it adds only its n-well ring,
# taken as 2 um on each side.
ISOLATION_RING = 2.0


def footprint(model, values, cells):
    w, l = values.get("w", 0.0) * 1e6, values.get("l", 0.0) * 1e6
    if model == "cap_cmim":
        return "MIM", (w + 0.6) * (l + 0.6)
    if model == "rppd":
        return "rppd", (w + 1.8) * (l + 2.0)
    if model in MOS:
        return "MOS", (w + 1.0) * (l + 1.5)
    if model == "isolbox":
        return "MOS", (w + 2 * ISOLATION_RING) * (l + 2 * ISOLATION_RING) - w * l
    if model in cells:
        return "cells", cells[model]
    raise AreaError(f"no footprint for model {model}")


def add(name, subckts, cells, params, weight, block, totals, blocks, drawn):
    cell = subckts[name]
    scope = {key: number(value, {}) for key, value in cell["defaults"].items()}
    scope.update(params)
    for line in cell["lines"]:
        words = line.split()
        letter = words[0][0].lower()

        # The C elements are wire-load estimates, not devices.
        if letter == "c":
            continue
        if letter != "x":
            raise AreaError(f"{name}: no footprint for element {words[0]}")

        values = {key.lower(): number(value, scope) for key, value in VALUE.findall(line)}
        count = values.pop("m", 1.0) * weight
        target = [word for word in words[1:] if "=" not in word][-1].lower()
        if target in drawn:
            continue
        if target in subckts:
            inner = blocks.get(target, block)
            add(target, subckts, cells, values, count, inner, totals, blocks, drawn)
            continue
        kind, each = footprint(target, values, cells)
        totals[block][kind] += each * count


def estimate(top, subckts, cells, blocks=BLOCKS, drawn=DRAWN):
    """Area by kind for each block, the upper levels last."""
    top = top.lower()
    if top not in subckts:
        raise AreaError(f"no subcircuit {top}")
    labels = {name: label for label, name in blocks}
    totals = {label: dict.fromkeys(KINDS, 0.0) for label, _ in blocks}
    totals[UPPER] = dict.fromkeys(KINDS, 0.0)
    add(top, subckts, cells, {}, 1.0, labels.get(top, UPPER), totals, labels, drawn)
    return totals


# ---------------------------------------------------------------- report
def main(argv=None):
    parser = argparse.ArgumentParser(description="device-area estimate of the macro")
    parser.add_argument("--flow-core", type=float, help="the logic's flow core, um2")
    parser.add_argument("--lef", default=KIT_LEF)
    parser.add_argument("--netlist", action="append", help="in place of the project's netlists")
    parser.add_argument("--top", default=TOP)
    args = parser.parse_args(argv)
    paths = args.netlist or [os.path.join(ROOT, path) for path in NETLISTS]

    try:
        totals = estimate(args.top, read_subckts(paths), kit_cell_areas(args.lef))
    except (AreaError, OSError) as error:
        print(f"macro_area: {error}", file=sys.stderr)
        return 1

    grand = 0.0
    print(f"{'block':55s} {'MIM':>9s} {'rppd':>7s} {'MOS':>7s} {'cells':>7s} {'um2':>9s}")
    for label, kinds in totals.items():
        block = sum(kinds.values())
        grand += block
        print(f"{label:55s} {kinds['MIM']:9.0f} {kinds['rppd']:7.0f} {kinds['MOS']:7.0f} "
              f"{kinds['cells']:7.0f} {block:9.0f}")
    print(f"{'devices of the blocks above':55s} {'':41s} {grand:9.0f}")
    if args.flow_core:
        print(f"{'logic, flow core (drawn)':55s} {'':41s} {args.flow_core:9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
