# -----------------------------------------------------------------------------
# test_walltime.py   Bench times of a sign-off run and the CPU figure
# -----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from pllsim import cputime
from pllsim import walltime


def make_run(folder, parts, wall, text):
    path = os.path.join(folder, *parts)
    os.makedirs(path, exist_ok=True)
    cmd = os.path.join(path, "command.log.cmd")
    log = os.path.join(path, "command.log")
    with open(cmd, "w") as handle:
        handle.write("python3 -m pllsim.model\n")
    with open(log, "w") as handle:
        handle.write(text)
    os.utime(cmd, (1000.0, 1000.0))
    os.utime(log, (1000.0 + wall, 1000.0 + wall))


# known runs
def test_spec_and_fault_runs(tmp_path):
    folder = str(tmp_path)
    make_run(folder, ["spec", "model", "tt"], 240.0, "bw_mhz = 1.0\ncpu_s = 230\n")
    make_run(folder, ["spec", "vco_bank", "ss_hot"], 90.0, "fmin_ghz = 2.37\n")
    make_run(folder, ["faults", "vr_resistor_width", "run", "spec", "model", "ff_cold"], 120.0,
             "cpu_s = 118\n")
    # the fault's own run log spans its reruns and is not counted again
    make_run(folder, ["faults", "vr_resistor_width"], 500.0, "")
    rows = walltime.run_times(folder)
    assert ("spec", "model", "tt", 240.0, 230.0) in rows
    assert ("spec", "vco_bank", "ss_hot", 90.0, None) in rows
    assert ("fault", "vr_resistor_width/model", "ff_cold", 120.0, 118.0) in rows
    last = walltime.table(rows)[-1]
    assert "runs 3: 450 s" in last
    # 230 + 90 (a deck counts its wall time) + 118 = 438 s
    assert "7.3 core-minutes" in last


def test_table_counts_in_either_order(tmp_path):
    rows = [("spec", "a", "tt", 10.0, 300.0), ("spec", "b", "tt", 600.0, None)]
    forward = walltime.table(rows)[-1]
    backward = walltime.table(rows[::-1])[-1]
    assert forward == backward
    assert "15.0 core-minutes" in forward


# broken input
def test_cpu_figure_printed_twice_fails(tmp_path):
    make_run(str(tmp_path), ["spec", "loop", "tt"], 5.0, "cpu_s = 3\ncpu_s = 4\n")
    with pytest.raises(walltime.TimeError):
        walltime.run_times(str(tmp_path))


def test_missing_report_fails(tmp_path):
    assert walltime.main([str(tmp_path / "report.json")]) == 1


def test_report_without_runs_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text("{}")
    assert walltime.main([str(report)]) == 1


def test_garbled_cpu_line_is_not_read(tmp_path):
    make_run(str(tmp_path), ["spec", "loop", "tt"], 5.0, "cpu_s = fast\n")
    assert walltime.run_times(str(tmp_path))[0][4] is None


# CPU of the bench and its children
def test_cpu_counts_a_busy_child():
    before = cputime.seconds()
    subprocess.run([sys.executable, "-c",
                    "import time\nend = time.process_time() + 0.6\n"
                    "while time.process_time() < end: pass"], check=True)
    grown = cputime.seconds() - before
    assert 0.5 < grown < 1.2


def test_cpu_ignores_a_sleeping_child():
    before = cputime.seconds()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.6)"], check=True)
    assert cputime.seconds() - before < 0.3


def test_cpu_figure_form():
    name, form, value = cputime.figure()
    assert name == "cpu_s" and (form % value).isdigit()
