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


# An ideal prescaler: the output halves the input until the switch time, in
# input periods, and then divides it by 3, with its phase kept. Its rising
# edges fall half an input period off the windows' bounds. Above fail_ghz the
# output holds still.
def ideal_prescaler(switch=66, fail_ghz=None):
    delay = "(time - 0.5/{fin})"
    phase = ("(%s < %d/{fin} ? pi*{fin}*%s : pi*%d + 2*pi*{fin}*(%s - %d/{fin})/3)"
             % (delay, switch, delay, switch, delay, switch))
    swing = "0.2" if fail_ghz is None else "({fin} < %g ? 0.2 : 0)" % (fail_ghz * 1e9)
    return ("vmcsrc  mc_src  0  pwl(0 0 {64/fin} 0 {64/fin+50p} {vdd})\n"
            "bmc     mc  0  v = v(mc_src)\n"
            "bprep   pre_p  0  v = 1.6 + %s*sin(%s)\n"
            "bpren   pre_n  0  v = 1.6 - %s*sin(%s)\n" % (swing, phase, swing, phase))


def sweep_schedule(path):
    """Windows, mc step and stop of a sweep deck, in input periods."""
    text = open(path).read()
    windows = [(float(start), float(end)) for start, end in
               re.findall(r"\(ta ge ([0-9.]+)\*tin\) \* \(ta lt ([0-9.]+)\*tin\)", text)]
    step = float(re.search(r"pwl\(0 0 \{([0-9.]+)/fin\}", text).group(1))
    stop = float(re.search(r"let tstop = ([0-9.]+)\*tin", text).group(1))
    return windows, step, stop


def with_prescaler(path, first, last, prescaler):
    """The deck with the lines from first up to last replaced by a stand-in."""
    lines = open(path).read().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(first))
    end = next(i for i, line in enumerate(lines) if line.startswith(last))
    body = lines[1:start] + [prescaler] + lines[end:]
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
    deck = with_prescaler(WINDOW, "vmcsrc", ".options", DEAD)
    log = run(tmp_path, deck)
    assert "error: no clk edge" in log
    assert "no figures printed" in log
    assert "mc_margin_ps" not in log


@needs_ngspice
@pytest.mark.parametrize("path", SWEEPS)
def test_sweep_on_a_dead_prescaler_prints_no_figure(tmp_path, path):
    deck = with_prescaler(path, "vmcsrc", ".options", DEAD)
    log = run(tmp_path, deck)
    assert "fail at" in log and "pass at" not in log
    assert "no figure printed" in log
    assert "fmax_ghz =" not in log


# -----------------------------------------------------------------------------
# ideal prescaler
# -----------------------------------------------------------------------------
@needs_ngspice
@pytest.mark.parametrize("path, top", list(zip(SWEEPS, (4.0, 4.5))))
def test_sweep_passes_an_ideal_prescaler_to_its_end(tmp_path, path, top):
    log = run(tmp_path, with_prescaler(path, "vmcsrc", ".options", ideal_prescaler()))
    assert "fail at" not in log
    assert float(re.search(r"fmax_ghz = ([0-9.eE+-]+)", log).group(1)) == pytest.approx(top)


@needs_ngspice
def test_sweep_stops_at_the_first_failure(tmp_path):
    prescaler = ideal_prescaler(fail_ghz=3.55)
    log = run(tmp_path, with_prescaler(SWEEPS[1], "vmcsrc", ".options", prescaler))
    assert "pass at 3.5 GHz" in log and "fail at 3.6 GHz" in log
    assert float(re.search(r"fmax_ghz = ([0-9.eE+-]+)", log).group(1)) == pytest.approx(3.5)


@needs_ngspice
def test_sweep_fails_a_late_modulus_switch(tmp_path):
    log = run(tmp_path, with_prescaler(SWEEPS[1], "vmcsrc", ".options", ideal_prescaler(80)))
    assert "pass at" not in log
    assert "fmax_ghz =" not in log
