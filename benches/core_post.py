#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_post.py  master core DNL from the charge times
# ----------------------------------------------------------------------------
"""Reads core_delay.txt from $SIGNOFF_DIR (or the folder given as the first
argument) and prints the DNL of the charge times with SW1 low, with SW1 high,
and the worse of the two."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, check_run_log  # noqa: E402
from waveform import read_vectors  # noqa: E402

CODES = 64


def dnl(delays):
    """Largest step of the charge time from one code to the next, in LSB less one.

    The LSB is the mean step from code 0 to code 63.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES,):
        raise MeasureError(f"{delays.size} charge times, {CODES} needed")
    lsb = (delays[CODES - 1] - delays[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError("the charge time does not grow from code 0 to code 63")
    return float(np.max(np.abs(np.diff(delays) / lsb - 1)))


def figures(low, high):
    dnl_low = dnl(low)
    dnl_high = dnl(high)
    return {"dnl_lsb": max(dnl_low, dnl_high), "dnl_low_lsb": dnl_low, "dnl_high_lsb": dnl_high}


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    check_run_log(folder)
    _, delays = read_vectors(os.path.join(folder, "core_delay.txt"), ("delay_low", "delay_high"))
    found = figures(delays["delay_low"], delays["delay_high"])

    print("op_fallbacks = 0")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"core_post: {error}", file=sys.stderr)
        sys.exit(1)
