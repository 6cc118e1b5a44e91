# ----------------------------------------------------------------------------
# test_model.py  tests of the tuning model
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import model  # noqa: E402
from model.sweep import tuning_error, words_reached  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")


def corner(name):
    return model.read_corner(os.path.join(CASES, f"{name}.json"))


def ramp_master(**changes):
    return model.master_from_corner(corner("ramp_linear")).with_changes(**changes)


def law_slave(words, scale=76.25e6, fixed=47.25):
    """Edges of a slave whose RC follows the bank: f = scale / (m + fixed)."""
    return model.Slave({word: scale / (word + fixed) for word in words})


# ---------------------------------------------------------------- known charge ramp
def test_known_ramp_words():
    # Phase 1: 540 + 10 m fF must stay under 1 uA x 500 ns / 0.6 V = 833.3 fF,
    # so m1 = 29. Phase 3: 1010 + 20 m fF under 1666.7 fF, so m3 = 32.
    # s = 2 (32 + 32) - (29 + 29) = 70, and (70 + 1) >> 1 = 35.
    master = model.master_from_corner(corner("ramp_linear"))
    assert master.phase_words() == [29, 29, 32, 32]
    assert master.word() == 35
    assert master.continuous_word() == pytest.approx(36.333, abs=1e-3)


def test_ramp_parameters_read_back():
    master = model.master_from_corner(corner("ramp_linear"))
    assert master.node == pytest.approx(400e-15)
    assert master.bank_a[0] == pytest.approx(140e-15)
    assert master.bank_b[0] == pytest.approx(470e-15)
    assert master.bank_b[63] - master.bank_b[0] == pytest.approx(630e-15)
    assert master.i_integrate == pytest.approx(1e-6)


# ---------------------------------------------------------------- offset, both signs and both orders
def test_positive_offset_splits_the_swapped_phases():
    # Thresholds 0.62 V unswapped and 0.58 V swapped: 806.5 and 862.1 fF.
    master = model.master_from_corner(corner("ramp_offset_pos"))
    assert master.phase_words() == [26, 32, 30, 35]
    assert master.word() == 36


def test_negative_offset_mirrors_the_order():
    master = model.master_from_corner(corner("ramp_offset_neg"))
    assert master.phase_words() == [32, 26, 35, 30]
    assert master.word() == 36


def test_offset_cancels_to_first_order():
    plain = ramp_master()
    for offset in (0.02, -0.02, 0.04, -0.04):
        shifted = plain.with_changes(offset=offset)
        mirrored = plain.with_changes(offset=-offset)
        assert shifted.continuous_word() == pytest.approx(mirrored.continuous_word(), abs=1e-9)
        # second order: (offset / VCOMP)^2 of the tuned capacitance
        assert abs(shifted.continuous_word() - plain.continuous_word()) < 0.6


# ---------------------------------------------------------------- quantization and rounding
def test_quantization_case_of_the_noise_and_quantization_review():
    assert model.final_word(10, 9, 15, 14) == 20
    assert model.final_word(9, 10, 14, 15) == 20


def test_rounding_half_up_and_clamp():
    assert model.final_word(1, 0, 1, 0) == 1      # s = 1 rounds up to 1
    assert model.final_word(2, 1, 1, 0) == 0      # s = -1 rounds up to 0
    assert model.final_word(63, 63, 0, 0) == 0    # s = -126 clamps to 0
    assert model.final_word(0, 0, 63, 63) == 63   # s = 252 clamps to 63
    with pytest.raises(ValueError):
        model.final_word(64, 0, 0, 0)


# ---------------------------------------------------------------- parasitics
def test_node_parasitic_cancels():
    plain = ramp_master()
    loaded = plain.with_changes(node=plain.node + 20e-15)
    assert abs(loaded.continuous_word() - plain.continuous_word()) < 0.05


def test_bank_b_net_must_stay_on_vint():
    # 20 fF on bank B's net, switched in only with bank B, is read as 2 LSB
    # less bank (20 fF / 10 fF units): the uncancelled case.
    plain = ramp_master(bank_b_net_always=False)
    loaded = plain.with_changes(bank_b_net=20e-15)
    assert loaded.continuous_word() - plain.continuous_word() == pytest.approx(-2.0, abs=0.05)
    kept = ramp_master(bank_b_net=20e-15)
    assert abs(kept.continuous_word() - ramp_master().continuous_word()) < 0.05


