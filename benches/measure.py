# ----------------------------------------------------------------------------
# measure.py  filter response and calibration measurements
# ----------------------------------------------------------------------------
"""Measurements on the data that the calib deck writes.

The ripple-band edge is the highest frequency, above the last passband peak,
at which the gain is still within the ripple (0.5 dB) of the largest
passband gain.  For an ideal even-order Chebyshev response this is also the
frequency at which the gain falls back to its DC value, and the passband
ripple, taken from the sweep's first point to the edge, is then exactly the
0.5 dB of the design.
"""

import os

import numpy as np

RIPPLE_DB = 0.5


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------- input checks
def _check_sweep(freq, gain_db):
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freq.ndim != 1 or freq.shape != gain_db.shape:
        raise MeasureError("frequency and gain must be 1-D arrays of one length")
    if freq.size < 8:
        raise MeasureError("too few points in the sweep")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain_db))):
        raise MeasureError("sweep holds a non-finite value")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    return freq, gain_db


def _log_interp(freq, gain_db, index, level):
    """Frequency where the gain crosses level between index and index + 1."""
    g0, g1 = gain_db[index], gain_db[index + 1]
    x0, x1 = np.log(freq[index]), np.log(freq[index + 1])
    share = (g0 - level) / (g0 - g1)
    return float(np.exp(x0 + share * (x1 - x0)))


def gain_at(freq, gain_db, target):
    freq, gain_db = _check_sweep(freq, gain_db)
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target} Hz lies outside the sweep")
    return float(np.interp(np.log(target), np.log(freq), gain_db))


# ---------------------------------------------------------------- ripple-band edge
def _passband(gain_db):
    """Index of the first point 20 dB under DC, and the local maxima before it."""
    deep = np.nonzero(gain_db < gain_db[0] - 20.0)[0]
    if deep.size == 0:
        raise MeasureError("the sweep never reaches the stopband")
    stop = deep[0]
    peaks = [i for i in range(1, stop) if gain_db[i] >= gain_db[i - 1] and gain_db[i] > gain_db[i + 1]]
    return stop, peaks


def ripple_edge(freq, gain_db, ripple_db=RIPPLE_DB):
    """Ripple-band edge in Hz from a gain sweep in dB."""
    freq, gain_db = _check_sweep(freq, gain_db)
    stop, peaks = _passband(gain_db)
    peak_db = float(np.max(gain_db[: stop + 1]))

    # above the last peak, or DC for a monotonic response
    last_peak = peaks[-1] if peaks else 0
    level = peak_db - ripple_db
    for i in range(last_peak, stop):
        if gain_db[i] >= level > gain_db[i + 1]:
            return _log_interp(freq, gain_db, i, level)
    raise MeasureError("no ripple-band edge above the last peak")


# ---------------------------------------------------------------- passband ripple
def passband_ripple(freq, gain_db, ripple_db=RIPPLE_DB):
    """Largest less smallest gain from the sweep's first point to the
    ripple-band edge, the edge's own level included, in dB."""
    freq, gain_db = _check_sweep(freq, gain_db)
    edge = ripple_edge(freq, gain_db, ripple_db)
    band = gain_db[freq < edge]
    lowest = min(float(np.min(band)), gain_at(freq, gain_db, edge))
    return float(np.max(band)) - lowest


def inner_ripple(freq, gain_db):
    """Largest less smallest gain from the sweep's first point to the last
    passband peak. The roll-off to the edge is left out, so the figure shows
    how far inside the ripple the low-frequency level and the valley sit."""
    freq, gain_db = _check_sweep(freq, gain_db)
    _, peaks = _passband(gain_db)
    if not peaks:
        raise MeasureError("no passband peak")
    inner = gain_db[: peaks[-1] + 1]
    return float(np.max(inner) - np.min(inner))


def attenuation(freq, gain_db, target):
    """Attenuation in dB at target below the DC gain (the sweep's first point)."""
    freq, gain_db = _check_sweep(freq, gain_db)
    return float(gain_db[0] - gain_at(freq, gain_db, target))


# ---------------------------------------------------------------- tone in the transient
def tone_amplitude(time, signal, frequency):
    """Peak amplitude of one tone, fitted over whole periods at the end of the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 16:
        raise MeasureError("time and signal must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("record holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must be rising")
    periods = int((time[-1] - time[0]) * frequency)
    if periods < 1:
        raise MeasureError("record is shorter than one period")
    keep = time >= time[-1] - periods / frequency
    t, v = time[keep], signal[keep]
    basis = np.column_stack([np.sin(2 * np.pi * frequency * t), np.cos(2 * np.pi * frequency * t), np.ones_like(t)])
    coeff, *_ = np.linalg.lstsq(basis, v, rcond=None)
    return float(np.hypot(coeff[0], coeff[1]))


# ---------------------------------------------------------------- SAR words
def final_word(m1, m2, m3, m4):
    """The logic's compute: s = 2 (m3 + m4) - (m1 + m2), rounded half up, clamped."""
    s = 2 * (m3 + m4) - (m1 + m2)
    return min(max((s + 1) >> 1, 0), 63)


def phase_words(samples):
    """Words of the four phases from per-cycle samples of the master's controls.

    samples: rows of (m, sw1, sw2, pd, cmp), each taken just before a falling
    clock edge, in time order.  The last cycle of a phase holds its trial in the
    LSB, and the comparator's decision there completes the word.
    """
    words = {}
    rows = list(samples)
    for index, (m, sw1, sw2, pd, cmp) in enumerate(rows):
        if pd or not m & 1:
            continue
        nxt = rows[index + 1] if index + 1 < len(rows) else None
        ends = nxt is None or nxt[3] or (nxt[1], nxt[2]) != (sw1, sw2)
        if ends:
            words[(sw1, sw2)] = (m & 0b111110) | (1 if cmp else 0)
    order = [(0, 0), (0, 1), (1, 0), (1, 1)]
    missing = [key for key in order if key not in words]
    if missing:
        raise MeasureError(f"no complete word for phases {missing}")
    return [words[key] for key in order]


# ---------------------------------------------------------------- operating point
TRANSIENT_OP = "transient op started"


def check_operating_points(log_text):
    """Raise unless every operating point in an ngspice log converged by itself.

    ngspice falls back to a transient operating point when Newton, gmin and
    source stepping all fail, and that point can leave a latch or a start-up
    circuit anywhere, so the fallback counts as a failed operating point.
    """
    if not log_text.strip():
        raise MeasureError("the simulator log is empty")
    fallbacks = log_text.lower().count(TRANSIENT_OP)
    if fallbacks:
        raise MeasureError(f"{fallbacks} operating point(s) reached only by ngspice's transient fallback")


def check_run_log(folder):
    """check_operating_points on the run.log that signoff leaves in a run folder."""
    with open(os.path.join(folder, "run.log")) as handle:
        check_operating_points(handle.read())
