# ----------------------------------------------------------------------------
# test_core_table.py  core table schedule, sources and measurements
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys

import numpy as np
import pytest

from synthetic import VDD, VHALF, level, parse_sources, pseudo_boolean, quadratic_table, table_transient, write_table
from vectors import BENCHES

sys.path.insert(0, BENCHES)

import core_table  # noqa: E402
from calib_post import read_table  # noqa: E402
from measure import MeasureError  # noqa: E402
from waveform import crossing_after  # noqa: E402

SLOTS = core_table.schedule()
NS = 1e-9
CCAL = 320e-15
LOW = quadratic_table(NS)
HIGH = quadratic_table(0.96 * NS, shift=20.0)
TRIPLE_LOW = {(1, 3, 4): 2.5 * NS}
TRIPLE_HIGH = {(0, 2, 5): -1.5 * NS}


def slot_truth(low, high, slots=SLOTS):
    """Charge time of every slot from the tables with SW1 low and high."""
    return [(high if sw1 else low)[code] for code, sw1, *_ in slots]


def releases(slots=SLOTS):
    """The reset opens 82 ns after a slot's start, 0.37 ns later in each slot."""
    return [(82.0 + 0.37 * index) * NS for index in range(len(slots))]


def cubic(table, triple):
    """A quadratic table with one triple term added."""
    return table + pseudo_boolean(0.0, [0.0] * 6, {}, triple)


# ---------------------------------------------------------------- schedule
def test_schedule_slots_and_codes():
    """Fails on a slot that starts from the operating point being measured,
    on SW1 rising a slot early or late and on a code missing from the set."""
    assert core_table.CODES == (0, 1, 2, 3, 4, 5, 6, 8, 9, 10, 12, 16, 17, 18, 20, 24, 32, 33, 34, 36, 40, 48, 63)
    assert len(SLOTS) == 48
    assert SLOTS[0][:2] == (0, 0) and not SLOTS[0][4]
    assert SLOTS[24][:2] == (0, 1) and not SLOTS[24][4]
    assert all(sw1 == 0 for _, sw1, *_ in SLOTS[:24]) and all(sw1 == 1 for _, sw1, *_ in SLOTS[24:])
    measured = [(code, sw1) for code, sw1, _, _, flag in SLOTS if flag]
    assert measured == [(code, 0) for code in core_table.CODES] + [(code, 1) for code in core_table.CODES]


def test_slot_length_from_550_ns_to_1_us():
    """Fails on a step of (1 - 0.55) / 64 us per code."""
    assert core_table.slot_length(0) == pytest.approx(0.55e-6, rel=1e-12)
    assert core_table.slot_length(63) == pytest.approx(1.0e-6, rel=1e-12)
    assert core_table.slot_length(32) == pytest.approx(0.55e-6 + 0.45e-6 * 32 / 63, rel=1e-12)


def test_slots_follow_each_other():
    """The codes' sum is 441 for each state of SW1, so the run lasts
    2 x (24 x 0.55 + 0.45 x 441 / 63) = 32.7 us."""
    assert SLOTS[0][2] == 0.0
    for before, after in zip(SLOTS, SLOTS[1:]):
        assert after[2] == before[3]
    for code, _, start, end, _ in SLOTS:
        assert end - start == pytest.approx(core_table.slot_length(code), rel=1e-9)
    assert SLOTS[-1][3] == pytest.approx(32.7e-6, rel=1e-12)


# ---------------------------------------------------------------- sources
@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_sources_hold_each_slot_code(vdd):
    """Fails on a reversed bit order, on the controls moving a slot early or
    late and on SW1 rising a slot early or late."""
    sources = parse_sources(core_table.source_lines(SLOTS, vdd))
    assert sorted(sources) == ["a0", "a1", "a2", "a3", "a4", "a5", "sw1", "win"]
    assert all(name == f"v{node}" for node, (name, _, _) in sources.items())
    for code, sw1, start, end, _ in SLOTS:
        for at in (start + 1.1e-9, start + 40e-9, 0.5 * (start + end), end - 0.1e-9):
            bits = [level(sources, f"a{bit}", at) for bit in range(6)]
            assert bits == pytest.approx([vdd * (code >> bit & 1) for bit in range(6)], abs=1e-9)
            assert level(sources, "sw1", at) == pytest.approx(vdd * sw1, abs=1e-9)


def test_sources_move_at_the_slot_start():
    """Fails on controls that move at the end of the reset window."""
    sources = parse_sources(core_table.source_lines(SLOTS, VDD))
    for before, after in zip(SLOTS, SLOTS[1:]):
        changed = [bit for bit in range(6) if (before[0] ^ after[0]) >> bit & 1]
        for bit in changed:
            assert level(sources, f"a{bit}", after[2] - 0.01e-9) == pytest.approx(VDD * (before[0] >> bit & 1))
            assert level(sources, f"a{bit}", after[2] + 1.1e-9) == pytest.approx(VDD * (after[0] >> bit & 1))


