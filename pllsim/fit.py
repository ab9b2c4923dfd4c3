# -----------------------------------------------------------------------------
# fit.py   Block measurements and fits for the loop model
# -----------------------------------------------------------------------------
import math
import os

import numpy as np

from . import measure


class FitError(RuntimeError):
    pass


FREF = 100e6
NINT = 24
CHANNELS = 40
BANDS = 32
GRID = 7

# keys of the model parameter file, in the order written
SCALARS = ("vdd", "vmid", "fref", "icp_up", "icp_dn", "ioffset", "ileak", "pfd_reset",
           "div_delay", "dac_lsb", "dac_window", "dac_period", "dac_vtable", "dac_slope",
           "r1", "c1", "c2", "r3", "c3", "rpark", "vco_start")

# DAC codes and the codes a dac_charge line holds
CODE_MIN = -128
CODES = 256
CODE_ROW = 16


# -----------------------------------------------------------------------------
# data files
# -----------------------------------------------------------------------------
def read_blocks(path, names, count):
    """Blocks of a wrdata file written with appendwrite, one header line each.

    Returns count dicts of columns; fails on a missing file, a wrong count,
    a missing column or a garbled number.
    """
    if not os.path.isfile(path):
        raise FitError("no data file %s" % path)
    blocks = []
    header = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                row = [float(word) for word in words]
            except ValueError:
                header = [word.lower() for word in words]
                blocks.append((header, []))
                continue
            if header is None or len(row) != len(header):
                raise FitError("%s line %d: %d values under %s"
                               % (path, number, len(row), header))
            blocks[-1][1].append(row)
    if len(blocks) != count:
        raise FitError("%s holds %d blocks, %d expected" % (path, len(blocks), count))
    result = []
    for header, rows in blocks:
        if not rows:
            raise FitError("%s has an empty block" % path)
        data = np.array(rows)
        if not np.all(np.isfinite(data)):
            raise FitError("%s holds a non-finite value" % path)
        columns = {}
        for name in names:
            if name.lower() not in header:
                raise FitError("%s lacks %s (has %s)" % (path, name, " ".join(header)))
            columns[name] = data[:, header.index(name.lower())]
        result.append(columns)
    return result


def read_echo(path, name, count=1):
    """Numbers echoed as 'name = a [b ...]' in an ngspice log."""
    if not os.path.isfile(path):
        raise FitError("no log %s" % path)
    found = []
    with open(path, errors="replace") as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 3 and words[0] == name and words[1] == "=":
                try:
                    found.append([float(word) for word in words[2:]])
                except ValueError:
                    raise FitError("%s: garbled %s line: %s" % (path, name, line.strip()))
    if len(found) != 1 or len(found[0]) != count:
        raise FitError("%s: %s printed %d times, once with %d values expected"
                       % (path, name, len(found), count))
    return found[0] if count > 1 else found[0][0]


# -----------------------------------------------------------------------------
# oscillator
# -----------------------------------------------------------------------------
def resonance(freq, admittance_imag):
    """Frequency where the imaginary part of the tank admittance rises through zero.

    A cubic through the two points on either side of the crossing keeps the
    error within 1 ppm on a 100 MHz step, where a quadratic through three
    needs a 25 MHz step.
    """
    f = np.asarray(freq, dtype=float)
    y = np.asarray(admittance_imag, dtype=float)
    if f.ndim != 1 or f.shape != y.shape or f.size < 4:
        raise FitError("resonance needs matching vectors of at least four points")
    if np.any(np.diff(f) <= 0):
        raise FitError("resonance sweep is not rising")
    index = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if index.size != 1:
        raise FitError("admittance crosses zero upward %d times in %.3g..%.3g Hz"
                       % (index.size, f[0], f[-1]))
    k = int(index[0])
    lo = max(0, min(k - 1, f.size - 4))
    fs, ys = f[lo:lo + 4], y[lo:lo + 4]
    center = 0.5 * (fs[1] + fs[2])
    scale = fs[3] - fs[0]
    poly = np.polyfit((fs - center) / scale, ys, 3)
    roots = np.roots(poly)
    roots = roots[np.abs(roots.imag) < 1e-9].real * scale + center
    roots = roots[(roots >= f[k]) & (roots <= f[k + 1])]
    if roots.size != 1:
        return float(f[k] - y[k] * (f[k + 1] - f[k]) / (y[k + 1] - y[k]))
    return float(roots[0])


