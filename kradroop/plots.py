"""Datasheet plots from the folder of a signoff run.

python3 -m kradroop.plots build/signoff/kradroop/spec doc/plots
"""

import csv
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, model
from .figures import CODE_BITS
from .waves import WaveError, read_wrdata

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ss_hot": "tab:red", "ff_cold": "tab:green"}


def read_values(spec):
    """Rows of values.csv as (row, where, value)."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise WaveError(f"{path}: no values table")
    rows = []
    with path.open() as table:
        for line in csv.DictReader(table):
            try:
                rows.append((line["row"], line["where"], float(line["value"])))
            except (KeyError, TypeError, ValueError):
                raise WaveError(f"{path}: unparsed row {line}") from None
    return rows


def printed(log):
    """The `name = value` lines of a run's log."""
    path = Path(log)
    if not path.is_file():
        raise WaveError(f"{path}: no run log")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def where_corner(where):
    return where.split()[0]


def where_value(where, name):
    match = re.search(rf"\b{name}=(\S+)", where)
    if not match:
        raise WaveError(f"'{where}' has no {name}")
    return float(match.group(1))


def run_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise WaveError(f"{folder}: no run")
    return folder


def plot_codes(spec, axes):
    wave = read_wrdata(run_folder(spec, "ramp", "tt") / "ramp.dat")
    vdd = float(np.median(wave["v(vdda)"]))
    edges, rail, code = measure.conversions(
        wave["time"], wave["v(vcore)"], wave["v(xfrontend.clk)"], wave["v(clkd)"],
        [wave[bit] for bit in CODE_BITS], vdd)
    rail = np.asarray(rail)
    levels = np.linspace(1.44, 1.86, 421)
    axes.step(levels, [measure.ideal_code(level) for level in levels], where="post",
              color="0.6", label="ideal")
    axes.plot(rail, code, ".", markersize=3, label="converter, tt")
    axes.set_xlabel("VCORE (V)")
    axes.set_ylabel("CODE")
    axes.set_title("Code against the rail (ramps, tt)")
    axes.legend(loc="upper left")


def plot_thresholds(spec, axes):
    taps = np.arange(1, 8)
    for corner in CORNERS:
        figures = printed(run_folder(spec, "ramp", corner) / "post.log")
        for label, marker in (("rising", "o"), ("falling", "v")):
            names = [f"threshold_{label}_{k}_v" for k in taps]
            if not all(name in figures for name in names):
                raise WaveError(f"ramp at {corner}: {label} thresholds missing")
            error = (np.array([figures[name] for name in names]) - measure.THRESHOLDS) * 1e3
            axes.plot(taps, error, marker, color=COLOURS[corner],
                      label=f"{corner}" if label == "rising" else None)
    axes.axhspan(-15, 15, color="0.93", zorder=0)
    axes.set_xlabel("threshold (comparator)")
    axes.set_ylabel("error against ideal (mV of rail)")
    axes.set_title("Thresholds, mismatch off (o rising, v falling)")
    axes.legend(fontsize="small")


def plot_kick(spec, axes, corner="ff_cold", tap=1):
    folders = [Path(spec) / "kickback" / f"{corner}_tap_{name}" for name in (tap, f"{tap:.1f}")]
    found = [folder for folder in folders if folder.is_dir()]
    if not found:
        raise WaveError(f"{folders[0]}: no run")
    wave = read_wrdata(found[0] / "kick_above.dat", repeated_times=True)
    time = wave["time"] * 1e9
    shown = (time > 18) & (time < 45)
    start = np.argmin(np.abs(time - 19))

    def kick(name):
        return (wave[name] - wave[name][start]) * 1e3

    worst = max(range(1, 8), key=lambda k: np.max(np.abs(kick(f"v(xfrontend.tap{k})")[time > 20])))
    for name, label in ((f"v(xfrontend.tap{worst})", f"TAP{worst}, the worst tap"), ("v(xfrontend.vdiv)", "VDIV")):
        axes.plot(time[shown], kick(name)[shown], label=label)
    axes.set_xlabel("time (ns), clock from 20 ns")
    axes.set_ylabel("change from the settled level (mV)")
    axes.set_title(f"Kickback at {corner}, rail 10 mV above tap {tap}")
    axes.legend()


def plot_delay(spec, axes):
    rows = [(where, value) for row, where, value in read_values(spec) if row == "delay"]
    if not rows:
        raise WaveError("no delay rows in the values table")
    for corner in CORNERS:
        points = sorted((where_value(where, "vcm"), value) for where, value in rows
                        if where_corner(where) == corner)
        if not points:
            raise WaveError(f"no delay at {corner}")
        vcm, delay = np.array(points).T
        late = delay > 5
        axes.plot(vcm[~late], delay[~late], "o-", color=COLOURS[corner], label=corner)
        axes.plot(vcm[late], np.full(late.sum(), 2.0), "x", color=COLOURS[corner], markersize=9)
    axes.axhline(1.5, color="0.5", linestyle="--")
    axes.set_ylim(0, 2.1)
    axes.set_xlabel("common mode (V)")
    axes.set_ylabel("delay at 1 mV (ns)")
    axes.set_title("Comparator delay, extracted (x: a late decision)")
    axes.legend(fontsize="small")


def plot_offset(spec, axes):
    samples = {}
    for folder in sorted((Path(spec) / "offset").glob("tt_vcm_*_sample_*")):
        vcm = float(re.search(r"vcm_([0-9.]+)_sample", folder.name).group(1))
        figures = printed(folder / "run.log")
        if "offset_mv" not in figures:
            raise WaveError(f"{folder}: no offset_mv")
        samples.setdefault(vcm, []).append(figures["offset_mv"])
    if not samples:
        raise WaveError("no offset samples")
    for vcm, values in sorted(samples.items()):
        values = np.array(values)
        axes.hist(values, bins=np.arange(-12, 12.5, 1.5), alpha=0.6,
                  label=f"vcm {vcm:.2f} V, sigma {values.std(ddof=1):.2f} mV, n={len(values)}")
    axes.set_xlabel("offset at the comparator input (mV)")
    axes.set_ylabel("samples")
    axes.set_title("Offset, tt, fixed-seed mismatch")
    axes.legend(fontsize="small")


def plot_model(spec, axes):
    try:
        p = model.load_parameters(run_folder(spec, "model", "tt") / "parameters.json")
    except model.ModelError as error:
        raise WaveError(str(error)) from None
    rails = np.linspace(1.45, 1.85, 801)
    for mismatch, label in ((False, "noise alone"), (True, "noise and offset spread")):
        rate = model.code_error_rates(p, rails, mismatch=mismatch)
        axes.semilogy(rails, np.maximum(rate, 1e-12), label=label)
    for level in measure.THRESHOLDS:
        axes.axvline(level, color="0.85", linewidth=0.8, zorder=0)
    axes.set_ylim(1e-12, 1.5)
    axes.set_xlabel("VCORE (V)")
    axes.set_ylabel("probability of a wrong code")
    axes.set_title("Model at tt: code-error rate against the rail")
    axes.legend(fontsize="small", loc="lower left")


PLOTS = {
    "codes": plot_codes,
    "thresholds": plot_thresholds,
    "kickback": plot_kick,
    "delay": plot_delay,
    "offset": plot_offset,
    "model": plot_model,
}


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m kradroop.plots SPEC_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for name, plot in PLOTS.items():
        figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
        try:
            plot(spec, axes)
        except WaveError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed += 1
        else:
            figure.tight_layout()
            figure.savefig(out / f"{name}.png")
            print(f"wrote {out / f'{name}.png'}")
        plt.close(figure)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
