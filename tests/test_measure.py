# -----------------------------------------------------------------------------
# test_measure.py   Known answers for the loop bench's measurements
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from pllsim import measure


def sine(freq, stop, step=4e-12, phase=0.3):
    t = np.arange(0.0, stop + step / 2, step)
    return t, np.sin(2 * np.pi * freq * t + phase)


# frequency
def test_frequency_known_answer():
    t, v = sine(2.44e9, 200e-9)
    freq = measure.mean_frequency(t, v, 50e-9, 200e-9)
    assert abs(freq - 2.44e9) / 2.44e9 < 2e-6


def test_frequency_tells_half_from_whole():
    t, v = sine(1.22e9, 200e-9)
    freq = measure.mean_frequency(t, v, 50e-9, 200e-9)
    assert abs(freq - 1.22e9) / 1.22e9 < 2e-6


def test_frequency_counts_rising_edges_only():
    t, v = sine(2.44e9, 100e-9)
    rising = measure.rising_crossings(t, v)
    falling = measure.rising_crossings(t, -v)
    assert rising.size == pytest.approx(2.44e9 * 100e-9, abs=1)
    # a rising edge of v is a falling edge of -v, half a period away
    assert abs((falling[0] - rising[0]) % (1 / 2.44e9) - 0.5 / 2.44e9) < 2e-12


