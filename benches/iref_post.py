#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iref_post.py  reference loop margin and master start-up
# ----------------------------------------------------------------------------
"""Reads iref_ac.txt and iref_tran.txt from $SIGNOFF_DIR (or the folder given
as the first argument) and prints the reference loop's gain, crossover and
phase margin, and the master's start-up time and currents."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, check_run_log  # noqa: E402
from waveform import (average, continuous_phase, crossing, double_injection, find_when, maximum,  # noqa: E402
                      read_vectors, value_at)

LOOP = ("vbrk_vr1c", "vbrk_vr1m", "ibrk_vbrk", "ibrk_vsens")
STARTUP = ("v(pd)", "v(vdl)", "i2", "vc", "vm", "idd")

# ---------------------------------------------------------------- limits
FINAL_FROM   = 7e-6       # s, final values and master on current
FINAL_TO     = 8e-6
OFF_FROM     = 0.5e-6     # s, master off current
OFF_TO       = 0.9e-6
END_FROM     = 6e-6       # s, error must stay in the band from here
SETTLE_BAND  = 1.27e-3    # relative error
MIN_LOOP_DB  = 20.0       # dB at 1 kHz


# ---------------------------------------------------------------- reference loop
def reference_loop(vectors):
    """Loop gain at the break between the reference leg (VR1C) and R1 with the OTA (VR1M)."""
    tv = -vectors["vbrk_vr1c"] / vectors["vbrk_vr1m"]
    ti = vectors["ibrk_vbrk"] / vectors["ibrk_vsens"]
    return double_injection(tv, ti)


def loop_figures(freq, loop):
    """Gain at 1 kHz, crossover and phase margin of the reference loop.

    The crossover is the first crossing of 0 dB. Nothing is given unless the
    loop has more than 20 dB at 1 kHz and a crossover at a negative phase.
    """
    gain_db = 20 * np.log10(np.abs(loop))
    phase = continuous_phase(loop)
    dc_db = value_at(freq, gain_db, 1e3)
    crossover = crossing(freq, gain_db, 0.0)
    phase_fc = find_when(freq, phase, gain_db, 0.0)
    if dc_db is None or crossover is None or phase_fc is None:
        return {}
    if not (dc_db > MIN_LOOP_DB and crossover > 0 and phase_fc < 0):
        return {}
    return {"pm_deg": 180 + phase_fc, "loop_dc_db": dc_db, "loop_fc_hz": crossover}


# ---------------------------------------------------------------- start-up
def startup_figures(time, vectors):
    """Start-up time after PD falls and the master's currents.

    I2, VCOMP and the VCOMP of rct_master's own instance must all be within
    the band of their final values (the mean from 7 to 8 us), so a fault in
    rct_master's wiring shows too. The time is that of the last crossing of
    the band, and counts only if the error stays inside it from 6 us on.
    """
    if time[-1] < FINAL_TO - 10e-9:
        raise MeasureError(f"the transient stops at {time[-1] * 1e6:.4g} us, short of {FINAL_TO * 1e6:.4g} us")
    out = {}
    half = vectors["v(vdl)"][0] / 2
    t_pd = crossing(time, vectors["v(pd)"], half, edge="fall")

    finals = {name: average(time, vectors[name], FINAL_FROM, FINAL_TO) for name in ("i2", "vc", "vm")}
    if all(value is not None and value > 0 for value in finals.values()):
        error = np.abs(vectors["i2"] / finals["i2"] - 1)
        error = np.maximum(error, np.abs(vectors["vc"] / finals["vc"] - 1))
        error = np.maximum(error, np.abs(vectors["vm"] / finals["vm"] - 1))
        t_out = crossing(time, error, SETTLE_BAND, edge="cross", count="last")
        error_end = maximum(time, error, END_FROM, FINAL_TO)
        if (error_end is not None and error_end < SETTLE_BAND and t_pd is not None and t_pd > 0
                and t_out is not None and t_out > t_pd):
            out["settle_us"] = (t_out - t_pd) * 1e6
        out["i2_ua"] = finals["i2"] * 1e6
        out["vcomp_v"] = finals["vc"]
        out["master_vcomp_v"] = finals["vm"]

    on = average(time, vectors["idd"], FINAL_FROM, FINAL_TO)
    off = average(time, vectors["idd"], OFF_FROM, OFF_TO)
    if on is not None and on > 0:
        out["master_on_ua"] = on * 1e6
    if off is not None and off > 0:
        out["master_off_ua"] = off * 1e6
    return out


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    check_run_log(folder)
    freq, loop_vectors = read_vectors(os.path.join(folder, "iref_ac.txt"), LOOP)
    time, startup_vectors = read_vectors(os.path.join(folder, "iref_tran.txt"), STARTUP)
    found = loop_figures(freq, reference_loop(loop_vectors))
    found.update(startup_figures(time, startup_vectors))

    print("op_fallbacks = 0")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"iref_post: {error}", file=sys.stderr)
        sys.exit(1)
