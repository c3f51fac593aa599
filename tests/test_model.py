import json
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from kradroop import model
from kradroop import model_bench as bench
from kradroop.measure import CENTRES, THRESHOLDS
from kradroop.model import ModelError, Parameters
from kradroop.waves import WaveError

CASES = Path(__file__).resolve().parent / "cases"


def ideal(**changes):
    p = Parameters.ideal()
    for name, value in changes.items():
        setattr(p, name, np.asarray(value, float))
    return p


def one_at(index, value):
    values = np.zeros(7)
    values[index] = value
    return values


# Thresholds

def test_ideal_blocks_give_the_ideal_thresholds_exactly():
    assert np.array_equal(model.thresholds(Parameters.ideal()), THRESHOLDS)
    assert np.allclose(THRESHOLDS, [1.50, 1.55, 1.60, 1.65, 1.70, 1.75, 1.80], rtol=0, atol=1e-12)


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_divider_error_moves_every_threshold_against_it(error):
    p = ideal(ratio=np.full(7, 0.5 * (1 + error)))
    moved = model.threshold_errors(p)
    assert np.allclose(moved, -THRESHOLDS * error / (1 + error), rtol=1e-12, atol=0)
    # +1 % on the ratio is -14.85 mV at 1.50 V and -17.82 mV at 1.80 V
    if error > 0:
        assert moved[0] == pytest.approx(-0.014851, abs=1e-6)
        assert moved[6] == pytest.approx(-0.017822, abs=1e-6)
    assert np.allclose(model.divider_errors(p), error)


@pytest.mark.parametrize("k", [0, 3, 6])
@pytest.mark.parametrize("offset", [0.002, -0.003])
def test_comparator_offset_moves_only_its_own_threshold(k, offset):
    moved = model.threshold_errors(ideal(offsets=one_at(k, offset)))
    assert moved[k] == pytest.approx(2 * offset, abs=1e-12)
    assert np.all(np.delete(moved, k) == 0)


def test_tap_error_and_kick_carry_to_the_rail_with_their_signs():
    assert model.threshold_errors(ideal(taps=model.IDEAL_TAPS + one_at(2, 0.001)))[2] == pytest.approx(0.002)
    # VDIV kicked up at the edge looks like a higher rail, so the threshold falls
    assert model.threshold_errors(ideal(kicks=one_at(5, 0.001)))[5] == pytest.approx(-0.002)


def test_parameters_refuse_garbage():
    with pytest.raises(ModelError):
        ideal(offsets=np.full(6, 0.0)).__post_init__()
    with pytest.raises(ModelError):
        ideal(noise=one_at(1, np.nan)).__post_init__()
    with pytest.raises(ModelError):
        ideal(ratio=np.zeros(7)).__post_init__()
    with pytest.raises(ModelError):
        Parameters.from_json({"ratio": [0.5] * 7})


# Codes

def test_code_probabilities_sum_to_one():
    rng = np.random.default_rng(3)
    ones = rng.random((20, 7))
    assert np.allclose(model.code_probabilities(ones).sum(axis=-1), 1)
    p = ideal(noise=np.full(7, 0.004), offset_sigma=np.full(7, 0.003))
    rails = np.linspace(1.40, 1.90, 101)
    codes = model.code_probabilities(model.comparator_ones(rails, model.thresholds(p), model.rail_sigma(p)))
    assert np.allclose(codes.sum(axis=-1), 1)


def test_ideal_comparators_give_a_step():
    p = Parameters.ideal()
    rails = np.concatenate([CENTRES, THRESHOLDS, THRESHOLDS - 1e-6, [1.40, 1.90]])
    codes = model.code_probabilities(model.comparator_ones(rails, model.thresholds(p), model.rail_sigma(p)))
    expected = np.searchsorted(THRESHOLDS, rails, side="right")
    assert np.array_equal(codes, np.eye(8)[expected])
    assert np.all(model.code_error_rates(p, rails) == 0)


