# ----------------------------------------------------------------------------
# test_loop_post.py  op-amp loop gain, margins and the loop post script
# ----------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from vectors import BENCHES, CLEAN_LOG, FALLBACK_LOG, ROOT, run_post, write_vectors

sys.path.insert(0, BENCHES)

import loop_post  # noqa: E402
from measure import MeasureError  # noqa: E402
from waveform import read_vectors  # noqa: E402

# the loop bench's sweep, ac dec 40 10k 2g
FREQ = 10 ** (4 + np.arange(213) / 40)
CASES = os.path.join(ROOT, "tests", "cases", "loop")


def two_pole(freq, dc, first_hz, second_hz):
    return dc / ((1 + 1j * freq / first_hz) * (1 + 1j * freq / second_hz))


def two_pole_answer(dc, first_hz, second_hz):
    """Unity-gain frequency and phase margin of a two-pole loop, in closed form."""
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    u = (-b + math.sqrt(b * b - 4 * a * (1 - dc * dc))) / (2 * a)
    unity = math.sqrt(u)
    return unity, 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz))


# ---------------------------------------------------------------- synthetic break data
def break_columns(prefix, loop, ratio, sign):
    """Voltages and currents at an output break whose loop gain is loop.

    ratio is the op-amp's output impedance over the network's input
    impedance. Each side takes half of the unit injection, in antiphase when
    sign is -1.
    """
    tv = loop * (1 + ratio) + ratio
    ti = 1 / ratio + loop * (1 + 1 / ratio)
    share = ti / (1 + ti)
    return {f"{prefix}v_xp": 0.5 + 0 * loop, f"{prefix}v_xn": sign * (0.5 + 0 * loop),
            f"{prefix}v_yp": -tv / 2, f"{prefix}v_yn": sign * -tv / 2,
            f"{prefix}i_jp": share / 2, f"{prefix}i_jn": sign * share / 2}


def case_columns(loop, opamp, port, gate, ratio=0.3):
    columns = break_columns("dm", loop, ratio, -1)
    vy = columns["dmv_yp"] - columns["dmv_yn"]
    columns["dmv_gp"] = vy / opamp / 2
    columns["dmv_gn"] = -vy / opamp / 2
    columns.update(break_columns("cm", port, ratio, 1))
    path = 0.5 + 0 * gate
    columns.update({"vcm_vsense": path, "vcm_vld": 1 + 0 * gate,
                    "sense_vsense": 1 + 0 * gate, "sense_vld": -gate / path})
    return columns


def write_case(folder, amp, word, dc=100.0, second_hz=10e6, port_dc=0.0, gate_dc=50.0):
    loop = two_pole(FREQ, dc, 100e3, second_hz)
    opamp = 1000.0 / (1 + 1j * FREQ / 100e3)
    port = port_dc / (1 + 1j * FREQ / 1e6)
    gate = two_pole(FREQ, gate_dc, 200e3, 20e6)
    write_vectors(os.path.join(folder, f"loop_{amp}_{word}.txt"), "frequency", FREQ,
                  case_columns(loop, opamp, port, gate))


def write_run(folder, log=CLEAN_LOG):
    (folder / "run.log").write_text(log)
    for amp in loop_post.AMPS:
        for word in loop_post.WORDS:
            write_case(folder, amp, word)


# ---------------------------------------------------------------- margin of a known loop
@pytest.mark.parametrize("dc, first_hz, second_hz", [(100.0, 100e3, 10e6), (1000.0, 20e3, 50e6), (30.0, 1e6, 8e6)])
def test_margin_of_two_pole_loop(dc, first_hz, second_hz):
    unity, margin = loop_post.margin(FREQ, two_pole(FREQ, dc, first_hz, second_hz))
    expected_unity, expected_margin = two_pole_answer(dc, first_hz, second_hz)
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_margin_takes_the_last_fall_through_unity():
    # a notch at 1 MHz takes the gain below unity well before the crossover
    s = 1j * FREQ / 1e6
    notch = (s * s + 0.001 * s + 1) / (s * s + 0.4 * s + 1)
    loop = two_pole(FREQ, 1000.0, 10e3, 40e6) * notch

    def gain(f):
        x = 1j * f / 1e6
        return 1000.0 / ((1 + 1j * f / 10e3) * (1 + 1j * f / 40e6)) * (x * x + 0.001 * x + 1) / (x * x + 0.4 * x + 1)

    expected = brentq(lambda f: abs(gain(f)) - 1, 2e6, 1e9)
    unity, margin = loop_post.margin(FREQ, loop)
    assert abs(gain(1e6)) < 1
    assert unity == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(180 + math.degrees(np.angle(gain(expected))), abs=0.2)


