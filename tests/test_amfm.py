# -----------------------------------------------------------------------------
# test_amfm.py   AM-FM bench measurements
# -----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from pllsim import amfm
from pllsim import measure
from pllsim import spice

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


def step_trace(nominal, up, down, back, supply, control, swings=None):
    segments = [(0.0, nominal), (amfm.STEPS["t_up"], up), (amfm.STEPS["t_down"], down),
                (amfm.STEPS["t_back"], back), (amfm.STEPS["t_sup"], supply),
                (amfm.STEPS["t_ctl"], control)]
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
    steps = step_trace(2.44e9, 2.4403e9, 2.4377e9, 2.44001e9, 2.4395e9, 2.444e9,
                       swings=[0.6, 0.7, 0.45, 0.6, 0.6, 0.6])
    values = amfm.tank_figures(steps, end_trace(2.53e9), end_trace(2.37e9))
    assert values["shift_up"] == pytest.approx(0.3e6, abs=2e3)
    assert values["shift_down"] == pytest.approx(-2.3e6, abs=2e3)
    assert values["shift"] == pytest.approx(-2.3e6, abs=2e3)
    assert values["kvco"] == pytest.approx((2.444e9 - 2.44001e9) / amfm.DV_CTRL, rel=1e-3)
    assert values["push"] == pytest.approx((2.4395e9 - 2.44001e9) / amfm.DV_SUPPLY, rel=1e-3)
    assert values["return"] == pytest.approx(0.01e6, abs=2e3)
    assert values["f_b00"] == pytest.approx(2.53e9, rel=2e-6)
    assert values["f_b31"] == pytest.approx(2.37e9, rel=2e-6)
    assert values["swing_up"] == pytest.approx(0.7, rel=1e-3)
    assert values["swing_down"] == pytest.approx(0.45, rel=1e-3)


def test_ratio_of_known_shifts():
    assert amfm.shift_ratio(-2.3e6, -11.5e6) == pytest.approx(0.2)
    assert amfm.shift_ratio(2.3e6, -4.6e6) == pytest.approx(0.5)


def test_figure_lines_print_the_ratio_and_units():
    base = {"f_chan": 2.44e9, "f_b00": 2.53e9, "f_b31": 2.37e9, "kvco": 40e6,
            "shift_up": 0.3e6, "shift_down": -2.3e6, "shift": -2.3e6, "return": 0.0,
            "push": -10e6, "swing_nominal": 0.6, "swing_up": 0.7, "swing_down": 0.45}
    plain = dict(base, shift_up=1.2e6, shift_down=-9.2e6, shift=-9.2e6)
    lines = amfm.figure_lines({"xfmr": base, "plain": plain}, 12.0)
    assert lines[0] == "ratio = 0.2500"
    assert "shift_down_plain_mhz = -9.2000" in lines
    assert "kvco_xfmr_mhz_v = 40.000" in lines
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
    up_larger = step_trace(2.44e9, 2.444e9, 2.439e9, 2.44e9, 2.44e9, 2.444e9)
    down_larger = step_trace(2.44e9, 2.441e9, 2.435e9, 2.44e9, 2.44e9, 2.444e9)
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
    t, v = step_trace(2.44e9, 2.44e9, 2.44e9, 2.44e9, 2.44e9, 2.444e9)
    v = np.where((t > 100e-9) & (t < 150e-9), 0.0, v)
    with pytest.raises(measure.MeasureError):
        amfm.tank_figures((t, v), end_trace(2.53e9), end_trace(2.37e9))


def test_unsettled_return_fails():
    steps = step_trace(2.44e9, 2.441e9, 2.4377e9, 2.4408e9, 2.44e9, 2.444e9)
    with pytest.raises(measure.MeasureError):
        amfm.tank_figures(steps, end_trace(2.53e9), end_trace(2.37e9))


def test_decaying_or_growing_swing_fails():
    t, v = step_trace(2.44e9, 2.44e9, 2.44e9, 2.44e9, 2.44e9, 2.444e9)
    for rate in (-2e7, 2e7):
        scaled = v * np.exp(rate * np.clip(t - 140e-9, 0.0, None))
        with pytest.raises(measure.MeasureError, match="swing moves"):
            amfm.tank_figures((t, scaled), end_trace(2.53e9), end_trace(2.37e9))


def test_ringing_below_the_swing_floor_fails():
    with pytest.raises(measure.MeasureError, match="not running"):
        amfm.tank_figures(step_trace(2.44e9, 2.441e9, 2.438e9, 2.44e9, 2.44e9, 2.444e9),
                          end_trace(2.53e9), chirp([(0.0, 2.37e9)], 60e-9, amplitude=1e-3))


def test_short_trace_fails():
    steps = step_trace(2.44e9, 2.44e9, 2.44e9, 2.44e9, 2.44e9, 2.444e9)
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
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

    def broken(deck, folder, log_name=None):
        raise spice.SimulationError("ngspice failed on %s" % os.path.basename(deck))
    monkeypatch.setattr(spice, "run", broken)
    assert amfm.main([]) == 1
    assert "ngspice failed" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# schedule and time steps
# -----------------------------------------------------------------------------
def test_every_window_follows_its_step_by_the_settling():
    starts = [0.0, amfm.STEPS["t_up"], amfm.STEPS["t_down"], amfm.STEPS["t_back"],
              amfm.STEPS["t_sup"], amfm.STEPS["t_ctl"]]
    ends = starts[1:] + [amfm.STEPS["t_stop"]]
    for name, start, end in zip(amfm.WINDOWS, starts, ends):
        window = amfm.WINDOWS[name]
        assert window[0] - start >= 45e-9 - 1e-15, name
        assert window[1] == pytest.approx(end), name
    assert amfm.END_WINDOW[0] >= 45e-9 - 1e-15
    assert amfm.END_WINDOW[1] == pytest.approx(amfm.STEPS["t_end"])


def test_setup_holds_fifty_steps_a_cycle(tmp_path):
    path = tmp_path / "amfm_setup.spice"
    amfm.write_setup(str(path), "header.spice", "cells.spice", "xfmr")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == ".param" and words[2] == "=":
            values[words[1]] = float(words[3])
    assert "h_max" in values
    # highest frequency a run reads, band 0 at ff_cold, and the lowest, band 31 at ss_hot
    assert 1 / (2.78e9 * values["h_max"]) >= 50
    assert 1 / (2.15e9 * values["h_max"]) <= 90
