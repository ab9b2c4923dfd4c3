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


def step_trace(nominal, up, down, swings=None):
    segments = [(0.0, nominal), (amfm.STEPS["t_up"], up), (amfm.STEPS["t_down"], down)]
    return chirp(segments, amfm.STEPS["t_stop"], swings=swings)


def trapezoid_share(freq, step=STEP):
    """The bench's correction of a reading on a uniform step."""
    return (2 * np.pi * freq * step) ** 2 / 12


# -----------------------------------------------------------------------------
# known answers
# -----------------------------------------------------------------------------
def test_window_frequency_reads_a_known_sine():
    t, v = chirp([(0.0, 2.44e9)], 80e-9)
    assert amfm.window_frequency(t, v, (60e-9, 80e-9)) == pytest.approx(2.44e9, rel=2e-6)


def test_true_frequency_takes_out_the_trapezoidal_error():
    t, v = chirp([(0.0, 2.44e9)], 80e-9)
    share = trapezoid_share(2.44e9)
    assert amfm.true_frequency(t, v, (60e-9, 80e-9)) == pytest.approx(2.44e9 * (1 + share),
                                                                       rel=2e-6)
    # 705 ppm at 6 ps, the transformer tank's step
    assert trapezoid_share(2.44e9, 6e-12) == pytest.approx(7.05e-4, rel=2e-3)
    # steps of 1 and 3 ps alternating weigh as their mean square, 5 ps^2
    coarse = np.cumsum(np.tile([1e-12, 3e-12], 20000))
    fine = np.sin(2 * np.pi * 2.44e9 * coarse)
    read = amfm.window_frequency(coarse, fine, (20e-9, 60e-9))
    corrected = amfm.true_frequency(coarse, fine, (20e-9, 60e-9))
    assert corrected / read - 1 == pytest.approx((2 * np.pi * read) ** 2 * 5e-24 / 12, rel=2e-2)


def test_tank_figures_known_answer():
    steps = step_trace(2.44e9, 2.4403e9, 2.4377e9, swings=[0.6, 0.7, 0.45])
    values = amfm.tank_figures(steps)
    share = trapezoid_share(2.44e9)
    assert values["shift_up"] == pytest.approx(0.3e6 * (1 + share), abs=2e3)
    assert values["shift_down"] == pytest.approx(-2.3e6, abs=2e3)
    assert values["shift"] == pytest.approx(-2.3e6, abs=2e3)
    assert values["f_chan"] == pytest.approx(2.44e9 * (1 + share), rel=2e-6)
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
    base = {"f_chan": 2.44e9,
            "shift_up": 0.3e6, "shift_down": -2.3e6, "shift": -2.3e6,
            "swing_nominal": 0.6, "swing_up": 0.7, "swing_down": 0.45,
            "step": 6e-12, "split": split_of(-2.1e6)}
    plain = dict(base, shift_up=1.2e6, shift_down=-9.2e6, shift=-9.2e6, split=split_of(-8e6),
                 step=2e-12)
    search = {"band": 13, "vctrl": 0.8696, "vmid": 0.898, "tried": [13, 14], "kvco": 39e6,
              "f_b00": 2.53e9, "f_b31": 2.37e9}
    lines = amfm.figure_lines({"xfmr": base, "plain": plain}, search, 12.0)
    assert lines[0] == "ratio = 0.2500"
    assert "band = 13" in lines
    assert "vctrl_v = 0.8696" in lines
    assert "bands_tried = 2" in lines
    assert "f_b31_xfmr_ghz = 2.370000" in lines
    assert "kvco_xfmr_mhz_v = 39.000" in lines
    assert "shift_down_plain_mhz = -9.2000" in lines
    assert "split_pair_drain_down_xfmr_mhz = -2.1000" in lines
    assert "split_prescaler_up_plain_mhz = 0.0000" in lines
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
    up_larger = step_trace(2.44e9, 2.444e9, 2.439e9)
    down_larger = step_trace(2.44e9, 2.441e9, 2.435e9)
    assert amfm.tank_figures(up_larger)["shift"] == pytest.approx(4e6, abs=5e3)
    assert amfm.tank_figures(down_larger)["shift"] == pytest.approx(-5e6, abs=5e3)


