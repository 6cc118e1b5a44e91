# ----------------------------------------------------------------------------
# test_startup_post.py  reference loop, master and bias start-up
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

from vectors import BENCHES, CLEAN_LOG, FALLBACK_LOG, run_post, write_vectors

sys.path.insert(0, BENCHES)

import bias_post  # noqa: E402
import iref_post  # noqa: E402
from measure import MeasureError  # noqa: E402

# the iref bench's sweep, ac dec 20 1k 1g
FREQ = 10 ** (3 + np.arange(121) / 20)
BAND = math.log(1 / 1.27e-3)


def two_pole(freq, dc, first_hz, second_hz):
    return dc / ((1 + 1j * freq / first_hz) * (1 + 1j * freq / second_hz))


# ---------------------------------------------------------------- reference loop
def loop_columns(loop, ratio=2.0):
    """Injection data at the VR1 break for a loop gain, with the two sides'
    impedances in the ratio given."""
    tv = loop * (1 + ratio) + ratio
    ti = 1 / ratio + loop * (1 + 1 / ratio)
    return {"vbrk_vr1c": -tv, "vbrk_vr1m": 1 + 0 * loop, "ibrk_vbrk": 1e-6 * ti, "ibrk_vsens": 1e-6 + 0 * loop}


def test_reference_loop_from_the_injections():
    loop = two_pole(FREQ, 80.0, 10e3, 2e6)
    assert np.allclose(iref_post.reference_loop(loop_columns(loop)), loop, rtol=1e-9)


def test_loop_figures_of_two_pole_loop():
    dc, first, second = 300.0, 10e3, 3e6
    found = iref_post.loop_figures(FREQ, two_pole(FREQ, dc, first, second))

    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - dc * dc))) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    assert found["loop_dc_db"] == pytest.approx(20 * math.log10(abs(two_pole(1e3, dc, first, second))), abs=1e-4)
    assert found["loop_fc_hz"] == pytest.approx(crossover, rel=3e-3)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.2)


@pytest.mark.parametrize("loop", [
    two_pole(FREQ, 8.0, 10e3, 3e6),
    -two_pole(FREQ, 300.0, 10e3, 3e6),
    two_pole(FREQ, 1e11, 1.0, 1e12),
])
def test_loop_figures_withheld(loop):
    # 18 dB at 1 kHz, a crossover at positive phase, no crossover at all
    assert iref_post.loop_figures(FREQ, loop) == {}


# ---------------------------------------------------------------- master start-up
TIME = np.arange(8001) * 1e-9
T_PD = 1.001e-6


def settling(final, tau, start=T_PD):
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


def startup_columns(i2_tau=50e-9, vc_tau=50e-9, vm_tau=50e-9, vm_final=0.56):
    pd = np.interp(TIME, [0, 1.0e-6, 1.002e-6, 8e-6], [1.2, 1.2, 0.0, 0.0])
    idd = np.where(TIME < 1.0e-6, 50e-9, 36e-6)
    return {"v(pd)": pd, "v(vdl)": 1.2 + 0 * TIME, "i2": settling(4.5e-6, i2_tau),
            "vc": settling(0.56, vc_tau), "vm": settling(vm_final, vm_tau), "idd": idd}


@pytest.mark.parametrize("slow", ["i2", "vc", "vm"])
def test_startup_takes_the_slowest_signal(slow):
    taus = {"i2_tau": 60e-9, "vc_tau": 40e-9, "vm_tau": 50e-9}
    taus[f"{slow}_tau"] = 150e-9
    found = iref_post.startup_figures(TIME, startup_columns(**taus))
    assert found["settle_us"] == pytest.approx(0.150 * BAND, rel=2e-3)
    assert found["i2_ua"] == pytest.approx(4.5, rel=1e-3)
    assert found["vcomp_v"] == pytest.approx(0.56, rel=1e-3)
    assert found["master_on_ua"] == pytest.approx(36.0)
    assert found["master_off_ua"] == pytest.approx(0.05)


def test_startup_counts_the_last_exit_from_the_band():
    # a glitch on VCOMP of three times the band, peaking at 2.1 us, leaves
    # the band again until 2.1 + 0.1 (2 / 3) us
    columns = startup_columns()
    glitch = np.interp(TIME, [2.0e-6, 2.1e-6, 2.2e-6], [0.0, 3 * 1.27e-3, 0.0], left=0.0, right=0.0)
    columns["vc"] = columns["vc"] + 0.56 * glitch
    found = iref_post.startup_figures(TIME, columns)
    assert found["settle_us"] == pytest.approx(2.1 + 0.1 * 2 / 3 - T_PD * 1e6, abs=2e-4)


def test_startup_still_moving_gives_no_time():
    found = iref_post.startup_figures(TIME, startup_columns(vc_tau=2e-6))
    assert "settle_us" not in found
    assert "vcomp_v" in found


def test_startup_without_final_value_gives_nothing():
    found = iref_post.startup_figures(TIME, startup_columns(vm_final=-0.1))
    assert not {"settle_us", "i2_ua", "vcomp_v", "master_vcomp_v"} & set(found)