def test_bubble_correction_follows_the_encoder():
    # thermometer bits from comparator 1 up, as in the encoder's cosimulation test
    for bits, code in [((1, 1, 0, 1, 0, 0, 0), 3), ((1, 1, 1, 0, 1, 0, 0), 4),
                       ((1, 0, 1, 1, 1, 1, 1), 7), ((0, 1, 0, 0, 0, 0, 0), 1)]:
        assert np.argmax(model.code_probabilities(np.array(bits, float))) == code
        assert model.corrected(bits).sum() == code


def test_one_noisy_comparator_gives_its_tail_at_a_bin_centre():
    # 6.25 mV rms at the comparator is 12.5 mV on the rail, so the centre 25 mV below
    # threshold 4 is two sigma away
    p = ideal(noise=one_at(3, 0.00625))
    rates = model.code_error_rates(p)
    assert rates[3] == pytest.approx(norm.sf(2), rel=1e-9)
    assert rates[4] == pytest.approx(norm.sf(2), rel=1e-9)
    # the next centres out are 75 mV away, six sigma
    assert rates[2] == pytest.approx(norm.sf(6), rel=1e-6)
    assert np.all(np.delete(rates, [2, 3, 4, 5]) == 0)
    assert model.code_error_rates(p, [1.65])[0] == pytest.approx(0.5)


def test_offset_spread_counts_only_with_mismatch():
    p = ideal(offset_sigma=one_at(0, 0.00625))
    assert model.code_error_rates(p)[0] == 0
    assert model.code_error_rates(p, mismatch=True)[0] == pytest.approx(norm.sf(2), rel=1e-9)


# Mismatch record

def test_mismatch_draws_spread_by_twice_the_offset_sigma():
    p = ideal(offset_sigma=np.full(7, 0.004), offsets=one_at(2, 0.001))
    trips = model.draw_thresholds(p, 20000)
    assert np.allclose(trips.std(axis=0), 0.008, rtol=0.03)
    assert trips.mean(axis=0)[2] == pytest.approx(1.602, abs=3e-4)
    record = model.mismatch_record(p, 20000)
    assert record["missing_codes"] == 0
    inside = (2 * norm.cdf(15 / 8) - 1) ** 6 * (norm.cdf(13 / 8) - norm.cdf(-17 / 8))
    assert record["within_15mv"] == pytest.approx(inside, abs=0.01)


def test_linearity_of_known_thresholds():
    trips = THRESHOLDS + np.array([0, 0, 0.010, 0, 0, 0, -0.005])
    dnl, inl = model.linearity(trips)
    assert np.allclose(dnl, [0, 0.2, -0.2, 0, 0, -0.1])
    assert np.allclose(inl, [0, 0, 0.2, 0, 0, 0, -0.1])


def test_parameter_file_round_trip_and_garbage(tmp_path):
    p = ideal(offsets=one_at(4, 0.0007))
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(p.to_json()))
    assert np.array_equal(model.load_parameters(path).offsets, p.offsets)
    path.write_text('{"ratio": [0.5, 0.5')
    with pytest.raises(ModelError):
        model.load_parameters(path)
    with pytest.raises(ModelError):
        model.load_parameters(tmp_path / "missing.json")


# Bench: simulation results

def test_figures_are_read_once_each():
    log = "Circuit: x\nratio_error_1 = -1.5e-05\nnoise_mv = 0.193118\nother = 3\n"
    assert bench.read_figures(log, ["ratio_error_1", "noise_mv"]) == {"ratio_error_1": -1.5e-05, "noise_mv": 0.193118}


@pytest.mark.parametrize("log", ["noise_mv = 0.19\n", "noise_mv = 0.19\nt_mv = 0.1x\n", "noise_mv = nan\nt_mv = 1\n",
                                 "noise_mv = 1\nnoise_mv = 2\nt_mv = 1\n"])
def test_missing_or_garbled_figures_fail(log):
    with pytest.raises(ModelError):
        bench.read_figures(log, ["noise_mv", "t_mv"])


