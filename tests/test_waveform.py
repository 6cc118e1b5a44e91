# ----------------------------------------------------------------------------
# test_waveform.py  wrdata reader and ngspice-style measures
# ----------------------------------------------------------------------------
import sys

import numpy as np
import pytest

from vectors import BENCHES, write_vectors

sys.path.insert(0, BENCHES)

from measure import MeasureError  # noqa: E402
from waveform import (as_measured, average, continuous_phase, crossing, crossing_after, double_injection,  # noqa: E402
                      find_when, maximum, read_vectors, value_at)


# ---------------------------------------------------------------- crossings
def test_crossing_of_a_ramp():
    t = np.linspace(0, 1, 11)
    assert crossing(t, t, 0.35, edge="rise") == pytest.approx(0.35)
    assert crossing(t, t, 0.35, edge="fall") is None
    assert crossing(t, 1 - t, 0.35, edge="fall") == pytest.approx(0.65)


def test_crossing_counts_each_edge():
    # triangle 0, 1, 0, 1, 0 rises at 0.25 and 2.25, falls at 1.75 and 3.75
    t = np.arange(5.0)
    v = np.array([0, 1, 0, 1, 0.0])
    assert crossing(t, v, 0.25, edge="rise", count=1) == pytest.approx(0.25)
    assert crossing(t, v, 0.25, edge="rise", count=2) == pytest.approx(2.25)
    assert crossing(t, v, 0.25, edge="rise", count=3) is None
    assert crossing(t, v, 0.25, edge="fall", count="last") == pytest.approx(3.75)
    assert crossing(t, v, 0.25, edge="cross", count=2) == pytest.approx(1.75)
    assert crossing(t, v, 0.25, edge="cross", count="last") == pytest.approx(3.75)
    assert crossing(t, v, 0.25) == pytest.approx(0.25)


def test_crossing_is_linear_in_the_scale():
    # on a logarithmic sweep meas interpolates in frequency, not in its log
    assert crossing([1e3, 1e4], [2.0, 0.0], 1.0) == pytest.approx(5.5e3)


def test_results_keep_seven_digits_as_meas_does():
    t = np.array([0.0, 3.0])
    assert crossing(t, [0.0, 3.0], 1.0 / 3.0) == pytest.approx(0.3333333, rel=1e-15)
    assert as_measured(-2.0 / 3.0) == pytest.approx(-0.6666667, rel=1e-15)
    assert as_measured(123.45678) == pytest.approx(123.4568, rel=1e-15)
    assert as_measured(None) is None
    assert as_measured(float("nan")) is None


def test_measured_ties_round_as_ngspice_reads_them():
    # ngspice reads 5.598645e-01 back a little above the decimal value
    assert f"{as_measured(0.55986449):.6g}" == "0.559865"
    assert f"{as_measured(0.55986741):.6g}" == "0.559867"


def test_find_when_reads_the_other_vector_at_the_crossing():
    f = np.array([1.0, 2.0, 3.0])
    magnitude = np.array([3.0, 2.0, 0.0])
    phase = np.array([-90.0, -100.0, -140.0])
    assert find_when(f, phase, magnitude, 1.0, edge="fall", count="last") == pytest.approx(-120.0)
    assert find_when(f, phase, magnitude, 5.0) is None


def test_value_at_and_outside():
    assert value_at([0.0, 2.0], [1.0, 5.0], 0.5) == pytest.approx(2.0)
    assert value_at([0.0, 2.0], [1.0, 5.0], 2.5) is None


# ---------------------------------------------------------------- crossings after a time
# a triangle 0, 1, 0, 1, 0 with samples at 0, 1, 2, 3, 4: level 0.25 rises at
# 0.25 and 2.25 and falls at 1.75 and 3.75
TRIANGLE = (np.arange(5.0), np.array([0.0, 1.0, 0.0, 1.0, 0.0]))


@pytest.mark.parametrize("after, rising, expected", [
    (0.0, True, 0.25), (0.3, True, 2.25), (2.25, True, None), (0.0, False, 1.75), (1.8, False, 3.75),
    (-1.0, True, 0.25),
])
def test_crossing_after_picks_the_first_edge_of_its_kind(after, rising, expected):
    """Fails on rising and falling swapped and on a crossing at or before after."""
    found = crossing_after(*TRIANGLE, 0.25, after, rising)
    assert found == (None if expected is None else pytest.approx(expected, abs=1e-15))


