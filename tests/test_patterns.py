import re
from pathlib import Path

import numpy as np

from kradroop import measure, patterns

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def test_committed_rails_match_the_generator(tmp_path):
    patterns.write_rails(tmp_path)
    for name in ("droop_rail.spice", "ramp_rail.spice"):
        assert (BENCHES / name).read_text() == (tmp_path / name).read_text(), f"{name} is stale"


def test_ramp_steps_through_every_window_both_ways():
    levels = patterns.ramp_levels()
    turn = int(np.argmax(levels)) + 1
    for part in (levels[:turn], levels[turn:]):
        for threshold in measure.THRESHOLDS:
            window = part[measure.in_window(part, threshold, measure.WINDOW)]
            assert len(window) == 15
            assert np.isclose(window.min(), threshold - 0.016) and np.isclose(window.max(), threshold + 0.016)
            fine = part[measure.in_window(part, threshold, measure.FINE_WINDOW)]
            assert len(fine) == 9
            assert np.allclose(np.abs(np.diff(fine)), 0.001)
            assert np.allclose(np.abs(np.diff(window)), [0.004] * 3 + [0.001] * 8 + [0.004] * 3)


def test_ramp_jumps_stay_inside_a_bin():
    levels = patterns.ramp_levels()
    jumps = np.nonzero(np.abs(np.diff(levels)) > 0.0041)[0]
    assert len(jumps) == 16
    assert np.all(measure.ideal_code(levels[jumps]) == measure.ideal_code(levels[jumps + 1]))
    assert measure.ideal_code(levels[0]) == 0 and measure.ideal_code(levels.max()) == 7


def test_ramp_deck_reads_the_last_code():
    deck = (BENCHES / "ramp.sp").read_text()
    stop = float(re.search(r"^tran \S+ ([\d.]+)n", deck, re.M).group(1)) * 1e-9
    assert stop >= patterns.record_end(patterns.ramp_levels(), patterns.READ_OUT) - 1e-12
