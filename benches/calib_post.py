#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calib_post.py  figures from the calib deck's data
# ----------------------------------------------------------------------------
"""Reads calib_ac.txt and calib_tran.txt from $SIGNOFF_DIR (or the folder
given as the first argument) and prints the calibrated figures."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, attenuation, check_run_log, final_word, inner_ripple,  # noqa: E402
                     passband_ripple, phase_words, ripple_edge, tone_amplitude)

TONE_HZ = 250e3
TONE_IN_V = 0.02
STOP_HZ = 4e6
CLKD_AFTER = 15.2e-6
SUPPLY_WINDOW = (2e-6, 6e-6)


def read_columns(path):
    """Names and data of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise MeasureError(f"{path} is empty")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns under {len(header)} names")
    return header, data


def read_table(path):
    header, data = read_columns(path)
    if len(set(name.lower() for name in header)) != len(header):
        raise MeasureError(f"{path}: repeated column names")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name}")


def response(folder, name="calib_ac.txt"):
    """A complex vector is written as two columns under one name, real then imaginary."""
    header, data = read_columns(os.path.join(folder, name))
    if len(header) != 3 or header[1] != header[2]:
        raise MeasureError(f"{name} must hold frequency, real and imaginary parts")
    freq = data[:, 0]
    h = data[:, 1] + 1j * data[:, 2]
    if np.any(h == 0):
        raise MeasureError("zero gain in the sweep")
    return freq, 20 * np.log10(np.abs(h))


def cycle_samples(table, vhalf):
    time = list(table.values())[0]
    clk = column(table, "v(clk)")
    high = clk > vhalf
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    samples = []
    for index in falls:
        at = time[index] - 20e-9
        pick = lambda name: bool(np.interp(at, time, column(table, name)) > vhalf)  # noqa: E731
        m = sum(pick(f"v(l_m{bit})") << bit for bit in range(6))
        samples.append((m, pick("v(l_sw1)"), pick("v(l_sw2)"), pick("v(l_pd)"), pick("v(cmp)")))
    return samples


# ---------------------------------------------------------------- timing and supply
def waveforms(time, *signals):
    arrays = [np.asarray(values, dtype=float) for values in (time, *signals)]
    if any(values.ndim != 1 or values.shape != arrays[0].shape for values in arrays) or arrays[0].size < 2:
        raise MeasureError("time and signals must be 1-D arrays of one length")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(arrays[0]) <= 0):
        raise MeasureError("time must be rising")
    return arrays


def half_supply(supply):
    """Half the supply's last value, the deck's vhalf."""
    level = 0.5 * float(np.asarray(supply, dtype=float)[-1])
    if not level > 0:
        raise MeasureError(f"supply ends at {2 * level} V")
    return level


def crossing(time, values, level, edge, after=0.0):
    """First crossing of level on a rising or falling edge at or after `after`,
    interpolated linearly between points as ngspice's meas does."""
    time, values = waveforms(time, values)
    if edge == "rise":
        found = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    elif edge == "fall":
        found = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    for index in found:
        share = (level - values[index]) / (values[index + 1] - values[index])
        at = time[index] + share * (time[index + 1] - time[index])
        if at >= after:
            return float(at)
    raise MeasureError(f"no {edge} through {level:.4g} V after {after * 1e6:.3f} us")


def release_and_done(time, supply, reset, done):
    """Times of the reset's release and of DONE's first rise, through half the supply."""
    level = half_supply(supply)
    release = crossing(time, reset, level, "rise")
    finish = crossing(time, done, level, "rise")
    if finish <= release:
        raise MeasureError(f"DONE rises at {finish * 1e6:.3f} us, before the reset's release")
    return release, finish


def clkd_delays(time, supply, clk, clkd, after=CLKD_AFTER):
    """CLKD's delay after CLK on the first rising and the first falling edge
    after `after`. The window is CLKD's low time, so its error is the rising
    delay less the falling."""
    level = half_supply(supply)
    rise = crossing(time, clkd, level, "rise", after) - crossing(time, clk, level, "rise", after)
    fall = crossing(time, clkd, level, "fall", after) - crossing(time, clk, level, "fall", after)
    return rise, fall


