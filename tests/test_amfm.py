# -----------------------------------------------------------------------------
# test_amfm.py   AM-FM bench measurements
# -----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from pllsim import amfm
from pllsim import measure
from pllsim import spice
from pllsim import tanksplit

STEP = 2e-12


def chirp(segments, stop, amplitude=0.5, swings=None):
    """A sine whose frequency (and peak) jump at the given times.

    segments is a list of (start time, frequency); the phase is continuous.
    """
    t = np.arange(0.0, stop + STEP / 2, STEP)
    freq = np.zeros_like(t)
    peak = np.full_like(t, amplitude)
    for index, (start, value) in enumerate(segments):
        freq[t >= start] = value
        if swings is not None:
            peak[t > start] = swings[index]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(freq[:-1]) * STEP))
    return t, peak * np.sin(phase)


def step_trace(nominal, up, down, back, control, swings=None):
    segments = [(0.0, nominal), (amfm.STEPS["t_up"], up), (amfm.STEPS["t_down"], down),
                (amfm.STEPS["t_back"], back), (amfm.STEPS["t_ctl"], control)]
    return chirp(segments, amfm.STEPS["t_stop"], swings=swings)


def end_trace(freq):
    return chirp([(0.0, freq)], amfm.STEPS["t_end"])


# -----------------------------------------------------------------------------
# known answers
# -----------------------------------------------------------------------------
def test_window_frequency_reads_a_known_sine():
    t, v = chirp([(0.0, 2.44e9)], 80e-9)
    assert amfm.window_frequency(t, v, (60e-9, 80e-9)) == pytest.approx(2.44e9, rel=2e-6)


def test_tank_figures_known_answer():
    steps = step_trace(2.44e9, 2.4403e9, 2.4377e9, 2.44001e9, 2.444e9,
                       swings=[0.6, 0.7, 0.45, 0.6, 0.6])
    values = amfm.tank_figures(steps, end_trace(2.53e9), end_trace(2.37e9))
    assert values["shift_up"] == pytest.approx(0.3e6, abs=2e3)
    assert values["shift_down"] == pytest.approx(-2.3e6, abs=2e3)
    assert values["shift"] == pytest.approx(-2.3e6, abs=2e3)
    assert values["kvco"] == pytest.approx((2.444e9 - 2.44001e9) / amfm.DV_CTRL, rel=1e-3)
    assert values["return"] == pytest.approx(0.01e6, abs=2e3)
    assert values["f_b00"] == pytest.approx(2.53e9, rel=2e-6)
    assert values["f_b31"] == pytest.approx(2.37e9, rel=2e-6)
    assert values["swing_up"] == pytest.approx(0.7, rel=1e-3)
    assert values["swing_down"] == pytest.approx(0.45, rel=1e-3)


def test_ratio_of_known_shifts():
    assert amfm.shift_ratio(-2.3e6, -11.5e6) == pytest.approx(0.2)
    assert amfm.shift_ratio(2.3e6, -4.6e6) == pytest.approx(0.5)


def split_of(pair_down):
    step = {name: 0.0 for name in tanksplit.SHARES + ["sum", "harmonic"]}
    window = {"total": 2.3e-12, "quality": 11.0, "tail_dc": 0.55}
    return {"up": dict(step), "down": dict(step, pair_drain=pair_down, sum=pair_down),
            "windows": {"nominal": window, "up": window, "down": window}}


def test_figure_lines_print_the_ratio_and_units():
    base = {"f_chan": 2.44e9, "f_b00": 2.53e9, "f_b31": 2.37e9, "kvco": 40e6,
            "shift_up": 0.3e6, "shift_down": -2.3e6, "shift": -2.3e6, "return": 0.0,
            "swing_nominal": 0.6, "swing_up": 0.7, "swing_down": 0.45,
            "step": 6e-12, "split": split_of(-2.1e6)}
    plain = dict(base, shift_up=1.2e6, shift_down=-9.2e6, shift=-9.2e6, split=split_of(-8e6),
                 step=2e-12)
    lines = amfm.figure_lines({"xfmr": base, "plain": plain}, 12.0)
    assert lines[0] == "ratio = 0.2500"
    assert "shift_down_plain_mhz = -9.2000" in lines
    assert "kvco_xfmr_mhz_v = 40.000" in lines
    assert "split_pair_drain_down_xfmr_mhz = -2.1000" in lines
    assert "split_sum_down_plain_mhz = -8.0000" in lines
    assert "ctot_xfmr_pf = 2.3000" in lines
    assert "step_plain_ps = 2" in lines
    assert lines[-1] == "wall_s = 12"


