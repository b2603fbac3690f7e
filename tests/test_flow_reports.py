"""Flow report reader tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def reports(slow, fast):
    return {"slow": CASES / f"timing_{slow}.rpt", "fast": CASES / f"timing_{fast}.rpt"}


def test_one_corner_report():
    print("reading setup and hold slack from the slow report")
    assert run_flow.corner_slacks(CASES / "timing_slow_a.rpt", "slow") == (24.4738, 0.4215)


def test_worse_setup_at_slow_and_hold_at_fast():
    print("taking setup from slow and hold from fast")
    setup, hold, per_corner = run_flow.worst_slacks(reports("slow_a", "fast_a"))
    assert (setup, hold) == (24.4738, 0.1743)
    assert per_corner["fast"] == (24.7905, 0.1743)


def test_worse_setup_at_fast_and_hold_at_slow():
    print("taking setup from fast and hold from slow")
    setup, hold, _ = run_flow.worst_slacks(reports("slow_b", "fast_b"))
    assert (setup, hold) == (12.5, 0.05)


def test_negative_slack_keeps_its_sign():
    print("keeping a violated slack negative")
    setup, hold, _ = run_flow.worst_slacks(reports("slow_a", "fast_negative"))
    assert (setup, hold) == (-1.25, -0.03)


def test_report_of_the_wrong_corner_fails():
    print("refusing the fast report in place of the slow one")
    with pytest.raises(run_flow.ReportError, match="not the report of corner slow"):
        run_flow.worst_slacks({"slow": CASES / "timing_fast_a.rpt", "fast": CASES / "timing_fast_a.rpt"})


def test_missing_corner_fails():
    print("refusing timing with one corner")
    with pytest.raises(run_flow.ReportError, match="expected"):
        run_flow.worst_slacks({"slow": CASES / "timing_slow_a.rpt"})


@pytest.mark.parametrize("name, message", [
    ("fast_garbled", "worst max slack '24.79O5'"),
    ("fast_unconstrained", "nothing was timed"),
    ("fast_truncated", "0 worst max slacks"),
    ("fast_missing", "cannot read"),
])
def test_bad_corner_report_fails(name, message):
    print(f"refusing timing_{name}.rpt")
    with pytest.raises(run_flow.ReportError, match=message):
        run_flow.worst_slacks(reports("slow_a", name))


def test_route_violations_counted():
    print("counting two violations in a routing report")
    assert run_flow.route_violations(CASES / "route_drc_two.rpt", CASES / "route_two.log") == 2


def test_clean_route_has_empty_report():
    print("reading a clean route")
    assert run_flow.route_violations(CASES / "route_drc_clean.rpt", CASES / "route_clean.log") == 0


def test_report_and_log_must_agree():
    print("refusing a report that disagrees with its log")
    with pytest.raises(run_flow.ReportError, match="lists 0 violations, its log 2"):
        run_flow.route_violations(CASES / "route_drc_clean.rpt", CASES / "route_two.log")


def test_route_log_without_count_fails():
    print("refusing a routing log without a violation count")
    with pytest.raises(run_flow.ReportError, match="no violation count"):
        run_flow.route_violations(CASES / "route_drc_clean.rpt", CASES / "route_no_count.log")


def test_missing_route_report_fails():
    print("refusing a missing routing report")
    with pytest.raises(run_flow.ReportError, match="cannot read"):
        run_flow.route_violations(CASES / "route_drc_missing.rpt", CASES / "route_clean.log")


def test_failed_step_stops_the_script(tmp_path):
    print("stopping on a step that fails")
    with pytest.raises(SystemExit, match="failed with exit code 3"):
        run_flow.run_logged(["sh", "-c", "echo Running floorplan.tcl, stage 2_1_floorplan; exit 3"],
                            tmp_path / "step.log", stage_pattern=r"^Running \S+, stage (\S+)")
    assert "2_1_floorplan" in (tmp_path / "step.log").read_text()


def test_flow_without_flow_home_fails(monkeypatch):
    print("refusing to run without FLOW_HOME")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit, match="FLOW_HOME"):
        run_flow.main()


def test_leakage_from_power_total():
    print("reading the leakage column of the power total")
    assert run_flow.corner_leakage(CASES / "power_slow.rpt") == pytest.approx(5.38951e-9, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("power_garbled", "leakage '5.38951O-09'"),
    ("power_twice", "2 power totals"),
    ("timing_slow_a", "0 power totals"),
    ("power_missing", "cannot read"),
])
def test_bad_power_report_fails(name, message):
    print(f"refusing leakage from {name}.rpt")
    with pytest.raises(run_flow.ReportError, match=message):
        run_flow.corner_leakage(CASES / f"{name}.rpt")
