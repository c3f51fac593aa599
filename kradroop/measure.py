"""Converter figures from whole-converter transients: codes, thresholds, code errors, timing."""

import numpy as np

from .waves import WaveError, bits_to_code, crossings, rising_edges, sample

# Rail-referred code thresholds: comparator k trips at tap k, 0.725 + 0.025 k V, on half the rail
LSB = 0.050
THRESHOLDS = 1.50 + LSB * np.arange(7)
CENTRES = 1.475 + LSB * np.arange(8)
CODES = 8

# The ramp record steps 1 mV a conversion within 4 mV of each threshold and 4 mV out to 16 mV,
# so a threshold near the 15 mV limit is still placed rather than only flagged
WINDOW = 0.016
FINE_WINDOW = 0.004
FINE_STEP = 0.001
COARSE_STEP = 0.004


def ideal_code(rail):
    return np.searchsorted(THRESHOLDS, np.asarray(rail), side="right")


def conversions(time, rail, clk, clkd, code_bits, vdd):
    """Rail at each evaluating CLK edge and the registered code that belongs to it.

    THERM is captured on the first CLKD edge after the evaluating edge and the code is
    registered on the second, so it is read halfway between the second and third.
    """
    half = vdd / 2
    clk_edges = rising_edges(time, clk, half)
    clkd_edges = rising_edges(time, clkd, half)
    if len(clk_edges) < 4 or len(clkd_edges) < 4:
        raise WaveError("too few clock edges to align codes")
    first = np.searchsorted(clkd_edges, clk_edges)
    usable = first + 2 < len(clkd_edges)
    clk_edges, first = clk_edges[usable], first[usable]
    read_at = 0.5 * (clkd_edges[first + 1] + clkd_edges[first + 2])
    return clk_edges, sample(time, rail, clk_edges), bits_to_code(time, code_bits, read_at, half)


def ramp_direction(rail):
    """1 for a rising ramp, -1 for a falling one. Levels may repeat, within half a fine step."""
    rail = np.asarray(rail, float)
    step = np.diff(rail)
    slack = FINE_STEP / 2
    if rail[-1] > rail[0] and np.all(step > -slack):
        return 1
    if rail[-1] < rail[0] and np.all(step < slack):
        return -1
    raise WaveError("the rail is not a monotonic ramp")


def in_window(rail, threshold, window):
    return np.abs(np.asarray(rail) - threshold) <= window + FINE_STEP / 2


def ramp_thresholds(rail, code, window=WINDOW, fine_window=FINE_WINDOW):
    """Rail voltage of each code transition on a monotonic ramp, and whether it lies in its window.

    A transition between two conversions on the 1 mV steps is placed midway between them. Any
    other transition is placed on whichever of the two lies farther from ideal, and a threshold
    that the ramp never crosses at the ramp's far end. A threshold off the fine steps then reads
    as far off as the conversions around it allow, never nearer.
    """
    rail, code = np.asarray(rail, float), np.asarray(code)
    if len(rail) != len(code) or len(rail) < 2:
        raise WaveError("rail and code records differ in length or are empty")
    direction = ramp_direction(rail)
    found, inside = [], []
    for k, ideal in enumerate(THRESHOLDS, start=1):
        crossed = code >= k if direction > 0 else code < k
        if not crossed.any():
            found.append(rail[-1])
            inside.append(False)
            continue
        index = int(np.argmax(crossed))
        pair = rail[max(index - 1, 0):index + 1]
        fine = index > 0 and bool(np.all(in_window(pair, ideal, fine_window)))
        found.append(pair.mean() if fine else pair[np.argmax(np.abs(pair - ideal))])
        inside.append(index > 0 and bool(np.all(in_window(pair, ideal, window))))
    return np.array(found), np.array(inside)


def ramp_code_errors(rail, code, window=WINDOW):
    """Steps against the ramp, codes skipped in a jump, and wrong codes outside every threshold's window."""
    rail, code = np.asarray(rail, float), np.asarray(code, int)
    if len(rail) != len(code) or len(rail) < 2:
        raise WaveError("rail and code records differ in length or are empty")
    direction = ramp_direction(rail)
    step = np.diff(code) * direction
    backward = int(np.sum(step < 0))
    skipped = int(np.sum(np.clip(step - 1, 0, None)))
    away = ~np.any([in_window(rail, threshold, window) for threshold in THRESHOLDS], axis=0)
    wrong = int(np.sum(code[away] != ideal_code(rail[away])))
    return backward + skipped + wrong


def code_errors(rail, code):
    """Registered codes that differ from the ideal code of the rail they were sampled from."""
    rail, code = np.asarray(rail, float), np.asarray(code, int)
    if len(rail) != len(code) or len(rail) == 0:
        raise WaveError("rail and code records differ in length or are empty")
    return int(np.sum(code != ideal_code(rail)))


def arrival_margins(time, therm_bits, clkd, vdd):
    """Least time from a THERM edge to the next CLKD edge (setup), and from a CLKD edge to the next THERM edge (hold)."""
    half = vdd / 2
    clkd_edges = rising_edges(time, clkd, half)
    if len(clkd_edges) < 2:
        raise WaveError("too few CLKD edges")
    edges = np.concatenate([crossings(time, bit, half) for bit in therm_bits])
    edges = edges[(edges > clkd_edges[0]) & (edges < clkd_edges[-1])]
    if len(edges) == 0:
        raise WaveError("no THERM edge between CLKD edges")
    after = np.searchsorted(clkd_edges, edges)
    following, preceding = clkd_edges[after], clkd_edges[after - 1]
    return float(np.min(following - edges)), float(np.min(edges - preceding))
