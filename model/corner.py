# ----------------------------------------------------------------------------
# corner.py  corner files and the model's parameters from them
# ----------------------------------------------------------------------------
"""A corner file holds what the block simulations measured at one corner.

    core        charge time to VCOMP at every word, SW1 low and high; the
                capacitance that one nanosecond of charge time stands for;
                the plate lag behind each bank's series switch at word 63
    mirror      the net current into VINT held at VCOMP, SW1 low and high;
                the leakage off VINT at the same level in each state with
                the mirror off; and VCOMP
    comparator  offset and aperture at the real ramp
    master      the charge time in the whole master at one static word, SW1
                low and high, and the window (the clock's low time at the
                comparator)
    slave       ripple-band edge at each simulated word, and the resistor
                and capacitor units for the noise estimate

The charge times turn into capacitance through the calibration of the core
bench, which added a known capacitor on VINT, so every capacitance below is
the one that the mirror's own current sees along its ramp.
"""

import json

import numpy as np

from .master import WORDS, Master
from .slave import Slave

BANK_A_FIXED_UNITS = 14

SECTIONS = {
    "core": ("cal_ff_per_ns", "delay_low_ns", "delay_high_ns", "lag_a_mv", "lag_b_mv"),
    "mirror": ("i1_ua", "i13_ua", "leak_low_na", "leak_high_na", "vcomp_v"),
    "comparator": ("vos_mv", "aperture_ns"),
    "master": ("word", "charge_low_ns", "charge_high_ns", "window_ns"),
    "slave": ("edges_mhz", "r_unit_kohm", "c_unit_ff"),
}


class CornerFileError(ValueError):
    pass