def test_startup_short_record_fails():
    columns = {name: values[:7000] for name, values in startup_columns().items()}
    with pytest.raises(MeasureError):
        iref_post.startup_figures(TIME[:7000], columns)


def write_iref(folder, log=CLEAN_LOG):
    (folder / "run.log").write_text(log)
    write_vectors(folder / "iref_ac.txt", "frequency", FREQ, loop_columns(two_pole(FREQ, 300.0, 10e3, 3e6)))
    write_vectors(folder / "iref_tran.txt", "time", TIME, startup_columns(vm_tau=100e-9))


def test_iref_post_script(tmp_path):
    write_iref(tmp_path)
    status, figures = run_post("iref_post.py", tmp_path)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(0.100 * BAND, rel=2e-3)
    assert figures["op_fallbacks"] == 0
    assert {"pm_deg", "loop_dc_db", "loop_fc_hz", "i2_ua", "vcomp_v", "master_vcomp_v",
            "master_on_ua", "master_off_ua"} < set(figures)


@pytest.mark.parametrize("damage", ["no_ac", "no_tran", "garbled", "fallback"])
def test_iref_post_script_fails(tmp_path, damage):
    write_iref(tmp_path, log=FALLBACK_LOG if damage == "fallback" else CLEAN_LOG)
    if damage == "no_ac":
        os.remove(tmp_path / "iref_ac.txt")
    if damage == "no_tran":
        os.remove(tmp_path / "iref_tran.txt")
    if damage == "garbled":
        text = (tmp_path / "iref_tran.txt").read_text()
        (tmp_path / "iref_tran.txt").write_text(text[: len(text) // 2])
    status, figures = run_post("iref_post.py", tmp_path)
    assert status != 0 and not figures


# ---------------------------------------------------------------- bias start-up
BIAS_TIME = np.arange(8001) * 5e-9


def bias_columns(vdd=1.2, ivbn_final=10e-6, ivbn_tau=1e-6, vcm_tau=0.5e-6, time=BIAS_TIME):
    vdda = np.minimum(time / 2e-6, 1.0) * vdd
    return {"v(vdda)": vdda, "v(vcm)": vdda / 2 * (1 + 0.1 * np.exp(-time / vcm_tau)),
            "ivbn": ivbn_final * (1 - np.exp(-time / ivbn_tau)), "ibt": 1.9e-6 * (1 - np.exp(-time / 0.3e-6))}


def test_bias_figures_of_known_ramps():
    found = bias_post.figures(BIAS_TIME, bias_columns())
    assert found["supply_valid_us"] == pytest.approx(2 * 1.0799 / 1.2, rel=1e-5)
    # the last sample outside the band, on a 5 ns grid, counted from the ramp's start
    assert found["settle_us"] == pytest.approx(math.log(100), abs=0.006)
    assert found["vcm_settle_us"] == pytest.approx(0.5 * math.log(10), abs=0.006)
    assert found["ivbn_ua"] == pytest.approx(10.0, rel=1e-6)
    assert found["ibt_ua"] == pytest.approx(1.9, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.4e-6, 2e-6), (2e-6, 0.4e-6)])
def test_bias_settling_times_are_kept_apart(first, second):
    found = bias_post.figures(BIAS_TIME, bias_columns(ivbn_tau=first, vcm_tau=second))
    assert found["settle_us"] == pytest.approx(first * 1e6 * math.log(100), abs=0.006)
    assert found["vcm_settle_us"] == pytest.approx(second * 1e6 * math.log(10), abs=0.006)


def test_bias_still_moving_or_never_started_gives_no_time():
    moving = bias_post.figures(BIAS_TIME, bias_columns(ivbn_tau=20e-6, vcm_tau=20e-6))
    assert "settle_us" not in moving and "vcm_settle_us" not in moving
    off = bias_post.figures(BIAS_TIME, bias_columns(ivbn_final=0.5e-6))
    assert "settle_us" not in off
    assert off["ivbn_ua"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("case", ["short", "low_supply"])
def test_bias_incomplete_run_fails(case):
    if case == "short":
        time = BIAS_TIME[:7000]
        columns = bias_columns(time=time)
    else:
        time = BIAS_TIME
        columns = bias_columns(vdd=1.0)
    with pytest.raises(MeasureError):
        bias_post.figures(time, columns)


def test_bias_post_script(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    write_vectors(tmp_path / "bias_tran.txt", "time", BIAS_TIME, bias_columns())
    status, figures = run_post("bias_post.py", tmp_path)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(math.log(100), abs=0.006)
    assert figures["op_fallbacks"] == 0

    (tmp_path / "run.log").write_text(FALLBACK_LOG)
    assert run_post("bias_post.py", tmp_path) == (1, {})


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_column"])
def test_bias_post_script_fails_on_bad_data(tmp_path, damage):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    path = tmp_path / "bias_tran.txt"
    write_vectors(path, "time", BIAS_TIME, bias_columns())
    if damage == "missing":
        os.remove(path)
    if damage == "garbled":
        path.write_text(path.read_text().replace("e-06", "e-O6", 1))
    if damage == "no_column":
        path.write_text(path.read_text().replace("ivbn", "ivbx", 1))
    status, figures = run_post("bias_post.py", tmp_path)
    assert status != 0 and not figures
