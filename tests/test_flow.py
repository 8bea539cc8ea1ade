import json
import os

import pytest

from flow import run
from flow.run import FlowError


def path_check(slack_s):
    return {"type": "check", "path_group": "clk", "startpoint": "a", "endpoint": "b", "slack": slack_s}


def write_slacks(folder, corner, setup_s, hold_s):
    for delay, slacks in (("max", setup_s), ("min", hold_s)):
        (folder / f"6_slack_{corner}_{delay}.json").write_text(
            json.dumps({"checks": [path_check(slack) for slack in slacks]}))


DRC_ENTRY = """violation type: Short
	srcs: net12 net40
	bbox = ( 30.1, 40.2 ) - ( 30.4, 40.5 ) on Layer Metal2
"""


def write_route(folder, listed, drc_errors, antenna_nets=0):
    (folder / "5_route_drc.rpt").write_text(DRC_ENTRY * listed)
    (folder / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc_errors,
        "detailedroute__antenna__violating__nets": antenna_nets}))


def flow_folder(tmp_path):
    reports = tmp_path / "reports" / run.PLATFORM_PATH
    logs = tmp_path / "logs" / run.PLATFORM_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    return reports, logs


def test_worst_slack_in_ns(tmp_path):
    report = tmp_path / "slack.json"
    report.write_text(json.dumps({"checks": [path_check(1.5e-9)]}))
    assert run.worst_slack_ns(str(report)) == pytest.approx(1.5)


@pytest.mark.parametrize("slacks", [[2.0e-9, -0.3e-9], [-0.3e-9, 2.0e-9]])
def test_worst_slack_in_either_order(tmp_path, slacks):
    report = tmp_path / "slack.json"
    report.write_text(json.dumps({"checks": [path_check(slack) for slack in slacks]}))
    assert run.worst_slack_ns(str(report)) == pytest.approx(-0.3)


@pytest.mark.parametrize("text", ["", "{\"checks\": [", "{\"checks\": []}", "{\"checks\": [{\"slack\": \"x\"}]}",
                                  "{\"checks\": [{\"path_group\": \"clk\"}]}", "[]"])
def test_garbled_slack_report_fails(tmp_path, text):
    report = tmp_path / "slack.json"
    report.write_text(text)
    with pytest.raises(FlowError):
        run.worst_slack_ns(str(report))


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        run.worst_slack_ns(str(tmp_path / "slack.json"))


def test_violations_add_drc_and_antenna(tmp_path):
    write_route(tmp_path, 2, 2, 1)
    assert run.route_violations(str(tmp_path / "5_route_drc.rpt"), str(tmp_path / "5_2_route.json")) == 3


def test_clean_route(tmp_path):
    write_route(tmp_path, 0, 0)
    assert run.route_violations(str(tmp_path / "5_route_drc.rpt"), str(tmp_path / "5_2_route.json")) == 0


def test_drc_report_and_metrics_must_agree(tmp_path):
    write_route(tmp_path, 1, 0)
    with pytest.raises(FlowError, match="lists 1"):
        run.route_violations(str(tmp_path / "5_route_drc.rpt"), str(tmp_path / "5_2_route.json"))


@pytest.mark.parametrize("missing", ["5_route_drc.rpt", "5_2_route.json"])
def test_missing_route_report_fails(tmp_path, missing):
    write_route(tmp_path, 0, 0)
    os.remove(tmp_path / missing)
    with pytest.raises(FlowError, match="missing"):
        run.route_violations(str(tmp_path / "5_route_drc.rpt"), str(tmp_path / "5_2_route.json"))


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": 0},
                                     {"detailedroute__route__drc_errors": "0",
                                      "detailedroute__antenna__violating__nets": 0}])
def test_garbled_route_metrics_fail(tmp_path, metrics):
    write_route(tmp_path, 0, 0)
    (tmp_path / "5_2_route.json").write_text(json.dumps(metrics))
    with pytest.raises(FlowError):
        run.route_violations(str(tmp_path / "5_route_drc.rpt"), str(tmp_path / "5_2_route.json"))


def test_corner_slack_is_the_worse_of_setup_and_hold(tmp_path):
    reports, logs = flow_folder(tmp_path)
    write_route(logs, 0, 0)
    os.rename(logs / "5_route_drc.rpt", reports / "5_route_drc.rpt")
    # hold is the worse one at slow, setup at fast
    write_slacks(reports, "slow", [18.7e-9], [0.3e-9])
    write_slacks(reports, "fast", [-0.2e-9], [0.12e-9])
    figures = run.figures(str(tmp_path))
    assert figures["violations"] == 0
    assert figures["slack_slow_ns"] == pytest.approx(0.3)
    assert figures["slack_fast_ns"] == pytest.approx(-0.2)
    assert figures["setup_slack_slow_ns"] == pytest.approx(18.7)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.12)


def test_missing_corner_fails(tmp_path):
    reports, logs = flow_folder(tmp_path)
    write_route(logs, 0, 0)
    os.rename(logs / "5_route_drc.rpt", reports / "5_route_drc.rpt")
    write_slacks(reports, "slow", [18.7e-9], [0.3e-9])
    with pytest.raises(FlowError, match="6_slack_fast_max"):
        run.figures(str(tmp_path))


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(FlowError, match="FLOW_HOME"):
        run.run_flow(str(tmp_path / "work"))
