import pytest

from analysis import flow

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 61 violations.
[INFO DRT-0199]   Number of violations = 61.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 7.
Viol/Layer      Metal2
Short                7
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
Total wire length = 5565 um.
"""

SLACK_REPORT = """\
slow setup 12.5000
slow hold 0.2500
fast setup 20.0000
fast hold -0.1250
"""

POWER_REPORT = """\
==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             5.43e-06   3.50e-07   9.65e-08   5.88e-06  70.7%
----------------------------------------------------------------
Total                  6.59e-06   1.52e-06   2.12e-07   8.32e-06 100.0%
                          79.2%      18.2%       2.6%
Corner: typ
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             6.69e-06   4.32e-07   4.19e-08   7.16e-06  70.8%
----------------------------------------------------------------
Total                  8.15e-06   1.87e-06   8.20e-08   1.01e-05 100.0%
                          80.7%      18.5%       0.8%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  1.00e-05   2.26e-06   1.30e-07   1.24e-05 100.0%
"""


# route violations
def test_last_router_pass_counts():
    assert flow.route_violations(ROUTE_LOG) == 3


def test_clean_route():
    assert flow.route_violations("[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_log_without_count_raises():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


# slack
def test_corner_slacks():
    slacks = flow.corner_slacks(SLACK_REPORT)
    assert slacks == {("slow", "setup"): 12.5, ("slow", "hold"): 0.25,
                      ("fast", "setup"): 20.0, ("fast", "hold"): -0.125}
    assert flow.worst(slacks, "setup") == 12.5
    assert flow.worst(slacks, "hold") == -0.125


@pytest.mark.parametrize("slow, fast, expected", [(1.5, 3.0, 1.5), (3.0, 1.5, 1.5),
                                                  (-0.5, 0.75, -0.5), (0.75, -0.5, -0.5)])
def test_worst_of_either_order(slow, fast, expected):
    slacks = {("slow", "setup"): slow, ("fast", "setup"): fast}
    assert flow.worst(slacks, "setup") == expected


@pytest.mark.parametrize("report", [
    SLACK_REPORT.replace("fast hold -0.1250\n", ""),
    SLACK_REPORT.replace("-0.1250", "INF"),
    SLACK_REPORT + "fast hold 0.5000\n",
    SLACK_REPORT.replace("20.0000", "1000000000000000019884624838656.0000"),
])
def test_bad_slack_report_raises(report):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(report)


# power
def test_typical_power():
    assert flow.corner_power_uw(POWER_REPORT, "typ") == pytest.approx(10.1, rel=1e-3)
    assert flow.corner_power_uw(POWER_REPORT, "slow") == pytest.approx(8.32, rel=1e-3)


@pytest.mark.parametrize("report", [
    POWER_REPORT.replace("Corner: typ", "Corner: tt"),
    POWER_REPORT.replace("Total                  8.15e-06", "Totl                   8.15e-06"),
    POWER_REPORT.replace("1.01e-05", "nan"),
    POWER_REPORT.replace("Power (Watts)", "Power (mW)"),
])
def test_bad_power_report_raises(report):
    with pytest.raises(flow.FlowError):
        flow.corner_power_uw(report, "typ")


# derate and files
def test_derate():
    flow.require_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(flow.FlowError):
        flow.require_derate("set_timing_derate -early 0.9500\n")
    with pytest.raises(flow.FlowError):
        flow.require_derate("set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n")


def test_missing_or_empty_report_raises(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "6_corner_slack.rpt")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "empty.rpt")
