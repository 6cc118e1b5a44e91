# ----------------------------------------------------------------------------
# test_measure.py  edge, attenuation, tone and word measurements
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import (MeasureError, attenuation, check_operating_points, final_word, inner_ripple,  # noqa: E402
                     passband_ripple, phase_words, ripple_edge, tone_amplitude)

FREQ = np.logspace(4, np.log10(20e6), 2001)
CLEAN_LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"


def chebyshev_db(edge_hz, gain=4.0, ripple_db=0.5):
    b, a = signal.cheby1(4, ripple_db, 2 * np.pi * edge_hz, analog=True)
    _, h = signal.freqs(b, a, worN=2 * np.pi * FREQ)
    # cheby1 of even order has its DC at the ripple's bottom
    h = h / abs(h[0]) * gain
    return 20 * np.log10(np.abs(h))


def chebyshev_attenuation(edge_hz, target_hz, ripple_db=0.5):
    eps2 = 10 ** (ripple_db / 10) - 1
    x = target_hz / edge_hz
    t4 = math.cosh(4 * math.acosh(x))
    return 10 * math.log10((1 + eps2 * t4 * t4) / (1 + eps2))


# ---------------------------------------------------------------- ripple-band edge
def test_edge_of_ideal_chebyshev():
    assert ripple_edge(FREQ, chebyshev_db(1.0e6)) == pytest.approx(1.0e6, rel=2e-3)


def test_edge_scales_with_the_filter():
    assert ripple_edge(FREQ, chebyshev_db(2.0e6)) == pytest.approx(2.0e6, rel=2e-3)
    assert ripple_edge(FREQ, chebyshev_db(0.5e6)) == pytest.approx(0.5e6, rel=2e-3)


def test_edge_ignores_the_gain_level():
    assert ripple_edge(FREQ, chebyshev_db(1.0e6, gain=1.0)) == pytest.approx(1.0e6, rel=2e-3)


def test_edge_is_above_the_last_peak_not_the_first():
    # 3 dB of ripple puts an early crossing below the first peak
    assert ripple_edge(FREQ, chebyshev_db(1.0e6, ripple_db=3.0), ripple_db=3.0) == pytest.approx(1.0e6, rel=2e-3)


def test_edge_of_inverted_response_fails():
    with pytest.raises(MeasureError):
        ripple_edge(FREQ, -chebyshev_db(1.0e6))


# ---------------------------------------------------------------- passband ripple
def lowered_db(gain_db, centre_hz, depth_db, width_decades):
    """The response with a dip of depth_db, a triangle in log frequency
    around centre_hz that ends width_decades away on each side."""
    distance = np.abs(np.log10(FREQ / centre_hz)) / width_decades
    return gain_db - depth_db * np.clip(1.0 - distance, 0.0, None)


def test_ripple_of_ideal_chebyshev():
    gain_db = chebyshev_db(1.0e6)
    assert passband_ripple(FREQ, gain_db) == pytest.approx(0.5, abs=1e-3)
    assert inner_ripple(FREQ, gain_db) == pytest.approx(0.5, abs=2e-3)


def test_ripple_counts_a_lowered_dc_gain():
    """DC 0.2 dB lower, the peaks untouched: a measure that starts at the
    first peak or takes the valley alone reads 0.5."""
    gain_db = lowered_db(chebyshev_db(1.0e6), FREQ[0], 0.2, 1.0)
    assert passband_ripple(FREQ, gain_db) == pytest.approx(0.7, abs=2e-3)
    assert inner_ripple(FREQ, gain_db) == pytest.approx(0.7, abs=2e-3)


def test_ripple_counts_a_lowered_valley():
    """The valley at 0.71 of the edge 0.3 dB lower and DC as it is, so the
    smallest gain lies inside the band where the test above had it at DC."""
    gain_db = lowered_db(chebyshev_db(1.0e6), 0.7071e6, 0.3, 0.05)
    assert passband_ripple(FREQ, gain_db) == pytest.approx(0.8, abs=5e-3)
    assert inner_ripple(FREQ, gain_db) == pytest.approx(0.8, abs=5e-3)


def test_ripple_below_the_design_counts_the_edge():
    """A 0.3 dB Chebyshev: its own ripple is 0.3 dB, and the band runs on to
    the 0.5 dB edge, whose level is the smallest gain."""
    gain_db = chebyshev_db(1.0e6, ripple_db=0.3)
    assert passband_ripple(FREQ, gain_db) == pytest.approx(0.5, abs=1e-3)
    assert inner_ripple(FREQ, gain_db) == pytest.approx(0.3, abs=2e-3)