# -----------------------------------------------------------------------------
# inputs that must fail
# -----------------------------------------------------------------------------
def test_plain_tank_that_does_not_move_fails():
    with pytest.raises(measure.MeasureError):
        amfm.shift_ratio(-2.3e6, 0.0)


def test_dead_window_fails():
    t, v = step_trace(2.44e9, 2.441e9, 2.439e9)
    v = np.where((t > 100e-9) & (t < 150e-9), 0.0, v)
    with pytest.raises(measure.MeasureError):
        amfm.tank_figures((t, v))


def test_unsettled_window_fails():
    # the down step's frequency still drifts by 0.3 MHz inside its window
    late = amfm.WINDOWS["down"][0] + 5e-9
    segments = [(0.0, 2.44e9), (amfm.STEPS["t_up"], 2.441e9), (amfm.STEPS["t_down"], 2.4377e9),
                (late, 2.438e9)]
    steps = chirp(segments, amfm.STEPS["t_stop"])
    with pytest.raises(measure.MeasureError, match="not settled"):
        amfm.tank_figures(steps)


def test_decaying_or_growing_swing_fails():
    t, v = step_trace(2.44e9, 2.441e9, 2.439e9)
    for rate in (-2e7, 2e7):
        scaled = v * np.exp(rate * np.clip(t - 120e-9, 0.0, None))
        with pytest.raises(measure.MeasureError, match="swing moves"):
            amfm.tank_figures((t, scaled))


def test_ringing_below_the_swing_floor_fails():
    with pytest.raises(measure.MeasureError, match="not running"):
        amfm.case_frequency(chirp([(0.0, 2.37e9)], amfm.STEPS["t_end"], amplitude=1e-3))


def test_short_trace_fails():
    steps = step_trace(2.44e9, 2.441e9, 2.439e9)
    t, v = steps[0][:1000], steps[1][:1000]
    with pytest.raises(measure.MeasureError):
        amfm.tank_figures((t, v))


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
                               for name in ("vco_core", "vco_tune", "vco_tune_plain", "div23")))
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
# band and lock voltage
# -----------------------------------------------------------------------------
def bank(code, top=2.62e9, unit=0.012):
    """A bank whose capacitance rises by one unit a code, so 1/f^2 is linear."""
    return top / np.sqrt(1 + unit * np.asarray(code, dtype=float))


def test_nearest_band_known_answer_in_both_directions():
    measured = np.array(amfm.SEARCH_BANDS)
    for band in (0, 4, 13, 24, 31):
        target = bank(band)
        assert amfm.nearest_band(measured, bank(measured), target) == band
        # the same bank with the codes reversed, frequency rising with the code
        assert amfm.nearest_band(measured, bank(31 - measured), target) == 31 - band


def test_nearest_band_rejects_bad_bands():
    with pytest.raises(measure.MeasureError):
        amfm.nearest_band([0, 31], bank([0, 31]), 2.44e9)
    with pytest.raises(measure.MeasureError):
        amfm.nearest_band([0, 15, 31], [2.6e9, 2.2e9, 2.4e9], 2.44e9)
    with pytest.raises(measure.MeasureError):
        amfm.nearest_band([0, 15, 31], [2.6e9, -2.4e9, 2.2e9], 2.44e9)


def test_lock_voltage_known_answer():
    volts = np.array([0.75, 0.9, 1.05])
    curve = [-8e6, 40e6, 2.404e9]
    freqs = np.polyval(curve, volts)
    vctrl, kvco = amfm.lock_voltage(volts, freqs, 2.44e9)
    assert np.polyval(curve, vctrl) == pytest.approx(2.44e9, rel=1e-9)
    assert kvco == pytest.approx(2 * curve[0] * vctrl + curve[1], rel=1e-6)
    # a target just past the highest point is still reached
    high, _ = amfm.lock_voltage(volts, freqs, np.polyval(curve, 1.1))
    assert high == pytest.approx(1.1, abs=1e-3)