def test_crossing_after_inside_the_segment_of_an_earlier_crossing():
    """after lies between the samples at 1 and 2 but past the fall at 1.75
    (level 0.25), so the next fall is the one at 3.75."""
    assert crossing_after(*TRIANGLE, 0.25, 1.8, rising=False) == pytest.approx(3.75, abs=1e-15)
    assert crossing_after(*TRIANGLE, 0.25, 1.7, rising=False) == pytest.approx(1.75, abs=1e-15)


def test_crossing_after_keeps_full_precision():
    """Unlike meas, no rounding to seven digits."""
    t = np.array([0.0, 3.0])
    assert crossing_after(t, t, 1.0 / 3.0, 0.0, rising=True) == 1.0 / 3.0
    assert crossing_after([0.0, 1e-6], [0.0, 1.2], 0.6 * 1.23456789, 0.0, rising=True) == \
        pytest.approx(1.23456789e-6 / 2, rel=1e-14)


def test_crossing_after_without_a_crossing():
    t = np.arange(4.0)
    assert crossing_after(t, np.zeros(4), 0.5, 0.0, rising=True) is None
    assert crossing_after(t, np.ones(4), 0.5, 0.0, rising=False) is None


# ---------------------------------------------------------------- averages
def test_average_takes_the_samples_inside_the_window_only():
    t = np.arange(4.0)
    v = np.array([0.0, 0.0, 2.0, 4.0])
    assert average(t, v, 0.0, 3.0) == pytest.approx(4.0 / 3.0)
    # no interpolation at the window's ends: only the samples at 1 and 2 count
    assert average(t, v, 0.5, 2.5) == pytest.approx(1.0)
    assert average(t, v, 3.5, 4.0) is None


def test_maximum_in_window():
    t = np.arange(4.0)
    v = np.array([9.0, 1.0, 3.0, 2.0])
    assert maximum(t, v, 1.0, 3.0) == 3.0
    assert maximum(t, v, 3.5, 4.0) is None


# ---------------------------------------------------------------- phase and double injection
def test_continuous_phase_follows_several_turns():
    f = np.linspace(0, 1e6, 2001)
    delay = 3.2e-6
    phase = continuous_phase(np.exp(-2j * np.pi * f * delay))
    assert np.allclose(phase, -360 * f * delay)


@pytest.mark.parametrize("ratio", [0.25, 4.0, 1.0 + 1.0j])
def test_double_injection_recovers_the_loop_gain(ratio):
    # a unilateral loop with output and load impedances in the ratio given
    loop = np.array([100.0, 3.0 - 4.0j, -0.5j])
    tv = loop * (1 + ratio) + ratio
    ti = 1 / ratio + loop * (1 + 1 / ratio)
    assert np.allclose(double_injection(tv, ti), loop, rtol=1e-12)
    assert not np.allclose(tv, loop, rtol=1e-2)


# ---------------------------------------------------------------- reader
def test_reader_joins_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    write_vectors(path, "frequency", [1e3, 2e3], {"h": np.array([1 + 2j, 3 - 4j]), "m": [5.0, 6.0]})
    scale, vectors = read_vectors(path, ("H", "m"))
    assert list(scale) == [1e3, 2e3]
    assert list(vectors["H"]) == [1 + 2j, 3 - 4j]
    assert list(vectors["m"]) == [5.0, 6.0]


def test_reader_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_vectors(tmp_path / "none.txt", ("h",))


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "time v(a)\n0 1\n1e-9 two\n",
    "time v(a)\n0 1\n1e-9\n",
    "time v(a)\n0 1\n1e-9 nan\n",
    "time v(a)\n1e-9 1\n0 1\n",
    "time v(a) v(a) v(a)\n0 1 2 3\n1e-9 1 2 3\n",
    "time v(b)\n0 1\n1e-9 1\n",
])
def test_reader_garbled_file_fails(tmp_path, text):
    path = tmp_path / "tran.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_vectors(path, ("v(a)",))
