# -----------------------------------------------------------------------------
# test_loop.py   Loop bench: inputs, netlists and edge timing
# -----------------------------------------------------------------------------
import os
import shutil

import numpy as np
import pytest

from pllsim import loop, measure, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def square(t, period, delay, vdd=1.8):
    phase = ((t - delay) % period) / period
    return np.where(phase < 0.5, vdd, 0.0)


# bad input
def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main(["--root", ROOT]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert loop.main(["--root", ROOT]) == 1
    assert "absent.spice" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time vd\n0 1\n1e-9 oops\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(str(path), ["time", "vd"])
    path.write_text("time vd\n0 1\n1e-9 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(str(path), ["time", "v(vctrl)"])
    with pytest.raises(spice.SimulationError):
        spice.read_table(str(tmp_path / "absent.txt"), ["time"])


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time vd v(vctrl)\n0 1 0.5\n1e-9 2 0.6\n")
    table = spice.read_table(str(path), ["time", "v(vctrl)"])
    assert list(table["v(vctrl)"]) == [0.5, 0.6]


# divider edge after reference edge
@pytest.mark.parametrize("lag", [1.2e-9, -0.4e-9])
def test_edge_delay_sign(lag):
    t = np.arange(0, 1e-6, 5e-12)
    ref = square(t, 10e-9, 3e-9)
    div = square(t, 10e-9, 3e-9 + lag)
    delay = loop.edges_delay(t, ref, div, 1.8, 0.1e-6, 0.9e-6)
    assert delay == pytest.approx(lag, abs=10e-12)


def test_edge_delay_without_divider_fails():
    t = np.arange(0, 1e-6, 5e-12)
    with pytest.raises(loop.BenchError):
        loop.edges_delay(t, square(t, 10e-9, 0), np.zeros_like(t), 1.8, 0.1e-6, 0.9e-6)


# netlists
class Args:
    channel = 19
    behav = False
    stop_us = 3.0
    step_ns = -1.0
    plot = ""
    root = ROOT


def setting_for(monkeypatch, tmp_path, behav=False):
    for name in ("header", "netlist"):
        (tmp_path / (name + ".spice")).write_text("*\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    args = Args()
    args.behav = behav
    return loop.ChannelRun(args)


@pytest.mark.parametrize("phase, edge", [(-1.75e-9, 47.75e-9), (1.8e-9, 49.5e-9),
                                         (-2.45e-9, 47.05e-9), (-6.5e-9, 49.5e-9)])
def test_loop_closes_before_the_first_compared_pair(monkeypatch, tmp_path, phase, edge):
    setting = setting_for(monkeypatch, tmp_path)
    setting.phase = phase
    assert loop.loop_close(setting) == pytest.approx(edge, abs=1e-13)


def test_step_sets_the_reference_phase(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path)
    assert setting.phase == pytest.approx(-0.2e-9)
    assert loop.first_pair(setting) == pytest.approx((49.8e-9, 50e-9))
    assert loop.loop_close(setting) == pytest.approx(49.3e-9)
    assert loop.sequence(setting, 0.9)["ref_start"] == pytest.approx(47.3e-9)


def test_channel_ratio(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path)
    assert setting.frac == 6710886
    assert setting.target == pytest.approx(2.44e9, abs=3.0)


def test_behavioural_blocks_take_the_cell_names(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path, True)
    (tmp_path / "netlist.spice").write_text(".subckt bias vdd vss\n.ends bias\n"
                                            ".subckt lpf in out\n.ends lpf\n")
    text = loop.behavioural_blocks(setting)
    assert ".subckt bias_transistor vdd vss" in text and ".ends lpf_transistor" in text
    assert text.count(".subckt bias") == 1
    assert "blocks_b.spice" in text
    with open(os.path.join(ROOT, "behav", "blocks_b.spice")) as handle:
        stand_ins = handle.read()
    for cell in loop.CELLS:
        assert ".subckt %s " % cell in stand_ins


def test_parameter_file(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path)
    text = loop.params_text(setting, "settle", {"band": 16, "fit_a": -1.5e8},
                            {"settle_stop": 3e-6}, ['.model logic_cosim d_cosim'])
    lines = text.splitlines()
    assert lines[1] == ".include %s" % (tmp_path / "header.spice")
    assert lines[2] == ".include %s" % (tmp_path / "netlist.spice")
    assert ".param   band        = 16" in lines
    assert ".param   fit_a       = -150000000" in lines
    assert ".csparam settle_stop = 3e-06" in lines
    assert ".model logic_cosim d_cosim" in lines


def test_every_deck_reads_its_parameter_file():
    for deck in ("osc", "pump", "cvar", "filter", "settle", "whole", "behav"):
        with open(os.path.join(ROOT, "benches", "loop_%s.sp" % deck)) as handle:
            text = handle.read()
        assert ".include %s_params.spice" % deck in text
        assert "set num_threads=1" in text


def test_kit_cell_extraction():
    text = spice.kit_cells(["sky130_fd_sc_hd__buf_2"])
    assert text.startswith(".subckt sky130_fd_sc_hd__buf_2")
    assert text.rstrip().endswith(".ends")
    with pytest.raises(spice.SimulationError):
        spice.kit_cells(["sky130_fd_sc_hd__nokit_1"])


# oscillator fit
def test_fit_solves_rising_curve():
    points = np.array([0.6, 0.9, 1.2])
    fit = np.polyfit(points, 2.4e9 + 34e6 * (points - 0.9), 2)
    assert loop.solve_fit(fit, 2.41e9, points) == pytest.approx(0.9 + 10 / 34, abs=1e-3)


def test_fit_refuses_falling_curve():
    points = np.array([0.6, 0.9, 1.2])
    fit = np.polyfit(points, 2.4e9 - 34e6 * (points - 0.9), 2)
    assert loop.solve_fit(fit, 2.41e9, points) is None


# divider periods against the loaded ratio
def divider_case(ratios, freq=2.44e9, step=10e-12):
    edges_at = np.cumsum([0] + list(ratios)) / freq + 1e-9
    t = np.arange(0, edges_at[-1] + 2e-9, step)
    vd = np.sin(2 * np.pi * freq * (t - 1e-9) + 0.2)
    divout = np.zeros_like(t)
    bits = [np.zeros_like(t) for _ in range(5)]
    for index, edge in enumerate(edges_at):
        divout[(t >= edge) & (t < edge + 3e-9)] = 1.8
        if index < len(ratios):
            span = (t >= edge - 1e-9) & (t < edge + 1e-9)
            for bit in range(5):
                bits[bit][span] = 1.8 * (ratios[index] >> bit & 1)
    return t, vd, divout, bits


def test_period_counts_match_ratios():
    ratios = [24, 25, 23, 28, 21]
    t, vd, divout, bits = divider_case(ratios)
    edges = measure.rising_crossings(t, divout, 0.9)
    counts, expected = loop.period_counts(t, vd, edges, bits, 1.8)
    assert counts.tolist() == ratios
    assert expected.tolist() == ratios


def test_period_counts_see_a_wrong_ratio():
    t, vd, divout, bits = divider_case([24, 25, 23])
    bits[0][:] = 0
    edges = measure.rising_crossings(t, divout, 0.9)
    counts, expected = loop.period_counts(t, vd, edges, bits, 1.8)
    assert counts.tolist() != expected.tolist()


# DAC windows against the divider edges' errors
def window_case(codes, counts, ratio=24.4, step=10e-12, freq=2.44e9):
    edges_at = np.cumsum([0] + list(counts)) / freq + 2e-9
    t = np.arange(0, edges_at[-1] + 5e-9, step)
    win = np.zeros_like(t)
    bits = [np.zeros_like(t) for _ in range(9)]
    for index, edge in enumerate(edges_at):
        span = (t >= edge) & (t < edge + 8 / freq)
        win[span] = 1.8
        if index < len(codes):
            code = codes[index] + 256
            for bit in range(9):
                bits[bit][span] = 1.8 * (code >> bit & 1)
    return t, win, bits, edges_at


def test_dac_windows_read_offset_binary_codes_and_errors():
    counts = [24, 25, 24, 24, 25, 24]
    codes = [0, -26, 13, -13, 26, 0, 0]
    t, win, bits, edges = window_case(codes, counts)
    rows = loop.dac_windows(t, win, bits, edges, np.array(counts), 24.4, 1.8)
    assert [row[0] for row in rows] == list(range(7))
    assert [row[1] for row in rows] == codes
    assert [round(row[2], 3) for row in rows] == [0.0, -0.4, 0.2, -0.2, -0.6, 0.0, -0.4]


def test_dac_match_finds_the_right_lag():
    errors = [0.0, -0.4, 0.2, -0.2, 0.4, 0.0, -0.4, 0.2]
    rows = [(edge, int(round(64 * (errors[edge + 1] + 0.3))) if edge + 1 < len(errors) else 0,
             errors[edge]) for edge in range(len(errors))]
    # the reset code in the first window is not compared
    rows[0] = (0, 200, 0.0)
    spread, offset = loop.dac_match(rows, 1)
    assert spread < 0.01 and offset == pytest.approx(0.3, abs=0.01)
    assert loop.dac_match(rows, 0)[0] > 0.2
    assert loop.dac_match(rows, -1)[0] > 0.2
    with pytest.raises(loop.BenchError):
        loop.dac_match(rows[:4], 0)


# band choice on the model's table
def model_table(vmid=0.9):
    grid = vmid + 0.15 * (np.arange(7) - 3)
    centres = 2.63e9 * (1 - 0.005) ** np.arange(32)
    table = centres[:, None] + 36e6 * (grid[None, :] - vmid)
    return {"vgrid": grid, "band": table, "vmid": vmid}


def test_model_band_nearest_vmid(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path)
    values = model_table()
    band, vctrl = loop.model_band(setting, values)
    centres = values["band"][:, 3]
    expected = int(np.argmin(np.abs(centres - setting.target)))
    assert band == expected
    assert vctrl == pytest.approx(0.9 + (setting.target - centres[band]) / 36e6, abs=1e-6)
    assert abs(vctrl - 0.9) <= 0.5 * 0.005 * 2.44e9 / 36e6 + 1e-3


def test_model_band_out_of_reach_fails(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path)
    values = model_table()
    values["band"] = values["band"] + 1e9
    with pytest.raises(loop.BenchError):
        loop.model_band(setting, values)


# band placed from the model's table and checked on the deck
def fake_oscillator(monkeypatch, values, offset, slope=1.0):
    runs = []

    def oscillator(setting, cases, tag, stop=None, start=None):
        runs.append(list(cases))
        grid = np.asarray(values["vgrid"])
        freqs = []
        for band, vctrl in cases:
            row = np.asarray(values["band"][band])
            middle = np.interp(0.9, grid, row)
            freqs.append(middle + slope * (np.interp(vctrl, grid, row) - middle) + offset)
        return freqs, 0.9, 10.0

    monkeypatch.setattr(loop, "measure_oscillator", oscillator)
    return runs


def test_place_band_moves_the_table_onto_one_run(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path)
    values = model_table()
    band, model_vctrl = loop.model_band(setting, values)
    runs = fake_oscillator(monkeypatch, values, -0.25e6)
    preset = loop.place_band(setting, values, 0.005, False)
    assert preset["band"] == band
    assert len(runs) == 1 and runs[0] == [(band, model_vctrl)]
    assert preset["vctrl"] == pytest.approx(model_vctrl + 0.25e6 / 36e6, abs=1e-4)
    assert preset["kvco"] == pytest.approx(36e6, rel=1e-3)


def test_place_band_checks_a_distant_lock_voltage_again(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path)
    values = model_table()
    band, model_vctrl = loop.model_band(setting, values)
    # the deck's curve is steeper than the table's, so one shift misses
    runs = fake_oscillator(monkeypatch, values, -1.5e6, slope=1.2)
    preset = loop.place_band(setting, values, 0.005, False)
    assert preset["band"] == band and len(runs) == 2
    freq = fake_frequency(values, band, preset["vctrl"], -1.5e6, 1.2)
    assert freq == pytest.approx(setting.target, abs=0.2e6)


def fake_frequency(values, band, vctrl, offset, slope):
    grid = np.asarray(values["vgrid"])
    row = np.asarray(values["band"][band])
    middle = np.interp(0.9, grid, row)
    return middle + slope * (np.interp(vctrl, grid, row) - middle) + offset


def test_place_band_steps_towards_vmid(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path)
    values = model_table()
    band, _ = loop.model_band(setting, values)
    # 6 MHz slow puts the lock voltage 0.17 V above vmid, beyond half a step
    runs = fake_oscillator(monkeypatch, values, -6e6)
    preset = loop.place_band(setting, values, 0.005, False)
    assert preset["band"] == band - 1
    assert [case[0][0] for case in runs][:2] == [band, band - 1]
    assert abs(preset["vctrl"] - 0.9) < preset["half_step"]


def test_place_band_refuses_a_falling_curve(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path)
    values = model_table()
    fake_oscillator(monkeypatch, values, 0.0, slope=-1.0)
    with pytest.raises(loop.BenchError):
        loop.place_band(setting, values, 0.005, False)


# modulator error of the settling run
def settle_case(setting, sign=1.0, step=5e-12):
    errors = np.cumsum(np.array([25, 23, 25, 24, 25] * 6) - setting.ratio)
    errors -= errors.mean()
    div_edges = 50e-9 + np.arange(errors.size) / loop.FREF + errors / setting.target
    t = np.arange(0, div_edges[-1] + 5e-9, step)
    ref = square(t, 10e-9, 49.8e-9)
    div = np.zeros_like(t)
    err = np.zeros_like(t)
    for edge in div_edges:
        div[(t >= edge) & (t < edge + 2e-9)] = 1.8
    # err carries the error of the next edge from each edge on
    for k in reversed(range(errors.size)):
        err[t < div_edges[k]] = sign * errors[k]
    table = {"v(ref)": ref, "v(divout)": div, "v(err)": err, "v(cyc)": np.zeros_like(t)}
    return t, table, errors


def test_modulator_errors_read_the_code_of_each_edge(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path)
    t, table, expected = settle_case(setting)
    errors = measure.time_errors(t, table["v(ref)"], table["v(divout)"], 0.9,
                                 start=loop.loop_close(setting))
    coded, gap = loop.modulator_errors(setting, t, table, errors)
    assert coded == pytest.approx(expected)
    assert gap < 0.02
    free = measure.without_modulator(errors, coded, 1 / setting.target)
    assert np.ptp(free) < 10e-12


def test_modulator_errors_see_a_swapped_code(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path)
    t, table, expected = settle_case(setting, sign=-1.0)
    errors = measure.time_errors(t, table["v(ref)"], table["v(divout)"], 0.9,
                                 start=loop.loop_close(setting))
    with pytest.raises(loop.BenchError):
        loop.modulator_errors(setting, t, table, errors)


# model aimed at the settling run's step
def test_model_response_is_aimed_at_the_step(monkeypatch, tmp_path):
    from pllsim import modelsim
    setting = setting_for(monkeypatch, tmp_path)
    period = 1 / setting.target
    ratios = np.array([25, 23, 25, 24, 25] * 40, dtype=float)
    accumulated = np.cumsum(ratios - setting.ratio)
    lock = 0.3e-9
    calls = []

    def run(binary, params, scenario, folder, step_s=0.0, cycles=200, restart=False,
            **options):
        assert restart
        calls.append(step_s)
        # the first edge lands at the time error asked, dither included
        free = lock + (step_s - accumulated[0] * period - lock) * np.exp(-np.arange(200) / 25)
        return {"time_error_s": (free + accumulated * period)[:cycles],
                "ratio": ratios[:cycles], "nominal_ratio": setting.ratio}

    monkeypatch.setattr(modelsim, "run", run)
    preset = {"band": 15, "vctrl": 0.9}
    errors, free, seen = loop.model_response(setting, "binary", "params", preset, -1.1e-9,
                                             0.2e-9, 200, ratios[1:])
    assert len(calls) == 2
    assert seen == pytest.approx(-1.1e-9, abs=1e-12)
    assert free[0] - np.mean(free[-8:]) == pytest.approx(-1.1e-9, abs=1e-12)
    assert errors[0] == pytest.approx(calls[-1])

    # a model that counts other ratios than the settling run fails
    shifted = np.roll(ratios, 1)[1:]
    with pytest.raises(loop.BenchError):
        loop.model_response(setting, "binary", "params", preset, -1.1e-9, 0.2e-9, 200, shifted)


def test_settle_ratios_from_the_modulator_error():
    nominal = 24.4
    ratios = np.array([24, 24, 25, 23, 25, 24, 28, 21])
    coded = np.concatenate([[-0.4], -0.4 + np.cumsum(ratios - nominal)])
    assert loop.settle_ratios(coded, nominal).tolist() == ratios.tolist()
    # half a cycle off a whole ratio is a misread code
    coded[3] += 0.5
    with pytest.raises(loop.BenchError):
        loop.settle_ratios(coded, nominal)
    with pytest.raises(loop.BenchError):
        loop.settle_ratios([np.nan, 1.0, 2.0], nominal)
    with pytest.raises(loop.BenchError):
        loop.settle_ratios([0.5], nominal)


def test_check_ratios_skips_the_model_s_first_period():
    settle = np.array([24, 25, 23, 25, 24] * 6, dtype=float)
    loop.check_ratios(np.concatenate([[27], settle]), settle)
    # one period wrong, early or late in the run
    for index in (0, settle.size - 1):
        wrong = settle.copy()
        wrong[index] += 1
        with pytest.raises(loop.BenchError):
            loop.check_ratios(np.concatenate([[27], wrong]), settle)
    with pytest.raises(loop.BenchError):
        loop.check_ratios(np.concatenate([[27], settle[:10]]), settle)


# pump node against its compliance
@pytest.mark.parametrize("spans", [[(1.35, 0.9), (1.1, 0.6)], [(1.1, 0.6), (1.35, 0.9)]])
def test_compliance_takes_the_worst_of_both_runs(spans):
    high, low, headroom = loop.compliance_margin(spans, 1.8)
    assert (high, low) == (1.35, 0.6)
    assert headroom == pytest.approx(0.05)


def test_compliance_reports_a_low_excursion():
    assert loop.compliance_margin([(1.0, 0.3)], 1.8)[2] == pytest.approx(-0.1)


def test_pump_node_span_needs_samples():
    t = np.linspace(0, 1e-6, 101)
    node = 0.9 + 0.1 * np.sin(2 * np.pi * 5e6 * t)
    high, low = loop.pump_node_span(t, node, 0.0, 1e-6)
    assert high == pytest.approx(1.0, abs=2e-3) and low == pytest.approx(0.8, abs=2e-3)
    with pytest.raises(loop.BenchError):
        loop.pump_node_span(t, node, 2e-6, 3e-6)


# reference spur
def ripple_trace(amplitude, stop=5e-6, step=50e-12, drift=2e-3):
    t = np.arange(0, stop + step / 2, step)
    v = (0.9 + drift * t / stop + amplitude * np.sin(2 * np.pi * loop.FREF * t + 0.7)
         + 0.4 * amplitude * np.sin(4 * np.pi * loop.FREF * t))
    return t, v


def test_ripple_amplitude_and_spur():
    t, v = ripple_trace(15e-3)
    amplitude, ripple = loop.reference_ripple(t, v, 4e-6, 5e-6)
    assert amplitude == pytest.approx(15e-3, rel=1e-3)
    phase = np.linspace(0, 2 * np.pi, 10001)
    wave = np.sin(phase + 0.7) + 0.4 * np.sin(2 * phase)
    assert ripple == pytest.approx(15e-3 * (wave.max() - wave.min()), rel=2e-3)
    # beta = 100 MHz/V * 15 mV / 100 MHz = 0.015 rad, spur 20 log10(0.0075)
    assert loop.spur_dbc(100e6, amplitude) == pytest.approx(-42.50, abs=0.02)
    assert loop.spur_dbc(100e6, amplitude / 2) == pytest.approx(-48.52, abs=0.02)
    assert loop.spur_dbc(-100e6, amplitude) == pytest.approx(-42.50, abs=0.02)


def test_ripple_from_uneven_steps():
    t, v = ripple_trace(5e-3, step=20e-12)
    keep = np.ones(t.size, dtype=bool)
    keep[::3] = False
    amplitude, _ = loop.reference_ripple(t[keep], v[keep], 4e-6, 5e-6)
    assert amplitude == pytest.approx(5e-3, rel=2e-3)


def test_ripple_takes_a_repeated_time_point():
    t, v = ripple_trace(15e-3)
    index = t.size - 5000
    t = np.insert(t, index, t[index])
    v = np.insert(v, index, v[index])
    amplitude, _ = loop.reference_ripple(t, v, 4e-6, 5e-6)
    assert amplitude == pytest.approx(15e-3, rel=1e-3)


def test_ripple_of_a_flat_trace_gives_no_spur():
    t, v = ripple_trace(0.0, drift=0.0)
    amplitude, ripple = loop.reference_ripple(t, v, 4e-6, 5e-6)
    assert amplitude < 1e-9 and ripple < 1e-9
    with pytest.raises(loop.BenchError):
        loop.spur_dbc(100e6, amplitude)


def test_bad_ripple_trace_fails():
    t, v = ripple_trace(15e-3)
    with pytest.raises(loop.BenchError):
        loop.reference_ripple(t, v, 4.9e-6, 5e-6)
    with pytest.raises(loop.BenchError):
        loop.reference_ripple(t, v, 4e-6, 6e-6)
    bad = v.copy()
    bad[t.size - 100] = np.nan
    with pytest.raises(loop.BenchError):
        loop.reference_ripple(t, bad, 4e-6, 5e-6)
    with pytest.raises(loop.BenchError):
        loop.reference_ripple(t[::-1], v, 4e-6, 5e-6)
    with pytest.raises(loop.BenchError):
        loop.reference_ripple(t[:-1], v, 4e-6, 5e-6)
    with pytest.raises(loop.BenchError):
        loop.reference_ripple(t[::20], v[::20], 4e-6, 5e-6)
    with pytest.raises(loop.BenchError):
        loop.reference_ripple(np.array([0, 5e-6]), np.array([0.9, 0.9]), 4e-6, 5e-6)


# power by block
TOP = """* top
.subckt pll_top vdd vss ref
+ out
xbias    vdd vss nb              bias
* oscillator
xcore    vdd vss out nb          vco_core
xxfmr    out vdd s1              xfmr
xtune    s1 vdd
+ vss                            vco_tune
xdiv23   vdd vss out             div23
xbuf     vdd vss out             cml2cmos
xcount   vdd vss out             counter
xpfd     vdd vss ref             pfd
xcp      vdd vss nb              cp
xqdac    vdd vss nb              qdac
xlpf     vdd vss nb              lpf
.ends pll_top
"""


def test_flat_top_places_the_blocks_with_probes():
    text = loop.flat_top(TOP, ["vdda", "0", "ref", "lo"])
    lines = text.splitlines()
    assert "xpll.xbias vdda 0 xpll.nb bias" in lines
    assert "xpll.xxfmr lo vdda xpll.s1 xfmr" in lines
    assert "xpll.xtune xpll.s1 vdda 0 vco_tune" in lines
    assert ".probe i(xpll.xxfmr,2)" in lines
    assert ".probe i(xpll.xtune,2)" in lines
    assert ".probe i(xpll.xbias,1)" in lines
    assert sum(line.startswith(".probe") for line in lines) == len(loop.SUPPLY_PINS)


def test_bad_top_fails():
    with pytest.raises(loop.BenchError):
        loop.flat_top(TOP, ["vdda", "0", "ref"])
    with pytest.raises(loop.BenchError):
        loop.flat_top(TOP.replace("xlpf ", "rlpf "), ["vdda", "0", "ref", "lo"])
    with pytest.raises(loop.BenchError):
        loop.flat_top(TOP.replace("xqdac    vdd", "xqdac    vss"), ["vdda", "0", "ref", "lo"])
    with pytest.raises(loop.BenchError):
        loop.flat_top(TOP.replace(".ends pll_top", ""), ["vdda", "0", "ref", "lo"])
    with pytest.raises(loop.BenchError):
        loop.flat_top(TOP.replace("pll_top", "pll_other"), ["vdda", "0", "ref", "lo"])


def test_real_top_and_whole_deck_agree():
    with open(os.path.join(ROOT, "analog", "pll_top.spice")) as handle:
        text = loop.flat_top(handle.read(), loop.WHOLE_PORTS)
    assert ".probe i(xpll.xxfmr,3)" in text and ".probe i(xpll.xtune,10)" in text
    with open(os.path.join(ROOT, "benches", "loop_whole.sp")) as handle:
        deck = handle.read().splitlines()
    saved = [line for line in deck if line.startswith(("save ", "wrdata whole.txt"))]
    assert len(saved) == 2
    for name in loop.WHOLE_COLUMNS[1:]:
        if name != "vd":
            assert all((" %s " % name) in line + " " for line in saved), name


def supply_table(milliamps):
    t = np.linspace(0, 80e-9, 81)
    return t, {name: np.full(t.size, milliamps[index] * 1e-3)
               for index, (name, _) in enumerate(loop.SUPPLY_PINS)}


def test_block_power_sums_the_pins():
    milliamps = [0.5, 1.0, 6.0, 0.1, 3.0, 1.5, 0.8, 0.2, 0.3, 0.4, 0.05]
    t, currents = supply_table(milliamps)
    total = 1.8 * sum(milliamps) * 1e-3
    power = loop.block_power(t, currents, 1.8, 0, 80e-9, total)
    assert power["vco"] == pytest.approx(1.8 * 7.0e-3)
    assert power["bias"] == pytest.approx(0.9e-3)
    assert power["div23"] == pytest.approx(5.4e-3)
    assert set(power) == {"bias", "vco", "vco_tune", "div23", "cml2cmos", "counter", "pfd",
                          "cp", "qdac", "lpf"}


def test_block_power_off_the_supply_fails():
    milliamps = [0.5, 1.0, 6.0, 0.1, 3.0, 1.5, 0.8, 0.2, 0.3, 0.4, 0.05]
    t, currents = supply_table(milliamps)
    total = 1.8 * sum(milliamps) * 1e-3
    with pytest.raises(loop.BenchError):
        loop.block_power(t, currents, 1.8, 0, 80e-9, total * 1.02)
    with pytest.raises(loop.BenchError):
        loop.block_power(t, currents, 1.8, 0, 80e-9, total * 0.98)
    del currents["xcp"]
    with pytest.raises(loop.BenchError):
        loop.block_power(t, currents, 1.8, 0, 80e-9, total)


# solver counts from a run's log
RUSAGE = """No. of Data Rows : 6431
Transient iterations = 28537

Accepted timepoints = 6431

Rejected timepoints = 866
Transient iterations for the last time point = 0
ngspice-45 done
"""


def test_run_counts_read_the_log(tmp_path):
    path = tmp_path / "loop_settle.log"
    path.write_text(RUSAGE)
    counts = loop.run_counts(str(path))
    assert counts == {"points": 6431, "rejected": 866, "iterations": 28537}
    figures = dict((name, value) for name, _, value in loop.count_figures("settle", counts))
    assert figures == {"settle_points": 6431, "settle_rejected": 866,
                       "settle_iterations": 28537}


@pytest.mark.parametrize("text", [
    RUSAGE.replace("Rejected timepoints = 866\n", ""),
    RUSAGE.replace("= 866", "= lots"),
    RUSAGE + "Accepted timepoints = 12\n",
    RUSAGE.replace("= 6431\n\n", "= 1\n\n"),
])
def test_run_counts_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "loop_settle.log"
    path.write_text(text)
    with pytest.raises(loop.BenchError):
        loop.run_counts(str(path))
    with pytest.raises(loop.BenchError):
        loop.run_counts(str(tmp_path / "absent.log"))


def test_decks_print_their_counts():
    for deck in ("loop_settle.sp", "loop_whole.sp"):
        with open(os.path.join(ROOT, "benches", deck)) as handle:
            lines = handle.read().splitlines()
        tran = [index for index, line in enumerate(lines) if line.startswith("tran ")]
        assert len(tran) == 1
        assert lines[tran[0] + 1] == "rusage traniter accept rejected"


# modulator's sequence and the transistor run's start
def sequence_text(ratios, codes):
    lines = ["mash111_cosim: nint = 24, frac = 6710886, steps = 0",
             "mash111_sequence: start %d %d" % (ratios[0], codes[0])]
    lines += ["mash111_sequence: step %d %d %d" % (index, ratio, code)
              for index, (ratio, code) in enumerate(zip(ratios[1:], codes[1:]))]
    return "\n".join(lines) + "\n"


def test_sequence_reads_start_and_steps():
    text = sequence_text([24, 25, 23, 26], [0, -26, 51, -77])
    ratios, codes = loop.parse_sequence(text, 3)
    assert ratios.tolist() == [24, 25, 23, 26]
    assert codes.tolist() == [0, -26, 51, -77]


@pytest.mark.parametrize("text", [
    sequence_text([24, 25, 23], [0, -26, 51]),
    sequence_text([24, 25, 23, 26], [0, -26, 51, -77]).replace("step 1 ", "step 2 "),
    sequence_text([24, 25, 23, 26], [0, -26, 51, -77]).replace("23 51", "x x"),
    sequence_text([24, 25, 23, 26], [0, -26, 51, -77]).replace("start", "begin"),
])
def test_short_or_garbled_sequence_fails(text):
    with pytest.raises(loop.BenchError):
        loop.parse_sequence(text, 3)


def test_sequence_run_starts_past_reset(monkeypatch, tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is needed for this test")
    setting = setting_for(monkeypatch, tmp_path)
    ratios, codes = loop.modulator_sequence(setting, 60)
    assert ratios[:10].tolist() == [24] * 10 and codes[:10].tolist() == [0] * 10
    assert ratios[10:14].tolist() == [25, 25, 23, 25]
    assert codes[10:14].tolist() == [-26, 13, 51, -38]
    later_ratios, later_codes = loop.modulator_sequence(setting, 20, steps=37)
    assert later_ratios.tolist() == ratios[37:58].tolist()
    assert later_codes.tolist() == codes[37:58].tolist()


def start_case(first, second, order):
    # one window of four ratios and one of five, the rest of one ratio
    ratios = np.full(120, 24)
    codes = np.tile([10, -10], 60)
    spans = {first: [23, 24, 25, 26], second: [22, 23, 24, 25, 26]}
    for start in (order if order else spans):
        ratios[start:start + len(spans[start])] = spans[start]
    return ratios, codes


@pytest.mark.parametrize("order", [(20, 60), (60, 20)])
def test_start_takes_the_most_ratios_in_either_order(order):
    ratios, codes = start_case(order[0], order[1], None)
    steps = loop.choose_steps(ratios, codes, 8, search=100)
    assert np.unique(ratios[steps:steps + 7]).size == 5
    assert steps == order[1] - 2


def test_start_needs_codes_of_both_signs():
    ratios, codes = start_case(20, 60, None)
    codes[55:70] = np.abs(codes[55:70])
    steps = loop.choose_steps(ratios, codes, 8, search=100)
    assert np.unique(ratios[steps:steps + 7]).size == 4


def test_start_without_enough_ratios_fails():
    ratios = np.tile([24, 25, 23], 40)
    codes = np.tile([10, -10, 5], 40)
    with pytest.raises(loop.BenchError):
        loop.choose_steps(ratios, codes, 8, search=100)
    with pytest.raises(loop.BenchError):
        loop.choose_steps(ratios[:50], codes[:50], 8, search=100)


def test_an_early_first_edge_moves_the_loop_close(monkeypatch, tmp_path):
    setting = setting_for(monkeypatch, tmp_path)
    setting.phase = 1.2e-9
    late = loop.loop_close(setting)
    setting.first_shift = -3 / setting.target
    setting.phase += setting.first_shift
    assert loop.loop_close(setting) == pytest.approx(late - 3 / setting.target, abs=1e-13)


# each window's code against its edge's error
def matched_rows(errors, offset=0.37):
    return [(edge, int(np.floor(64 * (error + offset) + 0.5)), error)
            for edge, error in enumerate(errors)]


ERRORS = [0.0, 0.6, 0.2, -0.2, 0.4, 1.0, -0.4, 0.2, -0.8, 0.0, 0.6]


def test_window_match_known_answer():
    rows = matched_rows(ERRORS)
    matched, misses = loop.window_match(rows)
    assert misses == 0
    assert max(abs(row[3]) for row in matched) < 1 / 64
    assert matched[0][2] == pytest.approx(0.37, abs=1 / 64)


@pytest.mark.parametrize("change", ["lag", "sign", "double", "one"])
def test_window_match_sees_a_wrong_code(change):
    rows = matched_rows(ERRORS)
    codes = [code for _, code, _ in rows]
    if change == "lag":
        codes = codes[1:] + codes[-1:]
    elif change == "sign":
        codes = [-code for code in codes]
    elif change == "double":
        codes = [2 * code for code in codes]
    else:
        codes[4] += 2
    rows = [(edge, code, error) for (edge, _, error), code in zip(rows, codes)]
    _, misses = loop.window_match(rows)
    assert misses >= 1


def test_window_match_garbled_fails():
    rows = matched_rows(ERRORS)
    with pytest.raises(loop.BenchError):
        loop.window_match(rows[:3])
    rows[2] = (2, rows[2][1], float("nan"))
    with pytest.raises(loop.BenchError):
        loop.window_match(rows)


def test_coverage_counts_ratios_and_codes():
    figures = {name: value for name, _, value in
               loop.coverage_figures([25, 22, 26, 25, 24], [-51, 0, 77, -13])}
    assert figures["ratios_distinct"] == 4
    assert (figures["ratio_min"], figures["ratio_max"]) == (22, 26)
    assert figures["ratio_25_periods"] == 2 and "ratio_23_periods" not in figures
    assert (figures["code_min"], figures["code_max"]) == (-51, 77)
    assert (figures["codes_negative"], figures["codes_positive"]) == (2, 1)
    with pytest.raises(loop.BenchError):
        loop.coverage_figures([], [1])


# lock delays less the DAC's code
def settle_codes(count=400):
    return np.array([0] * 10 + [int(code) for code in
                                np.tile([-26, 13, 51, -38, 0], count)[:count - 10]])


def test_settled_delay_takes_the_codes_off():
    period = 1 / 2.44e9
    codes = settle_codes()
    free = 0.25e-9
    errors = free + codes / 64 * period
    coded = codes / 64 - 3.6 + np.random.default_rng(1).uniform(-1, 1, codes.size) / 200
    delay, spread = loop.settled_delay(errors, coded, codes, period)
    assert delay == pytest.approx(free, abs=1e-15)
    assert spread < 0.02


@pytest.mark.parametrize("change", ["sign", "lag"])
def test_settled_delay_sees_a_parted_sequence(change):
    period = 1 / 2.44e9
    codes = settle_codes()
    errors = 0.25e-9 + codes / 64 * period
    coded = codes / 64 - 3.6
    wrong = -codes if change == "sign" else np.roll(codes, 1)
    with pytest.raises(loop.BenchError):
        loop.settled_delay(errors, coded, wrong, period)


def test_settled_delay_short_input_fails():
    period = 1 / 2.44e9
    codes = settle_codes()
    with pytest.raises(loop.BenchError):
        loop.settled_delay(np.zeros(150), np.zeros(150), codes, period)
    with pytest.raises(loop.BenchError):
        loop.settled_delay(np.zeros(400), np.zeros(399), codes, period)


@pytest.mark.parametrize("sign", [1, -1])
def test_model_lock_delay_takes_the_codes_off(monkeypatch, tmp_path, sign):
    from pllsim import modelsim
    setting = setting_for(monkeypatch, tmp_path)
    period = 1 / setting.target
    codes = np.tile([-26, 13, 51, -38, 0], 100).astype(float)
    errors = 0.3e-9 + codes / 64 * period

    def run(binary, params, scenario, folder, **options):
        return {"time_error_s": errors, "dac_code": sign * codes}

    monkeypatch.setattr(modelsim, "run", run)
    preset = {"band": 15, "vctrl": 0.9}
    if sign > 0:
        free, raw = loop.model_lock_delay(setting, "binary", "params", preset)
        assert free == pytest.approx(0.3e-9, abs=1e-15)
        assert raw == pytest.approx(np.mean(errors[-loop.LOCK_READ:]), abs=1e-15)
    else:
        with pytest.raises(loop.BenchError):
            loop.model_lock_delay(setting, "binary", "params", preset)
