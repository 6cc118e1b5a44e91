#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_post.py  bias start-up from the supply ramp
# ----------------------------------------------------------------------------
"""Reads bias_tran.txt from $SIGNOFF_DIR (or the folder given as the first
argument) and prints the bias cell's settling times and final currents."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, check_run_log  # noqa: E402
from waveform import average, crossing, read_vectors  # noqa: E402

VECTORS = ("v(vdda)", "v(vcm)", "ivbn", "ibt")

# ---------------------------------------------------------------- limits
# The ramp ends at exactly 1.08 V at the slow corners, so the supply counts
# as valid 0.1 mV below it.
SUPPLY_VALID_V = 1.0799
FINAL_FROM     = 35e-6
FINAL_TO       = 40e-6
RECORD_END     = 39.99e-6
BAND           = 0.01
MIN_CURRENT    = 1e-6


def last_outside(time, error, band=BAND):
    """Last sample time at which error exceeds band, or 0 if none does."""
    outside = np.asarray(error) > band
    return float(np.max(time[outside])) if np.any(outside) else 0.0


def figures(time, vectors):
    """Supply-valid time, final currents and settling times, all in us and uA.

    Settling is counted from the start of the supply ramp, which is earlier
    than the 1.08 V crossing at every corner, so the time can only read high
    against its row. It is the last sample outside 1 % of the final value (the
    mean from 35 to 40 us) and is given only if that lies before 35 us. A bias
    below 1 uA at the end never started, so it gives no time.
    """
    if time[-1] <= RECORD_END:
        raise MeasureError(f"the transient stops at {time[-1] * 1e6:.4g} us, short of {FINAL_TO * 1e6:.4g} us")
    valid = crossing(time, vectors["v(vdda)"], SUPPLY_VALID_V, edge="rise")
    if valid is None or valid <= 0:
        raise MeasureError(f"VDDA never rises through {SUPPLY_VALID_V} V")
    out = {"supply_valid_us": valid * 1e6}

    ivbn_final = average(time, vectors["ivbn"], FINAL_FROM, FINAL_TO)
    ibt_final = average(time, vectors["ibt"], FINAL_FROM, FINAL_TO)
    if ivbn_final is not None and ivbn_final > 0:
        out["ivbn_ua"] = ivbn_final * 1e6
    if ibt_final is not None and ibt_final > 0:
        out["ibt_ua"] = ibt_final * 1e6

    if ivbn_final is not None and ivbn_final > MIN_CURRENT:
        error = np.abs(vectors["ivbn"] / (abs(ivbn_final) + 1e-15) - 1)
        last = last_outside(time, error)
        if last < FINAL_FROM:
            out["settle_us"] = last * 1e6

    vdda = vectors["v(vdda)"]
    error = np.abs(2 * vectors["v(vcm)"] - vdda) / (vdda + 1e-6)
    last = last_outside(time, error)
    if last < FINAL_FROM:
        out["vcm_settle_us"] = last * 1e6
    return out


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    check_run_log(folder)
    time, vectors = read_vectors(os.path.join(folder, "bias_tran.txt"), VECTORS)
    found = figures(time, vectors)

    print("op_fallbacks = 0")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"bias_post: {error}", file=sys.stderr)
        sys.exit(1)