def test_ripple_ignores_the_gain_level():
    gain_db = chebyshev_db(1.0e6, gain=1.0, ripple_db=1.0)
    assert passband_ripple(FREQ, gain_db) == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize(
    "freq, gain",
    [
        (FREQ[:4], np.zeros(4)),
        (FREQ, chebyshev_db(1.0e6)[:-1]),
        (FREQ[::-1], chebyshev_db(1.0e6)),
        (FREQ, np.where(FREQ > 3e5, np.nan, chebyshev_db(1.0e6))),
        (FREQ, np.zeros(FREQ.size)),
        (FREQ, -chebyshev_db(1.0e6)),
    ],
)
def test_ripple_of_garbled_sweeps_fails(freq, gain):
    with pytest.raises(MeasureError):
        passband_ripple(freq, gain)
    with pytest.raises(MeasureError):
        inner_ripple(freq, gain)


# ---------------------------------------------------------------- attenuation
def test_attenuation_at_4mhz():
    expected = chebyshev_attenuation(1.0e6, 4.0e6)
    assert attenuation(FREQ, chebyshev_db(1.0e6), 4.0e6) == pytest.approx(expected, abs=0.05)


def test_attenuation_sign_and_scale():
    low = attenuation(FREQ, chebyshev_db(2.0e6), 4.0e6)
    high = attenuation(FREQ, chebyshev_db(1.0e6), 4.0e6)
    assert 0 < low < high - 20


def test_attenuation_outside_sweep_fails():
    with pytest.raises(MeasureError):
        attenuation(FREQ, chebyshev_db(1.0e6), 40e6)


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize(
    "freq, gain",
    [
        (FREQ[:4], np.zeros(4)),
        (FREQ, np.zeros(FREQ.size - 1)),
        (FREQ[::-1], chebyshev_db(1.0e6)),
        (FREQ, np.where(FREQ > 3e5, np.nan, 0.0)),
        (FREQ, np.zeros(FREQ.size)),
    ],
)
def test_bad_sweeps_fail(freq, gain):
    with pytest.raises(MeasureError):
        ripple_edge(freq, gain)


# ---------------------------------------------------------------- tone
def test_tone_amplitude():
    t = np.linspace(0, 20e-6, 4001)
    v = 0.08 * np.sin(2 * np.pi * 250e3 * t + 0.3) + 0.6
    assert tone_amplitude(t, v, 250e3) == pytest.approx(0.08, rel=1e-3)


def test_tone_amplitude_rejects_short_record():
    t = np.linspace(0, 2e-6, 100)
    with pytest.raises(MeasureError):
        tone_amplitude(t, np.sin(t), 250e3)


# ---------------------------------------------------------------- final word
def test_final_word_rounds_half_up_and_clamps():
    assert final_word(10, 9, 15, 14) == 20
    assert final_word(32, 32, 32, 32) == 32
    assert final_word(31, 32, 32, 32) == 33
    assert final_word(63, 63, 0, 0) == 0
    assert final_word(0, 0, 63, 63) == 63


@pytest.mark.parametrize("first, second", [(30, 34), (34, 30)])
def test_final_word_offsets_of_both_signs_in_both_orders(first, second):
    # a comparator offset moves the two swapped words apart by equal amounts
    assert final_word(first, second, 32, 32) == 32
    assert final_word(32, 32, first, second) == final_word(32, 32, second, first)


def cycles(word, sw1, sw2):
    rows = []
    for bit in range(5, -1, -1):
        decided = word & ~((1 << (bit + 1)) - 1)
        trial = decided | (1 << bit)
        rows.append((trial, sw1, sw2, False, bool(word >> bit & 1)))
    return rows


def test_phase_words_from_cycle_samples():
    rows = [(32, 0, 0, True, False)]
    for word, sw1, sw2 in [(25, 0, 0), (38, 0, 1), (41, 1, 0), (63, 1, 1)]:
        rows += cycles(word, sw1, sw2)
    rows.append((32, 0, 0, True, False))
    assert phase_words(rows) == [25, 38, 41, 63]


def test_phase_words_missing_phase_fails():
    rows = cycles(25, 0, 0) + cycles(38, 0, 1) + cycles(41, 1, 0)
    with pytest.raises(MeasureError):
        phase_words(rows)


