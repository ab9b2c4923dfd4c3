# -----------------------------------------------------------------------------
# budget.py   Phase-noise budget and integrated jitter per channel
# -----------------------------------------------------------------------------
import json
import math
import os
import time

import numpy as np
from scipy import integrate
from scipy import signal

from pllsim import fit
from pllsim import spice
from pllsim.setting import record_step

FREF = 100e6
NINT = 24
CHANNELS = 40
CENTRE = 19
BAND = (10e3, 40e6)
GRID_POINTS = 400

# stated crystal: -140 dBc/Hz at 10 kHz falling 10 dB a decade to a -155 dBc/Hz floor
REFERENCE_FLOOR_DBC = -155.0
REFERENCE_10K_DBC = -140.0

# lowest density drawn
PLOT_FLOOR = 1e-20

STATES = ("idle", "up", "down", "window")

# blocks that time divout's rising edge
DIVIDER_STAGES = ("prescaler", "buffer", "counter")

# Stages of the buffer and counter on divout's rising edge: name, block, cell,
# output node, its edge, and the cell nodes held at their driven values
EDGE_STAGES = (
    ("amp",      "buffer",  "cml2cmos", "amp",      "rise", ("inp", "inn")),
    ("mid",      "buffer",  "cml2cmos", "mid",      "fall", ("amp",)),
    ("clk",      "buffer",  "cml2cmos", "out",      "rise", ("mid",)),
    ("gclk_b",   "counter", "counter",  "gclk_b",   "fall", ("clk",)),
    ("gclk",     "counter", "counter",  "gclk",     "rise", ("gclk_b",)),
    ("wd_y",     "counter", "counter",  "wd_y",     "fall", ("gclk", "wd_x")),
    ("window",   "counter", "counter",  "window",   "rise", ("wd_y", "gclk")),
    ("window_b", "counter", "counter",  "window_b", "fall", ("window",)),
    ("divout",   "counter", "counter",  "divout",   "rise", ("window_b",)),
)
# cell ports a stage copy may reach besides its own nodes
STAGE_PORTS = ("ib", "en")
SUPPLIES = ("vdd", "vss")

# stage noise is integrated on a fine grid that holds the sweep's last
# density up to STAGE_TOP, so the edge window's ripple is resolved
STAGE_POINTS = 20000
STAGE_TOP = 20e12


class BudgetError(RuntimeError):
    pass


def frequency_grid(points=GRID_POINTS):
    return np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), points)


def channel_ratio(channel):
    return NINT + (channel + 1) / 50


# -----------------------------------------------------------------------------
# integration
# -----------------------------------------------------------------------------
def integrated_phase(freq, s_phi):
    """Phase variance (rad^2) of a single-sided S_phi over the jitter band."""
    freq = np.asarray(freq, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if freq.ndim != 1 or freq.shape != s_phi.shape or freq.size < 10:
        raise BudgetError("spectrum needs matching vectors of at least ten points")
    if np.any(np.diff(freq) <= 0):
        raise BudgetError("spectrum frequencies do not rise")
    if freq[0] > BAND[0] * (1 + 1e-9) or freq[-1] < BAND[1] * (1 - 1e-9):
        raise BudgetError("spectrum covers %.3g..%.3g Hz, not the jitter band"
                          % (freq[0], freq[-1]))
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
        raise BudgetError("spectrum holds a negative or non-finite value")
    inside = (freq >= BAND[0] * (1 - 1e-9)) & (freq <= BAND[1] * (1 + 1e-9))
    # trapezoids in log frequency hold power laws far better on a log grid
    return float(integrate.trapezoid(s_phi[inside] * freq[inside], np.log(freq[inside])))


def jitter_seconds(freq, s_phi, carrier):
    if not carrier > 0:
        raise BudgetError("carrier frequency must be positive")
    return math.sqrt(integrated_phase(freq, s_phi)) / (2 * math.pi * carrier)


def ssb_dbc(s_phi):
    """Single-sideband L(f) in dBc/Hz of a single-sided S_phi."""
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float) / 2, PLOT_FLOOR))


def level_at(freq, s_phi, offset):
    """L(f) in dBc/Hz at one offset, interpolated in log-log; a silent term reads -300."""
    floored = np.maximum(np.asarray(s_phi, dtype=float), 2e-30)
    return float(10 * math.log10(
        np.exp(np.interp(math.log(offset), np.log(freq), np.log(floored))) / 2))


# -----------------------------------------------------------------------------
# loop transfers
# -----------------------------------------------------------------------------
def loop_gain(freq, filter_set, cvar, icp, kvco, ratio):
    """Open loop L(s) = Icp Z(s) Kvco / (N s) and the filter's transimpedance."""
    if not (icp > 0 and kvco > 0 and ratio > 0 and cvar > 0):
        raise BudgetError("loop needs positive icp, kvco, ratio and cvar")
    z = fit.transimpedance(freq, cvar=cvar, **filter_set)
    gain = icp * z * kvco / (ratio * 2j * np.pi * np.asarray(freq, dtype=float))
    return gain, z


