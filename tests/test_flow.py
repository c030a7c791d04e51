import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

SLACKS = """slack setup slow = 17.7166
slack hold slow = 0.8271
slack setup fast = 19.0305
slack hold fast = 0.0921
"""


def test_worst_slack_over_corners():
    assert flow.slacks(SLACKS) == (17.7166, 0.0921)


def test_worst_slack_in_either_order():
    swapped = """slack setup slow = 19.0
slack hold slow = -0.2
slack setup fast = -3.5
slack hold fast = 0.4
"""
    assert flow.slacks(swapped) == (-3.5, -0.2)


def test_missing_or_doubled_slack_fails():
    with pytest.raises(ValueError):
        flow.slacks(SLACKS.replace("slack hold fast = 0.0921\n", ""))
    with pytest.raises(ValueError):
        flow.slacks(SLACKS + "slack hold fast = 0.5\n")
    with pytest.raises(ValueError):
        flow.slacks("")


def test_infinite_slack_means_nothing_was_timed():
    with pytest.raises(ValueError):
        flow.slacks(SLACKS.replace("17.7166", "1e+30"))


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 38.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
"""


def test_last_iteration_counts():
    assert flow.route_violations(ROUTE_LOG, "") == 0
    assert flow.route_violations(ROUTE_LOG.replace("= 0.", "= 3."), "") == 3


def test_report_lists_violations_the_log_missed():
    report = "violation type: Short\n\tsrcs: a b\nviolation type: Metal Spacing\n\tsrcs: c\n"
    assert flow.route_violations(ROUTE_LOG, report) == 2


def test_log_without_count_fails():
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.217089e-07 1.684987e-08 1.278784e-09 4.398375e-07  48.8%
Combinational        5.495103e-08 5.168289e-08 1.786585e-09 1.084205e-07  12.0%
Clock                1.983043e-07 1.549507e-07 1.527133e-10 3.534077e-07  39.2%
------------------------------------------------------------------------
Total                6.749642e-07 2.234835e-07 3.218079e-09 9.016657e-07 100.0%
                            74.9%        24.8%         0.4%
"""


def test_power_total_in_microwatts():
    assert flow.power_uw(POWER) == pytest.approx(0.9016657)


def test_power_without_total_fails():
    with pytest.raises(ValueError):
        flow.power_uw(POWER.replace("Total                6.7", "Tota                 6.7"))
    with pytest.raises(ValueError):
        flow.power_uw("")


def test_check_setup_warnings_counted():
    clean = ""
    unclocked = "Warning: There is 1 unclocked register/latch pin.\n  decim.start_caught$_DFF_PN0_/CLK\n"
    both = unclocked + "Warning: There are 2 unconstrained endpoints.\n  code[0]\n  code[1]\n"
    assert flow.timing_warnings(clean) == 0
    assert flow.timing_warnings(unclocked) == 1
    assert flow.timing_warnings(both) == 2
