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


# power in lock
def test_power_lock_known_answer():
    text = case("flow_power_lock.log")
    assert flow.parse_power(text) == pytest.approx(8.861427e-3)
    groups = flow.parse_power_groups(text)
    assert groups["sequential"] == pytest.approx(2.301787e-3)
    assert groups["combinational"] == pytest.approx(4.796014e-3)
    assert groups["clock"] == pytest.approx(1.763618e-3)


def test_power_group_missing_fails():
    text = "\n".join(line for line in case("flow_power_lock.log").splitlines()
                     if not line.startswith("Clock"))
    with pytest.raises(flow.BenchError):
        flow.parse_power_groups(text)


def test_power_group_garbled_fails():
    text = case("flow_power_lock.log").replace("1.763618e-03  19.9%", "1.763618e-03")
    with pytest.raises(flow.BenchError):
        flow.parse_power_groups(text)
    text = case("flow_power_lock.log").replace("1.763618e-03  19.9%", "-nan  19.9%")
    with pytest.raises(flow.BenchError):
        flow.parse_power_groups(text)


def test_annotation_known_answer():
    text = case("flow_power_lock.log")
    assert flow.parse_annotation(text) == pytest.approx(100.0)
    half = text.replace("unannotated     0", "unannotated 12868")
    assert flow.parse_annotation(half) == pytest.approx(50.0)
    quarter = text.replace("unannotated     0", "unannotated 38604")
    assert flow.parse_annotation(quarter) == pytest.approx(25.0)


@pytest.mark.parametrize("old, new", [
    ("annotation begin\n", ""), ("annotation end\n", ""), ("vcd         12868\n", ""),
    ("unannotated     0", "unannotated    none"), ("vcd         12868", "vcd 0")])
def test_annotation_garbled_fails(old, new):
    text = case("flow_power_lock.log").replace(old, new)
    with pytest.raises(flow.BenchError):
        flow.parse_annotation(text)


def test_activity_known_answer():
    assert flow.parse_activity(case("flow_activity_run.log"), 2000) == 2000


@pytest.mark.parametrize("old, new", [
    ("unlocked_cycles = 0", "unlocked_cycles = 3"), ("unknown_cycles = 0", "unknown_cycles = 1"),
    ("ACTIVITY cycles = 2000\n", ""), ("cycles = 2000", "cycles = 1999"),
    ("unknown_cycles = 0", "unknown_cycles = x")])
def test_activity_failures(old, new):
    text = case("flow_activity_run.log").replace(old, new)
    with pytest.raises(flow.BenchError):
        flow.parse_activity(text, 2000)


# a short VCD header of the activity run, with escaped names
VCD = """$timescale
\t1ps
$end
$scope module lock_activity_tb $end
$scope module dut $end
$var wire 1 ! clk_ref $end
$var wire 1 " esc_band_next_0_ $end
$scope module esc_u_regs_request__DFF_PN0_ $end
$var wire 1 # Q $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
0!
1"
$var wire 1 # esc_band_next_0_ $end
"""


def test_vcd_names_restored(tmp_path):
    source = tmp_path / "activity.vcd"
    source.write_text(VCD)
    target = tmp_path / "named.vcd"
    names = {"esc_band_next_0_": "band_next[0]",
             "esc_u_regs_request__DFF_PN0_": "u_regs.request$_DFF_PN0_"}
    flow.rename_vcd(str(source), str(target), names)
    lines = target.read_text().splitlines()
    assert "$var wire 1 \" band_next[0] $end" in lines
    assert "$scope module u_regs.request$_DFF_PN0_ $end" in lines
    assert "$var wire 1 ! clk_ref $end" in lines
    # only the header is renamed
    assert lines[-1] == "$var wire 1 # esc_band_next_0_ $end"


def test_vcd_without_header_end_fails(tmp_path):
    source = tmp_path / "cut.vcd"
    source.write_text(VCD.split("$enddefinitions")[0])
    with pytest.raises(flow.BenchError):
        flow.rename_vcd(str(source), str(tmp_path / "named.vcd"), {})


# step times
ELAPSED = ("Elapsed time: %s[h:]min:sec. CPU time: user %s sys %s (93%%). "
           "Peak memory: 304196KB.\n")


def step_log(wall, user, system):
    return "[INFO GRT-0018] Total wirelength: 112228 um\n" + ELAPSED % (wall, user, system)


def test_step_time_known_answer():
    wall, cpu = flow.parse_step_time(step_log("2:52.35", "160.92", "0.63"), "5_1_grt.log")
    assert wall == pytest.approx(172.35)
    assert cpu == pytest.approx(161.55)


def test_step_time_with_hours():
    wall, _ = flow.parse_step_time(step_log("1:02:03.50", "1.0", "0.0"), "5_2_route.log")
    assert wall == pytest.approx(3723.5)


@pytest.mark.parametrize("text", ["", step_log("2:52.35", "1.0", "0.1") * 2,
                                  step_log("2:x2.35", "1.0", "0.1"),
                                  step_log("2:52.35", "nan", "0.1"),
                                  step_log("52.35", "1.0", "0.1")])
def test_garbled_step_time_fails(text):
    with pytest.raises(flow.BenchError):
        flow.parse_step_time(text, "step.log")


def write_logs(folder, logs):
    for name, text in logs.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)


STAGE_LOGS = {
    "1_1_yosys_canonicalize.log": step_log("0:01.00", "0.5", "0.1"),
    "1_2_yosys.log":              step_log("0:08.00", "6.0", "1.0"),
    "2_1_floorplan.log":          step_log("0:04.00", "3.0", "0.5"),
    "3_3_place_gp.log":           step_log("0:14.00", "11.0", "1.0"),
    "4_1_cts.log":                step_log("0:11.00", "9.0", "0.5"),
    "5_1_grt.log":                step_log("2:52.00", "160.0", "1.0"),
    "5_2_route.log":              step_log("11:00.00", "659.0", "1.0"),
    "5_3_fillcell.log":           step_log("0:01.00", "1.0", "0.0"),
    "6_report.log":               step_log("0:10.00", "10.0", "0.5"),
}


def test_stage_times_sum_each_stage(tmp_path):
    write_logs(str(tmp_path), STAGE_LOGS)
    times = flow.stage_times(str(tmp_path))
    assert times["synth"] == (pytest.approx(9.0), pytest.approx(7.6))
    assert times["grt"] == (pytest.approx(172.0), pytest.approx(161.0))
    assert times["route"] == (pytest.approx(660.0), pytest.approx(660.0))
    assert times["finish"] == (pytest.approx(11.0), pytest.approx(11.5))


def test_stage_without_log_fails(tmp_path):
    logs = dict(STAGE_LOGS)
    del logs["4_1_cts.log"]
    write_logs(str(tmp_path), logs)
    with pytest.raises(flow.BenchError):
        flow.stage_times(str(tmp_path))


def test_unfinished_step_fails(tmp_path):
    logs = dict(STAGE_LOGS)
    logs["5_2_route.log"] = "[INFO DRT-0194] Start detail routing.\n"
    write_logs(str(tmp_path), logs)
    with pytest.raises(flow.BenchError):
        flow.stage_times(str(tmp_path))
