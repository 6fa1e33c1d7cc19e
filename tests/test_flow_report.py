# ============================================================================
# test_flow_report.py   Known-answer tests of the decoder flow figures
# ============================================================================

from pathlib import Path

import pytest

from boxtone.flow_report import main, read_power_mw, read_route_violations, read_slacks

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_worst_slack_of_every_group():
    slacks = read_slacks(CASES / "flow_sta_good.rpt")
    assert slacks["setup"] == pytest.approx(0.925)
    assert slacks["hold"] == pytest.approx(0.160)


def test_worst_slack_whatever_the_order():
    assert read_slacks(CASES / "flow_sta_swapped.rpt") == read_slacks(CASES / "flow_sta_good.rpt")


def test_negative_slack_kept_with_its_sign():
    slacks = read_slacks(CASES / "flow_sta_violated.rpt")
    assert slacks["hold"] == pytest.approx(-0.042)
    assert slacks["setup"] == pytest.approx(0.925)


@pytest.mark.parametrize("name", ["flow_sta_truncated.rpt", "flow_sta_garbled.rpt",
                                  "flow_sta_unannotated.rpt", "flow_sta_unconstrained.rpt",
                                  "flow_sta_missing.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(ValueError):
        read_slacks(CASES / name)


# ----------------------------------------------------------------------------
# Route and power
# ----------------------------------------------------------------------------

def test_route_violations_of_last_iteration():
    assert read_route_violations(CASES / "flow_route.log") == 2


@pytest.mark.parametrize("name", ["flow_route_stopped.log", "flow_route_missing.log"])
def test_unfinished_route_fails(name):
    with pytest.raises(ValueError):
        read_route_violations(CASES / name)


def test_power_of_each_corner():
    assert read_power_mw(CASES / "flow_finish.rpt", "fast") == pytest.approx(1.54)
    assert read_power_mw(CASES / "flow_finish.rpt", "slow") == pytest.approx(0.988)


@pytest.mark.parametrize("name, corner", [("flow_finish_garbled.rpt", "fast"),
                                          ("flow_finish.rpt", "nokit"),
                                          ("flow_finish_missing.rpt", "fast")])
def test_bad_power_report_fails(name, corner):
    with pytest.raises(ValueError):
        read_power_mw(CASES / name, corner)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_figures_printed(capsys):
    status = main(["--slow", str(CASES / "flow_sta_good.rpt"),
                   "--fast", str(CASES / "flow_sta_swapped.rpt"),
                   "--route-log", str(CASES / "flow_route.log"),
                   "--final-report", str(CASES / "flow_finish.rpt")])
    printed = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "setup_slack_slow_ns = 0.9250" in printed
    assert "hold_slack_fast_ns = 0.1600" in printed
    assert "route_violations = 2" in printed
    assert "power_mw = 1.5400" in printed


def test_one_bad_report_fails_the_whole(capsys):
    status = main(["--slow", str(CASES / "flow_sta_good.rpt"),
                   "--fast", str(CASES / "flow_sta_truncated.rpt"),
                   "--route-log", str(CASES / "flow_route.log"),
                   "--final-report", str(CASES / "flow_finish.rpt")])
    assert status == 1
    assert "=" not in capsys.readouterr().out
