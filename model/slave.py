# ----------------------------------------------------------------------------
# slave.py  slave edge against the word
# ----------------------------------------------------------------------------
"""The slave's ripple-band edge as a function of the latched word.

Every slave capacitor is n(i) copies of the master's bank, so the slave's RC
is proportional to the bank at the word and its edge goes as 1 / (m + m0).
The values come from the slave's own response at each word; between two
simulated words 1 / edge is interpolated linearly, which is exact for that
law, and no word outside the simulated ones is extrapolated.
"""

import numpy as np

TARGET_HZ = 1.0e6


class SlaveError(ValueError):
    pass


class Slave:
    def __init__(self, edges_hz):
        """edges_hz: {word: ripple-band edge in Hz} from the slave's .ac runs."""
        if not edges_hz:
            raise SlaveError("no slave response")
        words = sorted(edges_hz)
        for word in words:
            if not (isinstance(word, (int, np.integer)) and 0 <= word <= 63):
                raise SlaveError(f"word {word!r} is not a 6-bit integer")
            if not (np.isfinite(edges_hz[word]) and edges_hz[word] > 0):
                raise SlaveError(f"edge at word {word} is not a positive frequency")
        self.words = np.array(words, dtype=int)
        self.edges = np.array([edges_hz[word] for word in words], dtype=float)

    def edge(self, word):
        if word in self.words:
            return float(self.edges[np.searchsorted(self.words, word)])
        if not self.words[0] < word < self.words[-1]:
            raise SlaveError(f"word {word} lies outside the simulated words {self.words[0]} to {self.words[-1]}")
        return float(1.0 / np.interp(word, self.words, 1.0 / self.edges))

    def error_pct(self, word, target_hz=TARGET_HZ):
        return 100.0 * (self.edge(word) / target_hz - 1.0)
