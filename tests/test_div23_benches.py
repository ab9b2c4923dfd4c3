# -----------------------------------------------------------------------------
# test_div23_benches.py   Prescaler decks: schedules and dead outputs
# -----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEPS = [os.path.join(ROOT, "benches", name) for name in ("div23_speed.sp", "div23_fmax.sp")]
WINDOW = os.path.join(ROOT, "benches", "div23_window.sp")

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")

# outputs held still, so no output or clk edge ever comes
DEAD = """vmcsrc  mc_src  0  pwl(0 0 1 0 1.00005 {vdd})
bmc     mc  0  v = v(mc_src)
vprep   pre_p  0  {vdd}
vpren   pre_n  0  {vdd}
vclk    clk  0  0
"""


def sweep_schedule(path):
    """Windows, mc step and stop of a sweep deck, in input periods."""
    text = open(path).read()
    windows = [(float(start), float(end)) for start, end in
               re.findall(r"\(ta ge ([0-9.]+)\*tin\) \* \(ta lt ([0-9.]+)\*tin\)", text)]
    step = float(re.search(r"pwl\(0 0 \{([0-9.]+)/fin\}", text).group(1))
    stop = float(re.search(r"let tstop = ([0-9.]+)\*tin", text).group(1))
    return windows, step, stop


def with_dead_prescaler(path, first, last):
    """The deck with the lines from first up to last replaced by DEAD."""
    lines = open(path).read().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(first))
    end = next(i for i, line in enumerate(lines) if line.startswith(last))
    body = lines[1:start] + [DEAD] + lines[end:]
    return "\n".join([lines[0], ".param vdd = 1.8"] + body) + "\n"


def run(tmp_path, deck):
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    return result.stdout + result.stderr


# -----------------------------------------------------------------------------
# schedules
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("path", SWEEPS)
def test_sweep_windows_hold_48_periods_around_the_step(path):
    windows, step, stop = sweep_schedule(path)
    assert len(windows) == 2
    (start2, end2), (start3, end3) = windows
    assert end2 - start2 == 48 and end3 - start3 == 48
    assert start2 >= 12
    assert end2 <= step - 4
    assert start3 >= step + 8
    assert stop > end3


def test_both_sweeps_share_one_schedule():
    assert sweep_schedule(SWEEPS[0]) == sweep_schedule(SWEEPS[1])


def test_sweep_schedule_misread_fails(tmp_path):
    path = tmp_path / "broken.sp"
    path.write_text("vmcsrc  mc_src  0  pwl(0 0 1 0 2 {vdd})\nlet tstop = 121*tin\n")
    with pytest.raises(AttributeError):
        sweep_schedule(str(path))


# -----------------------------------------------------------------------------
# dead outputs
# -----------------------------------------------------------------------------
@needs_ngspice
def test_window_search_on_a_dead_prescaler_prints_no_figure(tmp_path):
    deck = with_dead_prescaler(WINDOW, "vmcsrc", ".options")
    log = run(tmp_path, deck)
    assert "error: no clk edge" in log
    assert "no figures printed" in log
    assert "mc_margin_ps" not in log


@needs_ngspice
@pytest.mark.parametrize("path", SWEEPS)
def test_sweep_on_a_dead_prescaler_prints_no_figure(tmp_path, path):
    deck = with_dead_prescaler(path, "vmcsrc", ".options")
    log = run(tmp_path, deck)
    assert "fail at" in log and "pass at" not in log
    assert "no figure printed" in log
    assert "fmax_ghz =" not in log
