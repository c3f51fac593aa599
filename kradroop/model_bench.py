"""The model's command bench: block runs give the model its parameters, and a search of the front end checks it.

signoff runs it from the project root as python3 -m kradroop.model_bench, once for each corner.
"""

import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model, patterns
from .measure import CENTRES, THRESHOLDS
from .model import COMPARATORS, IDEAL_TAPS, ModelError
from .waves import WaveError, read_wrdata, rising_edges, sample

ROOT = Path.cwd()
JOBS = 2
RUN_MINUTES = 30

# comparator input read just before the evaluating edge, as the offset bench does
BEFORE_EDGE = 20e-12

# Offset search: conversion 0 settles, then a binary search of 16 mV steps halving to
# 0.125 mV, which reaches 32 mV either side of the tap
OFFSET_STEPS = 0.016 * 0.5 ** np.arange(8)
OFFSET_SETTLE = 1
OFFSET_CONVERSIONS = OFFSET_SETTLE + len(OFFSET_STEPS) + 1
STATE_CAP = 1e-12
RATE_EDGE = 10e-12
# At ss_cold a decision near the trip reaches THERM up to 2.7 ns after CLKIN rises, as the
# comparator resets, so the inputs move 3.0 to 3.5 ns after it
SEARCH_MOVE_AT = 3.0e-9
SEARCH_MOVE = 0.5e-9
SHIFT = 0.010

KICK_SETTLE = 3
KICK_HOLD = 6
KICK_READ = 3

# noise is run at taps 1, 4 and 7 and taken as quadratic in tap between them, which came
# within 2% of runs at all seven taps at every corner
NOISE_TAPS = (1, 4, 7)

# Threshold search on the rail: 16 mV windows about the model, halved eight times
WINDOW = 0.008
SEARCH_STEPS = 8
SEARCH_SETTLE = 3
SEARCH_HOLD = 4

TROUBLE = re.compile(r"^\s*error\b|aborted|timestep too small|singular matrix|fatal|can't open|cannot open"
                     r"|could not find|no such vector|unknown subckt|failed", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# ngspice runs

class Spice:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: no such file")

    def includes(self):
        return [f".include {self.header}", f".include {self.netlist}",
                f".include {ROOT / 'spice' / 'kd_frontend.spice'}"]

    def run(self, name, text, allowed=None):
        """Run one deck in its own folder on one thread; return the folder and the log."""
        job = self.folder / name
        job.mkdir(parents=True, exist_ok=True)
        (job / ".spiceinit").write_text("set num_threads=1\n")
        (job / "run.sp").write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=job, capture_output=True, text=True,
                                    timeout=60 * RUN_MINUTES)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{name}: ngspice ran past {RUN_MINUTES} minutes") from None
        log = result.stdout + result.stderr
        (job / "run.log").write_text(log)
        if result.returncode != 0:
            raise ModelError(f"{name}: ngspice exited with {result.returncode}")
        check_log(name, log, allowed)
        return job, log


def check_log(name, log, allowed=None):
    for line in log.splitlines():
        if TROUBLE.search(line) and not (allowed and re.search(allowed, line)):
            raise ModelError(f"{name}: {line.strip()}")


