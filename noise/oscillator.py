# -----------------------------------------------------------------------------
# oscillator.py   Oscillator phase noise from ISF and device noise
# -----------------------------------------------------------------------------
import argparse
import os
import sys
import time

import numpy as np

from pllsim import fit
from pllsim import measure as waveform
from pllsim import parallel
from pllsim import spice
from pllsim.setting import Setting, record_step

KICK_DECK = os.path.join("benches", "noise_osc_kick.sp")
PUSH_DECK = os.path.join("benches", "noise_osc_push.sp")
DEVICE_DECK = os.path.join("benches", "noise_osc_devices.sp")
PAIR_DECK = os.path.join("benches", "noise_osc_pair.sp")

# kick schedule
F_NOMINAL = 2.44e9
KICK_CHARGE = 3e-15
KICK_WIDTH = 5e-12        # sigma of the Gaussian
KICK_START = 24e-9
KICK_PHASES = 20
KICK_ADVANCE = 7          # twentieths of a cycle from one kick to the next
KICK_CYCLES = 4           # whole cycles between kicks
KICK_TAIL = 6e-9
F0_START = 45e-9
# extra kicks for the linearity check: (phase offset in cycles, charge factor)
CHECK_KICKS = ((0.0, 2.0), (1 / 3, 2.0), (2 / 3, 2.0),
               (1 / 6, -1.0), (1 / 2, -1.0), (5 / 6, -1.0))
HARMONICS = 4
GUARD_CYCLES = 1.0
TAU_GRID = np.geomspace(0.1e-9, 8e-9, 24)
LINEARITY_SHARE = 0.5     # extra kicks used where the ISF is at least this share of its peak
LINEARITY_LIMIT = 0.35

# sensitivity runs
TAIL_STEP = 0.05
DV_SUPPLY = 0.02
PUSH_STOP = 56e-9
PUSH_READ = (42e-9, 56e-9)
PUSH_WRITE = 40e-9
PUSH_NAMES = ("xtu", "xtd", "xsu", "xsd")

# device noise
BIAS_POINTS = 24
SPLIT_FREQUENCIES = (10e3, 1e9)
TAIL_FIT_BAND = (10e3, 40e6)
FREQ_RANGE = (1.5e9, 4.0e9)
OFFSET = 1e6

# Stated supply noise at the oscillator's pins (regulator output), used for
# the supply term only: a white floor with a 1/f corner.
SUPPLY_WHITE = 20e-9      # V/rtHz
SUPPLY_CORNER = 10e3      # Hz


class OscillatorError(RuntimeError):
    pass


def log(message):
    print("oscillator: " + message, file=sys.stderr, flush=True)


# -----------------------------------------------------------------------------
# kick schedule
# -----------------------------------------------------------------------------
def kick_schedule(freq=F_NOMINAL):
    """Times and charges of the kicks: the phase sweep, then the linearity kicks."""
    period = 1 / freq
    spacing = (KICK_CYCLES + KICK_ADVANCE / KICK_PHASES) * period
    kicks = [(KICK_START + k * spacing, KICK_CHARGE) for k in range(KICK_PHASES)]
    last = kicks[-1][0]
    for offset, factor in CHECK_KICKS:
        # same phase as the first kick plus offset, whole cycles after the last
        cycles = np.ceil((last - KICK_START) / period + KICK_CYCLES)
        when = KICK_START + (cycles + offset) * period
        kicks.append((when, factor * KICK_CHARGE))
        last = when
    return kicks


def kick_expression(kicks, width=KICK_WIDTH):
    """Current of the kick source: a sum of Gaussians, which sets no breakpoint."""
    terms = ["%.6e*exp(-0.5*((time-%.6e)/%.3e)**2)"
             % (charge / (width * np.sqrt(2 * np.pi)), when, width)
             for when, charge in kicks]
    return " + ".join(terms)


# -----------------------------------------------------------------------------
# impulse sensitivity
# -----------------------------------------------------------------------------
def phase_track(t, kicked, reference):
    """Reference crossing times and the kicked oscillator's phase against it (rad)."""
    ref = waveform.rising_crossings(t, reference)
    own = waveform.rising_crossings(t, kicked)
    if ref.size < 4 or own.size != ref.size:
        raise OscillatorError("kicked and reference oscillators give %d and %d crossings"
                              % (own.size, ref.size))
    periods = np.diff(ref)
    period = float(np.median(periods))
    lag = own - ref
    if np.max(np.abs(lag)) > period / 4:
        raise OscillatorError("kicked oscillator drifts by %.3g s from its reference"
                              % np.max(np.abs(lag)))
    # phase advance is positive when the kicked oscillator crosses early
    return ref, -2 * np.pi * lag / period, period


