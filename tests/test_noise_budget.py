# -----------------------------------------------------------------------------
# test_noise_budget.py   Known answers for the phase-noise budget
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from noise import budget

CARRIER = 2.44e9
# R1 alone: C1 a short, every other capacitance negligible
RESISTIVE = {"r1": 5e3, "c1": 1.0, "c2": 1e-20, "r3": 1e-3, "c3": 1e-20}


def white_record(channel, sigma, count=8192, seed=1):
    rng = np.random.default_rng(seed)
    return {"channel": channel, "fref": 100e6, "fvco": 2.44e9,
            "time_s": np.arange(count) / 100e6,
            "phase_rad": rng.normal(0.0, sigma, count)}


def write_sweeps(path, sweeps):
    lines = []
    for freq, density in sweeps:
        lines.append(" frequency       onoise_spectrum")
        lines += [" %.8e  %.8e" % pair for pair in zip(freq, density)]
    path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# integration and units
# -----------------------------------------------------------------------------
def test_white_floor_integrates_over_the_band():
    freq = budget.frequency_grid()
    s_phi = np.full(freq.shape, 1e-12)
    variance = budget.integrated_phase(freq, s_phi)
    assert variance == pytest.approx(1e-12 * (40e6 - 10e3), rel=1e-4)


def test_jitter_of_a_known_variance():
    freq = budget.frequency_grid()
    s_phi = np.full(freq.shape, 1e-6 / (40e6 - 10e3))
    jitter = budget.jitter_seconds(freq, s_phi, 1e9)
    assert jitter == pytest.approx(1e-3 / (2 * math.pi * 1e9), rel=1e-4)
    assert jitter * 1e12 == pytest.approx(0.159155, rel=1e-4)


def test_power_law_integrates_exactly():
    freq = budget.frequency_grid()
    s_phi = 1e-4 / freq ** 2
    expected = 1e-4 * (1 / 10e3 - 1 / 40e6)
    assert budget.integrated_phase(freq, s_phi) == pytest.approx(expected, rel=1e-4)


def test_single_sideband_is_half_the_phase_density():
    assert budget.ssb_dbc(2e-10) == pytest.approx(-100.0, abs=1e-9)
    freq = budget.frequency_grid()
    assert budget.level_at(freq, np.full(freq.shape, 2e-12), 1e6) == pytest.approx(-120.0)


def test_spectrum_short_of_the_band_fails():
    freq = np.logspace(4, 7, 100)
    with pytest.raises(budget.BudgetError):
        budget.integrated_phase(freq, np.ones(freq.shape))
    full = budget.frequency_grid()
    with pytest.raises(budget.BudgetError):
        budget.integrated_phase(full, -np.ones(full.shape))


# -----------------------------------------------------------------------------
# loop transfers
# -----------------------------------------------------------------------------
def test_single_pole_loop_matches_the_closed_form():
    freq = budget.frequency_grid()
    icp, kvco, ratio = 1e-3, 40e6, 24.4
    corner = icp * RESISTIVE["r1"] * kvco / (2 * math.pi * ratio)
    paths = budget.transfers(freq, RESISTIVE, 1e-20, icp, kvco, ratio)
    low_pass = corner ** 2 / (freq ** 2 + corner ** 2)
    high_pass = freq ** 2 / (freq ** 2 + corner ** 2)
    np.testing.assert_allclose(paths["reference"], ratio ** 2 * low_pass, rtol=1e-6)
    np.testing.assert_allclose(paths["vco"], high_pass, rtol=1e-6)
    np.testing.assert_allclose(paths["current"],
                               (2 * math.pi * ratio / icp) ** 2 * low_pass, rtol=1e-6)
    np.testing.assert_allclose(paths["vctrl"], (kvco / freq) ** 2 * high_pass, rtol=1e-6)


def test_high_pass_rejects_the_vco_at_low_offsets():
    freq = budget.frequency_grid()
    paths = budget.transfers(freq, RESISTIVE, 1e-20, 1e-3, 40e6, 24.4)
    assert paths["vco"][0] < 1e-3
    assert paths["vco"][-1] == pytest.approx(1.0, rel=2e-3)


# -----------------------------------------------------------------------------
# sources
# -----------------------------------------------------------------------------
def test_reference_meets_its_stated_points():
    assert budget.ssb_dbc(budget.reference_phase(np.array([10e3])))[0] == \
        pytest.approx(-140.0, abs=1e-6)
    assert budget.ssb_dbc(budget.reference_phase(np.array([1e9])))[0] == \
        pytest.approx(-155.0, abs=0.01)