def read_figures(log, names):
    """Values printed as `name = number`, each exactly once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise ModelError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{name}: unreadable value {match.group(2)!r}") from None
        if not np.isfinite(value):
            raise ModelError(f"{name}: non-finite value")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"not printed: {', '.join(missing)}")
    return found


# Comparator netlist

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def comparator_lines(netlist_text, cell="kd_comparator"):
    lines = logical_lines(netlist_text)
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
    if len(starts) != 1:
        raise ModelError(f"{cell}: {len(starts)} definitions in the netlist")
    for end in range(starts[0], len(lines)):
        if re.match(r"\.ends\b", lines[end], re.I):
            return lines[starts[0]:end + 1]
    raise ModelError(f"{cell}: no .ends")


def number(line, key):
    match = re.search(rf"(?<![\w/*']){key}\s*=\s*'?([-+\d.eE]+)'?(?=\s|$)", line, re.I)
    return float(match.group(1)) if match else None


def input_devices(lines):
    """(model, input, gate area in um2) for every MOS whose gate is INP or INN."""
    devices = []
    for line in lines:
        tokens = line.split()
        if len(tokens) < 6 or not tokens[0].upper().startswith(("X", "M")) or "fet" not in tokens[5]:
            continue
        gate = tokens[2].upper()
        if gate not in ("INP", "INN"):
            continue
        width, length = number(line, "w"), number(line, "l")
        if width is None or length is None:
            raise ModelError(f"no W or L on input device {tokens[0]}")
        copies = (number(line, "m") or 1) * (number(line, "mult") or 1)
        devices.append((tokens[5], gate, width * length * copies))
    return devices


def pair_areas(lines):
    """Gate area of each input pair side, {model: {"INP": um2, "INN": um2}}."""
    areas = {}
    for device, gate, area in input_devices(lines):
        areas.setdefault(device, {"INP": 0.0, "INN": 0.0})[gate] += area
    if len(areas) != 2 or any(min(sides.values()) <= 0 for sides in areas.values()):
        raise ModelError(f"expected an NMOS and a PMOS input pair, found {sorted(areas)}")
    return areas


def shifted_comparator(lines, device, name, shift=SHIFT):
    """The comparator with the INP gates of one pair moved up by shift, for that pair's sensitivity."""
    out = []
    moved = 0
    for line in lines:
        tokens = line.split()
        if re.match(r"\.subckt\s", line, re.I):
            out.append(line.replace(tokens[1], name, 1))
            out.append(f"Vshift INP_SHIFTED INP {shift}")
            continue
        if len(tokens) >= 6 and tokens[5] == device and tokens[2].upper() == "INP":
            tokens[2] = "INP_SHIFTED"
            line = " ".join(tokens)
            moved += 1
        out.append(line)
    if moved == 0:
        raise ModelError(f"no {device} gate on INP")
    return "\n".join(out)


def mismatch_slopes(header_text):
    """The kit's threshold mismatch slopes (V um) by device, from its global parameters."""
    paths = re.findall(r"^\.include\s+(\S*models_global\.spice)", header_text, re.M)
    if len(paths) != 1:
        raise ModelError("the header does not include the kit's global parameters once")
    text = Path(paths[0]).read_text()
    return {name: float(value) for name, value in
            re.findall(r"sw_mm_vth0_(\w+)\s*=\s*([-+\d.eE]+)", text)}


def pair_sigma(areas, slopes):
    """Pelgrom sigma of each pair's threshold difference, {model: volts}."""
    sigma = {}
    for device, sides in areas.items():
        if device not in slopes:
            raise ModelError(f"no mismatch slope for {device}")
        sigma[device] = slopes[device] * np.sqrt(1 / sides["INP"] + 1 / sides["INN"])
    return sigma


# Clocked runs

def pwl(name, nodes, levels):
    # six decimals, since the search narrows to a fraction of a millivolt
    lines = [f"{name} {nodes} PWL("]
    lines += [f"+ {at * 1e9:.3f}n {level:.6f}" for at, level in patterns.pwl_points(levels)]
    lines.append("+ )")
    return lines


def stop_time(levels):
    # past the last conversion's CLKD edge but clear of the next clock edge, where ngspice can stall
    return patterns.record_end(levels) + 1.5e-9


def clocked_record(wave, count, clk, clkd, vdd):
    """Evaluating CLK edges of the first count conversions and the CLKD edge that captures each."""
    time = wave["time"]
    edges = rising_edges(time, wave[clk], vdd / 2)
    if len(edges) < count:
        raise WaveError(f"{len(edges)} CLK edges for {count} conversions")
    edges = edges[:count]
    captures = rising_edges(time, wave[clkd], vdd / 2)
    after = np.searchsorted(captures, edges)
    if np.any(after >= len(captures)):
        raise WaveError("a conversion has no CLKD edge after it")
    return edges, captures[after]


