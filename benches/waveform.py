# ----------------------------------------------------------------------------
# waveform.py  wrdata reader and ngspice-style measures
# ----------------------------------------------------------------------------
"""The measures follow ngspice's meas, so that a figure moved out of a deck
keeps its value. A crossing or a value at a point is interpolated linearly in
the scale, also on a logarithmic AC sweep, and an average is the trapezoidal
mean of the samples inside its window, with no interpolation at its ends.
meas hands its result on through a printed %e, so every result here is
rounded to seven significant digits too (as_measured). Unlike meas, a
crossing between the first two samples counts."""

import math

import numpy as np

from measure import MeasureError


# ---------------------------------------------------------------- reader
def read_vectors(path, names):
    """Scale and named vectors of a file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name (real, then imaginary)
    and is returned complex. Names are matched without regard to case.
    """
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row does not match the {len(header)} names of its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a non-finite value")

    scale = data[:, 0]
    if scale.size < 2 or np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale ({header[0]}) must rise")

    columns = {}
    index = 1
    while index < len(header):
        name = header[index].lower()
        if name in columns:
            raise MeasureError(f"{path}: {header[index]} is written twice")
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1

    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return scale, {name: columns[name.lower()] for name in names}


# ---------------------------------------------------------------- measures
def as_measured(value):
    """value as a meas result reaches the deck's vectors, or None.

    meas prints its result with %e and reads the text back with ngspice's own
    number parser, which adds the fraction and scales by the exponent in
    separate roundings. Both steps are copied, so that a figure printed with
    six digits rounds as the deck's did (0.5598645 prints as 0.559865).
    """
    if value is None or not math.isfinite(value):
        return None
    mantissa, exponent = f"{value:e}".split("e")
    whole, fraction = mantissa.lstrip("-").split(".")
    number = float(int(whole)) + float(int(fraction)) * 10.0 ** -len(fraction)
    if mantissa.startswith("-"):
        number = -number
    power = int(exponent)
    return number * 10.0 ** power if power else number


def _interpolate(x0, x1, y0, y1, level):
    if y1 == y0:
        return float(x1)
    return float(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def crossing(scale, values, level, edge="cross", count=1):
    """Scale value at which values pass level, or None (meas ... when).

    edge is "rise", "fall" or "cross" (either way), and count the number of
    that edge from the first, or "last". A sample that touches the level
    counts as a crossing.
    """
    return as_measured(_crossing(scale, values, level, edge, count))


def find_when(scale, values, when_values, level, edge="cross", count=1):
    """values at the scale point where when_values pass level, or None (meas ... find ... when)."""
    at = _crossing(scale, when_values, level, edge, count)
    return None if at is None else as_measured(_value_at(scale, values, at))


def _crossing(scale, values, level, edge, count):
    if edge not in ("rise", "fall", "cross"):
        raise ValueError(f"unknown edge {edge}")
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)

    found = None
    seen = 0
    above = values[0] >= level
    for index in range(1, scale.size):
        value = values[index]
        if above and value <= level:
            kind, above = "fall", False
        elif not above and value >= level:
            kind, above = "rise", True
        else:
            continue
        if edge not in ("cross", kind):
            continue
        seen += 1
        found = _interpolate(scale[index - 1], scale[index], values[index - 1], value, level)
        if count != "last" and seen == count:
            return found
    return found if count == "last" else None


def value_at(scale, values, at):
    """values interpolated at the scale point at, or None outside the scale (meas ... find ... at)."""
    return as_measured(_value_at(scale, values, at))


def _value_at(scale, values, at):
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    for index in range(1, scale.size):
        if scale[index - 1] <= at <= scale[index]:
            x0, x1 = scale[index - 1], scale[index]
            y0, y1 = values[index - 1], values[index]
            return float(y0 + (at - x0) * (y1 - y0) / (x1 - x0))
    return None


def _window(scale, start, stop):
    scale = np.asarray(scale, dtype=float)
    return (scale >= start) & (scale <= stop)


def average(scale, values, start, stop):
    """Trapezoidal mean of the samples from start to stop, or None with fewer than two."""
    inside = _window(scale, start, stop)
    if np.count_nonzero(inside) < 2:
        return None
    x = np.asarray(scale, dtype=float)[inside]
    y = np.asarray(values, dtype=float)[inside]
    area = np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))
    return as_measured(area / (x[-1] - x[0]))


def maximum(scale, values, start, stop):
    """Largest sample from start to stop, or None when the window holds none."""
    inside = _window(scale, start, stop)
    if not np.any(inside):
        return None
    return as_measured(np.max(np.asarray(values, dtype=float)[inside]))


def continuous_phase(response):
    """Phase in degrees, each point taken within half a turn of the one before (ngspice's cph)."""
    angles = np.angle(np.asarray(response, dtype=complex))
    phase = np.empty(angles.size)
    last = angles[0]
    phase[0] = last
    for index in range(1, angles.size):
        last = angles[index] - 2 * math.pi * math.floor((angles[index] - last) / (2 * math.pi) + 0.5)
        phase[index] = last
    return phase * 180 / math.pi


def double_injection(tv, ti):
    """Loop gain at one break from its voltage and current injection ratios (Middlebrook)."""
    return (tv * ti - 1) / (tv + ti + 2)


def crossing_after(scale, values, level, after, rising):
    """First rising or falling crossing of level later than after, interpolated
    at full precision; None if there is none."""
    scale = np.asarray(scale, dtype=float)
    above = np.asarray(values, dtype=float) > level
    edges = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    for index in np.nonzero(edges & (scale[1:] > after))[0]:
        found = _interpolate(scale[index], scale[index + 1], values[index], values[index + 1], level)
        if found > after:
            return found
    return None