def transfers(freq, filter_set, cvar, icp, kvco, ratio):
    """Squared magnitudes from each kind of source to the VCO's output phase.

    reference: reference phase (rad) in; current: pump-node current (A) in;
    vco: free-running VCO phase in; vctrl: noise voltage at vctrl in.
    """
    gain, _ = loop_gain(freq, filter_set, cvar, icp, kvco, ratio)
    closed = gain / (1 + gain)
    error = 1 / (1 + gain)
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return {"reference": np.abs(ratio * closed) ** 2,
            "current": np.abs(2 * np.pi * ratio / icp * closed) ** 2,
            "vco": np.abs(error) ** 2,
            "vctrl": np.abs(2 * np.pi * kvco / s * error) ** 2}


# -----------------------------------------------------------------------------
# sources
# -----------------------------------------------------------------------------
def reference_phase(freq):
    """Single-sided S_phi of the stated 100 MHz crystal."""
    floor = 10 ** (REFERENCE_FLOOR_DBC / 10)
    corner = (10 ** (REFERENCE_10K_DBC / 10) - floor) * 10e3
    return 2 * (floor + corner / np.asarray(freq, dtype=float))


def vco_phase(freq, term, scale=1.0):
    """Free-running S_phi of one oscillator term a2/f^2 + a3/f^3."""
    try:
        a2, a3 = float(term["a2"]), float(term["a3"])
    except (KeyError, TypeError, ValueError):
        raise BudgetError("oscillator term lacks numeric a2 and a3: %r" % (term,))
    if not (math.isfinite(a2) and math.isfinite(a3)) or a2 < 0 or a3 < 0:
        raise BudgetError("oscillator term has a2 %g and a3 %g" % (a2, a3))
    freq = np.asarray(freq, dtype=float)
    return scale * (a2 / freq ** 2 + a3 / freq ** 3)


def edge_phase(freq, sigma, fref=FREF):
    """Single-sided S_phi at the PFD of white timing noise sigma (s) on every edge."""
    if not (sigma >= 0 and math.isfinite(sigma)):
        raise BudgetError("edge jitter must be finite and not negative")
    return np.full(np.shape(freq), 2 * (2 * math.pi * fref * sigma) ** 2 / fref)


def edge_density(sweep, slew):
    """Timing noise density (s^2/Hz) of an edge from its noise voltage and slew."""
    if not (slew > 0 and math.isfinite(slew)):
        raise BudgetError("edge slew must be finite and positive, not %r" % (slew,))
    points, density = sweep
    return points, (np.asarray(density, dtype=float) / slew) ** 2


def sampled_edge_phase(freq, sweep, slew, fref=FREF):
    """Single-sided S_phi at the PFD of one edge a reference cycle.

    Below half the reference the timing noise passes as it is, flicker
    included. What lies above is sampled once a cycle and folds down as a
    white floor.
    """
    points, timing = edge_density(sweep, slew)
    if points[-1] < fref:
        raise BudgetError("edge noise sweep ends at %.3g Hz, below the reference" % points[-1])
    direct = np.exp(np.interp(np.log(freq), np.log(points), np.log(timing)))
    above = points >= fref / 2
    folded = integrate.trapezoid(timing[above], points[above]) * 2 / fref
    return (2 * math.pi * fref) ** 2 * (direct + folded)


def edge_sigma(sweep, slew):
    """rms timing noise (s) of one edge over the whole sweep."""
    points, timing = edge_density(sweep, slew)
    return math.sqrt(integrate.trapezoid(timing, points))


def static_charge(values, fvco):
    """Charge the up pulse carries in lock beyond the reset pulse (C).

    It holds the pump's offset sink over a reference period and the DAC's
    mean sink, its code-0 charge, whose window lasts dac_window periods of
    the oscillator at fvco against the table's dac_period.
    """
    zero = -fit.CODE_MIN
    dac = values["dac_charge"][zero] / (fvco * values["dac_period"])
    return values["ioffset"] / values["fref"] + dac


def state_shares(values, fvco):
    """Time shares of a reference cycle in lock: up, down and the DAC's window.

    The up pulse carries the offset sink's and the DAC's mean charge plus the
    reset pulse, the down pulse only the reset pulse.
    """
    period = 1 / values["fref"]
    reset = values["pfd_reset"]
    up = static_charge(values, fvco) / values["icp_up"] / period + reset / period
    down = reset / period
    window = values["dac_window"] / fvco / period
    shares = {"up": up, "down": down, "window": window}
    if not all(0 < share < 0.5 for share in shares.values()):
        raise BudgetError("state shares out of range: %s" % shares)
    return shares


