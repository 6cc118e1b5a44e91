#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# placement_coupling.py  core placement DNL from plate coupling
# ----------------------------------------------------------------------------
# python3 doc/placement_coupling.py [--search]
#
# Reads the placement table from layout/rct_tunecore.py and prints the worst
# code step of the capacitance at VINT for SW1 low and high. With --search it
# also runs the local search that picked which pairs of bank A's fixed units
# are kept, and prints the best table.

import os
import random
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "layout", "rct_tunecore.py")

# extracted unit capacitance and plate-to-plate coupling, fF
UNIT_FF = 12.5
ABOVE_FF = 0.32
BESIDE_FF = 0.18
KEPT_PAIRS = 7


def load(path=LAYOUT):
    text = open(path).read()
    table = re.search(r'PLACEMENT = """\n(.*?)"""', text, re.S).group(1)
    return [row.split() for row in table.strip().splitlines()]


def on_vint(table, code, sw1):
    """Plates on VINT for a word and SW1, with a grounded ring around them."""
    rows, columns = len(table), len(table[0])
    on = np.zeros((rows + 2, columns + 2), bool)
    for r, row in enumerate(table):
        for c, kind in enumerate(row):
            if kind == "--":
                state = False
            elif kind == "AF":
                state = True
            elif kind == "BF":
                state = sw1
            elif kind[0] == "A":
                state = bool(code >> int(kind[1]) & 1)
            else:
                state = sw1 and bool(code >> int(kind[1]) & 1)
            on[r + 1, c + 1] = state
    return on


def capacitance(table, code, sw1):
    """A coupled pair adds to VINT only when one plate is on VINT and the other grounded."""
    on = on_vint(table, code, sw1)
    above = (on[1:, :] ^ on[:-1, :]).sum() * ABOVE_FF
    beside = (on[:, 1:] ^ on[:, :-1]).sum() * BESIDE_FF
    return UNIT_FF * on.sum() + above + beside


def worst_step(table):
    worst = []
    for sw1 in (False, True):
        values = np.array([capacitance(table, code, sw1) for code in range(64)])
        steps = np.diff(values) / ((values[-1] - values[0]) / 63) - 1
        worst.append(float(np.abs(steps).max()))
    return worst


# ---------------------------------------------------------------- search
def search(table, restarts=12, seed=1):
    rows, columns = len(table), len(table[0])
    in_bank_a = lambda c: c % 4 in (0, 3)  # noqa: E731
    pairs = set()
    for r in range(rows):
        for c in range(columns):
            mirror = (rows - 1 - r, columns - 1 - c)
            if in_bank_a(c) and table[r][c] in ("AF", "--") and table[mirror[0]][mirror[1]] in ("AF", "--"):
                pairs.add(tuple(sorted([(r, c), mirror])))
    pairs = sorted(pairs)

    def build(kept):
        trial = [row[:] for row in table]
        for pair in pairs:
            for r, c in pair:
                trial[r][c] = "AF" if pair in kept else "--"
        return trial

    def score(kept):
        return max(worst_step(build(kept)))

    random.seed(seed)
    best = None
    for restart in range(restarts):
        if restart == 0:
            kept = {pair for pair in pairs if table[pair[0][0]][pair[0][1]] == "AF"}
        else:
            kept = set(random.sample(pairs, KEPT_PAIRS))
        value = score(kept)
        improved = True
        while improved:
            improved = False
            for out in sorted(kept):
                for new in pairs:
                    if new in kept:
                        continue
                    trial = (kept - {out}) | {new}
                    trial_value = score(trial)
                    if trial_value < value - 1e-6:
                        kept, value, improved = trial, trial_value, True
                        break
                if improved:
                    break
        if best is None or value < best[0]:
            best = (value, kept)
    return best[0], build(best[1])


if __name__ == "__main__":
    table = load()
    low, high = worst_step(table)
    print(f"worst step, SW1 low:  {low:.3f} LSB")
    print(f"worst step, SW1 high: {high:.3f} LSB")
    if "--search" in sys.argv:
        value, best = search(table)
        print(f"search: {value:.3f} LSB")
        print("\n".join(" ".join(row) for row in best))
