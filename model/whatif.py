# ----------------------------------------------------------------------------
# whatif.py  tuning error of design changes, from corner files
# ----------------------------------------------------------------------------
"""The model's sweep repeated for design changes that are not built.

    python3 -m model.whatif [--r2 UNITS] CORNER_FILE ...

The slave's edge against the word is taken as the law f = 1 / (a + b m)
fitted to the words that the corner file holds, so the slave can be moved
to words that were not simulated and its fixed part can be changed:

    slave_fixed    the slave's fixed capacitance changed by d units per n
    r2             the master's R2 (25 units, or as given by --r2 for
                   corner files of another design) changed by one unit,
                   which moves VCOMP and so the tuned capacitance
    half_lsb       phase words and the latched word with a 7th, half-size
                   bit in every bank
"""

import sys

import numpy as np

from .corner import master_from_corner, read_corner
from .master import WORD_BITS, WORDS, final_word
from .slave import TARGET_HZ
from .sweep import sweep_points

R2_UNITS = 25


class LawSlave:
    """Slave edge from the fitted law, at any real word, with its fixed part moved."""

    def __init__(self, data, shift=0.0):
        words = np.array(sorted(int(word) for word in data["slave"]["edges_mhz"]), dtype=float)
        edges = np.array([data["slave"]["edges_mhz"][str(int(word))] * 1e6 for word in words])
        self.slope, self.offset = np.polyfit(words, 1.0 / edges, 1)
        self.shift = shift
        self.residual = float(np.max(np.abs(1.0 / (self.offset + self.slope * words) / edges - 1.0)))

    def edge(self, word):
        return 1.0 / (self.offset + self.slope * (word + self.shift))

    def error_pct(self, word):
        return 100.0 * (self.edge(word) / TARGET_HZ - 1.0)


def worst(master, slave, word_of=final_word, bank=None):
    errors = [slave.error_pct(word_of(*words)) for *_, words in sweep_points(master, bank=bank)]
    return max(errors, key=abs)


def half_lsb_master(master):
    """Banks with a half-size 7th bit, the words counted in half units."""
    codes = np.arange(2 * WORDS) / 2.0
    table = np.arange(WORDS, dtype=float)
    bank_a = np.interp(codes, table, master.bank_a)
    bank_b = np.interp(codes, table, master.bank_b)
    step_a = (master.bank_a[-1] - master.bank_a[0]) / (WORDS - 1)
    step_b = (master.bank_b[-1] - master.bank_b[0]) / (WORDS - 1)
    bank_a[WORDS * 2 - 1] = master.bank_a[-1] + step_a / 2
    bank_b[WORDS * 2 - 1] = master.bank_b[-1] + step_b / 2
    return master.with_changes(bank_a=bank_a, bank_b=bank_b)


def half_lsb_word(m1, m2, m3, m4):
    s = 2 * (m3 + m4) - (m1 + m2)
    return min(max((s + 1) >> 1, 0), 2 * WORDS - 1) / 2.0


def main(paths, r2_units=R2_UNITS):
    corners = [read_corner(path) for path in paths]
    rows = [("as built", lambda data: (master_from_corner(data), LawSlave(data), final_word))]
    for shift in (-1.0, -0.5, 0.5, 1.0):
        rows.append((f"slave fixed {shift:+.2f} units",
                     lambda data, shift=shift: (master_from_corner(data), LawSlave(data, shift), final_word)))
    # A lower R2 raises every edge, which a larger slave fixed part brings back.
    for units, sign in ((r2_units - 1, -1.0), (r2_units + 1, 1.0)):
        for shift in (0.0, 1.0 * sign, 2.0 * sign, 3.0 * sign):
            rows.append((f"R2 {units} units, slave fixed {shift:+.2f}",
                         lambda data, units=units, shift=shift: (
                             master_from_corner(data).with_changes(
                                 v_compare=master_from_corner(data).v_compare * units / r2_units),
                             LawSlave(data, shift), final_word)))
    rows.append(("7-bit banks (half-size LSB)",
                 lambda data: (half_lsb_master(master_from_corner(data)), LawSlave(data), half_lsb_word)))
    banks = {data["corner"]: master_from_corner(data) for data in corners}
    banks = {name: master.bank_b[master.word()] for name, master in banks.items()}

    names = [data["corner"] for data in corners]
    print(f"{'change':34s}" + "".join(f"{name:>11s}" for name in names) + f"{'worst':>9s}")
    for label, build in rows:
        values = []
        for data in corners:
            master, slave, word_of = build(data)
            values.append(worst(master, slave, word_of, banks[data["corner"]]))
        print(f"{label:34s}" + "".join(f"{value:+11.2f}" for value in values)
              + f"{max(abs(value) for value in values):9.2f}")
    fits = ", ".join(f"{data['corner']} {100 * LawSlave(data).residual:.2f}" for data in corners)
    print(f"largest misfit of the slave law, %: {fits}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    units = R2_UNITS
    if arguments[:1] == ["--r2"]:
        units, arguments = int(arguments[1]), arguments[2:]
    if WORD_BITS != 6 or not arguments:
        print(__doc__)
        sys.exit(2)
    main(arguments, units)