def test_lock_voltage_fails_out_of_reach_or_falling():
    volts = np.array([0.75, 0.9, 1.05])
    rising = 2.40e9 + 40e6 * volts
    with pytest.raises(measure.MeasureError):
        amfm.lock_voltage(volts, rising, 2.50e9)
    with pytest.raises(measure.MeasureError):
        amfm.lock_voltage(volts, rising[::-1], 2.436e9)
    with pytest.raises(measure.MeasureError):
        amfm.lock_voltage(volts[::-1], rising, 2.436e9)


def test_next_band_steps_towards_vmid_in_both_directions():
    spacing, kvco, vmid = 4e6, 40e6, 0.9
    # half a band step is 0.05 V
    assert amfm.next_band(13, 0.94, vmid, kvco, spacing, rising=False) is None
    assert amfm.next_band(13, 0.86, vmid, kvco, spacing, rising=False) is None
    # a high lock voltage asks for a faster band: a lower code where f falls with it
    assert amfm.next_band(13, 0.97, vmid, kvco, spacing, rising=False) == 12
    assert amfm.next_band(13, 0.83, vmid, kvco, spacing, rising=False) == 14
    assert amfm.next_band(13, 0.97, vmid, kvco, spacing, rising=True) == 14
    assert amfm.next_band(0, 0.97, vmid, kvco, spacing, rising=False) is None
    assert amfm.next_band(31, 0.83, vmid, kvco, spacing, rising=False) is None


def stub_search(monkeypatch, table):
    """search around run_cases that reads frequencies from table(band, vctrl)."""
    calls = []

    def cases(root, header, netlist, folder, tank, tag, cases):
        calls.append((tank, tag, list(cases)))
        return [table(band, volts) for band, volts in cases], 0.9
    monkeypatch.setattr(amfm, "run_cases", cases)
    return calls


def test_search_takes_the_band_nearest_vmid(monkeypatch):
    # Kvco 40 MHz/V; band 13 locks 0.025 V below vmid
    calls = stub_search(monkeypatch, lambda band, volts: bank(band) + 40e6 * (volts - 0.9))
    target = bank(13) + 40e6 * (0.875 - 0.9)
    found = amfm.search("root", "header", "netlist", "folder", 1.8, target)
    assert found["band"] == 13
    assert found["vctrl"] == pytest.approx(0.875, abs=1e-4)
    assert found["tried"] == [13]
    assert found["f_b00"] == bank(0) and found["f_b31"] == bank(31)
    assert [call[2][0][0] for call in calls] == [0, 13]


def test_search_moves_a_band_when_the_lock_voltage_lies_far_from_vmid(monkeypatch):
    # bands 13 and 14 run 0.7 of a band step fast, which the end bands cannot see
    step = bank(13) - bank(14)
    offset = lambda band: 0.7 * step if band in (13, 14) else 0.0
    calls = stub_search(monkeypatch,
                        lambda band, volts: bank(band) + offset(band) + 40e6 * (volts - 0.9))
    found = amfm.search("root", "header", "netlist", "folder", 1.8, bank(13))
    assert found["tried"] == [13, 14]
    assert found["band"] == 14
    assert found["vctrl"] == pytest.approx(0.9 + 0.3 * step / 40e6, abs=1e-4)
    assert len(calls) == 3


def test_search_fails_outside_the_compliance(monkeypatch):
    stub_search(monkeypatch, lambda band, volts: bank(band) + 400e6 * (volts - 0.9))
    with pytest.raises(amfm.BenchError):
        amfm.search("root", "header", "netlist", "folder", 1.8, bank(31) - 250e6)


# -----------------------------------------------------------------------------
# schedule and time steps
# -----------------------------------------------------------------------------
def test_every_window_follows_its_step_by_the_settling():
    starts = [0.0, amfm.STEPS["t_up"], amfm.STEPS["t_down"]]
    ends = starts[1:] + [amfm.STEPS["t_stop"]]
    settling = [45e-9, 40e-9, 40e-9]
    for name, start, end, settle in zip(amfm.WINDOWS, starts, ends, settling):
        window = amfm.WINDOWS[name]
        assert window[0] - start >= settle - 1e-15, name
        assert window[1] == pytest.approx(end), name
    assert amfm.STEPS["t_back"] >= amfm.STEPS["t_stop"]
    assert amfm.END_WINDOW[0] >= 25e-9 - 1e-15
    assert amfm.END_WINDOW[1] == pytest.approx(amfm.STEPS["t_end"])


