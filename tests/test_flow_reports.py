import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import read_reports as rr  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as report:
        return report.read()


# TIMING

def test_known_slacks():
    setup, hold = rr.worst_slacks(text("timing_slow.rpt"))
    assert setup == pytest.approx(8.5521, abs=1e-4)
    assert hold == pytest.approx(0.1835, abs=1e-4)


@pytest.mark.parametrize("name", ["timing_violated_first.rpt", "timing_violated_last.rpt"])
def test_worst_slack_in_either_order(name):
    setup, hold = rr.worst_slacks(text(name))
    assert setup == pytest.approx(-0.25, abs=1e-4)
    assert hold == pytest.approx(-0.05, abs=1e-4)


@pytest.mark.parametrize("name", ["timing_no_hold.rpt", "timing_garbled.rpt", "timing_wrong_verdict.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(rr.ReportError):
        rr.worst_slacks(text(name))


def test_empty_timing_report_fails():
    with pytest.raises(rr.ReportError):
        rr.worst_slacks("")


# ROUTE

def test_clean_route():
    assert rr.route_violations(text("route_clean.json")) == 0


def test_route_adds_drc_and_antenna():
    assert rr.route_violations(text("route_dirty.json")) == 5


@pytest.mark.parametrize("name", ["route_no_antenna.json", "route_cut.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(rr.ReportError):
        rr.route_violations(text(name))


# AREA AND POWER

def test_area_and_power():
    report = text("typical.rpt")
    assert rr.design_area(report) == pytest.approx(15673)
    assert rr.total_power_mw(report) == pytest.approx(1.103, abs=1e-4)


def test_garbled_power_fails():
    with pytest.raises(rr.ReportError):
        rr.total_power_mw(text("typical_garbled.rpt"))


def test_missing_area_fails():
    with pytest.raises(rr.ReportError):
        rr.design_area(text("timing_slow.rpt"))


# COMMAND LINE

def arguments(**files):
    names = {"route": "route_clean.json", "slow": "timing_slow.rpt",
             "fast": "timing_violated_first.rpt", "typical": "typical.rpt"}
    names.update(files)
    return [part for key, name in names.items() for part in (f"--{key}", case(name))]


def test_figures_printed(capsys):
    assert rr.main(arguments()) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 8.5521",
        "hold_slack_slow_ns = 0.1835",
        "setup_slack_fast_ns = -0.25",
        "hold_slack_fast_ns = -0.05",
        "logic_area_um2 = 15673",
        "logic_power_mw = 1.103",
    ]


@pytest.mark.parametrize("files", [{"fast": "absent.rpt"}, {"typical": "typical_garbled.rpt"},
                                   {"route": "route_cut.json"}])
def test_failure_prints_no_figure(capsys, files):
    assert rr.main(arguments(**files)) == 1
    assert " = " not in capsys.readouterr().out
