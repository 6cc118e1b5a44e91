# ----------------------------------------------------------------------------
# test_core_post.py  master core DNL from the charge times
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

from vectors import BENCHES, CLEAN_LOG, FALLBACK_LOG, run_post, write_vectors

sys.path.insert(0, BENCHES)

import core_post  # noqa: E402
from measure import MeasureError  # noqa: E402

LSB = 6.2e-9
START = 280e-9


def ramp(wide, narrow, error):
    """Charge times with every step one LSB but step wide (error LSB longer)
    and step narrow (error LSB shorter), so the mean step stays one LSB."""
    steps = np.full(63, LSB)
    steps[wide] += error * LSB
    steps[narrow] -= error * LSB
    return START + np.concatenate([[0.0], np.cumsum(steps)])


# ---------------------------------------------------------------- DNL
def test_dnl_of_known_steps():
    assert core_post.dnl(ramp(10, 40, 0.3)) == pytest.approx(0.3, abs=1e-9)
    assert core_post.dnl(START + LSB * np.arange(64)) == pytest.approx(0.0, abs=1e-9)


def test_dnl_uses_the_mean_step_over_63_codes():
    # a uniform ramp with a last step of 3 LSB: mean step 65/63 LSB
    steps = np.full(63, LSB)
    steps[-1] = 3 * LSB
    delays = START + np.concatenate([[0.0], np.cumsum(steps)])
    assert core_post.dnl(delays) == pytest.approx(3 * 63 / 65 - 1, abs=1e-9)


@pytest.mark.parametrize("low_error, high_error", [(0.3, 0.5), (0.5, 0.3)])
def test_worst_of_both_sets_in_both_orders(low_error, high_error):
    found = core_post.figures(ramp(10, 40, low_error), ramp(20, 50, high_error))
    assert found["dnl_low_lsb"] == pytest.approx(low_error, abs=1e-9)
    assert found["dnl_high_lsb"] == pytest.approx(high_error, abs=1e-9)
    assert found["dnl_lsb"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("delays", [START + LSB * np.arange(63), START - LSB * np.arange(64)])
def test_dnl_refuses_a_short_or_falling_set(delays):
    with pytest.raises(MeasureError):
        core_post.dnl(delays)


# ---------------------------------------------------------------- post script
def write_core(folder, low, high, log=CLEAN_LOG):
    (folder / "run.log").write_text(log)
    codes = np.arange(len(low), dtype=float)
    write_vectors(folder / "core_delay.txt", "code", codes, {"code": codes, "delay_low": low, "delay_high": high})


def test_core_post_script(tmp_path):
    write_core(tmp_path, ramp(10, 40, 0.12), ramp(20, 50, 0.07))
    status, figures = run_post("core_post.py", tmp_path)
    assert status == 0
    assert figures == {"op_fallbacks": 0, "dnl_lsb": pytest.approx(0.12, abs=1e-6),
                       "dnl_low_lsb": pytest.approx(0.12, abs=1e-6), "dnl_high_lsb": pytest.approx(0.07, abs=1e-6)}


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "no_column", "fallback"])
def test_core_post_script_fails(tmp_path, damage):
    low, high = ramp(10, 40, 0.12), ramp(20, 50, 0.07)
    if damage == "short":
        low, high = low[:63], high[:63]
    write_core(tmp_path, low, high, log=FALLBACK_LOG if damage == "fallback" else CLEAN_LOG)
    if damage == "missing":
        os.remove(tmp_path / "core_delay.txt")
    if damage == "garbled":
        text = (tmp_path / "core_delay.txt").read_text()
        (tmp_path / "core_delay.txt").write_text(text.replace("e-07", "e-O7", 1))
    if damage == "no_column":
        text = (tmp_path / "core_delay.txt").read_text()
        (tmp_path / "core_delay.txt").write_text(text.replace("delay_high", "delay_hi"))
    status, figures = run_post("core_post.py", tmp_path)
    assert status != 0 and not figures
