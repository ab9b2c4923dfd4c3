# -----------------------------------------------------------------------------
# modelsim.py   Build and run the loop model under Verilator
# -----------------------------------------------------------------------------
import os
import shutil
import subprocess

import numpy as np

from . import cputime

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
RTL = os.path.join(ROOT, "rtl")
BINARY = "pll_bench"

SCENARIOS = ("relock", "floor", "phase_step", "spur")
REFERENCE_PERIOD_US = 0.01

# The generated C++ is compiled as one file, without the two precompiled
# headers of a split build, and at -O1. The build took 31 s at Verilator's
# defaults and 23 s so, and the runs are as fast, with the same logs.
MAKE_FLAGS = ("VM_PARALLEL_BUILDS=0", "OPT_FAST=-O1", "OPT_SLOW=-O0", "OPT_GLOBAL=-O1")

# ten-cycle windows and the relock criterion
WINDOW_CYCLES = 10
SETTLED_PPM = 10.0
TAIL_S = 10e-6
FLOOR_WINDOWS = 200


class ModelError(RuntimeError):
    pass


# =============================================================================
# Build
# =============================================================================
def build(folder):
    """Verilator build of the model and rtl/ into folder; returns the binary's path."""
    return build_timed(folder)[0]


def build_timed(folder):
    """As build, and returns the binary's path and the build's CPU seconds."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    objects = os.path.join(folder, "model_obj")
    if os.path.exists(objects):
        shutil.rmtree(objects)
    command = ["verilator", "--binary", "--timing", "-O3", "-j", "1", "-Wno-fatal",
               "-MAKEFLAGS", " ".join(MAKE_FLAGS),
               "-y", RTL, "-y", MODEL, os.path.join(MODEL, "pll_bench.sv"),
               "--top-module", "pll_bench", "--Mdir", objects, "-o", BINARY]
    log_path = os.path.join(folder, "model_build.log")
    with open(log_path, "w") as log:
        try:
            code, cpu = cputime.run(command, stdout=log, stderr=subprocess.STDOUT,
                                    cwd=folder, timeout=1800)
        except FileNotFoundError:
            raise ModelError("verilator is not installed")
        except subprocess.TimeoutExpired:
            raise ModelError("Verilator build timed out (see %s)" % log_path)
    binary = os.path.join(objects, BINARY)
    if code != 0 or not os.path.isfile(binary):
        raise ModelError("Verilator build failed with exit code %d: %s (see %s)"
                         % (code, _first_error(log_path), log_path))
    return binary, cpu


def _first_error(path):
    with open(path, errors="replace") as handle:
        for line in handle:
            if "%Error" in line or "%Fatal" in line or "error:" in line:
                return line.strip()
    return "no error line"


# =============================================================================
# Run
# =============================================================================
def run(binary, params_path, scenario, folder, channel=19, dac=True, band=15, vctrl0=0.9,
        step_s=0.0, cycles=200, windows=300, standby_us=1000.0, wake_us=20.0,
        settle_us=20.0, lock_limit_us=300.0, timeout_s=3600, restart=False, ideal=False):
    """Run one scenario of the model and measure it.

    relock: cold lock with band search on channel, standby_us of standby, wake.
    floor: locked ten-cycle frequency error over windows windows, DAC on or off.
    With ideal, the DAC is the straight line through its table's end codes,
    driven by the model's own exact error in place of the code.
    phase_step: band override on band; at the first falling reference edge
    after the pump comes on, the filter is preset at vctrl0, the PFD cleared
    and the divider realigned to step_s after the next rising reference edge;
    then cycles divider edges. With restart, a modulator of the model's own
    is released from reset at the realignment and sets the ratios and codes.
    spur: band override and preset as for phase_step, settle_us of settling,
    then the oscillator's phase at cycles rising reference edges.
    """
    if scenario not in SCENARIOS:
        raise ModelError("unknown scenario %r (one of %s)" % (scenario, ", ".join(SCENARIOS)))
    if not os.path.isfile(binary):
        raise ModelError("no model binary %s" % binary)
    if not os.path.isfile(params_path):
        raise ModelError("no parameter file %s" % params_path)
    if not 0 <= channel <= 39:
        raise ModelError("channel %d outside 0 to 39" % channel)
    if windows < FLOOR_WINDOWS:
        raise ModelError("the floor needs at least %d windows" % FLOOR_WINDOWS)
    if not 0 <= band <= 31:
        raise ModelError("band %d outside 0 to 31" % band)
    if ideal and not dac:
        raise ModelError("the ideal DAC needs the DAC on")
    os.makedirs(folder, exist_ok=True)

    log_path = os.path.join(folder, "model_%s.log" % scenario)
    out_path = os.path.join(folder, "model_%s.out" % scenario)
    # Verilator starts every flop at zero, so a reset synchroniser's output
    # never falls and the flops behind it miss the reset; starting at ones
    # gives every asynchronous reset its falling edge.
    args = [os.path.abspath(binary), "+verilator+rand+reset+1",
            "+params=%s" % os.path.abspath(params_path), "+scenario=%s" % scenario,
            "+log=%s" % os.path.abspath(log_path), "+channel=%d" % channel,
            "+band=%d" % band, "+vctrl0=%.9g" % vctrl0, "+step=%.9g" % step_s,
            "+cycles=%d" % cycles, "+windows=%d" % windows,
            "+standby_cycles=%d" % round(standby_us / REFERENCE_PERIOD_US),
            "+wake_cycles=%d" % round(wake_us / REFERENCE_PERIOD_US),
            "+settle_cycles=%d" % round(settle_us / REFERENCE_PERIOD_US),
            "+lock_limit=%d" % round(lock_limit_us / REFERENCE_PERIOD_US)]
    if not dac:
        args.append("+nodac")
    if restart:
        args.append("+restart")
    if ideal:
        args.append("+idealdac")
    if os.path.exists(log_path):
        os.remove(log_path)

    with open(out_path, "w") as out:
        try:
            code, cpu_s = cputime.run(args, stdout=out, stderr=subprocess.STDOUT, cwd=folder,
                                      timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise ModelError("model run %s timed out after %d s" % (scenario, timeout_s))
    if code != 0:
        raise ModelError("model run %s failed with exit code %d: %s (see %s)"
                         % (scenario, code, _first_error(out_path), out_path))

    trace = parse_log(log_path)
    if trace["settings"].get("scenario") != scenario:
        raise ModelError("log %s is of scenario %s" % (log_path, trace["settings"].get("scenario")))
    if scenario == "relock":
        figures = measure_relock(trace)
    elif scenario == "floor":
        figures = measure_floor(trace, windows)
    elif scenario == "spur":
        figures = measure_spur(trace, cycles)
    else:
        figures = measure_phase_step(trace, cycles)
    figures["anchors"] = anchors(trace, ideal)
    figures["cpu_s"] = cpu_s
    figures["log"] = log_path
    return figures


# =============================================================================
# Log
# =============================================================================
def parse_log(path):
    """Read the testbench's log: settings, events, reference and divider edges."""
    if not os.path.isfile(path):
        raise ModelError("no model log %s" % path)
    settings, events, reference, divider = {}, [], [], []
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if words[0] == "S" and len(words) == 3:
                settings[words[1]] = words[2]
            elif words[0] == "E" and len(words) == 4:
                events.append((words[1], float(words[2]), float(words[3])))
            elif words[0] == "R" and len(words) == 5:
                reference.append([float(w) for w in words[1:]])
            elif words[0] == "D" and len(words) == 6:
                divider.append([float(w) for w in words[1:]])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ModelError("garbled line %d of %s: %r" % (number, path, line))
    if not events or events[-1][0] != "end":
        raise ModelError("model log %s has no end mark (run cut short)" % path)
    for key in ("scenario", "channel", "fref", "frac"):
        if key not in settings:
            raise ModelError("model log %s lacks the setting %s" % (path, key))
    reference = np.array(reference, dtype=float).reshape(-1, 4)
    divider = np.array(divider, dtype=float).reshape(-1, 5)
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(divider))):
        raise ModelError("model log %s holds a non-finite value" % path)
    return {"settings": settings, "events": events,
            "ref_time": reference[:, 0], "ref_phase": reference[:, 1],
            "ref_vctrl": reference[:, 2], "ref_lock": reference[:, 3],
            "div_time": divider[:, 0], "div_error": divider[:, 1],
            "div_vctrl": divider[:, 2], "div_code": divider[:, 3],
            "div_ratio": divider[:, 4]}