def local_slopes(grid, values):
    """Slope at each grid point: central differences, one-sided at the ends."""
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=float)
    if grid.ndim != 1 or grid.shape != values.shape[-1:] or grid.size < 3:
        raise FitError("slopes need at least three grid points")
    if np.any(np.diff(grid) <= 0):
        raise FitError("grid is not rising")
    return np.gradient(values, grid, axis=-1, edge_order=1)


def band_ratio(anchors, ratios, bands=BANDS):
    """Large-signal over small-signal frequency, interpolated between measured bands."""
    anchors = np.asarray(anchors, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if anchors.size < 2 or anchors.shape != ratios.shape or np.any(np.diff(anchors) <= 0):
        raise FitError("band ratio needs rising anchor bands with one ratio each")
    if np.any(np.abs(ratios - 1) > 0.02):
        raise FitError("large and small-signal frequencies differ by more than 2 %% (%s)"
                       % ", ".join("%.4f" % r for r in ratios))
    return np.interp(np.arange(bands), anchors, ratios)


def settled_frequency(t, vd, stop, span=8e-9):
    """Mean frequency over the last span of a start-up run."""
    return measure.mean_frequency(t, vd, stop - span, stop)


def start_time(t, vd, start, stop, tolerance=100e-6, span=2e-9):
    """Time from start until every span-long window stays within tolerance of the end."""
    final = settled_frequency(t, vd, stop)
    edges = measure.rising_crossings(t, vd)
    windows = np.arange(start, stop - span, span / 2)
    bad = []
    for begin in windows:
        chosen = edges[(edges >= begin) & (edges < begin + span)]
        if chosen.size < 3:
            bad.append(begin)
            continue
        freq = (chosen.size - 1) / (chosen[-1] - chosen[0])
        if abs(freq / final - 1) > tolerance:
            bad.append(begin)
    if not bad:
        return 0.0
    last = max(bad) + span
    if last > stop - 2 * span:
        raise FitError("the oscillator has not settled to %.0f ppm by %.3g s"
                       % (tolerance * 1e6, stop))
    return last - start


def edge_delay(t, cause, effect, level_cause, level_effect, start, stop):
    """Mean delay from each rising edge of effect back to the last rising edge of cause.

    Only edges of effect within [start, stop] are used. The delay is taken
    modulo the cause's period, so it must be shorter than that period.
    """
    causes = measure.rising_crossings(t, cause, level_cause)
    effects = measure.rising_crossings(t, effect, level_effect)
    effects = effects[(effects >= start) & (effects <= stop)]
    if effects.size == 0:
        raise FitError("no rising edge of the output in %.3g..%.3g s" % (start, stop))
    delays = []
    for edge in effects:
        before = causes[causes < edge]
        if before.size == 0:
            raise FitError("an output edge at %.4g s has no input edge before it" % edge)
        delays.append(edge - before[-1])
    return float(np.mean(delays))


def division_ratios(t, vd, clock, level, start, stop):
    """Each clock period within [start, stop] in mean oscillator periods there."""
    period = 1 / measure.mean_frequency(t, vd, start, stop)
    edges = measure.rising_crossings(t, clock, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise FitError("%d clock edges in %.3g..%.3g s, at least 3 needed"
                       % (edges.size, start, stop))
    return np.diff(edges) / period


def pulse_width(t, signal, level, start, stop):
    """Mean high time of the complete pulses of signal inside [start, stop]."""
    rises = measure.rising_crossings(t, signal, level)
    falls = measure.rising_crossings(t, -np.asarray(signal), -level)
    widths = []
    for rise in rises[(rises >= start) & (rises <= stop)]:
        after = falls[(falls > rise) & (falls <= stop)]
        if after.size:
            widths.append(after[0] - rise)
    if not widths:
        raise FitError("no complete pulse in %.3g..%.3g s" % (start, stop))
    return float(np.mean(widths))


def overlap(t, first, second, level):
    """Mean time both signals are above level, over each pulse of first."""
    t = np.asarray(t, dtype=float)
    rises_a = measure.rising_crossings(t, first, level)
    falls_a = measure.rising_crossings(t, -np.asarray(first), -level)
    rises_b = measure.rising_crossings(t, second, level)
    falls_b = measure.rising_crossings(t, -np.asarray(second), -level)
    widths = []
    for rise in rises_a:
        fall = falls_a[falls_a > rise]
        other_rise = rises_b[rises_b <= (fall[0] if fall.size else t[-1])]
        if fall.size == 0 or other_rise.size == 0:
            continue
        other_rise = other_rise[-1]
        other_fall = falls_b[falls_b > other_rise]
        if other_fall.size == 0:
            continue
        width = min(fall[0], other_fall[0]) - max(rise, other_rise)
        if width > 0:
            widths.append(width)
    if not widths:
        raise FitError("the two signals are never on together")
    return float(np.mean(widths))


def window_charge(t, current, start, stop):
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3 or t[0] > start or t[-1] < stop:
        raise FitError("charge window %.3g..%.3g s lies outside the data" % (start, stop))
    tw, iw = t[inside], current[inside]
    return float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)))


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


