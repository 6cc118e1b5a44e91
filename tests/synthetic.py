# ----------------------------------------------------------------------------
# synthetic.py  known transients of the table and master decks
# ----------------------------------------------------------------------------
import itertools
import re
import sys

import numpy as np

from vectors import BENCHES, write_vectors

sys.path.insert(0, BENCHES)

import master_windows  # noqa: E402

VDD = 1.2
VHALF = VDD / 2
VCOMP = 0.55
RAMP = 2e-9
PWL = re.compile(r"^(\w+) (\w+) 0 pwl\(([^()]*)\)$")


# ---------------------------------------------------------------- tables
def sample(lines, stop, step=10e-9):
    """Piecewise-linear lines of (time, level) points on a grid that holds
    every breakpoint up to stop, time first."""
    stop = round(stop, 15)
    grid = [np.arange(0.0, stop, step), [stop]] + [np.array([at for at, _ in points]) for points in lines.values()]
    time = np.unique(np.round(np.concatenate(grid), 15))
    time = time[(time >= 0.0) & (time <= stop)]
    table = {"time": time}
    for name, points in lines.items():
        at, level = zip(*points)
        table[name] = np.interp(time, at, level)
    return table


def write_table(path, table):
    """The table as wrdata writes it, time first."""
    write_vectors(path, "time", table["time"], {name: values for name, values in table.items() if name != "time"})


def edge(level, at, new):
    """A 2 ns ramp from level to new that passes half way exactly at at."""
    return [(at - RAMP / 2, level), (at + RAMP / 2, new)]


# ---------------------------------------------------------------- charge tables
def pseudo_boolean(base, single, pair, triple=None, bits=6):
    """Value at every code: base, a term for each bit on, one for each pair
    of bits both on ({(i, j): value}) and one for each triple ({(i, j, k): value})."""
    triple = triple or {}
    values = []
    for code in range(1 << bits):
        on = [bit for bit in range(bits) if code >> bit & 1]
        value = base + sum(single[bit] for bit in on)
        value += sum(pair.get(key, 0.0) for key in itertools.combinations(on, 2))
        value += sum(triple.get(key, 0.0) for key in itertools.combinations(on, 3))
        values.append(value)
    return np.array(values)


def quadratic_table(scale=1.0, shift=0.0, bits=6):
    """A charge table with a distinct term for every bit and pair, so that a
    swapped bit or pair moves some code."""
    single = [scale * (6.2 * (1 << bit) + 0.13 * (bit + 1)) for bit in range(bits)]
    pair = {(i, j): scale * 0.011 * (i + 1) * (2 * j + 3) for i, j in itertools.combinations(range(bits), 2)}
    return pseudo_boolean(scale * (280.0 + shift), single, pair)


# ---------------------------------------------------------------- table deck
def table_transient(slots, charges, releases, lag_a=None, lag_b=None, stop=None):
    """Lines of the table deck's wrdata files. In slot k the reset opens
    releases[k] after the slot's start and VINT rises from zero to VCOMP in
    charges[k]; the reset closes 3 ns after the crossing and VINT falls back
    to zero in 5 ns. The plates lag VINT by lag_a[k] and lag_b[k] in slot k."""
    rsti, vint = [(0.0, VDD)], [(0.0, 0.0)]
    for (_, _, start, _, _), charge, release in zip(slots, charges, releases):
        released = start + release
        crossed = released + charge
        rsti += edge(VDD, released, 0.0) + edge(0.0, crossed + 3e-9, VDD)
        vint += [(released, 0.0), (crossed, VCOMP), (crossed + 3e-9, VCOMP * (1 + 3e-9 / charge)),
                 (crossed + 8e-9, 0.0)]
    stop = slots[-1][3] if stop is None else stop
    table = sample({"v(vint)": vint, "v(vcomp)": [(0.0, VCOMP), (stop, VCOMP)], "v(rsti)": rsti}, stop)

    starts = np.array([start for _, _, start, _, _ in slots])
    slot = np.clip(np.searchsorted(starts, table["time"], side="right") - 1, 0, len(slots) - 1)
    for name, lag in (("v(xdut.xa0_1)", lag_a), ("v(xdut.xb0_1)", lag_b)):
        if lag is not None:
            table[name] = table["v(vint)"] - np.asarray(lag)[slot]
    return table