def read_wave(path):
    """A wrdata table, with the repeated last time point that ngspice sometimes writes dropped."""
    path = Path(path)
    if path.is_file():
        lines = path.read_text().splitlines()
        if len(lines) > 3 and lines[-1].split()[:1] == lines[-2].split()[:1]:
            cleaned = path.with_suffix(".clean")
            cleaned.write_text("\n".join(lines[:-1]) + "\n")
            path = cleaned
    return read_wrdata(path)


def decisions(wave, captures, names, vdd):
    return np.stack([sample(wave["time"], wave[name], captures) > vdd / 2 for name in names], axis=1)


# Divider and ladder

def dc_deck(spice):
    lines = ["Kradroop model: divider ratio at each threshold and the ladder taps, at DC", *spice.includes(),
             "VCORE vcore_src 0 1.5", "RCORE vcore_src vcore 0.5", "Xdivider vcore vdiv 0 kd_divider",
             "VREFH vrefh_src 0 0.925", "RREFH vrefh_src vrefh 10",
             "VREFL vrefl_src 0 0.725", "RREFL vrefl_src vrefl 10",
             "Xladder vrefh vrefl " + " ".join(f"tap{k}" for k in range(1, 8)) + " 0 kd_ladder",
             ".control", "set num_threads=1"]

    # errors are printed rather than levels, since echo keeps six digits
    for k, level in enumerate(THRESHOLDS, start=1):
        lines += [f"alter VCORE dc={level:.4f}", "op", "let error = v(vdiv)/v(vcore)/0.5 - 1",
                  f"echo ratio_error_{k} = $&error"]
    for k, ideal in enumerate(IDEAL_TAPS, start=1):
        lines += [f"let error = v(tap{k}) - {ideal:.4f}", f"echo tap_error_{k} = $&error"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def divider_and_ladder(spice):
    job, log = spice.run("dc", dc_deck(spice))
    names = [f"ratio_error_{k}" for k in range(1, 8)] + [f"tap_error_{k}" for k in range(1, 8)]
    figures = read_figures(log, names)
    ratio = 0.5 * (1 + np.array([figures[f"ratio_error_{k}"] for k in range(1, 8)]))
    taps = IDEAL_TAPS + np.array([figures[f"tap_error_{k}"] for k in range(1, 8)])
    return ratio, taps


# Comparator offsets

def rate_source():
    """VRATE: one trapezoid for each step, whose area is the step, after THERM has settled."""
    points = [(0.0, 0.0)]
    for index, step in enumerate(OFFSET_STEPS):
        start = patterns.FIRST_EDGE + (OFFSET_SETTLE + index) * patterns.PERIOD + SEARCH_MOVE_AT
        rate = step / (SEARCH_MOVE - RATE_EDGE)
        points += [(start, 0.0), (start + RATE_EDGE, rate), (start + SEARCH_MOVE - RATE_EDGE, rate),
                   (start + SEARCH_MOVE, 0.0)]
    lines = ["VRATE rate 0 PWL("]
    lines += [f"+ {at * 1e9:.3f}n {rate:.9g}" for at, rate in points]
    lines.append("+ )")
    return lines


def offset_deck(spice, cell, extra):
    """Seven comparators on one clock generator and CLKBIAS generator, each searching about its tap level."""
    lines = ["Kradroop model: comparator offsets at the seven tap levels", *spice.includes(), extra,
             f"VDDA vdda_src 0 {spice.vdd}", "RDDA vdda_src vdda 0.5",
             f"VCLK clkin_src 0 PULSE(0 {spice.vdd} {patterns.FIRST_EDGE * 1e9:g}n 50p 50p 1.95n 4n)",
             "RCLK clkin_src clkin 50",
             "Xclkgen clkin clk clkb clkd vdda 0 kd_clkgen",
             "Xclkbias clk clkb clkbias vdda 0 kd_clkbias",
             "Ccw_clk clk 0 50f", "Ccw_clkb clkb 0 50f", "Ccw_clkbias clkbias 0 50f", "Ccw_clkd clkd 0 20f",
             "Cclkd clkd 0 20f", *rate_source()]
    for k in range(COMPARATORS):
        n = k + 1
        # the state steps down after a positive decision, which the latch holds through reset
        lines += [f"Bsearch{n} 0 state{n} I = {STATE_CAP:g} * v(rate) * (v(therm{n}) > 0.5*v(vdda) ? -1 : 1)",
                  f"Cstate{n} state{n} 0 {STATE_CAP:g}", f"Rstate{n} state{n} 0 1T",
                  f"VINN{n} inn{n}_src 0 {IDEAL_TAPS[k]:.4f}", f"RINN{n} inn{n}_src inn{n} 10",
                  f"BINP{n} inp{n}_src 0 V = {IDEAL_TAPS[k]:.4f} + v(state{n})",
                  f"RINP{n} inp{n}_src inp{n} 10",
                  f"Xcomparator{n} inp{n} inn{n} clk clkb clkbias outp{n} outn{n} vdda 0 {cell}",
                  f"Xlatch{n} outn{n} outp{n} therm{n} thermb{n} vdda 0 kd_outlatch",
                  f"Ccw_therm{n} therm{n} 0 20f"]
    saved = ["v(clk)", "v(clkd)"] + [f"v(inp{n}) v(inn{n}) v(therm{n})" for n in range(1, 8)]
    stop = stop_time(np.zeros(OFFSET_CONVERSIONS))
    lines += [".control", "set num_threads=1", f"tran 10p {stop * 1e9:.1f}n 0 20p",
              "set wr_singlescale", "set wr_vecnames", "wrdata offsets.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_states(decided):
    """Input the search intends at each conversion, from the decisions of the judged ones."""
    states = np.zeros(OFFSET_CONVERSIONS)
    for index, step in enumerate(OFFSET_STEPS):
        row = OFFSET_SETTLE + index
        states[row + 1] = states[row] + (-step if decided[row] else step)
    return states


def search_bracket(inputs, decided):
    """Highest input decided negative and lowest decided positive; a search that never decides both ways fails."""
    inputs, decided = np.asarray(inputs, float), np.asarray(decided, bool)
    if decided.all() or not decided.any():
        raise ModelError("the search never decided both ways")
    return np.max(inputs[~decided]), np.min(inputs[decided])


def offset_search(spice, name, cell="kd_comparator", extra=""):
    """Trip point (VDIV - TAP at the comparator) of each of the seven comparators, volts."""
    job, _ = spice.run(name, offset_deck(spice, cell, extra))
    wave = read_wave(job / "offsets.dat")
    edges, captures = clocked_record(wave, OFFSET_CONVERSIONS, "v(clk)", "v(clkd)", spice.vdd)
    decided = decisions(wave, captures, [f"v(therm{n})" for n in range(1, 8)], spice.vdd)
    judged = slice(OFFSET_SETTLE, OFFSET_CONVERSIONS)
    at = edges - BEFORE_EDGE
    offsets = np.zeros(COMPARATORS)
    for k in range(COMPARATORS):
        n = k + 1
        inputs = sample(wave["time"], wave[f"v(inp{n})"], at) - sample(wave["time"], wave[f"v(inn{n})"], at)
        error = np.abs(inputs - search_states(decided[:, k]))[judged]
        if np.max(error) > 0.25 * OFFSET_STEPS[-1] + 1e-4:
            raise WaveError(f"{name}: comparator {n} input does not follow its search")
        try:
            offsets[k] = 0.5 * sum(search_bracket(inputs[judged], decided[judged, k]))
        except ModelError as failure:
            raise ModelError(f"{name}: comparator {n}: {failure}") from None
    return offsets


# Noise

def noise_deck(spice, vcm):
    """benches/noise.sp at one common mode."""
    text = (ROOT / "benches" / "noise.sp").read_text()
    include = ".include $ROOT/spice/kd_frontend.spice"
    if text.count(include) != 1:
        raise ModelError("benches/noise.sp: front end include not found")
    ours = "\n".join(spice.includes() + [f".param vcm={vcm:.4f}"])
    return text.replace(include, ours).replace("$ROOT", str(ROOT))


# a preamplifier that does not trip within the phase keeps the whole phase, as in the noise bench
NOISE_MAY_FAIL = r"meas(ure)?\s+(tran\s+)?(rnp_at|rnn_at|fpp_at|fpn_at)\b"


def noise_at(spice, k):
    job, log = spice.run(f"noise_{k}", noise_deck(spice, IDEAL_TAPS[k - 1]),
                         allowed=NOISE_MAY_FAIL)
    return read_figures(log, ["noise_mv", "t_nmos_ns", "t_pmos_ns"])["noise_mv"] * 1e-3


def noise_at_every_tap(measured):
    """Noise of all seven comparators from the runs at NOISE_TAPS, quadratic in tap number."""
    measured = np.asarray(measured, float)
    if measured.shape != (len(NOISE_TAPS),) or not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise ModelError(f"expected {len(NOISE_TAPS)} positive noise figures, got {measured}")
    coefficients = np.polyfit(NOISE_TAPS, measured, len(NOISE_TAPS) - 1)
    return np.polyval(coefficients, np.arange(1, COMPARATORS + 1))


# Whole front end

def frontend_deck(spice, levels, title):
    saved = ["v(vcore)", "v(xfrontend.clk)", "v(clkd)", "v(xfrontend.vdiv)"]
    saved += [f"v(xfrontend.tap{n})" for n in range(1, 8)] + [f"v(therm{n})" for n in range(1, 8)]
    lines = [f"Kradroop model: {title}", *spice.includes(),
             f"VDDA vdda_src 0 {spice.vdd}", "RDDA vdda_src vdda 0.5",
             "VREFH vrefh_src 0 0.925", "RREFH vrefh_src vrefh 10",
             "VREFL vrefl_src 0 0.725", "RREFL vrefl_src vrefl 10",
             *pwl("VCORE", "vcore_src 0", levels), "RCORE vcore_src vcore 0.5",
             f"VCLK clkin_src 0 PULSE(0 {spice.vdd} {patterns.FIRST_EDGE * 1e9:g}n 50p 50p 1.95n 4n)",
             "RCLK clkin_src clkin 50",
             "Xfrontend vdda 0 vcore vrefh vrefl clkin " + " ".join(f"therm{n}" for n in range(1, 8))
             + " clkd kd_frontend",
             "Cclkd clkd 0 20f",
             ".control", "set num_threads=1", f"tran 10p {stop_time(levels) * 1e9:.1f}n 0 20p",
             "set wr_singlescale", "set wr_vecnames", "wrdata frontend.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class FrontendRecord:
    rail: np.ndarray        # v(vcore) at each evaluating edge
    differential: np.ndarray  # VDIV - TAPk just before each evaluating edge, (conversions, 7)
    decided: np.ndarray     # THERMk at the CLKD edge that captures each conversion


def frontend_record(wave, levels, vdd):
    levels = np.asarray(levels, float)
    edges, captures = clocked_record(wave, len(levels), "v(xfrontend.clk)", "v(clkd)", vdd)
    time = wave["time"]
    rail = sample(time, wave["v(vcore)"], edges)
    if np.max(np.abs(rail - levels)) > 0.001:
        raise WaveError("the rail does not follow its pattern at the evaluating edges")
    at = edges - BEFORE_EDGE
    vdiv = sample(time, wave["v(xfrontend.vdiv)"], at)
    taps = np.stack([sample(time, wave[f"v(xfrontend.tap{n})"], at) for n in range(1, 8)], axis=1)
    decided = decisions(wave, captures, [f"v(therm{n})" for n in range(1, 8)], vdd)
    return FrontendRecord(rail, vdiv[:, None] - taps, decided)


def kick_levels(trips):
    levels = [CENTRES[0]] * KICK_SETTLE
    for trip in trips:
        levels += [trip] * KICK_HOLD
    return np.array(levels)


def kicks_from_record(record, ratio, taps):
    """VDIV - TAPk less its settled value ratio * VCORE - TAPk, over the last conversions at threshold k."""
    kicks = np.zeros(COMPARATORS)
    for k in range(COMPARATORS):
        end = KICK_SETTLE + (k + 1) * KICK_HOLD
        rows = slice(end - KICK_READ, end)
        settled = ratio[k] * record.rail[rows] - taps[k]
        kicks[k] = np.mean(record.differential[rows, k] - settled)
    return kicks


def kick_run(spice, trips, ratio, taps):
    levels = kick_levels(trips)
    job, _ = spice.run("kick", frontend_deck(spice, levels, "kickback at each threshold"))
    return kicks_from_record(frontend_record(read_wave(job / "frontend.dat"), levels, spice.vdd), ratio, taps)


# Threshold search

def search_levels(probes, order, start):
    levels = [start] * SEARCH_SETTLE
    for k in order:
        levels += [probes[k]] * SEARCH_HOLD
    return np.array(levels)


def search_update(low, high, probes, record, order):
    """Narrow each bracket by the decision at the last conversion of its level."""
    low, high = low.copy(), high.copy()
    for position, k in enumerate(order):
        row = SEARCH_SETTLE + (position + 1) * SEARCH_HOLD - 1
        if record.decided[row, k]:
            high[k] = probes[k]
        else:
            low[k] = probes[k]
    return low, high


def search_result(low, high, centre):
    """Threshold of each bracket; one that never left a window edge reads at that edge."""
    at_low = np.isclose(low, centre - WINDOW, rtol=0, atol=1e-9)
    at_high = np.isclose(high, centre + WINDOW, rtol=0, atol=1e-9)
    found = np.where(at_low, centre - WINDOW, np.where(at_high, centre + WINDOW, 0.5 * (low + high)))
    return found, at_low | at_high


def threshold_search(spice, centre, order, name):
    """Rail thresholds of the front end on transistors, each searched in a window about centre."""
    centre = np.asarray(centre, float)
    low, high = centre - WINDOW, centre + WINDOW
    start = CENTRES[0] if order[0] < order[-1] else CENTRES[-1]
    trace = []
    for step in range(SEARCH_STEPS):
        probes = 0.5 * (low + high)
        levels = search_levels(probes, order, start)
        job, _ = spice.run(f"{name}_{step + 1}", frontend_deck(spice, levels, f"threshold search, {name}"))
        record = frontend_record(read_wave(job / "frontend.dat"), levels, spice.vdd)
        low, high = search_update(low, high, probes, record, order)
        trace.append({"probes": probes.tolist(), "decided": record.decided.astype(int).tolist()})

    # probes are source levels; the model and the ramp read the rail after its 0.5 ohm
    found, outside = search_result(low, high, centre)
    return found - np.mean(levels - record.rail), outside, trace


# Bench

def collect(pool, futures):
    """Results in order; the first failure cancels the runs that have not started."""
    try:
        return [future.result() for future in futures]
    except BaseException:
        pool.shutdown(cancel_futures=True)
        raise


def run_bench(folder, header, netlist, vdd, search=True):
    """Block runs and the model; with search, the transistor thresholds as well."""
    spice = Spice(folder, header, netlist, vdd)

    # input pairs and their shifted copies
    lines = comparator_lines(Path(netlist).read_text())
    areas = pair_areas(lines)
    pairs = pair_sigma(areas, mismatch_slopes(Path(header).read_text()))
    devices = sorted(areas)
    variants = "\n".join(shifted_comparator(lines, device, f"kd_comparator_shift{i}")
                         for i, device in enumerate(devices))

    # block runs
    def nominal():
        ratio, taps = divider_and_ladder(spice)
        offsets = offset_search(spice, "offsets")
        # the kick is read with the rail where the model puts each threshold before any kick
        kicks = kick_run(spice, (taps + offsets) / ratio, ratio, taps)
        return ratio, taps, offsets, kicks

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(nominal)]
        futures += [pool.submit(offset_search, spice, f"offsets_shift{i}", f"kd_comparator_shift{i}", variants)
                    for i in range(len(devices))]
        futures += [pool.submit(noise_at, spice, k) for k in NOISE_TAPS]
        done = collect(pool, futures)
    ratio, taps, offsets, kicks = done[0]
    shifted = done[1:1 + len(devices)]
    noise = noise_at_every_tap(done[1 + len(devices):])

    # each pair's share of the offset is its Pelgrom sigma times the trip's shift per volt on its gates
    sensitivity = {device: np.abs(trips - offsets) / SHIFT for device, trips in zip(devices, shifted)}
    sigma = np.sqrt(sum((sensitivity[device] * pairs[device]) ** 2 for device in devices))
    p = model.Parameters(ratio, taps, offsets, kicks, sigma, noise)
    predicted = model.thresholds(p)
    (Path(folder) / "parameters.json").write_text(json.dumps(p.to_json(), indent=1))
    if not search:
        return p, predicted

    # transistor thresholds, approached from below and from above
    upward = list(range(COMPARATORS))
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        rising, falling = collect(pool, [pool.submit(threshold_search, spice, predicted, upward, "rising"),
                                         pool.submit(threshold_search, spice, predicted, upward[::-1], "falling")])

    record = {"parameters": p.to_json(), "pair_sigma_v": {d: float(pairs[d]) for d in devices},
              "sensitivity": {d: sensitivity[d].tolist() for d in devices},
              "model_thresholds_v": predicted.tolist(),
              "rising_v": rising[0].tolist(), "falling_v": falling[0].tolist(),
              "search": {"rising": rising[2], "falling": falling[2]}}
    (Path(folder) / "model.json").write_text(json.dumps(record, indent=1))
    return p, predicted, rising[:2], falling[:2]


def model_figures(p, predicted):
    """Figures of the model alone: its parameters and its thresholds against ideal."""
    out = {}
    divider = model.divider_errors(p)
    worst = int(np.argmax(np.abs(divider)))
    out["divider_error_pct"] = 100 * divider[worst]
    for k in range(COMPARATORS):
        n = k + 1
        out[f"tap_error_{n}_mv"] = 1e3 * model.tap_errors(p)[k]
        out[f"offset_{n}_mv"] = 1e3 * p.offsets[k]
        out[f"kick_{n}_mv"] = 1e3 * p.kicks[k]
        out[f"offset_sigma_{n}_mv"] = 1e3 * p.offset_sigma[k]
        out[f"noise_{n}_mv"] = 1e3 * p.noise[k]
    for k in range(COMPARATORS):
        out[f"model_threshold_{k + 1}_v"] = predicted[k]
    out["model_error_mv"] = 1e3 * np.max(np.abs(model.threshold_errors(p)))
    out["code_error_rate"] = float(np.max(model.code_error_rates(p)))
    out["code_error_rate_mismatch"] = float(np.max(model.code_error_rates(p, mismatch=True)))
    return out


def figures(p, predicted, rising, falling):
    """The model's figures and its worst difference from the transistor thresholds."""
    out = model_figures(p, predicted)
    for k in range(COMPARATORS):
        n = k + 1
        out[f"transistor_rising_{n}_v"] = rising[0][k]
        out[f"transistor_falling_{n}_v"] = falling[0][k]
    out["thresholds_outside_windows"] = int(np.sum(rising[1]) + np.sum(falling[1]))
    out["threshold_error_mv"] = 1e3 * max(np.max(np.abs(predicted - rising[0])), np.max(np.abs(predicted - falling[0])))
    return out


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise ModelError("SIGNOFF_VDD is not a number") from None
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd


def main(argv=None):
    """No argument: block runs, model and transistor search. "blocks": block runs and model only."""
    argv = sys.argv[1:] if argv is None else argv
    began = time.time()
    if argv not in ([], ["blocks"]):
        print(f"error: unknown arguments {' '.join(argv)}; give none or blocks", file=sys.stderr)
        return 1
    search = not argv
    try:
        folder, header, netlist, vdd = environment()
        result = run_bench(folder, header, netlist, vdd, search=search)
        values = figures(*result) if search else model_figures(*result)
    except (ModelError, WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if search:
        print("note: model parameters and the threshold search come from ngspice runs of the configured cells "
              "(drawn cells as extracted); the search reads THERM of the front end, without the encoder")
    else:
        print("note: model parameters come from ngspice runs of the configured cells (drawn cells as extracted); "
              "no transistor threshold search in this run")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"note: {time.time() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
