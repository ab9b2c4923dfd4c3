# -----------------------------------------------------------------------------
# test_modelsim.py   Known answers for the loop model's runner
# -----------------------------------------------------------------------------
import os
import shutil

import numpy as np
import pytest

from pllsim import modelsim

FREF = 100e6
RATIO = 24 + 6710886 / 2 ** 24
CASES = os.path.join(os.path.dirname(__file__), "cases")
PROVISIONAL = os.path.join(CASES, "model_tt_provisional.params")


def edges(count, ppm=0.0, start=0.0):
    """Reference edges and VCO phases for a constant frequency error."""
    times = start + (np.arange(count) + 0.5) / FREF
    phases = 1000.0 + np.arange(count) * RATIO * (1 + ppm * 1e-6)
    return times, phases


# ten-cycle windows
def test_ten_cycle_known_answer_and_sign():
    times, phases = edges(50, ppm=5.0)
    starts, errors = modelsim.ten_cycle_errors(times, phases, FREF, RATIO)
    assert starts.size == 40
    assert np.allclose(errors, 5.0, atol=1e-6)
    times, phases = edges(50, ppm=-5.0)
    _, errors = modelsim.ten_cycle_errors(times, phases, FREF, RATIO)
    assert np.allclose(errors, -5.0, atol=1e-6)


def test_ten_cycle_tells_ten_from_twenty_ppm():
    times, phases = edges(50, ppm=20.0)
    _, errors = modelsim.ten_cycle_errors(times, phases, FREF, RATIO)
    assert np.allclose(errors, 20.0, atol=1e-6)


def test_ten_cycle_windows_skip_a_gap():
    times, phases = edges(40)
    times[20:] += 1e-3
    starts, _ = modelsim.ten_cycle_errors(times, phases, FREF, RATIO)
    assert starts.size == 20
    assert np.count_nonzero(starts < 1e-3) == 10


def test_ten_cycle_garbled_input_fails():
    times, phases = edges(30)
    with pytest.raises(modelsim.ModelError):
        modelsim.ten_cycle_errors(times[:-1], phases, FREF, RATIO)
    with pytest.raises(modelsim.ModelError):
        modelsim.ten_cycle_errors(times[::-1], phases, FREF, RATIO)
    with pytest.raises(modelsim.ModelError):
        modelsim.ten_cycle_errors(times, phases, 0.0, RATIO)


# settling
def test_settle_known_answer():
    starts = np.arange(2000) / FREF
    errors = np.where(starts < 3e-6, 50.0, 2.0)
    assert modelsim.settle_time(starts, errors, 0.0, starts[-1]) == pytest.approx(3e-6, abs=1e-9)


def test_settle_waits_for_the_last_excursion_in_either_order():
    starts = np.arange(2000) / FREF
    errors = np.full(2000, 1.0)
    errors[100] = 30.0
    errors[700] = -12.0
    assert modelsim.settle_time(starts, errors, 0.0, starts[-1]) == pytest.approx(7.01e-6)
    errors[100], errors[700] = -12.0, 30.0
    assert modelsim.settle_time(starts, errors, 0.0, starts[-1]) == pytest.approx(7.01e-6)


def test_settle_counts_from_its_origin():
    starts = 5e-6 + np.arange(2000) / FREF
    errors = np.where(starts < 9e-6, -40.0, 0.5)
    assert modelsim.settle_time(starts, errors, 5e-6, starts[-1]) == pytest.approx(4e-6, abs=1e-9)


def test_settle_never_settled_or_short_run_fails():
    starts = np.arange(2000) / FREF
    with pytest.raises(modelsim.ModelError):
        modelsim.settle_time(starts, np.full(2000, 11.0), 0.0, starts[-1])
    with pytest.raises(modelsim.ModelError):
        modelsim.settle_time(starts[:500], np.zeros(500), 0.0, starts[499])


# floor
def test_floor_known_answer():
    errors = np.tile([3.0, -3.0, 4.0, -4.0], 60)
    assert modelsim.floor_ppm(errors) == pytest.approx(np.sqrt(12.5))
    assert modelsim.floor_ppm(2 * errors) == pytest.approx(2 * np.sqrt(12.5))


def test_floor_too_few_or_garbled_fails():
    with pytest.raises(modelsim.ModelError):
        modelsim.floor_ppm(np.ones(199))
    errors = np.ones(300)
    errors[5] = np.nan
    with pytest.raises(modelsim.ModelError):
        modelsim.floor_ppm(errors)


# log
def write_log(path, scenario="relock", cold_settle=40e-6, wake_settle=3e-6, end=True):
    """A relock log with a loop that is 100 ppm off until its settling times."""
    lines = ["S scenario %s" % scenario, "S channel 19", "S fref 1.000000000e+08",
             "S frac 6710886"]
    run_at, standby_at, wake_at, stop_at = 1e-6, 80e-6, 1.08e-3, 1.1e-3
    lines.append("E run %.15e 0" % run_at)
    phase = 0.0
    segments = ((run_at, standby_at, run_at + cold_settle), (wake_at, stop_at, wake_at + wake_settle))
    for first, last, settled in segments:
        t = (np.floor(first * FREF) + 0.5) / FREF
        while t < last:
            lines.append("R %.15e %.10f 0.9 1" % (t, phase))
            phase += RATIO * (1 + (100e-6 if t < settled else 1e-6))
            t += 1 / FREF
        if first == run_at:
            lines.append("E cold_end %.15e 1" % (40e-6))
            lines.append("E standby %.15e 0" % standby_at)
            lines.append("E wake %.15e 0" % wake_at)
    if end:
        lines.append("E end %.15e 0" % stop_at)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_relock_known_answer(tmp_path):
    path = str(tmp_path / "relock.log")
    write_log(path)
    figures = modelsim.measure_relock(modelsim.parse_log(path))
    # the first settled window starts on the first edge after the settling time
    assert figures["coldlock_us"] == pytest.approx(40.005, abs=1e-3)
    assert figures["relock_us"] == pytest.approx(3.005, abs=1e-3)
    write_log(path, wake_settle=6e-6)
    figures = modelsim.measure_relock(modelsim.parse_log(path))
    assert figures["relock_us"] == pytest.approx(6.005, abs=1e-3)


