# -----------------------------------------------------------------------------
# loop.py   Closed-loop bench of the whole PLL on transistors
# -----------------------------------------------------------------------------
import argparse
import copy
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

from . import cputime
from . import fit
from . import measure
from . import model as model_bench
from . import modelsim
from . import parallel
from . import spice
from .setting import BenchError, Setting

FREF = 100e6
NINT = 24
FRAC_BITS = 24
BANDS = 32
STEP_MAX = 8e-12               # 50 steps of a 2.44 GHz period
SETTLE_STEP = 100e-12          # no carrier in the settling run
RELEASE = 40e-9                # divider released on a reference edge
FIRST_EDGE_LATENCY = -0.05e-9  # first divider edge after release, less 10 ns (tt)
LOCK_GUESS = 1.2e-9            # divider edge after reference edge in lock
FIRST_LEAD = 1.2e-9            # transistor run's first edge behind the lock point
TRANSISTOR_CYCLES = 12         # reference cycles of the transistor run after release
STEPS_SEARCHED = 2000          # modulator steps searched for the transistor run's start
RATIOS_MIN = 4                 # distinct ratios the transistor run must load
CODE_PERIODS = 1 / 64          # DAC code step in VCO periods
WINDOW_TOLERANCE = 1 / 64      # two roundings of qerr, in VCO periods
CELLS = ("bias", "vco_core", "xfmr", "vco_tune", "div23", "cml2cmos", "counter", "pfd",
         "cp", "qdac", "lpf")
COMPLIANCE = 0.4               # pump output headroom to either rail (V)
OSC_START = 45e-9              # amplitude and frequency settle for about 40 ns
OSC_STOP = 60e-9
GAP_START = 35e-9              # whole deck's oscillator settled, vctrl still held
AVERAGE_CYCLES = 8
LOCK_CYCLES = 500              # model lock run, and its cycles read
LOCK_READ = 100
CHECK_SPAN = 0.015             # lock voltage within this of the checked point
RIPPLE_WINDOW = 1e-6           # settled span of the reference spur
RIPPLE_POINTS = 200            # resampled points a reference period
POWER_SHARE = 0.01             # blocks' sum against the supply's power
# transient counts that a deck prints with rusage, and the figure each is given as
RUN_COUNTS = (("points", "Accepted timepoints"), ("rejected", "Rejected timepoints"),
              ("iterations", "Transient iterations"))
# supply pin of every instance of pll_top, and the block it is reported under
SUPPLY_PINS = (("xbias", "bias"), ("xcore", "vco"), ("xxfmr", "vco"), ("xtune", "vco_tune"),
               ("xdiv23", "div23"), ("xbuf", "cml2cmos"), ("xcount", "counter"),
               ("xpfd", "pfd"), ("xcp", "cp"), ("xqdac", "qdac"), ("xlpf", "lpf"))


def log(message):
    print("loop: " + message, file=sys.stderr, flush=True)


child_cpu = cputime.children

# -----------------------------------------------------------------------------
# setting
# -----------------------------------------------------------------------------
class ChannelRun(Setting):
    """The corner's setting with the channel and the settling run's options."""

    def __init__(self, args):
        super().__init__(args.root, bench="loop")
        self.channel = args.channel
        if not 0 <= self.channel <= 39:
            raise BenchError("channel must lie in 0..39")
        self.frac = round((self.channel + 1) / 50 * 2 ** FRAC_BITS)
        self.ratio = NINT + self.frac / 2 ** FRAC_BITS
        self.target = self.ratio * FREF
        self.behav = bool(args.behav)
        self.stop = args.stop_us * 1e-6
        self.step = args.step_ns * 1e-9
        self.phase = -(LOCK_GUESS + self.step)
        self.first_shift = 0.0
        self.plot = args.plot or os.environ.get("PLL_LOOP_PLOT", "")
        self.blocks = self.netlist

    def run_path(self, name):
        return self.data(name)


# -----------------------------------------------------------------------------
# decks and their parameter files
# -----------------------------------------------------------------------------
def prepare(setting):
    """Files every deck of the run folder shares."""
    setting.prepare()
    if setting.behav:
        setting.blocks = setting.run_path("blocks.spice")
        with open(setting.blocks, "w") as handle:
            handle.write(behavioural_blocks(setting))


def behavioural_blocks(setting):
    """The netlist with every cell renamed BLOCK_transistor, then the stand-ins."""
    with open(setting.netlist) as handle:
        text = handle.read()
    for cell in CELLS:
        text = re.sub(r"^(\.subckt|\.ends)\s+%s\b" % cell, r"\1 %s_transistor" % cell, text,
                      flags=re.MULTILINE | re.IGNORECASE)
    stand_ins = setting.path("behav", "blocks_b.spice")
    if not os.path.isfile(stand_ins):
        raise BenchError("missing " + stand_ins)
    return text + "\n.include %s\n" % stand_ins


def params_text(setting, deck, values, controls=None, lines=()):
    rows = ["* %s_params.spice   Settings of %s at %s, written by pllsim/loop.py"
            % (deck, "loop_" + deck + ".sp", setting.corner),
            ".include %s" % setting.header,
            ".include %s" % setting.blocks,
            ".include kit_cells.spice"]
    rows += list(lines)
    width = max([len(name) for name in list(values) + list(controls or {})] + [1])
    for name, value in values.items():
        rows.append(".param   %-*s = %.12g" % (width, name, value))
    for name, value in (controls or {}).items():
        rows.append(".csparam %-*s = %.12g" % (width, name, value))
    return "\n".join(rows) + "\n"


def run_deck(setting, deck, values, controls=None, lines=(), tag=None):
    """Copy benches/loop_DECK.sp into the run folder, write its parameters, run it.

    Returns the wall seconds of the simulation.
    """
    source = setting.path("benches", "loop_%s.sp" % deck)
    if not os.path.isfile(source):
        raise BenchError("missing deck " + source)
    controls = dict(controls or {})
    controls.setdefault("vsupply", setting.vdd)
    with open(setting.run_path("%s_params.spice" % deck), "w") as handle:
        handle.write(params_text(setting, deck, values, controls, lines))
    path = setting.run_path("loop_%s.sp" % deck)
    shutil.copyfile(source, path)
    seconds, cpu = spice.run_timed(path, setting.folder,
                                   log_name="%s.log" % (tag or "loop_" + deck))
    setting.seconds[deck] = setting.seconds.get(deck, 0.0) + seconds
    log("%s deck %.1f s wall, %.1f s CPU" % (tag or "loop_" + deck, seconds, cpu))
    return seconds


def icarus(setting, top, sources):
    """Icarus build of top for d_cosim; returns its name in the run folder."""
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError("missing " + path)
    build = setting.run_path(top + ".vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", build] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + result.stderr.strip())
    # ngspice lower-cases sim_args, so the build is named relative to the run
    # folder, where ngspice runs
    return os.path.basename(build)


def cosim_model(build, **plusargs):
    args = " ".join('"+%s=%d"' % (name, value) for name, value in plusargs.items())
    return ('.model logic_cosim d_cosim simulation="ivlng" delay=100p '
            'sim_args=["%s" %s]' % (build, args))


def modulator_sequence(setting, count, steps=0):
    """Ratios and codes that mash111_cosim sends, from a run of its own.

    Index 0 holds the outputs before the first clk_div edge after release,
    index s + 1 those after step s.
    """
    build = icarus(setting, "mash111_sequence",
                   [setting.path("rtl", "mash111.sv"), setting.path("rtl", "mash111_cosim.sv"),
                    setting.path("behav", "mash111_sequence.sv")])
    args = ["vvp", "-n", build, "+frac=%d" % setting.frac, "+nint=%d" % NINT,
            "+steps=%d" % steps, "+count=%d" % count]
    try:
        result = subprocess.run(args, cwd=setting.folder, capture_output=True, text=True,
                                timeout=300)
    except subprocess.TimeoutExpired:
        raise BenchError("the modulator's sequence run timed out")
    if result.returncode != 0:
        raise BenchError("the modulator's sequence run failed: " + result.stderr.strip())
    return parse_sequence(result.stdout, count)


