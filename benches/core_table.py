# ----------------------------------------------------------------------------
# core_table.py  master core table from charge times at chosen codes
# ----------------------------------------------------------------------------
"""Schedule, source waveforms and measurements of benches/model/table.sp.

Plate coupling between neighbouring units makes a code's charge time the sum
of its bits plus one term for each pair of bits that are both on, so code 0,
the six single bits and the fifteen pairs fix the whole table of 64 codes.
Code 63 is simulated as well and taken as measured.
"""

import itertools
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from calib_post import column, read_table  # noqa: E402
from measure import MeasureError  # noqa: E402
from waveform import crossing_after  # noqa: E402

BITS = 6
WORDS = 1 << BITS
SINGLES = tuple(1 << bit for bit in range(BITS))
PAIRS = tuple((1 << i) | (1 << j) for i, j in itertools.combinations(range(BITS), 2))
CODES = tuple(sorted((0,) + SINGLES + PAIRS)) + (WORDS - 1,)

RELEASE = 80e-9
EDGE = 1e-9
SHORTEST = 0.55e-6
LONGEST = 1.0e-6
CALIBRATION_SLOTS = 4


# ---------------------------------------------------------------- schedule
def slot_length(code):
    """The longest charge, code 63 with SW1 high at slow_cold, takes 0.80 us
    after the reset, and the charge time grows linearly with the code."""
    return SHORTEST + (LONGEST - SHORTEST) * code / (WORDS - 1)


def schedule():
    """(code, sw1, start, end, measured) for every slot. The first slot starts
    from the operating point and the one where SW1 rises follows a charge
    with SW1 low, so neither is measured."""
    slots = [(0, 0, False)] + [(code, 0, True) for code in CODES]
    slots += [(0, 1, False)] + [(code, 1, True) for code in CODES]
    rows, start = [], 0.0
    for code, sw1, measured in slots:
        end = start + slot_length(code)
        rows.append((code, sw1, start, end, measured))
        start = end
    return rows


def _pwl(name, node, points):
    text = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def source_lines(slots, vdd):
    """Piecewise-linear sources for the six word bits, SW1 and the reset window.
    Every control moves with a 1 ns ramp at a slot's start, and the window is
    high for the first 80 ns of each slot."""
    levels = {f"a{bit}": [vdd * ((code >> bit) & 1) for code, *_ in slots] for bit in range(BITS)}
    levels["sw1"] = [vdd * sw1 for _, sw1, *_ in slots]
    lines = []
    for node, values in levels.items():
        points = [(0.0, values[0])]
        for index in range(1, len(slots)):
            start = slots[index][2]
            points += [(start, values[index - 1]), (start + EDGE, values[index])]
        lines.append(_pwl(f"v{node}", node, points))
    window = [(0.0, vdd), (RELEASE, vdd), (RELEASE + EDGE, 0.0)]
    for _, _, start, _, _ in slots[1:]:
        window += [(start, 0.0), (start + EDGE, vdd), (start + RELEASE, vdd), (start + RELEASE + EDGE, 0.0)]
    lines.append(_pwl("vwin", "win", window))
    return lines


# ---------------------------------------------------------------- measurements
def charge_times(table, slots, vhalf):
    """Reset release to VINT passing VCOMP in every measured slot, with the
    crossing time; a slot whose charge does not end inside it fails."""
    time = list(table.values())[0]
    reset = column(table, "v(rsti)")
    over = column(table, "v(vint)") - column(table, "v(vcomp)")
    result = []
    for index, (code, sw1, start, end, measured) in enumerate(slots):
        if not measured:
            continue
        released = crossing_after(time, reset, vhalf, start, rising=False)
        if released is None or released >= end:
            raise MeasureError(f"slot {index} (code {code}, SW1 {sw1}): the reset never opened")
        crossed = crossing_after(time, over, 0.0, released, rising=True)
        if crossed is None or crossed >= end:
            raise MeasureError(f"slot {index} (code {code}, SW1 {sw1}): VINT did not reach VCOMP in its slot")
        result.append((code, sw1, crossed - released, crossed))
    return result


