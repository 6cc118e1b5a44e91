# ----------------------------------------------------------------------------
# sweep.py  tuning error over offset and parasitic capacitance
# ----------------------------------------------------------------------------
"""The worst edge error when the comparator's offset and the parasitic
capacitance on VINT and on bank B's net move away from their measured
values.

The bank is bank B at the word that the master finds with its measured
values, the capacitance that the calibration tunes.
"""

from dataclasses import dataclass

import numpy as np

from .master import final_word

OFFSET_MAX_V = 0.040
PARASITIC_SHARE = 0.10
OFFSET_STEPS = 33
PARASITIC_STEPS = 21


@dataclass(frozen=True)
class SweepPoint:
    offset: float         # V added to the measured offset
    node: float           # F added on VINT
    bank_b_net: float     # F added on bank B's net
    words: tuple          # m1 to m4
    word: int
    error_pct: float


def sweep_points(master, offsets=None, parasitics=None, bank=None):
    """Every (offset, node, bank_b_net) of the sweep, with the phase words."""
    if bank is None:
        bank = master.bank_b[master.word()]
    if offsets is None:
        offsets = np.linspace(-OFFSET_MAX_V, OFFSET_MAX_V, OFFSET_STEPS)
    if parasitics is None:
        parasitics = np.linspace(0.0, PARASITIC_SHARE * bank, PARASITIC_STEPS)
    for offset in offsets:
        for node in parasitics:
            for net in parasitics:
                varied = master.with_changes(offset=master.offset + offset,
                                             node=master.node + node,
                                             bank_b_net=master.bank_b_net + net)
                words = tuple(varied.phase_words())
                yield offset, node, net, words


def words_reached(master, **grid):
    return sorted({final_word(*words) for *_, words in sweep_points(master, **grid)})


def tuning_error(master, slave, **grid):
    """The sweep point with the largest edge error (by magnitude), and all of them."""
    points = []
    for offset, node, net, words in sweep_points(master, **grid):
        word = final_word(*words)
        points.append(SweepPoint(offset, node, net, words, word, slave.error_pct(word)))
    worst = max(points, key=lambda point: abs(point.error_pct))
    return worst, points