def test_edge_noise_spreads_its_variance_to_half_the_reference():
    sigma = 1e-12
    density = budget.edge_phase(np.array([1e6]), sigma)[0]
    assert density * 50e6 == pytest.approx((2 * math.pi * 100e6 * sigma) ** 2, rel=1e-9)


def test_edge_noise_over_slew_gives_its_jitter():
    # 1 nV/rtHz white to 100 GHz on a 1 V/ns edge: 1e-36 s^2/Hz, 0.316 ps rms
    points = np.logspace(4, 11, 141)
    sweep = (points, np.full(points.shape, 1e-9))
    sigma = budget.edge_sigma(sweep, 1e9)
    assert sigma == pytest.approx(math.sqrt(1e-36 * (1e11 - 1e4)), rel=1e-6)
    freq = np.array([1e5, 1e6, 10e6])
    s_phi = budget.sampled_edge_phase(freq, sweep, 1e9)
    folded = 2 * 1e-36 * (1e11 - 50e6) / 100e6
    np.testing.assert_allclose(s_phi, (2 * math.pi * 100e6) ** 2 * (1e-36 + folded), rtol=1e-4)
    np.testing.assert_allclose(s_phi, budget.edge_phase(freq, sigma), rtol=2e-3)
    assert budget.level_at(freq, s_phi, 1e6) == pytest.approx(-154.04, abs=0.01)
    slower = budget.sampled_edge_phase(freq, sweep, 0.5e9)
    np.testing.assert_allclose(slower, 4 * s_phi, rtol=1e-9)


def test_edge_flicker_passes_below_half_the_reference():
    points = np.logspace(4, 11, 141)
    flicker = (points, 1e-9 * np.sqrt(1 + 1e8 / points))
    white = (points, np.full(points.shape, 1e-9))
    freq = np.array([1e4, 1e5])
    extra = budget.sampled_edge_phase(freq, flicker, 1e9) - \
        budget.sampled_edge_phase(freq, white, 1e9)
    expected = (2 * math.pi * 100e6) ** 2 * 1e-36 * 1e8 / freq
    np.testing.assert_allclose(extra, expected, rtol=0.02)


def test_divider_stages_read_back_and_fail_when_missing(tmp_path):
    points = np.logspace(4, 11, 141)
    sweeps = [(points, np.full(points.shape, level)) for level in (1e-9, 2e-9, 3e-9)]
    noise = tmp_path / "noise_divider.txt"
    write_sweeps(noise, sweeps)
    log = tmp_path / "noise_divider.log"
    log.write_text("prescaler_slew_v_s = 2e10\nbuffer_slew_v_s = 6e10\n"
                   "counter_slew_v_s = 4e10\n")
    stages = budget.divider_stages(budget.read_noise(str(noise), 3), str(log))
    assert list(stages) == ["prescaler", "buffer", "counter"]
    assert stages["buffer"][1] == pytest.approx(6e10)
    np.testing.assert_allclose(stages["counter"][0][1], 3e-9)
    assert budget.edge_sigma(*stages["prescaler"]) == \
        pytest.approx(1e-9 / 2e10 * math.sqrt(1e11), rel=1e-4)

    log.write_text("prescaler_slew_v_s = 2e10\nbuffer_slew_v_s = 6e10\n")
    with pytest.raises(budget.BudgetError):
        budget.divider_stages(sweeps, str(log))
    log.write_text("prescaler_slew_v_s = 2e10\nbuffer_slew_v_s = 6e10\n"
                   "counter_slew_v_s = -4e10\n")
    with pytest.raises(budget.BudgetError):
        budget.divider_stages(sweeps, str(log))
    with pytest.raises(budget.BudgetError):
        budget.divider_stages(sweeps[:2], str(tmp_path / "absent.log"))
    with pytest.raises(budget.BudgetError):
        budget.divider_stages(sweeps, str(tmp_path / "absent.log"))
    with pytest.raises(budget.BudgetError):
        budget.edge_sigma(sweeps[0], 0.0)


# -----------------------------------------------------------------------------
# stages held at their crossings
# -----------------------------------------------------------------------------
BOLTZMANN = 1.380649e-23


