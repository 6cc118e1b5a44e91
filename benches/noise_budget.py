#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_budget.py  slave input-referred noise by source
# ----------------------------------------------------------------------------
"""Reads noise_budget.raw from $SIGNOFF_DIR (or the folder given as the first
argument) and prints each group's integrated input-referred noise and share.
With --rst it prints the datasheet's two tables instead."""

import bisect
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, check_run_log  # noqa: E402

RAW = "noise_budget.raw"
PREFIX = "inoise_total"
SUM_TOLERANCE = 1e-3
THERMAL_TOLERANCE = 0.02
BOLTZMANN = 1.380649e-23

# ---------------------------------------------------------------- groups
# First match wins. Patterns see the generator's name without the
# inoise_total_ prefix, for example n.xana.xfilter.xoa.xmip.nsg13_lv_nmos_idid.
OPAMP_PARTS = [
    ("pair", "input pair (XMIP, XMIN)", r"xmi[pn]"),
    ("cascodes", "input cascodes (XMKP, XMKN)", r"xmk[pn]"),
    ("loads", "first-stage loads (XMLP, XMLN, XMFP, XMFN)", r"xm[lf][pn]"),
    ("tail", "tail (XMT)", r"xmt"),
    ("stage2", "second stage (XMOP, XMON, XMSP, XMSN, XMRP, XMRN)", r"xm[osr][pn]"),
    ("miller", "Miller banks and nulling resistors (XRZ, XMW, XCC)", r"xrz[pn]|xmw\w+|xcc\w+"),
    ("cmfb", "CMFB (XRS, XCS, XMCT, XMC1, XMC2, XMD1, XMD2)", r"xrs[pn]|xcs[pn]|xmct|xmc[12]|xmd[12]"),
    ("bias", "own bias (XMB1 to XMB4)", r"xmb\d"),
    ("startup", "common-mode start-up (XMU)", r"xmu\w+"),
]

GROUPS = []
for stage in "ab":
    name = stage.upper()
    for part in "123":
        GROUPS.append((f"{stage}_r{part}", f"biquad {name} R{part}",
                       rf"^\w\.xana\.xfilter\.xn{stage}\.xr{part}[pn]\d*\."))
    GROUPS.append((f"{stage}_banks", f"biquad {name} bank switches and MIM series resistance",
                   rf"^\w\.xana\.xfilter\.xn{stage}\.xc"))
    for key, label, pattern in OPAMP_PARTS:
        GROUPS.append((f"o{stage}_{key}", f"op-amp {name}, {label}",
                       rf"^\w\.xana\.xfilter\.xo{stage}\.({pattern})\."))
GROUPS += [
    ("vcm_divider", "bias cell, VCM divider (XRDT, XRDB)", r"^\w\.xana\.xbias\.xrd[tb]\."),
    ("bias_cell", "bias cell, constant-gm core and start-up", r"^\w\.xana\.xbias\."),
    ("drivers", "slave word drivers and readout buffers", r"^\w\.xana\.x(drv\d|out\d|outd)\."),
    ("master", "master and CLKD delay, powered down", r"^\w\.xana\."),
    ("source", "source resistance, 100 ohm per side (bench)", r"^\w\.xrin[pn]\."),
    ("load", "output load, 1 pF and 100 kohm (bench)", r"^\w\.x(rload|cload[pn])\."),
    ("other", "other bench devices (clock input, lone unit)", r""),
]

# subtotals by key prefix or suffix
SUMMARY = [
    ("slave resistors, biquads A and B", lambda key: re.match(r"[ab]_r\d$", key)),
    ("op-amp A", lambda key: key.startswith("oa_")),
    ("op-amp B", lambda key: key.startswith("ob_")),
    ("slave bank switches", lambda key: key.endswith("_banks")),
    ("bias cell, drivers and master", lambda key: key in ("vcm_divider", "bias_cell", "drivers", "master")),
    ("bench source, load and others", lambda key: key in ("source", "load", "other")),
]

SLAVE_UNIT = re.compile(r"^(\w\.xana\.xfilter\.xn[ab]\.xr\w+\.xr\.nr1)_(.+)$")


