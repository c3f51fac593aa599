"""Reading ngspice wrdata tables and finding clock edges."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, repeated_times=False):
    """Return {name: array} from a wrdata file written with wr_singlescale and wr_vecnames.

    With repeated_times, a row whose time equals the one before is dropped, as a transient
    with a step limit writes at its breakpoints.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: too short to hold a waveform")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first column is not time")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: non-finite values")
    if repeated_times:
        table = table[np.concatenate([[True], np.diff(table[:, 0]) != 0])]
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return {name: table[:, i] for i, name in enumerate(names)}


def rising_edges(time, signal, level):
    """Times at which signal crosses level upward, linearly interpolated."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, signal, level):
    return rising_edges(time, -signal, -level)


def crossings(time, signal, level):
    """Every crossing of level, in either direction, in time order."""
    return np.sort(np.concatenate([rising_edges(time, signal, level), falling_edges(time, signal, level)]))


def sample(time, signal, at):
    return np.interp(at, time, signal)


def bits_to_code(time, bits, at, level):
    """Integer code from bit waveforms (least significant first) sampled at times `at`."""
    code = np.zeros(len(at), dtype=int)
    for weight, bit in enumerate(bits):
        code += (sample(time, bit, at) > level).astype(int) << weight
    return code
