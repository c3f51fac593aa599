"""Figures of the whole-converter benches, printed as `name = value` for signoff.

Run after a deck, from the project root: python3 -m kradroop.figures ramp|droop
With --table FOLDER it lists every conversion of that run instead.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, patterns
from .waves import WaveError, read_wrdata

CODE_BITS = ["v(code0)", "v(code1)", "v(code2)"]
THERM_BITS = [f"v(therm{k})" for k in range(1, 8)]


def load(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(folder / f"{name}.dat")
    vdd = float(np.median(wave["v(vdda)"]))
    return wave, vdd


def converted(wave, vdd):
    return measure.conversions(
        wave["time"], wave["v(vcore)"], wave["v(xfrontend.clk)"], wave["v(clkd)"],
        [wave[bit] for bit in CODE_BITS], vdd)


def ramp_record(rail, code):
    """Thresholds of the rising and falling ramps, their worst error and the code errors of every conversion."""
    levels = patterns.ramp_levels()
    if len(rail) < len(levels):
        raise WaveError(f"{len(rail)} conversions, the ramp has {len(levels)}")
    rail, code = np.asarray(rail[:len(levels)], float), np.asarray(code[:len(levels)], int)
    if not np.all(np.abs(rail - levels) <= measure.FINE_STEP / 2):
        raise WaveError("the rail does not follow the ramp pattern")

    turn = int(np.argmax(levels)) + 1
    figures = {}
    worst = 0.0
    errors = outside = 0
    for label, part in (("rising", slice(0, turn)), ("falling", slice(turn, None))):
        found, inside = measure.ramp_thresholds(rail[part], code[part])
        for k, value in enumerate(found, start=1):
            figures[f"threshold_{label}_{k}_v"] = float(value)
        worst = max(worst, float(np.max(np.abs(found - measure.THRESHOLDS))))
        outside += int(np.sum(~inside))
        errors += measure.ramp_code_errors(rail[part], code[part])
    figures["threshold_error_mv"] = worst * 1e3
    figures["thresholds_outside_windows"] = outside
    figures["code_errors"] = errors
    return figures


def ramp_figures(wave, vdd):
    edges, rail, code = converted(wave, vdd)
    figures = ramp_record(rail, code)
    setup, hold = measure.arrival_margins(
        wave["time"], [wave[bit] for bit in THERM_BITS], wave["v(clkd)"], vdd)
    figures["therm_setup_min_ns"] = setup * 1e9
    figures["therm_hold_min_ns"] = hold * 1e9
    return figures


def droop_figures(wave, vdd):
    edges, rail, code = converted(wave, vdd)
    return {"code_errors": measure.code_errors(rail, code), "conversions": len(code)}


def print_table(wave, vdd):
    edges, rail, code = converted(wave, vdd)
    print(f"{'edge ns':>9} {'rail V':>7} {'ideal':>5} {'code':>4}")
    for edge, level, got in zip(edges, rail, code):
        mark = "" if got == measure.ideal_code(level) else "  wrong"
        print(f"{edge * 1e9:9.1f} {level:7.4f} {measure.ideal_code(level):5d} {got:4d}{mark}")


def main(argv):
    if len(argv) == 4 and argv[2] == "--table":
        os.environ["SIGNOFF_DIR"] = argv[3]
        print_table(*load(argv[1]))
        return 0
    if len(argv) != 2 or argv[1] not in ("ramp", "droop"):
        print("usage: python3 -m kradroop.figures ramp|droop [--table FOLDER]", file=sys.stderr)
        return 2
    try:
        wave, vdd = load(argv[1])
        figures = (ramp_figures if argv[1] == "ramp" else droop_figures)(wave, vdd)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
