# ----------------------------------------------------------------------------
# test_linearity_post.py  two-tone IM3 and THD of the linearity post script
# ----------------------------------------------------------------------------
import math
import sys

import numpy as np
import pytest

from vectors import BENCHES, run_post, write_vectors

sys.path.insert(0, BENCHES)

import linearity_post  # noqa: E402
from measure import MeasureError  # noqa: E402

# the deck's records, 5 ns steps after linearize
STEP = 5e-9


def record(start, length, components, step=STEP):
    """Time and a sum of (amplitude, frequency, phase) sines, end point included."""
    time = start + np.arange(int(round(length / step)) + 1) * step
    signal = sum(amp * np.sin(2 * np.pi * freq * time + phase) for amp, freq, phase in components)
    return time, signal


def two_tone_record(low_dbc, high_dbc, tone=0.125):
    components = [(tone, 0.8e6, 0.3), (tone, 0.9e6, 1.1),
                  (tone * 10 ** (low_dbc / 20), 0.7e6, 0.5),
                  (tone * 10 ** (high_dbc / 20), 1.0e6, 2.0)]
    return record(10e-6, 10e-6, components)


def write_folder(folder, two_tone, one_tone):
    write_vectors(folder / "linearity_two_tone.txt", "time", two_tone[0], {"out": two_tone[1]})
    write_vectors(folder / "linearity_one_tone.txt", "time", one_tone[0], {"out": one_tone[1]})


def one_tone_record(second_db, third_db, tone=0.25):
    f = 1e6 / 3
    return record(6e-6, 9e-6, [(tone, f, 0.2), (tone * 10 ** (second_db / 20), 2 * f, 0.7),
                               (tone * 10 ** (third_db / 20), 3 * f, 1.3)])


# ---------------------------------------------------------------- known answers
def test_two_tone_known_products():
    values = linearity_post.two_tone(*two_tone_record(-70.0, -58.0))
    assert values["im3_low_dbc"] == pytest.approx(-70.0, abs=0.05)
    assert values["im3_high_dbc"] == pytest.approx(-58.0, abs=0.05)
    assert values["tone_lower_vpp"] == pytest.approx(0.25, rel=1e-3)
    assert values["tone_upper_vpp"] == pytest.approx(0.25, rel=1e-3)


def test_one_tone_known_thd():
    values = linearity_post.one_tone(*one_tone_record(-60.0, -56.0))
    expected = 10 * math.log10(10 ** (-6.0) + 10 ** (-5.6))
    assert values["thd_db"] == pytest.approx(expected, abs=0.05)
    assert values["tone_third_vpp"] == pytest.approx(0.5, rel=1e-3)


def test_worse_product_in_both_orders(tmp_path):
    one = one_tone_record(-60.0, -60.0)
    for low, high in ((-70.0, -58.0), (-58.0, -70.0)):
        write_folder(tmp_path, two_tone_record(low, high), one)
        status, figures = run_post("linearity_post.py", tmp_path)
        assert status == 0
        assert figures["im3_dbc"] == pytest.approx(-58.0, abs=0.05)


def test_product_scale_is_amplitude_not_power():
    # a product at half the tone's amplitude is -6 dBc, not -3
    values = linearity_post.two_tone(*two_tone_record(-6.0206, -80.0))
    assert values["im3_low_dbc"] == pytest.approx(-6.02, abs=0.02)


# ---------------------------------------------------------------- bad records
def test_record_of_wrong_span_fails():
    time, signal = record(10e-6, 5e-6, [(0.125, 0.8e6, 0.0), (0.125, 0.9e6, 0.0)])
    with pytest.raises(MeasureError):
        linearity_post.two_tone(time, signal)


def test_missing_tone_fails():
    time, signal = record(10e-6, 10e-6, [(0.125, 0.8e6, 0.0)])
    with pytest.raises(MeasureError):
        linearity_post.two_tone(time, signal * 0.0)


def test_missing_file_fails(tmp_path):
    write_vectors(tmp_path / "linearity_two_tone.txt", "time", *two_tone_record(-70, -70)[:1],
                  {"out": two_tone_record(-70, -70)[1]})
    status, figures = run_post("linearity_post.py", tmp_path)
    assert status != 0
    assert "im3_dbc" not in figures


def test_garbled_file_fails(tmp_path):
    write_folder(tmp_path, two_tone_record(-70, -70), one_tone_record(-60, -60))
    with open(tmp_path / "linearity_one_tone.txt", "a") as handle:
        handle.write("1.0e-5 nan-ish\n")
    status, figures = run_post("linearity_post.py", tmp_path)
    assert status != 0
    assert "thd_db" not in figures


def test_wrong_column_fails(tmp_path):
    write_folder(tmp_path, two_tone_record(-70, -70), one_tone_record(-60, -60))
    time, signal = two_tone_record(-70, -70)
    write_vectors(tmp_path / "linearity_two_tone.txt", "time", time, {"outp": signal})
    status, _ = run_post("linearity_post.py", tmp_path)
    assert status != 0