def kick_phases(crossings, kick_times):
    """Phase (rad, 0 at the rising crossing of the reference) at each kick."""
    crossings = np.asarray(crossings, dtype=float)
    result = []
    for when in kick_times:
        index = np.searchsorted(crossings, when, side="right") - 1
        if index < 0 or index + 1 >= crossings.size:
            raise OscillatorError("kick at %.4g s lies outside the reference crossings" % when)
        start, stop = crossings[index], crossings[index + 1]
        result.append(2 * np.pi * (when - start) / (stop - start))
    return np.array(result)


def _design(times, kick_times, tau):
    columns = [np.ones_like(times)]
    for when in kick_times:
        after = times - when
        on = (after > 0).astype(float)
        columns.append(on)
        columns.append(on * (1 - np.exp(-np.clip(after, 0, None) / tau)))
    return np.column_stack(columns)


def phase_steps(times, phases, kick_times, period, taus=None, score=None):
    """Final phase shift of each kick from the phase track.

    Each kick adds a step and a part that settles with one time constant
    (amplitude-to-phase conversion while the swing recovers). The kicks
    overlap, so all steps are fitted together, for each time constant of
    the grid. Points within one cycle after a kick are left out. The time
    constant kept is the one with the lowest score(steps), or without a
    score the one that fits the track best.
    """
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if times.shape != phases.shape or times.size == 0:
        raise OscillatorError("phase track of mismatched or zero length")
    guard = GUARD_CYCLES * period
    keep = np.ones(times.size, dtype=bool)
    for when in kick_times:
        keep &= ~((times > when) & (times <= when + guard))
    times, phases = times[keep], phases[keep]
    counts = [np.count_nonzero((times > when) & (times <= following))
              for when, following in zip(kick_times, np.append(kick_times[1:], np.inf))]
    if min(counts) < 2 or np.count_nonzero(times < kick_times[0]) < 2:
        raise OscillatorError("too few crossings between kicks (%d at least)" % min(counts))
    best = None
    for tau in (TAU_GRID if taus is None else taus):
        matrix = _design(times, kick_times, tau)
        solution, _, rank, _ = np.linalg.lstsq(matrix, phases, rcond=None)
        if rank != matrix.shape[1]:
            continue
        residual = float(np.sum((matrix @ solution - phases) ** 2))
        steps = solution[1::2] + solution[2::2]
        rank_value = residual if score is None else score(steps)
        if best is None or rank_value < best[0]:
            best = (rank_value, tau, steps, residual)
    if best is None:
        raise OscillatorError("the kick fit is singular")
    return best[2], best[1], np.sqrt(best[3] / times.size)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients [c0, a1, b1, a2, b2, ...] of c0 + sum(a cos nx + b sin nx)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 * harmonics + 2:
        raise OscillatorError("%d kicks cannot give %d harmonics" % (phases.size, harmonics))
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    if rank != len(columns):
        raise OscillatorError("kick phases do not cover the cycle")
    return solution