def test_reset_window_high_for_the_first_80_ns():
    """Fails on a window of another length, a window that misses a slot and
    an inverted window."""
    sources = parse_sources(core_table.source_lines(SLOTS, VDD))
    _, times, levels = sources["win"]
    for index, (_, _, start, end, _) in enumerate(SLOTS):
        for at in (start + 1.1e-9, start + 40e-9, start + 79.9e-9):
            assert level(sources, "win", at) == pytest.approx(VDD)
        for at in (start + 81.1e-9, 0.5 * (start + end), end - 0.01e-9):
            assert level(sources, "win", at) == pytest.approx(0.0)
        # The pwl text holds seven digits, so an edge can sit 10 ps off the schedule.
        falls = crossing_after(times, levels, VHALF, start, rising=False)
        assert falls == pytest.approx(start + 80.5e-9, abs=20e-12)
        if index:
            rises = crossing_after(times, levels, VHALF, start - 1e-9, rising=True)
            assert rises == pytest.approx(start + 0.5e-9, abs=20e-12)


def test_ngspice_reads_the_sources(tmp_path):
    """The pwl text as ngspice reads it: each control's level in the middle
    of every slot and the window 40 ns into it."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = ["core_table sources", *core_table.source_lines(SLOTS, VDD)]
    nodes = ["a0", "a1", "a2", "a3", "a4", "a5", "sw1", "win"]
    deck += [f"r{node} {node} 0 1meg" for node in nodes]
    deck += [".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 10n {SLOTS[-1][3]:.6e} 0 10n",
             "wrdata sources.txt " + " ".join(f"v({node})" for node in nodes), ".endc", ".end"]
    (tmp_path / "sources.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run([ngspice, "-b", "sources.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    table = read_table(str(tmp_path / "sources.txt"))
    time = table["time"]
    for code, sw1, start, end, _ in SLOTS:
        middle = 0.5 * (start + end)
        found = [np.interp(middle, time, table[f"v(a{bit})"]) > VHALF for bit in range(6)]
        assert found == [bool(code >> bit & 1) for bit in range(6)]
        assert (np.interp(middle, time, table["v(sw1)"]) > VHALF) == bool(sw1)
        assert np.interp(start + 40e-9, time, table["v(win)"]) > VHALF
        assert np.interp(middle, time, table["v(win)"]) < VHALF


# ---------------------------------------------------------------- charge times
def sweep_table(low=LOW, high=HIGH, lag_a=None, lag_b=None, stop=None):
    return table_transient(SLOTS, slot_truth(low, high), releases(), lag_a=lag_a, lag_b=lag_b, stop=stop)


def test_charge_times_from_release_to_crossing():
    """The reset opens 82 ns plus 0.37 ns per slot after the slot's start.
    Fails on timing from the slot's start or the window's end, on the reset's
    rising edge, on VINT against VDD / 2 in place of VCOMP (0.55 V) and on
    an entry taken from the slot before or after."""
    found = core_table.charge_times(sweep_table(), SLOTS, VHALF)
    measured = [(index, slot) for index, slot in enumerate(SLOTS) if slot[4]]
    assert [(code, sw1) for code, sw1, _, _ in found] == [(slot[0], slot[1]) for _, slot in measured]
    opened = releases()
    for (code, sw1, charge, crossed), (index, slot) in zip(found, measured):
        truth = (HIGH if sw1 else LOW)[code]
        assert charge == pytest.approx(truth, abs=1e-13)
        assert crossed == pytest.approx(slot[2] + opened[index] + truth, abs=1e-13)


@pytest.mark.parametrize("name", ["v(vint)", "v(vcomp)", "v(rsti)"])
def test_charge_times_missing_column_fails(name):
    table = sweep_table()
    del table[name]
    with pytest.raises(MeasureError, match="no column"):
        core_table.charge_times(table, SLOTS, VHALF)


def slot_mask(table, index):
    _, _, start, end, _ = SLOTS[index]
    return (table["time"] >= start) & (table["time"] < end)


def test_slot_without_a_crossing_fails():
    """VINT held at zero through slot 10: its crossing must not be taken from slot 11."""
    table = sweep_table()
    table["v(vint)"][slot_mask(table, 10)] = 0.0
    with pytest.raises(MeasureError, match="slot 10"):
        core_table.charge_times(table, SLOTS, VHALF)


def test_slot_whose_reset_never_opens_fails():
    table = sweep_table()
    table["v(rsti)"][slot_mask(table, 30)] = VDD
    with pytest.raises(MeasureError, match="slot 30"):
        core_table.charge_times(table, SLOTS, VHALF)


def test_run_that_ends_early_fails():
    """The run stops 50 ns into the last slot, before its reset opens."""
    table = sweep_table(stop=SLOTS[-1][2] + 50e-9)
    with pytest.raises(MeasureError, match="slot 47"):
        core_table.charge_times(table, SLOTS, VHALF)


# ---------------------------------------------------------------- plate lag
def test_plate_lag_sign_and_time():
    """The plate lies 0.1 mV plus 1 uV per slot below VINT. Fails on the
    plate less VINT and on reading another slot."""
    lag = [(0.1 + 0.001 * index) * 1e-3 for index in range(len(SLOTS))]
    table = sweep_table(lag_a=lag)
    for index in (5, 23, 47):
        _, _, start, end, _ = SLOTS[index]
        at = 0.5 * (start + end) + 1.234e-9
        assert core_table.plate_lag(table, at, "v(xdut.xa0_1)") == pytest.approx(lag[index], abs=1e-12)


def test_plate_lag_without_the_plate_fails():
    with pytest.raises(MeasureError, match="no column"):
        core_table.plate_lag(sweep_table(), 1e-6, "v(xdut.xa0_1)")


# ---------------------------------------------------------------- expansion
INTEGER_TABLE = quadratic_table(1000.0)


def chosen(table, codes=core_table.CODES):
    return {code: table[code] for code in codes}


def test_expand_reproduces_a_quadratic_table_exactly():
    """Integer terms, so every code must come back bit for bit. Fails on a
    reversed bit order, on a pair term that keeps one of its single terms
    and on pair terms counted twice."""
    assert np.all(INTEGER_TABLE == np.round(INTEGER_TABLE))
    expanded = core_table.expand(chosen(INTEGER_TABLE))
    assert expanded.shape == (64,)
    assert np.array_equal(expanded, INTEGER_TABLE)


def test_expand_in_seconds():
    assert core_table.expand(chosen(LOW)) == pytest.approx(LOW, rel=1e-12, abs=0)
    without_top = [code for code in core_table.CODES if code != 63]
    assert core_table.expand(chosen(HIGH, without_top)) == pytest.approx(HIGH, rel=1e-12, abs=0)


@pytest.mark.parametrize("triple, term", [((1, 3, 4), 2500.0), ((0, 2, 5), -1500.0)])
def test_triple_term_shows_at_its_codes(triple, term):
    """The expansion misses the triple term at the seven codes below 63 that
    hold its three bits, and takes code 63 as measured. Fails if code 63 is
    taken from the expansion."""
    truth = cubic(INTEGER_TABLE, {triple: term})
    expanded = core_table.expand(chosen(truth))
    mask = sum(1 << bit for bit in triple)
    holds = [code for code in range(63) if code & mask == mask]
    assert len(holds) == 7
    error = expanded - truth
    assert error[holds] == pytest.approx([-term] * 7, abs=0)
    assert error[[code for code in range(64) if code not in holds]] == pytest.approx(0.0, abs=0)
    assert expanded[63] == truth[63]


@pytest.mark.parametrize("term", [2500.0, -1500.0])
def test_residual_of_a_triple_term(term):
    """The sum of bits and pairs less code 63, in LSB of (code 63 - code 0) / 63.
    Fails on a 64-step LSB and on the opposite sign."""
    truth = cubic(INTEGER_TABLE, {(1, 3, 4): term})
    measured = chosen(truth)
    predicted = core_table.expand({code: value for code, value in measured.items() if code != 63})[-1]
    lsb = (truth[63] - truth[0]) / 63
    assert predicted == truth[63] - term
    assert core_table.residual_lsb(measured, predicted) == pytest.approx(-term / lsb, rel=1e-12)


def test_residual_of_a_quadratic_table_is_zero():
    measured = chosen(INTEGER_TABLE)
    predicted = core_table.expand({code: value for code, value in measured.items() if code != 63})[-1]
    assert core_table.residual_lsb(measured, predicted) == 0.0


@pytest.mark.parametrize("code", [0, 4, 40])
def test_expand_without_a_needed_code_fails(code):
    measured = chosen(INTEGER_TABLE)
    del measured[code]
    with pytest.raises(MeasureError, match=f"\\[{code}\\]"):
        core_table.expand(measured)


# ---------------------------------------------------------------- calibration
def calibration_table(shift, spread=1e-9):
    """The first four slots with every charge shift longer, less spread in
    the first measured slot and more in the last, so the mean is shift."""
    first = SLOTS[:core_table.CALIBRATION_SLOTS]
    charges = slot_truth(LOW, HIGH, first)
    charges = [charges[0]] + [value + shift + step * spread for value, step in zip(charges[1:], (-1, 0, 1))]
    return table_transient(first, charges, releases(first))


def sweep_low():
    return [LOW[code] for code in (0, 1, 2)]


@pytest.mark.parametrize("half_rate, full_rate", [(2.05, 2.10), (1.95, 1.90)])
def test_calibration_extrapolates_to_no_added_capacitance(half_rate, full_rate):
    """Rates of 160 fF and 320 fF over their mean shifts, rising or falling
    with the added capacitance, extrapolate to 2.0 fF/ns. Fails on the runs
    swapped (2.15 or 1.85), on ccal and ccal / 2 swapped, on the rate of one
    run alone and on the shift of the first slot alone."""
    half = calibration_table(160.0 / half_rate * NS)
    full = calibration_table(320.0 / full_rate * NS)
    rate = core_table.calibration(half, full, SLOTS, sweep_low(), CCAL, VHALF)
    assert rate == pytest.approx(2.0, rel=1e-9)


def test_calibration_that_does_not_lengthen_fails():
    half = calibration_table(78e-9)
    full = calibration_table(0.0, spread=0.0)
    with pytest.raises(MeasureError, match="320 fF"):
        core_table.calibration(half, full, SLOTS, sweep_low(), CCAL, VHALF)


def test_calibration_run_that_ends_early_fails():
    half = calibration_table(78e-9)
    full = calibration_table(152e-9)
    keep = full["time"] <= SLOTS[2][3]
    full = {name: values[keep] for name, values in full.items()}
    with pytest.raises(MeasureError, match="slot 3"):
        core_table.calibration(half, full, SLOTS, sweep_low(), CCAL, VHALF)


# ---------------------------------------------------------------- core section
LAG_A = [(0.10 + 0.001 * index) * 1e-3 for index in range(len(SLOTS))]
LAG_B = [(0.20 + 0.002 * index) * 1e-3 for index in range(len(SLOTS))]


def write_runs(folder):
    low, high = cubic(LOW, TRIPLE_LOW), cubic(HIGH, TRIPLE_HIGH)
    write_table(folder / "table_sweep.txt", sweep_table(low, high, LAG_A, LAG_B))
    write_table(folder / "table_half.txt", calibration_table(160.0 / 2.05 * NS))
    write_table(folder / "table_full.txt", calibration_table(320.0 / 2.10 * NS))
    return low, high


def test_core_section_from_the_three_runs(tmp_path):
    """Fails on the plates swapped, on a lag read at another slot's crossing
    (slot 23 for code 63 with SW1 low, slot 47 with SW1 high), on the SW1
    states swapped and on the residuals' states swapped."""
    low, high = write_runs(tmp_path)
    core, residual = core_table.core_section(str(tmp_path), SLOTS, VDD, CCAL)
    assert sorted(core) == ["cal_ff_per_ns", "delay_high_ns", "delay_low_ns", "lag_a_mv", "lag_b_mv"]
    assert core["cal_ff_per_ns"] == pytest.approx(2.0, rel=1e-9)

    expected_low, expected_high = LOW.copy(), HIGH.copy()
    expected_low[63], expected_high[63] = low[63], high[63]
    assert core["delay_low_ns"] == pytest.approx(expected_low / NS, abs=1e-6)
    assert core["delay_high_ns"] == pytest.approx(expected_high / NS, abs=1e-6)
    assert core["lag_a_mv"] == pytest.approx(LAG_A[23] * 1e3, abs=1e-9)
    assert core["lag_b_mv"] == pytest.approx(LAG_B[47] * 1e3, abs=1e-9)

    lsb_low, lsb_high = (low[63] - low[0]) / 63, (high[63] - high[0]) / 63
    assert residual[0] == pytest.approx(-TRIPLE_LOW[(1, 3, 4)] / lsb_low, rel=1e-6)
    assert residual[1] == pytest.approx(-TRIPLE_HIGH[(0, 2, 5)] / lsb_high, rel=1e-6)


@pytest.mark.parametrize("damage", ["garbled", "no_plate", "short"])
def test_core_section_from_damaged_runs_fails(tmp_path, damage):
    write_runs(tmp_path)
    if damage == "garbled":
        path = tmp_path / "table_full.txt"
        path.write_text(path.read_text().replace("e-07", "e-O7", 1))
    if damage == "no_plate":
        path = tmp_path / "table_sweep.txt"
        path.write_text(path.read_text().replace("v(xdut.xb0_1)", "v(xdut.xb1_1)", 1))
    if damage == "short":
        write_table(tmp_path / "table_sweep.txt", sweep_table(stop=SLOTS[40][3]))
    with pytest.raises(MeasureError):
        core_table.core_section(str(tmp_path), SLOTS, VDD, CCAL)


def test_core_section_without_a_run_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "table_half.txt").unlink()
    with pytest.raises(OSError):
        core_table.core_section(str(tmp_path), SLOTS, VDD, CCAL)