def parse_sequence(text, count):
    """Ratio and code arrays from mash111_sequence's lines, checked step by step."""
    found = re.findall(r"^mash111_sequence: (start|step (\d+)) (\S+) (\S+)$", text,
                       flags=re.MULTILINE)
    if len(found) != count + 1:
        raise BenchError("the modulator's sequence run gave %d lines for %d steps"
                         % (len(found), count))
    ratios, codes = [], []
    for index, (label, step, ratio, code) in enumerate(found):
        if (index == 0) != (label == "start") or (index > 0 and int(step) != index - 1):
            raise BenchError("the modulator's sequence is out of order at line %d" % (index + 1))
        if not re.fullmatch(r"\d+", ratio) or not re.fullmatch(r"-?\d+", code):
            raise BenchError("the modulator's sequence gives ratio %s, code %s at line %d"
                             % (ratio, code, index + 1))
        ratios.append(int(ratio))
        codes.append(int(code))
    return np.array(ratios), np.array(codes)


def choose_steps(ratios, codes, edges, search=STEPS_SEARCHED):
    """Modulator steps before release that give the transistor run the most ratios.

    After P steps, the period that starts at divider edge k counts ratios[P + k]
    and the DAC window that edge k opens holds codes[P + k]. The first P whose
    edges - 1 periods load the most distinct ratios, with codes of both signs
    among the edges' windows, is taken.
    """
    ratios = np.asarray(ratios)
    codes = np.asarray(codes)
    if ratios.size != codes.size or ratios.size < search + edges:
        raise BenchError("the modulator's sequence is shorter than %d steps" % (search + edges))
    best, chosen = 0, None
    for steps in range(1, search + 1):
        window = codes[steps:steps + edges]
        if not (window.min() < 0 < window.max()):
            continue
        distinct = np.unique(ratios[steps:steps + edges - 1]).size
        if distinct > best:
            best, chosen = distinct, steps
    if chosen is None or best < RATIOS_MIN:
        raise BenchError("no start within %d modulator steps gives %d ratios and codes of both "
                         "signs in %d divider edges" % (search, RATIOS_MIN, edges))
    return chosen


def log_values(setting, tag, pattern):
    with open(setting.run_path(tag + ".log"), errors="replace") as handle:
        return re.findall(pattern, handle.read())