def fourier_value(coeffs, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coeffs[0])
    for n in range(1, (len(coeffs) - 1) // 2 + 1):
        value += coeffs[2 * n - 1] * np.cos(n * phases) + coeffs[2 * n] * np.sin(n * phases)
    return value


def harmonic_amplitudes(coeffs):
    """Amplitude of each harmonic, from the first up."""
    return np.array([np.hypot(coeffs[2 * n - 1], coeffs[2 * n])
                     for n in range(1, (len(coeffs) - 1) // 2 + 1)])


# -----------------------------------------------------------------------------
# noise conversion
# -----------------------------------------------------------------------------
def white_a2(gamma, share, density):
    """a2 of S_phi = a2/f^2 from a cyclostationary white current.

    gamma is the phase per charge (rad/C), share the fraction of the current
    that reaches the tank and density the single-sided white density (A^2/Hz),
    all sampled evenly over one cycle.
    """
    gamma, share, density = (np.asarray(x, dtype=float) for x in (gamma, share, density))
    return float(np.mean(gamma ** 2 * share ** 2 * density)) / (4 * np.pi ** 2)


def flicker_a3(gamma, share, coefficient):
    """a3 of S_phi = a3/f^3 from a cyclostationary flicker current K(x)/f."""
    gamma, share, coefficient = (np.asarray(x, dtype=float)
                                 for x in (gamma, share, coefficient))
    if np.any(coefficient < 0):
        raise OscillatorError("negative flicker coefficient")
    dc = float(np.mean(gamma * share * np.sqrt(coefficient)))
    return dc ** 2 / (4 * np.pi ** 2)


def harmonic_a2(coeffs, densities):
    """a2 of a current whose white density differs at each harmonic (tank loss).

    densities[n-1] is the density at the nth harmonic; the DC part is left
    out, because a current across the winding at low frequency flows in it.
    """
    amplitudes = harmonic_amplitudes(coeffs)[:len(densities)]
    power = np.sum(amplitudes ** 2 / 2 * np.asarray(densities[:amplitudes.size]))
    return float(power) / (4 * np.pi ** 2)


def sampled_harmonic_a2(samples, densities):
    """a2 of a current through a sampled noise modulating function (rad/C).

    samples are taken evenly over one cycle, and densities[n-1] is the
    current's density at the nth harmonic. The DC part is left out.
    """
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples) / samples.size
    amplitudes = 2 * np.abs(spectrum[1:])
    count = min(amplitudes.size, len(densities))
    if samples.size % 2 == 0 and count == amplitudes.size:
        amplitudes[-1] /= 2
    power = np.sum(amplitudes[:count] ** 2 / 2 * np.asarray(densities[:count]))
    return float(power) / (4 * np.pi ** 2)


def fm_terms(sensitivity, white, flicker):
    """a2 and a3 of a frequency sensitivity (Hz per unit) times S = white + flicker/f."""
    return sensitivity ** 2 * white, sensitivity ** 2 * flicker


def ssb_dbc(a2, a3, offset=OFFSET):
    """L(offset) in dBc/Hz, half the single-sided phase density."""
    value = a2 / offset ** 2 + a3 / offset ** 3
    if not value > 0:
        raise OscillatorError("phase density %.3g is not positive" % value)
    return 10 * np.log10(value / 2)


def split_spectrum(freq, density, low, high):
    """White level and flicker coefficient K (S = W + K/f) from two frequencies."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    s_low = float(np.interp(np.log(low), np.log(freq), density))
    s_high = float(np.interp(np.log(high), np.log(freq), density))
    flicker = (s_low - s_high) / (1 / low - 1 / high)
    white = s_high - flicker / high
    return max(white, 0.0), max(flicker, 0.0)


def fit_spectrum(freq, density, band):
    """W and K of S = W + K/f, least squares on relative error over a band."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise OscillatorError("fewer than three noise points in %.3g..%.3g Hz" % band)
    f, s = freq[inside], density[inside]
    matrix = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), _, _, _ = np.linalg.lstsq(matrix, np.ones_like(s), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def pair_shares(g1, g2):
    """Share of each pair device's drain noise reaching the tank, and the tail's.

    A device's noise current returns through the other device, split by the
    source conductances, with the tail node held by the tail current source.
    """
    g1, g2 = np.asarray(g1, dtype=float), np.asarray(g2, dtype=float)
    total = g1 + g2
    if np.any(total <= 0):
        raise OscillatorError("pair conducts at no point of the cycle")
    return g2 / total, g1 / total, (g1 - g2) / (2 * total)


# -----------------------------------------------------------------------------
# data files
# -----------------------------------------------------------------------------
KICK_COLUMNS = ["time", "va", "vb", "v(b_p)", "v(b_n)", "v(xb.xcore.g1)", "v(xb.xcore.g2)",
                "v(xb.xcore.tail)", "v(xb.xcore.tg)"]


def read_kick(path):
    try:
        return spice.read_table(path, KICK_COLUMNS)
    except spice.SimulationError as error:
        raise OscillatorError(str(error))


def read_push(path):
    try:
        return spice.read_table(path, ["time"] + list(PUSH_NAMES))
    except spice.SimulationError as error:
        raise OscillatorError(str(error))


def read_noise(path, count):
    """Blocks of frequency, output and input noise density (squared to per hertz)."""
    try:
        blocks = fit.read_blocks(path, ["frequency", "onoise_spectrum", "inoise_spectrum"],
                                 count)
    except fit.FitError as error:
        raise OscillatorError(str(error))
    result = []
    for block in blocks:
        out, into = block["onoise_spectrum"], block["inoise_spectrum"]
        if np.any(~np.isfinite(out)) or np.any(out <= 0) or np.any(into <= 0):
            raise OscillatorError("%s holds a noise density that is not positive" % path)
        result.append((block["frequency"], out ** 2, into ** 2))
    return result


def read_value(path, name):
    try:
        return fit.read_echo(path, name)
    except fit.FitError as error:
        raise OscillatorError(str(error))


# -----------------------------------------------------------------------------
# decks
# -----------------------------------------------------------------------------
def subckt_lines(netlist, name):
    """Lines of one subcircuit of a netlist, continuations joined."""
    lines, inside = [], False
    with open(netlist) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
                inside = True
                continue
            if inside:
                if words[0].lower() == ".ends":
                    return lines
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:].strip()
                elif not line.startswith("*"):
                    lines.append(line.strip())
    raise OscillatorError("%s has no complete subcircuit %s" % (netlist, name))


def device_cell(netlist, instance, cell):
    """A one-device subcircuit (d g s b) copied from an instance of vco_core."""
    for line in subckt_lines(netlist, "vco_core"):
        words = line.split()
        if words[0].lower() == instance:
            if len(words) < 6:
                raise OscillatorError("instance %s of vco_core is garbled" % instance)
            device = " ".join(["xdevice", "d", "g", "s", "b"] + words[5:])
            return [".subckt %s d g s b" % cell, device, ".ends %s" % cell]
    raise OscillatorError("vco_core in %s has no instance %s" % (netlist, instance))


def prepare(folder, name):
    work = os.path.join(folder, "noise_osc", name)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                     "set ngbehavior=hsa\n")
    return work


def write_setup(work, setting, band, vctrl, params, extra=()):
    if not 0 <= band < 32:
        raise OscillatorError("band %s is out of range" % band)
    lines = ["* noise_osc_setup.spice   written by noise.oscillator for corner %s"
             % setting.corner,
             ".include %s" % setting.header,
             ".include %s" % setting.netlist,
             ".param v_ctl = %.6f" % vctrl]
    lines += [".param bit%d = %d" % (k, (band >> k) & 1) for k in range(5)]
    lines += [".param %s = %.6g" % item for item in params.items()]
    lines += list(extra)
    with open(os.path.join(work, "noise_osc_setup.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(setting, deck, work, outputs):
    path = os.path.join(setting.root, deck)
    if not os.path.isfile(path):
        raise OscillatorError("missing deck " + path)
    for output in outputs:
        if os.path.exists(os.path.join(work, output)):
            os.remove(os.path.join(work, output))
    seconds, cpu = spice.run_timed(path, work)
    name = os.path.splitext(os.path.basename(deck))[0]
    record_step(setting, name, seconds, cpu)
    return os.path.join(work, os.path.splitext(os.path.basename(deck))[0] + ".log")


# -----------------------------------------------------------------------------
# measurements
# -----------------------------------------------------------------------------
def impulse_sensitivity(setting, band, vctrl):
    kicks = kick_schedule()
    stop = kicks[-1][0] + KICK_TAIL
    work = prepare(setting.folder, "kick")
    write_setup(work, setting, band, vctrl, {"t_stop": stop},
                ["bkick  a_n  a_p  i = " + kick_expression(kicks)])
    run(setting, KICK_DECK, work, ["noise_osc_kick.txt"])
    table = read_kick(os.path.join(work, "noise_osc_kick.txt"))
    t = table["time"]

    # the reference is never kicked, so its frequency is read late in the run
    try:
        f0 = waveform.mean_frequency(t, table["vb"], F0_START, t[-1])
    except waveform.MeasureError as error:
        raise OscillatorError("reference oscillator: %s" % error)
    if not FREQ_RANGE[0] <= f0 <= FREQ_RANGE[1]:
        raise OscillatorError("reference runs at %.4g Hz" % f0)
    inside = t >= KICK_START - 5e-9
    crossings, phase, period = phase_track(t[inside], table["va"][inside],
                                           table["vb"][inside])
    times = np.array([when for when, _ in kicks])
    charges = np.array([charge for _, charge in kicks])
    phases = kick_phases(crossings, times)
    main = slice(0, KICK_PHASES)

    # The time constant is chosen for the smoothest ISF over the cycle. The
    # track's own residual is set at some corners by the ringing of the
    # transformer's upper mode after each kick, and then picks a slow one.
    def roughness(steps):
        gamma = steps[main] / charges[main]
        coeffs = fourier_fit(phases[main], gamma)
        return float(np.sum((gamma - fourier_value(coeffs, phases[main])) ** 2)
                     / np.sum(gamma ** 2))

    steps, tau, rms = phase_steps(crossings, phase, times, period, score=roughness)
    gamma = steps / charges
    coeffs = fourier_fit(phases[main], gamma[main])
    residual = gamma[main] - fourier_value(coeffs, phases[main])
    peak = float(np.max(np.abs(fourier_value(coeffs, np.linspace(0, 2 * np.pi, 360)))))
    ratios = {2.0: [], -1.0: []}
    for index in range(KICK_PHASES, len(kicks)):
        expected = float(fourier_value(coeffs, phases[index:index + 1])[0])
        if abs(expected) >= LINEARITY_SHARE * peak:
            factor = charges[index] / KICK_CHARGE
            ratios[factor].append(steps[index] / (expected * charges[index]))
    if not ratios[2.0] or not ratios[-1.0]:
        raise OscillatorError("no linearity kick fell where the ISF is large")
    linearity = {factor: float(np.mean(values)) for factor, values in ratios.items()}
    for factor, value in linearity.items():
        if abs(value - 1) > LINEARITY_LIMIT:
            raise OscillatorError("a kick of %g times the charge gives %.3f of the scaled "
                                  "response" % (factor, value))

    # one settled cycle of the reference before the kicks
    before = crossings[crossings < KICK_START]
    if before.size < 2:
        raise OscillatorError("no settled reference cycle before the kicks")
    start, stop_cycle = before[-2], before[-1]
    sample = start + (stop_cycle - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = {name: np.interp(sample, t, table[name]) for name in KICK_COLUMNS[3:]}
    window = (t >= start) & (t <= stop_cycle)
    swing = float(np.max(np.abs(table["vb"][window])))
    return {"f0": f0, "coeffs": coeffs, "gamma": gamma, "phases": phases,
            "fit_rms": float(np.sqrt(np.mean(residual ** 2))), "tau": tau,
            "track_rms": rms, "linearity": linearity, "bias": bias, "swing": swing,
            "kicks": len(kicks)}


def sensitivities(setting, band, vctrl):
    work = prepare(setting.folder, "push")
    extra = []
    write_setup(work, setting, band, vctrl,
                {"t_stop": PUSH_STOP, "t_read": PUSH_WRITE, "tail_step": TAIL_STEP,
                 "dv_sup": DV_SUPPLY}, extra)
    run(setting, PUSH_DECK, work, ["noise_osc_push.txt"])
    table = read_push(os.path.join(work, "noise_osc_push.txt"))
    freq = {}
    for name in PUSH_NAMES:
        try:
            freq[name] = waveform.mean_frequency(table["time"], table[name], *PUSH_READ)
        except waveform.MeasureError as error:
            raise OscillatorError("oscillator %s of the sensitivity run: %s" % (name, error))
        if not FREQ_RANGE[0] <= freq[name] <= FREQ_RANGE[1]:
            raise OscillatorError("oscillator %s runs at %.4g Hz" % (name, freq[name]))
    return freq


def device_noise(setting, band, vctrl, f0, bias):
    work = prepare(setting.folder, "devices")
    write_setup(work, setting, band, vctrl,
                {"f0": f0, "tail_step": TAIL_STEP, "dv_sup": DV_SUPPLY})
    outputs = ["noise_osc_tail.txt", "noise_osc_tank.txt"]
    log_path = run(setting, DEVICE_DECK, work, outputs)
    tail = read_noise(os.path.join(work, outputs[0]), 1)[0]
    tank = read_noise(os.path.join(work, outputs[1]), 1)[0]
    values = {name: read_value(log_path, name)
              for name in ("tail_current", "ideal_tail", "ideal_tail_up", "ideal_tail_down",
                           "supply_tail_up", "supply_tail_down")}

    work = prepare(setting.folder, "pair")
    extra = device_cell(setting.netlist, "xm1", "osc_pair")
    points = []
    for drain, gate in (("v(b_p)", "v(xb.xcore.g1)"), ("v(b_n)", "v(xb.xcore.g2)")):
        for index in range(BIAS_POINTS):
            points.append((bias[drain][index], bias[gate][index],
                           bias["v(xb.xcore.tail)"][index]))
    for k, (vd, vg, vs) in enumerate(points):
        extra += ["vdp%d  dp%d  0  %.6f" % (k, k, vd),
                  "hp%d   pout%d 0  vdp%d 1" % (k, k, k),
                  "vgp%d  gp%d  0  %.6f" % (k, k, vg),
                  "vsp%d  sp%d  0  dc %.6f ac 0" % (k, k, vs),
                  "xp%d   dp%d  gp%d  sp%d  0  osc_pair" % (k, k, k, k)]
    write_setup(work, setting, band, vctrl, {"npoints": len(points)}, extra)
    run(setting, PAIR_DECK, work, ["noise_osc_pair.txt"])
    pair = read_noise(os.path.join(work, "noise_osc_pair.txt"), len(points))

    white, flicker, conductance = [], [], []
    for freq, out, into in pair:
        w, k = split_spectrum(freq, out, *SPLIT_FREQUENCIES)
        white.append(w)
        flicker.append(k)
        # the input source is the source's bias, so the gain is the source conductance
        conductance.append(float(np.sqrt(np.interp(1e6, freq, out / into))))
    half = BIAS_POINTS
    if tank[0].size != 3:
        raise OscillatorError("tank noise holds %d points, 3 expected" % tank[0].size)
    tail_white, tail_flicker = fit_spectrum(tail[0], tail[1], TAIL_FIT_BAND)
    return {"white": (np.array(white[:half]), np.array(white[half:])),
            "flicker": (np.array(flicker[:half]), np.array(flicker[half:])),
            "conductance": (np.array(conductance[:half]), np.array(conductance[half:])),
            "tank": tank[2], "tail_white": tail_white, "tail_flicker": tail_flicker,
            "tail_spectrum": (tail[0], tail[1]),
            "values": values}


# -----------------------------------------------------------------------------
# budget of one corner
# -----------------------------------------------------------------------------
def f0_harmonics(f0, count):
    return f0 * np.arange(1, count + 1)


def combine(isf, freq, sources):
    coeffs = isf["coeffs"]
    x = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    gamma = fourier_value(coeffs, x)
    share1, share2, share_tail = pair_shares(*sources["conductance"])
    white1, white2 = sources["white"]
    flicker1, flicker2 = sources["flicker"]

    pair_white = white_a2(gamma, share1, white1) + white_a2(gamma, share2, white2)
    tank_white = harmonic_a2(coeffs, sources["tank"])
    # The tail's DC part is in its measured frequency sensitivity. Near the
    # harmonics only the tail device's own noise remains, since the gate
    # filter removes the mirrored reference.
    tail_freq, tail_density = sources["tail_spectrum"]
    harmonics = f0_harmonics(isf["f0"], BIAS_POINTS // 2)
    if harmonics[-1] > tail_freq[-1]:
        raise OscillatorError("tail noise stops at %.3g Hz, below %.3g Hz"
                              % (tail_freq[-1], harmonics[-1]))
    tail_white = sampled_harmonic_a2(gamma * share_tail,
                                     np.interp(harmonics, tail_freq, tail_density))
    pair_flicker = flicker_a3(gamma, share1, flicker1) + flicker_a3(gamma, share2, flicker2)

    values = sources["values"]
    mirror = (values["ideal_tail_up"] - values["ideal_tail_down"]) / (2 * TAIL_STEP * 20e-6)
    tail_delta = values["ideal_tail_up"] - values["ideal_tail_down"]
    if not tail_delta > 0:
        raise OscillatorError("tail current does not rise with its input")
    bias_push = (values["supply_tail_up"] - values["supply_tail_down"]) / (2 * DV_SUPPLY)
    result = {}
    for tank in ("x",):
        k_tail = (freq[tank + "tu"] - freq[tank + "td"]) / tail_delta
        k_core = (freq[tank + "su"] - freq[tank + "sd"]) / (2 * DV_SUPPLY)
        k_supply = k_core + k_tail * bias_push
        tail_a2, tail_a3 = fm_terms(k_tail, sources["tail_white"], sources["tail_flicker"])
        supply_a2, supply_a3 = fm_terms(k_supply, SUPPLY_WHITE ** 2,
                                        SUPPLY_WHITE ** 2 * SUPPLY_CORNER)
        result[tank] = {"k_tail": k_tail, "k_core": k_core, "k_supply": k_supply,
                        "tail": (tail_a2, tail_a3), "supply": (supply_a2, supply_a3)}

    terms = {"thermal": {"a2": pair_white + tank_white + tail_white, "a3": 0.0},
             "flicker_isf": {"a2": 0.0, "a3": pair_flicker},
             "flicker_amfm": {"a2": result["x"]["tail"][0], "a3": result["x"]["tail"][1]},
             "supply_amfm": {"a2": result["x"]["supply"][0], "a3": result["x"]["supply"][1]}}
    for name, term in terms.items():
        if not all(np.isfinite(v) and v >= 0 for v in term.values()):
            raise OscillatorError("term %s is not a finite positive density: %s" % (name, term))

    if not (flicker1.max() > 0 and flicker2.max() > 0):
        raise OscillatorError("pair shows no flicker noise")
    qmax = 1 / harmonic_amplitudes(coeffs)[0]
    isf = dict(isf)
    isf.update({"qmax": qmax, "gamma_norm": gamma * qmax,
                "dc1": float(np.mean(gamma * share1 * np.sqrt(flicker1 / flicker1.max()))) * qmax,
                "dc2": float(np.mean(gamma * share2 * np.sqrt(flicker2 / flicker2.max()))) * qmax,
                "mirror": mirror, "bias_push": bias_push,
                "parts": {"pair": pair_white, "tank": tank_white, "tail": tail_white}})
    return terms, result, isf


def figures_of(terms, result, isf, sources, seconds):
    total_a2 = sum(term["a2"] for term in terms.values())
    total_a3 = sum(term["a3"] for term in terms.values())
    norm = isf["gamma_norm"]
    xfmr_amfm = ssb_dbc(result["x"]["tail"][0] + result["x"]["supply"][0],
                        result["x"]["tail"][1] + result["x"]["supply"][1])
    return [
        ("osc_f0_ghz",                   "%.5f", isf["f0"] / 1e9),
        ("osc_swing_v",                  "%.4f", isf["swing"]),
        ("isf_kicks",                    "%d",   isf["kicks"]),
        ("isf_rms",                      "%.4f", float(np.sqrt(np.mean(norm ** 2)))),
        ("isf_dc",                       "%.5f", isf["dc1"]),
        ("isf_dc_m2",                    "%.5f", isf["dc2"]),
        ("isf_dc_raw",                   "%.5f", isf["coeffs"][0] * isf["qmax"]),
        ("isf_qmax_fc",                  "%.1f", isf["qmax"] * 1e15),
        ("isf_ceff_pf",                  "%.3f", isf["qmax"] / isf["swing"] * 1e12),
        ("isf_fit_residual",             "%.4f", isf["fit_rms"] * isf["qmax"]),
        ("isf_settle_ns",                "%.2f", isf["tau"] * 1e9),
        ("isf_linearity_double",         "%.4f", isf["linearity"][2.0]),
        ("isf_linearity_negative",       "%.4f", isf["linearity"][-1.0]),
        ("tail_current_ma",              "%.4f", sources["values"]["tail_current"] * 1e3),
        ("tail_mirror_gain",             "%.2f", isf["mirror"]),
        ("tail_noise_white_pa_rthz",     "%.3f", np.sqrt(sources["tail_white"]) * 1e12),
        ("tail_noise_2f0_pa_rthz",       "%.3f",
         np.sqrt(np.interp(2 * isf["f0"], *sources["tail_spectrum"])) * 1e12),
        ("tail_noise_1m_pa_rthz",        "%.3f",
         np.sqrt(sources["tail_white"] + sources["tail_flicker"] / OFFSET) * 1e12),
        ("tank_noise_pa_rthz",           "%.3f", np.sqrt(sources["tank"][0]) * 1e12),
        ("kvco_tail_hz_per_ua",          "%.1f", result["x"]["k_tail"] * 1e-6),
        ("kvco_supply_mhz_per_v",        "%.3f", result["x"]["k_supply"] / 1e6),
        ("kvco_core_supply_mhz_per_v",   "%.3f", result["x"]["k_core"] / 1e6),
        ("bias_tail_ua_per_v",           "%.2f", isf["bias_push"] * 1e6),
        ("supply_noise_nv_rthz",         "%.1f", SUPPLY_WHITE * 1e9),
        ("supply_noise_corner_khz",      "%.1f", SUPPLY_CORNER / 1e3),
        ("vco_thermal_pair_l1m_dbc",     "%.2f", ssb_dbc(isf["parts"]["pair"], 0.0)),
        ("vco_thermal_tank_l1m_dbc",     "%.2f", ssb_dbc(isf["parts"]["tank"], 0.0)),
        ("vco_thermal_tail_l1m_dbc",     "%.2f", ssb_dbc(isf["parts"]["tail"], 0.0)),
        ("vco_thermal_l1m_dbc",          "%.2f", ssb_dbc(terms["thermal"]["a2"], 0.0)),
        ("vco_flicker_isf_l1m_dbc",      "%.2f", ssb_dbc(0.0, terms["flicker_isf"]["a3"])),
        ("vco_flicker_amfm_l1m_dbc",     "%.2f", ssb_dbc(terms["flicker_amfm"]["a2"],
                                                         terms["flicker_amfm"]["a3"])),
        ("vco_supply_amfm_l1m_dbc",      "%.2f", ssb_dbc(terms["supply_amfm"]["a2"],
                                                         terms["supply_amfm"]["a3"])),
        ("vco_amfm_l1m_dbc",             "%.2f", xfmr_amfm),
        ("vco_total_l1m_dbc",            "%.2f", ssb_dbc(total_a2, total_a3)),
        ("osc_noise_wall_s",             "%.0f", seconds),
    ]


def measure(setting, band, vctrl, beside=()):
    """Phase noise terms of the free-running oscillator at one band and vctrl.

    The kicked run (with the device noise at its bias) and the sensitivity run
    go side by side, and with them the callables in beside, whose results are
    returned under "beside".
    """
    began = time.monotonic()

    def kicked():
        isf = impulse_sensitivity(setting, band, vctrl)
        return isf, device_noise(setting, band, vctrl, isf["f0"], isf["bias"])

    jobs = [kicked, lambda: sensitivities(setting, band, vctrl)] + list(beside)
    try:
        results = parallel.run(jobs, workers=len(jobs))
        (isf, sources), freq = results[:2]
        terms, result, isf = combine(isf, freq, sources)
    except (spice.SimulationError, waveform.MeasureError, fit.FitError, OSError) as error:
        raise OscillatorError(str(error))
    figures = figures_of(terms, result, isf, sources, time.monotonic() - began)
    return {"f0_hz": isf["f0"], "terms": terms, "figures": figures, "beside": results[2:]}


# -----------------------------------------------------------------------------
# driver
# -----------------------------------------------------------------------------
def channel_point(params_path, channel):
    """Band and vctrl of a channel from a model bench's parameter file."""
    values = fit.read_params(params_path)
    return fit.channel_bands(values["band"], values["vgrid"], values["vmid"])[channel]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase noise of the free-running oscillator.")
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--vctrl", type=float, default=None)
    parser.add_argument("--params", default="",
                        help="model.params of the corner, for the band and vctrl of --channel")
    parser.add_argument("--channel", type=int, default=19)
    parser.add_argument("--root", default="")
    args = parser.parse_args(argv)
    try:
        setting = Setting(args.root)
        if args.params:
            band, vctrl = channel_point(args.params, args.channel)
        elif args.band is not None and args.vctrl is not None:
            band, vctrl = args.band, args.vctrl
        else:
            raise OscillatorError("give --band and --vctrl, or --params")
        log("corner %s, band %d, vctrl %.4f V" % (setting.corner, band, vctrl))
        result = measure(setting, band, vctrl)
    except (RuntimeError, OSError) as error:
        print("oscillator noise failed: %s" % error, file=sys.stderr)
        return 1
    for name, form, value in result["figures"]:
        print(("%s = " + form) % (name, value))
    for name, term in result["terms"].items():
        print("term %s: a2 = %.4e, a3 = %.4e" % (name, term["a2"], term["a3"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