def rc_stage(resistance=10e3, capacitance=20e-15, window=1e-9, slew=2e10, kelvin=300.0):
    """White current noise 4kT/R of a resistor on its own RC, as a stage read."""
    points = np.logspace(4, 12.3, 167)
    current = capacitance * slew
    sweep = (points, np.full(points.shape, math.sqrt(4 * BOLTZMANN * kelvin / resistance)))
    return budget.stage_sweep(sweep, current, 1 / resistance, slew, window * slew), slew


def test_rc_stage_gives_kt_over_c_on_its_slew():
    # a window of 50 RC: the stationary kT/C, 0.455 mV rms, 22.8 fs on 20 V/ns
    sweep, slew = rc_stage()
    expected = math.sqrt(BOLTZMANN * 300 / 20e-15) / 2e10
    assert budget.edge_sigma(sweep, slew) == pytest.approx(expected, rel=0.01)
    assert budget.edge_sigma(sweep, slew) * 1e15 == pytest.approx(22.75, rel=0.01)


def test_short_window_passes_part_of_kt_over_c():
    # T = RC / 2: kT/C (1 - exp(-1))
    sweep, slew = rc_stage(window=100e-12)
    expected = math.sqrt(BOLTZMANN * 300 / 20e-15 * (1 - math.exp(-1))) / 2e10
    assert budget.edge_sigma(sweep, slew) == pytest.approx(expected, rel=0.01)


def test_integrating_stage_passes_its_window():
    # no output conductance: S T / (2 C^2), and T / C for a slow current
    points = np.logspace(4, 12.3, 167)
    level, capacitance, slew, window = 1e-11, 40e-15, 2e10, 45e-12
    sweep = (points, np.full(points.shape, level))
    fine, density = budget.stage_sweep(sweep, capacitance * slew, 0.0, slew, window * slew)
    sigma = budget.edge_sigma((fine, density), slew)
    assert sigma == pytest.approx(math.sqrt(level ** 2 * window / 2) / capacitance / slew,
                                  rel=0.01)
    assert density[0] == pytest.approx(level * window / capacitance, rel=1e-4)


def test_stage_flicker_passes_with_its_window():
    points = np.logspace(4, 12.3, 167)
    capacitance, slew, window = 40e-15, 2e10, 45e-12
    white = (points, np.full(points.shape, 1e-11))
    flicker = (points, 1e-11 * np.sqrt(1 + 1e8 / points))
    quiet = budget.stage_sweep(white, capacitance * slew, 0.0, slew, window * slew)
    loud = budget.stage_sweep(flicker, capacitance * slew, 0.0, slew, window * slew)
    freq = np.array([1e4, 1e5])
    extra = budget.sampled_edge_phase(freq, loud, slew) - budget.sampled_edge_phase(freq, quiet, slew)
    expected = (2 * math.pi * 100e6) ** 2 * 1e-22 * 1e8 / freq * (window / capacitance / slew) ** 2
    np.testing.assert_allclose(extra, expected, rtol=0.02)


def test_stage_read_refuses_bad_values():
    points = np.logspace(4, 12.3, 167)
    sweep = (points, np.full(points.shape, 1e-11))
    with pytest.raises(budget.BudgetError):
        budget.stage_sweep(sweep, 1e-4, 1e-4, 0.0, 0.9)
    with pytest.raises(budget.BudgetError):
        budget.stage_sweep(sweep, 0.0, 1e-4, 2e10, 0.9)
    with pytest.raises(budget.BudgetError):
        budget.stage_sweep(sweep, 1e-4, -1e-4, 2e10, 0.9)


CELLS = """* two cells
.subckt chain vdd vss in out en
xa1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xa2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xb1 out mid low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xb2 low en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xb3 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xc1 tap out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cw_out out vss 2f
.ends chain
"""


def test_stage_copy_takes_its_own_transistors():
    text = budget.stage_subcircuit(CELLS, "outer", "chain", "out", ("mid",))
    lines = text.splitlines()
    assert lines[0] == ".subckt stage_outer vdd vss out mid ib en"
    assert sorted(line.split()[0] for line in lines[1:-1]) == ["xb1", "xb2", "xb3"]
    assert lines[-1] == ".ends stage_outer"
    inner = budget.stage_subcircuit(CELLS, "inner", "chain", "mid", ("in",))
    assert sorted(line.split()[0] for line in inner.splitlines()[1:-1]) == ["xa1", "xa2"]