# ---------------------------------------------------------------- file
def read_corner(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise CornerFileError(f"corner file {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise CornerFileError(f"corner file {path} is not valid JSON: {error}") from error
    check_corner(data, path)
    return data


def write_corner(path, data):
    check_corner(data, path)
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1, sort_keys=True)
        handle.write("\n")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise CornerFileError(f"{where} is not a finite number: {value!r}")
    return float(value)


def check_corner(data, path="corner file"):
    if not isinstance(data, dict):
        raise CornerFileError(f"{path} does not hold a table")
    if not isinstance(data.get("corner"), str) or not data["corner"]:
        raise CornerFileError(f"{path} names no corner")
    for section, keys in SECTIONS.items():
        block = data.get(section)
        if not isinstance(block, dict):
            raise CornerFileError(f"{path} has no section {section}")
        for key in keys:
            if key not in block:
                raise CornerFileError(f"{path}: {section} has no {key}")
    for key in ("delay_low_ns", "delay_high_ns"):
        values = data["core"][key]
        if not isinstance(values, list) or len(values) != WORDS:
            raise CornerFileError(f"{path}: core {key} must list {WORDS} charge times")
        times = np.array([_number(value, f"{path}: core {key}") for value in values])
        if np.any(times <= 0):
            raise CornerFileError(f"{path}: core {key} holds a charge time that is not positive")
    for section, keys in SECTIONS.items():
        for key in keys:
            if key not in ("delay_low_ns", "delay_high_ns", "edges_mhz"):
                _number(data[section][key], f"{path}: {section} {key}")
    edges = data["slave"]["edges_mhz"]
    if not isinstance(edges, dict) or not edges:
        raise CornerFileError(f"{path}: slave edges_mhz must map words to edges")
    for word, edge in edges.items():
        if not (isinstance(word, str) and word.isdigit() and int(word) < WORDS):
            raise CornerFileError(f"{path}: slave word {word!r} is not a 6-bit integer")
        if _number(edge, f"{path}: slave edge at {word}") <= 0:
            raise CornerFileError(f"{path}: slave edge at {word} is not positive")
    if data["core"]["cal_ff_per_ns"] <= 0 or data["mirror"]["vcomp_v"] <= 0 or data["master"]["window_ns"] <= 0:
        raise CornerFileError(f"{path}: calibration, VCOMP and window must be positive")
    leg_1, leg_3 = mirror_legs(data["mirror"])
    if leg_1 <= 0 or leg_3 <= 0:
        raise CornerFileError(f"{path}: mirror legs of {leg_1 * 1e6:g} and {leg_3 * 1e6:g} uA "
                              "are not both positive")
    word = data["master"]["word"]
    if not (float(word).is_integer() and 0 <= word < WORDS):
        raise CornerFileError(f"{path}: master word {word!r} is not a 6-bit integer")


# ---------------------------------------------------------------- parameters
def mirror_legs(mirror):
    """I1's and I3's leg currents in A: the net currents with the leakage added back."""
    leg_1 = mirror["i1_ua"] * 1e-6 + mirror["leak_low_na"] * 1e-9
    leg_3 = (mirror["i13_ua"] * 1e-6 + mirror["leak_high_na"] * 1e-9) - leg_1
    return leg_1, leg_3


def master_from_corner(data, iterations=4):
    """The master's parameters from one corner's block figures.

    Charging through Ron C, the time to reach VCOMP is t = C / k - lag, with
    k = I / VCOMP and lag = (RonC_a C_A + RonC_b C_B) / C, so the capacitance
    on VINT is found by a few rounds of C = k (t + lag).

    The core bench's calibration gives the net current with SW1 low. The
    mirror deck's leakage is added back to it for I1's leg, and the net
    current with SW1 high follows from the legs' ratio less that state's
    leakage.
    """
    core, mirror = data["core"], data["mirror"]
    v_compare = mirror["vcomp_v"]
    leakage_low = mirror["leak_low_na"] * 1e-9
    leakage_high = mirror["leak_high_na"] * 1e-9
    leg_1, leg_3 = mirror_legs(mirror)
    ratio = leg_3 / leg_1

    k_low = core["cal_ff_per_ns"] * 1e-6                  # F/s
    i_integrate = k_low * v_compare + leakage_low
    k_high = (i_integrate * (1.0 + ratio) - leakage_high) / v_compare
    t_low = np.array(core["delay_low_ns"]) * 1e-9
    t_high = np.array(core["delay_high_ns"]) * 1e-9

    # plate lag at word 63 over the charge rate gives each unit's Ron C
    ron_c_a = core["lag_a_mv"] * 1e-3 * t_low[-1] / v_compare
    ron_c_b = core["lag_b_mv"] * 1e-3 * t_high[-1] / v_compare

    c_low = k_low * t_low
    for _ in range(iterations):
        unit = (c_low[-1] - c_low[0]) / (WORDS - 1)
        node = c_low[0] - BANK_A_FIXED_UNITS * unit
        bank_a = c_low - node
        c_low = k_low * (t_low + ron_c_a * bank_a / c_low)

    unit = (c_low[-1] - c_low[0]) / (WORDS - 1)
    node = c_low[0] - BANK_A_FIXED_UNITS * unit
    bank_a = c_low - node

    c_high = k_high * t_high
    for _ in range(iterations):
        bank_b = c_high - c_low
        c_high = k_high * (t_high + (ron_c_a * bank_a + ron_c_b * bank_b) / c_high)
    bank_b = c_high - c_low

    # In the master, the comparator's input and its kickback load VINT
    # beyond the core, and the charge starts a little after the clock edge.
    # The two show as a capacitance (its time scales with 1 / I) and a delay
    # (the same with SW1 low and high) in the master's own charge times.
    master = data["master"]
    word = int(master["word"])
    late_low = master["charge_low_ns"] * 1e-9 - t_low[word]
    late_high = master["charge_high_ns"] * 1e-9 - t_high[word]
    extra = (late_low - late_high) / (1.0 / k_low - 1.0 / k_high)
    delay = late_low - extra / k_low

    # Bank B's net sits on VINT in every phase, so the charge times cannot
    # tell it from the node's own parasitic: it is counted in node.
    return Master(bank_a=bank_a, bank_b=bank_b, node=node + extra, bank_b_net=0.0,
                  i_integrate=i_integrate, mirror_ratio=ratio, v_compare=v_compare,
                  window=master["window_ns"] * 1e-9 - delay,
                  ron_c_a=ron_c_a, ron_c_b=ron_c_b,
                  aperture=data["comparator"]["aperture_ns"] * 1e-9,
                  offset=data["comparator"]["vos_mv"] * 1e-3,
                  leakage_low=leakage_low, leakage_high=leakage_high)


def slave_from_corner(data):
    return Slave({int(word): edge * 1e6 for word, edge in data["slave"]["edges_mhz"].items()})
