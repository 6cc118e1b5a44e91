#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_post.py  op-amp loop gains and margins from the loop deck
# ----------------------------------------------------------------------------
"""Reads loop_a_0.txt, loop_a_63.txt, loop_b_0.txt and loop_b_63.txt from
$SIGNOFF_DIR (or the folder given as the first argument) and prints each
op-amp's unity-gain frequency and its differential and common-mode margins,
each the worst over words 0 and 63."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, check_run_log  # noqa: E402
from waveform import continuous_phase, crossing, double_injection, find_when, read_vectors  # noqa: E402

AMPS = ("a", "b")
WORDS = (0, 63)

# Prefixes name the run: dmv and dmi are the differential voltage and current
# injections, cmv and cmi the common-mode ones, vcm the run on the series
# source in VCM and sense the current into VSENSE. x is the network side of the break, y the
# op-amp side, g the op-amp input, j the current through the break source.
DIFFERENTIAL = ("dmv_xp", "dmv_xn", "dmv_yp", "dmv_yn", "dmv_gp", "dmv_gn", "dmi_jp", "dmi_jn")
COMMON = ("cmv_xp", "cmv_xn", "cmv_yp", "cmv_yn", "cmi_jp", "cmi_jn",
          "vcm_vsense", "vcm_vld", "sense_vsense", "sense_vld")


# ---------------------------------------------------------------- loop gain
def break_gain(vectors, mode):
    """Loop gain at the op-amp's output break, mode "dm" or "cm".

    Each side carries half of the unit injection, in antiphase for "dm", so
    iy is the share of the injected current that enters the op-amp side.
    """
    sign = -1 if mode == "dm" else 1
    vx = vectors[f"{mode}v_xp"] + sign * vectors[f"{mode}v_xn"]
    vy = vectors[f"{mode}v_yp"] + sign * vectors[f"{mode}v_yn"]
    iy = vectors[f"{mode}i_jp"] + sign * vectors[f"{mode}i_jn"]
    return double_injection(-vy / vx, iy / (1 - iy))


def opamp_gain(vectors):
    """Differential gain from the op-amp's input to its output under the voltage injection."""
    vy = vectors["dmv_yp"] - vectors["dmv_yn"]
    return vy / (vectors["dmv_gp"] - vectors["dmv_gn"])


def common_mode_loop(gate, port):
    """Whole common-mode loop from the CMFB's return ratio at the sense-pair
    gate and the loop gain at the common-mode output break.

    The output common mode also returns through the network, the input pair
    and its tail, a positive loop that the CMFB must outweigh. The gate's
    ratio holds that loop closed and the output break holds the CMFB closed.
    With x = gate (1 + port) / (1 - gate port), the loop at a node that both
    pass through is T = x (1 + port) + port.
    """
    cmfb = gate * (1 + port) / (1 - gate * port)
    return cmfb * (1 + port) + port


def cmfb_gate(vectors):
    """Return ratio of the CMFB loop at the gate of the sense pair.

    The loop closes inside the op-amp, so no break at its output opens it.
    The run on the series source in VCM gives the path B = VSENSE / VLD, the current into
    VSENSE gives the pair's own gain A = VLD / VSENSE, and the ratio is -A B.
    """
    path = vectors["vcm_vsense"] / vectors["vcm_vld"]
    pair = vectors["sense_vld"] / vectors["sense_vsense"]
    return -pair * path


# ---------------------------------------------------------------- margins
def margin(freq, loop):
    """Unity-gain frequency and phase margin of a loop gain, or None.

    The phase is moved by whole turns to start within half a turn of zero. A
    loop counts only if it starts above unity within 90 deg of zero and ends
    below unity. Its crossover is the last fall through unity.
    """
    magnitude = np.abs(loop)
    phase = continuous_phase(loop)
    phase = phase - 360 * np.floor((phase[0] + 180) / 360)
    if not (magnitude[0] > 1 and magnitude[-1] < 1 and abs(phase[0]) < 90):
        return None
    unity = crossing(freq, magnitude, 1.0, edge="fall", count="last")
    at = find_when(freq, phase, magnitude, 1.0, edge="fall", count="last")
    if unity is None or unity <= 0 or at is None or not -360 < at < 360:
        return None
    return unity, 180 + at


def unity_gain(freq, gain):
    """Last frequency at which a gain that starts above unity falls through it, or None."""
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        return None
    unity = crossing(freq, magnitude, 1.0, edge="fall", count="last")
    return unity if unity is not None and unity > 0 else None


# ---------------------------------------------------------------- one op-amp at one word
def differential_case(freq, vectors):
    """Op-amp unity gain, loop unity gain (Hz) and margin (deg), or None if any is missing."""
    opamp = unity_gain(freq, opamp_gain(vectors))
    loop = margin(freq, break_gain(vectors, "dm"))
    if opamp is None or loop is None:
        return None
    return {"opamp_hz": opamp, "loop_hz": loop[0], "margin_deg": loop[1]}


def common_mode_case(freq, vectors):
    """Loop unity gain (Hz) and margin (deg) of the whole common-mode loop, or None."""
    port = break_gain(vectors, "cm")
    loop = margin(freq, common_mode_loop(cmfb_gate(vectors), port))
    if loop is None:
        return None
    return {"loop_hz": loop[0], "margin_deg": loop[1], "port_peak": float(np.max(np.abs(port)))}


def read_case(path):
    freq, vectors = read_vectors(path, DIFFERENTIAL + COMMON)
    return differential_case(freq, vectors), common_mode_case(freq, vectors)


# ---------------------------------------------------------------- figures
def figures(cases):
    """Worst figures over the words from {(amp, word): (differential, common)}.

    A figure is given only when every word of its op-amp gave a case.
    """
    out = {}
    for amp in AMPS:
        words = [case for (name, _), case in cases.items() if name == amp]
        if not words:
            continue
        differential = [case[0] for case in words]
        if all(case is not None for case in differential):
            out[f"ugf_{amp}_mhz"] = min(case["opamp_hz"] for case in differential) / 1e6
            out[f"pm_{amp}_deg"] = min(case["margin_deg"] for case in differential)
        common = [case[1] for case in words]
        if all(case is not None for case in common):
            out[f"pm_cm_{amp}_deg"] = min(case["margin_deg"] for case in common)
    return out


def describe(amp, word, differential, common):
    head = f"word {word} op-amp {amp.upper()}"
    if differential is None:
        lines = [f"{head} differential: no crossover or no op-amp unity gain"]
    else:
        lines = [f"{head} differential: op-amp unity gain {differential['opamp_hz'] / 1e6:.6g} MHz, "
                 f"loop unity gain {differential['loop_hz'] / 1e6:.6g} MHz, "
                 f"margin {differential['margin_deg']:.6g} deg"]
    if common is None:
        lines.append(f"{head} common mode: no crossover")
    else:
        lines.append(f"{head} common mode: network loop peak {common['port_peak']:.6g}, "
                     f"loop unity gain {common['loop_hz'] / 1e6:.6g} MHz, "
                     f"margin {common['margin_deg']:.6g} deg")
    return lines


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    check_run_log(folder)
    cases = {(amp, word): read_case(os.path.join(folder, f"loop_{amp}_{word}.txt"))
             for amp in AMPS for word in WORDS}

    print("op_fallbacks = 0")
    for (amp, word), case in cases.items():
        for line in describe(amp, word, *case):
            print(line)
    for name, value in figures(cases).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
