# ----------------------------------------------------------------------------
# test_master_windows.py  master charge windows at set words
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys

import numpy as np
import pytest

from synthetic import VDD, VHALF, level, master_transient, parse_sources, write_table
from vectors import BENCHES

sys.path.insert(0, BENCHES)

import master_windows  # noqa: E402
from calib_post import read_table  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
WINDOWS = list(master_windows.START_WINDOWS) + [(32, 0, 0), (16, 0, 0), (24, 0, 1), (28, 0, 1), (30, 1, 0),
                                                 (29, 1, 0), (1, 1, 1), (62, 0, 1), (35, 1, 0)]
DECIDED = [False, True, True, False, True, False, False, False, True, True, False, True, False, True, True]
CHARGES = [(300.0 + 7.0 * index + 0.3 * index ** 2) * NS for index in range(len(WINDOWS))]
RELEASES = [(2.0 + 0.11 * index) * NS for index in range(len(WINDOWS))]


# ---------------------------------------------------------------- timing
def test_falling_edges_and_stop():
    """Fails on window n taken at the n-th edge counted from 0 and on a run
    that stops before the last window's decision is sampled."""
    assert master_windows.fall(1) == pytest.approx(0.75e-6, abs=1e-18)
    assert master_windows.fall(4) == pytest.approx(3.75e-6, abs=1e-18)
    assert master_windows.fall(30) == pytest.approx(29.75e-6, abs=1e-18)
    assert master_windows.stop_time([None] * 8) == pytest.approx(8.79e-6, abs=1e-18)
    assert master_windows.stop_time(WINDOWS) == pytest.approx(15.79e-6, abs=1e-18)


def test_start_windows_settle_at_word_0():
    assert master_windows.START_WINDOWS == ((0, 0, 0),) * 4 + ((0, 1, 0),) * 2
    assert master_windows.CHARGE_LOW_WINDOW == 4 and master_windows.CHARGE_HIGH_WINDOW == 6


# ---------------------------------------------------------------- sources
@pytest.mark.parametrize("vdd", [1.2, 1.32])
def test_sources_hold_each_window(vdd):
    """Level of every control just after it moves, in the middle of each
    window and just before the next window's controls move. Fails on a
    reversed bit order (1 and 62 would read 32 and 31), on the controls a
    window early or late and on SW1 and SW2 swapped."""
    sources = parse_sources(master_windows.source_lines(WINDOWS, vdd))
    nodes = ["l_m0", "l_m1", "l_m2", "l_m3", "l_m4", "l_m5", "l_sw1", "l_sw2"]
    assert sorted(sources) == nodes
    assert all(name == "v" + node[2:] for node, (name, _, _) in sources.items())
    for window, (word, sw1, sw2) in enumerate(WINDOWS, start=1):
        moved = master_windows.fall(window) + master_windows.CONTROL_DELAY
        for at in (moved + master_windows.EDGE + 0.1e-9, moved + 0.25e-6, moved + 1e-6 - 0.1e-9):
            bits = [level(sources, f"l_m{bit}", at) for bit in range(6)]
            assert bits == pytest.approx([vdd * (word >> bit & 1) for bit in range(6)], abs=1e-9)
            assert level(sources, "l_sw1", at) == pytest.approx(vdd * sw1, abs=1e-9)
            assert level(sources, "l_sw2", at) == pytest.approx(vdd * sw2, abs=1e-9)


def test_sources_before_the_first_edge_hold_window_1():
    sources = parse_sources(master_windows.source_lines([(45, 1, 0), (3, 0, 1)], VDD))
    for at in (0.0, 0.5e-6, 0.75e-6):
        assert [level(sources, f"l_m{bit}", at) > VHALF for bit in range(6)] == [True, False, True, True, False, True]
        assert level(sources, "l_sw1", at) == VDD and level(sources, "l_sw2", at) == 0.0