@pytest.mark.parametrize("line", ["Error: unknown subckt: xfoo kd_comparator_x",
                                  "doAnalyses: TRAN:  Timestep too small; time = 7.2e-08",
                                  "tran simulation(s) aborted", " meas tran fall_at when v(x)=0.9 fall=1 failed!"])
def test_ngspice_trouble_fails_the_run(line):
    with pytest.raises(ModelError):
        bench.check_log("deck", "Circuit: deck\n" + line + "\n")


@pytest.mark.parametrize("line", [" meas tran fpp_at when v(xfrontend.xcomparator4.fpp)=0.81 fall=1 td=1.3e-08 failed!",
                                  "Error: measure  fpp_at  when(WHEN) : out of interval"])
def test_expected_measure_failure_is_let_through(line):
    bench.check_log("noise", line, allowed=bench.NOISE_MAY_FAIL)
    with pytest.raises(ModelError):
        bench.check_log("noise", line.replace("fpp_at", "clk_edge"), allowed=bench.NOISE_MAY_FAIL)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(WaveError):
        bench.read_wave(tmp_path / "frontend.dat")
    path = tmp_path / "frontend.dat"
    path.write_text(" time v(clk)\n 0 0\n 1e-9 0.9\n 2e-9 x\n")
    with pytest.raises(WaveError):
        bench.read_wave(path)