# ---------------------------------------------------------------- post script on missing or garbled data
def test_post_fails_on_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "calib_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "edge_mhz" not in result.stdout


def test_post_fails_on_garbled_data(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    (tmp_path / "calib_ac.txt").write_text("frequency hdiff hdiff\n1e4 4.0 0.0\n2e4 four 0.0\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "calib_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "edge_mhz" not in result.stdout


# ---------------------------------------------------------------- operating point check
FALLBACK_LOG = ("Warning: singular matrix:  check node xb.nrb3\n"
                "Note: Source stepping failed\nNote: Transient op started\n"
                "Note: Transient op finished successfully\n")


def test_operating_point_clean_log_passes():
    check_operating_points(CLEAN_LOG)


def test_operating_point_fallback_fails():
    with pytest.raises(MeasureError):
        check_operating_points(FALLBACK_LOG)
    with pytest.raises(MeasureError):
        check_operating_points(CLEAN_LOG + FALLBACK_LOG.upper())


def test_operating_point_empty_log_fails():
    with pytest.raises(MeasureError):
        check_operating_points("   \n")


def op_check(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "op_check.py"), str(folder)],
                          capture_output=True, text=True)


def test_op_check_script(tmp_path):
    missing = op_check(tmp_path)
    assert missing.returncode != 0
    (tmp_path / "run.log").write_text(FALLBACK_LOG)
    assert op_check(tmp_path).returncode != 0
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    clean = op_check(tmp_path)
    assert clean.returncode == 0
    assert clean.stdout.strip() == "op_fallbacks = 0"


def test_post_reads_the_complex_response(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import calib_post

    gain_db = chebyshev_db(1.0e6)
    h = 10 ** (gain_db / 20) * np.exp(-1j * np.linspace(0, 6, FREQ.size))
    lines = ["frequency hdiff hdiff"] + [f"{f:.8e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(FREQ, h)]
    (tmp_path / "calib_ac.txt").write_text("\n".join(lines) + "\n")
    freq, read_db = calib_post.response(str(tmp_path))
    assert ripple_edge(freq, read_db) == pytest.approx(1.0e6, rel=2e-3)
    (tmp_path / "calib_ac.txt").write_text("\n".join(["frequency hre him"] + lines[1:]) + "\n")
    with pytest.raises(MeasureError):
        calib_post.response(str(tmp_path))


# ---------------------------------------------------------------- control settling
def write_controls(folder, windows=24, lead_ns=5.0, late_ns=None, pd_windows=0):
    """Reset released at 1 us steps; each control move ends lead_ns before the
    release, and one move late_ns into the first window when late_ns is set."""
    rows, step = [], 0.1e-9
    for index in range(windows + pd_windows):
        start = (index + 1) * 1e-6
        release = start + 20e-9
        pd = 1.2 if index < pd_windows else 0.0
        for time in np.arange(start, start + 900e-9, step * 50):
            moving = 1 if release - lead_ns * 1e-9 - 2e-9 <= time <= release - lead_ns * 1e-9 else 0
            if late_ns is not None and index == pd_windows and abs(time - release - late_ns * 1e-9) < 2e-9:
                moving = 1
            reset = 1.2 if time < release or time > start + 600e-9 else 0.0
            rows.append((time, moving, reset, pd))
    with open(os.path.join(folder, "calib_ctrl.txt"), "w") as handle:
        handle.write("time moving v(xana.xtune.xmaster.rsti) v(l_pd)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_control_settling_margin_and_no_moves(tmp_path):
    import calib_post
    write_controls(str(tmp_path), lead_ns=5.0)
    settle, moves, windows = calib_post.control_settling(str(tmp_path), 0.6)
    assert windows == 24 and moves == 0
    assert settle == pytest.approx(5e-9, abs=0.5e-9)


def test_control_move_inside_a_window_is_counted(tmp_path):
    import calib_post
    write_controls(str(tmp_path), lead_ns=5.0, late_ns=100.0)
    _, moves, _ = calib_post.control_settling(str(tmp_path), 0.6)
    assert moves == 1


def test_control_windows_while_powered_down_are_skipped(tmp_path):
    import calib_post
    write_controls(str(tmp_path), windows=22, pd_windows=3)
    _, _, windows = calib_post.control_settling(str(tmp_path), 0.6)
    assert windows == 22


def test_too_few_control_windows_fail(tmp_path):
    import calib_post
    write_controls(str(tmp_path), windows=5)
    with pytest.raises(MeasureError):
        calib_post.control_settling(str(tmp_path), 0.6)
