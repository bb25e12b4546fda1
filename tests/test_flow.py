"""Flow report tests"""

import os
import pathlib
import subprocess
import sys

import pytest

from ikat import flow

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


def session(name):
    return flow.session_figures(case(name))


# Read the detailed router's count
def test_route_clean_takes_the_last_count():
    assert flow.route_drc(case("flow_route_clean.log"), case("flow_route_drc_clean.rpt")) == 0


def test_route_counts_listed_violations():
    assert flow.route_drc(case("flow_route_three.log"), case("flow_route_drc_three.rpt")) == 3


def test_route_log_and_report_must_agree():
    with pytest.raises(flow.FlowError, match="log counts 3"):
        flow.route_drc(case("flow_route_three.log"), case("flow_route_drc_clean.rpt"))
    with pytest.raises(flow.FlowError, match="log counts 0"):
        flow.route_drc(case("flow_route_clean.log"), case("flow_route_drc_three.rpt"))


def test_route_garbled_count_fails():
    with pytest.raises(flow.FlowError, match="no final violation count"):
        flow.route_drc(case("flow_route_garbled.log"), case("flow_route_drc_clean.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")


# Count KLayout's items
def test_layout_counts_rules_apart_from_density():
    assert flow.layout_drc(case("flow_drc.lyrdb")) == (2, 3)


def test_layout_clean():
    assert flow.layout_drc(case("flow_drc_clean.lyrdb")) == (0, 0)


def test_layout_unknown_rule_fails():
    with pytest.raises(flow.FlowError, match="unknown rule 'M2.b'"):
        flow.layout_drc(case("flow_drc_unknown.lyrdb"))


def test_layout_garbled_fails():
    with pytest.raises(flow.FlowError, match="can't be read"):
        flow.layout_drc(case("flow_drc_garbled.lyrdb"))


# Read the timing sessions
def test_session_figures():
    slow = session("flow_slack_slow.log")
    assert slow["setup_slack_ns"] == pytest.approx(11.4852)
    assert slow["hold_slack_ns"] == pytest.approx(0.3743)
    fast = session("flow_slack_fast.log")
    assert fast["hold_slack_ns"] == pytest.approx(-0.021)
    assert (fast["max_slew_violations"], fast["max_capacitance_violations"], fast["max_fanout_violations"]) == (1, 2, 4)


@pytest.mark.parametrize("name, message", [
    ("flow_slack_garbled.log", "unparsed number"),
    ("flow_slack_missing.log", "printed no hold_slack_ns"),
    ("flow_slack_unconstrained.log", "no finite figure"),
    ("flow_slack_fraction.log", "not a whole number"),
])
def test_session_bad_output_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        session(name)


def test_session_repeated_figure_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.session_figures(case("flow_slack_slow.log") + case("flow_slack_fast.log"))


# Combine the figures
def test_figures_keep_corners_apart_and_add_violations():
    found = flow.figures(1, 2, {"slow": session("flow_slack_slow.log"), "fast": session("flow_slack_fast.log")})
    assert found["setup_slack_slow_ns"] == pytest.approx(11.4852)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.3743)
    assert found["setup_slack_fast_ns"] == pytest.approx(11.7848)
    assert found["hold_slack_fast_ns"] == pytest.approx(-0.021)
    # router 1, KLayout 2, antenna 2 once, limits 1 + 2 + 4
    assert found["violations"] == 12


def test_figures_take_the_larger_antenna_count_in_either_order():
    slow, fast = session("flow_slack_slow.log"), session("flow_slack_fast.log")
    assert flow.figures(0, 0, {"slow": fast, "fast": slow})["violations"] == 9
    assert flow.figures(0, 0, {"fast": slow, "slow": fast})["violations"] == 9
    slow["antenna_nets"], fast["antenna_nets"] = 5.0, 3.0
    assert flow.figures(0, 0, {"slow": slow, "fast": fast})["violations"] == 12
    assert flow.figures(0, 0, {"slow": fast, "fast": slow})["violations"] == 12


def test_figures_need_both_corners():
    with pytest.raises(flow.FlowError, match="expected sessions"):
        flow.figures(0, 0, {"slow": session("flow_slack_slow.log")})


# Run the whole bench on flows that fail
def bench(tmp_path, flow_home):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(flow_home))
    return subprocess.run([sys.executable, "-m", "ikat.flow"], cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("flow_home, message", [
    (CASES / "flow_stops", "make synth stopped"),
    (CASES / "flow_empty", "5_2_route.log is missing"),
    (CASES, "has no Makefile"),
])
def test_bench_fails_without_figures(tmp_path, flow_home, message):
    result = bench(tmp_path, flow_home)
    assert result.returncode != 0
    assert message in result.stdout
    assert " = " not in result.stdout