def test_mirror_ratio_moves_the_word():
    plain = ramp_master()
    strong = plain.with_changes(mirror_ratio=1.02)
    assert strong.continuous_word() > plain.continuous_word() + 1.0


# ---------------------------------------------------------------- leakage off VINT, both orders
@pytest.mark.parametrize("leakage, words, code, continuous", [
    # SW1 low: 0.94 uA x 500 ns / 0.6 V = 783.3 fF, so 540 + 10 m gives 24.
    # SW1 high: 1.85 uA gives 1541.7 fF, so 1010 + 20 m gives 26.
    # s = 2 (26 + 26) - (24 + 24) = 56, and (56 + 1) >> 1 = 28.
    ((60e-9, 150e-9), [24, 24, 26, 26], 28, 28.833),
    # SW1 low: 0.85 uA gives 708.3 fF and 16. SW1 high: 1.94 uA gives
    # 1616.7 fF and 30. s = 2 (30 + 30) - (16 + 16) = 88, so 44.
    ((150e-9, 60e-9), [16, 16, 30, 30], 44, 43.833),
])
def test_leakage_slows_each_phase_by_its_own_current(leakage, words, code, continuous):
    """Legs of 1 uA each, with leakage of its own in each state of SW1.
    Fails on a flipped sign, on the two leakage figures swapped, or on the
    leakage taken in the other phase."""
    low, high = leakage
    master = ramp_master(leakage_low=low, leakage_high=high)
    assert master.current(False) == pytest.approx(1e-6 - low, rel=1e-12)
    assert master.current(True) == pytest.approx(2e-6 - high, rel=1e-12)
    assert master.phase_words() == words
    assert master.word() == code
    assert master.continuous_word() == pytest.approx(continuous, abs=1e-3)


@pytest.mark.parametrize("name, leakage, legs", [
    ("ramp_leak_high", (60e-9, 150e-9), (1.06e-6, 1.09e-6)),
    ("ramp_leak_low", (150e-9, 60e-9), (1.15e-6, 0.91e-6)),
])
def test_corner_file_gives_legs_and_leakage(name, leakage, legs):
    """Net currents of 1 and 2 uA with the leakage added back give the legs,
    and the ramp's words stay those of the leakless ramp."""
    master = model.master_from_corner(corner(name))
    assert (master.leakage_low, master.leakage_high) == pytest.approx(leakage, rel=1e-12)
    assert master.i_integrate == pytest.approx(legs[0], rel=1e-9)
    assert master.mirror_ratio == pytest.approx(legs[1] / legs[0], rel=1e-9)
    assert master.current(False) == pytest.approx(1e-6, rel=1e-9)
    assert master.current(True) == pytest.approx(2e-6, rel=1e-9)
    assert master.phase_words() == [29, 29, 32, 32]
    assert master.word() == 35


@pytest.mark.parametrize("name", ["ramp_leak_high", "ramp_leak_low"])
def test_legs_and_leakage_match_the_net_current_ratio(name):
    """The same net currents described as a ratio of net currents without
    leakage give the same banks, words and edges, over a sweep as well."""
    data = corner(name)
    legs = model.master_from_corner(data)
    net = dict(data, mirror=dict(data["mirror"], leak_low_na=0.0, leak_high_na=0.0))
    ratio = model.master_from_corner(net)
    mirror = data["mirror"]
    assert ratio.mirror_ratio == pytest.approx((mirror["i13_ua"] - mirror["i1_ua"]) / mirror["i1_ua"])
    assert abs(legs.mirror_ratio - ratio.mirror_ratio) > 0.01
    for sw1 in (False, True):
        assert legs.current(sw1) == pytest.approx(ratio.current(sw1), rel=1e-12)
    assert np.allclose(legs.bank_a, ratio.bank_a, rtol=1e-12)
    assert np.allclose(legs.bank_b, ratio.bank_b, rtol=1e-12)
    assert legs.phase_words() == ratio.phase_words()
    assert legs.word() == ratio.word()
    assert legs.continuous_word() == pytest.approx(ratio.continuous_word(), abs=1e-9)

    grid = {"offsets": np.linspace(-0.04, 0.04, 5), "parasitics": np.linspace(0, 80e-15, 3)}
    slave = model.slave_from_corner(data)
    worst_legs, points_legs = model.tuning_error(legs, slave, **grid)
    worst_ratio, points_ratio = model.tuning_error(ratio, slave, **grid)
    assert [point.words for point in points_legs] == [point.words for point in points_ratio]
    assert worst_legs.error_pct == worst_ratio.error_pct
    assert slave.edge(legs.word()) == slave.edge(ratio.word())