# -----------------------------------------------------------------------------
# loop filter
# -----------------------------------------------------------------------------
def filter_values(freq, y_in, y_transfer, y_out):
    """R1, C1, C2, R3 and C3 from the filter's two-port admittances.

    y_in is the current into the pump node per volt there with vctrl held,
    y_transfer the current that then leaves through vctrl's source, y_out the
    current into vctrl per volt there with the pump node held.
    """
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    y_in = np.asarray(y_in, dtype=complex)
    y_transfer = np.asarray(y_transfer, dtype=complex)
    y_out = np.asarray(y_out, dtype=complex)
    if w.ndim != 1 or w.size < 5 or any(v.shape != w.shape for v in (y_in, y_transfer, y_out)):
        raise FitError("filter fit needs matching sweeps of at least five points")
    low = w < 2 * np.pi * 10e6
    if np.count_nonzero(low) < 3:
        raise FitError("filter sweep has too few points below 10 MHz")
    r3 = 1.0 / float(np.median(y_transfer.real[low]))
    c3 = float(np.median(y_out.imag[low] / w[low]))

    # Y = jw(C1+C2) - w^2 tau C2 - jw tau Y, tau = R1 C1, solved in least squares
    ya = y_in - 1.0 / r3
    rows = np.concatenate([
        np.column_stack([np.zeros_like(w), -w ** 2, w * ya.imag]),
        np.column_stack([w, np.zeros_like(w), -w * ya.real])])
    rhs = np.concatenate([ya.real, ya.imag])
    weight = 1.0 / np.concatenate([np.abs(ya), np.abs(ya)])
    rows = rows * weight[:, None]
    scale = np.linalg.norm(rows, axis=0)
    if np.any(scale == 0):
        raise FitError("filter sweep gives a degenerate fit")
    solution = np.linalg.lstsq(rows / scale, rhs * weight, rcond=None)[0] / scale
    total, product, tau = solution
    if not (tau > 0 and product > 0):
        raise FitError("filter fit gave a negative time constant")
    c2 = product / tau
    c1 = total - c2
    r1 = tau / c1 if c1 > 0 else -1.0
    values = {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}
    model = 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r1 * c1)
    residual = float(np.max(np.abs(model - ya) / np.abs(ya)))
    limits = {"r1": (500, 50e3), "c1": (10e-12, 2e-9), "c2": (0.2e-12, 50e-12),
              "r3": (10, 20e3), "c3": (10e-15, 5e-12)}
    for key, (low_limit, high_limit) in limits.items():
        if not low_limit <= values[key] <= high_limit:
            raise FitError("filter fit: %s = %.4g lies outside %.3g..%.3g"
                           % (key, values[key], low_limit, high_limit))
    if residual > 0.02:
        raise FitError("filter fit misses the measured admittance by %.1f %%" % (residual * 100))
    return values, residual


