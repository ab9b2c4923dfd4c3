# -----------------------------------------------------------------------------
# model.py   Model bench: block measurements, fit and loop figures
# -----------------------------------------------------------------------------
import argparse
import os
import shutil
import sys
import time

import numpy as np

from . import cputime
from . import fit
from . import measure
from . import modelsim
from . import parallel
from . import spice
from . import spur
from .setting import BenchError, Setting, record_step, step_figures
from noise import budget
from noise import oscillator

FREF = 100e6
NINT = 24
CHANNELS = 40
BANDS = 32
GRID_STEP = 0.15
WINDOW = 0.3              # lock window either side of vmid
CVAR_BANDS = (0, 15, 31)
START_BANDS = (0, 15, 31)
SLOPE_BAND = 15
START_STOP = 50e-9
DAC_WINDOW = 2            # VCO periods, checked on the counter
DAC_PERIOD = 1 / 2.44e9   # VCO period of the DAC deck's window
PRESCALER_PERIOD = 819.672e-12
PRESCALER_TOLERANCE = 0.05  # oscillator periods in a prescaler period, off 2
RELOCK_CHANNELS = (0, 19, 39)
FLOOR_CHANNEL = 19


def log(message):
    print("model: " + message, file=sys.stderr, flush=True)


child_cpu = cputime.children
own_cpu = cputime.own


