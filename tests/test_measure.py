import numpy as np
import pytest

from kradroop import measure, patterns
from kradroop.figures import ramp_record
from kradroop.waves import WaveError, read_wrdata, rising_edges, falling_edges, crossings

VDD = 1.8


def staircase(rail, shifts):
    """Codes of a converter whose thresholds sit at the ideal ones plus shifts (volts)."""
    return np.searchsorted(measure.THRESHOLDS + shifts, rail, side="right")


def test_ideal_code_bins():
    assert list(measure.ideal_code([1.40, 1.499, 1.501, 1.625, 1.799, 1.801, 1.90])) == [0, 0, 1, 3, 6, 7, 7]


LEVELS = patterns.ramp_levels()
TURN = int(np.argmax(LEVELS)) + 1


def ramp_codes(rising_shifts, falling_shifts=None):
    """Codes of the ramp pattern from thresholds at ideal plus shifts, which may differ between the two ramps."""
    falling_shifts = rising_shifts if falling_shifts is None else falling_shifts
    return np.concatenate([staircase(LEVELS[:TURN], np.array(rising_shifts)),
                           staircase(LEVELS[TURN:], np.array(falling_shifts))])


@pytest.mark.parametrize("drop", [0.0, 0.0001])
def test_ramp_record_finds_known_shifts(drop):
    # half-millivolt shifts fall between the fine levels, so the midpoints are exact
    shifts = [0.0005, 0.0035, 0.0005, 0.0005, -0.0025, 0.0005, 0.0005]
    figures = ramp_record(LEVELS - drop, ramp_codes(shifts))
    for label in ("rising", "falling"):
        assert figures[f"threshold_{label}_2_v"] == pytest.approx(1.5535 - drop, abs=1e-6)
        assert figures[f"threshold_{label}_5_v"] == pytest.approx(1.6975 - drop, abs=1e-6)
        assert figures[f"threshold_{label}_1_v"] == pytest.approx(1.5005 - drop, abs=1e-6)
    assert figures["threshold_error_mv"] == pytest.approx(3.5 - 1e3 * drop, abs=1e-3)
    assert figures["thresholds_outside_windows"] == 0
    assert figures["code_errors"] == 0


@pytest.mark.parametrize("shift, reads", [(0.0065, 0.008), (-0.0045, -0.008), (0.0105, 0.012), (-0.0125, -0.016)])
def test_threshold_on_the_coarse_steps_reads_at_the_far_step(shift, reads):
    shifts = [0.0005] * 7
    shifts[2] = shift
    figures = ramp_record(LEVELS, ramp_codes(shifts))
    for label in ("rising", "falling"):
        assert figures[f"threshold_{label}_3_v"] == pytest.approx(measure.THRESHOLDS[2] + reads, abs=1e-6)
    assert figures["threshold_error_mv"] == pytest.approx(1e3 * abs(reads), abs=1e-3)
    assert figures["thresholds_outside_windows"] == 0


@pytest.mark.parametrize("shift", [0.017, -0.017, 0.020, -0.030])
def test_threshold_outside_its_window_never_passes(shift):
    shifts = [0.0005] * 7
    shifts[3] = shift
    figures = ramp_record(LEVELS, ramp_codes(shifts))
    # placed at the far side of the jump, 34 mV from ideal
    assert figures["threshold_error_mv"] == pytest.approx(34.0, abs=1e-3)
    assert figures["thresholds_outside_windows"] == 2


def test_threshold_at_the_window_edge_is_measured():
    shifts = [0.0005] * 7
    shifts[6] = -0.0155
    figures = ramp_record(LEVELS, ramp_codes(shifts))
    assert figures["threshold_error_mv"] == pytest.approx(16.0, abs=1e-3)
    assert figures["thresholds_outside_windows"] == 0


def test_threshold_never_crossed_goes_to_the_far_end():
    code = np.minimum(ramp_codes([0.0005] * 7), 6)
    figures = ramp_record(LEVELS, code)
    assert figures["threshold_rising_7_v"] == pytest.approx(measure.CENTRES[-1])
    assert figures["threshold_error_mv"] == pytest.approx(25.0, abs=1e-3)
    assert figures["thresholds_outside_windows"] == 2
    assert figures["code_errors"] == 2