def transimpedance(freq, r1, c1, c2, r3, c3, cvar):
    """vctrl over the pump current of the third-order filter with the varactor on vctrl."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    ct = c3 + cvar
    y_node = s * c2 + s * c1 / (1 + s * r1 * c1) + 1 / (r3 + 1 / (s * ct))
    return (1 / y_node) / (1 + s * r3 * ct)


def loop_figures(filter_set, cvar, icp, kvco, ratio):
    """Unity-gain frequency (Hz) and phase margin (deg) of one operating point."""
    freq = np.logspace(4, 8.5, 1200)
    z = transimpedance(freq, cvar=cvar, **filter_set)
    try:
        return measure.open_loop(freq, z, icp, kvco, ratio)
    except measure.MeasureError as error:
        raise FitError(str(error))


# -----------------------------------------------------------------------------
# parameter file
# -----------------------------------------------------------------------------
def check_charges(charge, where="DAC table"):
    """The DAC's charge by code as an array; fails unless 256 finite rising values."""
    try:
        charge = np.asarray(charge, dtype=float)
    except (TypeError, ValueError):
        raise FitError("%s is not a list of numbers" % where)
    if charge.shape != (CODES,):
        raise FitError("%s holds %s values, %d expected" % (where, charge.shape, CODES))
    if not np.all(np.isfinite(charge)):
        raise FitError("%s holds a non-finite charge" % where)
    falls = np.nonzero(np.diff(charge) <= 0)[0]
    if falls.size:
        raise FitError("%s does not rise from code %d to %d"
                       % (where, falls[0] + CODE_MIN, falls[0] + CODE_MIN + 1))
    return charge


def mean_lsb(charge):
    """Mean charge of one LSB over the table, from its end codes (C)."""
    charge = check_charges(charge)
    return float((charge[-1] - charge[0]) / (CODES - 1))


