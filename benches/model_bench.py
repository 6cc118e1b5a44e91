#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  model bench: block runs, model sweep, transistor check
# ----------------------------------------------------------------------------
"""One corner of the model bench, in $SIGNOFF_DIR; with --word N, only the
slave's edge at word N.

The block decks give the model its parameters, the model predicts the
calibrated word and sweeps offset and parasitics, a calibration of the
master on transistors through the logic gives the word that the circuit
finds, and the slave's own response
at every word involved gives the edges.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import core_table  # noqa: E402
import master_windows  # noqa: E402
from calib_post import column, cycle_samples, read_table, response  # noqa: E402
from measure import MeasureError, phase_words, ripple_edge  # noqa: E402
from model_run import DeckError, run_deck  # noqa: E402

import model  # noqa: E402

CODE_BEFORE_CALIBRATION = 32
MASTER_WORD = 0
PERIOD = 1e-6
DUTY_STEP = 0.01
CALIBRATION_CAP = 160e-15


# ---------------------------------------------------------------- block runs
def core_blocks(vdd):
    """The core's charge-time table and calibration from the table deck."""
    slots = core_table.schedule()
    params = {"tstop": f"{slots[-1][3]:.6e}", "tcal": f"{slots[core_table.CALIBRATION_SLOTS - 1][3]:.6e}",
              "ccal_value": f"{CALIBRATION_CAP:.6e}"}
    _, folder = run_deck("table", params=params, lines=core_table.source_lines(slots, vdd))
    core, residual = core_table.core_section(folder, slots, vdd, CALIBRATION_CAP)
    return core, residual


def run_master(windows, vdd, folder):
    """One run of the master deck over a list of (word, SW1, SW2) windows."""
    _, path = run_deck("master", params={"tstop": f"{master_windows.stop_time(windows):.6e}"},
                       lines=master_windows.source_lines(windows, vdd), folder=folder)
    return read_table(os.path.join(path, "master_tran.txt"))


def run_blocks(pool, vdd):
    mirror = pool.submit(run_deck, "mirror", needs=model.corner.SECTIONS["mirror"])
    units = pool.submit(run_deck, "units", needs=("r_unit_kohm", "c_unit_ff"))
    comparator = pool.submit(run_deck, "comp", needs=("vos_mv", "aperture_ns"))
    core = pool.submit(core_blocks, vdd)
    mirror, units, comparator = mirror.result()[0], units.result()[0], comparator.result()[0]
    core, residual = core.result()
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "core": core,
        "mirror": {key: mirror[key] for key in model.corner.SECTIONS["mirror"]},
        "comparator": {key: comparator[key] for key in model.corner.SECTIONS["comparator"]},
        "master": None,
        "slave": {"edges_mhz": {}, "r_unit_kohm": units["r_unit_kohm"], "c_unit_ff": units["c_unit_ff"]},
    }, residual


def master_start(vdd):
    """The whole master's charge times at word 0 with SW1 low and high."""
    windows = list(master_windows.START_WINDOWS)
    table = run_master(windows, vdd, "master")
    return master_windows.start_figures(table, vdd / 2)


def transistor_calibration():
    """Phase words and latched word of the master on transistors, through
    the logic as in the whole circuit."""
    _, folder = run_deck("tune", needs=("done_us", "window_err_ns"))
    table = read_table(os.path.join(folder, "tune_tran.txt"))
    vhalf = float(np.max(column(table, "v(clk)"))) / 2
    words = phase_words(cycle_samples(table, vhalf))
    latched = sum(int(column(table, f"v(l_c{bit})")[-1] > vhalf) << bit for bit in range(6))
    if latched != model.final_word(*words):
        raise MeasureError(f"latched word {latched} differs from the logic's sum of {words}")
    return words, latched


def slave_edge(word):
    _, folder = run_deck("slave", params={"code": word}, folder=f"slave_{word:02d}")
    freq, gain_db = response(folder, "slave_ac.txt")
    return ripple_edge(freq, gain_db)