# -----------------------------------------------------------------------------
# picking the larger shift
# -----------------------------------------------------------------------------
def test_larger_shift_in_both_orders():
    assert amfm.larger_shift(0.3e6, -2.3e6) == -2.3e6
    assert amfm.larger_shift(-2.3e6, 0.3e6) == -2.3e6
    assert amfm.larger_shift(1.2e6, -0.5e6) == 1.2e6
    assert amfm.larger_shift(-0.5e6, 1.2e6) == 1.2e6


def test_tank_shift_follows_the_larger_step():
    up_larger = step_trace(2.44e9, 2.444e9, 2.439e9, 2.44e9, 2.444e9)
    down_larger = step_trace(2.44e9, 2.441e9, 2.435e9, 2.44e9, 2.444e9)
    ends = (end_trace(2.53e9), end_trace(2.37e9))
    assert amfm.tank_figures(up_larger, *ends)["shift"] == pytest.approx(4e6, abs=2e3)
    assert amfm.tank_figures(down_larger, *ends)["shift"] == pytest.approx(-5e6, abs=2e3)


# -----------------------------------------------------------------------------
# inputs that must fail
# -----------------------------------------------------------------------------
def test_plain_tank_that_does_not_move_fails():
    with pytest.raises(measure.MeasureError):
        amfm.shift_ratio(-2.3e6, 0.0)


def test_dead_window_fails():
    t, v = step_trace(2.44e9, 2.44e9, 2.44e9, 2.44e9, 2.444e9)
    v = np.where((t > 100e-9) & (t < 150e-9), 0.0, v)
    with pytest.raises(measure.MeasureError):
        amfm.tank_figures((t, v), end_trace(2.53e9), end_trace(2.37e9))


def test_unsettled_return_fails():
    steps = step_trace(2.44e9, 2.441e9, 2.4377e9, 2.4408e9, 2.444e9)
    with pytest.raises(measure.MeasureError):
        amfm.tank_figures(steps, end_trace(2.53e9), end_trace(2.37e9))


def test_decaying_or_growing_swing_fails():
    t, v = step_trace(2.44e9, 2.44e9, 2.44e9, 2.44e9, 2.444e9)
    for rate in (-2e7, 2e7):
        scaled = v * np.exp(rate * np.clip(t - 140e-9, 0.0, None))
        with pytest.raises(measure.MeasureError, match="swing moves"):
            amfm.tank_figures((t, scaled), end_trace(2.53e9), end_trace(2.37e9))


def test_ringing_below_the_swing_floor_fails():
    with pytest.raises(measure.MeasureError, match="not running"):
        amfm.tank_figures(step_trace(2.44e9, 2.441e9, 2.438e9, 2.44e9, 2.444e9),
                          end_trace(2.53e9), chirp([(0.0, 2.37e9)], 60e-9, amplitude=1e-3))


def test_short_trace_fails():
    steps = step_trace(2.44e9, 2.44e9, 2.44e9, 2.44e9, 2.444e9)
    t, v = steps[0][:1000], steps[1][:1000]
    with pytest.raises(measure.MeasureError):
        amfm.tank_figures((t, v), end_trace(2.53e9), end_trace(2.37e9))


def test_frequency_out_of_range_fails():
    t, v = chirp([(0.0, 0.5e9)], 80e-9)
    with pytest.raises(measure.MeasureError):
        amfm.window_frequency(t, v, (60e-9, 80e-9))


def test_garbled_and_missing_traces_fail(tmp_path):
    path = tmp_path / "amfm_steps.txt"
    path.write_text("time vd\n0 0.1\n1e-12 zz\n")
    with pytest.raises(spice.SimulationError):
        amfm.read_trace(str(path))
    with pytest.raises(spice.SimulationError):
        amfm.read_trace(str(tmp_path / "none.txt"))


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert amfm.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_failed_simulation_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    header.write_text("* header\n")
    netlist.write_text("".join(open(os.path.join(root, "analog", name + ".spice")).read()
                               for name in ("vco_core", "vco_tune", "vco_tune_plain")))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

    def broken(deck, folder, log_name=None):
        raise spice.SimulationError("ngspice failed on %s" % os.path.basename(deck))
    monkeypatch.setattr(spice, "run_timed", broken)
    assert amfm.main([]) == 1
    assert "ngspice failed" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# schedule and time steps