# ---------------------------------------------------------------- master deck
def master_transient(charges, decided, opening=9.42e-9, closing=7.15e-9, releases=None, stop=None,
                     period=master_windows.PERIOD):
    """Lines of the master deck's wrdata file for windows 1 to n.

    CLK is high for 0.5 us from 0.25 us plus one period a window and low for
    the rest of the period. CLKC falls opening after each falling edge of CLK
    and rises closing after the next rising one, so window n lasts the low
    time + closing - opening; either
    can be one delay for every window or a list of one for each. The
    reset opens releases[n - 1] after the window opens, VINT reaches VCOMP
    charges[n - 1] after it and is reset 3 ns after the later of the crossing
    and the window's close. CMP takes decided[n - 1] 5 ns after the close and
    holds it to the next close. VDDT ramps up over the first 10 ns."""
    count = len(charges)
    opening = np.broadcast_to(opening, count + 1)
    closing = np.broadcast_to(closing, count + 1)
    releases = [2.5e-9] * count if releases is None else releases
    stop = master_windows.stop_time([None] * count) if stop is None else stop
    clk, clkc, rsti, vint, cmp = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, VDD)], [(0.0, 0.0)], [(0.0, 0.0)]
    clkc += edge(0.0, 0.25e-6 + closing[0], VDD)
    for index in range(count + 2):
        rise = 0.25e-6 + index * period
        clk += [(rise, 0.0), (rise + RAMP, VDD), (rise + 0.5e-6, VDD), (rise + 0.5e-6 + RAMP, 0.0)]
    level = 0.0
    for window in range(1, count + 2):
        opened = master_windows.fall(window, period) + opening[window - 1]
        closed = master_windows.fall(window, period) + period - 0.5e-6 + closing[window - 1]
        clkc += edge(VDD, opened, 0.0) + edge(0.0, closed, VDD)
        if window > count:
            continue
        released = opened + releases[window - 1]
        crossed = opened + charges[window - 1]
        reset = max(closed, crossed) + 3e-9
        rsti += edge(VDD, released, 0.0) + edge(0.0, reset, VDD)
        vint += [(released, 0.0), (crossed, VCOMP),
                 (reset, VCOMP * (reset - released) / (crossed - released)), (reset + 5e-9, 0.0)]
        new = VDD * bool(decided[window - 1])
        cmp += [(closed + 5e-9, level), (closed + 6e-9, new)]
        level = new
    lines = {"v(clk)": clk, "v(vddt)": [(0.0, 0.0), (10e-9, VDD)], "v(cmp)": cmp,
             "v(xtune.xmaster.clkc)": clkc, "v(xtune.xmaster.vint)": vint,
             "v(xtune.xmaster.vcomp)": [(0.0, VCOMP), (stop, VCOMP)], "v(xtune.xmaster.rsti)": rsti}
    return sample(lines, stop)


# ---------------------------------------------------------------- sources
def parse_sources(lines):
    """{node: (source, times, levels)} of the pwl sources that a bench script
    writes; the times must rise, as ngspice requires."""
    sources = {}
    for line in lines:
        match = PWL.match(line)
        assert match, f"not a pwl source: {line}"
        numbers = [float(value) for value in match.group(3).split()]
        assert len(numbers) % 2 == 0, f"odd number of values: {line}"
        times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
        assert times[0] == 0.0 and np.all(np.diff(times) > 0), f"times do not rise: {line}"
        sources[match.group(2)] = (match.group(1), times, levels)
    return sources


def level(sources, node, at):
    _, times, levels = sources[node]
    return float(np.interp(at, times, levels))
