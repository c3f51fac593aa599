"""Driver of the encoder's Icarus benches: figure parsing and failed runs."""

from pathlib import Path

import pytest

from kradroop import encoder_logic
from kradroop.encoder_logic import BenchError, figures, run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ("failures", "checks")


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_known_figures():
    output = "FAIL code 3, after the edge at 150: therm 0000111 read 010, expected 3\nfailures = 3\nchecks = 412\n"
    assert figures(output, BENCH) == {"failures": 3, "checks": 412}


def test_figure_order_does_not_matter():
    assert figures("checks = 412\nfailures = 3\n", BENCH) == {"failures": 3, "checks": 412}


@pytest.mark.parametrize("output", [
    "failures = x\nchecks = 412\n",
    "failures = 3.5\nchecks = 412\n",
    "failures = -1\nchecks = 412\n",
    "failures = 3\nchecks =\n",
])
def test_garbled_figure_fails(output):
    with pytest.raises(BenchError, match="unparsed"):
        figures(output, BENCH)


@pytest.mark.parametrize("output", ["", "failures = 0\n", "checks = 412\n", "failure = 0\nchecks = 412\n"])
def test_missing_figure_fails(output):
    with pytest.raises(BenchError, match="no figure line"):
        figures(output, BENCH)


def test_repeated_figure_fails():
    with pytest.raises(BenchError, match="twice"):
        figures("failures = 0\nchecks = 412\nfailures = 0\n", BENCH)


def test_nothing_checked_fails():
    with pytest.raises(BenchError, match="nothing was checked"):
        figures("failures = 0\nchecks = 0\n", BENCH)


def test_encoder_passes_both_benches(tmp_path):
    _, bench = run("bench", tmp_path)
    _, reset = run("reset", tmp_path)
    assert bench["failures"] == 0 and bench["checks"] > 1000
    assert reset["unknown_outputs"] == 0 and reset["samples"] > 10


def test_wrong_encoder_is_counted(tmp_path):
    rtl = CASES / "kd_encoder_unreset.sv"
    _, bench = run("bench", tmp_path, rtl=rtl)
    _, reset = run("reset", tmp_path, rtl=rtl)
    assert bench["failures"] > 0
    assert reset["unknown_outputs"] > 0


@pytest.mark.parametrize("case, message", [
    ("kd_encoder_syntax_error.sv", "iverilog failed"),
    ("kd_encoder_fatal.sv", "vvp failed"),
    ("kd_encoder_missing.sv", "no such file"),
])
@pytest.mark.parametrize("bench", ["bench", "reset"])
def test_failed_run_raises(tmp_path, bench, case, message):
    with pytest.raises(BenchError, match=message):
        run(bench, tmp_path, rtl=CASES / case)


def test_main_exits_non_zero_without_figures(monkeypatch, capsys):
    silent = {"bench": (CASES / "kd_encoder_silent_tb.sv", "kd_encoder_silent_tb", BENCH)}
    monkeypatch.setattr(encoder_logic, "BENCHES", silent)
    assert encoder_logic.main(["encoder_logic", "bench"]) == 1
    assert "no figure line" in capsys.readouterr().err


def test_main_rejects_unknown_bench():
    assert encoder_logic.main(["encoder_logic", "flow"]) == 2
