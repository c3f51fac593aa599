"""Reading the encoder's flow reports: known figures, the worst corner either way, and broken reports."""

import re
import shutil
from pathlib import Path

import pytest

from kradroop import flow

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "flow_corners.rpt").read_text()
ROUTE = (CASES / "flow_route.json").read_text()

# Figures of the committed report, read by eye
SETUP = {"slow": 0.1138, "fast": 0.4367}
HOLD = {"slow": 1.2839, "fast": 0.2236}
POWER_MW = 0.3498284


def with_slack(text, name, value):
    """The report with the slack of section `name` set to `value`."""
    found = flow.sections(text)
    verdict = "VIOLATED" if value < 0 else "MET"
    body = re.sub(r"^\s*\S+\s+slack \(\w+\)", f"{value:13.4f}   slack ({verdict})", found[name], flags=re.M)
    return text.replace(f"== {name}\n{found[name][1:]}", f"== {name}\n{body[1:]}")


def without(text, name):
    found = flow.sections(text)
    return text.replace(f"== {name}{found[name]}", "")


def test_known_figures(tmp_path):
    run = flow.RUN
    (tmp_path / "logs" / run).mkdir(parents=True)
    (tmp_path / "reports" / run).mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", tmp_path / "logs" / run / "5_2_route.json")
    shutil.copy(CASES / "flow_corners.rpt", tmp_path / "reports" / run / "kd_corners.rpt")
    figures = flow.figures(tmp_path)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(SETUP["slow"], abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(HOLD["fast"], abs=1e-6)
    assert figures["power_mw"] == pytest.approx(POWER_MW, rel=1e-6)


def test_each_corner_is_read():
    found = flow.sections(REPORT)
    for corner in flow.CORNERS:
        assert flow.corner_slack(found[f"setup {corner}"], "setup", corner) == pytest.approx(SETUP[corner])
        assert flow.corner_slack(found[f"hold {corner}"], "hold", corner) == pytest.approx(HOLD[corner])


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("slow, fast", [(0.30, -0.12), (-0.12, 0.30), (0.05, 0.90), (0.90, 0.05)])
def test_worst_of_slow_and_fast(check, slow, fast):
    text = with_slack(with_slack(REPORT, f"{check} slow", slow), f"{check} fast", fast)
    assert flow.worst_slack(flow.sections(text), check) == pytest.approx(min(slow, fast))


def test_route_violations_are_counted():
    assert flow.route_violations(ROUTE.replace('"detailedroute__route__drc_errors": 0',
                                               '"detailedroute__route__drc_errors": 3')) == 3


@pytest.mark.parametrize("text", [
    "",
    "{",
    ROUTE.replace('"detailedroute__route__drc_errors": 0,', ""),
    ROUTE.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "none"'),
    ROUTE.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": -1'),
])
def test_broken_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_missing_units_fail():
    with pytest.raises(flow.FlowError):
        flow.check_units(flow.sections(without(REPORT, "units")))


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("corner", flow.CORNERS)
def test_missing_corner_fails(check, corner):
    found = flow.sections(without(REPORT, f"{check} {corner}"))
    with pytest.raises(flow.FlowError):
        flow.worst_slack(found, check)


def test_missing_power_fails():
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(flow.section(flow.sections(without(REPORT, "power typical")), "power typical"))


@pytest.mark.parametrize("old, new", [
    ("0.1138   slack (MET)", "0.11x8   slack (MET)"),
    ("0.1138   slack (MET)", "-0.1138   slack (MET)"),
    ("0.1138   slack (MET)", ""),
    ("Corner: slow", "Corner: fast"),
    ("Path Type: max", "Path Type: min"),
])
def test_garbled_setup_fails(old, new):
    found = flow.sections(REPORT.replace(old, new, 1))
    with pytest.raises(flow.FlowError):
        flow.worst_slack(found, "setup")


@pytest.mark.parametrize("old, new", [
    ("3.498284e-04 100.0%", "3.498284e-03 100.0%"),
    ("3.498284e-04 100.0%", "3.49x284e-04 100.0%"),
    ("Total       ", "Sum         "),
    ("Power (Watts)", "Power (mW)"),
])
def test_garbled_power_fails(old, new):
    body = flow.sections(REPORT.replace(old, new, 1))["power typical"]
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(body)


def test_wrong_time_unit_fails():
    with pytest.raises(flow.FlowError):
        flow.check_units(flow.sections(REPORT.replace("time 1ns", "time 1ps")))


def test_repeated_section_fails():
    with pytest.raises(flow.FlowError):
        flow.sections(REPORT + "== hold fast\n")


def test_missing_run_exits_non_zero(tmp_path, capsys):
    assert flow.main(["flow", str(tmp_path)]) == 1
    assert "encoder flow" in capsys.readouterr().err
