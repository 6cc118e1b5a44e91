#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_response.py  calibrated response against the ideal Chebyshev
# ----------------------------------------------------------------------------
"""Writes doc/response_tt.png from the calib bench's calib_ac.txt.

Usage: plot_response.py RUN_FOLDER OUTPUT.png
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import signal  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from calib_post import response  # noqa: E402
from measure import ripple_edge  # noqa: E402


def ideal_db(freq, edge_hz=1.0e6, gain=4.0, ripple_db=0.5):
    b, a = signal.cheby1(4, ripple_db, 2 * np.pi * edge_hz, analog=True)
    _, h = signal.freqs(b, a, worN=2 * np.pi * freq)
    return 20 * np.log10(np.abs(h) / abs(h[0]) * gain)


def draw(curves, title, output, height=6.0):
    """Full response and passband of each (label, freq, gain_db) beside the ideal."""
    figure, (full, band) = plt.subplots(2, 1, figsize=(6.4, height))
    for axis in (full, band):
        for label, freq, gain_db in curves:
            axis.semilogx(freq / 1e6, gain_db, linewidth=1.2, label=label)
        axis.semilogx(freq / 1e6, ideal_db(freq), "k--", linewidth=1.0, label="ideal, 1.000 MHz")
        axis.grid(True, which="both", alpha=0.3)
    full.set_ylim(-60, 20)
    full.set_ylabel("gain (dB)")
    full.legend(loc="lower left", fontsize=8)
    band.set_ylim(10.5, 13.0)
    band.set_xlim(0.01, 2.0)
    band.set_xlabel("frequency (MHz)")
    band.set_ylabel("passband (dB)")
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    folder, output = sys.argv[1], sys.argv[2]
    freq, gain_db = response(folder)
    edge = ripple_edge(freq, gain_db)
    draw([(f"calibrated, extracted core (edge {edge / 1e6:.3f} MHz)", freq, gain_db)],
         "rctune response at the latched word, tt", output)


if __name__ == "__main__":
    main()