def mean_over(time, values, start, stop):
    """Time average from start to stop, trapezoidal, with both ends interpolated."""
    time, values = waveforms(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def delivered_current(time, current, start, stop):
    """Mean current that a voltage source delivers from start to stop. ngspice's
    branch current is negative when the source delivers power."""
    return -mean_over(time, current, start, stop)


def timing_and_supply(table):
    """DONE's delay, the CLKD window and the supplies after DONE, in print units."""
    time = list(table.values())[0]
    supply = column(table, "v(vdda)")
    release, finish = release_and_done(time, supply, column(table, "v(rst_n)"), column(table, "v(done)"))
    rise, fall = clkd_delays(time, supply, column(table, "v(clk)"), column(table, "v(xana.xtune.clkd)"))
    start, stop = (finish + offset for offset in SUPPLY_WINDOW)
    filter_a = delivered_current(time, column(table, "i(vdda)"), start, stop)
    master_a = delivered_current(time, column(table, "i(vddt)"), start, stop)
    return {
        "done_us": (finish - release) * 1e6,
        "clkd_rise_ns": rise * 1e9,
        "clkd_fall_ns": fall * 1e9,
        "window_err_ns": (rise - fall) * 1e9,
        "filter_mw": filter_a * float(supply[-1]) * 1e3,
        "master_off_ua": master_a * 1e6,
    }


def control_settling(folder, vhalf):
    """Time from the last control move to each release of VINT's reset while
    the master runs, and the number of charge windows in which a control moves."""
    table = read_table(os.path.join(folder, "calib_ctrl.txt"))
    time = list(table.values())[0]
    moving = column(table, "moving") > 0
    reset = column(table, "v(xana.xtune.xmaster.rsti)") > vhalf
    running = column(table, "v(l_pd)") < vhalf
    falls = np.nonzero(reset[:-1] & ~reset[1:] & running[1:])[0] + 1
    rises = np.nonzero(~reset[:-1] & reset[1:])[0] + 1
    if len(falls) < 20:
        raise MeasureError(f"only {len(falls)} releases of the reset while the master runs")
    margins, moves = [], 0
    for fall in falls:
        before = np.nonzero(moving[:fall])[0]
        if len(before) == 0:
            raise MeasureError("no control move before a release of the reset")
        margins.append(time[fall] - time[before[-1]])
        later = rises[rises > fall]
        end = later[0] if len(later) else len(time)
        if np.any(moving[fall:end]):
            moves += 1
    return min(margins), moves, len(falls)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    check_run_log(folder)

    tran = read_table(os.path.join(folder, "calib_tran.txt"))
    time = list(tran.values())[0]
    vdd = float(np.max(column(tran, "v(clk)")))
    words = phase_words(cycle_samples(tran, vdd / 2))
    freq, gain_db = response(folder)
    timing = timing_and_supply(tran)

    # words, edge and DONE first, the figures that a calibration is read by
    for index, word in enumerate(words, start=1):
        print(f"m{index} = {word}")
    print(f"code_expected = {final_word(*words)}")
    print(f"edge_mhz = {ripple_edge(freq, gain_db) / 1e6:.5f}")
    print(f"done_us = {timing.pop('done_us'):.6g}")
    print(f"atten_4mhz_db = {attenuation(freq, gain_db, STOP_HZ):.3f}")
    print(f"ripple_db = {passband_ripple(freq, gain_db):.4f}")
    print(f"ripple_inner_db = {inner_ripple(freq, gain_db):.4f}")
    print(f"dc_gain_db = {gain_db[0]:.4f}")
    for name, value in timing.items():
        print(f"{name} = {value:.6g}")

    window = time >= time[-1] - 8e-6
    diff = column(tran, "v(outp)") - column(tran, "v(outn)")
    amplitude = tone_amplitude(time[window], diff[window], TONE_HZ)
    print(f"tone_gain_db = {20 * np.log10(amplitude / TONE_IN_V):.3f}")
    common = 0.5 * (column(tran, "v(outp)") + column(tran, "v(outn)")) - column(tran, "v(vcm)")
    print(f"out_cm_mv = {1e3 * float(np.mean(common[window])):.2f}")

    settle, moves, windows = control_settling(folder, vdd / 2)
    print(f"control_windows = {windows}")
    print(f"control_settle_ns = {settle * 1e9:.3f}")
    print(f"control_window_moves = {moves}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"calib_post: {error}", file=sys.stderr)
        sys.exit(1)
