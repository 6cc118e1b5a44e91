# ----------------------------------------------------------------------------
# master_windows.py  master charge windows at set words
# ----------------------------------------------------------------------------
"""Schedule, control waveforms and measurements of benches/model/master.sp.

CLK rises at 0.25 us and falls at 0.75 us in every 1 us period. Window n
(from 1) is CLKD's low time after the n-th falling edge of CLK; its word,
SW1 and SW2 move 1 ns after that edge with a 1 ns ramp, as the logic's
outputs do, and the comparator's decision on it is read 20 ns before the
next falling edge, where the logic samples it.

The first four windows hold word 0 with SW1 low and the next two word 0 with
SW1 high, so the master settles from its operating point and the fourth and
sixth windows give the charge times at word 0. The further windows replay
each phase's SAR in order, on the trial words that the decisions lead to, so
that every decision has the same history as in a calibration: a decision
near the threshold can depend on the one before it.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from calib_post import column, read_table  # noqa: E402
from measure import MeasureError  # noqa: E402
from waveform import crossing_after  # noqa: E402

PERIOD = 1e-6
FIRST_FALL = 0.75e-6
CONTROL_DELAY = 1e-9
EDGE = 1e-9
SAMPLE_BEFORE = 20e-9
WORDS = 64
START_WINDOWS = ((0, 0, 0),) * 4 + ((0, 1, 0),) * 2
CHARGE_LOW_WINDOW = 4
CHARGE_HIGH_WINDOW = 6


def fall(window):
    return FIRST_FALL + (window - 1) * PERIOD


def stop_time(windows):
    """Just past the sample of the last window's decision."""
    return fall(len(windows) + 1) + 2 * SAMPLE_BEFORE


def source_lines(windows, vdd):
    """Sources for the word bits, SW1 and SW2 (the logic's outputs l_*)."""
    levels = {f"m{bit}": [vdd * ((word >> bit) & 1) for word, _, _ in windows] for bit in range(6)}
    levels["sw1"] = [vdd * sw1 for _, sw1, _ in windows]
    levels["sw2"] = [vdd * sw2 for _, _, sw2 in windows]
    lines = []
    for node, values in levels.items():
        points = [(0.0, values[0])]
        for window in range(2, len(windows) + 1):
            moved = fall(window) + CONTROL_DELAY
            points += [(moved, values[window - 2]), (moved + EDGE, values[window - 1])]
        text = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
        lines.append(f"v{node} l_{node} 0 pwl({text})")
    return lines


# ---------------------------------------------------------------- measurements
def window_charge(table, window, vhalf):
    """Charge time from the window's opening (CLKC falling) to VINT passing
    VCOMP, the window's length, and the reset's release after the opening."""
    time = list(table.values())[0]
    gate = column(table, "v(xtune.xmaster.clkc)")
    opened = crossing_after(time, gate, vhalf, fall(window) - 0.15e-6, rising=False)
    if opened is None:
        raise MeasureError(f"window {window} never opened")
    closed = crossing_after(time, gate, vhalf, opened + 0.15e-6, rising=True)
    released = crossing_after(time, column(table, "v(xtune.xmaster.rsti)"), vhalf, opened - 0.15e-6, rising=False)
    over = column(table, "v(xtune.xmaster.vint)") - column(table, "v(xtune.xmaster.vcomp)")
    crossed = crossing_after(time, over, 0.0, opened + 0.05e-6, rising=True)
    if closed is None or released is None or crossed is None or crossed > fall(window + 1):
        raise MeasureError(f"window {window}: no close, release or crossing of VCOMP")
    return {"charge_ns": (crossed - opened) * 1e9, "window_ns": (closed - opened) * 1e9,
            "release_ns": (released - opened) * 1e9}


def decisions(table, count, vhalf):
    """The comparator's decision on each window, read where the logic reads it."""
    time = list(table.values())[0]
    compare = column(table, "v(cmp)")
    result = []
    for window in range(1, count + 1):
        at = fall(window + 1) - SAMPLE_BEFORE
        if at > time[-1]:
            raise MeasureError(f"the run ends before window {window}'s decision")
        result.append(bool(np.interp(at, time, compare) > vhalf))
    return result


def start_figures(table, vhalf):
    low = window_charge(table, CHARGE_LOW_WINDOW, vhalf)
    high = window_charge(table, CHARGE_HIGH_WINDOW, vhalf)
    return {"word": 0, "charge_low_ns": low["charge_ns"], "charge_high_ns": high["charge_ns"],
            "window_ns": 0.5 * (low["window_ns"] + high["window_ns"])}


# ---------------------------------------------------------------- SAR paths
def sar_path(decide, bits=6):
    """Trial words of one phase's SAR and the word it ends on, for a decision
    function of the trial word (high keeps the trial bit)."""
    word, trials = 0, []
    for bit in reversed(range(bits)):
        trial = word | (1 << bit)
        trials.append(trial)
        if decide(trial):
            word = trial
    return trials, word


def replay(trials, decisions, bits=6):
    """Walk the SAR over the decisions on scheduled trials. Returns the word
    when every trial was the one that the SAR would try after the decisions
    before it, else None, and in both cases the decisions that held."""
    word, held = 0, {}
    for index, bit in enumerate(reversed(range(bits))):
        trial = word | (1 << bit)
        if index >= len(trials) or trials[index] != trial:
            return None, held
        held[trial] = decisions[index]
        if decisions[index]:
            word = trial
    return word, held
