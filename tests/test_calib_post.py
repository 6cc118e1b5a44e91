# ----------------------------------------------------------------------------
# test_calib_post.py  calib post script on synthetic transients
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import calib_post  # noqa: E402
from measure import MeasureError, phase_words  # noqa: E402

VDD = 1.2
EDGE = 2e-9
PERIOD = 1e-6
CLK_RISE = 0.25e-6
CLK_FALL = 0.75e-6


# ---------------------------------------------------------------- synthetic waveforms
def line(initial, changes):
    """Breakpoints of a waveform that ramps over 2 ns at each (time, level) change."""
    points, level = [(0.0, initial)], initial
    for at, new in sorted(changes):
        points += [(at, level), (at + EDGE, new)]
        level = new
    return points


def sample(lines, stop, step=10e-9):
    """Table of the lines on a grid that holds every breakpoint, time first."""
    grid = [np.arange(0.0, stop, step)] + [np.array([at for at, _ in points]) for points in lines.values()]
    time = np.unique(np.round(np.concatenate(grid), 15))
    time = time[time <= stop]
    table = {"time": time}
    for name, points in lines.items():
        at, level = zip(*points)
        table[name] = np.interp(time, at, level)
    return table


def write_table(path, table):
    with open(path, "w") as handle:
        handle.write(" ".join(table) + "\n")
        for row in zip(*table.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def clock(cycles, rise_delay=0.0, fall_delay=0.0):
    changes = []
    for index in range(cycles):
        changes += [(CLK_RISE + index * PERIOD + rise_delay, VDD), (CLK_FALL + index * PERIOD + fall_delay, 0.0)]
    return changes


# ---------------------------------------------------------------- words of the four phases
def sar_rows(word, sw1, sw2):
    """(trial, sw1, sw2, pd, decision) for each cycle of one phase, MSB first."""
    rows = []
    for bit in range(5, -1, -1):
        trial = (word & ~((1 << (bit + 1)) - 1)) | (1 << bit)
        rows.append((trial, sw1, sw2, False, bool(word >> bit & 1)))
    return rows


def master_transient(words):
    """Controls change 3 ns after each CLK fall for the cycle that follows,
    and CMP takes the cycle's decision 10 ns after its CLK rise and holds it."""
    rows = [(32, 0, 0, True, False)]
    for word, (sw1, sw2) in zip(words, [(0, 0), (0, 1), (1, 0), (1, 1)]):
        rows += sar_rows(word, sw1, sw2)
    rows += [(32, 0, 0, True, False)] * 2

    changes = {name: [] for name in ("m", "sw1", "sw2", "pd", "cmp")}
    for index, (m, sw1, sw2, pd, decision) in enumerate(rows):
        applied = CLK_FALL + (index - 1) * PERIOD + 3e-9 if index else None
        for name, value in (("m", m), ("sw1", sw1), ("sw2", sw2), ("pd", pd)):
            changes[name].append((applied, value))
        changes["cmp"].append((CLK_RISE + index * PERIOD + 10e-9, decision))

    def logic(values, initial):
        return line(initial * VDD, [(at, value * VDD) for at, value in values if at is not None])

    lines = {"v(clk)": line(0.0, clock(len(rows)))}
    lines["v(cmp)"] = logic(changes["cmp"], 0)
    for bit in range(5, -1, -1):
        lines[f"v(l_m{bit})"] = logic([(at, m >> bit & 1) for at, m in changes["m"]], rows[0][0] >> bit & 1)
    lines["v(l_sw1)"] = logic(changes["sw1"], rows[0][1])
    lines["v(l_sw2)"] = logic(changes["sw2"], rows[0][2])
    lines["v(l_pd)"] = logic(changes["pd"], rows[0][3])
    return sample(lines, (len(rows) + 0.5) * PERIOD)


@pytest.mark.parametrize("words", [[25, 38, 41, 54], [54, 41, 38, 25]])
def test_cycle_samples_give_the_known_words(tmp_path, words):
    """Fails on sampling at the rising CLK edge (CMP is a cycle late), on
    sampling 20 ns after the falling edge (the next trial is on the lines),
    and on a reversed bit order (the words are not palindromes)."""
    path = tmp_path / "calib_tran.txt"
    write_table(path, master_transient(words))
    table = calib_post.read_table(str(path))
    assert phase_words(calib_post.cycle_samples(table, VDD / 2)) == words


def test_cycle_samples_one_row_per_falling_edge():
    table = master_transient([25, 38, 41, 54])
    samples = calib_post.cycle_samples(table, VDD / 2)
    assert len(samples) == 27
    assert samples[0] == (32, False, False, True, False)
    assert samples[1] == (32, False, False, False, False)
    assert samples[6] == (25, False, False, False, True)


def test_cycle_samples_without_a_word_line_fail():
    table = master_transient([25, 38, 41, 54])
    del table["v(l_m3)"]
    with pytest.raises(MeasureError):
        calib_post.cycle_samples(table, VDD / 2)


# ---------------------------------------------------------------- DONE, CLKD and supplies
RELEASE = 11.8e-6
DONE = 39.75e-6
STOP = 52e-6


def calib_transient(rise_delay=9.42e-9, fall_delay=7.15e-9, filter_ma=(-2.0, -2.2), master_na=-16.8):
    """DONE's first rise 27.95 us after the reset's release, falling at 44 us
    and rising again at 48 us. CLKD follows CLK by other delays before 15.2 us.
    VDDA's current steps between its two values in the middle of the averaging
    window, and both supplies draw more before DONE and after DONE + 7 us."""
    cycles = int(STOP / PERIOD)
    early = [(at, level) for at, level in clock(cycles, 12e-9, 3e-9) if at < 15.2e-6]
    late = [(at, level) for at, level in clock(cycles, rise_delay, fall_delay) if at >= 15.2e-6]
    middle = DONE + 4e-6
    lines = {
        "v(clk)": line(0.0, clock(cycles)),
        "v(rst_n)": line(0.0, [(RELEASE, VDD)]),
        "v(done)": line(0.0, [(DONE, VDD), (44e-6, 0.0), (48e-6, VDD)]),
        "v(vdda)": [(0.0, 0.0), (2e-6, VDD)],
        "i(vdda)": line(-3.0e-3, [(DONE, filter_ma[0] * 1e-3), (middle, filter_ma[1] * 1e-3), (DONE + 7e-6, -5e-3)]),
        "i(vddt)": line(-150e-6, [(DONE, master_na * 1e-9), (DONE + 7e-6, -150e-6)]),
        "v(xana.xtune.clkd)": line(0.0, early + late),
    }
    return sample(lines, STOP)


def waves(table, *names):
    return [table["time"]] + [table[name] for name in names]


def test_done_from_release_to_first_rise():
    """Fails on DONE's falling edge (32.2 us), its last rise (36.2 us) or a
    reset edge other than the release."""
    table = calib_transient()
    release, finish = calib_post.release_and_done(*waves(table, "v(vdda)", "v(rst_n)", "v(done)"))
    assert release == pytest.approx(RELEASE + 1e-9, abs=1e-12)
    assert finish == pytest.approx(DONE + 1e-9, abs=1e-12)
    assert (finish - release) * 1e6 == pytest.approx(27.95, abs=1e-6)


def test_done_before_release_fails():
    table = calib_transient()
    with pytest.raises(MeasureError):
        calib_post.release_and_done(*waves(table, "v(vdda)", "v(done)", "v(rst_n)"))


def test_done_that_never_rises_fails():
    table = calib_transient()
    with pytest.raises(MeasureError):
        calib_post.release_and_done(table["time"], table["v(vdda)"], table["v(rst_n)"],
                                    np.zeros_like(table["time"]))


@pytest.mark.parametrize("rise, fall", [(9.42e-9, 7.15e-9), (7.15e-9, 9.42e-9)])
def test_clkd_delays_on_the_first_cycle_after_15_2_us(rise, fall):
    """Unequal delays in both orders, so a swapped edge changes the error's sign;
    earlier cycles are delayed by 12 and 3 ns."""
    table = calib_transient(rise_delay=rise, fall_delay=fall)
    found_rise, found_fall = calib_post.clkd_delays(*waves(table, "v(vdda)", "v(clk)", "v(xana.xtune.clkd)"))
    assert found_rise == pytest.approx(rise, abs=1e-13)
    assert found_fall == pytest.approx(fall, abs=1e-13)


def test_clkd_without_edges_after_the_start_fails():
    table = calib_transient()
    with pytest.raises(MeasureError):
        calib_post.clkd_delays(*waves(table, "v(vdda)", "v(clk)", "v(xana.xtune.clkd)"), after=STOP)


def test_supply_current_sign_and_average():
    """-2.0 mA and -2.2 mA for 2 us each average to 2.1 mA delivered."""
    table = calib_transient()
    start, stop = DONE + 1e-9 + 2e-6, DONE + 1e-9 + 6e-6
    delivered = calib_post.delivered_current(table["time"], table["i(vdda)"], start, stop)
    assert delivered == pytest.approx(2.1e-3, rel=1e-6)
    master = calib_post.delivered_current(table["time"], table["i(vddt)"], start, stop)
    assert master == pytest.approx(16.8e-9, rel=1e-6)


def test_current_into_a_source_reads_negative():
    table = calib_transient(master_na=5.0)
    master = calib_post.delivered_current(table["time"], table["i(vddt)"], DONE + 2e-6, DONE + 6e-6)
    assert master == pytest.approx(-5e-9, rel=1e-6)


def test_average_outside_the_record_fails():
    table = calib_transient()
    with pytest.raises(MeasureError):
        calib_post.delivered_current(table["time"], table["i(vdda)"], STOP - 2e-6, STOP + 2e-6)


def test_figures_from_the_written_table(tmp_path):
    path = tmp_path / "calib_tran.txt"
    write_table(path, calib_transient())
    figures = calib_post.timing_and_supply(calib_post.read_table(str(path)))
    assert list(figures) == ["done_us", "clkd_rise_ns", "clkd_fall_ns", "window_err_ns", "filter_mw",
                             "master_off_ua"]
    assert figures["done_us"] == pytest.approx(27.95, abs=1e-5)
    assert figures["clkd_rise_ns"] == pytest.approx(9.42, abs=1e-4)
    assert figures["clkd_fall_ns"] == pytest.approx(7.15, abs=1e-4)
    assert figures["window_err_ns"] == pytest.approx(2.27, abs=1e-4)
    assert figures["filter_mw"] == pytest.approx(2.1 * VDD, rel=1e-5)
    assert figures["master_off_ua"] == pytest.approx(0.0168, rel=1e-5)


@pytest.mark.parametrize("name", ["i(vdda)", "i(vddt)", "v(vdda)", "v(xana.xtune.clkd)", "v(done)"])
def test_missing_column_fails(name):
    table = calib_transient()
    del table[name]
    with pytest.raises(MeasureError, match="no column"):
        calib_post.timing_and_supply(table)


def test_garbled_waveforms_fail():
    table = calib_transient()
    current = table["i(vdda)"].copy()
    current[len(current) // 2] = np.nan
    with pytest.raises(MeasureError):
        calib_post.delivered_current(table["time"], current, DONE, DONE + 4e-6)
    with pytest.raises(MeasureError):
        calib_post.crossing(table["time"], table["v(done)"][:-1], VDD / 2, "rise")
    with pytest.raises(MeasureError):
        calib_post.release_and_done(table["time"], np.zeros_like(table["time"]), table["v(rst_n)"],
                                    table["v(done)"])