def test_stage_copy_fails_on_a_wrong_node_or_cell():
    with pytest.raises(budget.BudgetError):
        budget.stage_subcircuit(CELLS, "outer", "chain", "nowhere", ("mid",))
    with pytest.raises(budget.BudgetError):
        budget.stage_subcircuit(CELLS, "outer", "other", "out", ("mid",))
    # without mid held, the copy runs on into the first stage and its input port
    with pytest.raises(budget.BudgetError):
        budget.stage_subcircuit(CELLS, "outer", "chain", "out", ())


def stage_logs(tmp_path, currents=None):
    slews, stages = tmp_path / "noise_slews.log", tmp_path / "noise_counter.log"
    lines, held = [], []
    for index, (name, _, _, _, edge, _) in enumerate(budget.EDGE_STAGES):
        lines.append("%s_slew_v_s = 2e10" % name)
        current = 1e-3 * (index + 1) / 10 * (1 if edge == "rise" else -1)
        if currents and name in currents:
            current = currents[name]
        held += ["%s_i_a = %g" % (name, current), "%s_g_s = 1e-5" % name]
    slews.write_text("\n".join(lines) + "\n")
    stages.write_text("\n".join(held) + "\n")
    return str(slews), str(stages)


def test_edge_stages_read_back_and_fail_on_a_swapped_edge(tmp_path):
    points = np.logspace(4, 12.3, 167)
    sweeps = [(points, np.full(points.shape, 1e-11))] * len(budget.EDGE_STAGES)
    slews, log = stage_logs(tmp_path)
    stages = budget.edge_stages(sweeps, slews, log, 1.8)
    assert [name for name in stages] == [stage[0] for stage in budget.EDGE_STAGES]
    assert stages["gclk"][2] == "counter" and stages["amp"][2] == "buffer"
    # the load is I / slew, so a stage with twice the current is quieter
    assert budget.edge_sigma(*stages["gclk"][:2]) < budget.edge_sigma(*stages["amp"][:2])

    slews, log = stage_logs(tmp_path, {"window": -2e-4})
    with pytest.raises(budget.BudgetError, match="window"):
        budget.edge_stages(sweeps, slews, log, 1.8)
    slews, log = stage_logs(tmp_path, {"mid": 2e-4})
    with pytest.raises(budget.BudgetError, match="mid"):
        budget.edge_stages(sweeps, slews, log, 1.8)
    slews, log = stage_logs(tmp_path)
    with pytest.raises(budget.BudgetError):
        budget.edge_stages(sweeps[:-1], slews, log, 1.8)
    with pytest.raises(budget.BudgetError):
        budget.edge_stages(sweeps, log, slews, 1.8)
    with pytest.raises(budget.BudgetError):
        budget.edge_stages(sweeps, slews, str(tmp_path / "absent.log"), 1.8)
    text = (tmp_path / "noise_counter.log").read_text().replace("divout_g_s = 1e-5",
                                                                 "divout_g_s = 1e-5 x")
    (tmp_path / "noise_counter.log").write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.edge_stages(sweeps, slews, log, 1.8)


def test_stage_noise_file_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "noise_counter.txt"
    with pytest.raises(budget.BudgetError):
        budget.read_noise(str(path), 9)
    points = np.logspace(4, 12.3, 167)
    write_sweeps(path, [(points, np.full(points.shape, 1e-11))] * 5)
    with pytest.raises(budget.BudgetError):
        budget.read_noise(str(path), 9)
    text = path.read_text().splitlines()
    text[7] = " 1.0e+05  nan-ish"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(budget.BudgetError):
        budget.read_noise(str(path), 5)


def test_held_inputs_are_read_and_checked(tmp_path):
    log = tmp_path / "noise_slews.log"
    names = ["hold_%s_%s" % (stage[0], node) for stage in budget.EDGE_STAGES
             for node in stage[5]]
    log.write_text("\n".join("%s = 0.5" % name for name in names) + "\n")
    pairs = budget.held_inputs(str(log), 1.8)
    assert [name for name, _ in pairs] == names
    log.write_text("\n".join("%s = %s" % (name, "2.5" if name == names[3] else "0.5")
                             for name in names) + "\n")
    with pytest.raises(budget.BudgetError, match=names[3]):
        budget.held_inputs(str(log), 1.8)
    log.write_text("\n".join("%s = 0.5" % name for name in names[1:]) + "\n")
    with pytest.raises(budget.BudgetError):
        budget.held_inputs(str(log), 1.8)