def test_repeated_last_time_point_is_dropped(tmp_path):
    path = tmp_path / "offsets.dat"
    path.write_text(" time v(clk)\n 0 0\n 1e-9 0.9\n 2e-9 1.8\n 2e-9 1.8\n")
    assert len(bench.read_wave(path)["time"]) == 3


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert bench.main(["blocks"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_unknown_mode_fails(capsys):
    assert bench.main(["search"]) == 1
    assert "unknown arguments search" in capsys.readouterr().err


# Bench: netlist and kit

def test_pair_areas_from_both_netlist_forms():
    lines = bench.comparator_lines((CASES / "model_comparator.spice").read_text())
    areas = bench.pair_areas(lines)
    assert areas == {"sky130_fd_pr__nfet_01v8": {"INP": 18.0, "INN": 18.0},
                     "sky130_fd_pr__pfet_01v8_lvt": {"INP": 12.0, "INN": 12.0}}


def test_pelgrom_sigma_from_the_kit_slopes(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {CASES / 'kit_models_global.spice'}\n")
    slopes = bench.mismatch_slopes(header.read_text())
    areas = bench.pair_areas(bench.comparator_lines((CASES / "model_comparator.spice").read_text()))
    sigma = bench.pair_sigma(areas, slopes)
    # 3.356 mV um over 18 um2 on each side, and 10.89 mV um over 12 um2
    assert sigma["sky130_fd_pr__nfet_01v8"] == pytest.approx(3.356e-3 * np.sqrt(2 / 18), rel=1e-9)
    assert sigma["sky130_fd_pr__pfet_01v8_lvt"] == pytest.approx(10.89e-3 * np.sqrt(2 / 12), rel=1e-9)
    with pytest.raises(ModelError):
        bench.mismatch_slopes("* no kit here\n")


def test_shift_moves_only_one_pair_on_one_side():
    lines = bench.comparator_lines((CASES / "model_comparator.spice").read_text())
    text = bench.shifted_comparator(lines, "sky130_fd_pr__pfet_01v8_lvt", "kd_comparator_shift1")
    assert text.startswith(".subckt kd_comparator_shift1 INP INN")
    assert "Vshift INP_SHIFTED INP 0.01" in text
    moved = [line for line in text.splitlines() if " INP_SHIFTED " in line and line.startswith("X")]
    assert [line.split()[0] for line in moved] == ["X3", "X18"]
    assert "XM1 fnp INP ntail" in text
    with pytest.raises(ModelError):
        bench.shifted_comparator(lines, "sky130_fd_pr__nfet_01v8_lvt", "kd_comparator_shift2")


def test_missing_comparator_fails():
    with pytest.raises(ModelError):
        bench.comparator_lines("* nothing\n.subckt kd_ladder A B\n.ends\n")


# Bench: measurements

@pytest.mark.parametrize("order", [1, -1])
def test_search_bracket_takes_the_closest_decisions_either_side(order):
    # a search for a trip at -0.3 mV, ending between -0.375 and -0.25 mV
    inputs = np.array([0, -16, -8, -4, -2, -1, -0.5, -0.25, -0.375])[::order] * 1e-3
    decided = np.array([1, 0, 0, 0, 0, 0, 0, 1, 0], bool)[::order]
    low, high = bench.search_bracket(inputs, decided)
    assert (low, high) == pytest.approx((-0.375e-3, -0.25e-3), abs=1e-12)


@pytest.mark.parametrize("decided", [np.zeros(9, bool), np.ones(9, bool)])
def test_search_that_never_decides_both_ways_fails(decided):
    with pytest.raises(ModelError):
        bench.search_bracket(np.linspace(-0.016, 0.016, 9), decided)


@pytest.mark.parametrize("trip", [-0.0312, -0.0093, -0.0003, 0.0, 0.00041, 0.0071, 0.0314])
def test_search_states_find_a_known_trip(trip):
    decided = np.zeros(bench.OFFSET_CONVERSIONS, bool)
    for row in range(bench.OFFSET_CONVERSIONS):
        decided[row] = bench.search_states(decided)[row] >= trip
    states = bench.search_states(decided)
    judged = slice(bench.OFFSET_SETTLE, None)
    low, high = bench.search_bracket(states[judged], decided[judged])
    assert low < trip <= high
    assert 0.5 * (low + high) == pytest.approx(trip, abs=bench.OFFSET_STEPS[-1] / 2)


def test_kick_is_the_edge_difference_less_its_settled_value():
    count = bench.KICK_SETTLE + 7 * bench.KICK_HOLD
    ratio = np.full(7, 0.499)
    taps = model.IDEAL_TAPS + 0.0005
    rail = np.repeat(np.concatenate([[1.475], THRESHOLDS]), [bench.KICK_SETTLE] + [bench.KICK_HOLD] * 7)
    known = np.array([0.3, -0.2, 0.1, 0.0, -0.4, 0.5, 0.25]) * 1e-3
    differential = (ratio * rail[:, None] - taps) + known
    # an early conversion of each level still carries the jump, and must not count
    differential[bench.KICK_SETTLE::bench.KICK_HOLD] += 0.005
    record = bench.FrontendRecord(rail, differential, np.zeros((count, 7), bool))
    assert np.allclose(bench.kicks_from_record(record, ratio, taps), known, rtol=0, atol=1e-12)


def fake_search(true, centre, order):
    """The bench's bisection on a comparator that trips exactly at true."""
    low, high = centre - bench.WINDOW, centre + bench.WINDOW
    start = CENTRES[0] if order[0] < order[-1] else CENTRES[-1]
    for _ in range(bench.SEARCH_STEPS):
        probes = 0.5 * (low + high)
        levels = bench.search_levels(probes, order, start)
        decided = levels[:, None] >= true
        record = bench.FrontendRecord(levels, np.zeros((len(levels), 7)), decided)
        low, high = bench.search_update(low, high, probes, record, order)
    return bench.search_result(low, high, centre)


@pytest.mark.parametrize("order", [list(range(7)), list(range(7))[::-1]])
def test_search_finds_known_thresholds(order):
    true = THRESHOLDS + np.array([1.3, -2.2, 0.4, 7.9, -7.9, 0.0, 3.7]) * 1e-3
    found, outside = fake_search(true, THRESHOLDS, order)
    assert np.allclose(found, true, rtol=0, atol=2 * bench.WINDOW / 2 ** bench.SEARCH_STEPS)
    assert not outside.any()


def test_threshold_outside_its_window_reads_at_the_edge():
    true = THRESHOLDS + np.array([0, 0.020, 0, -0.030, 0, 0, 0])
    found, outside = fake_search(true, THRESHOLDS, list(range(7)))
    assert list(outside) == [False, True, False, True, False, False, False]
    assert found[1] == pytest.approx(THRESHOLDS[1] + bench.WINDOW)
    assert found[3] == pytest.approx(THRESHOLDS[3] - bench.WINDOW)


@pytest.mark.parametrize("first, second", [(0.0012, -0.0031), (-0.0031, 0.0012)])
def test_figures_take_the_worst_in_either_order(first, second):
    p = ideal(offsets=one_at(1, first / 2) + one_at(5, second / 2))
    predicted = model.thresholds(p)
    rising = (predicted + one_at(2, first), np.zeros(7, bool))
    falling = (predicted + one_at(4, second), np.zeros(7, bool))
    values = bench.figures(p, predicted, rising, falling)
    assert values["threshold_error_mv"] == pytest.approx(3.1)
    assert values["model_error_mv"] == pytest.approx(3.1)
    assert values["offset_2_mv"] == pytest.approx(first / 2 * 1e3)
    assert values["thresholds_outside_windows"] == 0


def test_model_figures_leave_out_the_transistor_search():
    p = ideal(offsets=one_at(3, 0.002))
    predicted = model.thresholds(p)
    values = bench.model_figures(p, predicted)
    assert values["model_error_mv"] == pytest.approx(4.0)
    assert "threshold_error_mv" not in values and "thresholds_outside_windows" not in values
    assert bench.figures(p, predicted, (predicted, np.zeros(7, bool)),
                         (predicted, np.zeros(7, bool)))["model_error_mv"] == values["model_error_mv"]


@pytest.mark.parametrize("first, second", [(0.004, -0.006), (-0.006, 0.004)])
def test_divider_error_keeps_the_sign_of_the_worst(first, second):
    ratio = np.full(7, 0.5)
    ratio[0], ratio[6] = 0.5 * (1 + first), 0.5 * (1 + second)
    p = ideal(ratio=ratio)
    predicted = model.thresholds(p)
    values = bench.figures(p, predicted, (predicted, np.zeros(7, bool)), (predicted, np.zeros(7, bool)))
    assert values["divider_error_pct"] == pytest.approx(-0.6)


@pytest.mark.parametrize("first, second", [(0.00625, 0.0125), (0.0125, 0.00625)])
def test_code_error_rate_figure_is_the_worst_centre(first, second):
    # 12.5 mV at comparator 1 or 7 is one sigma from the nearest bin centre on the rail
    p = ideal(noise=one_at(0, first) + one_at(6, second))
    predicted = model.thresholds(p)
    values = bench.figures(p, predicted, (predicted, np.zeros(7, bool)), (predicted, np.zeros(7, bool)))
    assert values["code_error_rate"] == pytest.approx(norm.sf(1), rel=1e-9)
    assert values["code_error_rate_mismatch"] == pytest.approx(norm.sf(1), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_noise_between_the_run_taps_is_quadratic(sign):
    taps = np.arange(1, 8)
    true = 2e-4 + sign * 3e-6 * (taps - 3.2) ** 2
    noise = bench.noise_at_every_tap(true[np.array(bench.NOISE_TAPS) - 1])
    assert np.allclose(noise, true, rtol=1e-9, atol=0)
    # the runs come back unchanged at their own taps
    assert list(noise[np.array(bench.NOISE_TAPS) - 1]) == pytest.approx(list(true[[0, 3, 6]]), rel=1e-12)


@pytest.mark.parametrize("measured", [[2e-4, 2.1e-4], [2e-4, float("nan"), 2.2e-4], [2e-4, -2.1e-4, 2.2e-4]])
def test_noise_from_missing_or_bad_runs_fails(measured):
    with pytest.raises(ModelError):
        bench.noise_at_every_tap(measured)
