# OpenROAD flow report reader tests

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
FlowError = flow.FlowError


def work_folder(tmp_path, slow, fast, route="flow_route.json"):
    reports = {
        flow.ROUTE_METRICS: route,
        flow.FINAL_METRICS: "flow_final.json",
        Path("timing") / "slow.rpt": slow,
        Path("timing") / "fast.rpt": fast,
    }
    for target, case in reports.items():
        if case is None:
            continue
        path = tmp_path / target
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, path)
    return tmp_path


# Read the reports of a run

def test_run_reports_give_their_slack():
    slow = flow.read_slack(CASES / "flow_run_slow.rpt", "slow")
    fast = flow.read_slack(CASES / "flow_run_fast.rpt", "fast")
    print(f"slow {slow} ns, fast {fast} ns")
    assert slow == pytest.approx((998.9236, 0.6754), abs=1e-6)
    assert fast == pytest.approx((999.6846, 0.2065), abs=1e-6)


def test_run_worst_setup_is_slow_and_worst_hold_is_fast(tmp_path, capsys):
    work = work_folder(tmp_path, "flow_run_slow.rpt", "flow_run_fast.rpt")
    assert flow.main(["flow.py", str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines == [
        "route_violations = 0",
        "setup_slack_ns = 998.9236",
        "hold_slack_ns = 0.2065",
        "slow_setup_slack_ns = 998.9236",
        "slow_hold_slack_ns = 0.6754",
        "fast_setup_slack_ns = 999.6846",
        "fast_hold_slack_ns = 0.2065",
        "cell_count = 105",
        "area_um2 = 907.1200",
    ]


def test_negative_slack_picked_from_either_corner(tmp_path):
    work = work_folder(tmp_path, "flow_swap_slow.rpt", "flow_swap_fast.rpt")
    figures = flow.read_run(work)
    print(figures)
    assert figures["setup_slack_ns"] == pytest.approx(-0.0870, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0300, abs=1e-6)
    assert figures["slow_setup_slack_ns"] == pytest.approx(1.5, abs=1e-6)
    assert figures["fast_hold_slack_ns"] == pytest.approx(0.15, abs=1e-6)


def test_route_violations_counted():
    assert flow.read_route_violations(CASES / "flow_route.json") == 0
    assert flow.read_route_violations(CASES / "flow_route_violations.json") == 3


# Refuse bad reports

def test_report_of_the_other_corner_fails():
    with pytest.raises(FlowError, match="expected slow"):
        flow.read_slack(CASES / "flow_run_fast.rpt", "slow")


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="hold slack: '0.67S4' is not a number"):
        flow.read_slack(CASES / "flow_garbled.rpt", "slow")


def test_report_without_hold_fails():
    with pytest.raises(FlowError, match="no worst slack in a hold section"):
        flow.read_slack(CASES / "flow_no_hold.rpt", "slow")


def test_route_metrics_without_total_fail():
    with pytest.raises(FlowError, match="no detailedroute__route__drc_errors"):
        flow.read_route_violations(CASES / "flow_route_no_total.json")


def test_missing_report_fails(tmp_path, capsys):
    work = work_folder(tmp_path, "flow_run_slow.rpt", None)
    assert flow.main(["flow.py", str(work)]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert "fast.rpt: report not found" in captured.err


def test_missing_route_metrics_fail(tmp_path):
    work = work_folder(tmp_path, "flow_run_slow.rpt", "flow_run_fast.rpt", route=None)
    with pytest.raises(FlowError, match="5_2_route.json: report not found"):
        flow.read_run(work)


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError, match="setup slack: 'INF' is not a finite number"):
        flow.read_slack(CASES / "flow_unconstrained.rpt", "slow")