def test_stage_figures_add_blocks_in_quadrature():
    points = np.logspace(4, 11, 141)
    def sweep(level):
        return (points, np.full(points.shape, level))
    devices = {"dividers": {"prescaler": (sweep(1e-9), 1e10), "amp": (sweep(3e-9), 1e10),
                            "mid": (sweep(4e-9), 1e10), "gclk": (sweep(12e-9), 1e10)},
               "blocks": {"prescaler": "prescaler", "amp": "buffer", "mid": "buffer",
                          "gclk": "counter"},
               "dividers_held": {"prescaler": (sweep(1e-9), 1e10), "buffer": (sweep(2e-8), 1e10)}}
    figures = dict((name, value) for name, _, value in budget.stage_figures(devices))
    unit = 1e-9 / 1e10 * math.sqrt(1e11 - 1e4) * 1e15
    assert figures["edge_prescaler_fs"] == pytest.approx(unit, rel=1e-6)
    assert figures["edge_buffer_fs"] == pytest.approx(5 * unit, rel=1e-6)
    assert figures["edge_counter_fs"] == pytest.approx(12 * unit, rel=1e-6)
    assert figures["divider_jitter_fs"] == pytest.approx(math.sqrt(170) * unit, rel=1e-6)
    assert figures["edge_buffer_held_fs"] == pytest.approx(20 * unit, rel=1e-6)
    assert figures["divider_held_jitter_fs"] == pytest.approx(math.sqrt(401) * unit, rel=1e-6)
    del devices["blocks"]["gclk"]
    with pytest.raises(KeyError):
        budget.stage_figures(devices)


def test_vco_term_shape_and_scale():
    freq = np.array([1e5, 1e6])
    value = budget.vco_phase(freq, {"a2": 1e2, "a3": 1e7}, scale=2.0)
    np.testing.assert_allclose(value, 2 * (1e2 / freq ** 2 + 1e7 / freq ** 3))
    with pytest.raises(budget.BudgetError):
        budget.vco_phase(freq, {"a2": 1.0})
    with pytest.raises(budget.BudgetError):
        budget.vco_phase(freq, {"a2": -1.0, "a3": 0.0})


def sweep(level, slope=0.0):
    points = np.logspace(4, 10, 61)
    return points, np.sqrt(level * (1e4 / points) ** slope)


def test_gate_passes_its_share_of_white_noise():
    freq = np.array([1e5, 1e6, 10e6])
    np.testing.assert_allclose(budget.gated(freq, sweep(1e-22), 0.1), 0.1 * 1e-22, rtol=0.01)
    np.testing.assert_allclose(budget.gated(freq, sweep(1e-22), 0.3), 0.3 * 1e-22, rtol=0.01)


def test_gate_passes_the_square_of_its_share_of_slow_noise():
    freq = np.array([2e4, 1e5])
    slow = sweep(1e-16, slope=4)
    expected = 0.1 ** 2 * 1e-16 * (1e4 / freq) ** 4
    np.testing.assert_allclose(budget.gated(freq, slow, 0.1), expected, rtol=1e-3)


def test_pump_states_weighted_by_their_shares():
    freq = np.array([1e5, 1e6])
    sweeps = {"idle": sweep(1e-22), "up": sweep(5e-22), "down": sweep(3e-22),
              "window": sweep(11e-22)}
    shares = {"up": 0.2, "down": 0.1, "window": 0.05}
    pump, dac = budget.pump_currents(freq, sweeps, shares)
    np.testing.assert_allclose(pump, (1 + 0.2 * 4 + 0.1 * 2) * 1e-22, rtol=0.01)
    np.testing.assert_allclose(dac, 0.05 * 10e-22, rtol=0.02)
    swapped = dict(sweeps, up=sweep(3e-22), down=sweep(5e-22))
    pump, _ = budget.pump_currents(freq, swapped, shares)
    np.testing.assert_allclose(pump, (1 + 0.2 * 2 + 0.1 * 4) * 1e-22, rtol=0.01)
    with pytest.raises(budget.BudgetError):
        budget.pump_currents(freq, dict(sweeps, window=sweep(0.5e-22)), shares)
    with pytest.raises(budget.BudgetError):
        budget.pump_currents(freq, {"idle": sweep(1e-22), "up": sweep(2e-22)}, shares)


