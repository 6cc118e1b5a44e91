#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_corners.py  calibrated response at every corner against the ideal
# ----------------------------------------------------------------------------
"""Writes a PNG from the calib bench's calib_ac.txt in each corner folder.

Usage: plot_corners.py CALIB_FOLDER OUTPUT.png

CALIB_FOLDER is a run's spec/calib folder, holding one folder per corner.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from plot_response import draw, response, ripple_edge  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")


def main():
    folder, output = sys.argv[1], sys.argv[2]
    curves = []
    for corner in CORNERS:
        freq, gain_db = response(os.path.join(folder, corner))
        edge = ripple_edge(freq, gain_db)
        curves.append((f"{corner}, edge {edge / 1e6:.3f} MHz", freq, gain_db))
    draw(curves, "rctune calibrated response at every corner, extracted core", output, height=6.4)


if __name__ == "__main__":
    main()
