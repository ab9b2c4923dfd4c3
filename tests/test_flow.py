# -----------------------------------------------------------------------------
# test_flow.py   Report parsing of the flow bench
# -----------------------------------------------------------------------------
import os

import pytest

from pllsim import flow

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# slack
def test_slack_known_answer():
    slacks = flow.parse_slack(case("flow_sta_slow.log"))
    assert slacks == {"slow": {"max": -1.2346, "min": 0.2087}}


def test_worst_slack_both_orders():
    slow, fast = case("flow_sta_slow.log"), case("flow_sta_fast.log")
    for text in (slow + fast, fast + slow):
        slacks = flow.parse_slack(text)
        assert flow.worst_slack(slacks, "max") == pytest.approx(-1.2346)
        assert flow.worst_slack(slacks, "min") == pytest.approx(0.0670)


def test_worst_slack_picks_either_corner():
    assert flow.worst_slack({"slow": {"max": 0.3}, "fast": {"max": 0.1}}, "max") == 0.1
    assert flow.worst_slack({"slow": {"max": 0.1}, "fast": {"max": 0.3}}, "max") == 0.1


def test_missing_corner_fails():
    with pytest.raises(flow.BenchError):
        flow.worst_slack(flow.parse_slack(case("flow_sta_slow.log")), "max")


def test_missing_side_fails():
    text = case("flow_sta_slow.log").replace("worst slack min 0.2087\n", "")
    slacks = flow.parse_slack(text + case("flow_sta_fast.log"))
    with pytest.raises(flow.BenchError):
        flow.worst_slack(slacks, "min")


@pytest.mark.parametrize("line", ["worst slack max abc", "worst slack max INF",
                                  "worst slack max", "worst slack maximum 1.0"])
def test_garbled_slack_fails(line):
    text = case("flow_sta_slow.log").replace("worst slack max -1.2346", line)
    with pytest.raises(flow.BenchError):
        flow.parse_slack(text)


def test_slack_before_corner_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_slack("worst slack max 1.0\ncorner slow\n")


def test_repeated_slack_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_slack("corner slow\nworst slack max 1.0\nworst slack max 0.5\n")


# power
def test_power_known_answer():
    assert flow.parse_power(case("flow_power.log")) == pytest.approx(4.59110e-3)


def test_power_missing_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_power(case("flow_sta_slow.log"))


def test_power_twice_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_power(case("flow_power.log") * 2)


def test_power_garbled_fails():
    text = case("flow_power.log").replace("4.59110e-03 100.0%", "nan 100.0%")
    with pytest.raises(flow.BenchError):
        flow.parse_power(text)


def test_power_parts_must_add_up():
    text = case("flow_power.log").replace("4.59110e-03 100.0%", "9.18220e-03 100.0%")
    with pytest.raises(flow.BenchError):
        flow.parse_power(text)


# routing violations
def test_drc_clean():
    assert flow.parse_drc("", case("flow_route_clean.log")) == 0


def test_drc_two():
    assert flow.parse_drc(case("flow_drc_two.rpt"), case("flow_route_two.log")) == 2


def test_drc_count_mismatch_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_drc(case("flow_drc_two.rpt"), case("flow_route_clean.log"))
    with pytest.raises(flow.BenchError):
        flow.parse_drc("", case("flow_route_two.log"))


def test_drc_garbled_report_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_drc("routing ended early\n", case("flow_route_clean.log"))


def test_drc_unfinished_route_fails():
    text = case("flow_route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.BenchError):
        flow.parse_drc("", text)


# metrics and cells
def test_metrics_known_answer():
    metrics = flow.parse_metrics(case("flow_metrics.json"))
    assert metrics["core_area_um2"] == pytest.approx(59130.5)
    assert metrics["stdcells"] == 3968


def test_metrics_missing_key_fails():
    text = case("flow_metrics.json").replace("finish__design__core__area", "core")
    with pytest.raises(flow.BenchError):
        flow.parse_metrics(text)


def test_metrics_garbled_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_metrics(case("flow_metrics.json")[:-10])


def test_cells():
    assert flow.parse_cells(case("flow_power.log")) == 3195
    with pytest.raises(flow.BenchError):
        flow.parse_cells("corner slow\n")


# bench
def test_missing_flow_results_fail(tmp_path, capsys):
    assert flow.main(["--reuse", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