def test_frequency_window_outside_data_fails():
    t, v = sine(2.44e9, 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency(t, v, 40e-9, 60e-9)


def test_frequency_flat_signal_fails():
    t = np.linspace(0, 1e-6, 1000)
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency(t, np.zeros_like(t), 0, 1e-6)


def test_frequency_garbled_input_fails():
    t, v = sine(2.44e9, 50e-9)
    v[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency(t, v, 10e-9, 40e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency(t[:-1], v, 10e-9, 40e-9)


# error in ppm
def test_ppm_sign_and_size():
    assert measure.ppm_error(2.44e9 * (1 + 5e-6), 2.44e9) == pytest.approx(5.0, rel=1e-6)
    assert measure.ppm_error(2.44e9 * (1 - 5e-6), 2.44e9) == pytest.approx(-5.0, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.ppm_error(1.0, 0.0)


# power
def test_power_known_answer_and_sign():
    t = np.linspace(0, 2e-6, 2001)
    current = -np.where(t < 1e-6, 5e-3, 10e-3)
    assert measure.mean_power(t, current, 1.8, 1e-6, 2e-6) == pytest.approx(18e-3, rel=1e-3)
    assert measure.mean_power(t, current, 1.8, 0, 0.9e-6) == pytest.approx(9e-3, rel=1e-3)


def test_power_missing_window_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(t, -np.ones_like(t), 1.8, 0.5e-6, 2e-6)


def test_window_mean():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 0.5e-6, 1.0, 3.0)
    assert measure.window_mean(t, v, 0.5e-6, 1e-6) == pytest.approx(3.0, rel=1e-2)
    assert measure.window_mean(t, v, 0.0, 0.49e-6) == pytest.approx(1.0, rel=1e-9)


# open loop
def type_two_loop(ugf, margin, icp=400e-6, kvco=36e6, ratio=24.4):
    """A second-order charge-pump loop with a known crossing and margin.

    Z(s) = (1 + s/wz) / (s C (1 + s/wp)) with wz and wp placed symmetrically
    around the crossing, so that the margin is atan(b) - atan(1/b).
    """
    b = np.tan(np.radians((margin + 90) / 2))
    wc = 2 * np.pi * ugf
    wz, wp = wc / b, wc * b
    freq = np.logspace(3, 9, 2000)
    s = 2j * np.pi * freq
    shape = (1 + s / wz) / (1 + s / wp)
    gain_at = abs((1 + 1j * wc / wz) / (1 + 1j * wc / wp))
    capacitance = icp * kvco * gain_at / (ratio * wc * wc / (2 * np.pi)) / (2 * np.pi)
    z = shape / (s * capacitance)
    return freq, z, icp, kvco, ratio


@pytest.mark.parametrize("ugf, margin", [(1e6, 55.0), (0.7e6, 40.0), (1.3e6, 62.0)])
def test_open_loop_known_answer(ugf, margin):
    freq, z, icp, kvco, ratio = type_two_loop(ugf, margin)
    got_ugf, got_margin = measure.open_loop(freq, z, icp, kvco, ratio)
    assert got_ugf == pytest.approx(ugf, rel=0.01)
    assert got_margin == pytest.approx(margin, abs=0.5)


def test_open_loop_scales_with_pump_current():
    freq, z, icp, kvco, ratio = type_two_loop(1e6, 55.0)
    base, _ = measure.open_loop(freq, z, icp, kvco, ratio)
    more, _ = measure.open_loop(freq, z, 2 * icp, kvco, ratio)
    assert more > 1.3 * base


def test_open_loop_without_crossing_fails():
    freq, z, icp, kvco, ratio = type_two_loop(1e6, 55.0)
    with pytest.raises(measure.MeasureError):
        measure.open_loop(freq[:200], z[:200] * 1e-9, icp, kvco, ratio)
    with pytest.raises(measure.MeasureError):
        measure.open_loop(freq[::-1], z[::-1], icp, kvco, ratio)
    with pytest.raises(measure.MeasureError):
        measure.open_loop(freq, z, -icp, kvco, ratio)


# time error per reference cycle
def square(t, period, delay, vdd=1.8):
    phase = ((t - delay) % period) / period
    return np.where(phase < 0.5, vdd, 0.0)


@pytest.mark.parametrize("lag", [1.2e-9, -0.4e-9, 4.5e-9])
def test_time_errors_known_answer(lag):
    t = np.arange(0, 400e-9, 5e-12)
    ref = square(t, 10e-9, 3e-9)
    div = square(t, 10e-9, 3e-9 + lag)
    errors = measure.time_errors(t, ref, div, 0.9, start=10e-9)
    assert errors.size >= 35
    assert np.allclose(errors, lag, atol=10e-12)


def test_time_errors_stop_where_edges_part():
    t = np.arange(0, 200e-9, 5e-12)
    ref = square(t, 10e-9, 3e-9)
    div = np.where(t < 100e-9, square(t, 10e-9, 4e-9), 0.0)
    errors = measure.time_errors(t, ref, div, 0.9, start=10e-9)
    assert errors.size == 9


def test_time_errors_without_divider_fail():
    t = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(measure.MeasureError):
        measure.time_errors(t, square(t, 10e-9, 0), np.zeros_like(t), 0.9)


# agreement of two phase-step responses
def step_trace(height, length=120, settle=40, step=4e-9, pattern=(1, -1, 2, -2, 0, 3, -3, 0)):
    """height * step before settle cycles, zero after, plus a dither of period 8."""
    trace = np.where(np.arange(length) < settle, height * step, 0.0)
    dither = np.resize(np.array(pattern, dtype=float) * 0.3e-9, length)
    return trace + dither


def test_agreement_known_answer():
    reference = step_trace(1.0)
    model = step_trace(0.8, pattern=(2, 0, -1, 1, -2, 0, 1, -1))
    assert measure.step_agreement(reference, model, 4e-9) == pytest.approx(20.0, abs=1e-6)


def test_agreement_sees_a_swapped_sign():
    reference = step_trace(1.0)
    assert measure.step_agreement(reference, -reference, 4e-9) == pytest.approx(200.0, rel=1e-6)


def test_agreement_is_symmetric_for_unequal_traces():
    short = step_trace(0.7, length=100)
    long = step_trace(1.0, length=160)
    first = measure.step_agreement(short, long, 4e-9)
    second = measure.step_agreement(long, short, 4e-9)
    assert first == pytest.approx(30.0, abs=1e-6)
    assert second == pytest.approx(first)


def test_agreement_ignores_settled_offsets():
    reference = step_trace(1.0)
    assert measure.step_agreement(reference, reference + 0.5e-9, 4e-9) == pytest.approx(0.0,
                                                                                       abs=1e-9)


@pytest.mark.parametrize("model, step", [
    (np.full(120, np.nan), 4e-9),
    (np.zeros(10), 4e-9),
    (np.zeros((2, 60)), 4e-9),
    (np.zeros(120), 0.0),
    (np.zeros(120), float("nan")),
])
def test_agreement_garbled_input_fails(model, step):
    with pytest.raises(measure.MeasureError):
        measure.step_agreement(step_trace(1.0), model, step)


# modulator error taken out of the time errors
def dithered(ratios, nominal=24.4, period=0.41e-9, response=None):
    accumulated = np.cumsum(np.asarray(ratios, dtype=float) - nominal)
    loop = np.zeros(len(ratios)) if response is None else np.asarray(response)
    return loop + accumulated * period, accumulated


def test_accumulated_error_known_answer():
    accumulated = measure.accumulated_error([25, 24, 24, 25, 24], 24.4)
    assert accumulated == pytest.approx([0.6, 0.2, -0.2, 0.4, 0.0])


def test_accumulated_error_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.accumulated_error([], 24.4)
    with pytest.raises(measure.MeasureError):
        measure.accumulated_error([25, np.nan], 24.4)
    with pytest.raises(measure.MeasureError):
        measure.accumulated_error([25, 24], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.accumulated_error([25, 240], 24.4)


def test_without_modulator_leaves_the_loop_response():
    ratios = [25, 23, 25, 24, 25] * 24
    response = 1e-9 * np.exp(-np.arange(120) / 20.0)
    errors, accumulated = dithered(ratios, response=response)
    assert np.ptp(errors - response) > 0.5e-9
    left = measure.without_modulator(errors, accumulated, 0.41e-9)
    assert left == pytest.approx(response, abs=1e-15)


def test_without_modulator_sign_and_period():
    errors, accumulated = dithered([25, 24, 24, 25, 24])
    # adding the error back, or with twice the period, leaves the dither in
    assert np.ptp(measure.without_modulator(errors, -accumulated, 0.41e-9)) > 0.3e-9
    assert np.ptp(measure.without_modulator(errors, accumulated, 0.82e-9)) > 0.15e-9


def test_without_modulator_agreement_of_unequal_dither_both_orders():
    response = -1e-9 * np.exp(-np.arange(120) / 20.0)
    first, first_acc = dithered([25, 23, 25, 24, 25] * 24, response=response)
    second, second_acc = dithered([24, 25, 25, 23, 25] * 24, response=0.8 * response)
    step = response[0] - np.mean(response[-8:])
    clean = [measure.without_modulator(first, first_acc, 0.41e-9),
             measure.without_modulator(second, second_acc, 0.41e-9)]
    forward = measure.step_agreement(clean[0], clean[1], step)
    backward = measure.step_agreement(clean[1], clean[0], step)
    assert forward == pytest.approx(backward)
    # a fifth of the step apart at the start, less the 8-cycle mean's smoothing
    assert 15 < forward < 20


@pytest.mark.parametrize("accumulated", [[0.1, 0.2], [0.1, np.nan, 0.3], [0.0, 40.0, 0.0]])
def test_without_modulator_garbled_input_fails(accumulated):
    with pytest.raises(measure.MeasureError):
        measure.without_modulator([1e-9, 2e-9, 3e-9], accumulated, 0.41e-9)


def test_without_modulator_needs_a_period():
    with pytest.raises(measure.MeasureError):
        measure.without_modulator([1e-9], [0.2], 0.0)
