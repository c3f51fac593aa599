"""Converter model: divider, ladder, comparator offset, kickback and noise carried to the code thresholds.

Run from the project root to draw mismatch samples from a model bench's parameters:
python3 -m kradroop.model PARAMETERS.json [--draws N] [--out FILE]
"""

import argparse
import itertools
import json
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy.stats import norm

from .measure import CENTRES, LSB, THRESHOLDS, ideal_code

COMPARATORS = 7
IDEAL_TAPS = 0.725 + 0.025 * np.arange(1, COMPARATORS + 1)


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """Block figures at one corner, one value per comparator, in volts at the comparator.

    ratio is VDIV over VCORE with the rail at that comparator's threshold, and taps are the
    ladder levels with the references' source impedance. kicks are VDIV - TAP at the
    evaluating edge less their settled difference, with the rail at the threshold.
    """

    ratio: np.ndarray
    taps: np.ndarray
    offsets: np.ndarray
    kicks: np.ndarray
    offset_sigma: np.ndarray
    noise: np.ndarray

    def __post_init__(self):
        for field in fields(self):
            value = np.asarray(getattr(self, field.name), float)
            if value.shape != (COMPARATORS,):
                raise ModelError(f"{field.name}: {COMPARATORS} values needed, got shape {value.shape}")
            if not np.all(np.isfinite(value)):
                raise ModelError(f"{field.name}: non-finite value")
            setattr(self, field.name, value)
        if np.any(self.ratio <= 0) or np.any(self.taps <= 0):
            raise ModelError("divider ratio and taps must be positive")
        if np.any(self.offset_sigma < 0) or np.any(self.noise < 0):
            raise ModelError("offset sigma and noise must not be negative")

    @classmethod
    def ideal(cls):
        zero = np.zeros(COMPARATORS)
        return cls(np.full(COMPARATORS, 0.5), IDEAL_TAPS, zero, zero, zero, zero)

    def to_json(self):
        return {name: value.tolist() for name, value in asdict(self).items()}

    @classmethod
    def from_json(cls, table):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in table]
        if missing:
            raise ModelError(f"parameters missing: {', '.join(missing)}")
        return cls(**{name: table[name] for name in names})


# Thresholds

def thresholds(p):
    """Rail level at which each comparator trips.

    Comparator k decides on VDIV - TAPk + kick against its offset, so it trips where
    ratio * VCORE = TAPk + offset - kick.
    """
    return (p.taps + p.offsets - p.kicks) / p.ratio


def threshold_errors(p):
    return thresholds(p) - THRESHOLDS


def rail_sigma(p, mismatch=True):
    """Random spread of each threshold on the rail, noise alone or with the offset spread."""
    spread = np.hypot(p.noise, p.offset_sigma) if mismatch else p.noise
    return spread / p.ratio


def divider_errors(p):
    return p.ratio / 0.5 - 1


def tap_errors(p):
    return p.taps - IDEAL_TAPS


# Codes through the encoder

PATTERNS = np.array(list(itertools.product((0, 1), repeat=COMPARATORS)))


def corrected(therm):
    """Each bit replaced by the majority of itself and its neighbours, with 1 below and 0 above."""
    therm = np.asarray(therm, int)
    padded = np.concatenate([np.ones(therm.shape[:-1] + (1,), int), therm,
                             np.zeros(therm.shape[:-1] + (1,), int)], axis=-1)
    return ((padded[..., :-2] + padded[..., 1:-1] + padded[..., 2:]) >= 2).astype(int)


PATTERN_CODES = corrected(PATTERNS).sum(axis=1)


def comparator_ones(rail, trip, sigma):
    """Probability that each comparator finds the rail above its threshold."""
    rail = np.asarray(rail, float)[..., None]
    trip, sigma = np.asarray(trip, float), np.asarray(sigma, float)
    step = (rail >= trip).astype(float)
    with np.errstate(divide="ignore", invalid="ignore"):
        smooth = norm.cdf((rail - trip) / sigma)
    return np.where(sigma > 0, smooth, step)


