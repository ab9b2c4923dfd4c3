# -----------------------------------------------------------------------------
# amfm.py   AM-FM bench: transformer tank against the plain tank
# -----------------------------------------------------------------------------
import os
import sys
import time

import numpy as np

from . import cputime
from . import fit
from . import measure
from . import merge
from . import parallel
from . import spice
from . import tanksplit

DECK = os.path.join("benches", "amfm_tank.sp")

# tank lines of each oscillator; the plain tank's idle secondary takes its dc
# level from the plain cell's centre-tap resistor
TANKS = {
    "xfmr":  "xtune  s1 s2 sct vctrl b0 b1 b2 b3 b4 vdd 0 vco_tune\n",
    "plain": "xtune  p1 p2 sct vctrl b0 b1 b2 b3 b4 vdd 0 vco_tune_plain\n",
}

# Channel 19, on the band whose lock voltage lies nearest vmid, as the band
# search chooses it. The transformer tank's search sets the band and vctrl
# of both tanks.
CHANNEL = 19
BANDS = 32
SEARCH_BANDS = (0, 15, 31)
LOCK_SPREAD = 0.15
BAND_TRIES = 3
COMPLIANCE = 0.4

# Step times and reading windows (s). The step run reads its first window
# 45 ns after the start-up kick, because the plain tank on band 31 at ss_hot
# still grows at 35 ns, and its step windows open 40 ns after their steps: a
# tail step has settled within 2 % of its shift 30 ns after it (transformer
# tank at tt, schematic), and the halves of every window are compared as
# well. The transformer tank's band cases, which only place the band, are
# read from 25 ns, when it is within 10 ppm of its final frequency.
TAIL_STEP = 0.25
STEPS = {
    "t_up":   60e-9,
    "t_down": 110e-9,
    "t_back": 160e-9,
    "t_stop": 160e-9,
    "t_end":  35e-9,
}
WINDOWS = {
    "nominal": (45e-9, 60e-9),
    "up":      (100e-9, 110e-9),
    "down":    (150e-9, 160e-9),
}
END_WINDOW = (25e-9, 35e-9)
FREQ_RANGE = (1.5e9, 4.0e9)
SHIFT_FLOOR = 1e3
SETTLE_SHARE = 0.1
SETTLE_FLOOR = 20e3
MIN_SWING = 0.05
SWING_DRIFT = 0.05

# Largest time steps (s) of each tank, tried in turn. A Newton trial point
# far off the solution overflows cap_var_lvt's cosh, and where it recurs the
# run stops on "timestep too small". The plain tank's slices take the
# primary's whole swing. With the tail capacitor they stopped it at 6 ps at
# tt in some of the sizes tried and at 4 ps at ff_cold, while 2 ps ran. The
# transformer tank ran at 6 ps at every corner. The shifts move by 2 % at
# most between 6 and 4 ps.
STEP_LADDER = {"xfmr": (6e-12, 3e-12), "plain": (4e-12, 2e-12)}
STEP_STOPPED = "timestep too small"

# extracted cells whose parallel fingers are merged before the runs
MERGED = ("div23",)


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# measurements
# -----------------------------------------------------------------------------
def window_frequency(t, v, window):
    """Mean frequency over a window, which must lie in the oscillator's range."""
    freq = measure.mean_frequency(t, v, window[0], window[1])
    if not FREQ_RANGE[0] <= freq <= FREQ_RANGE[1]:
        raise measure.MeasureError("%.4g Hz in %.4g..%.4g s is outside %.3g..%.3g Hz"
                                   % (freq, window[0], window[1], FREQ_RANGE[0],
                                      FREQ_RANGE[1]))
    return freq


def true_frequency(t, v, window):
    """Window frequency less the trapezoidal rule's own error on the run's time steps.

    Trapezoidal integration turns a resonance of angular frequency w into
    w*(1 - (w*h)^2/12) on steps of h, some 700 ppm at 6 ps, so the frequency
    read is raised by that share with the mean square step of the window.
    """
    freq = window_frequency(t, v, window)
    t = np.asarray(t, dtype=float)
    inside = t[(t >= window[0]) & (t <= window[1])]
    if inside.size < 2:
        raise measure.MeasureError("fewer than two samples in %.4g..%.4g s" % window)
    square = np.mean(np.diff(inside) ** 2)
    return freq * (1 + (2 * np.pi * freq) ** 2 * square / 12)


