# -----------------------------------------------------------------------------
# test_modelsim.py   Known answers for the loop model's runner
# -----------------------------------------------------------------------------
import os
import shutil

import numpy as np
import pytest

from pllsim import fit
from pllsim import modelsim
from pllsim import spur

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


def test_anchor_count_is_read_and_refused_under_the_ideal_dac(tmp_path):
    path = str(tmp_path / "anchors.log")
    write_log(path, scenario="floor")
    text = open(path).read()
    for count, ideal, allowed in ((0, True, True), (3, False, True), (3, True, False)):
        open(path, "w").write(text.replace("E end", "E anchors 1.1e-03 %d\nE end" % count))
        trace = modelsim.parse_log(path)
        if allowed:
            assert modelsim.anchors(trace, ideal) == count
        else:
            with pytest.raises(modelsim.ModelError, match="ideal"):
                modelsim.anchors(trace, ideal)
    open(path, "w").write(text)
    with pytest.raises(modelsim.ModelError):
        modelsim.anchors(modelsim.parse_log(path), False)
    open(path, "w").write(text.replace("E end", "E anchors 1.1e-03 2.5\nE end"))
    with pytest.raises(modelsim.ModelError):
        modelsim.anchors(modelsim.parse_log(path), False)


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


# DAC table in the model
ONE_POLARITY = os.path.join(CASES, "model_tt_one_polarity.params")


def variant(tmp_path, name, **changes):
    values = fit.read_params(ONE_POLARITY)
    values.update(changes)
    path = str(tmp_path / ("%s.params" % name))
    fit.write_params(path, values)
    return path


def locked_delay(binary, params, folder, ideal=False):
    """Mean divider edge after the reference edge over the locked floor windows."""
    result = modelsim.run(binary, params, "floor", folder, ideal=ideal)
    trace = modelsim.parse_log(result["log"])
    start = modelsim.event_time(trace, "floor")
    return float(np.mean(trace["div_error"][trace["div_time"] > start])), result


def test_lock_point_carries_the_table_charge_at_the_window(binary, tmp_path):
    values = fit.read_params(ONE_POLARITY)
    fvco = fit.channel_target(19)
    delay, result = locked_delay(binary, ONE_POLARITY, str(tmp_path / "one"))
    assert delay == pytest.approx(spur.lock_delay(values, fvco), abs=20e-12)
    assert result["anchors"] == 0

    # twice the charge of every code moves the edge by the code-0 charge over Icp
    doubled = variant(tmp_path, "doubled", dac_charge=2 * values["dac_charge"])
    later, _ = locked_delay(binary, doubled, str(tmp_path / "doubled"))
    code0 = values["dac_charge"][128] / (fvco * values["dac_period"]) / values["icp_up"]
    assert later - delay == pytest.approx(code0, rel=0.05)


def test_node_slope_scales_the_charge_with_its_sign(binary, tmp_path):
    values = fit.read_params(ONE_POLARITY)
    fvco = fit.channel_target(19)
    code0 = values["dac_charge"][128] / (fvco * values["dac_period"]) / values["icp_up"]
    plain, _ = locked_delay(binary, ONE_POLARITY, str(tmp_path / "plain"))
    shifted = {}
    for sign in (1, -1):
        path = variant(tmp_path, "slope%d" % sign, dac_vtable=0.4, dac_slope=sign * 0.4)
        shifted[sign], result = locked_delay(binary, path, str(tmp_path / ("s%d" % sign)))
        vctrl = float(np.mean(modelsim.parse_log(result["log"])["div_vctrl"][-100:]))
        expected = sign * 0.4 * (vctrl - 0.4) * code0
        assert shifted[sign] - plain == pytest.approx(expected, rel=0.1)


def test_ideal_dac_ignores_the_table_inside_its_end_codes(binary, tmp_path):
    values = fit.read_params(ONE_POLARITY)
    codes = np.arange(256)
    # twelve LSB of bow, zero at both end codes, still rising
    bow = np.sin(np.pi * codes / 255)
    bow[-1] = 0.0
    bowed = values["dac_charge"] + 12 * fit.mean_lsb(values["dac_charge"]) * bow
    path = variant(tmp_path, "bowed", dac_charge=bowed)
    line = variant(tmp_path, "line")
    runs = {}
    for name, params, ideal in (("line", line, True), ("bowed", path, True),
                                ("table", path, False)):
        runs[name] = modelsim.run(binary, params, "floor", str(tmp_path / name), ideal=ideal)
    log = {name: modelsim.parse_log(run["log"]) for name, run in runs.items()}
    np.testing.assert_array_equal(log["line"]["div_error"], log["bowed"]["div_error"])
    assert runs["bowed"]["floor_ppm"] == runs["line"]["floor_ppm"]
    # the bow reaches the loop through the code
    assert not np.array_equal(log["table"]["div_error"], log["bowed"]["div_error"])


def test_ideal_dac_follows_the_exact_error(binary, tmp_path):
    # the code is within one LSB of 64 e, so the ideal and real windows agree
    # to within that, and the edge time errors by well under one LSB charge
    real, _ = locked_delay(binary, ONE_POLARITY, str(tmp_path / "real"))
    ideal, result = locked_delay(binary, ONE_POLARITY, str(tmp_path / "ideal"), ideal=True)
    lsb_time = 1 / (64 * fit.channel_target(19))
    assert abs(ideal - real) < lsb_time
    assert result["anchors"] == 0
    with pytest.raises(modelsim.ModelError):
        modelsim.run(binary, ONE_POLARITY, "floor", str(tmp_path / "both"), dac=False, ideal=True)


@pytest.mark.parametrize("edit", ["drop", "falling", "nan", "short", "repeat"])
def test_bad_dac_table_stops_the_model(binary, tmp_path, edit):
    lines = open(ONE_POLARITY).read().splitlines()
    rows = [i for i, line in enumerate(lines) if line.startswith("dac_charge")]
    row = lines[rows[4]].split()
    if edit == "drop":
        del lines[rows[4]]
    elif edit == "falling":
        row[5], row[6] = row[6], row[5]
        lines[rows[4]] = " ".join(row)
    elif edit == "nan":
        row[5] = "nan"
        lines[rows[4]] = " ".join(row)
    elif edit == "short":
        lines[rows[4]] = " ".join(row[:-1])
    else:
        lines.append(lines[rows[4]])
    path = str(tmp_path / "table.params")
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(modelsim.ModelError, match="dac_charge|code|number"):
        modelsim.run(binary, path, "phase_step", str(tmp_path), cycles=5)