def one_polarity_values(ioffset=40e-6):
    charge = 1e-3 / 128 * 2 / 2.44e9 * np.arange(256)
    return {"fref": 100e6, "pfd_reset": 200e-12, "ioffset": ioffset, "icp_up": 1e-3,
            "dac_window": 2, "dac_period": 1 / 2.44e9, "dac_charge": charge}


def test_state_shares_from_the_pulse_widths():
    values = one_polarity_values()
    shares = budget.state_shares(values, 2.5e9)
    # offset 0.4 ns and the DAC's code-0 charge of Icp for 2 periods at 2.5 GHz
    assert shares["up"] == pytest.approx(0.04 + 0.08 + 0.02)
    assert shares["down"] == pytest.approx(0.02)
    assert shares["window"] == pytest.approx(0.08)
    assert budget.static_charge(values, 2.44e9) == pytest.approx(0.4e-12 + 2e-3 / 2.44e9)
    with pytest.raises(budget.BudgetError):
        budget.state_shares(one_polarity_values(ioffset=5e-3), 2.5e9)


def test_white_record_gives_its_density():
    sigma = 1e-3
    freq = budget.frequency_grid()
    density = budget.quantization_phase(white_record(0, sigma), freq)
    expected = 2 * sigma ** 2 / 100e6
    assert np.median(density) == pytest.approx(expected, rel=0.15)
    variance = budget.integrated_phase(freq, density)
    assert variance == pytest.approx(sigma ** 2 * 0.8, rel=0.15)


def test_bad_records_fail():
    freq = budget.frequency_grid()
    record = white_record(3, 1e-3)
    for key in ("phase_rad", "time_s", "fref"):
        broken = dict(record)
        del broken[key]
        with pytest.raises(budget.BudgetError):
            budget.quantization_phase(broken, freq)
    garbled = dict(record, phase_rad=np.where(np.arange(8192) == 5, np.nan, 0.0))
    with pytest.raises(budget.BudgetError):
        budget.quantization_phase(garbled, freq)
    slow = dict(record, time_s=np.arange(8192) / 50e6)
    with pytest.raises(budget.BudgetError):
        budget.quantization_phase(slow, freq)


# -----------------------------------------------------------------------------
# deck outputs
# -----------------------------------------------------------------------------
def test_noise_sweeps_read_back(tmp_path):
    freq = np.logspace(4, math.log10(50e6), 38)
    path = tmp_path / "noise.txt"
    write_sweeps(path, [(freq, 1e-11 * np.ones(38)), (freq, 2e-11 * np.ones(38))])
    sweeps = budget.read_noise(str(path), 2)
    assert len(sweeps) == 2
    grid = budget.frequency_grid()
    np.testing.assert_allclose(budget.on_grid(grid, sweeps[1]), 4e-22, rtol=1e-9)


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_noise(str(tmp_path / "absent.txt"), 1)
    freq = np.logspace(4, math.log10(50e6), 38)
    path = tmp_path / "noise.txt"
    write_sweeps(path, [(freq, 1e-11 * np.ones(38))])
    with pytest.raises(budget.BudgetError):
        budget.read_noise(str(path), 2)
    text = path.read_text().splitlines()
    text[7] = " 1.2e+05  1.0e-11  7"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(budget.BudgetError):
        budget.read_noise(str(path), 1)
    write_sweeps(path, [(freq[:20], 1e-11 * np.ones(20))])
    with pytest.raises(budget.BudgetError):
        budget.read_noise(str(path), 1)
    write_sweeps(path, [(freq, np.zeros(38))])
    with pytest.raises(budget.BudgetError):
        budget.read_noise(str(path), 1)


def test_missing_record_or_oscillator_term_fails():
    records = [white_record(channel, 1e-4) for channel in range(40) if channel != 7]
    oscillator = {"f0_hz": 2.44e9, "terms": {"thermal": {"a2": 1.0, "a3": 0.0}}}
    channels = [(15, 0.9)] * 40
    ideal = white_record(19, 1e-4)
    with pytest.raises(budget.BudgetError, match="channels \\[7\\]"):
        budget.budget({}, channels, {}, {}, oscillator, records, ideal)
    with pytest.raises(budget.BudgetError):
        budget.budget({}, channels, {}, {}, {"f0_hz": 2.44e9, "terms": {}}, records, ideal)
    with pytest.raises(budget.BudgetError):
        budget.budget({}, channels, {}, {}, {"terms": oscillator["terms"]}, records, ideal)
    every = records + [white_record(7, 1e-4)]
    for wrong in (None, white_record(18, 1e-4)):
        with pytest.raises(budget.BudgetError, match="ideal"):
            budget.budget({}, channels, {}, {}, oscillator, every, wrong)