def test_leakage_above_a_leg_is_refused():
    with pytest.raises(ValueError):
        ramp_master(leakage_low=1.2e-6)
    with pytest.raises(ValueError):
        ramp_master(leakage_high=float("nan"))


# ---------------------------------------------------------------- the whole master against the core
def test_master_load_and_delay_are_separated():
    """10 fF more on VINT and a 1 ns later start in the whole master are told
    apart by the two charge currents, and the words follow them."""
    data = corner("ramp_linear")
    low, high = data["core"]["delay_low_ns"][32], data["core"]["delay_high_ns"][32]
    data["master"]["charge_low_ns"] = low + 10e-15 / (1e-6 / 0.6) * 1e9 + 1.0
    data["master"]["charge_high_ns"] = high + 10e-15 / (2e-6 / 0.6) * 1e9 + 1.0
    found = model.master_from_corner(data)
    assert found.node == pytest.approx(410e-15, rel=1e-9)
    assert found.window == pytest.approx(499e-9, rel=1e-9)
    # phase 1: 550 + 10 m fF under 1 uA x 499 ns / 0.6 V = 831.7 fF, so m1 = 28
    assert found.phase_words()[0] == 28


# ---------------------------------------------------------------- series switch lag
def test_lag_round_trip():
    """Charge times made with Ron C give back the same banks and words."""
    truth = ramp_master(ron_c_a=2e-9, ron_c_b=3e-9)
    data = corner("ramp_linear")
    v = truth.v_compare
    times = {False: [], True: []}
    for sw1 in (False, True):
        for word in range(64):
            total, bank_a, bank_b = truth.loads(word, sw1)
            lag = (truth.ron_c_a * bank_a + truth.ron_c_b * bank_b) / total
            times[sw1].append((total * v / truth.current(sw1) - lag) * 1e9)
    data["core"]["delay_low_ns"] = times[False]
    data["core"]["delay_high_ns"] = times[True]
    data["master"]["charge_low_ns"] = times[False][32]
    data["master"]["charge_high_ns"] = times[True][32]
    total, _, _ = truth.loads(63, False)
    data["core"]["lag_a_mv"] = truth.current(False) * truth.ron_c_a / total * 1e3
    total, _, _ = truth.loads(63, True)
    data["core"]["lag_b_mv"] = truth.current(True) * truth.ron_c_b / total * 1e3
    found = model.master_from_corner(data, iterations=12)
    assert found.ron_c_a == pytest.approx(2e-9, rel=0.02)
    assert found.ron_c_b == pytest.approx(3e-9, rel=0.02)
    assert np.allclose(found.bank_a, truth.bank_a, rtol=2e-4)
    assert np.allclose(found.bank_b, truth.bank_b, rtol=2e-4)
    assert found.phase_words() == truth.phase_words()


# ---------------------------------------------------------------- slave
def test_slave_interpolates_the_bank_law_in_either_order():
    exact = law_slave(range(64))
    for words in ([20, 40], [40, 20]):
        sparse = law_slave(words)
        assert sparse.edge(31) == pytest.approx(exact.edge(31), rel=1e-12)
    with pytest.raises(model.SlaveError):
        law_slave([20, 40]).edge(41)


# ---------------------------------------------------------------- worst of the sweep
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_the_largest_error_of_either_sign(reverse):
    master = ramp_master()
    grid = {"offsets": np.linspace(-0.04, 0.04, 9), "parasitics": np.linspace(0, 82e-15, 5)}
    if reverse:
        grid = {key: values[::-1] for key, values in grid.items()}
    reached = words_reached(master, **grid)
    assert len(reached) >= 2

    # centred high: the lowest word is worst, and its error is positive
    high = law_slave(reached, scale=1.03e6 * (reached[-1] + 47.25))
    worst, points = tuning_error(master, high, **grid)
    assert worst.word == reached[0] and worst.error_pct > 0
    assert abs(worst.error_pct) == max(abs(point.error_pct) for point in points)

    # centred low: the highest word is worst, and its error is negative
    low = law_slave(reached, scale=0.97e6 * (reached[0] + 47.25))
    worst, points = tuning_error(master, low, **grid)
    assert worst.word == reached[-1] and worst.error_pct < 0
    assert abs(worst.error_pct) == max(abs(point.error_pct) for point in points)


