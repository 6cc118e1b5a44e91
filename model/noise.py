# ----------------------------------------------------------------------------
# noise.py  slave noise from its resistors, ideal op-amps
# ----------------------------------------------------------------------------
"""Input-referred noise of the slave from the thermal noise of its resistors.

The slave is biquad A (DC gain 4) followed by biquad B, each a fully
differential MFB section. One half of it is solved with ideal op-amps, so
each op-amp's input is a virtual ground, and every resistor's noise current
4kT/R is carried to the output through the node equations. The two halves
are independent, so the differential input-referred power is twice the
half's. The op-amps' own noise is not in this estimate.

Resistors are counted in rppd units and capacitors in master bank units per
LSB, as the slave is built: each C is n (43 + m) units at word m, and C1
floats between the X nodes, so one half sees 2 C1 to ground.
"""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
FIXED_UNITS = 43.0
BAND_HZ = (10e3, 1e6)


@dataclass(frozen=True)
class Biquad:
    r1: float       # units
    r2: float
    r3: float
    c1_n: int       # n of C1 (one floating bank of the pair)
    c2_n: int


# two banks of n = 16 in A and of n = 44 in B float between the X nodes
BIQUAD_A = Biquad(r1=1.0, r2=4.0, r3=2.55, c1_n=2 * 16, c2_n=6)
BIQUAD_B = Biquad(r1=7.0 / 6.0, r2=7.0 / 6.0, r3=6.9, c1_n=2 * 44, c2_n=1)
SOURCE_OHM = 100.0


def resistors(r_unit):
    """(name, from node, to node, ohms) of one half; nodes: 0 ground and input,
    1 XA, 2 OA, 3 XB, 4 OB, with GA and GB held at zero."""
    a, b = BIQUAD_A, BIQUAD_B
    return [
        ("source", "in", "XA", SOURCE_OHM),
        ("A.R1", "in", "XA", a.r1 * r_unit),
        ("A.R2", "XA", "OA", a.r2 * r_unit),
        ("A.R3", "XA", "GA", a.r3 * r_unit),
        ("B.R1", "OA", "XB", b.r1 * r_unit),
        ("B.R2", "XB", "OB", b.r2 * r_unit),
        ("B.R3", "XB", "GB", b.r3 * r_unit),
    ]


def _solve(freq, word, r_unit, c_unit, injection):
    """Node voltages (XA, OA, XB, OB) for one frequency and an injection
    {node: current} with the input at 1 V or 0 V."""
    a, b = BIQUAD_A, BIQUAD_B
    s = 2j * np.pi * freq
    per_n = (FIXED_UNITS + word) * c_unit
    g1a = 1.0 / (a.r1 * r_unit + SOURCE_OHM)
    g2a, g3a = 1.0 / (a.r2 * r_unit), 1.0 / (a.r3 * r_unit)
    g1b, g2b, g3b = 1.0 / (b.r1 * r_unit), 1.0 / (b.r2 * r_unit), 1.0 / (b.r3 * r_unit)
    y1a, y2a = s * 2 * a.c1_n * per_n, s * a.c2_n * per_n
    y1b, y2b = s * 2 * b.c1_n * per_n, s * b.c2_n * per_n
    vin = injection.get("vin", 0.0)

    # unknowns XA, OA, XB, OB; rows: KCL at XA, GA, XB, GB
    matrix = np.array([
        [g1a + g2a + g3a + y1a, -g2a, 0, 0],
        [-g3a, -y2a, 0, 0],
        [0, -g1b, g1b + g2b + g3b + y1b, -g2b],
        [0, 0, -g3b, -y2b],
    ], dtype=complex)
    rhs = np.array([g1a * vin, 0, 0, 0], dtype=complex)
    rows = {"XA": 0, "GA": 1, "XB": 2, "GB": 3}
    for node, current in injection.items():
        if node in rows:
            rhs[rows[node]] += current
    return np.linalg.solve(matrix, rhs)


def integrate(values, freq):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(freq)))


def input_noise(word, r_unit, c_unit, temp_c, points=400):
    """Input-referred differential noise over 10 kHz to 1 MHz in V rms, and
    each resistor's share of the power."""
    kelvin = temp_c + 273.15
    freq = np.geomspace(*BAND_HZ, points)
    gain = np.array([abs(_solve(f, word, r_unit, c_unit, {"vin": 1.0})[3]) for f in freq])
    shares = {}
    series = BIQUAD_A.r1 * r_unit + SOURCE_OHM
    for name, node_a, node_b, ohms in resistors(r_unit):
        # The source and R1 of A form one branch: each one's noise voltage
        # drives the branch's total resistance.
        branch = series if node_a == "in" else ohms
        density = 4 * BOLTZMANN * kelvin * ohms / branch ** 2    # A^2/Hz
        injection = {}
        if node_a != "in":
            injection[node_a] = injection.get(node_a, 0.0) + 1.0
        if node_b != "in":
            injection[node_b] = injection.get(node_b, 0.0) - 1.0
        out = np.array([abs(_solve(f, word, r_unit, c_unit, injection)[3]) for f in freq])
        referred = density * (out / gain) ** 2
        shares[name] = 2 * integrate(referred, freq)
    total = sum(shares.values())
    return float(np.sqrt(total)), {name: power / total for name, power in shares.items()}


def dc_gain(r_unit, c_unit, word=32):
    return abs(_solve(1.0, word, r_unit, c_unit, {"vin": 1.0})[3])
