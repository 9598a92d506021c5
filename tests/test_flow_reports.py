import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

from read_reports import reset_unknowns, route_violations, timing  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "flow", "read_reports.py")


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


def metrics(count):
    return '{"detailedroute__route__net": 105, "detailedroute__route__drc_errors": %d}' % count


def paths(text, section):
    head, rest = text.split(f"== {section}\n")
    body, tail = rest.split("\n== ", 1)
    return head, body.split("Startpoint:")[1:], "\n== " + tail


def reorder(text, section, order):
    head, found, tail = paths(text, section)
    return head + f"== {section}\n" + "".join("Startpoint:" + found[index] for index in order) + tail


# route violations
# the three-violation report and its metrics come from the flow stopped after its second
# routing iteration (DETAILED_ROUTE_END_ITERATION=1)

def test_route_known_report():
    text = case("flow_route_drc.rpt")
    assert route_violations(text, case("flow_route_metrics.json")) == 3


def test_route_clean_report():
    assert route_violations("", metrics(0)) == 0


def test_route_report_and_metrics_disagree():
    with pytest.raises(ValueError):
        route_violations(case("flow_route_drc.rpt"), metrics(0))
    with pytest.raises(ValueError):
        route_violations("", case("flow_route_metrics.json"))


def test_route_missing_metric_fails():
    with pytest.raises(ValueError):
        route_violations("", '{"detailedroute__route__net": 105}')
    with pytest.raises(ValueError):
        route_violations("", "")


def test_route_garbled_report_fails():
    text = case("flow_route_drc.rpt")
    with pytest.raises(ValueError):
        route_violations(text.replace("\tbbox", "\tbox", 1), case("flow_route_metrics.json"))
    with pytest.raises(ValueError):
        route_violations("3 violations\n", metrics(3))


# routed timing

def test_timing_known_report():
    setup, hold = timing(case("flow_sta_slow.log"))
    assert setup == pytest.approx(399.463, abs=1e-6)
    assert hold == pytest.approx(0.292, abs=1e-6)


def test_setup_worst_in_both_orders():
    text = case("flow_sta_slow.log")
    assert timing(reorder(text, "setup", [1, 0]))[0] == pytest.approx(399.463, abs=1e-6)


def test_hold_worst_in_both_orders():
    head, (path,), tail = paths(case("flow_sta_slow.log"), "hold")
    larger = path.replace("0.292   slack (MET)", "0.584   slack (MET)")
    for order in ((path, larger), (larger, path)):
        text = head + "== hold\n" + "".join("Startpoint:" + item for item in order) + tail
        assert timing(text)[1] == pytest.approx(0.292, abs=1e-6)


def test_violated_slack_keeps_its_sign():
    text = case("flow_sta_slow.log").replace("0.292   slack (MET)", "-0.292   slack (VIOLATED)")
    assert timing(text)[1] == pytest.approx(-0.292, abs=1e-6)


def test_slack_and_verdict_disagree_fails():
    text = case("flow_sta_slow.log").replace("0.292   slack (MET)", "0.292   slack (VIOLATED)")
    with pytest.raises(ValueError):
        timing(text)


def test_timing_missing_section_fails():
    text = case("flow_sta_slow.log")
    with pytest.raises(ValueError):
        timing(text.replace("== hold\n", ""))
    with pytest.raises(ValueError):
        timing(text.split("== end")[0])


def test_timing_without_paths_fails():
    head, _, tail = paths(case("flow_sta_slow.log"), "hold")
    with pytest.raises(ValueError):
        timing(head + "== hold\nNo paths found.\n" + tail)


def test_timing_garbled_slack_fails():
    text = case("flow_sta_slow.log").replace("399.463   slack", "399.4b3   slack")
    with pytest.raises(ValueError):
        timing(text)


def test_unannotated_net_fails():
    text = case("flow_sta_slow.log")
    with pytest.raises(ValueError):
        timing(text.replace(" clkload0/Y", " _114_/Y"))
    with pytest.raises(ValueError):
        timing(text.replace("Found 1 unannotated", "Found 2 unannotated"))


def test_constraint_warning_fails():
    text = case("flow_sta_slow.log").replace(
        "== constraints\n", "== constraints\nWarning: There is 1 unclocked register/latch pin.\n")
    with pytest.raises(ValueError):
        timing(text)


def test_derate_missing_or_wrong_fails():
    text = case("flow_sta_slow.log")
    with pytest.raises(ValueError):
        timing(text.replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(ValueError):
        timing(text.replace("-early 0.9500", "-early 0.9700"))


# gate-level reset test

def test_unknowns_known_log():
    compiled = case("flow_gate_compile.log")
    assert reset_unknowns("reset_unknowns = 0\n", compiled) == 0
    assert reset_unknowns("VCD info: dumpfile\nreset_unknowns = 12\n", compiled) == 12


def test_unknowns_missing_or_twice_fails():
    compiled = case("flow_gate_compile.log")
    with pytest.raises(ValueError):
        reset_unknowns("", compiled)
    with pytest.raises(ValueError):
        reset_unknowns("reset_unknowns = 0\nreset_unknowns = 0\n", compiled)
    with pytest.raises(ValueError):
        reset_unknowns("reset_unknowns = x\n", compiled)


def test_unknowns_other_compiler_message_fails():
    compiled = case("flow_gate_compile.log") + "6_final.v:12: error: Unknown module type: sg13g2_foo\n"
    with pytest.raises(ValueError):
        reset_unknowns("reset_unknowns = 0\n", compiled)


# command line

def test_script_fails_without_report(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "timing", "slow", str(tmp_path / "sta_slow.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "slack" not in result.stdout


def test_script_prints_figures():
    result = subprocess.run([sys.executable, SCRIPT, "timing", "slow", os.path.join(CASES, "flow_sta_slow.log")],
                            capture_output=True, text=True, check=True)
    assert result.stdout.split("\n") == ["setup_slack_slow_ns = 399.463", "hold_slack_slow_ns = 0.292", ""]