def gated(freq, sweep, share, fref=FREF, harmonics=200):
    """Current noise (A^2/Hz) of a source switched on for share of every cycle.

    A rectangular gate of duty d has Fourier coefficients W0 = d and
    |Wk| = |sin(pi k d) / (pi k)|, so the output holds d^2 of the slow noise
    and the fast noise folded from around every harmonic. The sweep's last
    value stands for the density above it.
    """
    points, density = sweep
    power = density ** 2
    k = np.arange(-harmonics, harmonics + 1)
    weights = np.where(k == 0, share ** 2,
                       (np.sin(np.pi * k * share) / (np.pi * np.where(k == 0, 1, k))) ** 2)
    offsets = np.abs(np.asarray(freq, dtype=float)[:, None] - k[None, :] * fref)
    offsets = np.clip(offsets, points[0], points[-1])
    folded = np.exp(np.interp(np.log(offsets), np.log(points), np.log(power)))
    return folded @ weights


def pump_currents(freq, sweeps, shares, fref=FREF):
    """Current noise (A^2/Hz) of the pump over the cycle and of the DAC's window.

    The idle state's noise flows all the time. What the up, down and window
    states add flows only while each is on. The window state holds the DAC at
    code 0, so its added noise is that of the DAC's mean sink of code + 128
    units through its window.
    """
    for state in STATES:
        if state not in sweeps:
            raise BudgetError("pump noise lacks the %s state" % state)
    idle = sweeps["idle"]
    added = {}
    for state in ("up", "down", "window"):
        points, density = sweeps[state]
        if points.shape != idle[0].shape or np.any(points != idle[0]):
            raise BudgetError("pump states were swept on different frequencies")
        extra = density ** 2 - idle[1] ** 2
        if np.any(extra <= 0):
            raise BudgetError("the %s state is quieter than idle" % state)
        added[state] = gated(freq, (points, np.sqrt(extra)), shares[state], fref)
    pump = on_grid(freq, idle) + added["up"] + added["down"]
    return pump, added["window"]


def shaped_cut_phase(freq, fvco, fref=FREF):
    """Single-sided S_phi at the detector's input of the code's shaped cut.

    The code is floor(64 e + r), so the DAC's charge misses 64 e by (1 - z^-1)
    of a residue r uniform over one LSB, a timing error of Tvco/64 at the
    detector. The residue is white with a variance of LSB^2 / 12, and the
    difference shapes it by |1 - exp(-j w Tref)|^2 = 4 sin^2(pi f / fref).
    """
    if not (fvco > 0 and fref > 0):
        raise BudgetError("the cut needs positive fvco and fref")
    lsb = 1 / (64 * fvco)
    white = 2 * (2 * math.pi * fref) ** 2 * lsb ** 2 / 12 / fref
    return white * 4 * np.sin(np.pi * np.asarray(freq, dtype=float) / fref) ** 2