# -----------------------------------------------------------------------------
def test_every_window_follows_its_step_by_the_settling():
    starts = [0.0, amfm.STEPS["t_up"], amfm.STEPS["t_down"], amfm.STEPS["t_back"],
              amfm.STEPS["t_ctl"]]
    ends = starts[1:] + [amfm.STEPS["t_stop"]]
    for name, start, end in zip(amfm.WINDOWS, starts, ends):
        window = amfm.WINDOWS[name]
        assert window[0] - start >= 45e-9 - 1e-15, name
        assert window[1] == pytest.approx(end), name
    assert amfm.END_WINDOW[0] >= 45e-9 - 1e-15
    assert amfm.END_WINDOW[1] == pytest.approx(amfm.STEPS["t_end"])


def setup_step(path):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == ".param" and words[1] == "h_max":
            return float(words[3])
    raise AssertionError("no h_max in %s" % path)


def test_setup_holds_fifty_steps_a_cycle(tmp_path):
    path = tmp_path / "amfm_setup.spice"
    for tank, ladder in amfm.STEP_LADDER.items():
        amfm.write_setup(str(path), "header.spice", "cells.spice", tank)
        assert setup_step(path) == ladder[0]
        # highest frequency a run reads, band 0 at ff_cold; a finer step only follows a stop
        assert all(1 / (2.78e9 * step) >= 50 for step in ladder)
        assert list(ladder) == sorted(ladder, reverse=True)
        assert ladder[-1] >= 2e-12
        amfm.write_setup(str(path), "header.spice", "cells.spice", tank, ladder[-1])
        assert setup_step(path) == ladder[-1]


# -----------------------------------------------------------------------------
# a run that stops on its time step
# -----------------------------------------------------------------------------
def stub_tank_run(monkeypatch, tmp_path, failures):
    """run_tank around a simulator that fails with the given messages, then runs."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(open(os.path.join(root, "analog", name + ".spice")).read()
                               for name in ("vco_core", "vco_tune", "vco_tune_plain")))
    steps = []
    messages = list(failures)

    def simulate(deck, folder, log_name=None):
        steps.append(setup_step(tmp_path / "plain" / "amfm_setup.spice"))
        if messages:
            raise spice.SimulationError(messages.pop(0))
        return 1.0, 1.0
    monkeypatch.setattr(spice, "run_timed", simulate)
    monkeypatch.setattr(amfm, "read_trace", lambda path: None)
    monkeypatch.setattr(spice, "read_table", lambda path, names: None)
    monkeypatch.setattr(amfm, "tank_figures", lambda *traces: {})
    monkeypatch.setattr(amfm, "split_figures", lambda *args: {})
    return root, str(netlist), steps


def test_stopped_time_step_runs_again_at_the_finer_step(monkeypatch, tmp_path):
    root, netlist, steps = stub_tank_run(
        monkeypatch, tmp_path, ["ngspice failed on x: doAnalyses: TRAN:  Timestep too small"])
    values = amfm.run_tank(root, "header.spice", netlist, str(tmp_path), "plain")
    assert steps == list(amfm.STEP_LADDER["plain"])
    assert values["step"] == amfm.STEP_LADDER["plain"][-1]


def test_first_step_that_runs_is_kept(monkeypatch, tmp_path):
    root, netlist, steps = stub_tank_run(monkeypatch, tmp_path, [])
    values = amfm.run_tank(root, "header.spice", netlist, str(tmp_path), "plain")
    assert steps == [amfm.STEP_LADDER["plain"][0]]
    assert values["step"] == amfm.STEP_LADDER["plain"][0]


def test_other_failures_and_a_stop_at_the_finest_step_fail(monkeypatch, tmp_path):
    root, netlist, steps = stub_tank_run(monkeypatch, tmp_path, ["singular matrix"])
    with pytest.raises(spice.SimulationError):
        amfm.run_tank(root, "header.spice", netlist, str(tmp_path), "plain")
    assert len(steps) == 1
    stop = "doAnalyses: TRAN:  Timestep too small"
    root, netlist, steps = stub_tank_run(monkeypatch, tmp_path, [stop, stop])
    with pytest.raises(spice.SimulationError):
        amfm.run_tank(root, "header.spice", netlist, str(tmp_path), "plain")
    assert steps == list(amfm.STEP_LADDER["plain"])