def write_params(path, values, header=()):
    """Write the model parameter file; every key is required."""
    missing = [key for key in SCALARS + ("corner", "vgrid", "band", "cvar", "dac_charge")
               if key not in values]
    if missing:
        raise FitError("parameter set lacks " + ", ".join(missing))
    grid = np.asarray(values["vgrid"], dtype=float)
    bands = np.asarray(values["band"], dtype=float)
    cvar = np.asarray(values["cvar"], dtype=float)
    if grid.size != GRID or bands.shape != (BANDS, GRID) or cvar.shape != (BANDS, GRID):
        raise FitError("tuning tables must be %d bands by %d grid points" % (BANDS, GRID))
    if np.any(np.diff(grid) <= 0):
        raise FitError("vgrid is not rising")
    rule = "# " + "-" * 77
    lines = [rule, "# %s   Loop model parameters at %s" % (os.path.basename(path), values["corner"]),
             rule]
    lines += ["# " + line for line in header]
    lines.append("%-12s %s" % ("corner", values["corner"]))
    for key in SCALARS:
        value = float(values[key])
        if not math.isfinite(value):
            raise FitError("%s is not finite" % key)
        lines.append("%-12s %.6g" % (key, value))
    lines.append("%-12s %d %s" % ("vgrid", GRID, " ".join("%.4f" % v for v in grid)))
    for band in range(BANDS):
        lines.append("%-12s %2d %s" % ("band", band, " ".join("%.7e" % v for v in bands[band])))
    for band in range(BANDS):
        lines.append("%-12s %2d %s" % ("cvar", band, " ".join("%.4e" % v for v in cvar[band])))
    charge = check_charges(values["dac_charge"])
    for first in range(0, CODES, CODE_ROW):
        lines.append("%-12s %4d %s" % ("dac_charge", first + CODE_MIN,
                                       " ".join("%.7e" % q for q in charge[first:first + CODE_ROW])))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_params(path):
    """Read a model parameter file back, with the checks the model's reader makes."""
    if not os.path.isfile(path):
        raise FitError("no parameter file %s" % path)
    values = {"band": {}, "cvar": {}}
    charges = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            key, rest = words[0], words[1:]
            where = "%s line %d" % (path, number)
            if key == "corner":
                if len(rest) != 1:
                    raise FitError("%s: corner takes one name" % where)
                values[key] = rest[0]
                continue
            try:
                numbers = [float(word) for word in rest]
            except ValueError:
                raise FitError("%s: not a number: %s" % (where, line.strip()))
            if key in SCALARS:
                if len(numbers) != 1 or key in values:
                    raise FitError("%s: %s takes one value, once" % (where, key))
                values[key] = numbers[0]
            elif key == "vgrid":
                if not numbers or numbers[0] != len(numbers) - 1:
                    raise FitError("%s: vgrid count does not match its points" % where)
                values[key] = np.array(numbers[1:])
            elif key in ("band", "cvar"):
                if len(numbers) != GRID + 1 or numbers[0] in values[key]:
                    raise FitError("%s: %s line of the wrong length or repeated" % (where, key))
                values[key][int(numbers[0])] = np.array(numbers[1:])
            elif key == "dac_charge":
                first = numbers[0] if numbers else None
                if (len(numbers) != CODE_ROW + 1 or first != int(first)
                        or (int(first) - CODE_MIN) % CODE_ROW
                        or not CODE_MIN <= first < CODE_MIN + CODES or first in charges):
                    raise FitError("%s: dac_charge takes a first code and %d charges, once"
                                   % (where, CODE_ROW))
                charges[int(first)] = numbers[1:]
            else:
                raise FitError("%s: unknown key %s" % (where, key))
    missing = [key for key in SCALARS + ("corner", "vgrid") if key not in values]
    for key in ("band", "cvar"):
        if sorted(values[key]) != list(range(BANDS)):
            missing.append(key)
        else:
            values[key] = np.array([values[key][band] for band in range(BANDS)])
    rows = list(range(CODE_MIN, CODE_MIN + CODES, CODE_ROW))
    if sorted(charges) != rows:
        missing.append("dac_charge rows %s" % sorted(set(rows) - set(charges)))
    if missing:
        raise FitError("%s lacks %s" % (path, ", ".join(missing)))
    values["dac_charge"] = check_charges(sum((charges[row] for row in rows), []),
                                         "%s dac_charge" % path)
    return values


# -----------------------------------------------------------------------------
# channel plan
# -----------------------------------------------------------------------------
def channel_target(channel):
    return (NINT + (channel + 1) / 50) * FREF


def channel_band(table, grid, vmid, target):
    """Band and vctrl whose lock point for target lies nearest vmid."""
    best = None
    for band, freqs in enumerate(np.asarray(table, dtype=float)):
        if np.any(np.diff(freqs) <= 0) or not freqs[0] <= target <= freqs[-1]:
            continue
        vctrl = float(np.interp(target, freqs, grid))
        if best is None or abs(vctrl - vmid) < abs(best[1] - vmid):
            best = (band, vctrl)
    if best is None:
        raise FitError("no band reaches %.4f GHz on the grid" % (target / 1e9))
    return best


def channel_bands(table, grid, vmid):
    """Band and vctrl of every channel, as the band search would choose them."""
    result = []
    for channel in range(CHANNELS):
        try:
            result.append(channel_band(table, grid, vmid, channel_target(channel)))
        except FitError as error:
            raise FitError("channel %d: %s" % (channel, error))
    return result
