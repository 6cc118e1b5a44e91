#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_calibration.py  calibration transient from the calib bench
# ----------------------------------------------------------------------------
"""Writes a PNG of the SAR word, SW1, SW2, the comparator and DONE against
time from the calib bench's calib_tran.txt.

Usage: plot_calibration.py RUN_FOLDER OUTPUT.png
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from calib_post import column, read_table  # noqa: E402


def main():
    folder, output = sys.argv[1], sys.argv[2]
    table = read_table(os.path.join(folder, "calib_tran.txt"))
    time = list(table.values())[0] * 1e6
    vdd = float(np.max(column(table, "v(clk)")))
    logic = lambda name: column(table, name) > vdd / 2  # noqa: E731
    word = sum(logic(f"v(l_m{bit})").astype(int) << bit for bit in range(6))
    powered = ~logic("v(l_pd)")

    figure, (trial, lines) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1.4]})
    trial.step(time, np.where(powered, word, np.nan), where="post", linewidth=1.0)
    trial.set_ylabel("SAR trial word")
    trial.set_ylim(-2, 66)
    trial.grid(True, alpha=0.3)
    names = ("v(l_sw1)", "v(l_sw2)", "v(cmp)", "v(done)", "v(rst_n)")
    labels = ("SW1", "SW2", "CMP", "DONE", "RST_N")
    for offset, (name, label) in enumerate(zip(names, labels)):
        lines.plot(time, column(table, name) / vdd * 0.8 + 1.2 * offset, linewidth=0.8)
        lines.text(time[0] - 0.5, 1.2 * offset + 0.3, label, ha="right", fontsize=8)
    lines.set_yticks([])
    lines.set_xlabel("time (us)")
    lines.set_xlim(time[0], time[-1])
    figure.suptitle("rctune calibration at tt, extracted core")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main()