# ---------------------------------------------------------------- bench
# The decks are independent and each runs one single-threaded ngspice in a
# folder of its own, so they run side by side. The bench's wall time is then
# that of its longest deck, the transistor calibration.
DECKS_AT_ONCE = 6


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    with ThreadPoolExecutor(max_workers=DECKS_AT_ONCE) as pool:
        calibration = pool.submit(transistor_calibration)
        start = pool.submit(master_start, vdd)
        data, residual = run_blocks(pool, vdd)
        data["master"] = start.result()
        words_circuit, word_circuit = calibration.result()
    master = model.master_from_corner(data)
    words_model = master.phase_words()
    word_model = model.final_word(*words_model)

    # A CLK duty cycle 1 % above 50 % shortens the low time, the window, by 1 % of T.
    duty_words = {sign: master.with_changes(window=master.window - sign * DUTY_STEP * PERIOD).word()
                  for sign in (-1, 1)}
    needed = set(model.words_reached(master)) | {word_model, word_circuit, CODE_BEFORE_CALIBRATION}
    needed |= set(duty_words.values())
    with ThreadPoolExecutor(max_workers=DECKS_AT_ONCE) as pool:
        edges = {word: pool.submit(slave_edge, word) for word in sorted(needed)}
        for word, edge in edges.items():
            data["slave"]["edges_mhz"][str(word)] = edge.result() / 1e6

    # The model reads its parameters back from the corner file.
    path = os.path.join(os.environ["SIGNOFF_DIR"], "model_corner.json")
    model.write_corner(path, data)
    data = model.read_corner(path)
    master = model.master_from_corner(data)
    slave = model.slave_from_corner(data)
    if master.phase_words() != words_model:
        raise MeasureError("the model's words changed through the corner file")

    edge_model = slave.edge(word_model)
    edge_circuit = slave.edge(word_circuit)
    worst, points = model.tuning_error(master, slave)

    for index, (mine, theirs) in enumerate(zip(words_model, words_circuit), start=1):
        print(f"model_m{index} = {mine}")
        print(f"circuit_m{index} = {theirs}")
    print(f"model_code = {word_model}")
    print(f"circuit_code = {word_circuit}")
    print(f"model_edge_mhz = {edge_model / 1e6:.5f}")
    print(f"circuit_edge_mhz = {edge_circuit / 1e6:.5f}")
    print(f"edge_code32_mhz = {slave.edge(CODE_BEFORE_CALIBRATION) / 1e6:.5f}")
    print(f"node_ff = {master.node * 1e15:.2f}")
    print(f"unit_a_ff = {(master.bank_a[-1] - master.bank_a[0]) / 63 * 1e15:.3f}")
    print(f"unit_b_ff = {(master.bank_b[-1] - master.bank_b[0]) / 63 * 1e15:.3f}")
    print(f"bank_b_fixed_ff = {master.bank_b[0] * 1e15:.2f}")
    print(f"mirror_ratio = {master.mirror_ratio:.5f}")
    print(f"ron_c_a_ns = {master.ron_c_a * 1e9:.4f}")
    print(f"ron_c_b_ns = {master.ron_c_b * 1e9:.4f}")
    print(f"sweep_points = {len(points)}")
    print(f"sweep_worst_code = {worst.word}")
    print(f"sweep_worst_offset_mv = {worst.offset * 1e3:.1f}")
    print(f"sweep_codes_low = {min(point.word for point in points)}")
    print(f"sweep_codes_high = {max(point.word for point in points)}")
    for sign, label in ((-1, "minus"), (1, "plus")):
        print(f"duty_{label}_1pct_code = {duty_words[sign]}")
        print(f"duty_{label}_1pct_edge_mhz = {slave.edge(duty_words[sign]) / 1e6:.5f}")

    # Unquantized: the word's shift for 1 % of CLK duty above 50 %, which
    # shortens the window, times the slave's step per code.
    shift = (master.with_changes(window=master.window - DUTY_STEP * PERIOD).continuous_word()
             - master.with_changes(window=master.window + DUTY_STEP * PERIOD).continuous_word()) / 2
    low, high = min(slave.words), max(slave.words)
    step = slave.edge(min(word_model + 1, high)) / slave.edge(max(word_model - 1, low))
    step = (step - 1) / (min(word_model + 1, high) - max(word_model - 1, low))
    print(f"duty_word_lsb_per_pct = {shift:.3f}")
    print(f"duty_edge_pct_per_pct = {100 * step * shift:.3f}")
    noise, shares = model.noise.input_noise(word_circuit, data["slave"]["r_unit_kohm"] * 1e3,
                                            data["slave"]["c_unit_ff"] * 1e-15, float(os.environ["SIGNOFF_TEMP"]))
    print(f"table_residual_low_lsb = {residual[0]:.4f}")
    print(f"table_residual_high_lsb = {residual[1]:.4f}")
    print(f"noise_resistors_uvrms = {noise * 1e6:.2f}")
    print(f"noise_share_b_r3_pct = {100 * shares['B.R3']:.1f}")
    print(f"tuning_error_pct = {abs(worst.error_pct):.3f}")
    print(f"agreement_pct = {100 * abs(edge_model / edge_circuit - 1):.3f}")


def slave_only(word):
    """The slave's edge at one fixed word, for runs of the slave alone."""
    print(f"edge_mhz = {slave_edge(word) / 1e6:.5f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--word":
            slave_only(int(sys.argv[2]))
        else:
            main()
    except (DeckError, MeasureError, model.CornerFileError, model.SlaveError, OSError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