def test_log_cut_short_or_garbled_fails(tmp_path):
    path = str(tmp_path / "relock.log")
    write_log(path, end=False)
    with pytest.raises(modelsim.ModelError):
        modelsim.parse_log(path)
    write_log(path)
    with open(path, "a") as handle:
        handle.write("R 1.0e-3 12.5 0.9\n")
    with pytest.raises(modelsim.ModelError):
        modelsim.parse_log(path)
    with pytest.raises(modelsim.ModelError):
        modelsim.parse_log(str(tmp_path / "missing.log"))


def test_log_without_a_mark_fails(tmp_path):
    path = str(tmp_path / "relock.log")
    write_log(path)
    text = open(path).read().replace("E wake", "E woke")
    open(path, "w").write(text)
    with pytest.raises(modelsim.ModelError):
        modelsim.measure_relock(modelsim.parse_log(path))


# model under Verilator
@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    return modelsim.build(str(tmp_path_factory.mktemp("model")))


def test_phase_step_known_answer_and_sign(binary, tmp_path):
    late = modelsim.run(binary, PROVISIONAL, "phase_step", str(tmp_path), band=15,
                        vctrl0=0.96, step_s=3e-9, cycles=30)
    assert late["time_error_s"][0] == pytest.approx(3e-9, abs=20e-12)
    early = modelsim.run(binary, PROVISIONAL, "phase_step", str(tmp_path), band=15,
                         vctrl0=0.96, step_s=-1.5e-9, cycles=30)
    assert early["time_error_s"][0] == pytest.approx(-1.5e-9, abs=20e-12)
    # a late divider pumps up, an early one down
    assert late["vctrl_v"][3] > 0.96 + 0.05
    assert early["vctrl_v"][3] < 0.96 - 0.02
    # the loop pulls the error towards the pump's static offset
    assert np.mean(late["time_error_s"][20:30]) < 2.5e-9


def test_phase_step_restart_starts_the_modulator_from_reset(binary, tmp_path):
    # channel 19 (0.4): ten periods of the reset ratio and code 0, then the
    # sequence of a modulator fresh from reset
    fresh = modelsim.run(binary, PROVISIONAL, "phase_step", str(tmp_path / "fresh"), band=15,
                         vctrl0=0.96, step_s=-1e-9, cycles=20, restart=True)
    codes = modelsim.parse_log(fresh["log"])["div_code"][-20:]
    assert fresh["ratio"][1:16].tolist() == [24] * 10 + [25, 25, 23, 25, 24]
    assert codes[:10].tolist() == [0] * 10
    assert codes[10] != 0
    running = modelsim.run(binary, PROVISIONAL, "phase_step", str(tmp_path / "running"),
                           band=15, vctrl0=0.96, step_s=-1e-9, cycles=20)
    assert running["ratio"][1:11].tolist() != [24] * 10


def test_model_check_stops_the_run(binary, tmp_path):
    # a filter preset above the supply trips the rail check
    with pytest.raises(modelsim.ModelError, match="rails"):
        modelsim.run(binary, PROVISIONAL, "phase_step", str(tmp_path), vctrl0=2.5, cycles=5)


def broken(tmp_path, old, new):
    text = open(PROVISIONAL).read()
    assert old in text
    path = str(tmp_path / "broken.params")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ("rpark       5e3\n", ""),                                  # missing key
    ("rpark       5e3\n", "rpark       5e3\nrzero 1\n"),        # unknown key
    ("vco_start   0.3e-6", "vco_start   0.3u"),                 # not a number
    ("vgrid       7 0.45", "vgrid       8 0.45"),               # count against points
])
def test_bad_parameter_file_fails(binary, tmp_path, old, new):
    with pytest.raises(modelsim.ModelError):
        modelsim.run(binary, broken(tmp_path, old, new), "phase_step", str(tmp_path),
                     cycles=5)


def test_short_band_line_fails(binary, tmp_path):
    text = open(PROVISIONAL).read().splitlines()
    index = next(i for i, line in enumerate(text) if line.startswith("band        7"))
    text[index] = " ".join(text[index].split()[:-1])
    path = str(tmp_path / "short.params")
    open(path, "w").write("\n".join(text) + "\n")
    with pytest.raises(modelsim.ModelError):
        modelsim.run(binary, path, "phase_step", str(tmp_path), cycles=5)


def test_unknown_scenario_or_missing_file_fails(binary, tmp_path):
    with pytest.raises(modelsim.ModelError):
        modelsim.run(binary, PROVISIONAL, "warmup", str(tmp_path))
    with pytest.raises(modelsim.ModelError):
        modelsim.run(binary, str(tmp_path / "none.params"), "phase_step", str(tmp_path))