@pytest.mark.parametrize("first, second", [(0.0015, -0.0035), (-0.0035, 0.0015)])
def test_threshold_error_takes_the_worst_in_either_order(first, second):
    base = [0.0005] * 7
    across = base.copy()
    across[0], across[6] = first, second
    assert ramp_record(LEVELS, ramp_codes(across))["threshold_error_mv"] == pytest.approx(3.5, abs=1e-3)
    rising, falling = base.copy(), base.copy()
    rising[2], falling[2] = first, second
    assert ramp_record(LEVELS, ramp_codes(rising, falling))["threshold_error_mv"] == pytest.approx(3.5, abs=1e-3)


def test_ramp_code_errors():
    rail = LEVELS[:TURN]
    clean = staircase(rail, np.full(7, 0.0005))
    assert measure.ramp_code_errors(rail, clean) == 0
    assert measure.ramp_code_errors(LEVELS[TURN:], staircase(LEVELS[TURN:], np.full(7, 0.0005))) == 0

    bubble = clean.copy()
    first_four = np.argmax(clean == 4)
    bubble[first_four + 1] = 3
    assert measure.ramp_code_errors(rail, bubble) == 1

    skip = clean.copy()
    skip[clean == 4] = 5
    assert measure.ramp_code_errors(rail, skip) == 1

    stuck_low = np.minimum(clean, 6)
    assert measure.ramp_code_errors(rail, stuck_low) == 1


def test_code_glitch_after_a_jump_is_caught():
    code = ramp_codes([0.0005] * 7)
    after_jump = np.argmax(LEVELS > measure.THRESHOLDS[3] - 0.017)
    code[after_jump] += 1
    figures = ramp_record(LEVELS, code)
    assert figures["code_errors"] == 1
    assert figures["threshold_error_mv"] == pytest.approx(34.0, abs=1e-3)


def test_ramp_must_be_monotonic():
    with pytest.raises(WaveError):
        measure.ramp_thresholds([1.5, 1.6, 1.55], [1, 2, 1])


@pytest.mark.parametrize("damage", ["truncated", "offset", "late", "nan", "short codes"])
def test_ramp_record_refuses_a_damaged_record(damage):
    rail, code = LEVELS.copy(), ramp_codes([0.0005] * 7)
    if damage == "truncated":
        rail, code = rail[:150], code[:150]
    elif damage == "offset":
        rail = rail + 0.005
    elif damage == "late":
        rail = np.concatenate([rail[:1], rail[:-1]])
    elif damage == "nan":
        rail[100] = np.nan
    else:
        code = code[:-10]
    with pytest.raises(WaveError):
        ramp_record(rail, code)


def test_code_errors_counts_mismatches():
    rail = np.array([1.475, 1.525, 1.625, 1.90, 1.40])
    assert measure.code_errors(rail, [0, 1, 3, 7, 0]) == 0
    assert measure.code_errors(rail, [0, 2, 3, 6, 0]) == 2
    with pytest.raises(WaveError):
        measure.code_errors(rail, [0, 1])


def square(time, period, delay, high=VDD):
    return np.where(((time - delay) % period) < period / 2, high, 0.0) * (time >= delay)


def test_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(rising_edges(time, signal, 0.25), [0.25, 2.25])
    assert np.allclose(falling_edges(time, signal, 0.25), [1.75])
    assert np.allclose(crossings(time, signal, 0.25), [0.25, 1.75, 2.25])