def setup_param(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == ".param" and words[1] == name:
            return float(words[3])
    raise AssertionError("no %s in %s" % (name, path))


def test_setup_holds_fifty_steps_a_cycle(tmp_path):
    path = tmp_path / "amfm_setup.spice"
    for tank, ladder in amfm.STEP_LADDER.items():
        amfm.write_setup(str(path), "header.spice", "cells.spice", tank)
        assert setup_param(path, "h_max") == ladder[0]
        # highest frequency a run reads, band 0 at ff_cold; a finer step only follows a stop
        assert all(1 / (2.78e9 * step) >= 50 for step in ladder)
        assert list(ladder) == sorted(ladder, reverse=True)
        assert ladder[-1] >= 2e-12
        amfm.write_setup(str(path), "header.spice", "cells.spice", tank, ladder[-1])
        assert setup_param(path, "h_max") == ladder[-1]


def test_setup_writes_the_band_bits_and_cases(tmp_path):
    path = tmp_path / "amfm_setup.spice"
    amfm.write_setup(str(path), "header.spice", "cells.spice", "xfmr", band=13, vctrl=0.8696)
    bits = [setup_param(path, "bit%d" % k) for k in range(5)]
    assert bits == [1, 0, 1, 1, 0]
    assert setup_param(path, "cases") == 0
    assert setup_param(path, "v_ctl") == pytest.approx(0.8696)
    assert setup_param(path, "tail_step") == amfm.TAIL_STEP
    amfm.write_setup(str(path), "header.spice", "cells.spice", "xfmr", cases=[(0, 0.9), (31, 0.9)])
    assert setup_param(path, "cases") == 2
    assert setup_param(path, "tail_step") == 0
    assert "case_band1 = 31 case_vctrl1 = 0.9" in path.read_text()
    with pytest.raises(amfm.BenchError):
        amfm.write_setup(str(path), "header.spice", "cells.spice", "xfmr", cases=[(0, 0.9)] * 4)


# -----------------------------------------------------------------------------
# a run that stops on its time step
# -----------------------------------------------------------------------------
def stub_tank_run(monkeypatch, tmp_path, failures):
    """run_tank around a simulator that fails with the given messages, then runs."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(open(os.path.join(root, "analog", name + ".spice")).read()
                               for name in ("vco_core", "vco_tune", "vco_tune_plain", "div23")))
    steps = []
    messages = list(failures)

    def simulate(deck, folder, log_name=None):
        steps.append(setup_param(tmp_path / "plain_steps" / "amfm_setup.spice", "h_max"))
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
    values = amfm.run_tank(root, "header.spice", netlist, str(tmp_path), "plain", 13, 0.87)
    assert steps == list(amfm.STEP_LADDER["plain"])
    assert values["step"] == amfm.STEP_LADDER["plain"][-1]


def test_first_step_that_runs_is_kept(monkeypatch, tmp_path):
    root, netlist, steps = stub_tank_run(monkeypatch, tmp_path, [])
    values = amfm.run_tank(root, "header.spice", netlist, str(tmp_path), "plain", 13, 0.87)
    assert steps == [amfm.STEP_LADDER["plain"][0]]
    assert values["step"] == amfm.STEP_LADDER["plain"][0]


def test_other_failures_and_a_stop_at_the_finest_step_fail(monkeypatch, tmp_path):
    root, netlist, steps = stub_tank_run(monkeypatch, tmp_path, ["singular matrix"])
    with pytest.raises(spice.SimulationError):
        amfm.run_tank(root, "header.spice", netlist, str(tmp_path), "plain", 13, 0.87)
    assert len(steps) == 1
    stop = "doAnalyses: TRAN:  Timestep too small"
    root, netlist, steps = stub_tank_run(monkeypatch, tmp_path, [stop, stop])
    with pytest.raises(spice.SimulationError):
        amfm.run_tank(root, "header.spice", netlist, str(tmp_path), "plain", 13, 0.87)
    assert steps == list(amfm.STEP_LADDER["plain"])