def window_swing(t, v, window):
    """Largest magnitude of v over a window."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("fewer than two samples in %.4g..%.4g s" % window)
    return float(np.max(np.abs(v[inside])))


def steady_swing(t, v, window):
    """Swing over a window, which must be large and hold from its first third to its last.

    A tank below its sustaining current still rings at its own frequency while
    the swing decays, and one still starting has a growing swing. Neither
    gives a frequency of the oscillator.
    """
    third = (window[1] - window[0]) / 3
    first = window_swing(t, v, (window[0], window[0] + third))
    last = window_swing(t, v, (window[1] - third, window[1]))
    swing = window_swing(t, v, window)
    if swing < MIN_SWING:
        raise measure.MeasureError("swing of %.3g V in %.4g..%.4g s: the oscillator is not running"
                                   % (swing, window[0], window[1]))
    if abs(last / first - 1) > SWING_DRIFT:
        raise measure.MeasureError("swing moves from %.3g to %.3g V in %.4g..%.4g s: the "
                                   "oscillator has not settled or does not sustain"
                                   % (first, last, window[0], window[1]))
    return swing


def larger_shift(first, second):
    """The shift of larger magnitude, with its sign."""
    for value in (first, second):
        if not np.isfinite(value):
            raise measure.MeasureError("shift is not a number")
    return first if abs(first) >= abs(second) else second


def shift_ratio(reference, rival):
    """Larger shift of the reference tank over the rival's, both as magnitudes."""
    if abs(rival) < SHIFT_FLOOR:
        raise measure.MeasureError("the plain tank moves by %.3g Hz, too little to compare"
                                   % rival)
    return abs(reference) / abs(rival)


def settled_frequency(t, v, window, shift):
    """Frequency over a window whose halves agree within a share of the shift."""
    middle = 0.5 * (window[0] + window[1])
    first = true_frequency(t, v, (window[0], middle))
    last = true_frequency(t, v, (middle, window[1]))
    if abs(last - first) > SETTLE_SHARE * abs(shift) + SETTLE_FLOOR:
        raise measure.MeasureError("the frequency moves by %.4g Hz within %.4g..%.4g s, against "
                                   "a shift of %.4g Hz, so the step has not settled"
                                   % (last - first, window[0], window[1], shift))
    return true_frequency(t, v, window)


def tank_figures(steps):
    """Figures of one tank from its step run, a (time, differential voltage) pair."""
    swing = {name: steady_swing(steps[0], steps[1], window)
             for name, window in WINDOWS.items()}
    rough = {name: true_frequency(steps[0], steps[1], window)
             for name, window in WINDOWS.items()}
    shift = larger_shift(rough["up"] - rough["nominal"], rough["down"] - rough["nominal"])
    freq = {name: settled_frequency(steps[0], steps[1], window, shift)
            for name, window in WINDOWS.items()}
    up = freq["up"] - freq["nominal"]
    down = freq["down"] - freq["nominal"]
    return {
        "f_chan": freq["nominal"],
        "shift_up": up,
        "shift_down": down,
        "shift": shift,
        "swing_nominal": swing["nominal"],
        "swing_up": swing["up"],
        "swing_down": swing["down"],
    }


def case_frequency(trace):
    """Frequency of one band case, which must run steadily."""
    steady_swing(trace[0], trace[1], END_WINDOW)
    return true_frequency(trace[0], trace[1], END_WINDOW)


