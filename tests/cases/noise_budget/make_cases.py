#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py  writes the noise budget's test cases
# ----------------------------------------------------------------------------
"""Writes a run folder for each case beside this script, as the noise_budget
deck leaves it: noise_budget.raw (ASCII, one point) and run.log.

    known/          seven generators of known input noise, 2750 uV^2 in all
    garbled_value/  one value written as text
    short_values/   one value missing
    wrong_total/    inoise_total 10 % above the generators' sum
    missing_raw/    run.log alone

Every output-referred figure is four times the input-referred one, so no
generator reads its device's output total.
"""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
UNIT_OHM = 5000.0
UNIT_RATIO = 1.01
GAIN = 4.0

# device: {generator: input noise in V rms}
DEVICES = {
    "n.xana.xfilter.xna.xr1p.xr.nr1": {"body thermal noise": 24e-6, "body 1/f noise": 7e-6},
    "n.xana.xfilter.xnb.xr3n.xr.nr1": {"body thermal noise": 40e-6, "body 1/f noise": 0.0},
    "n.xana.xfilter.xoa.xmip.nsg13_lv_nmos": {"id": 20e-6, "1overf": 0.0},
    "n.xana.xtune.xmaster.xr1.nr1": {"body thermal noise": 5e-6},
    "n.xrinp.xr.nr1": {"body thermal noise": 10e-6},
}


def vectors(scale_total=1.0):
    inputs, outputs = {}, {}
    for device, parts in DEVICES.items():
        inputs[device] = math.sqrt(sum(value ** 2 for value in parts.values()))
        for name, value in parts.items():
            inputs[f"{device}_{name}"] = value
    total = math.sqrt(sum(value ** 2 for parts in DEVICES.values() for value in parts.values()))
    names = [("inoise_total", total * scale_total), ("onoise_total", GAIN * total)]
    names += [(f"inoise_total_{name}", value) for name, value in sorted(inputs.items())]
    names += [(f"onoise_total_{name}", GAIN * value) for name, value in sorted(inputs.items())]
    return names


def raw_text(names, values):
    lines = ["Title: rctune noise_budget", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def run_log():
    unit_nv = UNIT_RATIO * math.sqrt(4 * BOLTZMANN * KELVIN * UNIT_OHM) * 1e9
    return ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "word = 19\n"
            "out_cm_v = 0.6\n"
            f"unit_ohm = {UNIT_OHM:.1f}\n"
            "No. of Data Rows : 1\n"
            f"unit_nv = {unit_nv:.6f}\n")


def write_case(name, raw=None):
    folder = os.path.join(HERE, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(run_log())
    if raw is not None:
        with open(os.path.join(folder, "noise_budget.raw"), "w") as handle:
            handle.write(raw)


def main():
    names, values = zip(*vectors())
    formatted = [f"{value:.15e}" for value in values]
    write_case("known", raw_text(names, formatted))
    write_case("garbled_value", raw_text(names, formatted[:3] + ["four"] + formatted[4:]))
    write_case("short_values", raw_text(names, formatted[:-1]))
    names, values = zip(*vectors(scale_total=1.1))
    write_case("wrong_total", raw_text(names, [f"{value:.15e}" for value in values]))
    write_case("missing_raw")


if __name__ == "__main__":
    main()