def test_ngspice_reads_the_window_sources(tmp_path):
    """The pwl text as ngspice reads it, in the middle of every window."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    nodes = ["l_m0", "l_m1", "l_m2", "l_m3", "l_m4", "l_m5", "l_sw1", "l_sw2"]
    deck = ["master_windows sources", *master_windows.source_lines(WINDOWS, VDD)]
    deck += [f"r{node} {node} 0 1meg" for node in nodes]
    deck += [".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 10n {master_windows.stop_time(WINDOWS):.6e} 0 10n",
             "wrdata sources.txt " + " ".join(f"v({node})" for node in nodes), ".endc", ".end"]
    (tmp_path / "sources.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run([ngspice, "-b", "sources.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    table = read_table(str(tmp_path / "sources.txt"))
    for window, (word, sw1, sw2) in enumerate(WINDOWS, start=1):
        middle = master_windows.fall(window) + 0.25e-6
        high = {node: np.interp(middle, table["time"], table[f"v({node})"]) > VHALF for node in nodes}
        assert sum(high[f"l_m{bit}"] << bit for bit in range(6)) == word
        assert (high["l_sw1"], high["l_sw2"]) == (bool(sw1), bool(sw2))


# ---------------------------------------------------------------- charge windows
@pytest.mark.parametrize("opening, closing", [(9.42e-9, 7.15e-9), (7.15e-9, 9.42e-9)])
def test_window_charge_of_every_window(opening, closing):
    """Unequal CLKC delays in both orders, so swapped edges change the
    window's sign of error. Fails on timing from CLK in place of CLKC, on
    VINT against VDD / 2 in place of VCOMP (0.55 V), on the reset's release
    read with the wrong sign and on a window's figures from its neighbour."""
    table = master_transient(CHARGES, DECIDED, opening, closing, RELEASES)
    for window in range(1, len(WINDOWS) + 1):
        found = master_windows.window_charge(table, window, VHALF)
        assert found["charge_ns"] == pytest.approx(CHARGES[window - 1] / NS, abs=1e-6)
        assert found["window_ns"] == pytest.approx(500.0 + (closing - opening) / NS, abs=1e-6)
        assert found["release_ns"] == pytest.approx(RELEASES[window - 1] / NS, abs=1e-6)


def test_charge_past_the_window_close_counts():
    """A charge of 620 ns ends after CLKC rises but before the next window."""
    charges = list(CHARGES)
    charges[4] = 620e-9
    table = master_transient(charges, DECIDED, releases=RELEASES)
    assert master_windows.window_charge(table, 5, VHALF)["charge_ns"] == pytest.approx(620.0, abs=1e-6)


@pytest.mark.parametrize("name", ["v(xtune.xmaster.clkc)", "v(xtune.xmaster.rsti)", "v(xtune.xmaster.vint)",
                                  "v(xtune.xmaster.vcomp)"])
def test_window_charge_missing_column_fails(name):
    table = master_transient(CHARGES, DECIDED)
    del table[name]
    with pytest.raises(MeasureError, match="no column"):
        master_windows.window_charge(table, 4, VHALF)


def test_window_without_a_crossing_fails():
    """VINT held at zero through window 5: the crossing in window 6 must not count."""
    table = master_transient(CHARGES, DECIDED)
    inside = (table["time"] > master_windows.fall(5)) & (table["time"] < master_windows.fall(6))
    table["v(xtune.xmaster.vint)"][inside] = 0.0
    assert master_windows.window_charge(table, 6, VHALF)["charge_ns"] == pytest.approx(CHARGES[5] / NS, abs=1e-6)
    with pytest.raises(MeasureError, match="window 5"):
        master_windows.window_charge(table, 5, VHALF)


def test_window_that_never_opens_fails():
    table = master_transient(CHARGES, DECIDED)
    with pytest.raises(MeasureError, match="window 17"):
        master_windows.window_charge(table, 17, VHALF)


def test_run_that_ends_inside_a_window_fails():
    table = master_transient(CHARGES, DECIDED, stop=master_windows.fall(15) + 0.3e-6)
    assert master_windows.window_charge(table, 14, VHALF)["charge_ns"] == pytest.approx(CHARGES[13] / NS, abs=1e-6)
    with pytest.raises(MeasureError, match="window 15"):
        master_windows.window_charge(table, 15, VHALF)


# ---------------------------------------------------------------- start figures
def test_start_figures_from_windows_4_and_6():
    """Every window has its own charge time and length. Fails on windows 3
    and 5 (or 5 and 7), on the windows swapped and on one window's length
    in place of the mean."""
    opening = [(9.0 + 0.1 * index) * NS for index in range(len(WINDOWS) + 1)]
    closing = [(7.0 - 0.2 * index) * NS for index in range(len(WINDOWS) + 1)]
    table = master_transient(CHARGES, DECIDED, opening, closing, RELEASES)
    found = master_windows.start_figures(table, VHALF)
    lengths = [500.0 + (close - open_) / NS for open_, close in zip(opening, closing)]
    assert found == {"word": 0, "charge_low_ns": pytest.approx(CHARGES[3] / NS, abs=1e-6),
                     "charge_high_ns": pytest.approx(CHARGES[5] / NS, abs=1e-6),
                     "window_ns": pytest.approx(0.5 * (lengths[3] + lengths[5]), abs=1e-6)}
