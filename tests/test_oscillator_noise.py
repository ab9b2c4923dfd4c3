# -----------------------------------------------------------------------------
# test_oscillator_noise.py   ISF extraction and phase noise conversion
# -----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from noise import oscillator

FREQ = 2.44e9
STEP = 1e-12
STOP = 40e-9
KICKS = np.array([8e-9, 13.1e-9, 18.3e-9, 23.2e-9, 28.45e-9])


def kicked_sine(shifts, settle=0.0, tau=1e-9, freq=FREQ):
    """Reference sine and a copy whose phase moves by shifts[k] at KICKS[k].

    A share settle of each shift arrives with time constant tau.
    """
    t = np.arange(0.0, STOP + STEP / 2, STEP)
    phase = np.zeros_like(t)
    for when, shift in zip(KICKS, shifts):
        after = np.clip(t - when, 0.0, None)
        on = t > when
        phase += on * shift * ((1 - settle) + settle * (1 - np.exp(-after / tau)))
    return t, np.sin(2 * np.pi * freq * t + phase), np.sin(2 * np.pi * freq * t)


def steps_of(t, kicked, reference):
    crossings, phase, period = oscillator.phase_track(t, kicked, reference)
    steps, _, _ = oscillator.phase_steps(crossings, phase, KICKS, period)
    return steps


# -----------------------------------------------------------------------------
# ISF extraction
# -----------------------------------------------------------------------------
SHIFTS = np.array([1.5e-3, -0.7e-3, 0.3e-3, 2.1e-3, -1.2e-3])


def test_known_steps_are_found():
    steps = steps_of(*kicked_sine(SHIFTS))
    assert steps == pytest.approx(SHIFTS, abs=2e-6)


def test_settling_part_is_counted_in_the_step():
    steps = steps_of(*kicked_sine(SHIFTS, settle=0.3, tau=0.8e-9))
    assert steps == pytest.approx(SHIFTS, abs=2e-5)


def test_double_kick_gives_double_step():
    single = steps_of(*kicked_sine(SHIFTS))
    double = steps_of(*kicked_sine(2 * SHIFTS))
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_swapped_sign_shows():
    steps = steps_of(*kicked_sine(-SHIFTS))
    assert steps == pytest.approx(-SHIFTS, abs=2e-6)
    assert np.all(np.sign(steps) == -np.sign(SHIFTS))


def test_advance_is_positive_phase():
    t, kicked, reference = kicked_sine(SHIFTS)
    crossings, phase, period = oscillator.phase_track(t, kicked, reference)
    assert period == pytest.approx(1 / FREQ, rel=1e-4)
    assert phase[-1] == pytest.approx(SHIFTS.sum(), abs=2e-6)


def test_kick_phase_from_reference_crossings():
    crossings = np.arange(10) * 400e-12
    phases = oscillator.kick_phases(crossings, [1000e-12, 1300e-12])
    assert phases == pytest.approx([np.pi, 0.5 * np.pi])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.kick_phases(crossings, [4e-9])


def test_runaway_twin_is_refused():
    t = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.phase_track(t, np.sin(2 * np.pi * 2.6e9 * t), np.sin(2 * np.pi * FREQ * t))


def test_kick_schedule_sweeps_the_cycle():
    kicks = oscillator.kick_schedule(FREQ)
    times = np.array([when for when, _ in kicks])
    cycles = (times - times[0]) * FREQ
    main = np.sort(np.mod(cycles[:oscillator.KICK_PHASES], 1.0))
    assert np.diff(main) == pytest.approx(1 / oscillator.KICK_PHASES, abs=1e-6)
    extras = np.mod(cycles[oscillator.KICK_PHASES:], 1.0)
    offsets = [offset for offset, _ in oscillator.CHECK_KICKS]
    assert np.mod(extras - offsets + 0.5, 1.0) - 0.5 == pytest.approx(0.0, abs=1e-6)
    assert [charge for _, charge in kicks[oscillator.KICK_PHASES:]] == pytest.approx(
        [factor * oscillator.KICK_CHARGE for _, factor in oscillator.CHECK_KICKS])
    assert np.min(np.diff(times)) > oscillator.KICK_CYCLES / FREQ


def test_fourier_fit_known_coefficients():
    x = np.linspace(0, 2 * np.pi, 20, endpoint=False) + 0.1
    truth = np.array([0.05, 0.2, -1.0, 0.0, 0.1, 0.03, 0.0, 0.0, 0.0])
    values = oscillator.fourier_value(truth, x)
    assert oscillator.fourier_fit(x, values) == pytest.approx(truth, abs=1e-12)
    assert oscillator.harmonic_amplitudes(truth)[0] == pytest.approx(np.hypot(0.2, 1.0))


# -----------------------------------------------------------------------------
# conversion to phase noise
# -----------------------------------------------------------------------------
QMAX = 1.5e-12
WHITE = 1e-22


def test_constant_isf_white_current_gives_hajimiri_a2():
    # L = gamma_rms^2 S / (2 qmax^2 dw^2), with S_phi = 2 L
    gamma = np.full(24, 0.5 / QMAX)
    a2 = oscillator.white_a2(gamma, np.ones(24), np.full(24, WHITE))
    offset = 1e6
    expected = 0.25 * WHITE / (2 * QMAX ** 2 * (2 * np.pi * offset) ** 2)
    assert oscillator.ssb_dbc(a2, 0.0, offset) == pytest.approx(10 * np.log10(expected),
                                                                abs=1e-9)