# ---------------------------------------------------------------- corner files
def test_missing_corner_file_fails():
    with pytest.raises(model.CornerFileError):
        model.read_corner(os.path.join(CASES, "no_such_corner.json"))


@pytest.mark.parametrize("name", ["garbled_truncated", "garbled_short_table", "garbled_text_value",
                                  "garbled_no_mirror", "garbled_no_leak_low", "garbled_leak_text",
                                  "garbled_old_mirror"])
def test_garbled_corner_file_fails(name):
    with pytest.raises(model.CornerFileError):
        corner(name)


# ---------------------------------------------------------------- slave noise
def test_slave_dc_gain_holds_the_source_resistance():
    # biquad A: R2 / (R1 + 100 ohm) = 4 x 4950 / 5050, biquad B: R2 / R1 = 1
    assert model.noise.dc_gain(4950.0, 10e-15) == pytest.approx(4 * 4950.0 / 5050.0, rel=1e-9)


def test_slave_noise_scales_with_temperature_and_b_r3_leads():
    cold, shares = model.noise.input_noise(29, 4950.0, 10e-15, -20.0)
    hot, _ = model.noise.input_noise(29, 4950.0, 10e-15, 85.0)
    assert hot / cold == pytest.approx(((85 + 273.15) / (-20 + 273.15)) ** 0.5, rel=1e-9)
    assert max(shares, key=shares.get) == "B.R3"
    assert sum(shares.values()) == pytest.approx(1.0)


# ---------------------------------------------------------------- comparator aperture, both signs
@pytest.mark.parametrize("name, words, code, continuous", [
    # 512 ns: 540 + 10 m fF under 853.3 fF gives 31, 1010 + 20 m under 1706.7 fF gives 34
    ("ramp_aperture_pos", [31, 31, 34, 34], 37, 38.333),
    # 488 ns: 540 + 10 m fF under 813.3 fF gives 27, 1010 + 20 m under 1626.7 fF gives 30
    ("ramp_aperture_neg", [27, 27, 30, 30], 33, 34.333),
])
def test_aperture_moves_the_comparison_instant(name, words, code, continuous):
    """A positive aperture decides 12 ns after the 500 ns window, so VINT has
    risen further and more capacitance is kept. Fails on a flipped sign."""
    master = model.master_from_corner(corner(name))
    assert master.phase_words() == words
    assert master.word() == code
    assert master.continuous_word() == pytest.approx(continuous, abs=1e-3)


# ---------------------------------------------------------------- slave noise, known answer
def test_slave_noise_of_resistors_at_dc():
    """With 0.1 aF units every pole lies far above the band, so the MFB
    sections are resistive. Per half and referred to each section's input,
    with R1' = R1 + 100 ohm in biquad A:

        R1' (source and R1)  4kT R1'
        R2                   4kT R1'^2 / R2
        R3                   4kT R3 (1 + R1' / R2)^2

    biquad B's sum is divided by A's gain R2 / R1' squared, the two halves
    add, and the density is flat over 10 kHz to 1 MHz. Fails on a lost
    factor of 2 between the halves or on 8kT."""
    r_unit, kelvin = 4950.0, 300.15
    r1a, r2a, r3a = r_unit + 100.0, 4 * r_unit, 2.55 * r_unit
    r1b, r2b, r3b = 7 / 6 * r_unit, 7 / 6 * r_unit, 6.9 * r_unit

    def section(r1, r2, r3):
        return r1 + r1 ** 2 / r2 + r3 * (1 + r1 / r2) ** 2

    ohms = section(r1a, r2a, r3a) + section(r1b, r2b, r3b) / (r2a / r1a) ** 2
    expected = (2 * 4 * model.noise.BOLTZMANN * kelvin * ohms * (1e6 - 10e3)) ** 0.5
    assert expected == pytest.approx(34.3062e-6, rel=1e-5)

    total, shares = model.noise.input_noise(29, r_unit, 1e-19, 27.0)
    assert total == pytest.approx(34.3062e-6, rel=1e-5)
    assert total == pytest.approx(expected, rel=1e-6)
    assert shares["source"] == pytest.approx(100.0 / ohms, rel=1e-6)
    assert shares["A.R3"] == pytest.approx(r3a * (1 + r1a / r2a) ** 2 / ohms, rel=1e-6)
