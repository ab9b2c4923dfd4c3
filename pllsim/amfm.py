# -----------------------------------------------------------------------------
# amfm.py   AM-FM bench: transformer tank against the plain tank
# -----------------------------------------------------------------------------
import os
import sys
import time

import numpy as np

from . import cputime
from . import measure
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
CHANNEL_BAND = {"xfmr": 15, "plain": 15}

# step times and reading windows (s); each window closes a step's segment
# and opens 45 ns after the step or the start-up kick
V_CTRL = 0.9
DV_CTRL = 0.1
TAIL_STEP = 0.25
STEPS = {
    "t_up":   65e-9,
    "t_down": 125e-9,
    "t_back": 185e-9,
    "t_ctl":  245e-9,
    "t_stop": 305e-9,
    "t_end":  60e-9,
}
WINDOWS = {
    "nominal": (45e-9, 65e-9),
    "up":      (110e-9, 125e-9),
    "down":    (170e-9, 185e-9),
    "back":    (230e-9, 245e-9),
    "control": (290e-9, 305e-9),
}
END_WINDOW = (45e-9, 60e-9)
FREQ_RANGE = (1.5e9, 4.0e9)
KVCO_RANGE = (5e6, 200e6)
SHIFT_FLOOR = 1e3
SETTLE_SHARE = 0.25
SETTLE_FLOOR = 50e3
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


def tank_figures(steps, band00, band31):
    """Figures of one tank from its step run and its two end-band runs.

    Each argument is a (time, differential voltage) pair.
    """
    swing = {name: steady_swing(steps[0], steps[1], window)
             for name, window in WINDOWS.items()}
    freq = {name: window_frequency(steps[0], steps[1], window)
            for name, window in WINDOWS.items()}
    up = freq["up"] - freq["nominal"]
    down = freq["down"] - freq["nominal"]
    back = freq["back"] - freq["nominal"]
    shift = larger_shift(up, down)
    if abs(back) > SETTLE_SHARE * abs(shift) + SETTLE_FLOOR:
        raise measure.MeasureError("back at nominal tail the frequency is %.4g Hz off, against "
                                   "a shift of %.4g Hz, so the steps have not settled"
                                   % (back, shift))
    kvco = (freq["control"] - freq["back"]) / DV_CTRL
    if not KVCO_RANGE[0] <= kvco <= KVCO_RANGE[1]:
        raise measure.MeasureError("Kvco of %.4g Hz/V is out of range" % kvco)
    for trace in (band00, band31):
        steady_swing(trace[0], trace[1], END_WINDOW)
    return {
        "f_chan": freq["nominal"],
        "f_b00": window_frequency(band00[0], band00[1], END_WINDOW),
        "f_b31": window_frequency(band31[0], band31[1], END_WINDOW),
        "kvco": kvco,
        "shift_up": up,
        "shift_down": down,
        "shift": shift,
        "return": back,
        "swing_nominal": swing["nominal"],
        "swing_up": swing["up"],
        "swing_down": swing["down"],
    }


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


def figure_lines(tanks, seconds):
    """Printed figures of both tanks and the ratio, in the bench's units."""
    lines = [("ratio", "%.4f", shift_ratio(tanks["xfmr"]["shift"], tanks["plain"]["shift"]))]
    for name in ("xfmr", "plain"):
        values = tanks[name]
        lines += [
            ("f_chan_%s_ghz" % name,      "%.6f", values["f_chan"] / 1e9),
            ("f_b00_%s_ghz" % name,       "%.6f", values["f_b00"] / 1e9),
            ("f_b31_%s_ghz" % name,       "%.6f", values["f_b31"] / 1e9),
            ("kvco_%s_mhz_v" % name,      "%.3f", values["kvco"] / 1e6),
            ("shift_up_%s_mhz" % name,    "%.4f", values["shift_up"] / 1e6),
            ("shift_down_%s_mhz" % name,  "%.4f", values["shift_down"] / 1e6),
            ("return_%s_mhz" % name,      "%.4f", values["return"] / 1e6),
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


def write_setup(path, header, netlist, tank, step=None):
    bits = CHANNEL_BAND[tank]
    lines = ["* amfm_setup.spice   written by pllsim.amfm for the %s tank" % tank,
             ".include %s" % header,
             ".include %s" % netlist,
             ".param v_ctl = %g dv_ctl = %g tail_step = %g" % (V_CTRL, DV_CTRL, TAIL_STEP)]
    lines += [".param bit%d = %d" % (k, (bits >> k) & 1) for k in range(5)]
    lines += [".param %s = %g" % (name, value) for name, value in STEPS.items()]
    lines.append(".param h_max = %g" % (step or STEP_LADDER[tank][0]))
    lines.append(tanksplit.transformer_line() + TANKS[tank])
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_trace(path):
    table = spice.read_table(path, ["time", "vd"])
    return table["time"], table["vd"]


def run_tank(root, header, netlist, folder, tank):
    work = os.path.join(folder, tank)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                     "set ngbehavior=hsa\n")
    split_netlist = os.path.join(work, "cells_split.spice")
    with open(netlist) as handle:
        text = handle.read()
    try:
        text = tanksplit.instrument(text)
    except tanksplit.SplitError as error:
        raise BenchError(str(error))
    with open(split_netlist, "w") as handle:
        handle.write(text)
    outputs = ("amfm_steps.txt", "amfm_band00.txt", "amfm_band31.txt", "amfm_split.txt")
    for step in STEP_LADDER[tank]:
        write_setup(os.path.join(work, "amfm_setup.spice"), header, split_netlist, tank, step)
        for output in outputs:
            if os.path.exists(os.path.join(work, output)):
                os.remove(os.path.join(work, output))
        log_name = "amfm_tank_%.0fps.log" % (step * 1e12)
        try:
            seconds, cpu = spice.run_timed(os.path.join(root, DECK), work, log_name)
        except spice.SimulationError as error:
            if STEP_STOPPED not in str(error).lower() or step == STEP_LADDER[tank][-1]:
                raise
            print("amfm: %s tank stopped at a %.0f ps step, run again at the next" %
                  (tank, step * 1e12), file=sys.stderr, flush=True)
            continue
        print("amfm: %s tank %.0f s wall, %.0f s CPU at a %.0f ps step"
              % (tank, seconds, cpu, step * 1e12), file=sys.stderr, flush=True)
        break
    traces = [read_trace(os.path.join(work, output)) for output in outputs[:3]]
    table = spice.read_table(os.path.join(work, outputs[3]),
                             ["time"] + tanksplit.vectors())
    try:
        values = tank_figures(*traces)
        values["split"] = split_figures(traces[0], table, tank)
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
        # both tanks side by side, each in its own folder
        names = list(TANKS)
        results = parallel.run([lambda tank=tank: run_tank(root, header, netlist, folder, tank)
                                for tank in names], workers=len(names))
        tanks = dict(zip(names, results))
        lines = figure_lines(tanks, time.monotonic() - began)
    except (BenchError, measure.MeasureError, spice.SimulationError, OSError) as error:
        print("amfm bench failed: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("cpu_s = %.0f" % cputime.seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