def test_sine_isf_has_half_the_power_and_no_flicker():
    x = 2 * np.pi * np.arange(24) / 24
    gamma = np.sin(x) / QMAX
    a2 = oscillator.white_a2(gamma, np.ones(24), np.full(24, WHITE))
    assert a2 == pytest.approx(0.5 * WHITE / QMAX ** 2 / (4 * np.pi ** 2), rel=1e-9)
    constant = oscillator.flicker_a3(np.abs(gamma), np.ones(24), np.full(24, 1e-12))
    assert oscillator.flicker_a3(gamma, np.ones(24), np.full(24, 1e-12)) < 1e-20 * constant


def test_flicker_takes_the_dc_part():
    gamma = np.full(24, 0.1 / QMAX)
    a3 = oscillator.flicker_a3(gamma, np.full(24, 0.5), np.full(24, 4e-12))
    assert a3 == pytest.approx((0.1 / QMAX * 0.5 * 2e-6) ** 2 / (4 * np.pi ** 2), rel=1e-9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.flicker_a3(gamma, gamma, np.full(24, -1.0))


def test_harmonic_weighting():
    x = 2 * np.pi * np.arange(24) / 24
    samples = (np.cos(x) + 0.5 * np.sin(2 * x) + 3.0) / QMAX
    densities = [1e-22, 4e-22, 9e-22]
    expected = (0.5 * 1e-22 + 0.5 * 0.25 * 4e-22) / QMAX ** 2 / (4 * np.pi ** 2)
    assert oscillator.sampled_harmonic_a2(samples, densities) == pytest.approx(expected,
                                                                                rel=1e-9)
    coeffs = np.array([3.0, 1.0, 0.0, 0.0, 0.5]) / QMAX
    assert oscillator.harmonic_a2(coeffs, densities) == pytest.approx(expected, rel=1e-9)


def test_pair_shares_follow_the_other_device():
    first = oscillator.pair_shares([0.03, 0.01], [0.01, 0.03])
    assert first[0] == pytest.approx([0.25, 0.75])
    assert first[1] == pytest.approx([0.75, 0.25])
    assert first[2] == pytest.approx([0.25, -0.25])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.pair_shares([0.0], [0.0])


def test_fm_term_and_spectrum_split():
    a2, a3 = oscillator.fm_terms(2e9, 1e-19, 1e-13)
    assert (a2, a3) == pytest.approx((4e-1, 4e5))
    freq = np.geomspace(1e3, 1e10, 71)
    density = 1e-22 + 1e-15 / freq
    assert oscillator.split_spectrum(freq, density, 1e4, 1e9) == pytest.approx(
        (1e-22, 1e-15), rel=1e-3)
    assert oscillator.fit_spectrum(freq, density, (1e4, 4e7)) == pytest.approx(
        (1e-22, 1e-15), rel=1e-6)


def test_ssb_of_a_known_density():
    assert oscillator.ssb_dbc(2e-12 * 1e12, 0.0, 1e6) == pytest.approx(-120.0, abs=1e-9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.ssb_dbc(0.0, 0.0)


# -----------------------------------------------------------------------------
# data files and netlists
# -----------------------------------------------------------------------------
def test_missing_kick_file_raises(tmp_path):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.read_kick(str(tmp_path / "noise_osc_kick.txt"))


def test_garbled_kick_file_raises(tmp_path):
    path = tmp_path / "noise_osc_kick.txt"
    path.write_text(" ".join(oscillator.KICK_COLUMNS) + "\n1 2 3\n4 5 oops 6\n")
    with pytest.raises(oscillator.OscillatorError):
        oscillator.read_kick(str(path))


def test_kick_file_without_a_column_raises(tmp_path):
    path = tmp_path / "noise_osc_kick.txt"
    names = oscillator.KICK_COLUMNS[:-1]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(["1"] * len(names))
                                                       for _ in range(3)) + "\n")
    with pytest.raises(oscillator.OscillatorError):
        oscillator.read_kick(str(path))


def test_noise_file_checks(tmp_path):
    path = tmp_path / "noise_osc_tank.txt"
    with pytest.raises(oscillator.OscillatorError):
        oscillator.read_noise(str(path), 1)
    path.write_text(" frequency onoise_spectrum inoise_spectrum\n"
                    " 1e9 2e-10 4e-12\n 2e9 3e-10 5e-12\n")
    freq, out, into = oscillator.read_noise(str(path), 1)[0]
    assert out == pytest.approx([4e-20, 9e-20])
    assert into == pytest.approx([16e-24, 25e-24])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.read_noise(str(path), 2)
    path.write_text(" frequency onoise_spectrum inoise_spectrum\n"
                    " 1e9 0 4e-12\n 2e9 3e-10 5e-12\n")
    with pytest.raises(oscillator.OscillatorError):
        oscillator.read_noise(str(path), 1)


def test_echoed_value_must_be_there(tmp_path):
    path = tmp_path / "noise_osc_devices.log"
    path.write_text("tail_current = 0.00295\n")
    assert oscillator.read_value(str(path), "tail_current") == pytest.approx(0.00295)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.read_value(str(path), "ideal_tail")


CORE = os.path.join(os.path.dirname(__file__), "cases", "noise_osc_core.spice")


def test_pair_device_copied_from_the_netlist():
    lines = oscillator.device_cell(CORE, "xm1", "osc_pair")
    assert lines[0] == ".subckt osc_pair d g s b"
    assert lines[1].split()[:6] == ["xdevice", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8"]
    assert "nf=12" in lines[1] and "ps=67" in lines[1]
    with pytest.raises(oscillator.OscillatorError):
        oscillator.device_cell(CORE, "xm9", "osc_pair")