# -----------------------------------------------------------------------------
# band and lock voltage
# -----------------------------------------------------------------------------
def nearest_band(bands, freqs, target):
    """Band whose frequency, interpolated over the measured bands, lies nearest target.

    The bank is binary-weighted capacitance, so 1/f^2 is nearly linear in the
    band code; a quadratic through the measured bands takes up the rest.
    """
    bands = np.asarray(bands, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if bands.size < 3 or freqs.shape != bands.shape or not np.all(freqs > 0):
        raise measure.MeasureError("three or more bands with positive frequencies are needed")
    slopes = np.diff(freqs) / np.diff(bands)
    if not (np.all(slopes > 0) or np.all(slopes < 0)):
        raise measure.MeasureError("the measured bands do not tune one way")
    curve = np.polyfit(bands, freqs ** -2.0, 2)
    codes = np.arange(BANDS)
    predicted = np.polyval(curve, codes) ** -0.5
    return int(codes[np.argmin(np.abs(predicted - target))])


def lock_voltage(volts, freqs, target):
    """vctrl at which a quadratic through the points rises through target.

    A target outside the points is reached by the slope at the nearer end,
    within one spread beyond it.
    """
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size != 3 or freqs.shape != volts.shape or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("three rising control voltages are needed")
    curve = np.polyfit(volts, freqs, 2)
    slope = np.polyder(curve)
    spread = volts[-1] - volts[0]
    grid = np.linspace(volts[0] - spread / 2, volts[-1] + spread / 2, 4001)
    values = np.polyval(curve, grid)
    rising = np.polyval(slope, grid) > 0
    index = np.nonzero((values[:-1] < target) & (values[1:] >= target) & rising[:-1])[0]
    if index.size == 0:
        raise measure.MeasureError("the band does not tune upward through %.4f GHz near "
                                   "%.2f to %.2f V" % (target / 1e9, volts[0], volts[-1]))
    k = index[0]
    vctrl = grid[k] + (target - values[k]) * (grid[k + 1] - grid[k]) / (values[k + 1] - values[k])
    return float(vctrl), float(np.polyval(slope, vctrl))


def next_band(band, vctrl, vmid, kvco, spacing, rising):
    """The neighbour towards vmid when the lock voltage lies over half a band step away.

    spacing is the frequency step between adjacent bands (Hz) and rising says
    whether frequency rises with the band code; None when the band stays.
    """
    if abs(vctrl - vmid) <= 0.5 * spacing / kvco:
        return None
    # a lock voltage above vmid asks for a faster band
    step = 1 if (vctrl > vmid) == rising else -1
    if not 0 <= band + step < BANDS:
        return None
    return band + step


def split_figures(steps, table, tank):
    """Each mechanism's share of the up and down shifts, from the step run's split."""
    windows = ("nominal", "up", "down")
    freq = {name: window_frequency(steps[0], steps[1], WINDOWS[name]) for name in windows}
    split = {name: tanksplit.window_split(table, tank, freq[name], WINDOWS[name])
             for name in windows}
    return {
        "up": tanksplit.shares(split["nominal"], split["up"], freq["nominal"]),
        "down": tanksplit.shares(split["nominal"], split["down"], freq["nominal"]),
        "windows": split,
    }


def split_lines(name, split):
    """Printed shares of one tank's shifts, by mechanism."""
    lines = []
    for group in tanksplit.SHARES + ["sum", "harmonic"]:
        for step in ("up", "down"):
            lines.append(("split_%s_%s_%s_mhz" % (group, step, name), "%.4f",
                          split[step][group] / 1e6))
    nominal = split["windows"]["nominal"]
    lines.append(("ctot_%s_pf" % name, "%.4f", nominal["total"] * 1e12))
    lines.append(("q_%s" % name, "%.2f", nominal["quality"]))
    for window in ("nominal", "up", "down"):
        lines.append(("tail_dc_%s_%s_v" % (window, name), "%.4f",
                      split["windows"][window]["tail_dc"]))
    return lines


def figure_lines(tanks, search, seconds):
    """Printed figures of both tanks, the search and the ratio, in the bench's units."""
    lines = [("ratio", "%.4f", shift_ratio(tanks["xfmr"]["shift"], tanks["plain"]["shift"])),
             ("band", "%d", search["band"]),
             ("vctrl_v", "%.4f", search["vctrl"]),
             ("vmid_v", "%.4f", search["vmid"]),
             ("bands_tried", "%d", len(search["tried"])),
             ("f_b00_xfmr_ghz", "%.6f", search["f_b00"] / 1e9),
             ("f_b31_xfmr_ghz", "%.6f", search["f_b31"] / 1e9),
             ("kvco_xfmr_mhz_v", "%.3f", search["kvco"] / 1e6)]
    for name in ("xfmr", "plain"):
        values = tanks[name]
        lines += [
            ("f_chan_%s_ghz" % name,      "%.6f", values["f_chan"] / 1e9),
            ("shift_up_%s_mhz" % name,    "%.4f", values["shift_up"] / 1e6),
            ("shift_down_%s_mhz" % name,  "%.4f", values["shift_down"] / 1e6),
            ("swing_%s_v" % name,         "%.4f", values["swing_nominal"]),
            ("swing_up_%s_v" % name,      "%.4f", values["swing_up"]),
            ("swing_down_%s_v" % name,    "%.4f", values["swing_down"]),
            ("step_%s_ps" % name,         "%.0f", values["step"] * 1e12),
        ]
        lines += split_lines(name, values["split"])
    lines.append(("wall_s", "%.0f", seconds))
    return [("%s = " + form) % (name, value) for name, form, value in lines]


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    paths = [os.path.abspath(os.environ[name]) for name in names]
    for path in paths[:2]:
        if not os.path.isfile(path):
            raise BenchError("missing file " + path)
    if not os.path.isdir(paths[2]):
        raise BenchError("missing run folder " + paths[2])
    return paths


def write_setup(path, header, netlist, tank, step=None, band=0, vctrl=0.9, cases=()):
    """The deck's setup: the step run on band and vctrl, or up to three (band, vctrl) cases."""
    if len(cases) > 3:
        raise BenchError("the deck takes at most three cases")
    padded = list(cases) + [(0, vctrl)] * (3 - len(cases))
    lines = ["* amfm_setup.spice   written by pllsim.amfm for the %s tank" % tank,
             ".include %s" % header,
             ".include %s" % netlist,
             ".param v_ctl = %.6g" % vctrl,
             ".param tail_step = %g" % (0 if cases else TAIL_STEP)]
    lines += [".param bit%d = %d" % (k, (band >> k) & 1) for k in range(5)]
    lines += [".param %s = %g" % (name, value) for name, value in STEPS.items()]
    lines.append(".param h_max = %g" % (step or STEP_LADDER[tank][0]))
    lines.append(".param cases = %d" % len(cases))
    for index, (code, volts) in enumerate(padded):
        lines.append(".param case_band%d = %d case_vctrl%d = %.6g" % (index, code, index, volts))
    lines.append(tanksplit.transformer_line() + TANKS[tank])
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_trace(path):
    table = spice.read_table(path, ["time", "vd"])
    return table["time"], table["vd"]


def prepare(netlist, folder, tank, tag):
    """A run folder of its own with the instrumented netlist."""
    work = os.path.join(folder, "%s_%s" % (tank, tag))
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                     "set ngbehavior=hsa\n")
    split_netlist = os.path.join(work, "cells_split.spice")
    with open(netlist) as handle:
        text = handle.read()
    try:
        text = tanksplit.instrument(text)
        # the drawn prescaler's fingers, one line each, cost a fifth of the run
        text, _ = merge.merge_parallel(text, MERGED)
    except (tanksplit.SplitError, merge.MergeError) as error:
        raise BenchError(str(error))
    with open(split_netlist, "w") as handle:
        handle.write(text)
    return work, split_netlist


