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


def main():
    folder, output = sys.argv[1], sys.argv[2]
    freq, gain_db = response(folder)
    edge = ripple_edge(freq, gain_db)

    figure, (full, band) = plt.subplots(2, 1, figsize=(6.4, 6.0))
    for axis in (full, band):
        axis.semilogx(freq / 1e6, gain_db, label=f"calibrated, schematic (edge {edge / 1e6:.3f} MHz)")
        axis.semilogx(freq / 1e6, ideal_db(freq), "--", label="ideal, 1.000 MHz")
        axis.grid(True, which="both", alpha=0.3)
    full.set_ylim(-60, 20)
    full.set_ylabel("gain (dB)")
    full.legend(loc="lower left", fontsize=8)
    band.set_ylim(10.5, 13.0)
    band.set_xlim(0.01, 2.0)
    band.set_xlabel("frequency (MHz)")
    band.set_ylabel("passband (dB)")
    figure.suptitle("rctune response at the latched word, tt")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main()