def quantization_phase(record, freq):
    """Single-sided S_phi of one channel's locked phase record (Welch, Hann).

    Below the lowest bin the level of that bin is held, which overstates a
    shaped residue there.
    """
    for key in ("channel", "fref", "fvco", "time_s", "phase_rad"):
        if key not in record:
            raise BudgetError("phase record lacks %s" % key)
    phase = np.asarray(record["phase_rad"], dtype=float)
    times = np.asarray(record["time_s"], dtype=float)
    fref = float(record["fref"])
    if phase.ndim != 1 or phase.size < 256 or times.shape != phase.shape:
        raise BudgetError("phase record of channel %s is too short or ragged"
                          % record["channel"])
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(times))):
        raise BudgetError("phase record of channel %s holds a non-finite value"
                          % record["channel"])
    steps = np.diff(times)
    if not fref > 0 or np.any(np.abs(steps * fref - 1) > 0.01):
        raise BudgetError("phase record of channel %s is not one sample a reference cycle"
                          % record["channel"])
    if fref / 2 < BAND[1]:
        raise BudgetError("a reference of %.3g Hz cannot show 40 MHz" % fref)
    segment = 1 << int(math.log2(phase.size // 2))
    bins, density = signal.welch(phase, fs=fref, window="hann", nperseg=segment,
                                 noverlap=segment // 2, detrend="linear",
                                 scaling="density", return_onesided=True)
    bins, density = bins[1:], density[1:]
    density = np.maximum(density, 1e-30)
    return np.exp(np.interp(np.log(freq), np.log(bins), np.log(density)))


# -----------------------------------------------------------------------------
# deck outputs
# -----------------------------------------------------------------------------
def read_noise(path, count):
    """Noise spectra (frequency, density) written by wrdata from a .noise run."""
    try:
        blocks = fit.read_blocks(path, ["frequency", "onoise_spectrum"], count)
    except fit.FitError as error:
        raise BudgetError(str(error))
    result = []
    for block in blocks:
        freq, density = block["frequency"], block["onoise_spectrum"]
        if freq.size < 10 or np.any(np.diff(freq) <= 0):
            raise BudgetError("%s: a noise sweep of %d points does not rise" % (path, freq.size))
        if freq[0] > BAND[0] * 1.001 or freq[-1] < BAND[1]:
            raise BudgetError("%s: noise sweep %.3g..%.3g Hz misses the band"
                              % (path, freq[0], freq[-1]))
        if np.any(density <= 0):
            raise BudgetError("%s: noise density not positive" % path)
        result.append((freq, density))
    return result


def on_grid(freq, sweep):
    """A sweep's density squared (per Hz), interpolated in log-log onto freq."""
    points, density = sweep
    return np.exp(np.interp(np.log(freq), np.log(points), np.log(density ** 2)))


# -----------------------------------------------------------------------------
# device noise decks
# -----------------------------------------------------------------------------
def write_setup(setting, values, lock, extra=()):
    lines = ["* noise_setup.spice   written by noise.budget for corner %s" % setting.corner,
             ".include %s" % setting.header,
             ".include %s" % setting.netlist,
             ".include %s" % setting.data("kit_cells.spice"),
             ".param vmid = %.6f" % values["vmid"],
             ".param vlock = %.6f" % lock["vctrl"],
             ".param cvar = %.6e" % lock["cvar"]]
    lines += [".param %s = %.6e" % pair for pair in extra]
    with open(setting.data("noise_setup.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def simulate(setting, name, output):
    deck = os.path.join(setting.root, "benches", "noise_%s.sp" % name)
    if not os.path.isfile(deck):
        raise BudgetError("missing deck " + deck)
    if os.path.exists(setting.data(output)):
        os.remove(setting.data(output))
    try:
        seconds, cpu = spice.run_timed(deck, setting.folder)
    except spice.SimulationError as error:
        raise BudgetError(str(error))
    record_step(setting, "noise_" + name, seconds, cpu)
    return setting.data("noise_%s.log" % name)


def device_noise(setting, values, lock):
    """Every device-noise deck at the centre channel's lock point."""
    write_setup(setting, values, lock)
    log = simulate(setting, "bias", "noise_bias.txt")
    try:
        current = fit.read_echo(log, "ib_cp_dc")
        volts = fit.read_echo(log, "ib_cp_v")
    except fit.FitError as error:
        raise BudgetError(str(error))
    if not (1e-6 < current < 1e-3 and 0 < volts < values["vdd"]):
        raise BudgetError("pump reference of %.3g A at %.3f V" % (current, volts))
    bias = read_noise(setting.data("noise_bias.txt"), 1)[0]

    feed = (values["vdd"] - volts) / current
    write_setup(setting, values, lock, [("rfeed", feed)])
    simulate(setting, "pump", "noise_pump.txt")
    pump = dict(zip(STATES, read_noise(setting.data("noise_pump.txt"), len(STATES))))
    simulate(setting, "filter", "noise_filter.txt")
    filtered = read_noise(setting.data("noise_filter.txt"), 1)[0]
    log = simulate(setting, "edges", "noise_edges.txt")
    try:
        edges = fit.read_echo(log, "edge_jitter_s")
    except fit.FitError as error:
        raise BudgetError(str(error))
    slews = simulate(setting, "slews", "noise_slews.txt")
    write_setup(setting, values, lock, [("rfeed", feed)] + held_inputs(slews, values["vdd"]))
    write_stages(setting)
    simulate(setting, "divider", "noise_divider.txt")
    stage_log = simulate(setting, "counter", "noise_counter.txt")
    simulate(setting, "held", "noise_held.txt")
    held = divider_stages(read_noise(setting.data("noise_divider.txt"), 1)
                          + read_noise(setting.data("noise_held.txt"), 1), slews,
                          ("prescaler", "buffer"))
    sweeps = read_noise(setting.data("noise_counter.txt"), len(EDGE_STAGES))
    stages = edge_stages(sweeps, slews, stage_log, values["vdd"])
    dividers = {"prescaler": held["prescaler"]}
    dividers.update((name, (sweep, slew)) for name, (sweep, slew, _) in stages.items())
    blocks = {"prescaler": "prescaler"}
    blocks.update((name, block) for name, (_, _, block) in stages.items())
    return {"bias": bias, "bias_dc": current, "pump": pump, "filter": filtered,
            "edge_jitter": edges, "dividers": dividers, "blocks": blocks,
            "dividers_held": held}


def divider_stages(sweeps, log_path, names=DIVIDER_STAGES):
    """Noise sweep and slew of every held block, the slews from the slew deck's log."""
    if len(sweeps) != len(names):
        raise BudgetError("%d divider sweeps, %d expected" % (len(sweeps), len(names)))
    stages = {}
    for stage, sweep in zip(names, sweeps):
        try:
            slew = fit.read_echo(log_path, "%s_slew_v_s" % stage)
        except fit.FitError as error:
            raise BudgetError(str(error))
        if not (1e8 < slew < 1e13):
            raise BudgetError("%s edge slew of %.3g V/s" % (stage, slew))
        if sweep[0][-1] < FREF:
            raise BudgetError("%s noise sweep ends below the reference" % stage)
        stages[stage] = (sweep, slew)
    return stages


# -----------------------------------------------------------------------------
# stages held at their crossings
# -----------------------------------------------------------------------------
def cell_body(text, cell):
    """Port list and element lines of one subcircuit in a flat netlist."""
    ports, body, inside = None, [], False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            if words[0].startswith("+"):
                raise BudgetError("continued line in %s, which the stage copies cannot split"
                                  % cell)
            body.append(words)
    raise BudgetError("no subcircuit %s in the netlist" % cell)


def stage_subcircuit(text, name, cell, output, held):
    """A copy of one stage: every transistor on its output's channel path.

    Transistors whose drain or source reaches the output, without crossing a
    supply or a held node, are the stage. Their gates are followed as well,
    so a bias the stage makes for itself (a mirror, the tail's diode) comes
    along. Wire loads are left out, because the edge's current and slew set
    the load.
    """
    ports, body = cell_body(text, cell)
    for node in (output,) + tuple(held):
        if node not in ports and not any(node in words[1:5] for words in body):
            raise BudgetError("%s has no node %s" % (cell, node))
    fixed = set(SUPPLIES) | set(held)
    devices = [words for words in body
               if words[0][0].lower() == "x" and len(words) > 5 and "fet" in words[5]]
    reached, taken = {output}, []
    grown = True
    while grown:
        grown = False
        for words in devices:
            if words in taken:
                continue
            drain, gate, source = words[1], words[2], words[3]
            if drain in reached or source in reached:
                taken.append(words)
                for node in (drain, gate, source):
                    if node not in fixed and node not in reached:
                        reached.add(node)
                grown = True
    if not taken:
        raise BudgetError("stage %s drives no transistor at %s" % (name, output))
    outside = sorted(node for node in reached
                     if node in ports and node != output and node not in STAGE_PORTS)
    if outside:
        raise BudgetError("stage %s reaches the ports %s of %s" % (name, outside, cell))
    for node in reached - set(ports) - {output}:
        if not any(node in (words[1], words[3]) for words in taken):
            raise BudgetError("stage %s leaves node %s undriven" % (name, node))
    for words in body:
        if words not in taken and set(words[1:-1]) & (reached - fixed - set(STAGE_PORTS)) \
                and words[0][0].lower() == "x" and words not in devices:
            raise BudgetError("stage %s touches %s, which is not a transistor"
                              % (name, words[0]))
    header = ["vdd", "vss", output] + list(held) + list(STAGE_PORTS)
    lines = [".subckt stage_%s %s" % (name, " ".join(header))]
    lines += [" ".join(words) for words in taken]
    lines.append(".ends stage_%s" % name)
    return "\n".join(lines)


def write_stages(setting):
    """Stage copies for the held decks, cut from the corner's netlist."""
    with open(setting.netlist) as handle:
        text = handle.read()
    parts = ["* noise_stages.spice   written by noise.budget for corner %s" % setting.corner]
    for name, _, cell, output, _, held in EDGE_STAGES:
        parts.append(stage_subcircuit(text, name, cell, output, held))
    with open(setting.data("noise_stages.spice"), "w") as handle:
        handle.write("\n\n".join(parts) + "\n")


def held_inputs(log_path, vdd):
    """Input voltages of every stage at its crossing, as deck parameters."""
    pairs = []
    for name, _, _, _, _, held in EDGE_STAGES:
        for node in held:
            key = "hold_%s_%s" % (name, node)
            try:
                value = fit.read_echo(log_path, key)
            except fit.FitError as error:
                raise BudgetError(str(error))
            if not -0.1 < value < vdd + 0.1:
                raise BudgetError("%s of %.4f V lies outside the supply" % (key, value))
            pairs.append((key, value))
    return pairs


def window_gain(freq, conductance, capacitance, window):
    """Squared transfer (ohm^2) from a stage's noise current to its output at the crossing.

    The output integrates the noise current on its load for the edge's window
    before the crossing and leaks it through the stage's output conductance.
    The gain is |1 - exp(-(a + jw) T)| / (C |a + jw|) with a = g/C, so a slow
    current passes with T/C, flicker included, and white noise gives
    S (1 - exp(-2aT)) / (4 a C^2) in all.
    """
    if not (capacitance > 0 and window > 0 and conductance >= 0):
        raise BudgetError("stage window needs positive C and T and a conductance not negative")
    rate = conductance / capacitance
    pole = rate + 2j * math.pi * np.asarray(freq, dtype=float)
    return np.abs((1 - np.exp(-pole * window)) / (capacitance * pole)) ** 2


def stage_sweep(sweep, current, conductance, slew, swing):
    """Output noise sweep of a stage at its crossing, from its own noise current.

    The assumption is a quasi-static edge: the stage at the crossing is the
    held copy (inputs at their driven values, output at the crossing), its
    drive current charges an effective load C = I / slew, and before the
    window T = swing / slew its output sits on a rail through an on device,
    which shunts earlier noise away.
    """
    points, density = sweep
    points = np.asarray(points, dtype=float)
    density = np.asarray(density, dtype=float)
    if not (slew > 0 and math.isfinite(slew)):
        raise BudgetError("stage slew must be finite and positive, not %r" % (slew,))
    if not (abs(current) > 0 and math.isfinite(current)):
        raise BudgetError("stage drive current must be finite and not zero, not %r"
                          % (current,))
    if not (swing > 0):
        raise BudgetError("stage swing must be positive")
    capacitance = abs(current) / slew
    window = swing / slew
    fine = np.logspace(math.log10(points[0]), math.log10(max(STAGE_TOP, points[-1])),
                       STAGE_POINTS)
    power = np.exp(np.interp(np.log(fine), np.log(points), np.log(density ** 2)))
    gain = window_gain(fine, conductance, capacitance, window)
    gain = np.maximum(gain, gain.max() * 1e-30)
    return fine, np.sqrt(power * gain)


def edge_stages(sweeps, slew_log, stage_log, vdd):
    """Output noise sweep and slew of every buffer and counter stage at its crossing."""
    if len(sweeps) != len(EDGE_STAGES):
        raise BudgetError("%d stage sweeps, %d expected" % (len(sweeps), len(EDGE_STAGES)))
    stages = {}
    for (name, block, _, _, edge, _), sweep in zip(EDGE_STAGES, sweeps):
        try:
            slew = fit.read_echo(slew_log, "%s_slew_v_s" % name)
            current = fit.read_echo(stage_log, "%s_i_a" % name)
            conductance = fit.read_echo(stage_log, "%s_g_s" % name)
        except fit.FitError as error:
            raise BudgetError(str(error))
        if not (1e8 < slew < 1e13):
            raise BudgetError("%s edge slew of %.3g V/s" % (name, slew))
        # a rising output is sourced by the stage, so its sense current is positive
        if (current > 0) != (edge == "rise"):
            raise BudgetError("stage %s drives %.3g A on a %sing edge" % (name, current, edge))
        if not (1e-15 < abs(current) / slew < 1e-12):
            raise BudgetError("stage %s load of %.3g F" % (name, abs(current) / slew))
        if conductance < 0:
            raise BudgetError("stage %s output conductance of %.3g S" % (name, conductance))
        if sweep[0][-1] < FREF:
            raise BudgetError("%s noise sweep ends below the reference" % name)
        stages[name] = (stage_sweep(sweep, current, conductance, slew, vdd / 2), slew, block)
    return stages


# -----------------------------------------------------------------------------
# budget
# -----------------------------------------------------------------------------
def channel_points(values, channels, pumped):
    """Loop quantities of each channel from its band and lock vctrl."""
    grid = values["vgrid"]
    slopes = fit.local_slopes(grid, values["band"])
    icp = 0.5 * (np.asarray(pumped["up"]) + np.asarray(pumped["down"]))
    points = []
    for channel, (band, vctrl) in enumerate(channels):
        points.append({"channel": channel, "band": band, "vctrl": vctrl,
                       "ratio": channel_ratio(channel),
                       "fvco": channel_ratio(channel) * values["fref"],
                       "kvco": float(np.interp(vctrl, grid, slopes[band])),
                       "cvar": float(np.interp(vctrl, grid, values["cvar"][band])),
                       "icp": float(np.interp(vctrl, grid, icp))})
    return points


def source_spectra(freq, point, centre, values, devices, oscillator, record):
    """Output S_phi of every source at one channel.

    record is the channel's locked phase record with the code and the table,
    which carries the modulator's residue, the code's cut and the table's
    nonlinearity together as the line "record".
    """
    filter_set = {key: values[key] for key in ("r1", "c1", "c2", "r3", "c3")}
    paths = transfers(freq, filter_set, point["cvar"], point["icp"], point["kvco"],
                      point["ratio"])
    spectra = {}

    # Oscillator terms are measured at the centre channel's band. Each scales
    # with the carrier squared, the AM-FM ones also with Kvco squared, because
    # they act through the varactor's slope.
    scale_f = (point["fvco"] / oscillator["f0_hz"]) ** 2
    scale_k = (point["kvco"] / centre["kvco"]) ** 2
    for name, term in oscillator["terms"].items():
        scale = scale_f * (scale_k if "amfm" in name else 1.0)
        spectra["vco_" + name] = vco_phase(freq, term, scale) * paths["vco"]

    # pump, DAC and the pump reference
    shares = state_shares(values, point["fvco"])
    pump, dac = pump_currents(freq, devices["pump"], shares, values["fref"])
    spectra["pump"] = pump * paths["current"]
    spectra["dac"] = dac * paths["current"]
    # The bias block scales every pump and DAC current alike and the loop holds
    # their net charge at zero, so only the leakage, which it does not scale,
    # carries its noise.
    relative = on_grid(freq, devices["bias"]) / devices["bias_dc"] ** 2
    spectra["bias"] = relative * values["ileak"] ** 2 * paths["current"]

    spectra["filter"] = on_grid(freq, devices["filter"]) * paths["vctrl"]
    spectra["edges"] = edge_phase(freq, devices["edge_jitter"], values["fref"]) \
        * paths["reference"]
    # Only the prescaler edge that clocks the counter's output matters, so each
    # stage adds its jitter once a reference cycle, not once a VCO cycle.
    dividers = sum(sampled_edge_phase(freq, sweep, slew, values["fref"])
                   for sweep, slew in devices["dividers"].values())
    spectra["dividers"] = dividers * paths["reference"]
    spectra["reference"] = reference_phase(freq) * paths["reference"]
    spectra["record"] = quantization_phase(record, freq)
    return spectra


def centre_groups(freq, point, values, spectra, ideal):
    """Spectra of the centre channel by device group, without the record.

    The record of the real code is split into the modulator's residue, the
    ideal DAC's record at the centre channel, and the code's cut from its
    known shaped spectrum through the loop. The cut is taken from its
    spectrum, not as the difference of the two records, because the two are
    estimates of one sequence whose difference falls below the Welch spread
    over most of the band and would go negative there. Whatever the table's
    nonlinearity adds is left in the record, whose jitter is printed beside.
    """
    filter_set = {key: values[key] for key in ("r1", "c1", "c2", "r3", "c3")}
    paths = transfers(freq, filter_set, point["cvar"], point["icp"], point["kvco"],
                      point["ratio"])
    groups = {name: s_phi for name, s_phi in spectra.items() if name != "record"}
    groups["quantization"] = quantization_phase(ideal, freq)
    groups["code_cut"] = shaped_cut_phase(freq, point["fvco"], values["fref"]) \
        * paths["reference"]
    return groups


def budget(values, channels, pumped, devices, oscillator, records, ideal):
    """Spectra of the centre channel by group and the jitter of every channel.

    Each channel's total holds its devices and its own record. The groups of
    the centre channel put the ideal DAC's record and the cut in place of
    the record, and the record is returned beside them.
    """
    for key in ("f0_hz", "terms"):
        if key not in oscillator:
            raise BudgetError("oscillator result lacks %s" % key)
    if not oscillator["terms"]:
        raise BudgetError("oscillator result has no noise terms")
    if len(channels) != CHANNELS:
        raise BudgetError("%d channels given, %d expected" % (len(channels), CHANNELS))
    by_channel = {}
    for record in records:
        by_channel[record.get("channel")] = record
    missing = [channel for channel in range(CHANNELS) if channel not in by_channel]
    if missing:
        raise BudgetError("no phase record for channels %s" % missing)
    if not isinstance(ideal, dict) or ideal.get("channel") != CENTRE:
        raise BudgetError("no ideal DAC's phase record of channel %d" % CENTRE)

    freq = frequency_grid()
    points = channel_points(values, channels, pumped)
    centre = points[CENTRE]
    totals, groups, record = [], None, None
    for point in points:
        spectra = source_spectra(freq, point, centre, values, devices, oscillator,
                                 by_channel[point["channel"]])
        totals.append(jitter_seconds(freq, sum(spectra.values()), point["fvco"]))
        if point["channel"] == CENTRE:
            groups = centre_groups(freq, point, values, spectra, ideal)
            record = spectra["record"]
    return freq, points, groups, record, totals


OFFSETS = ((10e3, "l10k"), (100e3, "l100k"), (1e6, "l1m"))


def figures_of(freq, points, groups, record, totals):
    """Jitter of every channel, and each group's level and jitter at the centre.

    total is the centre channel's own total with its record, and groups_total
    the sum of the groups, which differs from it by the table's share.
    """
    figures = [("jitter_ps", "%.4f", value * 1e12) for value in totals]
    carrier = points[CENTRE]["fvco"]
    devices = sum(s_phi for name, s_phi in groups.items()
                  if name not in ("quantization", "code_cut"))
    lines = list(groups.items()) + [("record", record), ("total", devices + record),
                                    ("groups_total", sum(groups.values()))]
    for name, s_phi in lines:
        figures.append(("jitter_%s_ps" % name, "%.4f",
                        jitter_seconds(freq, s_phi, carrier) * 1e12))
        figures += [("%s_%s_dbc" % (prefix, name), "%.1f", level_at(freq, s_phi, offset))
                    for offset, prefix in OFFSETS]
    return figures


def write_json(path, corner, freq, points, groups, record, totals):
    data = {"corner": corner, "run": os.path.dirname(os.path.abspath(path)),
            "channel": CENTRE, "carrier_hz": points[CENTRE]["fvco"],
            "frequency_hz": freq.tolist(),
            "s_phi": {name: values.tolist() for name, values in groups.items()},
            "record": record.tolist(),
            "jitter_ps": [value * 1e12 for value in totals],
            "channels": [{key: point[key] for key in ("channel", "band", "vctrl", "kvco",
                                                        "cvar", "icp")} for point in points]}
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)


def stage_figures(devices):
    """Edge jitter of every stage, each block and the chain, beside the held reads."""
    dividers, blocks = devices["dividers"], devices["blocks"]
    sigmas = {name: edge_sigma(sweep, slew) for name, (sweep, slew) in dividers.items()}
    figures = [("edge_%s_fs" % name, "%.1f", sigma * 1e15) for name, sigma in sigmas.items()]
    for block in DIVIDER_STAGES:
        members = [sigmas[name] for name in sigmas if blocks[name] == block]
        if not members:
            raise BudgetError("no divider stage of the %s" % block)
        if block != "prescaler":
            figures.append(("edge_%s_fs" % block, "%.1f",
                            math.sqrt(sum(sigma ** 2 for sigma in members)) * 1e15))
    figures.append(("divider_jitter_fs", "%.1f",
                    math.sqrt(sum(sigma ** 2 for sigma in sigmas.values())) * 1e15))
    # The held read has no counter part any more: the counter held at its DC
    # threshold cost 77 DC points, and it gave 21 fs at tt.
    held = {name: edge_sigma(sweep, slew) for name, (sweep, slew) in
            devices["dividers_held"].items()}
    figures.append(("edge_buffer_held_fs", "%.1f", held["buffer"] * 1e15))
    figures.append(("divider_held_jitter_fs", "%.1f",
                    math.sqrt(sum(sigma ** 2 for sigma in held.values())) * 1e15))
    return figures


def held_divider_jitter(freq, point, values, devices):
    """Jitter (s) at one channel of the prescaler and buffer held at their DC points."""
    filter_set = {key: values[key] for key in ("r1", "c1", "c2", "r3", "c3")}
    paths = transfers(freq, filter_set, point["cvar"], point["icp"], point["kvco"],
                      point["ratio"])
    held = sum(sampled_edge_phase(freq, sweep, slew, values["fref"])
               for sweep, slew in devices["dividers_held"].values())
    return jitter_seconds(freq, held * paths["reference"], point["fvco"])


def run(setting, values, channels, pumped, oscillator_module, records):
    """The whole budget of a full model run; returns the bench's figures.

    records is a callable that returns the locked model's phase records, a
    dict of the 40 channels' records with the code (channels) and the centre
    channel's record with the ideal DAC (ideal). It runs beside the
    device-noise decks and the oscillator's runs.
    """
    began = time.monotonic()
    if not callable(records):
        raise BudgetError("no runs of the locked model for the phase records")
    band, vctrl = channels[CENTRE]
    lock = {"vctrl": vctrl,
            "cvar": float(np.interp(vctrl, values["vgrid"], values["cvar"][band]))}
    timed = {}

    def decks():
        result = device_noise(setting, values, lock)
        timed["decks"] = time.monotonic() - began
        return result

    oscillator = oscillator_module.measure(setting, band, vctrl, beside=[decks, records])
    devices, locked = oscillator["beside"]
    device_seconds = timed["decks"]
    try:
        channel_records, ideal = locked["channels"], locked["ideal"]
    except (KeyError, TypeError):
        raise BudgetError("the locked runs gave no channel records and ideal record")
    freq, points, groups, record, totals = budget(values, channels, pumped, devices,
                                                  oscillator, channel_records, ideal)
    write_json(setting.data("noise_budget.json"), setting.corner, freq, points, groups,
               record, totals)
    figures = list(oscillator.get("figures", []))
    figures += figures_of(freq, points, groups, record, totals)
    figures += stage_figures(devices)
    figures.append(("jitter_dividers_held_ps", "%.4f",
                    held_divider_jitter(freq, points[CENTRE], values, devices) * 1e12))
    figures += [("noise_decks_wall_s", "%.1f", device_seconds),
                ("noise_budget_wall_s", "%.1f", time.monotonic() - began)]
    return figures