def run_ladder(root, header, netlist, folder, tank, tag, outputs, **setup):
    """One deck run at the first step of the tank's list that runs to the end.

    Returns the run folder and the step used.
    """
    work, split_netlist = prepare(netlist, folder, tank, tag)
    for step in STEP_LADDER[tank]:
        write_setup(os.path.join(work, "amfm_setup.spice"), header, split_netlist, tank, step,
                    **setup)
        for output in outputs:
            if os.path.exists(os.path.join(work, output)):
                os.remove(os.path.join(work, output))
        log_name = "amfm_tank_%.0fps.log" % (step * 1e12)
        try:
            seconds, cpu = spice.run_timed(os.path.join(root, DECK), work, log_name)
        except spice.SimulationError as error:
            if STEP_STOPPED not in str(error).lower() or step == STEP_LADDER[tank][-1]:
                raise
            print("amfm: %s tank (%s) stopped at a %.0f ps step, run again at the next" %
                  (tank, tag, step * 1e12), file=sys.stderr, flush=True)
            continue
        print("amfm: %s tank (%s) %.0f s wall, %.0f s CPU at a %.0f ps step"
              % (tank, tag, seconds, cpu, step * 1e12), file=sys.stderr, flush=True)
        return work, step
    raise BenchError("no time step in the list")