def test_conversions_align_code_two_clkd_edges_late():
    period, step = 4e-9, 10e-12
    time = np.arange(0, 80e-9, step)
    clk = square(time, period, 20e-9)
    clkd = square(time, period, 22.8e-9)
    rail = 1.45 + 0.05 * np.floor(np.clip(time - 18e-9, 0, None) / period)
    edges = rising_edges(time, clk, VDD / 2)
    codes_sampled = measure.ideal_code(np.interp(edges, time, rail))
    clkd_edges = rising_edges(time, clkd, VDD / 2)
    # the code of conversion n is registered on the second CLKD edge after its evaluating edge
    code = np.zeros_like(time, dtype=int)
    for n, value in enumerate(codes_sampled):
        second = np.searchsorted(clkd_edges, edges[n]) + 1
        if second < len(clkd_edges):
            code[time >= clkd_edges[second] + 0.1e-9] = value
    bits = [((code >> b) & 1) * VDD for b in range(3)]
    _, sampled_rail, got = measure.conversions(time, rail, clk, clkd, bits, VDD)
    assert len(got) >= 10
    assert measure.code_errors(sampled_rail, got) == 0
    # one edge early would be wrong almost everywhere on this staircase
    early = [np.roll(b, int(period / step)) for b in bits]
    _, sampled_rail, got_early = measure.conversions(time, rail, clk, clkd, early, VDD)
    assert measure.code_errors(sampled_rail, got_early) > 5


@pytest.mark.parametrize("order", [1, -1])
def test_arrival_margins_known(order):
    step = 10e-12
    time = np.arange(0, 40e-9, step)
    clkd = square(time, 4e-9, 2e-9)
    # edges 1.0 ns after the CLKD edge at 6 ns, and 0.5 ns before the one at 18 ns
    early = np.where(time >= 7.0e-9, VDD, 0.0)
    late = np.where(time >= 17.5e-9, VDD, 0.0)
    therm = [early, late][::order]
    setup, hold = measure.arrival_margins(time, therm, clkd, VDD)
    assert setup == pytest.approx(0.5e-9, abs=2 * step)
    assert hold == pytest.approx(1.0e-9, abs=2 * step)


def test_read_wrdata_roundtrip_and_garbage(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(a)\n 0 0.0\n 1e-9 1.8\n 2e-9 0.9\n")
    wave = read_wrdata(good)
    assert list(wave) == ["time", "v(a)"]
    assert wave["v(a)"][1] == 1.8
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "missing.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 0.0\n 1e-9 x\n 2e-9 0.9\n")
    with pytest.raises(WaveError):
        read_wrdata(garbled)
    short_row = tmp_path / "short.dat"
    short_row.write_text(" time v(a)\n 0 0.0\n 1e-9\n 2e-9 0.9\n")
    with pytest.raises(WaveError):
        read_wrdata(short_row)


def test_figures_fail_without_a_waveform(tmp_path, monkeypatch, capsys):
    from kradroop import figures
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["figures", "ramp"]) == 1
    assert "no such waveform" in capsys.readouterr().err
    assert figures.main(["figures", "nothing"]) == 2


def test_figures_fail_on_a_truncated_ramp(tmp_path, monkeypatch, capsys):
    from kradroop import figures
    step = 20e-12
    time = np.arange(0, 100e-9, step)
    columns = {"time": time, "v(vcore)": np.full_like(time, 1.475),
               "v(xfrontend.clk)": square(time, 4e-9, 20e-9), "v(clkd)": square(time, 4e-9, 22.8e-9)}
    columns.update({name: np.zeros_like(time) for name in figures.CODE_BITS + figures.THERM_BITS})
    columns["v(vdda)"] = np.full_like(time, VDD)
    np.savetxt(tmp_path / "ramp.dat", np.column_stack(list(columns.values())), header=" ".join(columns), comments=" ")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["figures", "ramp"]) == 1
    assert f"the ramp has {len(LEVELS)}" in capsys.readouterr().err


def test_wrdata_drops_repeated_times_when_asked(tmp_path):
    table = tmp_path / "kick.dat"
    table.write_text("time v(a)\n0 1\n1e-9 2\n1e-9 2\n2e-9 3\n")
    with pytest.raises(WaveError):
        read_wrdata(table)
    wave = read_wrdata(table, repeated_times=True)
    assert list(wave["time"]) == [0, 1e-9, 2e-9]
    assert list(wave["v(a)"]) == [1, 2, 3]


def test_wrdata_with_repeated_times_still_refuses_garbled_and_backward(tmp_path):
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(WaveError):
        read_wrdata(garbled, repeated_times=True)
    backward = tmp_path / "backward.dat"
    backward.write_text("time v(a)\n0 1\n2e-9 2\n1e-9 3\n")
    with pytest.raises(WaveError):
        read_wrdata(backward, repeated_times=True)