def event_time(trace, name):
    times = [time for event, time, _ in trace["events"] if event == name]
    if len(times) != 1:
        raise ModelError("the log holds %d '%s' marks, not one" % (len(times), name))
    return times[0]


def event_value(trace, name):
    event_time(trace, name)
    return [value for event, _, value in trace["events"] if event == name][0]


def anchors(trace, ideal):
    """Times the model set its error from the code over the measured span.

    The ideal DAC follows the model's own error, so with it the span must
    have none: one there means the model lost the modulator's sequence.
    """
    count = event_value(trace, "anchors")
    if not (count >= 0 and count == int(count)):
        raise ModelError("garbled anchor count %r" % count)
    if ideal and count > 0 and trace["settings"]["scenario"] in ("floor", "spur"):
        raise ModelError("the model's error was set from the code %d times while "
                         "measured with the ideal DAC" % count)
    return int(count)


def ratio(trace):
    frac = int(trace["settings"]["frac"])
    return 24 + frac / 2.0 ** 24


# =============================================================================
# Measurements
# =============================================================================
def ten_cycle_errors(times, phases, fref, target_ratio):
    """Start times and frequency errors (ppm) of every ten-cycle window.

    times are rising reference edges (s), phases the VCO cycles counted at
    each. A window starts at every edge that has ten consecutive edges after
    it; a gap in the edges (logging paused) ends the windows before it.
    """
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if times.ndim != 1 or times.shape != phases.shape:
        raise ModelError("reference times and phases differ in shape")
    if not (fref > 0 and target_ratio > 0):
        raise ModelError("fref and the ratio must be positive")
    if times.size <= WINDOW_CYCLES:
        return np.zeros(0), np.zeros(0)
    span = times[WINDOW_CYCLES:] - times[:-WINDOW_CYCLES]
    whole = np.abs(span * fref - WINDOW_CYCLES) < 1e-6
    step = np.diff(times) * fref
    if np.any(step <= 0):
        raise ModelError("reference edges are not in time order")
    errors = ((phases[WINDOW_CYCLES:] - phases[:-WINDOW_CYCLES])
              / (WINDOW_CYCLES * target_ratio) - 1.0) * 1e6
    return times[:-WINDOW_CYCLES][whole], errors[whole]