# ---------------------------------------------------------------- raw file
def read_raw(path):
    """Names and values of a one-point ASCII raw file; names may hold spaces."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    try:
        start = lines.index("Variables:") + 1
        stop = next(i for i in range(start, len(lines)) if lines[i].startswith("Values:"))
    except (ValueError, StopIteration):
        raise MeasureError(f"{path}: no Variables or Values section") from None
    names = []
    for line in lines[start:stop]:
        fields = line.split("\t")
        if len(fields) < 4:
            raise MeasureError(f"{path}: unparsed variable line {line!r}")
        name = fields[2]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    values = []
    for line in lines[stop + 1:]:
        if not line.strip():
            continue
        fields = line.split("\t")
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"{path}: unparsed value line {line!r}") from None
    if len(values) != len(names):
        raise MeasureError(f"{path}: {len(values)} values under {len(names)} names (one point expected)")
    return names, values


def generators(names, values):
    """The total and each noise generator's integrated input noise in V rms.

    Beside its generators, ngspice lists each device's own total, which is
    left out here: a device total is a name that another name extends with an
    underscore.
    """
    total = single(names, values, PREFIX)
    inputs = split(names, values, PREFIX + "_")
    outputs = split(names, values, "onoise_total_")
    keys = sorted({name for name, _ in inputs})
    devices = {name for name in keys if extended(name, keys)}
    leaves = [[name, value] for name, value in inputs if name not in devices]
    if not leaves:
        raise MeasureError("the raw file holds no noise generators (summary argument missing?)")

    # ngspice-45 stores an OSDI device's output total in the same place as
    # its first generator's input noise, so that generator reads the sum of
    # both. It is taken back out with the device's output-referred figures,
    # and the sum against inoise_total below checks the result.
    device_output = dict((name, value) for name, value in outputs if name in devices)
    output_power = {}
    for name, value in outputs:
        if name not in devices:
            device = owner(name, devices)
            output_power[device] = output_power.get(device, 0.0) + value * value
    by_device = {}
    for leaf in leaves:
        by_device.setdefault(owner(leaf[0], devices), []).append(leaf)
    corrected = 0
    for device, members in by_device.items():
        shared = device_output.get(device)
        if shared is None or shared == 0:
            continue
        aliased = [leaf for leaf in members if leaf[1] == shared]
        if not aliased:
            continue
        if len(aliased) > 1:
            raise MeasureError(f"{device}: {len(aliased)} generators read the device's output total")
        power = shared * shared - output_power.get(device, 0.0)
        if power < -1e-9 * shared * shared:
            raise MeasureError(f"{device}: output total below the sum of its generators")
        aliased[0][1] = math.sqrt(max(power, 0.0))
        corrected += 1

    for name, value in leaves:
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"generator {name} reads {value}")
    return total, [tuple(leaf) for leaf in leaves], corrected


def single(names, values, name):
    if names.count(name) != 1:
        raise MeasureError(f"{names.count(name)} vectors named {name} in the raw file")
    return values[names.index(name)]


def split(names, values, head):
    return [(name[len(head):], value) for name, value in zip(names, values) if name.startswith(head)]


def extended(name, keys):
    probe = name + "_"
    index = bisect.bisect_left(keys, probe)
    return index < len(keys) and keys[index].startswith(probe)


def owner(name, devices):
    """The longest device name that name extends with an underscore."""
    cut = len(name)
    while True:
        cut = name.rfind("_", 0, cut)
        if cut < 0:
            raise MeasureError(f"generator {name} belongs to no device")
        if name[:cut] in devices:
            return name[:cut]


# ---------------------------------------------------------------- budget
def budget(folder):
    names, values = read_raw(os.path.join(folder, RAW))
    total, leaves, corrected = generators(names, values)
    if not math.isfinite(total) or total <= 0:
        raise MeasureError(f"{PREFIX} reads {total}")

    power = {key: 0.0 for key, _, _ in GROUPS}
    compiled = [(key, re.compile(pattern)) for key, _, pattern in GROUPS]
    units = {}
    for name, value in leaves:
        key = next(key for key, pattern in compiled if pattern.search(name))
        power[key] += value * value
        unit = SLAVE_UNIT.match(name)
        if unit:
            device, generator = unit.groups()
            units.setdefault(device, {})[generator] = value

    summed = sum(power.values())
    if abs(math.sqrt(summed) / total - 1) > SUM_TOLERANCE:
        raise MeasureError(f"groups sum to {math.sqrt(summed):.4e} V against {PREFIX} {total:.4e} V")

    # slave units showing body thermal noise
    if not units:
        raise MeasureError("no slave resistor unit among the generators")
    thermal = sum(1 for parts in units.values() if parts.get("body thermal noise", 0) > 0)
    flicker = sum(parts.get("body 1/f noise", 0) ** 2 for parts in units.values())
    return {
        "total": total,
        "summed": math.sqrt(summed),
        "power": power,
        "units": len(units),
        "thermal_units": thermal,
        "flicker_pct": 100 * flicker / total ** 2,
        "generators": len(leaves),
        "corrected": corrected,
    }


def log_figures(folder, names):
    """Figures the deck printed once each in run.log."""
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise MeasureError(f"run.log holds {len(values)} values of {name}")
        found[name] = float(values[0])
    return found


def thermal_ratio(folder):
    """The lone unit's input noise against 4kTR at the corner's temperature."""
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    unit = log_figures(folder, ["unit_ohm", "unit_nv"])
    expected = math.sqrt(4 * BOLTZMANN * (float(temp) + 273.15) * unit["unit_ohm"])
    return 1e-9 * unit["unit_nv"] / expected


def print_figures(result, ratio):
    total = result["total"]
    for key, _, _ in GROUPS:
        share = result["power"][key]
        print(f"{key}_uvrms = {1e6 * math.sqrt(share):.3f}")
        print(f"{key}_pct = {100 * share / total ** 2:.3f}")
    print(f"sum_uvrms = {1e6 * result['summed']:.4f}")
    print(f"total_uvrms = {1e6 * total:.4f}")
    print(f"generators = {result['generators']}")
    print(f"devices_corrected = {result['corrected']}")
    print(f"slave_units = {result['units']}")
    print(f"slave_units_thermal = {result['thermal_units']}")
    print(f"slave_rppd_flicker_pct = {result['flicker_pct']:.4f}")
    print(f"unit_thermal_ratio = {ratio:.4f}")
    if result["thermal_units"] != result["units"]:
        raise MeasureError(f"{result['units'] - result['thermal_units']} slave units show no thermal noise")
    if abs(ratio - 1) > THERMAL_TOLERANCE:
        raise MeasureError(f"the lone unit's noise is {ratio:.4f} times 4kTR")


def rst_table(header, rows):
    widths = [max(len(row[i]) for row in rows + [header]) for i in range(3)]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(header, widths)))
    print(rule)
    for row in rows:
        print("  ".join([row[0].ljust(widths[0])] + [text.rjust(width) for text, width in zip(row[1:], widths[1:])]))
    print(rule)


def print_rst(result):
    total = result["total"]
    power = result["power"]

    def row(label, share):
        return (label, f"{1e6 * math.sqrt(share):.2f}", f"{100 * share / total ** 2:.2f}")

    ends = [("sum of the groups", f"{1e6 * result['summed']:.2f}", f"{100 * result['summed'] ** 2 / total ** 2:.2f}"),
            ("total (inoise_total)", f"{1e6 * total:.2f}", "100.00")]
    header = ("Source", "uVrms", "Share %")
    rst_table(header, [row(label, sum(share for key, share in power.items() if belongs(key)))
                       for label, belongs in SUMMARY] + ends)
    print()
    rst_table(header, [row(label, power[key]) for key, label, _ in GROUPS] + ends)


def main():
    arguments = [argument for argument in sys.argv[1:] if argument != "--rst"]
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    check_run_log(folder)
    log_figures(folder, ["word"])
    result = budget(folder)
    if "--rst" in sys.argv[1:]:
        print_rst(result)
    else:
        print_figures(result, thermal_ratio(folder))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        sys.exit(1)
