# -----------------------------------------------------------------------------
# measure.py   Waveform measurements of the loop bench
# -----------------------------------------------------------------------------
import numpy as np


class MeasureError(RuntimeError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value vectors differ in shape")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def _inside(t, start, stop):
    # the simulator's last point may fall a rounding error short of its stop time
    slack = 1e-6 * (stop - start)
    if t[0] > start + slack or t[-1] < stop - slack:
        raise MeasureError("window %.4g..%.4g s lies outside the data %.4g..%.4g s"
                           % (start, stop, t[0], t[-1]))


def rising_crossings(t, v, level=0.0):
    """Times at which v rises through level, linearly interpolated."""
    t, v = _check(t, v)
    below = v[:-1] < level
    above = v[1:] >= level
    index = np.nonzero(below & above)[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(t, v, start, stop, level=0.0):
    """Mean frequency over [start, stop] from the first to the last rising crossing."""
    if not stop > start:
        raise MeasureError("empty window")
    t, v = _check(t, v)
    _inside(t, start, stop)
    edges = rising_crossings(t, v, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError("fewer than three rising crossings in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def ppm_error(measured, target):
    if not target > 0:
        raise MeasureError("target frequency must be positive")
    return (measured - target) / target * 1e6


def mean_power(t, current, volts, start, stop):
    """Mean power delivered by a supply over [start, stop].

    current is the supply source's branch current as ngspice gives it, which is
    negative while the source delivers power.
    """
    t, current = _check(t, current)
    if not stop > start:
        raise MeasureError("empty window")
    _inside(t, start, stop)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the power window")
    tw, iw = t[inside], current[inside]
    charge = np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw))
    return -volts * charge / (tw[-1] - tw[0])


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop] (trapezoidal)."""
    t, v = _check(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the window")
    tw, vw = t[inside], v[inside]
    return np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0])


def open_loop(freq, transimpedance, icp, kvco, ratio):
    """Unity-gain frequency and phase margin of the charge-pump loop.

    transimpedance is vctrl over the pump current (complex, ohm) at freq (Hz),
    kvco in Hz/V, icp in A. L(s) = Icp * Z(s) * Kvco / (N * s).
    """
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(transimpedance, dtype=complex)
    if freq.ndim != 1 or freq.shape != z.shape or freq.size < 3:
        raise MeasureError("open loop needs matching frequency and impedance vectors")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must rise from above zero")
    if not (icp > 0 and kvco > 0 and ratio > 0):
        raise MeasureError("icp, kvco and ratio must be positive")
    gain = icp * z * kvco / (ratio * 2j * np.pi * freq)
    magnitude = np.abs(gain)
    index = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if index.size == 0:
        raise MeasureError("the open loop never crosses unity gain in the sweep")
    k = index[0]
    lf0, lf1 = np.log(freq[k]), np.log(freq[k + 1])
    lm0, lm1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
    share = (0.0 - lm0) / (lm1 - lm0)
    ugf = float(np.exp(lf0 + share * (lf1 - lf0)))
    phase = np.unwrap(np.angle(gain))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    margin = 180.0 + np.degrees(phase_at)
    margin = (margin + 180.0) % 360.0 - 180.0
    return ugf, float(margin)


def time_errors(t, ref, div, level, start=None):
    """Divider edge minus reference edge for each reference cycle (s).

    Each reference edge is paired with the divider edge nearest it within half
    a reference period. A cycle without one ends the trace, because the two
    edge trains then no longer pair up.
    """
    ref_edges = rising_crossings(t, ref, level)
    div_edges = rising_crossings(t, div, level)
    if start is not None:
        ref_edges = ref_edges[ref_edges >= start]
    if ref_edges.size < 2 or div_edges.size < 1:
        raise MeasureError("too few reference or divider edges")
    half = 0.5 * np.median(np.diff(ref_edges))
    errors = []
    for edge in ref_edges:
        offset = div_edges - edge
        nearest = offset[np.argmin(np.abs(offset))]
        if abs(nearest) >= half:
            break
        errors.append(nearest)
    if not errors:
        raise MeasureError("no divider edge within half a period of a reference edge")
    return np.array(errors)


def moving_average(values, count):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < count or count < 1:
        raise MeasureError("moving average of %d needs at least that many values" % count)
    return np.convolve(values, np.ones(count) / count, mode="valid")


def step_agreement(reference, model, step, cycles=8):
    """Largest gap between two phase-step responses, as a percentage of the step.

    reference and model are time errors per reference cycle (s) from the same
    first comparison. Each is averaged over cycles to remove the modulator's
    dither and taken from its own settled value (the mean of its last cycles),
    and the largest gap between the two over their common length is returned.
    """
    traces = []
    for name, trace in (("reference", reference), ("model", model)):
        trace = np.asarray(trace, dtype=float)
        if trace.ndim != 1 or trace.size < 3 * cycles:
            raise MeasureError("the %s trace needs at least %d cycles" % (name, 3 * cycles))
        if not np.all(np.isfinite(trace)):
            raise MeasureError("the %s trace holds a non-finite value" % name)
        traces.append(trace)
    if not (np.isfinite(step) and abs(step) > 0):
        raise MeasureError("the step must be a non-zero number")
    length = min(trace.size for trace in traces)
    responses = []
    for trace in traces:
        averaged = moving_average(trace[:length], cycles)
        responses.append(averaged - np.mean(trace[length - cycles:length]))
    return float(np.max(np.abs(responses[0] - responses[1])) / abs(step) * 100.0)


def accumulated_error(ratios, nominal):
    """Modulator error at each divider edge (VCO cycles): ratios loaded so far less nominal.

    ratios holds the ratio of each divider period, the one ending at the edge
    included. The result is known up to one constant.
    """
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size < 1 or not np.all(np.isfinite(ratios)):
        raise MeasureError("ratios must be a non-empty vector of numbers")
    if not (np.isfinite(nominal) and nominal > 0):
        raise MeasureError("the nominal ratio must be positive")
    if np.any(np.abs(ratios - nominal) > 8):
        raise MeasureError("a ratio lies more than 8 from the nominal %.6f" % nominal)
    return np.cumsum(ratios - nominal)


def without_modulator(errors, accumulated, period):
    """Time errors less the modulator's own error (accumulated cycles times period).

    What is left is the loop's response alone, free of the divider's dither.
    """
    errors = np.asarray(errors, dtype=float)
    accumulated = np.asarray(accumulated, dtype=float)
    if errors.ndim != 1 or errors.shape != accumulated.shape or errors.size < 1:
        raise MeasureError("time errors and modulator errors differ in length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(accumulated))):
        raise MeasureError("a time error or modulator error is not a number")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError("the VCO period must be positive")
    # MASH 1-1-1 keeps its error within a few cycles
    if np.ptp(accumulated) > 16:
        raise MeasureError("the modulator error spans %.1f cycles" % np.ptp(accumulated))
    return errors - accumulated * period
