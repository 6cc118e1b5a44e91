# ----------------------------------------------------------------------------
# master.py  four-phase charge balance, SAR and final word
# ----------------------------------------------------------------------------
"""The master's four phases as equations.

In each reset-charge cycle the mirror charges VINT from zero through the
CLKD low time, and the comparator decides at CLKD's rising edge whether
VINT has passed VCOMP. Every unit sits behind its own series switch, so its
plate lags VINT by the unit's share of the current times Ron, and

    VINT(t) = I / C(m) * (t + RonC_a C_A(m) / C(m) + RonC_b C_B(m) / C(m))

where C(m) is everything on VINT at word m: the node's own parasitic, bank
B's net, bank A at m and, in phases 3 and 4, bank B at m. I is the net
current into VINT, which is I1's leg less the leakage off VINT with SW1 low,
or the legs I1 + I3 less the leakage with SW1 high in phases 3 and 4.
Because the leakage does not scale with the legs, the four phases do not
cancel it. The comparator's offset adds to VCOMP in phases 1 and 3 and
subtracts in phases 2 and 4, whose inputs are swapped. The aperture moves
the instant of comparison.
"""

from dataclasses import dataclass, replace

import numpy as np

WORD_BITS = 6
WORDS = 1 << WORD_BITS
PHASES = ((0, 0), (0, 1), (1, 0), (1, 1))


@dataclass(frozen=True)
class Master:
    bank_a: np.ndarray          # F, bank A against the word, with its switch and strap share
    bank_b: np.ndarray          # F, bank B against the word, fixed units included
    node: float                 # F, VINT's own parasitic with bank A's fixed units excluded
    bank_b_net: float           # F, bank B's net (strap and off switches)
    i_integrate: float          # A, I1's leg
    mirror_ratio: float         # I3 / I1, of the legs
    v_compare: float            # V
    window: float               # s, CLKD low time
    ron_c_a: float = 0.0        # s, series switch Ron C of a bank A unit
    ron_c_b: float = 0.0        # s, series switch Ron C of a bank B unit
    aperture: float = 0.0       # s
    offset: float = 0.0         # V, referred to the unswapped inputs
    bank_b_net_always: bool = True   # bank B's net stays on VINT in phases 1 and 2
    leakage_low: float = 0.0    # A, leaving VINT with SW1 low
    leakage_high: float = 0.0   # A, leaving VINT with SW1 high

    def __post_init__(self):
        # Banks of another width than the SAR's 6 bits serve studies only; the
        # width follows from the table, which must hold a power of two.
        for name in ("bank_a", "bank_b"):
            values = np.asarray(getattr(self, name), dtype=float)
            width = len(values) if values.ndim == 1 else 0
            if (width < 2 or width & (width - 1) or not np.all(np.isfinite(values))
                    or np.any(values <= 0)):
                raise ValueError(f"{name} must hold {WORDS} positive capacitances")
            object.__setattr__(self, name, values)
        if len(self.bank_a) != len(self.bank_b):
            raise ValueError("bank_a and bank_b must hold one capacitance per word each")
        for name in ("i_integrate", "v_compare", "window"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        if not self.mirror_ratio > 0:
            raise ValueError("mirror_ratio must be positive")
        for name in ("leakage_low", "leakage_high"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be a finite current")
        if not (self.current(False) > 0 and self.current(True) > 0):
            raise ValueError("the leakage must leave a positive net current into VINT")
        if self.node < 0 or self.bank_b_net < 0 or self.ron_c_a < 0 or self.ron_c_b < 0:
            raise ValueError("parasitics and switch resistances cannot be negative")

    def with_changes(self, **changes):
        return replace(self, **changes)

    # ---------------------------------------------------------------- charge balance
    def loads(self, word, sw1):
        """Total capacitance on VINT, and the share behind each series switch."""
        fixed = self.node
        if sw1 or self.bank_b_net_always:
            fixed += self.bank_b_net
        bank_a = self.bank_a[word]
        bank_b = self.bank_b[word] if sw1 else 0.0
        return fixed + bank_a + bank_b, bank_a, bank_b

    def current(self, sw1):
        """The net current into VINT: the legs less the leakage of the same state."""
        if sw1:
            return self.i_integrate * (1.0 + self.mirror_ratio) - self.leakage_high
        return self.i_integrate - self.leakage_low

    def vint(self, word, sw1, time):
        total, bank_a, bank_b = self.loads(word, sw1)
        lag = (self.ron_c_a * bank_a + self.ron_c_b * bank_b) / total
        return self.current(sw1) / total * (time + lag)

    def threshold(self, sw2):
        return self.v_compare - self.offset if sw2 else self.v_compare + self.offset

    def decide(self, word, sw1, sw2):
        """The comparator's output: high keeps the trial bit (more capacitance)."""
        return self.vint(word, sw1, self.window + self.aperture) > self.threshold(sw2)

    # ---------------------------------------------------------------- SAR
    def phase_word(self, sw1, sw2):
        word = 0
        for bit in reversed(range(len(self.bank_a).bit_length() - 1)):
            trial = word | (1 << bit)
            if self.decide(trial, sw1, sw2):
                word = trial
        return word

    def phase_words(self):
        return [self.phase_word(sw1, sw2) for sw1, sw2 in PHASES]

    def word(self):
        return final_word(*self.phase_words())

    # ---------------------------------------------------------------- without quantization
    def crossing(self, sw1, sw2):
        """The real-valued word at which VINT meets the threshold, the banks
        taken as linear between codes; clipped to 0..63."""
        table = np.arange(len(self.bank_a), dtype=float)
        at = self.window + self.aperture
        level = self.threshold(sw2)

        def excess(x):
            bank_a = np.interp(x, table, self.bank_a)
            bank_b = np.interp(x, table, self.bank_b) if sw1 else 0.0
            fixed = self.node + (self.bank_b_net if sw1 or self.bank_b_net_always else 0.0)
            total = fixed + bank_a + bank_b
            lag = (self.ron_c_a * bank_a + self.ron_c_b * bank_b) / total
            return self.current(sw1) / total * (at + lag) - level

        low, high = 0.0, float(len(self.bank_a) - 1)
        if excess(low) <= 0:
            return low
        if excess(high) >= 0:
            return high
        for _ in range(60):
            middle = 0.5 * (low + high)
            if excess(middle) > 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def continuous_word(self):
        """s / 2 from the real-valued crossings, the word that quantization rounds."""
        x1, x2, x3, x4 = (self.crossing(sw1, sw2) for sw1, sw2 in PHASES)
        return (2 * (x3 + x4) - (x1 + x2)) / 2


def final_word(m1, m2, m3, m4):
    """s = 2 (m3 + m4) - (m1 + m2), then (s + 1) >> 1 (half up), clamped to 0..63."""
    for value in (m1, m2, m3, m4):
        if not (isinstance(value, (int, np.integer)) and 0 <= value < WORDS):
            raise ValueError(f"phase word {value!r} is not a 6-bit integer")
    s = 2 * (int(m3) + int(m4)) - (int(m1) + int(m2))
    return min(max((s + 1) >> 1, 0), WORDS - 1)