def write_setup(setting, grid=None, folder=None, start_case=-1):
    """The file every measurement deck includes: kit, netlist, cells and grid."""
    lines = ["* model_setup.spice   written by pllsim.model for corner %s" % setting.corner,
             ".include %s" % setting.header,
             ".include %s" % setting.netlist,
             ".include %s" % setting.data("kit_cells.spice"),
             ".options klu",
             ".param start_stop = %g" % START_STOP,
             ".param start_slope = %d" % (0 if setting.seed else 1),
             ".param start_case = %d" % start_case]
    points = grid if grid is not None else [setting.vdd / 2] * fit.GRID
    for index, volts in enumerate(points):
        lines.append(".param vg%d = %.6f" % (index, volts))
    with open(os.path.join(folder or setting.folder, "model_setup.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def simulate(setting, name, outputs=()):
    """Run benches/model_NAME.sp in the run folder, with its data files removed first."""
    deck = os.path.join(setting.root, "benches", "model_%s.sp" % name)
    if not os.path.isfile(deck):
        raise BenchError("missing deck " + deck)
    for output in outputs:
        if os.path.exists(setting.data(output)):
            os.remove(setting.data(output))
    seconds, cpu = spice.run_timed(deck, setting.folder)
    record_step(setting, "model_" + name, seconds, cpu)
    return setting.data("model_%s.log" % name)


# -----------------------------------------------------------------------------
# measurements
# -----------------------------------------------------------------------------
def bias_point(setting):
    path = simulate(setting, "bias")
    vmid = fit.read_echo(path, "vmid")
    first = fit.read_echo(path, "park_a", 2)
    second = fit.read_echo(path, "park_b", 2)
    current = first[1] - second[1]
    if not current > 0:
        raise BenchError("park switch carries no current towards vmid")
    rpark = (second[0] - first[0]) / current
    if not 0.3 * setting.vdd < vmid < 0.7 * setting.vdd:
        raise BenchError("vmid of %.3f V is far from mid-rail" % vmid)
    if not 10 < rpark < 1e6:
        raise BenchError("park resistance of %.3g ohm is not credible" % rpark)
    return vmid, rpark


def pump(setting, grid):
    simulate(setting, "pump", ["pump.txt"])
    blocks = fit.read_blocks(setting.data("pump.txt"), ["v-sweep", "ipump"], 4)
    for block in blocks:
        if block["v-sweep"].size != grid.size or not np.allclose(block["v-sweep"], grid,
                                                                   atol=1e-6):
            raise BenchError("pump sweep does not match the grid")
    idle, upon, dnon, off = (block["ipump"] for block in blocks)
    # current into the pump node: up adds, down removes, idle is the offset sink
    up = upon - idle
    down = idle - dnon
    offset = -idle
    if not (np.all(up > 0) and np.all(down > 0) and np.all(offset > 0)):
        raise BenchError("pump currents of the wrong sign: up %s, down %s, offset %s"
                         % (up, down, offset))
    inside = np.abs(grid - grid[3]) <= WINDOW + 1e-6
    mismatch = float(np.max(np.abs(up - down)[inside] / (0.5 * (up + down)[inside])))
    return {"up": up, "down": down, "offset": offset, "leak": off, "mismatch": mismatch,
            "leak_window": fit.worst_signed(off[inside])}


def loop_filter(setting):
    simulate(setting, "filter", ["filter.txt"])
    into, out = fit.read_blocks(setting.data("filter.txt"),
                                ["frequency", "yr", "yi", "tr", "ti"], 2)
    values, residual = fit.filter_values(into["frequency"], into["yr"] + 1j * into["yi"],
                                         into["tr"] + 1j * into["ti"],
                                         out["yr"] + 1j * out["yi"])
    return values, residual


def read_codes(path):
    """Charge of every code from dac_codes.txt: codes -128 to 127 in order (C)."""
    if not os.path.isfile(path):
        raise BenchError("no DAC table %s" % path)
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows or [word.lower() for word in rows[0]] != ["code", "charge_c"]:
        raise BenchError("%s does not start with the line 'code charge_c'" % path)
    rows = rows[1:]
    if len(rows) != fit.CODES or any(len(row) != 2 for row in rows):
        raise BenchError("%s holds %d rows, %d of two words expected" % (path, len(rows), fit.CODES))
    try:
        codes = [int(row[0]) for row in rows]
        charge = np.array([float(row[1]) for row in rows])
    except ValueError:
        raise BenchError("%s holds a garbled code or charge" % path)
    if codes != list(range(fit.CODE_MIN, fit.CODE_MIN + fit.CODES)):
        raise BenchError("%s does not list codes %d to %d in order"
                         % (path, fit.CODE_MIN, fit.CODE_MIN + fit.CODES - 1))
    try:
        return fit.check_charges(charge, path)
    except fit.FitError as error:
        raise BenchError(str(error))


def dac_figures(charge, icp, code0_low, code0_high, volts_low, volts_high):
    """Mean LSB, gain against Icp/128, step across code 0 and the node's slope."""
    lsb = fit.mean_lsb(charge)
    zero = int(-fit.CODE_MIN)
    if not volts_high > volts_low:
        raise BenchError("DAC node voltages %.3f and %.3f V do not rise" % (volts_low, volts_high))
    if not charge[zero] > 0:
        raise BenchError("DAC sinks %.3g C at code 0, not a positive charge" % charge[zero])
    current = lsb / (DAC_WINDOW * DAC_PERIOD)
    return {"lsb": current, "lsb_charge": lsb, "ratio": current * 128 / icp,
            "zero_step": (charge[zero] - charge[zero - 1]) / lsb - 1,
            "code0": float(charge[zero]),
            "slope": (code0_high - code0_low) / (volts_high - volts_low) / charge[zero]}


def dac(setting, icp, vmid):
    """The DAC's charge by code over its window of 2 periods at 2.44 GHz.

    benches/model_dac.sp writes the table, or the offset-binary deck writes
    the two windows of codes +100 and -100, whose straight line through code 0
    then stands for the table without a slope on the node.
    """
    path = simulate(setting, "dac", ["dac_codes.txt", "dac.txt"])
    if os.path.isfile(setting.data("dac_codes.txt")):
        charge = read_codes(setting.data("dac_codes.txt"))
        window = fit.read_echo(path, "dac_window_s")
        if abs(window / (DAC_WINDOW * DAC_PERIOD) - 1) > 0.05:
            raise BenchError("DAC window of %.4g s, not %d periods at 2.44 GHz"
                             % (window, DAC_WINDOW))
        result = dac_figures(charge, icp, fit.read_echo(path, "dac_code0_low_c"),
                             fit.read_echo(path, "dac_code0_high_c"),
                             fit.read_echo(path, "dac_vlow_v"), fit.read_echo(path, "dac_vhigh_v"))
        result["vtable"] = fit.read_echo(path, "dac_vtable_v")
        if not 0.5 < result["code0"] / (128 * result["lsb_charge"]) < 2:
            raise BenchError("DAC sinks %.3g C at code 0, %.2f of 128 LSB: not one polarity"
                             % (result["code0"], result["code0"] / (128 * result["lsb_charge"])))
    else:
        table = fit.read_blocks(setting.data("dac.txt"), ["time", "iout", "v(win)"], 1)[0]
        t = table["time"]
        rises = measure.rising_crossings(t, table["v(win)"], setting.vdd / 2)
        if rises.size != 2:
            raise BenchError("DAC deck shows %d windows, 2 expected" % rises.size)
        plus = fit.window_charge(t, table["iout"], 3e-9, 10e-9)
        minus = fit.window_charge(t, table["iout"], 13e-9, 20e-9)
        lsb = (minus - plus) / 200
        codes = np.arange(fit.CODE_MIN, fit.CODE_MIN + fit.CODES)
        result = {"lsb": lsb / (DAC_WINDOW * DAC_PERIOD), "lsb_charge": lsb, "zero_step": 0.0,
                  "code0": 0.0, "slope": 0.0, "vtable": vmid}
        result["ratio"] = result["lsb"] * 128 / icp
        try:
            charge = fit.check_charges(lsb * codes, "DAC line through code 0")
        except fit.FitError as error:
            raise BenchError(str(error))
    if not 0.5 < abs(result["ratio"]) < 2:
        raise BenchError("DAC gives %.3g A per LSB, %.2f of Icp/128" % (result["lsb"], result["ratio"]))
    if not abs(result["slope"]) < 0.5:
        raise BenchError("DAC charge moves by %.0f %%/V on the node" % (result["slope"] * 100))
    result["charge"] = charge
    return result


def detector(setting):
    simulate(setting, "pfd", ["pfd.txt"])
    table = fit.read_blocks(setting.data("pfd.txt"), ["time", "v(up)", "v(dn)"], 1)[0]
    pulse = fit.overlap(table["time"], table["v(up)"], table["v(dn)"], setting.vdd / 2)
    if not 20e-12 < pulse < 2e-9:
        raise BenchError("PFD reset pulse of %.3g s is not credible" % pulse)
    return pulse


def counter_delay(setting):
    """Counter delay from its clock to divout, and the DAC window in VCO periods."""
    simulate(setting, "divider", ["divider.txt"])
    table = fit.read_blocks(setting.data("divider.txt"),
                            ["time", "v(clk)", "v(divout)", "v(win)"], 1)[0]
    t = table["time"]
    half = setting.vdd / 2
    edges = measure.rising_crossings(t, table["v(divout)"], half)
    if edges.size < 2:
        raise BenchError("counter gave %d divout edges, at least 2 expected" % edges.size)
    periods = np.diff(edges) / PRESCALER_PERIOD
    if np.any(np.abs(periods - 12) > 0.05):
        raise BenchError("counter at ratio 24 divides the prescaler clock by %s, not 12"
                         % np.round(periods, 3).tolist())
    delay = fit.edge_delay(t, table["v(clk)"], table["v(divout)"], half, half, 5e-9, t[-1])
    width = fit.pulse_width(t, table["v(win)"], half, 5e-9, t[-1])
    window = 2 * width / PRESCALER_PERIOD
    if abs(window - DAC_WINDOW) > 0.3:
        raise BenchError("DAC window lasts %.2f VCO periods, not %d" % (window, DAC_WINDOW))
    return delay, window


def start_cases(setting):
    """Band and grid point of each start-up run."""
    cases = [(band, 3) for band in START_BANDS]
    if not setting.seed:
        cases += [(SLOPE_BAND, 1), (SLOPE_BAND, 5)]
    return cases


def startup(setting, grid, index):
    """Large-signal frequency of start-up case index, in a folder of its own.

    The cases are the anchor bands at vmid, then band 15 at vmid -+0.3 V.
    """
    band, point = start_cases(setting)[index]
    folder = setting.data("startup_%d" % index)
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(setting.data(".spiceinit"), os.path.join(folder, ".spiceinit"))
    write_setup(setting, grid, folder, index)
    output = os.path.join(folder, "startup.txt")
    if os.path.exists(output):
        os.remove(output)
    deck = os.path.join(setting.root, "benches", "model_startup.sp")
    if not os.path.isfile(deck):
        raise BenchError("missing deck " + deck)
    seconds, cpu = spice.run_timed(deck, folder)
    record_step(setting, "model_startup_%d" % index, seconds, cpu)
    table = fit.read_blocks(output, ["time", "vd", "v(pre_clk)"], 1)[0]
    t, vd = table["time"], table["vd"]
    try:
        freq = fit.settled_frequency(t, vd, START_STOP)
        settle = fit.start_time(t, vd, 0.0, START_STOP)
        delay = fit.edge_delay(t, vd, table["v(pre_clk)"], 0.0, setting.vdd / 2,
                               START_STOP - 10e-9, START_STOP)
        ratios = fit.division_ratios(t, vd, table["v(pre_clk)"], setting.vdd / 2,
                                     START_STOP - 10e-9, START_STOP)
    except (fit.FitError, measure.MeasureError) as error:
        raise BenchError("start-up of band %d at grid point %d: %s" % (band, point, error))
    if np.any(np.abs(ratios - 2) > PRESCALER_TOLERANCE):
        raise BenchError("start-up of band %d at grid point %d: the prescaler's periods are "
                         "%s oscillator periods, not 2" % (band, point, np.round(ratios, 3)))
    return {"band": band, "point": point, "freq": freq, "settle": settle, "delay": delay,
            "ratios": ratios}


def large_signal(small, starts, grid):
    """Small-signal tuning scaled to the start-up runs' frequencies.

    The ratio at vmid is interpolated over the bands, and its slope over vctrl,
    where measured, is taken from band 15 for every band.
    """
    anchors = [run for run in starts if run["point"] == 3]
    ratios = [run["freq"] / small[run["band"], 3] for run in anchors]
    table = small * fit.band_ratio(START_BANDS, ratios)[:, None]
    by_point = {run["point"]: run["freq"] / small[SLOPE_BAND, run["point"]]
                for run in starts if run["band"] == SLOPE_BAND}
    slope = 0.0
    if sorted(by_point) == [1, 3, 5]:
        offsets = np.array([grid[point] - grid[3] for point in (1, 3, 5)])
        ratio = np.array([by_point[point] / by_point[3] for point in (1, 3, 5)])
        slope = float(np.polyfit(offsets, ratio, 1)[0])
        if abs(slope) > 0.01:
            raise BenchError("large-signal offset moves by %.0f ppm/V over vctrl" % (slope * 1e6))
        table = table * (1 + slope * (grid - grid[3]))[None, :]
    return table, ratios, slope


def tuning(setting, grid):
    simulate(setting, "tuning", ["tuning.txt", "cvar.txt"])
    sweeps = fit.read_blocks(setting.data("tuning.txt"), ["frequency", "yi"], BANDS * fit.GRID)
    small = np.zeros((BANDS, fit.GRID))
    for index, sweep in enumerate(sweeps):
        band, point = divmod(index, fit.GRID)
        try:
            small[band, point] = fit.resonance(sweep["frequency"], sweep["yi"])
        except fit.FitError as error:
            raise BenchError("band %d at %.3f V: %s" % (band, grid[point], error))
    loads = fit.read_blocks(setting.data("cvar.txt"), ["frequency", "cv"],
                            len(CVAR_BANDS) * fit.GRID)
    measured = np.array([block["cv"][0] for block in loads]).reshape(len(CVAR_BANDS), fit.GRID)
    if np.any(measured <= 0) or np.any(measured > 100e-12):
        raise BenchError("varactor load outside 0..100 pF: %s" % measured)
    cvar = np.array([[np.interp(band, CVAR_BANDS, measured[:, point])
                      for point in range(fit.GRID)] for band in range(BANDS)])
    return small, cvar


# -----------------------------------------------------------------------------
# model runner
# -----------------------------------------------------------------------------
def model_build(setting):
    began = time.monotonic()
    try:
        binary, cpu = modelsim.build_timed(setting.data("model_build"))
    except modelsim.ModelError as error:
        raise BenchError("model build failed: %s" % error)
    record_step(setting, "model_build", time.monotonic() - began, cpu)
    return binary


def spur_records(setting, binary, params_path, ideal=False):
    began = time.monotonic()
    channels = (budget.CENTRE,) if ideal else range(CHANNELS)
    name = "model_spur_ideal" if ideal else "model_spur"
    try:
        records = spur.channel_records(setting, binary, params_path, channels, ideal)
    except spur.SpurError as error:
        raise BenchError("spur runs failed: %s" % error)
    for record in records:
        setting.seconds["%s_ch%02d" % (name, record["channel"])] = record["wall_s"]
    record_step(setting, name + "_runs", time.monotonic() - began,
                sum(record["cpu_s"] for record in records))
    return records


def spur_figures(records):
    try:
        for tone in spur.channel_tones(records):
            log("channel %2d: largest tone %.2f dBc at %.4f MHz, %.1f dB over the local floor"
                % (tone["channel"], tone["dbc"], tone["offset_hz"] / 1e6, tone["margin_db"]))
        return spur.figures(records)
    except spur.SpurError as error:
        raise BenchError("spur figures: %s" % error)


def model_figures(setting, binary, params_path):
    relock, cold, floors = [], [], []
    try:
        for channel in RELOCK_CHANNELS:
            began = time.monotonic()
            result = modelsim.run(binary, params_path, "relock",
                                  setting.data("model_relock_ch%02d" % channel),
                                  channel=channel)
            record_step(setting, "model_relock_ch%02d" % channel, time.monotonic() - began,
                        result["cpu_s"])
            relock.append(float(result["relock_us"]))
            cold.append(float(result["coldlock_us"]))
        for name, dac_on, ideal in (("floor_dac_ppm", True, False),
                                    ("floor_ideal_ppm", True, True),
                                    ("floor_nodac_ppm", False, False)):
            began = time.monotonic()
            result = modelsim.run(binary, params_path, "floor", setting.data("model_" + name),
                                  channel=FLOOR_CHANNEL, dac=dac_on, ideal=ideal)
            record_step(setting, "model_" + name[:-4], time.monotonic() - began,
                        result["cpu_s"])
            floors.append((name, float(result["floor_ppm"])))
    except modelsim.ModelError as error:
        raise BenchError("model run failed: %s" % error)
    figures = []
    for values, name in ((relock, "relock_us"), (cold, "coldlock_us")):
        if not all(np.isfinite(values)) or min(values) < 0:
            raise BenchError("model gave %s %s" % (name, values))
        figures += [(name, "%.3f", value) for value in values]
    for name, value in floors:
        if not (np.isfinite(value) and value >= 0):
            raise BenchError("model gave %s %s" % (name, value))
        figures.append((name, "%.3f", value))
    return figures


# -----------------------------------------------------------------------------
# noise budget
# -----------------------------------------------------------------------------
def noise_budget(setting, values, pumped, records):
    """Phase-noise budget of the full run at the fitted channel bands.

    records is a callable that returns the locked phase records, run beside
    the noise decks.
    """
    channels = fit.channel_bands(values["band"], values["vgrid"], values["vmid"])
    try:
        return budget.run(setting, values, channels, pumped, oscillator, records)
    except (budget.BudgetError, RuntimeError) as error:
        raise BenchError("noise budget: %s" % error)


# -----------------------------------------------------------------------------
# bench
# -----------------------------------------------------------------------------
def measure_blocks(setting, build=False):
    """Every block measurement of a run; returns the parameter set and extras.

    The decks after the bias point run side by side, longest first, with the
    model's build beside them when build is set (extras["binary"]).
    """
    vmid, rpark = bias_point(setting)
    grid = vmid + GRID_STEP * (np.arange(fit.GRID) - 3)
    write_setup(setting, grid)

    def pump_and_dac():
        pumped = pump(setting, grid)
        icp = 0.5 * (pumped["up"][3] + pumped["down"][3])
        return pumped, dac(setting, icp, vmid)

    cases = len(start_cases(setting))
    jobs = [lambda: tuning(setting, grid)]
    jobs += [lambda: model_build(setting)] if build else [lambda: None]
    jobs += [lambda index=index: startup(setting, grid, index) for index in range(cases)]
    jobs += [lambda: counter_delay(setting), pump_and_dac, lambda: detector(setting),
             lambda: loop_filter(setting)]
    results = parallel.run(jobs)
    (small, cvar), binary = results[:2]
    starts = results[2:2 + cases]
    ((counter, window), (pumped, converter), reset,
     (filter_set, residual)) = results[2 + cases:]

    table, ratios, slope = large_signal(small, starts, grid)
    prescaler = float(np.mean([run["delay"] for run in starts]))

    values = {"corner": setting.corner, "vdd": setting.vdd, "vmid": vmid, "fref": FREF,
              "vgrid": grid, "band": table, "cvar": cvar,
              "icp_up": pumped["up"][3], "icp_dn": pumped["down"][3],
              "ioffset": pumped["offset"][3], "ileak": pumped["leak_window"],
              "div_delay": prescaler + counter, "dac_lsb": converter["lsb"],
              "dac_window": DAC_WINDOW, "dac_period": DAC_PERIOD,
              "dac_vtable": converter["vtable"], "dac_slope": converter["slope"],
              "dac_charge": converter["charge"],
              "rpark": rpark, "vco_start": max(run["settle"] for run in starts),
              "pfd_reset": reset}
    values.update(filter_set)
    extras = {"pump": pumped, "dac": converter, "dac_ratio": converter["ratio"],
              "ratios": ratios, "slope": slope,
              "window": window, "filter_residual": residual, "binary": binary,
              "prescaler_ratios": (min(run["ratios"].min() for run in starts),
                                   max(run["ratios"].max() for run in starts)),
              "prescaler_delay": prescaler, "counter_delay": counter}
    return values, extras


def loop_table(values, pumped):
    """bw and pm at the ends and centre of every band's lock window."""
    grid = values["vgrid"]
    table = values["band"]
    slopes = fit.local_slopes(grid, table)
    filter_set = {key: values[key] for key in ("r1", "c1", "c2", "r3", "c3")}
    rows = []
    for band in range(BANDS):
        for point in (1, 3, 5):
            icp = 0.5 * (pumped["up"][point] + pumped["down"][point])
            ratio = table[band, point] / FREF
            ugf, margin = fit.loop_figures(filter_set, values["cvar"][band, point], icp,
                                           slopes[band, point], ratio)
            rows.append((band, grid[point], ugf, margin, slopes[band, point]))
    return rows


def full_run(setting, figures, options):
    values, extras = measure_blocks(setting, build=not options.measure_only)
    residual = extras["filter_residual"]

    began, cpu = time.monotonic(), own_cpu()
    params = setting.data("model.params")
    header = ["Generated by the model bench (python3 -m pllsim.model) from schematic",
              "netlists at corner %s." % setting.corner]
    fit.write_params(params, values, header)
    fit.read_params(params)
    if options.record:
        header = ["Generated by python3 -m pllsim.model --measure-only --record, from the",
                  "model bench's measurements of the schematic netlists at corner %s."
                  % setting.corner] + ["Circuits: " + options.label]
        record = os.path.abspath(options.record)
        fit.write_params(record, values, header)
        fit.read_params(record)

    pumped = extras["pump"]
    rows = loop_table(values, pumped)
    slopes = fit.local_slopes(values["vgrid"], values["band"])[:, 1:6]
    figures += [("vmid_v", "%.4f", values["vmid"]),
                ("icp_up_ua", "%.2f", values["icp_up"] * 1e6),
                ("icp_dn_ua", "%.2f", values["icp_dn"] * 1e6),
                ("icp_mismatch_pct", "%.3f", pumped["mismatch"] * 100),
                ("ioffset_ua", "%.2f", values["ioffset"] * 1e6),
                ("ileak_na", "%.4f", values["ileak"] * 1e9),
                ("dac_lsb_ua", "%.4f", values["dac_lsb"] * 1e6),
                ("dac_gain_ratio", "%.4f", extras["dac_ratio"]),
                ("dac_zero_step_lsb", "%.3f", extras["dac"]["zero_step"]),
                ("dac_code0_charge_fc", "%.2f", extras["dac"]["code0"] * 1e15),
                ("dac_voltage_slope", "%.4f", extras["dac"]["slope"]),
                ("dac_window_periods", "%.3f", extras["window"]),
                ("pfd_reset_ps", "%.1f", values["pfd_reset"] * 1e12),
                ("div_delay_ns", "%.4f", values["div_delay"] * 1e9),
                ("vco_start_ns", "%.2f", values["vco_start"] * 1e9),
                ("startup_prescaler_ratio_min", "%.4f", extras["prescaler_ratios"][0]),
                ("startup_prescaler_ratio_max", "%.4f", extras["prescaler_ratios"][1]),
                ("rpark_kohm", "%.3f", values["rpark"] / 1e3),
                ("r1_kohm", "%.3f", values["r1"] / 1e3),
                ("c1_pf", "%.2f", values["c1"] * 1e12),
                ("c2_pf", "%.3f", values["c2"] * 1e12),
                ("r3_kohm", "%.4f", values["r3"] / 1e3),
                ("c3_pf", "%.4f", values["c3"] * 1e12),
                ("filter_fit_residual_pct", "%.3f", residual * 100),
                ("f_band0_vmid_ghz", "%.5f", values["band"][0, 3] / 1e9),
                ("f_band31_vmid_ghz", "%.5f", values["band"][31, 3] / 1e9),
                ("kvco_min_mhz_v", "%.2f", slopes.min() / 1e6),
                ("kvco_max_mhz_v", "%.2f", slopes.max() / 1e6),
                ("cvar_min_pf", "%.3f", values["cvar"].min() * 1e12),
                ("cvar_max_pf", "%.3f", values["cvar"].max() * 1e12),
                ("large_signal_offset_ppm", "%.0f",
                 (max(extras["ratios"], key=lambda r: abs(r - 1)) - 1) * 1e6),
                ("large_signal_slope_ppm_v", "%.0f", extras["slope"] * 1e6)]
    figures += [("bw_mhz", "%.4f", row[2] / 1e6) for row in rows]
    figures += [("pm_deg", "%.2f", row[3]) for row in rows]
    for band, vctrl, ugf, margin, kvco in rows:
        log("band %2d vctrl %.3f V: Kvco %.1f MHz/V, bw %.3f MHz, pm %.1f deg"
            % (band, vctrl, kvco / 1e6, ugf / 1e6, margin))
    record_step(setting, "fit", time.monotonic() - began, own_cpu() - cpu)
    if not options.measure_only:
        binary = extras["binary"]
        locked = {}

        # the locked model runs go beside the noise decks
        def locked_runs():
            locked["records"] = spur_records(setting, binary, params)
            ideal = spur_records(setting, binary, params, ideal=True)[0]
            locked["figures"] = model_figures(setting, binary, params)
            return {"channels": locked["records"], "ideal": ideal}

        noise = noise_budget(setting, values, pumped, locked_runs)
        figures += locked["figures"]
        figures += spur_figures(locked["records"])
        figures += noise


def mismatch_run(setting, figures):
    values, extras = measure_blocks(setting, build=True)
    began, cpu = time.monotonic(), own_cpu()
    params = setting.data("model.params")
    fit.write_params(params, values, ["Generated by the model bench (python3 -m pllsim.model)",
                                      "from schematic netlists at corner %s, mismatch seed %s."
                                      % (setting.corner, setting.seed)])
    fit.read_params(params)

    pumped = extras["pump"]
    channels = fit.channel_bands(values["band"], values["vgrid"], values["vmid"])
    figures += [("icp_up_ua", "%.3f", values["icp_up"] * 1e6),
                ("icp_dn_ua", "%.3f", values["icp_dn"] * 1e6),
                ("icp_mismatch_pct", "%.3f", pumped["mismatch"] * 100),
                ("ioffset_ua", "%.3f", values["ioffset"] * 1e6),
                ("dac_lsb_ua", "%.4f", values["dac_lsb"] * 1e6),
                ("dac_gain_ratio", "%.4f", extras["dac_ratio"]),
                ("dac_zero_step_lsb", "%.3f", extras["dac"]["zero_step"]),
                ("dac_code0_charge_fc", "%.2f", extras["dac"]["code0"] * 1e15),
                ("dac_voltage_slope", "%.4f", extras["dac"]["slope"]),
                ("dac_window_periods", "%.3f", extras["window"]),
                ("div_delay_ns", "%.4f", values["div_delay"] * 1e9),
                ("pfd_reset_ps", "%.1f", values["pfd_reset"] * 1e12)]
    for channel, (band, vctrl) in enumerate(channels):
        figures += [("band_ch%02d" % channel, "%d", band),
                    ("vctrl_ch%02d_v" % channel, "%.4f", vctrl)]
    record_step(setting, "fit", time.monotonic() - began, own_cpu() - cpu)
    figures += spur_figures(spur_records(setting, extras["binary"], params))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench of the PLL.")
    parser.add_argument("--measure-only", action="store_true",
                        help="stop after the block measurements and loop figures")
    parser.add_argument("--record", default="",
                        help="also write the parameter file here, with a header naming the run")
    parser.add_argument("--label", default="", help="circuits measured, for --record")
    parser.add_argument("--root", default="")
    args = parser.parse_args(argv)
    began = time.monotonic()
    figures = []
    try:
        if args.record and not args.label:
            raise BenchError("--record needs --label naming the circuits measured")
        setting = Setting(args.root)
        setting.prepare()
        write_setup(setting)
        if setting.seed:
            mismatch_run(setting, figures)
        else:
            full_run(setting, figures, args)
    except (BenchError, fit.FitError, spice.SimulationError, measure.MeasureError,
            OSError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        return 1
    figures += step_figures(setting)
    figures.append(("cpu_s", "%.0f", child_cpu() + own_cpu()))
    figures.append(("wall_s", "%.0f", time.monotonic() - began))
    for name, form, value in figures:
        print(("%s = " + form) % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
