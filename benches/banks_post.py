#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# banks_post.py  bank B's step against bank A's in the master
# ----------------------------------------------------------------------------
"""Reads banks_tran.txt from $SIGNOFF_DIR (or the folder given as the first
argument) and prints the master's charge times and the step ratio.

With SW1 high, bank B takes the word beside bank A and I3 joins I1, so the
charge time's step from word 0 to word 16 stays that of bank A alone with
SW1 low when the banks and the mirror legs match. Bank B's word reaches it
through the master's select logic, which no block deck of the model runs.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from calib_post import column, read_table  # noqa: E402
from master_windows import window_charge  # noqa: E402
from measure import MeasureError, check_run_log  # noqa: E402

WINDOWS = {"low_0": 4, "low_16": 5, "high_16": 7, "high_0": 8}
PERIOD = 1.5e-6  # banks.sp's CLK period, low for 1 us


def step_ratio(charges):
    low = charges["low_16"] - charges["low_0"]
    high = charges["high_16"] - charges["high_0"]
    if low <= 0:
        raise MeasureError("word 16 did not lengthen the charge with SW1 low")
    return high / low


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    check_run_log(folder)
    table = read_table(os.path.join(folder, "banks_tran.txt"))
    vhalf = float(np.max(column(table, "v(vddt)"))) / 2
    charges = {name: window_charge(table, window, vhalf, PERIOD)["charge_ns"] for name, window in WINDOWS.items()}
    for name, value in charges.items():
        print(f"charge_{name}_ns = {value:.4f}")
    print(f"step_ratio = {step_ratio(charges):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"banks_post: {error}", file=sys.stderr)
        sys.exit(1)
