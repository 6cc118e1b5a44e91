#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linearity_post.py  two-tone IM3 and one-tone THD of the slave
# ----------------------------------------------------------------------------
"""Reads linearity_two_tone.txt and linearity_one_tone.txt from $SIGNOFF_DIR
(or the folder given as the first argument) and prints the slave's
intermodulation and distortion figures."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from calib_post import read_columns  # noqa: E402
from measure import MeasureError  # noqa: E402

# ---------------------------------------------------------------- stimulus
# Both records hold a whole number of periods of every tone, so each tone
# and product falls on a bin of a plain DFT.
TONE_LOWER_HZ = 0.8e6
TONE_UPPER_HZ = 0.9e6
TWO_TONE_S    = 10e-6
TONE_THIRD_HZ = 1e6 / 3
ONE_TONE_S    = 9e-6
HARMONICS     = (2, 3, 4, 5)
MIN_POINTS    = 1000


def uniform_record(time, signal, length):
    """The record as a uniform sample of exactly length seconds."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < MIN_POINTS:
        raise MeasureError("a record needs one time column and one signal column of at least "
                           f"{MIN_POINTS} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("a record holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("record times must rise")
    span = time[-1] - time[0]
    if abs(span - length) > 0.01 * length:
        raise MeasureError(f"the record spans {span * 1e6:.4g} us, not {length * 1e6:.4g} us")

    # one period exactly, the end point left out
    count = time.size - 1
    grid = time[0] + np.arange(count) * (length / count)
    return grid, np.interp(grid, time, signal)


def amplitude(time, signal, freq):
    """Peak amplitude of the component at freq, by a single-bin DFT."""
    phase = np.exp(-2j * np.pi * freq * (time - time[0]))
    return float(2 * abs(np.mean(signal * phase)))


def two_tone(time, signal):
    """Tone amplitudes and both third-order products in dBc.

    Each product is taken against the mean of the two tones' amplitudes.
    """
    time, signal = uniform_record(time, signal, TWO_TONE_S)
    lower = amplitude(time, signal, TONE_LOWER_HZ)
    upper = amplitude(time, signal, TONE_UPPER_HZ)
    if min(lower, upper) <= 0:
        raise MeasureError("a tone is missing from the two-tone record")
    tone = 0.5 * (lower + upper)
    product_low = amplitude(time, signal, 2 * TONE_LOWER_HZ - TONE_UPPER_HZ)
    product_high = amplitude(time, signal, 2 * TONE_UPPER_HZ - TONE_LOWER_HZ)
    return {
        "tone_lower_vpp": 2 * lower,
        "tone_upper_vpp": 2 * upper,
        "im3_low_dbc": 20 * np.log10(max(product_low, 1e-15) / tone),
        "im3_high_dbc": 20 * np.log10(max(product_high, 1e-15) / tone),
    }


def one_tone(time, signal):
    """Tone amplitude and THD over harmonics 2 to 5, in dB."""
    time, signal = uniform_record(time, signal, ONE_TONE_S)
    fundamental = amplitude(time, signal, TONE_THIRD_HZ)
    if fundamental <= 0:
        raise MeasureError("the tone is missing from the one-tone record")
    harmonics = [amplitude(time, signal, k * TONE_THIRD_HZ) for k in HARMONICS]
    thd = np.sqrt(np.sum(np.square(harmonics))) / fundamental
    return {"tone_third_vpp": 2 * fundamental, "thd_db": 20 * np.log10(max(thd, 1e-15))}


def figures(folder):
    out = {}
    for name, measure in (("linearity_two_tone.txt", two_tone), ("linearity_one_tone.txt", one_tone)):
        path = os.path.join(folder, name)
        header, data = read_columns(path)
        if [name.lower() for name in header] != ["time", "out"]:
            raise MeasureError(f"{path} holds {header}, not time and out")
        out.update(measure(data[:, 0], data[:, 1]))
    out["im3_dbc"] = max(out["im3_low_dbc"], out["im3_high_dbc"])
    return out


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(folder)
    except (MeasureError, OSError) as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        return 1
    for name in ("im3_dbc", "im3_low_dbc", "im3_high_dbc", "thd_db",
                 "tone_lower_vpp", "tone_upper_vpp", "tone_third_vpp"):
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
