# ----------------------------------------------------------------------------
# master_windows.py  master charge windows at set words
# ----------------------------------------------------------------------------
"""Schedule, control waveforms and measurements of benches/model/master.sp.

CLK rises at 0.25 us and falls at 0.75 us in every 1 us period. Window n
(from 1) is CLKD's low time after the n-th falling edge of CLK. Its word,
SW1 and SW2 ramp over 1 ns from 3.25 ns after that edge, where the logic's
outputs move through the cosim bridges.

The first four windows hold word 0 with SW1 low and the next two word 0 with
SW1 high, so the master settles from its operating point and the fourth and
sixth windows give the charge times at word 0.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from calib_post import column, read_table  # noqa: E402
from measure import MeasureError  # noqa: E402
from waveform import crossing_after  # noqa: E402

PERIOD = 1e-6
FIRST_FALL = 0.75e-6
CONTROL_DELAY = 3.25e-9
EDGE = 1e-9
SAMPLE_BEFORE = 20e-9
START_WINDOWS = ((0, 0, 0),) * 4 + ((0, 1, 0),) * 2
CHARGE_LOW_WINDOW = 4
CHARGE_HIGH_WINDOW = 6


def fall(window, period=PERIOD):
    """CLK's n-th falling edge (window n opens after it), CLK high for the
    first 0.5 us of each period after 0.25 us."""
    return FIRST_FALL + (window - 1) * period


def stop_time(windows):
    """Just past where the logic would read the last window's decision."""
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
def window_charge(table, window, vhalf, period=PERIOD):
    """Charge time from the window's opening (CLKC falling) to VINT passing
    VCOMP, the window's length, and the reset's release after the opening.
    A bench with a longer CLK period, whose low time is the window, gives
    that period."""
    time = list(table.values())[0]
    gate = column(table, "v(xtune.xmaster.clkc)")
    opened = crossing_after(time, gate, vhalf, fall(window, period) - 0.15e-6, rising=False)
    if opened is None:
        raise MeasureError(f"window {window} never opened")
    closed = crossing_after(time, gate, vhalf, opened + 0.15e-6, rising=True)
    released = crossing_after(time, column(table, "v(xtune.xmaster.rsti)"), vhalf, opened - 0.15e-6, rising=False)
    over = column(table, "v(xtune.xmaster.vint)") - column(table, "v(xtune.xmaster.vcomp)")
    crossed = crossing_after(time, over, 0.0, opened + 0.05e-6, rising=True)
    if closed is None or released is None or crossed is None or crossed > fall(window + 1, period):
        raise MeasureError(f"window {window}: no close, release or crossing of VCOMP")
    return {"charge_ns": (crossed - opened) * 1e9, "window_ns": (closed - opened) * 1e9,
            "release_ns": (released - opened) * 1e9}


def start_figures(table, vhalf):
    low = window_charge(table, CHARGE_LOW_WINDOW, vhalf)
    high = window_charge(table, CHARGE_HIGH_WINDOW, vhalf)
    return {"word": 0, "charge_low_ns": low["charge_ns"], "charge_high_ns": high["charge_ns"],
            "window_ns": 0.5 * (low["window_ns"] + high["window_ns"])}