def plate_lag(table, at, plate):
    """VINT less a bank's plate at the crossing, in volts."""
    time = list(table.values())[0]
    lag = column(table, "v(vint)") - column(table, plate)
    return float(np.interp(at, time, lag))


def expand(measured):
    """The 64 charge times from code 0, the single bits and the pairs; code 63
    is taken as measured when it is there."""
    missing = [code for code in (0,) + SINGLES + PAIRS if code not in measured]
    if missing:
        raise MeasureError(f"no charge time at codes {missing}")
    base = measured[0]
    single = {bit: measured[1 << bit] - base for bit in range(BITS)}
    pair = {(i, j): measured[(1 << i) | (1 << j)] - base - single[i] - single[j]
            for i, j in itertools.combinations(range(BITS), 2)}
    table = []
    for code in range(WORDS):
        on = [bit for bit in range(BITS) if (code >> bit) & 1]
        value = base + sum(single[bit] for bit in on)
        value += sum(pair[(i, j)] for i, j in itertools.combinations(on, 2))
        table.append(value)
    table = np.array(table)
    if WORDS - 1 in measured:
        table[-1] = measured[WORDS - 1]
    return table


def residual_lsb(measured, table_without_top):
    """How far code 63 lies from the sum of its bits and pairs, in LSB."""
    top = measured[WORDS - 1]
    lsb = (top - measured[0]) / (WORDS - 1)
    return (table_without_top - top) / lsb


def calibration(half_table, full_table, slots, sweep_times, ccal, vhalf):
    """fF per ns of charge time from the two runs with half and all of ccal
    on VINT, extrapolated to no added capacitance."""
    first = slots[:CALIBRATION_SLOTS]
    rates = []
    for table, value in ((half_table, ccal / 2), (full_table, ccal)):
        times = charge_times(table, first, vhalf)
        shifts = [charge - sweep_times[index] for index, (_, _, charge, _) in enumerate(times)]
        if len(shifts) != CALIBRATION_SLOTS - 1 or min(shifts) <= 0:
            raise MeasureError(f"{value * 1e15:g} fF on VINT did not lengthen every charge")
        rates.append(value / np.mean(shifts) * 1e15 * 1e-9)
    return 2 * rates[0] - rates[1]


def core_section(folder, slots, vdd, ccal):
    """The model's core section from the table deck's three runs."""
    vhalf = vdd / 2
    sweep = read_table(os.path.join(folder, "table_sweep.txt"))
    times = charge_times(sweep, slots, vhalf)
    measured = {0: {}, 1: {}}
    crossings = {}
    for code, sw1, charge, crossed in times:
        measured[sw1][code] = charge
        crossings[(code, sw1)] = crossed
    low, high = expand(measured[0]), expand(measured[1])
    sweep_low = [charge for code, sw1, charge, _ in times if sw1 == 0]
    rate = calibration(read_table(os.path.join(folder, "table_half.txt")),
                       read_table(os.path.join(folder, "table_full.txt")), slots, sweep_low, ccal, vhalf)
    top = WORDS - 1
    lag_a = plate_lag(sweep, crossings[(top, 0)], "v(xdut.xa0_1)")
    lag_b = plate_lag(sweep, crossings[(top, 1)], "v(xdut.xb0_1)")
    residual = {sw1: residual_lsb(measured[sw1], expand({code: value for code, value in measured[sw1].items()
                                                         if code != top})[-1]) for sw1 in (0, 1)}
    return {"cal_ff_per_ns": rate,
            "delay_low_ns": [value * 1e9 for value in low],
            "delay_high_ns": [value * 1e9 for value in high],
            "lag_a_mv": lag_a * 1e3, "lag_b_mv": lag_b * 1e3}, residual
