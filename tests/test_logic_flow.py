# ----------------------------------------------------------------------------
# test_logic_flow.py: slack and route-report parsing
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_flow  # noqa: E402


def test_slack_known():
    text = "noise\nsetup_slack_ns = 4.9800\nhold_slack_ns = -0.0970\n"
    assert logic_flow.parse_slack(text) == {"setup_slack_ns": 4.98, "hold_slack_ns": -0.097}


def test_slack_missing_or_doubled_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_slack("setup_slack_ns = 1.0\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_slack("setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 1.0\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_slack("setup_slack_ns = nan\nhold_slack_ns = 1.0\n")


def test_worst_both_orders():
    slow = {"setup_slack_ns": 1.0, "hold_slack_ns": 0.9}
    fast = {"setup_slack_ns": 5.0, "hold_slack_ns": 0.1}
    assert logic_flow.worst({"slow": slow, "fast": fast}) == {"setup_slack_ns": 1.0, "hold_slack_ns": 0.1}
    assert logic_flow.worst({"fast": fast, "slow": slow}) == {"setup_slack_ns": 1.0, "hold_slack_ns": 0.1}
    with pytest.raises(logic_flow.FlowError):
        logic_flow.worst({})


def test_violations_counted():
    report = ("violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
              "violation type: EOL\n    srcs: net3\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal1\n")
    assert logic_flow.count_violations(report) == 2
    assert logic_flow.count_violations("") == 0


def test_garbled_report_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.count_violations("Short at somewhere\n")


def test_flow_runs_without_the_make_above_it():
    caller = {"PATH": "/usr/bin", "MAKEFLAGS": " -j --jobserver-auth=fifo:/tmp/x -Otarget",
              "MFLAGS": "-j", "MAKELEVEL": "1", "MAKEOVERRIDES": "", "TMPDIR": "/var/tmp/long"}
    env = logic_flow.flow_environment(caller, Path("/work/project"))
    assert env == {"PATH": "/usr/bin", "PROJECT_ROOT": "/work/project", "TMPDIR": "/tmp"}