# -----------------------------------------------------------------------------
# plot groups
# -----------------------------------------------------------------------------
GROUP_NAMES = ("vco_thermal", "vco_flicker_isf", "vco_flicker_amfm", "vco_supply_amfm", "pump",
               "dac", "bias", "filter", "reference", "quantization", "code_cut", "dividers",
               "edges")


def test_plot_groups_keep_every_source_apart():
    from noise import plot
    spectra = {name: np.full(3, float(index + 1)) for index, name in enumerate(GROUP_NAMES)}
    spectra["vco_other"] = np.full(3, 100.0)
    spectra["record"] = np.full(3, 1000.0)
    result = dict(plot.curves(spectra))
    np.testing.assert_allclose(result["DAC"], 6)
    np.testing.assert_allclose(result["Code's cut"], 11)
    np.testing.assert_allclose(result["PFD and buffer edges"], 13)
    np.testing.assert_allclose(result["VCO, other terms"], 100)
    # the record stands for quantization and the cut in the total
    np.testing.assert_allclose(result["Total"], sum(range(1, 14)) - 10 - 11 + 100 + 1000)
    assert "record" not in result
    with pytest.raises(budget.BudgetError):
        plot.curves(dict(spectra, stray=np.ones(3)))
    del spectra["code_cut"]
    with pytest.raises(budget.BudgetError):
        plot.curves(spectra)


def test_plot_of_a_missing_budget_fails(tmp_path):
    from noise import plot
    with pytest.raises(budget.BudgetError):
        plot.read_budget(str(tmp_path / "absent.json"))
    path = tmp_path / "noise_budget.json"
    path.write_text('{"corner": "tt"}')
    with pytest.raises(budget.BudgetError):
        plot.read_budget(str(path))


def test_silent_term_reads_a_floor_level():
    freq = budget.frequency_grid()
    assert budget.level_at(freq, np.zeros(freq.shape), 1e6) == pytest.approx(-300.0)


# -----------------------------------------------------------------------------
# the code's shaped cut
# -----------------------------------------------------------------------------
def cut_record(shaped, count=65536, seed=3):
    """Phase at the detector of a cut of Tvco/64 steps, uniform residue."""
    rng = np.random.default_rng(seed)
    residue = rng.uniform(0.0, 1.0, count + 1)
    cut = residue[1:] - residue[:-1] if shaped else residue[1:] - 0.5
    return {"channel": 19, "fref": 100e6, "fvco": CARRIER, "time_s": np.arange(count) / 100e6,
            "phase_rad": 2 * math.pi * 100e6 * cut / (64 * CARRIER)}


def test_shaped_cut_matches_a_shaped_uniform_sequence():
    # A record's Welch estimate has about six degrees of freedom, so eight
    # records are averaged to hold the comparison within 10 %.
    freq = budget.frequency_grid()
    expected = budget.shaped_cut_phase(freq, CARRIER)
    measured = np.mean([budget.quantization_phase(cut_record(True, seed=seed), freq)
                        for seed in range(8)], axis=0)
    high = freq > 1e6
    assert np.mean(measured[high] / expected[high]) == pytest.approx(1.0, rel=0.1)
    variance = budget.integrated_phase(freq, expected)
    assert budget.integrated_phase(freq, measured) == pytest.approx(variance, rel=0.1)
    # the whole sequence: (2 pi fref LSB)^2 / 6 over fref/2, the band holding most of it
    lsb = 2 * math.pi * 100e6 / (64 * CARRIER)
    assert 0.5 * lsb ** 2 / 6 < variance < lsb ** 2 / 6


def test_unshaped_cut_does_not_pass_for_the_shaped_one():
    freq = budget.frequency_grid()
    expected = budget.shaped_cut_phase(freq, CARRIER)
    unshaped = budget.quantization_phase(cut_record(False), freq)
    low = freq < 1e6
    assert np.min(unshaped[low] / expected[low]) > 10
    with pytest.raises(budget.BudgetError):
        budget.shaped_cut_phase(freq, 0.0)


