#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py  writes the model's corner-file test cases
# ----------------------------------------------------------------------------
"""Generates the corner files beside this script. Each is a known charge
ramp: a linear bank of 10 fF units, 14 fixed units in bank A and 47 in bank
B, 400 fF on the node, a net current into VINT of 1 uA with SW1 low and
2 uA with SW1 high, VCOMP = 0.6 V, a 500 ns window, and no switch lag. The
whole master charges exactly as the core does.

    ramp_linear.json        no offset: words 29, 29, 32, 32 and code 35
    ramp_offset_pos.json    +20 mV: words 26, 32, 30, 35 and code 36
    ramp_offset_neg.json    -20 mV: words 32, 26, 35, 30 and code 36
    ramp_aperture_pos.json  +12 ns: words 31, 31, 34, 34 and code 37
    ramp_aperture_neg.json  -12 ns: words 27, 27, 30, 30 and code 33

The charge times follow from t = C VCOMP / I, so 1.6667 fF per ns. These
files have no leakage, so the legs are I1 = I3 = 1 uA.

The leaky ramps have the same net currents, and so the same charge times
and words, with the legs carrying the leakage as well:

    ramp_leak_high.json  60 nA off VINT with SW1 low, 150 nA with SW1 high:
                         legs I1 = 1.06 uA and I3 = 1.09 uA
    ramp_leak_low.json   150 nA with SW1 low, 60 nA with SW1 high:
                         legs I1 = 1.15 uA and I3 = 0.91 uA

The garbled files, each of which the model must refuse:

    garbled_truncated.json     the linear ramp cut off mid-file
    garbled_short_table.json   63 charge times with SW1 low
    garbled_text_value.json    the offset written as text
    garbled_no_mirror.json     no mirror section
    garbled_no_leak_low.json   no leakage with SW1 low
    garbled_leak_text.json     the leakage with SW1 low written as text
    garbled_old_mirror.json    the mirror section's earlier form, with the
                               ratio of the net currents and no leakage
"""

import json
import os

HERE = os.path.dirname(os.path.abspath(__file__))
GENERATOR = "tests/cases/model/make_cases.py"

UNIT_FF = 10.0
NODE_FF = 400.0
FIXED_A, FIXED_B = 14, 47
I1_UA, V_COMPARE = 1.0, 0.6
WINDOW_NS = 500.0
LEAKAGE_NA = {"ramp_leak_high": (60.0, 150.0), "ramp_leak_low": (150.0, 60.0)}


def ramp(offset_mv, aperture_ns=0.0, leak_low_na=0.0, leak_high_na=0.0):
    ff_per_ns = I1_UA * 1e-6 / V_COMPARE * 1e15 * 1e-9
    low = [(NODE_FF + (FIXED_A + m) * UNIT_FF) / ff_per_ns for m in range(64)]
    high = [(NODE_FF + (FIXED_A + FIXED_B + 2 * m) * UNIT_FF) / (2 * ff_per_ns) for m in range(64)]
    return {
        "generator": GENERATOR,
        "corner": "ramp",
        "core": {"cal_ff_per_ns": ff_per_ns, "delay_low_ns": low, "delay_high_ns": high,
                 "lag_a_mv": 0.0, "lag_b_mv": 0.0},
        "mirror": {"i1_ua": I1_UA, "i13_ua": 2 * I1_UA, "leak_low_na": leak_low_na,
                   "leak_high_na": leak_high_na, "vcomp_v": V_COMPARE},
        "comparator": {"vos_mv": offset_mv, "aperture_ns": aperture_ns},
        "master": {"word": 32, "charge_low_ns": low[32], "charge_high_ns": high[32], "window_ns": WINDOW_NS},
        "slave": {"edges_mhz": {"30": 1.030, "35": 0.980, "36": 0.966, "40": 0.915},
                  "r_unit_kohm": 4.95, "c_unit_ff": 9.775},
    }


def write(name, data):
    with open(os.path.join(HERE, f"{name}.json"), "w") as handle:
        json.dump(data, handle, indent=1, sort_keys=True)
        handle.write("\n")


def main():
    for name, offset in (("ramp_linear", 0.0), ("ramp_offset_pos", 20.0), ("ramp_offset_neg", -20.0)):
        write(name, ramp(offset))
    for name, aperture in (("ramp_aperture_pos", 12.0), ("ramp_aperture_neg", -12.0)):
        write(name, ramp(0.0, aperture))
    for name, (low, high) in LEAKAGE_NA.items():
        write(name, ramp(0.0, leak_low_na=low, leak_high_na=high))

    text = json.dumps(ramp(0.0), indent=1, sort_keys=True)
    with open(os.path.join(HERE, "garbled_truncated.json"), "w") as handle:
        handle.write(text[: len(text) // 2])

    short = ramp(0.0)
    short["core"]["delay_low_ns"] = short["core"]["delay_low_ns"][:63]
    write("garbled_short_table", short)

    worded = ramp(0.0)
    worded["comparator"]["vos_mv"] = "n/a"
    write("garbled_text_value", worded)

    headless = ramp(0.0)
    del headless["mirror"]
    write("garbled_no_mirror", headless)

    unlisted = ramp(0.0, leak_low_na=60.0, leak_high_na=150.0)
    del unlisted["mirror"]["leak_low_na"]
    write("garbled_no_leak_low", unlisted)

    lettered = ramp(0.0, leak_low_na=60.0, leak_high_na=150.0)
    lettered["mirror"]["leak_low_na"] = "60 nA"
    write("garbled_leak_text", lettered)

    earlier = ramp(0.0)
    earlier["mirror"] = {"i1_ua": I1_UA, "i13_ua": 2 * I1_UA, "i3_over_i1": 1.0, "vcomp_v": V_COMPARE}
    write("garbled_old_mirror", earlier)


if __name__ == "__main__":
    main()
