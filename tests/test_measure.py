import numpy as np
import pytest

from kradroop import measure
from kradroop.waves import WaveError, read_wrdata, rising_edges, falling_edges, crossings

VDD = 1.8


def staircase(rail, shifts):
    """Codes of a converter whose thresholds sit at the ideal ones plus shifts (volts)."""
    return np.searchsorted(measure.THRESHOLDS + shifts, rail, side="right")


def test_ideal_code_bins():
    assert list(measure.ideal_code([1.40, 1.499, 1.501, 1.625, 1.799, 1.801, 1.90])) == [0, 0, 1, 3, 6, 7, 7]


@pytest.mark.parametrize("direction", [1, -1])
def test_ramp_thresholds_known_shifts(direction):
    rail = np.arange(1.475, 1.825, 0.001)[::direction]
    shifts = np.array([0.0, 0.003, 0.0, 0.0, 0.0, -0.005, 0.0])
    found = measure.ramp_thresholds(rail, staircase(rail, shifts))
    assert np.allclose(found, measure.THRESHOLDS + shifts, atol=0.0011)
    assert measure.threshold_error(rail, staircase(rail, shifts)) == pytest.approx(0.005, abs=0.0011)


@pytest.mark.parametrize("shifts", [[0.003, 0, 0, 0, 0, 0, -0.007], [-0.007, 0, 0, 0, 0, 0, 0.003]])
def test_threshold_error_takes_the_worst_in_either_order(shifts):
    rail = np.arange(1.475, 1.825, 0.001)
    assert measure.threshold_error(rail, staircase(rail, np.array(shifts))) == pytest.approx(0.007, abs=0.0011)


def test_threshold_never_crossed_goes_to_the_far_end():
    rail = np.arange(1.475, 1.825, 0.001)
    code = np.minimum(staircase(rail, np.zeros(7)), 6)
    assert measure.ramp_thresholds(rail, code)[6] == pytest.approx(rail[-1], abs=0.001)


def test_ramp_code_errors():
    rail = np.linspace(1.475, 1.825, 351)
    clean = staircase(rail, np.zeros(7))
    assert measure.ramp_code_errors(rail, clean) == 0
    assert measure.ramp_code_errors(rail[::-1], clean[::-1]) == 0

    bubble = clean.copy()
    first_four = np.argmax(clean == 4)
    bubble[first_four + 1] = 3
    assert measure.ramp_code_errors(rail, bubble) == 1

    skip = clean.copy()
    skip[clean == 4] = 5
    assert measure.ramp_code_errors(rail, skip) == 1

    stuck_low = np.minimum(clean, 6)
    assert measure.ramp_code_errors(rail, stuck_low) == 1


def test_ramp_must_be_monotonic():
    with pytest.raises(WaveError):
        measure.ramp_thresholds([1.5, 1.6, 1.55], [1, 2, 1])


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