def run_counts(path):
    """Accepted and rejected time points and Newton iterations of a deck's one transient."""
    if not os.path.isfile(path):
        raise BenchError("missing log " + path)
    with open(path, errors="replace") as handle:
        text = handle.read()
    counts = {}
    for key, label in RUN_COUNTS:
        found = re.findall(r"^%s\s*=\s*(\S+)\s*$" % label, text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError("%s gives %s %d times, once expected"
                             % (os.path.basename(path), label, len(found)))
        if not found[0].isdigit():
            raise BenchError("%s gives %s as %s" % (os.path.basename(path), label, found[0]))
        counts[key] = int(found[0])
    if counts["points"] < 2:
        raise BenchError("%s gives %d accepted time points"
                         % (os.path.basename(path), counts["points"]))
    return counts


def count_figures(name, counts):
    return [("%s_%s" % (name, key), "%d", counts[key]) for key, _ in RUN_COUNTS]


# -----------------------------------------------------------------------------
# oscillator: band, preset and fit
# -----------------------------------------------------------------------------
def measure_oscillator(setting, cases, tag, stop=OSC_STOP, start=OSC_START):
    """Frequency and vmid for up to three (band, vctrl) cases, with the whole deck's loads."""
    if not 1 <= len(cases) <= 3:
        raise BenchError("the oscillator deck takes one to three cases")
    controls = {"cases": len(cases), "step_max": STEP_MAX, "osc_stop": stop}
    for index, (band, vctrl) in enumerate(cases):
        controls["band_%d" % index] = band
        controls["vctrl_%d" % index] = vctrl
    for index in range(3):
        if os.path.exists(setting.run_path("osc_%d" % index)):
            os.remove(setting.run_path("osc_%d" % index))
    seconds = run_deck(setting, "osc", {}, controls, tag=tag)
    freqs, vmids = [], []
    for index, (band, vctrl) in enumerate(cases):
        table = spice.read_table(setting.run_path("osc_%d" % index),
                                 ["time", "vd", "v(vctl)", "v(vmid)"])
        try:
            freqs.append(measure.mean_frequency(table["time"], table["vd"], start, stop))
            vmids.append(measure.window_mean(table["time"], table["v(vmid)"], start, stop))
        except measure.MeasureError as error:
            raise BenchError("oscillator at band %d, vctrl %.2f V: %s" % (band, vctrl, error))
    return freqs, float(np.mean(vmids)), seconds


def find_band(setting, start, vmid, spacing, rising):
    """Band whose lock vctrl lies nearest vmid, and its quadratic f(vctrl).

    The search starts on the model table's choice. Bands are stepped towards
    vmid until the lock voltage lies within half a band step of it or crosses
    it, so the nearer neighbour of vmid is measured before one is chosen.
    spacing is the relative frequency step between adjacent bands, and rising
    says whether frequency rises with the band number.
    """
    spread = 0.3
    points = np.array([vmid - spread, vmid, vmid + spread])
    band = start
    tried = {}
    seconds = 0.0
    for attempt in range(6):
        freqs, _, more = measure_oscillator(setting, [(band, volts) for volts in points],
                                            "osc_band_%02d" % band)
        seconds += more
        curve = np.polyfit(points, freqs, 2)
        vctrl = solve_fit(curve, setting.target, points)
        if vctrl is None:
            raise BenchError("band %d does not tune upward through the window" % band)
        tried[band] = (vctrl, curve)
        kvco = np.polyval(np.polyder(curve), vctrl)
        if abs(vctrl - vmid) <= 0.5 * spacing * setting.target / kvco:
            break
        # a lock voltage above vmid asks for a faster band
        step = 1 if (vctrl > vmid) == rising else -1
        if band + step in tried or not 0 <= band + step < BANDS:
            break
        band += step
    band = min(tried, key=lambda key: abs(tried[key][0] - vmid))
    vctrl, curve = tried[band]

    # The tuning curve is not quadratic between points 0.3 V apart (the
    # slices turn on 0.18 V apart), so the fit is moved onto one more run
    # at its lock voltage and solved again.
    freqs, _, more = measure_oscillator(setting, [(band, vctrl)], "osc_lock_%02d" % band)
    seconds += more
    curve = curve.copy()
    curve[2] += freqs[0] - np.polyval(curve, vctrl)
    vctrl = solve_fit(curve, setting.target, points)
    if vctrl is None or not COMPLIANCE <= vctrl <= setting.vdd - COMPLIANCE:
        raise BenchError("band %d needs vctrl %s, outside the window"
                         % (band, "beyond the fit" if vctrl is None else "%.3f V" % vctrl))
    kvco = np.polyval(np.polyder(curve), vctrl)
    return {"band": band, "vctrl": vctrl, "vmid": vmid, "kvco": kvco, "fit": curve,
            "tried": sorted(tried), "half_step": 0.5 * spacing * setting.target / kvco,
            "seconds": seconds}


def table_fit(grid, row, vctrl):
    """Quadratic through the three table points nearest vctrl."""
    nearest = np.sort(np.argsort(np.abs(grid - vctrl))[:3])
    return np.polyfit(grid[nearest], row[nearest], 2)


def place_band(setting, values, spacing, rising):
    """Band and f(vctrl) from the model's tuning table, checked on the whole deck.

    The table's curve is moved onto one oscillator run at its lock voltage.
    A lock voltage further than half a band step from vmid moves the band
    once towards vmid, and one that lies more than CHECK_SPAN from the
    checked point is checked again, three runs at most.
    """
    grid = np.asarray(values["vgrid"], dtype=float)
    table = np.asarray(values["band"], dtype=float)
    vmid = values["vmid"]
    band, vctrl = model_band(setting, values)
    start = band
    seconds = 0.0
    tried = []
    moved = False
    for attempt in range(3):
        curve = table_fit(grid, table[band], vctrl)
        freqs, _, more = measure_oscillator(setting, [(band, vctrl)],
                                            "osc_check_%d_%02d" % (attempt, band))
        seconds += more
        tried.append(band)
        curve[2] += freqs[0] - np.polyval(curve, vctrl)
        points = np.array([vctrl - 0.15, vctrl, vctrl + 0.15])
        solved = solve_fit(curve, setting.target, points)
        if solved is None:
            raise BenchError("band %d does not tune upward through the window" % band)
        kvco = np.polyval(np.polyder(curve), solved)
        half_step = 0.5 * spacing * setting.target / kvco
        if abs(solved - vmid) > half_step and not moved:
            # a lock voltage above vmid asks for a faster band
            step = 1 if (solved > vmid) == rising else -1
            if 0 <= band + step < BANDS:
                moved = True
                shift = freqs[0] - np.interp(vctrl, grid, table[band])
                band += step
                vctrl = float(np.interp(setting.target - shift, table[band], grid))
                continue
        if abs(solved - vctrl) <= CHECK_SPAN:
            break
        vctrl = solved
    else:
        raise BenchError("the oscillator on band %d does not follow the model's table: its "
                         "lock voltage still moved at the third check" % band)
    vctrl = solved
    if not COMPLIANCE <= vctrl <= setting.vdd - COMPLIANCE:
        raise BenchError("band %d needs vctrl %.3f V, outside the window" % (band, vctrl))
    return {"band": band, "vctrl": vctrl, "vmid": vmid, "kvco": kvco, "fit": curve,
            "tried": tried, "half_step": half_step, "start": start, "seconds": seconds}


def band_guess(setting):
    """First band, vmid, band spacing and direction from bands 0 and 31 (stand-ins)."""
    middle = setting.vdd / 2
    ends, vmid, _ = measure_oscillator(setting, [(0, middle), (BANDS - 1, middle)], "osc_ends")
    if ends[0] == ends[1]:
        raise BenchError("bands 0 and 31 give the same frequency")
    share = (setting.target - ends[0]) / (ends[1] - ends[0])
    start = min(max(int(round(share * (BANDS - 1))), 0), BANDS - 1)
    spacing = abs(ends[1] - ends[0]) / (BANDS - 1) / setting.target
    return start, vmid, spacing, ends[1] > ends[0]


def solve_fit(curve, target, points):
    """vctrl at which the fitted f(vctrl) rises through target, near the points."""
    low, high = points[0] - 0.3, points[-1] + 0.3
    grid = np.linspace(low, high, 2001)
    freq = np.polyval(curve, grid)
    slope = np.polyval(np.polyder(curve), grid)
    index = np.nonzero((freq[:-1] < target) & (freq[1:] >= target) & (slope[:-1] > 0))[0]
    if index.size == 0:
        # outside the fitted span: extend the middle slope
        slope_mid = np.polyval(np.polyder(curve), points[1])
        if slope_mid <= 0:
            return None
        return points[1] + (target - np.polyval(curve, points[1])) / slope_mid
    k = index[0]
    return grid[k] + (target - freq[k]) * (grid[k + 1] - grid[k]) / (freq[k + 1] - freq[k])


# -----------------------------------------------------------------------------
# pump, varactor load and open loop
# -----------------------------------------------------------------------------
def pump_current(setting, vctrl):
    tag = "loop_pump"
    run_deck(setting, "pump", {"vout": vctrl})
    values = {name: float(value) for name, value in
              log_values(setting, tag, r"pump (idle|upon|dnon) = (\S+)")}
    if set(values) != {"idle", "upon", "dnon"}:
        raise BenchError("pump currents missing from %s.log" % tag)
    # current into out: up adds Icp, down removes it, idle is the sink offset
    up = values["upon"] - values["idle"]
    down = values["idle"] - values["dnon"]
    if not (up > 0 and down > 0):
        raise BenchError("pump currents of the wrong sign: up %.3g A, down %.3g A" % (up, down))
    return up, down, -values["idle"]


def varactor_load(setting, band, vctrl):
    """Capacitance the tuning network puts on vctrl, at 1 MHz."""
    run_deck(setting, "cvar", {"band": band, "vtune": vctrl})
    found = log_values(setting, "loop_cvar", r"varactor load = (\S+)")
    if len(found) != 1:
        raise BenchError("varactor load missing from loop_cvar.log")
    value = float(found[0])
    if not 0 < value < 100e-12:
        raise BenchError("varactor load of %.3g F is not credible" % value)
    return value


def filter_transimpedance(setting, band, vctrl):
    path = setting.run_path("transimpedance.txt")
    if os.path.exists(path):
        os.remove(path)
    run_deck(setting, "filter", {"band": band, "vtune": vctrl})
    table = spice.read_table(path, ["frequency", "zr", "zi"])
    return table["frequency"], table["zr"] + 1j * table["zi"]


# -----------------------------------------------------------------------------
# sequence shared by the closed-loop decks
# -----------------------------------------------------------------------------
def first_pair(setting):
    """Reference and divider edges of the detector's first comparison.

    The first divider edge comes one reference period after release, moved by
    first_shift when the first ratio differs from NINT, and the reference
    edge paired with it is the one nearest it.
    """
    divider = RELEASE + 1 / FREF + setting.first_shift
    reference = RELEASE + setting.phase
    reference += round((divider - reference) * FREF) / FREF
    return reference, divider


def loop_close(setting):
    """The preset switches open 0.5 ns before the first comparison."""
    return min(first_pair(setting)) - 0.5e-9


def sequence(setting, vpreset):
    # the reference sine starts from its minimum a quarter period before its edge
    return {"fref": FREF, "release": RELEASE, "ref_start": first_pair(setting)[0] - 0.25 / FREF,
            "loop_close": loop_close(setting), "vpreset": vpreset}


def edges_delay(t, ref, div, vdd, start, stop):
    """Mean delay of each divider edge after its reference edge in a window."""
    ref_edges = measure.rising_crossings(t, ref, vdd / 2)
    div_edges = measure.rising_crossings(t, div, vdd / 2)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    delays = []
    for edge in ref_edges:
        after = div_edges[(div_edges > edge - 5e-9) & (div_edges <= edge + 5e-9)]
        if after.size:
            delays.append(after[0] - edge)
    if not delays:
        raise BenchError("no divider edge near the reference edges")
    return float(np.mean(delays))


def pump_node_span(t, node, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError("no pump node samples in %.3g..%.3g s" % (start, stop))
    return float(np.max(node[inside])), float(np.min(node[inside]))


# -----------------------------------------------------------------------------
# settling run: oscillator and dividers fitted, pump side on transistors
# -----------------------------------------------------------------------------
def settle_run(setting, preset, cvar):
    build = icarus(setting, "settle_b",
                   [setting.path("rtl", "mash111.sv"), setting.path("behav", "settle_b.sv")])
    curve = preset["fit"]
    values = sequence(setting, preset["vctrl"])
    values.update({"cvar": cvar, "fit_a": curve[0], "fit_b": curve[1], "fit_c": curve[2],
                   "fc": setting.target, "ratio": setting.ratio})
    window_ps = int(round(2 / setting.target * 1e12))
    model = cosim_model(build, frac=setting.frac, nint=NINT, window_ps=window_ps)
    path = setting.run_path("settle.txt")
    if os.path.exists(path):
        os.remove(path)
    seconds = run_deck(setting, "settle", values,
                       {"settle_step": SETTLE_STEP, "settle_stop": setting.stop}, [model])
    table = spice.read_table(path, ["time", "v(cyc)", "v(vctrl)", "v(cpout)", "v(divout)",
                                    "v(ref)", "i(vdda)", "v(err)"])
    t = table["time"]
    stop = t[-1]
    if stop < setting.stop * 0.999:
        raise BenchError("the settling run ended at %.3g s before %.3g s" % (stop, setting.stop))
    window = 1e-6

    def mean_freq(start, end):
        cycles = np.interp(end, t, table["v(cyc)"]) - np.interp(start, t, table["v(cyc)"])
        return setting.target + cycles / (end - start)

    result = settling_figures(setting, t, table, mean_freq(stop - window, stop),
                              mean_freq(stop - window, stop - window / 2),
                              mean_freq(stop - window / 2, stop))
    result["pump_node"] = pump_node_span(t, table["v(cpout)"], stop - window, stop)
    amplitude, ripple = reference_ripple(t, table["v(vctrl)"], stop - RIPPLE_WINDOW, stop)
    kvco = np.polyval(np.polyder(curve), result["vctrl"])
    result["ripple"] = (amplitude, ripple, kvco, spur_dbc(kvco, amplitude))
    errors = measure.time_errors(t, table["v(ref)"], table["v(divout)"], setting.vdd / 2,
                                 start=loop_close(setting))
    result["time_errors"] = errors
    result["modulator"], result["modulator_gap"] = modulator_errors(setting, t, table, errors)
    result["table"] = table
    result["solver"] = run_counts(setting.run_path("loop_settle.log"))
    return result, seconds


def modulator_errors(setting, t, table, errors):
    """Modulator error (cycles) that set each divider edge paired in errors.

    The logic updates err together with divout, so it is read 0.2 ns ahead of
    the edge. The same error follows from the edge time and the oscillator
    phase, and the largest gap between the two (less its mean) is returned.
    The edges land on the run's time steps, which leaves about 0.15 cycles,
    and half a cycle means that the code and the edges have parted.
    """
    ref_edges = measure.rising_crossings(t, table["v(ref)"], setting.vdd / 2)
    ref_edges = ref_edges[ref_edges >= loop_close(setting)][:errors.size]
    if ref_edges.size != errors.size:
        raise BenchError("the settling run's reference edges do not pair with its time errors")
    div_edges = ref_edges + errors
    coded = np.interp(div_edges - 0.2e-9, t, table["v(err)"])
    since = div_edges - RELEASE
    phased = (setting.target * (since - np.round(since * FREF) / FREF)
              + np.interp(div_edges, t, table["v(cyc)"]))
    gap = float(np.max(np.abs((coded - phased) - np.mean(coded - phased))))
    if gap > 0.5:
        raise BenchError("the settling run's modulator code and divider edges differ by "
                         "%.2f cycles" % gap)
    return coded, gap


def settling_figures(setting, t, table, freq, first, second):
    stop = t[-1]
    window = 1e-6
    v_first = measure.window_mean(t, table["v(vctrl)"], stop - window, stop - window / 2)
    v_second = measure.window_mean(t, table["v(vctrl)"], stop - window / 2, stop)
    return {"freq": freq, "error_ppm": measure.ppm_error(freq, setting.target),
            "drift_ppm": abs(measure.ppm_error(second, first)),
            "drift_mv": abs(v_second - v_first) * 1e3,
            "delay": edges_delay(t, table["v(ref)"], table["v(divout)"], setting.vdd,
                                 stop - window, stop),
            "vctrl": v_second}


def check_settled(result):
    # the modulator's residue moves half-microsecond means by 10 to 20 ppm
    if result["drift_ppm"] > 30 or result["drift_mv"] > 3:
        raise BenchError("the loop has not settled: halves of the last microsecond differ "
                         "by %.1f ppm and %.2f mV" % (result["drift_ppm"], result["drift_mv"]))


# -----------------------------------------------------------------------------
# whole deck: ten reference cycles from lock, or a whole settling run
# -----------------------------------------------------------------------------
WHOLE_COLUMNS = (["time", "vd", "v(vctrl)", "v(xpll.cpout)", "v(divout)", "v(ref)",
                  "v(xpll.win)", "i(vdda)"] + ["v(n%d)" % bit for bit in range(5)]
                 + ["v(xpll.xqdac.sw%d)" % bit for bit in range(9)]
                 + ["i(xpll.%s:%s)" % (name, "pct" if name == "xxfmr" else "vdd")
                    for name, _ in SUPPLY_PINS])
WHOLE_PORTS = ("vdda 0 ref bias_en vco_en div_en cp_en park b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 "
               "q0 q1 q2 q3 q4 q5 q6 q7 q8 divout lo_p lo_n vctrl").split()
BEHAV_COLUMNS = (["time", "vd", "v(vctrl)", "v(cpout)", "v(divout)", "v(ref)", "i(vdda)"]
                 + ["v(n%d)" % bit for bit in range(5)])


def closed_loop(setting, preset, steps=0):
    """The whole deck from the preset (on stand-ins with --behav).

    steps starts the modulator that many steps past reset.
    """
    values = sequence(setting, preset["vctrl"])
    values["band"] = preset["band"]
    controls = {"step_max": STEP_MAX, "whole_stop": setting.stop}
    path = setting.run_path("whole.txt")
    if os.path.exists(path):
        os.remove(path)
    if setting.behav:
        sources = [setting.path("rtl", "mash111.sv")]
        sources += [setting.path("behav", name) for name in
                    ("div23_b.v", "counter_b.v", "pfd_b.v", "digital_b.sv")]
        build = icarus(setting, "digital_b", sources)
        model = cosim_model(build, frac=setting.frac, nint=NINT)
        seconds = run_deck(setting, "behav", values, controls, [model])
        table = spice.read_table(path, BEHAV_COLUMNS)
        table["v(xpll.cpout)"] = table["v(cpout)"]
        return table, seconds
    build = icarus(setting, "mash111_cosim", [setting.path("rtl", "mash111.sv"),
                                              setting.path("rtl", "mash111_cosim.sv")])
    model = cosim_model(build, frac=setting.frac, nint=NINT, steps=steps)
    top = setting.path("analog", "pll_top.spice")
    if not os.path.isfile(top):
        raise BenchError("missing " + top)
    with open(top) as handle:
        flat = flat_top(handle.read(), WHOLE_PORTS)
    with open(setting.run_path("pll_flat.spice"), "w") as handle:
        handle.write(flat)
    lines = [model, ".include pll_flat.spice"]
    seconds = run_deck(setting, "whole", values, controls, lines)
    return spice.read_table(path, WHOLE_COLUMNS), seconds


def judge(setting, table):
    """Frequency error, settling and power over the last microsecond of a whole run."""
    t = table["time"]
    stop = t[-1]
    if stop < setting.stop * 0.999:
        raise BenchError("the run ended at %.3g s before %.3g s" % (stop, setting.stop))
    window = 1e-6
    freq = measure.mean_frequency(t, table["vd"], stop - window, stop)
    first = measure.mean_frequency(t, table["vd"], stop - window, stop - window / 2)
    second = measure.mean_frequency(t, table["vd"], stop - window / 2, stop)
    result = settling_figures(setting, t, table, freq, first, second)
    result["power"] = measure.mean_power(t, table["i(vdda)"], setting.vdd, stop - window, stop)
    if not setting.behav:
        result["blocks"] = block_power(t, supply_currents(table), setting.vdd, stop - window,
                                       stop, result["power"])
    result["pump_node"] = pump_node_span(t, table["v(xpll.cpout)"], stop - window, stop)
    return result


def supply_currents(table):
    return {name: table["i(xpll.%s:%s)" % (name, "pct" if name == "xxfmr" else "vdd")]
            for name, _ in SUPPLY_PINS}


def period_counts(t, vd, div_edges, code_bits, vdd):
    """VCO cycles in each divider period, and the ratio loaded at its first edge."""
    vco_edges = measure.rising_crossings(t, vd)
    counts, expected = [], []
    for start, end in zip(div_edges[:-1], div_edges[1:]):
        counts.append(int(np.count_nonzero((vco_edges > start) & (vco_edges <= end))))
        expected.append(code_at(t, code_bits, start - 50e-12, vdd))
    return np.array(counts), np.array(expected)


def code_at(t, bits, when, vdd):
    """Binary code of logic waveforms (lowest bit first) at one time."""
    code = 0
    for bit, level in enumerate(bits):
        code |= int(np.interp(when, t, level) > vdd / 2) << bit
    return code


def dac_windows(t, win, code_bits, div_edges, counts, ratio, vdd):
    """Code latched in each DAC window and the error of the divider edge opening it.

    code_bits are the DAC's latched bits, lowest first, in offset binary
    (code + 256). The error of edge k is the VCO periods counted since the
    first divider edge less k times the mean ratio, so it is known up to one
    constant.
    """
    rises = measure.rising_crossings(t, win, vdd / 2)
    falls = measure.rising_crossings(t, -np.asarray(win), -vdd / 2)
    errors = np.concatenate([[0.0], np.cumsum(counts) - ratio * np.arange(1, counts.size + 1)])
    rows = []
    for rise in rises:
        after = falls[falls > rise]
        if not after.size:
            break
        edge = np.nonzero(np.abs(div_edges - rise) < 1e-9)[0]
        if not edge.size or edge[0] >= errors.size:
            continue
        middle = 0.5 * (rise + after[0])
        rows.append((int(edge[0]), code_at(t, code_bits, middle, vdd) - 256,
                     float(errors[edge[0]])))
    return rows


def dac_match(rows, lag=0):
    """Code/64 against the error of the edge lag windows later: RMS residual and offset.

    The first window is left out, because a modulator started from reset
    holds its reset code there.
    """
    codes = {edge: code for edge, code, _ in rows if edge > 0}
    errors = {edge: error for edge, _, error in rows}
    pairs = [(codes[edge] / 64.0, errors[edge + lag]) for edge in codes if edge + lag in errors]
    if len(pairs) < 4:
        raise BenchError("fewer than four DAC windows to compare")
    residual = np.array([code - error for code, error in pairs])
    offset = float(residual.mean())
    return float(np.sqrt(np.mean((residual - offset) ** 2))), offset


def window_match(rows, tolerance=WINDOW_TOLERANCE):
    """Each window's code/64 against the error of the edge that opens it.

    The errors are known up to one constant, taken as the median of
    code/64 less error. Returns rows of (edge, code, error with that
    constant, residual) and the count of residuals beyond tolerance.
    """
    if len(rows) < 4:
        raise BenchError("fewer than four DAC windows to compare")
    gaps = np.array([code * CODE_PERIODS - error for _, code, error in rows])
    if not np.all(np.isfinite(gaps)):
        raise BenchError("a DAC window's code or error is not a number")
    offset = float(np.median(gaps))
    matched = [(edge, code, error + offset, gap - offset)
               for (edge, code, error), gap in zip(rows, gaps)]
    misses = sum(1 for row in matched if abs(row[3]) > tolerance)
    return matched, misses


def coverage_figures(ratios, codes):
    """Distinct ratios and codes a run saw, as figures."""
    ratios = np.asarray(ratios, dtype=int)
    codes = np.asarray(codes, dtype=int)
    if not ratios.size or not codes.size:
        raise BenchError("no ratio or no code to count")
    figures = [("ratios_distinct", "%d", np.unique(ratios).size),
               ("ratio_min", "%d", ratios.min()), ("ratio_max", "%d", ratios.max())]
    figures += [("ratio_%d_periods" % value, "%d", np.count_nonzero(ratios == value))
                for value in np.unique(ratios)]
    figures += [("codes_distinct", "%d", np.unique(codes).size),
                ("code_min", "%d", codes.min()), ("code_max", "%d", codes.max()),
                ("codes_negative", "%d", np.count_nonzero(codes < 0)),
                ("codes_positive", "%d", np.count_nonzero(codes > 0))]
    return figures


def ten_cycles(setting, preset, lock_delay, ratios, codes, steps):
    """Twelve reference cycles of the whole transistor deck, from vctrl at preset.

    The modulator starts steps past reset, where ratios and codes (its
    sequence from reset) give the ratio of the first periods and the code of
    the first window. lock_delay is the lock point less the DAC's code, and
    the first divider edge is aimed FIRST_LEAD behind it once its own code
    is taken off. Returns its offset from the reference edge (first_offset)
    among the run's figures.
    """
    cycles = TRANSISTOR_CYCLES
    setting.stop = RELEASE + cycles / FREF + 4e-9
    period = 1 / setting.target
    first_ratio, first_code = int(ratios[steps]), int(codes[steps])

    # The first divider edge comes about one ratio of VCO periods after
    # release, with a prescaler phase that moves it by up to 0.8 ns. Both the
    # release period and the first loaded one count first_ratio, and the
    # first window cancels first_code, so the edge is aimed that much later
    # to keep the error that the loop sees at FIRST_LEAD and of one sign.
    setting.first_shift = (first_ratio - NINT) * period
    aim = lock_delay + FIRST_LEAD + first_code * CODE_PERIODS * period
    setting.phase = FIRST_EDGE_LATENCY + setting.first_shift - aim
    table, seconds = closed_loop(setting, preset, steps)
    t = table["time"]
    vdd = setting.vdd
    if t[-1] < setting.stop * 0.999:
        raise BenchError("the transistor run ended at %.3g s before %.3g s" % (t[-1], setting.stop))
    started = log_values(setting, "loop_whole", r"mash111_cosim: (\d+) steps past reset at "
                                                r"\S+ ns, ndiv = (\d+), qerr = (-?\d+)")
    if [tuple(int(value) for value in row) for row in started] != [(steps, first_ratio,
                                                                      first_code)]:
        raise BenchError("the transistor run's modulator did not start %d steps past reset at "
                         "ratio %d and code %d (log: %s)"
                         % (steps, first_ratio, first_code, started))
    div_edges = measure.rising_crossings(t, table["v(divout)"], vdd / 2)
    if div_edges.size < cycles:
        raise BenchError("the transistor run gave only %d divider edges" % div_edges.size)
    counts, expected = period_counts(t, table["vd"], div_edges,
                                     [table["v(n%d)" % bit] for bit in range(5)], vdd)
    ref_edges = measure.rising_crossings(t, table["v(ref)"], vdd / 2)
    first_ref = ref_edges[np.argmin(np.abs(ref_edges - div_edges[0]))]
    first_offset = div_edges[0] - first_ref
    early = measure.window_mean(t, table["v(vctrl)"], RELEASE - 1 / FREF, RELEASE)
    late = measure.window_mean(t, table["v(vctrl)"], t[-1] - 2 / FREF, t[-1])
    power = measure.mean_power(t, table["i(vdda)"], vdd, t[-1] - 8 / FREF, t[-1])
    blocks = block_power(t, supply_currents(table), vdd, t[-1] - 8 / FREF, t[-1], power)

    # oscillator against its fit while the preset still holds vctrl, because
    # the varactor gates follow a moving vctrl only after about 250 ns
    freq = measure.mean_frequency(t, table["vd"], GAP_START, loop_close(setting))
    vctrl = measure.window_mean(t, table["v(vctrl)"], GAP_START, loop_close(setting))
    fit_gap = measure.ppm_error(np.polyval(preset["fit"], vctrl), freq)

    # pump node after the first comparison
    pump_node = pump_node_span(t, table["v(xpll.cpout)"], loop_close(setting) + 1 / FREF, t[-1])
    latched = [table["v(xpll.xqdac.sw%d)" % bit] for bit in range(9)]
    windows = dac_windows(t, table["v(xpll.win)"], latched, div_edges, counts, setting.ratio,
                          vdd)
    return {"counts": counts, "expected": expected, "first_offset": first_offset,
            "correction": late - early, "power": power, "blocks": blocks, "seconds": seconds,
            "fit_gap": fit_gap, "pump_node": pump_node, "windows": windows, "table": table,
            "solver": run_counts(setting.run_path("loop_whole.log")), "aim": aim,
            "steps": steps, "first_ratio": first_ratio, "first_code": first_code,
            "sent_ratios": np.asarray(ratios[steps:steps + counts.size]),
            "sent_codes": np.asarray(codes[steps:steps + div_edges.size])}


# -----------------------------------------------------------------------------
# model on the settling run's phase step
# -----------------------------------------------------------------------------
def model_parameters(setting):
    """Block measurements of bench model at this corner, written as its parameter file.

    The model's build runs beside them. Returns the file's path, its values,
    the wall seconds, those of each deck, and the model's binary.
    """
    began = time.monotonic()
    try:
        bench = Setting(setting.root)
        model_bench.write_setup(bench)
        values, extras = model_bench.measure_blocks(bench, build=True)
        path = setting.run_path("model.params")
        fit.write_params(path, values, ["Generated by the loop bench (python3 -m pllsim.loop)",
                                        "from schematic netlists at corner %s." % setting.corner])
        fit.read_params(path)
    except (BenchError, fit.FitError) as error:
        raise BenchError("model measurement: %s" % error)
    seconds = time.monotonic() - began
    log("model measurements %.0f s wall, %.0f s CPU" % (seconds, sum(bench.cpu.values())))
    decks = {}
    for name, wall in bench.seconds.items():
        name = name[len("model_"):] if name.startswith("model_") else name
        decks["model_%s_s" % name] = wall
    return path, values, seconds, decks, extras["binary"]


def model_band(setting, values):
    """Band whose lock point on the model's tuning table lies nearest vmid."""
    try:
        return fit.channel_band(values["band"], values["vgrid"], values["vmid"], setting.target)
    except fit.FitError as error:
        raise BenchError("model's table: %s" % error)


def model_phase_step(setting, binary, params, band, vctrl0, step, cycles, tag,
                     restart=False):
    """Time errors of the model after a phase step, its modulator error (cycles) and ratios.

    With restart the model's modulator is released from reset at the step.
    """
    try:
        result = modelsim.run(binary, params, "phase_step", setting.run_path(tag),
                              channel=setting.channel, band=band, vctrl0=vctrl0, step_s=step,
                              cycles=cycles, restart=restart)
        errors = np.asarray(result["time_error_s"], dtype=float)
        accumulated = measure.accumulated_error(result["ratio"], result["nominal_ratio"])
    except (modelsim.ModelError, measure.MeasureError) as error:
        raise BenchError("model: %s" % error)
    return errors, accumulated, np.asarray(result["ratio"], dtype=float)


def model_lock_delay(setting, binary, params, preset):
    """The model's divider edge after the reference edge in lock, on the preset band.

    Read over the last LOCK_READ cycles of a run started at LOCK_GUESS, each
    time error less its window's DAC code. Returns that and the plain mean.
    """
    try:
        result = modelsim.run(binary, params, "phase_step", setting.run_path("model_lock"),
                              channel=setting.channel, band=preset["band"],
                              vctrl0=preset["vctrl"], step_s=LOCK_GUESS, cycles=LOCK_CYCLES)
    except modelsim.ModelError as error:
        raise BenchError("model: %s" % error)
    errors = np.asarray(result["time_error_s"], dtype=float)
    codes = np.asarray(result["dac_code"], dtype=float)
    if errors.size < LOCK_CYCLES // 2 or codes.size != errors.size:
        raise BenchError("the model's lock run gave %d divider edges and %d codes"
                         % (errors.size, codes.size))
    errors, codes = errors[-LOCK_READ:], codes[-LOCK_READ:]
    free = errors - codes * CODE_PERIODS / setting.target
    # the codes follow the edges' dither, so taking them off must calm the edges
    if not np.std(free) < np.std(errors):
        raise BenchError("the model's DAC codes do not follow its divider edges (%.1f ps rms "
                         "less the codes, %.1f ps without)" % (np.std(free) * 1e12,
                                                                np.std(errors) * 1e12))
    return float(np.mean(free)), float(np.mean(errors))


def settled_delay(errors, coded, codes, period, count=LOCK_READ):
    """The settling run's lock delay less the DAC's code, over its last count edges.

    errors are the run's time errors from its first divider edge, coded the
    phase-domain divider's error (cycles) at each, and codes the modulator's
    sequence from reset, whose code k the window of edge k holds. coded less
    code/64 must stay constant over the run's second half, or the sequence
    and the run have parted.
    """
    errors = np.asarray(errors, dtype=float)
    coded = np.asarray(coded, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if coded.size != errors.size or codes.size < errors.size or errors.size < 2 * count:
        raise BenchError("the settling run's %d edges, %d errors and %d codes do not pair"
                         % (errors.size, coded.size, codes.size))
    codes = codes[:errors.size]
    half = errors.size // 2
    gaps = coded[half:] - codes[half:] * CODE_PERIODS
    spread = float(np.max(np.abs(gaps - np.median(gaps))))
    if spread > WINDOW_TOLERANCE + 2 / 1024:
        raise BenchError("the settling run's divider error and the modulator's codes part by "
                         "%.4f cycles" % spread)
    return float(np.mean(errors[-count:] - codes[-count:] * CODE_PERIODS * period)), spread


def settle_ratios(coded, nominal):
    """Ratio of each divider period of the settling run after its first edge.

    coded is the modulator error (cycles) at each edge, so its steps are the
    ratios less nominal. A step that is not a whole ratio means a misread code.
    """
    coded = np.asarray(coded, dtype=float)
    if coded.ndim != 1 or coded.size < 2 or not np.all(np.isfinite(coded)):
        raise BenchError("the settling run's modulator errors are too few or not numbers")
    ratios = np.diff(coded) + nominal
    whole = np.round(ratios)
    if np.max(np.abs(ratios - whole)) > 0.05:
        raise BenchError("the settling run's modulator error steps by %.3f cycles, not a "
                         "whole ratio" % float(np.max(np.abs(ratios - whole))))
    return whole


def check_ratios(model, settle):
    """The model's ratios after its first edge must be those of the settling run."""
    model = np.asarray(model, dtype=float)[1:]
    settle = np.asarray(settle, dtype=float)
    length = min(model.size, settle.size)
    if length < 3 * AVERAGE_CYCLES:
        raise BenchError("%d divider periods to compare with the settling run's" % length)
    wrong = np.nonzero(model[:length] != settle[:length])[0]
    if wrong.size:
        raise BenchError("the model's divider counted %d of %d periods other than the "
                         "settling run's, first at period %d (%d against %d)"
                         % (wrong.size, length, wrong[0] + 1, model[wrong[0]],
                            settle[wrong[0]]))


def model_response(setting, binary, params, preset, target, first_error, cycles, ratios):
    """The model's phase-step run, aimed so that its loop sees the step target.

    The model's modulator is released from reset at the step, as the settling
    run's is at its first comparison, so both dividers count the same ratios
    (ratios, from settle_ratios), which is checked. The model places its first
    divider edge at the time error asked and settles to its own lock delay. A
    first run measures both, and a second is aimed so that the step of the
    loop's response (less the modulator's error, from its settled value)
    equals target.
    """
    period = 1 / setting.target
    step = first_error
    for attempt in range(2):
        errors, accumulated, counted = model_phase_step(
            setting, binary, params, preset["band"], preset["vctrl"], step, cycles,
            "model_phase_step_%d" % attempt, restart=True)
        check_ratios(counted, ratios)
        length = min(errors.size, accumulated.size)
        free = measure.without_modulator(errors[:length], accumulated[:length], period)
        seen = free[0] - np.mean(free[-AVERAGE_CYCLES:])
        step += target - seen
    return errors, free, seen


# -----------------------------------------------------------------------------
# reference spur
# -----------------------------------------------------------------------------
def reference_ripple(t, v, start, stop, fref=FREF):
    """Peak amplitude at fref and peak-to-peak of the mean period of v in a window.

    The window is trimmed to whole reference periods, resampled evenly,
    less its straight-line drift, and folded onto one period.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise BenchError("ripple: time and vctrl vectors differ in shape or are empty")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError("ripple: non-finite sample")
    # ngspice repeats a time point at some breakpoints
    if np.any(np.diff(t) < 0):
        raise BenchError("ripple: time runs backwards")
    if t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise BenchError("ripple: window %.4g..%.4g s lies outside the data %.4g..%.4g s"
                         % (start, stop, t[0], t[-1]))
    periods = int(np.floor((stop - start) * fref + 1e-6))
    if periods < 20:
        raise BenchError("ripple: %d reference periods, fewer than 20" % periods)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2 or np.max(np.diff(t[inside])) > 0.05 / fref:
        raise BenchError("ripple: samples more than a twentieth of a period apart")
    begin = stop - periods / fref
    grid = begin + np.arange(periods * RIPPLE_POINTS) / (RIPPLE_POINTS * fref)
    samples = np.interp(grid, t, v)
    samples = samples - np.polyval(np.polyfit(grid - begin, samples, 1), grid - begin)
    period = samples.reshape(periods, RIPPLE_POINTS).mean(axis=0)
    amplitude = 2 * abs(np.fft.rfft(period)[1]) / RIPPLE_POINTS
    return float(amplitude), float(np.max(period) - np.min(period))


def spur_dbc(kvco, amplitude, fref=FREF):
    """First reference spur (dBc) of a sine ripple of peak amplitude on vctrl."""
    # a ripple below 0.1 uV is a flat or broken trace, not a quiet loop
    if not (amplitude > 1e-7 and abs(kvco) > 0):
        raise BenchError("reference spur: no ripple at fref or no Kvco")
    beta = abs(kvco) * amplitude / fref
    return 20 * np.log10(beta / 2)


# -----------------------------------------------------------------------------
# power by block
# -----------------------------------------------------------------------------
def flat_top(text, connections):
    """pll_top's instances at the deck's top level, with a probe on each supply pin.

    ngspice probes only top-level instances, so the body of pll_top is placed
    there under the names xpll.INSTANCE and its inner nets as xpll.NET, which
    keeps the hierarchical names of the saved nodes.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    heads = [index for index, line in enumerate(lines)
             if line.split()[:2] == [".subckt", "pll_top"]]
    if len(heads) != 1:
        raise BenchError("pll_top is not defined exactly once")
    ports = lines[heads[0]].split()[2:]
    if len(ports) != len(connections):
        raise BenchError("pll_top has %d ports, the deck gives %d" % (len(ports), len(connections)))
    nets = dict(zip(ports, connections))
    rows = []
    instances = {}
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if words[0].lower().startswith(".ends"):
            break
        if not words[0].lower().startswith("x"):
            raise BenchError("pll_top holds an element other than an instance: " + words[0])
        name, nodes, cell = words[0], words[1:-1], words[-1]
        instances[name] = nodes
        mapped = [nets.get(node, "xpll." + node) for node in nodes]
        rows.append(" ".join(["xpll." + name] + mapped + [cell]))
    else:
        raise BenchError("pll_top has no .ends")
    for name, _ in SUPPLY_PINS:
        if name not in instances or "vdd" not in instances[name]:
            raise BenchError("pll_top lacks %s on vdd" % name)
        rows.append(".probe i(xpll.%s,%d)" % (name, instances[name].index("vdd") + 1))
    return "\n".join(rows) + "\n"


def block_power(t, currents, volts, start, stop, total):
    """Mean power of each block from its supply pins' currents, checked against total.

    currents maps each instance to the current into its supply pin.
    """
    power = {}
    for name, block in SUPPLY_PINS:
        if name not in currents:
            raise BenchError("no supply current of " + name)
        watts = measure.mean_power(t, -np.asarray(currents[name]), volts, start, stop)
        power[block] = power.get(block, 0.0) + watts
    gap = sum(power.values()) - total
    if not total > 0 or abs(gap) > POWER_SHARE * total:
        raise BenchError("blocks' power sums to %.3f mW against the supply's %.3f mW"
                         % (sum(power.values()) * 1e3, total * 1e3))
    return power


# -----------------------------------------------------------------------------
# plot
# -----------------------------------------------------------------------------
def plot(setting, t, vd, vctrl, path, cycles=None, label="whole transistor deck"):
    """Lock transient: vctrl and the 100 ns mean frequency error."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    span = 100e-9
    starts = np.arange(t[0], t[-1] - span, span)
    if cycles is not None:
        count = np.interp(starts + span, t, cycles) - np.interp(starts, t, cycles)
        error = count / span / setting.target * 1e6
    else:
        edges = measure.rising_crossings(t, vd)
        error = []
        for start in starts:
            chosen = edges[(edges >= start) & (edges < start + span)]
            error.append((chosen.size - 1) / (chosen[-1] - chosen[0]) / setting.target * 1e6
                         - 1e6 if chosen.size > 2 else np.nan)
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    axes[0].plot(t * 1e6, vctrl, lw=0.5)
    axes[0].set_ylabel("vctrl (V)")
    axes[1].plot((starts + span / 2) * 1e6, error, lw=1)
    axes[1].set_ylabel("frequency error (ppm)\n100 ns means")
    axes[1].set_xlabel("time (us)")
    axes[1].set_ylim(-500, 500)
    axes[0].set_title("Lock transient, %.3f GHz, %s, %s"
                      % (setting.target / 1e9, setting.corner, label), fontsize=9)
    for axis in axes:
        axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# -----------------------------------------------------------------------------
# main
# -----------------------------------------------------------------------------
def pump_node_figures(name, span):
    high, low = span
    return [("pump_node_max_%s_v" % name, "%.4f", high),
            ("pump_node_min_%s_v" % name, "%.4f", low)]


def compliance_margin(spans, vdd):
    high = max(span[0] for span in spans)
    low = min(span[1] for span in spans)
    return high, low, min(vdd - COMPLIANCE - high, low - COMPLIANCE)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop bench of the PLL.")
    parser.add_argument("--channel", type=int, default=19)
    parser.add_argument("--behav", action="store_true",
                        help="run every block as its behavioural stand-in (debugging)")
    parser.add_argument("--full", action="store_true",
                        help="settle the whole transistor deck in one run (over an hour)")
    parser.add_argument("--stop-us", type=float, default=7.0)
    parser.add_argument("--step-ns", type=float, default=-1.0,
                        help="divider phase against lock at the start of the settling run")
    parser.add_argument("--plot", default="")
    parser.add_argument("--root", default="")
    args = parser.parse_args(argv)
    began = time.monotonic()
    figures = []
    try:
        setting = ChannelRun(args)
        prepare(setting)

        # model's block measurements, whose tuning table places the band search
        if setting.behav:
            measure_seconds = 0.0
            decks = {}
            start, vmid, spacing, rising = band_guess(setting)
            preset = find_band(setting, start, vmid, spacing, rising)
        else:
            params, values, measure_seconds, decks, binary = model_parameters(setting)
            start, _ = model_band(setting, values)
            centre = np.asarray(values["band"], dtype=float)[:, len(values["vgrid"]) // 2]
            low, high = max(start - 1, 0), min(start + 1, BANDS - 1)
            spacing = abs(centre[high] - centre[low]) / (high - low) / centre[start]
            preset = place_band(setting, values, spacing, centre[-1] > centre[0])
        log("band %d of %s, vctrl preset %.3f V against vmid %.3f V, Kvco %.1f MHz/V (%.0f s)"
            % (preset["band"], preset["tried"], preset["vctrl"], preset["vmid"],
               preset["kvco"] / 1e6, preset["seconds"]))
        up, down, offset = pump_current(setting, preset["vctrl"])
        freq, impedance = filter_transimpedance(setting, preset["band"], preset["vctrl"])
        ugf, margin = measure.open_loop(freq, impedance, 0.5 * (up + down), preset["kvco"],
                                        setting.ratio)
        figures += [(name, "%.1f", wall) for name, wall in decks.items()]
        figures += [("model_measure_s", "%.0f", measure_seconds),
                    ("band_model", "%d", start),
                    ("band", "%d", preset["band"]),
                    ("vmid_v", "%.4f", preset["vmid"]),
                    ("vctrl_preset_v", "%.4f", preset["vctrl"]),
                    ("band_half_step_v", "%.4f", preset["half_step"]),
                    ("kvco_mhz_v", "%.2f", preset["kvco"] / 1e6),
                    ("band_search_s", "%.0f", preset["seconds"]),
                    ("icp_up_ua", "%.2f", up * 1e6), ("icp_down_ua", "%.2f", down * 1e6),
                    ("offset_ua", "%.2f", offset * 1e6),
                    ("ugf_mhz", "%.4f", ugf / 1e6), ("pm_deg", "%.2f", margin),
                    ("pump_sim_s", "%.1f", setting.seconds["pump"]),
                    ("filter_sim_s", "%.1f", setting.seconds["filter"])]
        spans = []

        if args.full or setting.behav:
            table, seconds = closed_loop(setting, preset)
            result = judge(setting, table)
            if setting.plot:
                plot(setting, table["time"], table["vd"], table["v(vctrl)"], setting.plot,
                     label="behavioural stand-ins" if setting.behav
                else "whole transistor deck, prescaler extracted")
            check_settled(result)
            power = result["power"]
            blocks = result.get("blocks", {})
            spans.append(result["pump_node"])
            figures += [("loop_sim_s", "%.0f", seconds)]
            figures += pump_node_figures("loop", result["pump_node"])
        else:
            # settling run, and beside it the whole transistor run aimed from
            # the model's lock delay
            cvar = varactor_load(setting, preset["band"], preset["vctrl"])
            model_delay, model_delay_raw = model_lock_delay(setting, binary, params, preset)

            # the modulator's sequence from reset, which both runs follow;
            # the transistor run starts where its cycles load the most ratios
            ratios, codes = modulator_sequence(
                setting, max(STEPS_SEARCHED + TRANSISTOR_CYCLES, int(setting.stop * FREF) + 50))
            steps = choose_steps(ratios, codes, TRANSISTOR_CYCLES)
            log("transistor run from %d modulator steps past reset: ratios %s, codes %s"
                % (steps, ratios[steps:steps + TRANSISTOR_CYCLES - 1].tolist(),
                   codes[steps:steps + TRANSISTOR_CYCLES].tolist()))
            whole = copy.copy(setting)
            (result, settle_seconds), run = parallel.run(
                [lambda: settle_run(setting, preset, cvar),
                 lambda: ten_cycles(whole, preset, model_delay, ratios, codes, steps)],
                workers=2)
            log("settling run: %.2f ppm, vctrl %.4f V, lock delay %.3f ns (%.0f s)"
                % (result["error_ppm"], result["vctrl"], result["delay"] * 1e9, settle_seconds))
            if setting.plot:
                table = result["table"]
                plot(setting, table["time"], None, table["v(vctrl)"], setting.plot,
                     cycles=table["v(cyc)"],
                     label="settling run: fitted oscillator and dividers,\n"
                           "bias, PFD, pump, DAC and filter on transistors")
            check_settled(result)
            spans.append(result["pump_node"])
            amplitude, ripple, kvco, spur = result["ripple"]
            figures += [("cvar_pf", "%.3f", cvar * 1e12),
                        ("cvar_sim_s", "%.1f", setting.seconds["cvar"]),
                        ("settle_sim_s", "%.0f", settle_seconds),
                        ("ripple_mv_pp", "%.3f", ripple * 1e3),
                        ("ripple_fref_mv", "%.3f", amplitude * 1e3),
                        ("kvco_lock_mhz_v", "%.2f", kvco / 1e6),
                        ("ref_spur_dbc", "%.2f", spur)]
            figures += pump_node_figures("settle", result["pump_node"])
            figures += count_figures("settle", result["solver"])

            # model against the settling run on the same phase step
            errors = result["time_errors"]
            # Both modulators start from reset at the step, and each trace is
            # taken less its own modulator error.
            began_model = time.monotonic()
            cpu = child_cpu()
            period = 1 / setting.target
            settle_free = measure.without_modulator(errors, result["modulator"], period)
            step = settle_free[0] - np.mean(settle_free[-AVERAGE_CYCLES:])
            model_errors, model_free, model_step = model_response(
                setting, binary, params, preset, step, errors[0], errors.size,
                settle_ratios(result["modulator"], setting.ratio))
            model_seconds = time.monotonic() - began_model
            log("model runs %.0f s wall, %.0f s CPU" % (model_seconds, child_cpu() - cpu))
            agreement = measure.step_agreement(settle_free, model_free, step, AVERAGE_CYCLES)

            # with the dither left in, for comparison
            raw_step = errors[0] - np.mean(errors[-AVERAGE_CYCLES:])
            raw_agreement = measure.step_agreement(errors, model_errors, raw_step,
                                                   AVERAGE_CYCLES)
            log("agreement of the model with the settling run: %.1f %% of a %.3f ns step "
                "(%.1f %% with the dither left in)" % (agreement, step * 1e9, raw_agreement))
            figures += [("agreement_step_ns", "%.4f", step * 1e9),
                        ("agreement_model_step_ns", "%.4f", model_step * 1e9),
                        ("agreement_cycles", "%d", min(errors.size, model_free.size)),
                        ("agreement_pct", "%.2f", agreement),
                        ("agreement_dither_pct", "%.2f", raw_agreement),
                        ("modulator_gap_cycles", "%.4f", result["modulator_gap"]),
                        ("model_runs_s", "%.0f", model_seconds),
                        ("model_s", "%.0f", measure_seconds + model_seconds)]

            # whole transistor run, its phase error against the settled lock,
            # both less the code that the DAC cancels at their edges
            settled, code_gap = settled_delay(errors, result["modulator"], codes, period)
            run["phase_error"] = (run["first_offset"]
                                  - run["first_code"] * CODE_PERIODS * period - settled)
            spans.append(run["pump_node"])
            errors = int(np.count_nonzero(run["counts"] != run["expected"]))
            right_sign = bool(np.sign(run["correction"]) == np.sign(run["phase_error"]))
            latched = np.array([code for _, code, _ in run["windows"]])
            figures += [("transistor_steps", "%d", run["steps"]),
                        ("first_ratio", "%d", run["first_ratio"]),
                        ("first_code", "%d", run["first_code"]),
                        ("divider_periods", "%d", run["counts"].size),
                        ("count_mean", "%.4f", float(np.mean(run["counts"]))),
                        ("count_errors", "%d", errors)]
            figures += coverage_figures(run["expected"], latched)
            figures += [("first_aim_ns", "%.4f", run["aim"] * 1e9),
                        ("first_offset_ns", "%.4f", run["first_offset"] * 1e9),
                        ("phase_error_ns", "%.4f", run["phase_error"] * 1e9),
                        ("correction_mv", "%.3f", run["correction"] * 1e3),
                        ("correction_ok", "%d", int(right_sign)),
                        ("fit_gap_ppm", "%.1f", run["fit_gap"]),
                        ("lock_delay_model_ns", "%.4f", model_delay * 1e9),
                        ("lock_delay_model_raw_ns", "%.4f", model_delay_raw * 1e9),
                        ("lock_delay_free_ns", "%.4f", settled * 1e9),
                        ("settle_code_gap_cycles", "%.4f", code_gap),
                        ("transistor_sim_s", "%.0f", run["seconds"])]
            figures += count_figures("transistor", run["solver"])
            figures += pump_node_figures("transistor", run["pump_node"])

            # each window must carry the error of the edge that opens it
            matched, misses = window_match(run["windows"])
            for edge, code, error, residual in matched:
                figures += [("dac_w%d_code" % edge, "%d", code),
                            ("dac_w%d_error_periods" % edge, "%.4f", error),
                            ("dac_w%d_residual_periods" % edge, "%.4f", residual)]
            figures += [("dac_windows", "%d", len(matched)),
                        ("dac_mismatches", "%d", misses),
                        ("dac_offset_periods", "%.4f", matched[0][2] - run["windows"][0][2])]
            for lag, name in ((-1, "early"), (0, "own"), (1, "late")):
                spread, _ = dac_match(run["windows"], lag)
                figures.append(("dac_match_%s_periods" % name, "%.4f", spread))
            residuals = [round(float(row[3]), 4) for row in matched]
            log("transistor run: loaded %s, counted %s; window codes %s, residuals %s"
                % (run["expected"].tolist(), run["counts"].tolist(), latched.tolist(), residuals))

            sent_ratios = run["sent_ratios"].tolist()
            sent_codes = run["sent_codes"][[edge for edge, _, _ in run["windows"]]].tolist()
            if errors:
                raise BenchError("transistor run: %d divider periods of %d counted other than "
                                 "the ratio loaded (counts %s, ratios %s)"
                                 % (errors, run["counts"].size, run["counts"].tolist(),
                                    run["expected"].tolist()))
            if run["expected"].tolist() != sent_ratios or latched.tolist() != sent_codes:
                raise BenchError("transistor run: the counter loaded %s and the DAC latched %s "
                                 "where the modulator sent %s and %s"
                                 % (run["expected"].tolist(), latched.tolist(), sent_ratios,
                                    sent_codes))
            if len(matched) < TRANSISTOR_CYCLES or misses:
                raise BenchError("transistor run: %d of %d DAC windows hold a code other than "
                                 "their divider edge's error (residuals %s periods)"
                                 % (misses, len(matched), residuals))
            ratios_seen = np.unique(run["expected"])
            if ratios_seen.size < RATIOS_MIN or not latched.min() < 0 < latched.max():
                raise BenchError("transistor run: ratios %s and codes %s, fewer than %d ratios or "
                                 "codes of one sign" % (ratios_seen.tolist(),
                                                        np.unique(latched).tolist(), RATIOS_MIN))
            if abs(run["phase_error"]) < 0.1e-9 or not right_sign:
                raise BenchError("transistor run: a phase error of %.3f ns moved vctrl by "
                                 "%.2f mV, not a clear correction of the right sign"
                                 % (run["phase_error"] * 1e9, run["correction"] * 1e3))
            power = run["power"]
            blocks = run["blocks"]

        high, low, headroom = compliance_margin(spans, setting.vdd)
        if headroom < 0:
            log("pump node leaves its compliance (%.2f to %.2f V): %.3f to %.3f V"
                % (COMPLIANCE, setting.vdd - COMPLIANCE, low, high))
    except (BenchError, spice.SimulationError, measure.MeasureError, OSError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        return 1
    figures += [("vctrl_lock_v", "%.4f", result["vctrl"]),
                ("vctrl_lock_from_vmid_v", "%.4f", result["vctrl"] - preset["vmid"]),
                ("lock_delay_ns", "%.4f", result["delay"] * 1e9),
                ("pump_node_max_v", "%.4f", high),
                ("pump_node_min_v", "%.4f", low),
                ("pump_node_headroom_v", "%.4f", headroom),
                ("freq_ghz", "%.7f", result["freq"] / 1e9),
                ("freq_error_ppm", "%.3f", abs(result["error_ppm"])),
                ("freq_error_signed_ppm", "%.3f", result["error_ppm"]),
                ("power_mw", "%.3f", power * 1e3)]
    figures += [("power_%s_mw" % block, "%.3f", watts * 1e3) for block, watts in blocks.items()]
    if blocks:
        figures.append(("power_blocks_sum_mw", "%.3f", sum(blocks.values()) * 1e3))
    figures.append(("wall_s", "%.0f", time.monotonic() - began))
    figures.append(cputime.figure())
    log("bench %.0f s wall, %.0f s CPU of which %.0f s in child processes"
        % (time.monotonic() - began, cputime.seconds(), child_cpu()))
    for name, form, value in figures:
        print(("%s = " + form) % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