@pytest.mark.parametrize("loop", [
    two_pole(FREQ, 1e9, 1e3, 1e12),
    two_pole(FREQ, 0.5, 1e5, 1e7),
    -two_pole(FREQ, 100.0, 1e5, 1e7),
])
def test_margin_without_a_proper_crossover_is_none(loop):
    # stays above unity, starts below it, or starts in positive feedback
    assert loop_post.margin(FREQ, loop) is None


def test_opamp_unity_gain_of_one_pole():
    gain = 1000.0 / (1 + 1j * FREQ / 100e3)
    assert loop_post.unity_gain(FREQ, gain) == pytest.approx(100e3 * math.sqrt(1000.0 ** 2 - 1), rel=2e-3)
    assert loop_post.unity_gain(FREQ, 0.5 / (1 + 1j * FREQ / 100e3)) is None


# ---------------------------------------------------------------- loop gain from the break
@pytest.mark.parametrize("ratio", [0.3, 3.0])
def test_break_gain_in_both_modes(ratio):
    loop = two_pole(FREQ, 100.0, 100e3, 10e6)
    port = 0.2 / (1 + 1j * FREQ / 1e6)
    columns = break_columns("dm", loop, ratio, -1)
    columns.update(break_columns("cm", port, ratio, 1))
    assert np.allclose(loop_post.break_gain(columns, "dm"), loop, rtol=1e-9)
    assert np.allclose(loop_post.break_gain(columns, "cm"), port, rtol=1e-9, atol=1e-12)


def test_common_mode_loop_without_output_loop_is_the_cmfb():
    gate = two_pole(FREQ, 50.0, 200e3, 20e6)
    assert np.allclose(loop_post.common_mode_loop(gate, 0 * gate), gate)


def test_common_mode_loop_with_output_loop():
    # 1 + T = (1 + Tp)(1 + Tg) / (1 - Tg Tp)
    gate = two_pole(FREQ, 50.0, 200e3, 20e6)
    port = 0.2 / (1 + 1j * FREQ / 1e6)
    whole = loop_post.common_mode_loop(gate, port)
    assert np.allclose(1 + whole, (1 + port) * (1 + gate) / (1 - gate * port))
    assert not np.allclose(whole, gate, rtol=1e-2)


def test_cmfb_gate_sign():
    columns = {"vcm_vsense": np.array([0.5]), "vcm_vld": np.array([1.0]),
               "sense_vsense": np.array([1.0]), "sense_vld": np.array([-40.0])}
    assert loop_post.cmfb_gate(columns)[0] == pytest.approx(20.0)


# ---------------------------------------------------------------- worst over the words
def case(opamp_mhz, margin_deg):
    return {"opamp_hz": opamp_mhz * 1e6, "loop_hz": 50e6, "margin_deg": margin_deg}


def common(margin_deg):
    return {"loop_hz": 20e6, "margin_deg": margin_deg, "port_peak": 0.1}


@pytest.mark.parametrize("first, second", [(0, 63), (63, 0)])
def test_figures_take_the_worst_word_in_both_orders(first, second):
    cases = {("a", first): (case(130.0, 67.0), common(59.0)),
             ("a", second): (case(85.0, 93.0), common(71.0)),
             ("b", first): (case(77.0, 97.0), common(71.5)),
             ("b", second): (case(105.0, 85.0), common(58.5))}
    assert loop_post.figures(cases) == {"ugf_a_mhz": 85.0, "pm_a_deg": 67.0, "pm_cm_a_deg": 59.0,
                                        "ugf_b_mhz": 77.0, "pm_b_deg": 85.0, "pm_cm_b_deg": 58.5}


@pytest.mark.parametrize("missing", [0, 63])
def test_figures_need_every_word(missing):
    other = 63 - missing
    cases = {("a", missing): (None, common(60.0)), ("a", other): (case(90.0, 70.0), None),
             ("b", missing): (case(80.0, 80.0), common(60.0)), ("b", other): (case(80.0, 80.0), common(62.0))}
    found = loop_post.figures(cases)
    assert "ugf_a_mhz" not in found and "pm_a_deg" not in found and "pm_cm_a_deg" not in found
    assert found["pm_cm_b_deg"] == 60.0