def run_cases(root, header, netlist, folder, tank, tag, cases):
    """Frequency of each (band, vctrl) case and the mean vmid, each case from its own start."""
    outputs = ["amfm_case_%d" % index for index in range(len(cases))]
    work, _ = run_ladder(root, header, netlist, folder, tank, tag, outputs, cases=cases)
    freqs, vmids = [], []
    for output, (band, volts) in zip(outputs, cases):
        table = spice.read_table(os.path.join(work, output), ["time", "vd", "v(vmid)"])
        try:
            freqs.append(case_frequency((table["time"], table["vd"])))
            vmids.append(measure.window_mean(table["time"], table["v(vmid)"], *END_WINDOW))
        except measure.MeasureError as error:
            raise BenchError("%s tank on band %d at vctrl %.3f V: %s" % (tank, band, volts, error))
    return freqs, float(np.mean(vmids))


def search(root, header, netlist, folder, vdd, target):
    """Band whose lock voltage for target lies nearest vmid, and that voltage.

    Bands 0, 15 and 31 at vdd/2 give vmid, the band step and the first band;
    each band tried is run at vmid and LOCK_SPREAD either side of it.
    """
    ends, vmid = run_cases(root, header, netlist, folder, "xfmr", "bands",
                           [(band, vdd / 2) for band in SEARCH_BANDS])
    try:
        band = nearest_band(SEARCH_BANDS, ends, target)
    except measure.MeasureError as error:
        raise BenchError("transformer tank: %s" % error)
    spacing = abs(ends[-1] - ends[0]) / (SEARCH_BANDS[-1] - SEARCH_BANDS[0])
    rising = ends[-1] > ends[0]
    volts = [vmid - LOCK_SPREAD, vmid, vmid + LOCK_SPREAD]
    tried = {}
    for attempt in range(BAND_TRIES):
        freqs, _ = run_cases(root, header, netlist, folder, "xfmr", "band%02d" % band,
                             [(band, value) for value in volts])
        try:
            vctrl, kvco = lock_voltage(volts, freqs, target)
        except measure.MeasureError as error:
            raise BenchError("transformer tank on band %d: %s" % (band, error))
        tried[band] = (vctrl, kvco)
        following = next_band(band, vctrl, vmid, kvco, spacing, rising)
        if following is None or following in tried:
            break
        band = following
    band = min(tried, key=lambda key: abs(tried[key][0] - vmid))
    vctrl, kvco = tried[band]
    if not COMPLIANCE <= vctrl <= vdd - COMPLIANCE:
        raise BenchError("band %d needs vctrl %.3f V, outside the pump's compliance"
                         % (band, vctrl))
    return {"band": band, "vctrl": vctrl, "vmid": vmid, "kvco": kvco, "tried": sorted(tried),
            "f_b00": ends[0], "f_b31": ends[-1]}


def run_tank(root, header, netlist, folder, tank, band, vctrl):
    """Step-run figures of one tank on band at vctrl, with its split by mechanism."""
    outputs = ("amfm_steps.txt", "amfm_split.txt")
    work, step = run_ladder(root, header, netlist, folder, tank, "steps", outputs,
                            band=band, vctrl=vctrl)
    trace = read_trace(os.path.join(work, outputs[0]))
    table = spice.read_table(os.path.join(work, outputs[1]),
                             ["time"] + tanksplit.vectors())
    try:
        values = tank_figures(trace)
        values["split"] = split_figures(trace, table, tank)
        values["step"] = step
        return values
    except measure.MeasureError as error:
        raise BenchError("%s tank: %s" % (tank, error))


def main(argv=None):
    began = time.monotonic()
    try:
        header, netlist, folder = environment()
        root = os.getcwd()
        if not os.path.isfile(os.path.join(root, DECK)):
            raise BenchError("missing deck " + os.path.join(root, DECK))
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        found = search(root, header, netlist, folder, vdd, fit.channel_target(CHANNEL))

        # both tanks on the searched band, side by side
        names = list(TANKS)
        results = parallel.run(
            [lambda tank=tank: run_tank(root, header, netlist, folder, tank, found["band"],
                                        found["vctrl"]) for tank in names],
            workers=len(names))
        tanks = dict(zip(names, results))
        lines = figure_lines(tanks, found, time.monotonic() - began)
    except (BenchError, measure.MeasureError, spice.SimulationError, OSError) as error:
        print("amfm bench failed: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("cpu_s = %.0f" % cputime.seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