# -----------------------------------------------------------------------------
# groups of the centre channel
# -----------------------------------------------------------------------------
def centre_point():
    return {"channel": 19, "band": 15, "vctrl": 0.9, "ratio": 24.4, "fvco": CARRIER,
            "kvco": 35e6, "cvar": 8e-12, "icp": 1e-3}


def test_centre_groups_put_the_ideal_record_and_the_cut_in_place_of_the_record():
    freq = budget.frequency_grid()
    values = dict(RESISTIVE, fref=100e6)
    spectra = {"pump": np.full(freq.shape, 1e-14), "record": np.full(freq.shape, 5e-13)}
    ideal = white_record(19, 1e-4)
    groups = budget.centre_groups(freq, centre_point(), values, spectra, ideal)
    assert set(groups) == {"pump", "quantization", "code_cut"}
    np.testing.assert_allclose(groups["quantization"], budget.quantization_phase(ideal, freq))
    paths = budget.transfers(freq, RESISTIVE, 8e-12, 1e-3, 35e6, 24.4)
    np.testing.assert_allclose(groups["code_cut"],
                               budget.shaped_cut_phase(freq, CARRIER) * paths["reference"])


def test_group_figures_at_three_offsets_and_the_totals():
    freq = budget.frequency_grid()
    groups = {"pump": np.full(freq.shape, 2e-12), "quantization": np.full(freq.shape, 4e-12),
              "code_cut": np.full(freq.shape, 6e-12)}
    record = np.full(freq.shape, 8e-12)
    points = [centre_point()] * 40
    figures = {name: value for name, _, value in
               budget.figures_of(freq, points, groups, record, [1e-12] * 40)}
    for offset in ("l10k", "l100k", "l1m"):
        assert figures["%s_pump_dbc" % offset] == pytest.approx(10 * math.log10(1e-12))
    assert figures["l10k_total_dbc"] == pytest.approx(10 * math.log10(5e-12))
    assert figures["l10k_groups_total_dbc"] == pytest.approx(10 * math.log10(6e-12))
    assert figures["jitter_record_ps"] == pytest.approx(
        budget.jitter_seconds(freq, record, CARRIER) * 1e12)
    assert figures["jitter_code_cut_ps"] ** 2 == pytest.approx(
        1.5 * figures["jitter_quantization_ps"] ** 2)


# -----------------------------------------------------------------------------
# datasheet table
# -----------------------------------------------------------------------------
def budget_file(path, corner, scale):
    freq = budget.frequency_grid()
    groups = {name: np.full(freq.shape, scale * (index + 1) * 1e-15)
              for index, name in enumerate(GROUP_NAMES)}
    record = groups["quantization"] + groups["code_cut"]
    budget.write_json(str(path), corner, freq, [centre_point()] * 40, groups, record,
                      [1e-12] * 40)
    return str(path)


def test_table_lists_every_group_at_each_corner(tmp_path):
    from noise import table
    first = budget_file(tmp_path / "tt.json", "tt", 1.0)
    second = budget_file(tmp_path / "ss.json", "ss_hot", 10.0)
    text = table.list_table([first, second])
    assert text.startswith(".. Generated by python3 -m noise.table")
    lines = text.splitlines()
    row = lines.index("   * - DAC")
    level = 10 * math.log10(6e-15 / 2)
    assert lines[row + 1] == "     - %.1f" % level
    assert lines[row + 5] == "     - %.1f" % (level + 10)
    freq = budget.frequency_grid()
    jitter = budget.jitter_seconds(freq, np.full(freq.shape, 6e-15), CARRIER) * 1e12
    assert lines[row + 4] == "     - %.3f" % jitter
    assert lines[row + 8] == "     - %.3f" % (jitter * math.sqrt(10))
    assert "   * - Total" in lines


def test_table_of_a_repeated_missing_or_garbled_corner_fails(tmp_path):
    from noise import table
    first = budget_file(tmp_path / "tt.json", "tt", 1.0)
    with pytest.raises(budget.BudgetError):
        table.list_table([first, first])
    with pytest.raises(budget.BudgetError):
        table.list_table([first, str(tmp_path / "absent.json")])
    garbled = tmp_path / "bad.json"
    garbled.write_text(open(first).read()[:-200])
    with pytest.raises(budget.BudgetError):
        table.list_table([first, str(garbled)])
    with pytest.raises(budget.BudgetError):
        table.list_table([])