def code_probabilities(ones):
    """Probability of each code 0 to 7 from independent comparator probabilities, after bubble correction."""
    ones = np.asarray(ones, float)
    if ones.shape[-1] != COMPARATORS or np.any((ones < 0) | (ones > 1)):
        raise ModelError("seven probabilities between 0 and 1 needed")
    chance = np.where(PATTERNS[:, None, :] == 1, ones.reshape(1, -1, COMPARATORS),
                      1 - ones.reshape(1, -1, COMPARATORS)).prod(axis=-1)
    codes = np.zeros((8, chance.shape[1]))
    for code in range(8):
        codes[code] = chance[PATTERN_CODES == code].sum(axis=0)
    return codes.T.reshape(ones.shape[:-1] + (8,))


def code_error_rates(p, rails=CENTRES, mismatch=False):
    """Probability that a conversion of each rail level gives other than its ideal code."""
    rails = np.asarray(rails, float)
    codes = code_probabilities(comparator_ones(rails, thresholds(p), rail_sigma(p, mismatch)))
    right = np.take_along_axis(codes, ideal_code(rails)[..., None], axis=-1)[..., 0]
    return np.clip(1 - right, 0, 1)


# Mismatch record

def draw_thresholds(p, draws, seed=1):
    """Thresholds of many parts, each comparator's offset drawn about its systematic value."""
    rng = np.random.default_rng(seed)
    offsets = p.offsets + p.offset_sigma * rng.standard_normal((draws, COMPARATORS))
    return (p.taps + offsets - p.kicks) / p.ratio


def linearity(trips):
    """DNL of codes 1 to 6 and INL of each threshold, in LSB, against the ideal thresholds."""
    trips = np.asarray(trips, float)
    dnl = np.diff(trips, axis=-1) / LSB - 1
    inl = (trips - THRESHOLDS) / LSB
    return dnl, inl


def mismatch_record(p, draws, seed=1):
    trips = draw_thresholds(p, draws, seed)
    dnl, inl = linearity(trips)
    worst_dnl = np.max(np.abs(dnl), axis=1)
    worst_inl = np.max(np.abs(inl), axis=1)
    worst_error = np.max(np.abs(trips - THRESHOLDS), axis=1)
    return {
        "draws": draws,
        "threshold_mean_v": trips.mean(axis=0).tolist(),
        "threshold_sigma_mv": (1e3 * trips.std(axis=0)).tolist(),
        "dnl_sigma_lsb": dnl.std(axis=0).tolist(),
        "inl_sigma_lsb": inl.std(axis=0).tolist(),
        "worst_dnl_lsb": {q: float(np.quantile(worst_dnl, q)) for q in (0.5, 0.99, 0.999)},
        "worst_inl_lsb": {q: float(np.quantile(worst_inl, q)) for q in (0.5, 0.99, 0.999)},
        "worst_dnl_max_lsb": float(worst_dnl.max()),
        "worst_inl_max_lsb": float(worst_inl.max()),
        "missing_codes": int(np.sum(np.any(dnl <= -1, axis=1))),
        "within_15mv": float(np.mean(worst_error <= 0.015)),
    }


def summary(record):
    sigma = record["threshold_sigma_mv"]
    lines = [
        f"{record['draws']} mismatch draws of the comparator offsets",
        "threshold  mean (V)  sigma (mV)  INL sigma (LSB)",
    ]
    for k in range(COMPARATORS):
        lines.append(f"{k + 1:9d}  {record['threshold_mean_v'][k]:8.4f}  {sigma[k]:10.2f}  {record['inl_sigma_lsb'][k]:15.3f}")
    for name in ("worst_dnl_lsb", "worst_inl_lsb"):
        quantiles = record[name]
        lines.append(f"{name}: median {quantiles[0.5]:.3f}, 99% {quantiles[0.99]:.3f}, "
                     f"99.9% {quantiles[0.999]:.3f}, largest {record[name.replace('_lsb', '_max_lsb')]:.3f}")
    lines.append(f"parts with a missing code: {record['missing_codes']}")
    lines.append(f"parts with every threshold within 15 mV: {100 * record['within_15mv']:.2f}%")
    return "\n".join(lines)


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: unreadable ({error})") from None
    return Parameters.from_json(table)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kradroop.model")
    parser.add_argument("parameters")
    parser.add_argument("--draws", type=int, default=100000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        p = load_parameters(args.parameters)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = summary(mismatch_record(p, args.draws, args.seed))
    print(text)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