# ---------------------------------------------------------------- post script
def test_post_prints_the_worst_figures(tmp_path):
    write_run(tmp_path)
    write_case(tmp_path, "b", 63, dc=300.0, second_hz=5e6)
    status, figures = run_post("loop_post.py", tmp_path)
    assert status == 0
    unity, margin = two_pole_answer(100.0, 100e3, 10e6)
    worse_unity, worse_margin = two_pole_answer(300.0, 100e3, 5e6)
    assert figures["op_fallbacks"] == 0
    assert figures["pm_a_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["pm_b_deg"] == pytest.approx(worse_margin, abs=0.1)
    assert figures["pm_cm_a_deg"] == pytest.approx(two_pole_answer(50.0, 200e3, 20e6)[1], abs=0.1)
    assert figures["ugf_a_mhz"] == pytest.approx(100e-3 * math.sqrt(1000.0 ** 2 - 1), rel=2e-3)
    assert set(figures) == {"op_fallbacks", "ugf_a_mhz", "pm_a_deg", "pm_cm_a_deg",
                            "ugf_b_mhz", "pm_b_deg", "pm_cm_b_deg"}


def test_post_fails_on_a_missing_case(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "loop_b_63.txt")
    status, figures = run_post("loop_post.py", tmp_path)
    assert status != 0 and not figures


def test_post_fails_on_a_garbled_case(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "loop_a_0.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    (tmp_path / "loop_a_0.txt").write_text("\n".join(lines) + "\n")
    status, figures = run_post("loop_post.py", tmp_path)
    assert status != 0 and not figures


def test_post_fails_on_a_missing_column(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "loop_a_63.txt").read_text().replace("sense_vld", "sense_vxx")
    (tmp_path / "loop_a_63.txt").write_text(text)
    with pytest.raises(MeasureError):
        loop_post.read_case(tmp_path / "loop_a_63.txt")
    assert run_post("loop_post.py", tmp_path)[0] != 0


@pytest.mark.parametrize("log", ["fallback", "missing"])
def test_post_fails_on_fallback_or_missing_log(tmp_path, log):
    write_run(tmp_path, log=FALLBACK_LOG)
    if log == "missing":
        os.remove(tmp_path / "run.log")
    status, figures = run_post("loop_post.py", tmp_path)
    assert status != 0 and not figures


# ---------------------------------------------------------------- ngspice on a known loop
def two_pole_deck_answer():
    """The deck's loop and op-amp figures from its element values.

    Under the voltage injection the op-amp side also carries the network's
    load current, so its gain from g to y is -Zo (g1 g2 Z1 + 1 / Rg).
    """
    g1 = g2 = 0.5e-3
    r1, r2, rf, rg = 100e3, 10e3, 20e3, 20e3
    rn = rf + rg
    c1 = 1 / (2 * math.pi * 100e3 * r1)
    c2 = 1 / (2 * math.pi * 10e6 * (r2 * rn / (r2 + rn)))
    dc = g1 * r1 * g2 * (r2 * rn / (r2 + rn)) * rg / rn
    unity, margin = two_pole_answer(dc, 100e3, 10e6)

    def opamp(f):
        s = 2j * math.pi * f
        return abs(r2 / (1 + s * r2 * c2) * (g1 * g2 * r1 / (1 + s * r1 * c1) + 1 / rg))

    return unity, margin, brentq(lambda f: opamp(f) - 1, 1e5, 1e9)


def test_ngspice_two_pole_loop(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = os.path.join(CASES, "two_pole_loop.sp")
    run = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    names = loop_post.DIFFERENTIAL + tuple(name for name in loop_post.COMMON if name.startswith("cm"))
    freq, columns = read_vectors(tmp_path / "two_pole_loop.txt", names)
    unity, margin, opamp = two_pole_deck_answer()

    differential = loop_post.differential_case(freq, columns)
    assert differential["loop_hz"] == pytest.approx(unity, rel=2e-3)
    assert differential["margin_deg"] == pytest.approx(margin, abs=0.1)
    assert differential["opamp_hz"] == pytest.approx(opamp, rel=2e-3)

    # each side is a loop of its own, so the common-mode break sees the same loop
    port_unity, port_margin = loop_post.margin(freq, loop_post.break_gain(columns, "cm"))
    assert port_unity == pytest.approx(unity, rel=2e-3)
    assert port_margin == pytest.approx(margin, abs=0.1)