def settle_time(starts, errors, origin, stop, limit=SETTLED_PPM, tail=TAIL_S):
    """Time from origin to the start of the first window after which every
    window stays within limit ppm, up to stop; stop must lie tail after origin.
    """
    starts = np.asarray(starts, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if starts.shape != errors.shape:
        raise ModelError("window starts and errors differ in shape")
    if stop - origin < tail:
        raise ModelError("the run ends %.3g us after its origin, under %.3g us"
                         % ((stop - origin) * 1e6, tail * 1e6))
    inside = (starts >= origin) & (starts <= stop)
    starts, errors = starts[inside], errors[inside]
    if starts.size == 0:
        raise ModelError("no ten-cycle window after the origin")
    outside = np.nonzero(np.abs(errors) > limit)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= starts.size:
        raise ModelError("the loop never stays within %g ppm (last window %.3g ppm)"
                         % (limit, errors[-1]))
    return starts[first] - origin


def floor_ppm(errors):
    """rms of the ten-cycle errors (ppm), non-overlapping windows."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < FLOOR_WINDOWS:
        raise ModelError("%d windows for the floor, fewer than %d" % (errors.size, FLOOR_WINDOWS))
    if not np.all(np.isfinite(errors)):
        raise ModelError("non-finite window error")
    return float(np.sqrt(np.mean(errors ** 2)))


# =============================================================================
# Scenarios
# =============================================================================
def _windows(trace, start, stop):
    fref = float(trace["settings"]["fref"])
    inside = (trace["ref_time"] >= start) & (trace["ref_time"] <= stop)
    return ten_cycle_errors(trace["ref_time"][inside], trace["ref_phase"][inside], fref,
                            ratio(trace))


def measure_relock(trace):
    run_at = event_time(trace, "run")
    if event_value(trace, "cold_end") != 1.0:
        raise ModelError("the loop did not lock after the cold start")
    standby_at = event_time(trace, "standby")
    wake_at = event_time(trace, "wake")
    end_at = event_time(trace, "end")

    cold_starts, cold_errors = _windows(trace, run_at, standby_at)
    wake_starts, wake_errors = _windows(trace, wake_at, end_at)
    coldlock = settle_time(cold_starts, cold_errors, run_at, standby_at)
    relock = settle_time(wake_starts, wake_errors, wake_at, end_at)
    return {"coldlock_us": float(coldlock * 1e6), "relock_us": float(relock * 1e6),
            "cold_starts_s": cold_starts, "cold_errors_ppm": cold_errors,
            "wake_starts_s": wake_starts, "wake_errors_ppm": wake_errors}


def measure_floor(trace, windows):
    if event_value(trace, "cold_end") != 1.0:
        raise ModelError("the loop did not lock before the floor windows")
    start = event_time(trace, "floor")
    starts, errors = _windows(trace, start, event_time(trace, "end"))
    starts, errors = starts[::WINDOW_CYCLES], errors[::WINDOW_CYCLES]
    if errors.size < windows:
        raise ModelError("%d floor windows logged for %d asked" % (errors.size, windows))
    return {"floor_ppm": floor_ppm(errors[:windows]), "starts_s": starts[:windows],
            "errors_ppm": errors[:windows]}


def measure_phase_step(trace, cycles):
    start = event_time(trace, "step")
    after = trace["div_time"] > start
    if np.count_nonzero(after) < cycles:
        raise ModelError("%d divider edges after the step for %d asked"
                         % (np.count_nonzero(after), cycles))
    return {"time_s": trace["div_time"][after][:cycles],
            "time_error_s": trace["div_error"][after][:cycles],
            "vctrl_v": trace["div_vctrl"][after][:cycles],
            "dac_code": trace["div_code"][after][:cycles],
            "ratio": trace["div_ratio"][after][:cycles],
            "nominal_ratio": ratio(trace)}


def measure_spur(trace, cycles):
    start = event_time(trace, "record")
    after = trace["ref_time"] > start
    if np.count_nonzero(after) < cycles:
        raise ModelError("%d reference edges recorded for %d asked"
                         % (np.count_nonzero(after), cycles))
    times = trace["ref_time"][after][:cycles]
    if np.any(np.abs(np.diff(times) * float(trace["settings"]["fref"]) - 1.0) > 1e-6):
        raise ModelError("the recorded reference edges are not consecutive")
    return {"time_s": times, "phase_cycles": trace["ref_phase"][after][:cycles],
            "nominal_ratio": ratio(trace)}
