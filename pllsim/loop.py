# -----------------------------------------------------------------------------
# loop.py   Closed-loop bench of the whole PLL on transistors
# -----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time

import numpy as np

from . import measure
from . import spice

FREF = 100e6
NINT = 24
FRAC_BITS = 24
BANDS = 32
STEP_MAX = 8e-12          # 50 steps of a 2.44 GHz period
BLOCKS = ("bias", "osc", "div23", "cml2cmos", "counter", "pfd", "cp", "qdac", "lpf")
KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)
DIGITAL = ("div23", "counter", "pfd")
RELEASE = 40e-9           # divider and pump enabled on a reference edge
SETTLE_STEP = 50e-12      # no carrier in the settling run
FIRST_EDGE_LATENCY = -0.05e-9  # first divider edge after release, less 10 ns (tt)


class BenchError(RuntimeError):
    pass


def log(message):
    print("loop: " + message, file=sys.stderr, flush=True)


# -----------------------------------------------------------------------------
# setting
# -----------------------------------------------------------------------------
class Setting:
    def __init__(self, args):
        self.root = os.path.abspath(args.root or os.getcwd())
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError("environment lacks " + ", ".join(missing))
        self.header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        self.netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        self.folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BenchError("missing file " + path)
        if not os.path.isdir(self.folder):
            raise BenchError("missing run folder " + self.folder)
        try:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError("SIGNOFF_VDD is not a number")
        self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        self.channel = args.channel
        if not 0 <= self.channel <= 39:
            raise BenchError("channel must lie in 0..39")
        self.frac = round((self.channel + 1) / 50 * 2 ** FRAC_BITS)
        self.ratio = NINT + self.frac / 2 ** FRAC_BITS
        self.target = self.ratio * FREF
        self.behav = set()
        for name in (args.behav or "").split(","):
            name = name.strip()
            if name == "all":
                self.behav.update(BLOCKS)
            elif name:
                if name not in BLOCKS:
                    raise BenchError("unknown block %s (blocks: %s)" % (name, ", ".join(BLOCKS)))
                self.behav.add(name)
        self.stop = args.stop_us * 1e-6
        self.phase = args.phase_ns * 1e-9
        self.plot = args.plot or os.environ.get("PLL_LOOP_PLOT", "")

    def path(self, *parts):
        return os.path.join(self.root, *parts)


# -----------------------------------------------------------------------------
# netlists
# -----------------------------------------------------------------------------
def top_netlist(setting):
    """pll_top with the chosen blocks swapped for their behavioural stand-ins."""
    with open(setting.path("analog", "pll_top.spice")) as handle:
        lines = handle.read().splitlines()
    result = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and not line.startswith("+"):
            cell = words[-1]
            if cell in ("vco_core", "xfmr", "vco_tune") and "osc" in setting.behav:
                if cell == "vco_core":
                    result.append("xosc vdd vss lo_p lo_n vctrl b0 b1 b2 b3 b4 vco_en osc_b")
                continue
            if cell in DIGITAL and cell in setting.behav:
                continue
            if cell in setting.behav:
                line = re.sub(r"\b%s\s*$" % cell, cell + "_b", line)
        result.append(line)
    return "\n".join(result) + "\n"


def oscillator(setting, vctrl_node, band_nodes, enable):
    """Oscillator group for the measurement decks, with its loads."""
    bands = " ".join(band_nodes)
    if "osc" in setting.behav:
        text = "xosc vdd 0 lo_p lo_n %s %s %s osc_b\n" % (vctrl_node, bands, enable)
    else:
        text = ("xcore vdd 0 lo_p lo_n ib_vco %s vco_core\n" % enable
                + "xxfmr lo_p lo_n vdd s1 s2 sct xfmr\n"
                + "xtune s1 s2 sct %s %s vdd 0 vco_tune\n" % (vctrl_node, bands))
    return text


def cell_name(setting, block):
    return block + "_b" if block in setting.behav else block


def preamble(setting, title, top=False):
    lines = [title,
             ".include %s" % setting.header,
             ".include %s" % setting.netlist,
             ".include %s" % os.path.join(setting.folder, "kit_cells.spice")]
    if setting.behav:
        lines.append(".include %s" % setting.path("behav", "blocks_b.spice"))
    if top:
        lines.append(".include %s" % os.path.join(setting.folder, "pll_top.spice"))
    # Trap integration keeps an LC oscillator's frequency. The digital stand-ins'
    # bridges stop trap with a timestep too small, so their runs take gear.
    if setting.behav & set(DIGITAL):
        lines.append(".option method=gear")
    else:
        lines.append(".option method=trap")
    return "\n".join(lines) + "\n"


def simulate(setting, name, deck):
    """Write deck as NAME.sp in the run folder and run it; returns wall seconds."""
    path = os.path.join(setting.folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return spice.run(path, setting.folder)


def icarus(setting, top, sources):
    """Icarus build of top from sources in the run folder, for d_cosim; returns its name."""
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError("missing " + path)
    build = os.path.join(setting.folder, top + ".vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", build] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + result.stderr.strip())
    # ngspice lower-cases the netlist, sim_args too, so the deck names the build
    # relative to the run folder, where ngspice runs
    return os.path.basename(build)


def control(body):
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + body + "\nquit\n.endc\n.end\n")


# -----------------------------------------------------------------------------
# oscillator measurement: band and preset
# -----------------------------------------------------------------------------
def band_voltages(setting, band):
    return [setting.vdd if band >> bit & 1 else 0.0 for bit in range(5)]


def measure_oscillator(setting, cases, tag, stop=60e-9, start=45e-9):
    """Frequency of the oscillator (with its divider load) for (band, vctrl) cases.

    The amplitude, and with it the frequency, settles for about 40 ns, so the
    default window starts at 45 ns.
    """
    deck = preamble(setting, "oscillator frequency at %s" % setting.corner)
    deck += "vdd vdd 0 %g\n" % setting.vdd
    deck += "ven en 0 %g\n" % setting.vdd
    deck += "vctl vctl 0 0.9\n"
    for bit in range(5):
        deck += "vb%d bb%d 0 0\n" % (bit, bit)
    deck += "xbias vdd 0 en ib_vco ib_div ib_buf ib_cp vmid %s\n" % cell_name(setting, "bias")
    deck += oscillator(setting, "vctl", ["bb%d" % bit for bit in range(5)], "en")
    if "div23" not in setting.behav:
        deck += "xdiv vdd 0 lo_p lo_n 0 pre_p pre_n ib_div en div23\n"
        deck += "xbuf vdd 0 pre_p pre_n pre_clk ib_buf en %s\n" % cell_name(setting, "cml2cmos")
        deck += "cclk pre_clk 0 20f\n"
    deck += "rcp ib_cp 0 25k\n"
    deck += "clo_p lo_p 0 100f\nclo_n lo_n 0 100f\n"
    deck += "ikick 0 lo_p pwl(0 0 20p 2m 60p 0)\n"
    body = []
    for index, (band, vctrl) in enumerate(cases):
        for bit, volts in enumerate(band_voltages(setting, band)):
            body.append("alter vb%d dc=%g" % (bit, volts))
        body.append("alter vctl dc=%g" % vctrl)
        body.append("tran %g %g 0 %g" % (STEP_MAX, stop, STEP_MAX))
        body.append("let vd = v(lo_p) - v(lo_n)")
        body.append("wrdata %s_%d.txt vd" % (tag, index))
        body.append("destroy all")
    deck += control("\n".join(body))
    seconds = simulate(setting, tag, deck)
    result = []
    for index, case in enumerate(cases):
        table = spice.read_table(os.path.join(setting.folder, "%s_%d.txt" % (tag, index)),
                                 ["time", "vd"])
        try:
            freq = measure.mean_frequency(table["time"], table["vd"], start, stop)
        except measure.MeasureError as error:
            raise BenchError("oscillator at band %d, vctrl %.2f V: %s" % (case[0], case[1], error))
        result.append(freq)
    return result, seconds


def find_band(setting):
    """Band and vctrl that put the oscillator on the channel nearest mid-window.

    Each band tried is measured at three vctrl points, and the chosen band's
    f(vctrl) is kept as a quadratic fit for the settling run.
    """
    vmid = setting.vdd / 2
    spread = 0.3
    points = np.array([vmid - spread, vmid, vmid + spread])
    # the ends only place the first guess, so a shorter run serves
    ends, seconds = measure_oscillator(setting, [(0, vmid), (BANDS - 1, vmid)], "band_ends",
                                       stop=35e-9, start=20e-9)
    if ends[0] == ends[1]:
        raise BenchError("bands 0 and 31 give the same frequency")
    share = (setting.target - ends[0]) / (ends[1] - ends[0])
    band = min(max(int(round(share * (BANDS - 1))), 0), BANDS - 1)
    tried = {}
    for attempt in range(4):
        freqs, more = measure_oscillator(setting, [(band, volts) for volts in points],
                                         "band_%02d" % band)
        seconds += more
        fit = np.polyfit(points, freqs, 2)
        vctrl = solve_fit(fit, setting.target, points)
        if vctrl is None:
            raise BenchError("band %d does not tune upward through the window" % band)
        tried[band] = (vctrl, fit)
        if abs(vctrl - vmid) <= spread:
            break
        # bands step the other way to the ends' order
        step = 1 if (vctrl > vmid) == (ends[1] > ends[0]) else -1
        if band + step in tried or not 0 <= band + step < BANDS:
            break
        band += step
    band = min(tried, key=lambda key: abs(tried[key][0] - vmid))
    vctrl, fit = tried[band]
    if not 0.4 <= vctrl <= setting.vdd - 0.4:
        raise BenchError("band %d needs vctrl %.3f V, outside the window" % (band, vctrl))
    kvco = np.polyval(np.polyder(fit), vctrl)
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "fit": fit, "f_band0": ends[0],
            "f_band31": ends[1], "seconds": seconds}


def solve_fit(fit, target, points):
    """vctrl at which the fitted f(vctrl) rises through target, near the points."""
    low, high = points[0] - 0.3, points[-1] + 0.3
    grid = np.linspace(low, high, 2001)
    freq = np.polyval(fit, grid)
    slope = np.polyval(np.polyder(fit), grid)
    index = np.nonzero((freq[:-1] < target) & (freq[1:] >= target) & (slope[:-1] > 0))[0]
    if index.size == 0:
        # outside the fitted span: extend the end slope
        slope_mid = np.polyval(np.polyder(fit), points[1])
        if slope_mid <= 0:
            return None
        return points[1] + (target - np.polyval(fit, points[1])) / slope_mid
    k = index[0]
    return grid[k] + (target - freq[k]) * (grid[k + 1] - grid[k]) / (freq[k + 1] - freq[k])


# -----------------------------------------------------------------------------
# open loop from the netlist's filter, varactor load and pump current
# -----------------------------------------------------------------------------
def pump_current(setting, vctrl):
    deck = preamble(setting, "pump current at %s" % setting.corner)
    deck += "vdd vdd 0 %g\nven en 0 %g\n" % (setting.vdd, setting.vdd)
    deck += "xbias vdd 0 en ib_vco ib_div ib_buf ib_cp vmid %s\n" % cell_name(setting, "bias")
    deck += "rvco ib_vco 0 25k\nrdiv ib_div 0 25k\nrbuf ib_buf 0 25k\n"
    deck += "vup up 0 0\nvupb upb 0 %g\nvdn dn 0 0\nvdnb dnb 0 %g\n" % (setting.vdd, setting.vdd)
    deck += "vwin win 0 0\n"
    deck += "xcp vdd 0 up upb dn dnb out ib_cp en %s\n" % cell_name(setting, "cp")
    deck += ("xqdac vdd 0 0 0 0 0 0 0 0 0 0 win out ib_cp en %s\n" % cell_name(setting, "qdac"))
    deck += "vout out 0 %g\n" % vctrl
    body = ["op", "let idle = i(vout)", "echo pump idle = $&idle",
            "alter vup dc=%g" % setting.vdd, "alter vupb dc=0",
            "op", "let upon = i(vout)", "echo pump upon = $&upon",
            "alter vup dc=0", "alter vupb dc=%g" % setting.vdd,
            "alter vdn dc=%g" % setting.vdd, "alter vdnb dc=0",
            "op", "let dnon = i(vout)", "echo pump dnon = $&dnon"]
    deck += control("\n".join(body))
    simulate(setting, "pump", deck)
    values = {}
    with open(os.path.join(setting.folder, "pump.log")) as handle:
        for line in handle:
            match = re.match(r"\s*pump (idle|upon|dnon) = (\S+)", line)
            if match:
                values[match.group(1)] = float(match.group(2))
    if set(values) != {"idle", "upon", "dnon"}:
        raise BenchError("pump currents missing from pump.txt")
    # current into out: up adds Icp, down removes it, idle is the sink offset
    up = values["upon"] - values["idle"]
    down = values["idle"] - values["dnon"]
    if not (up > 0 and down > 0):
        raise BenchError("pump currents of the wrong sign: up %.3g A, down %.3g A" % (up, down))
    return up, down, -values["idle"]


def varactor_load(setting, band, vctrl):
    """Capacitance the tuning network puts on vctrl, at 1 MHz."""
    deck = preamble(setting, "varactor load on vctrl at %s" % setting.corner)
    deck += "vdd vdd 0 %g\nven en 0 %g\n" % (setting.vdd, setting.vdd)
    for bit, volts in enumerate(band_voltages(setting, band)):
        deck += "vb%d bb%d 0 %g\n" % (bit, bit, volts)
    deck += "xbias vdd 0 en ib_vco ib_div ib_buf ib_cp vmid %s\n" % cell_name(setting, "bias")
    deck += "rdiv ib_div 0 25k\nrbuf ib_buf 0 25k\nrcp ib_cp 0 12k\n"
    deck += oscillator(setting, "vctrl", ["bb%d" % bit for bit in range(5)], "0")
    deck += "vctl vctrl 0 dc %g ac 1\n" % vctrl
    body = ["ac lin 1 1meg 1meg", "let cvar = -imag(i(vctl))/(2*pi*1e6)",
            "echo varactor load = $&cvar"]
    deck += control("\n".join(body))
    simulate(setting, "varactor", deck)
    with open(os.path.join(setting.folder, "varactor.log")) as handle:
        found = re.findall(r"varactor load = (\S+)", handle.read())
    if len(found) != 1:
        raise BenchError("varactor load missing from varactor.log")
    value = float(found[0])
    if not 0 < value < 100e-12:
        raise BenchError("varactor load of %.3g F is not credible" % value)
    return value


def filter_transimpedance(setting, band, vctrl):
    deck = preamble(setting, "loop filter with varactor load at %s" % setting.corner)
    deck += "vdd vdd 0 %g\nven en 0 %g\nvpark park 0 0\n" % (setting.vdd, setting.vdd)
    deck += "xbias vdd 0 en ib_vco ib_div ib_buf ib_cp vmid %s\n" % cell_name(setting, "bias")
    deck += "rdiv ib_div 0 25k\nrbuf ib_buf 0 25k\nrcp ib_cp 0 12k\n"
    for bit, volts in enumerate(band_voltages(setting, band)):
        deck += "vb%d bb%d 0 %g\n" % (bit, bit, volts)
    deck += oscillator(setting, "vctrl", ["bb%d" % bit for bit in range(5)], "0")
    deck += "xlpf vdd 0 in vctrl park vmid %s\n" % cell_name(setting, "lpf")
    deck += "iac 0 in dc 0 ac 1\n"
    deck += "rhold in hold 1e9\nvhold hold 0 %g\n" % vctrl
    body = ["ac dec 40 10k 200meg", "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
            "wrdata transimpedance.txt zr zi"]
    deck += control("\n".join(body))
    simulate(setting, "transimpedance", deck)
    table = spice.read_table(os.path.join(setting.folder, "transimpedance.txt"),
                             ["frequency", "zr", "zi"])
    return table["frequency"], table["zr"] + 1j * table["zi"]


# -----------------------------------------------------------------------------
# closed loop
# -----------------------------------------------------------------------------
def cosim_model(setting):
    """Icarus build of the modulator, with the digital stand-ins where chosen.

    ngspice runs one Icarus simulation a process, so all of them share one module.
    """
    if setting.behav & set(DIGITAL):
        top = "digital_b"
        sources = [setting.path("rtl", "mash111.sv")]
        sources += [setting.path("behav", name) for name in
                    ("div23_b.v", "counter_b.v", "pfd_b.v", "digital_b.sv")]
    else:
        top = "mash111_cosim"
        sources = [setting.path("rtl", "mash111.sv"), setting.path("rtl", "mash111_cosim.sv")]
    return top, icarus(setting, top, sources)


def buffer(name, source, node):
    """A logic output: one kit buffer on the logic supply."""
    return "xbuf_%s %s 0 0 vddd vddd %s sky130_fd_sc_hd__buf_2\n" % (name, source, node)


def lpf_nodes(setting):
    """Internal nodes of the filter that hold charge: those on its MIM and resistor ends."""
    if "lpf" in setting.behav:
        return ["n1"]
    with open(setting.path("analog", "lpf.spice")) as handle:
        text = handle.read()
    nodes = set()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if any("cap_mim" in word or "res_high_po" in word for word in words):
            nodes.update(word.lower() for word in words[1:3])
    nodes -= {"vdd", "vss", "0", "in", "vctrl", "park", "vmid"}
    return sorted(nodes)


def wire_loads(nodes):
    """2 fF on each bridge output: an unloaded bridge node stops the solver."""
    return "".join("cw_%s %s 0 2f\n" % (node.replace(".", "_"), node) for node in nodes)


def digital_stand_ins(setting, codes):
    """Bridges of digital_b: the modulator's codes and the chosen stand-ins' nets."""
    vdd = setting.vdd
    deck = "bvco vco_diff 0 v = %g + 5*(v(lo_p)-v(lo_n))\n" % (vdd / 2)
    inputs = ["divout", "lrel", "lrel", "vco_diff", "xpll.mc", "vco_en", "xpll.pre_clk",
              "n0", "n1", "n2", "n3", "n4", "div_en", "ref", "divout", "cp_en"]
    used = {"div23": (3, 4, 5), "counter": (6, 7, 8, 9, 10, 11, 12), "pfd": (13, 14, 15)}
    for block, indices in used.items():
        if block not in setting.behav:
            for index in indices:
                inputs[index] = "llow"
    digital_in = ["d_in%d" % index for index in range(len(inputs))]
    deck += "alogic_in [%s] [%s] to_logic\n" % (" ".join(inputs), " ".join(digital_in))
    # d_cosim takes the first node of a list as the vector's top bit
    digital_in.reverse()
    outputs = codes + ["xpll.pre_p", "xpll.mc", "divout", "xpll.win",
                       "xpll.up", "xpll.upb", "xpll.dn", "xpll.dnb"]
    owner = {14: "div23", 15: "counter", 16: "counter", 17: "counter",
             18: "pfd", 19: "pfd", 20: "pfd", 21: "pfd"}
    for index, block in owner.items():
        if block not in setting.behav:
            outputs[index] = "unused_%d" % index
    digital_out = ["d_out%d" % index for index in range(len(outputs))]
    deck += "alogic_out [%s] [%s] from_logic\n" % (" ".join(digital_out), " ".join(outputs))
    deck += wire_loads(outputs)
    digital_out.reverse()
    deck += "alogic [%s] [%s] logic_cosim\n" % (" ".join(digital_in), " ".join(digital_out))
    if "div23" in setting.behav:
        deck += "bpre_n xpll.pre_n 0 v = %g - v(xpll.pre_p)\n" % vdd
    return deck


def preset_switches(setting, volts, prefix, filter_instance):
    """Bench switches that hold the filter at volts through the operating point.

    They open at 1 ns (.ic on these nodes crashed ngspice 45 in the loop deck).
    """
    nodes = ["vctrl", prefix + "cpout"]
    nodes += ["%s.%s" % (filter_instance, node) for node in lpf_nodes(setting)]
    deck = "vpreset preset 0 %g\n" % volts
    deck += "vhold hold 0 pwl(0 1 1n 1 1.01n 0)\n"
    deck += ".model hold_switch sw (vt=0.5 vh=0.1 ron=10 roff=1e13)\n"
    for index, node in enumerate(nodes):
        deck += "shold%d %s preset hold 0 hold_switch\n" % (index, node)
    return deck


def pump_release(setting):
    """Pump enable 0.5 ns before the first reference edge that the divider meets.

    Released with the counter, the pump's sink offset would act alone for most
    of a period and throw the loop off before the first comparison.
    """
    first = RELEASE + setting.phase
    while first < RELEASE + 0.6e-9:
        first += 1 / FREF
    edge = first - 0.5e-9
    return "vpump lpump 0 pwl(0 0 %g 0 %g %g)\n" % (edge, edge + 100e-12, setting.vdd)


def reference(setting):
    """100 MHz sine squared by a kit buffer, rising through mid-rail at RELEASE + phase.

    A pulse source's breakpoints stopped the transient (timestep too small in a
    varactor's charge node) when they met the modulator's bridge events.
    """
    rise = (RELEASE + setting.phase) * FREF
    degrees = -360.0 * (rise - np.floor(rise))
    vdd = setting.vdd
    return ("vref refsine 0 sin(%g %g %g 0 0 %.6f)\n" % (vdd / 2, vdd / 2, FREF, degrees)
            + "xref_buf refsine 0 0 vddd vddd refsrc sky130_fd_sc_hd__buf_2\n"
            + "rref refsrc ref 100\n")


def loop_deck(setting, preset, mash):
    release = RELEASE
    deck = preamble(setting, "closed loop at %s" % setting.corner, top=True)
    deck += "vdda vdda 0 %g\nvddd vddd 0 %g\n" % (setting.vdd, setting.vdd)

    # reference with real edges and source impedance
    deck += reference(setting)

    # sequence lines: static or released once, so a source through 1 kohm serves
    high = "%g" % setting.vdd
    deck += "vhigh lhigh 0 %s\nvlow llow 0 0\n" % high
    deck += ("vrel lrel 0 pwl(0 0 %g 0 %g %s)\n" % (release, release + 100e-12, high))
    deck += pump_release(setting)
    levels = {"bias_en": "lhigh", "vco_en": "lhigh", "div_en": "lrel", "cp_en": "lpump",
              "park": "llow"}
    for bit, volts in enumerate(band_voltages(setting, preset["band"])):
        levels["b%d" % bit] = "lhigh" if volts > 0 else "llow"
    for node, source in levels.items():
        deck += "rdrive_%s %s %s 1k\n" % (node, source, node)

    # modulator (and digital stand-ins) under co-simulation
    top, build = mash
    deck += (".model logic_cosim d_cosim delay=100p simulation=\"ivlng\" "
             "sim_args=[\"%s\" \"+frac=%d\" \"+nint=%d\"]\n" % (build, setting.frac, NINT))
    deck += (".model to_logic adc_bridge (in_low=%g in_high=%g rise_delay=1p fall_delay=1p)\n"
             % (setting.vdd / 2, setting.vdd / 2))
    deck += (".model from_logic dac_bridge (out_low=0 out_high=%g out_undef=%g "
             "t_rise=80p t_fall=80p)\n" % (setting.vdd, setting.vdd / 2))
    codes = ["l_n%d" % bit for bit in range(5)] + ["l_q%d" % bit for bit in range(9)]
    if top == "digital_b":
        deck += digital_stand_ins(setting, codes)
    else:
        # mash111_cosim: controls {clk_div, rst_n, en}, outputs {ndiv, qerr}, top bit first
        deck += "alogic_in [divout lrel lrel] [d_clk d_rst d_en] to_logic\n"
        outs = ["d_n%d" % bit for bit in range(4, -1, -1)] + ["d_q%d" % bit for bit in range(8, -1, -1)]
        levels = ["l_n%d" % bit for bit in range(4, -1, -1)] + ["l_q%d" % bit for bit in range(8, -1, -1)]
        deck += "alogic [d_clk d_rst d_en] [%s] logic_cosim\n" % " ".join(outs)
        deck += "alogic_out [%s] [%s] from_logic\n" % (" ".join(outs), " ".join(levels))
        deck += wire_loads(levels)
    for bit in range(5):
        deck += buffer("n%d" % bit, "l_n%d" % bit, "n%d" % bit)
    for bit in range(9):
        deck += buffer("q%d" % bit, "l_q%d" % bit, "q%d" % bit)

    # the PLL and its LO load
    ports = ["vdda", "0", "ref", "bias_en", "vco_en", "div_en", "cp_en", "park"]
    ports += ["b%d" % bit for bit in range(5)] + ["n%d" % bit for bit in range(5)]
    ports += ["q%d" % bit for bit in range(9)] + ["divout", "lo_p", "lo_n", "vctrl"]
    deck += "xpll %s pll_top\n" % " ".join(ports)
    deck += "clo_p lo_p 0 100f\nclo_n lo_n 0 100f\n"
    deck += "ikick 0 lo_p pwl(0 0 20p 2m 60p 0)\n"

    deck += preset_switches(setting, preset["vctrl"], "xpll.", "xpll.xlpf")

    codes = " ".join("v(n%d)" % bit for bit in range(5))
    body = ["save v(lo_p) v(lo_n) v(vctrl) v(divout) v(ref) i(vdda) " + codes,
            "tran %g %g 0 %g" % (STEP_MAX, setting.stop, STEP_MAX),
            "let vd = v(lo_p) - v(lo_n)",
            "wrdata loop.txt vd v(vctrl) v(divout) v(ref) i(vdda) " + codes]
    deck += control("\n".join(body))
    return deck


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


def closed_loop(setting, preset):
    """The whole deck of pll_top (with any stand-ins chosen) from the preset."""
    mash = cosim_model(setting)
    with open(os.path.join(setting.folder, "pll_top.spice"), "w") as handle:
        handle.write(top_netlist(setting))
    seconds = simulate(setting, "loop", loop_deck(setting, preset, mash))
    table = spice.read_table(os.path.join(setting.folder, "loop.txt"),
                             ["time", "vd", "v(vctrl)", "v(divout)", "v(ref)", "i(vdda)"]
                             + ["v(n%d)" % bit for bit in range(5)])
    return table, seconds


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
    return result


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


# -----------------------------------------------------------------------------
# settling run: oscillator and dividers fitted, pump side on transistors
# -----------------------------------------------------------------------------
def settle_model(setting):
    return icarus(setting, "settle_b",
                  [setting.path("rtl", "mash111.sv"), setting.path("behav", "settle_b.sv")])


def settle_deck(setting, preset, cvar, build):
    vdd = setting.vdd
    fc = setting.target
    fit = preset["fit"]
    window_ps = int(round(8 / fc * 1e12))
    deck = preamble(setting, "settling run at %s" % setting.corner)
    deck += "vdda vdda 0 %g\nvddd vddd 0 %g\n" % (vdd, vdd)
    deck += reference(setting)
    deck += "vhigh lhigh 0 %g\nvlow llow 0 0\n" % vdd
    deck += "vrel lrel 0 pwl(0 0 %g 0 %g %g)\n" % (RELEASE, RELEASE + 100e-12, vdd)
    deck += pump_release(setting)
    for node, source in (("bias_en", "lhigh"), ("cp_en", "lpump"), ("park", "llow")):
        deck += "rdrive_%s %s %s 1k\n" % (node, source, node)

    # pump side on transistors
    deck += "xbias vdda 0 bias_en ib_vco ib_div ib_buf ib_cp vmid bias\n"
    for node in ("ib_vco", "ib_div", "ib_buf"):
        deck += ("xload_%s %s %s 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 "
                 "ad=1.16 as=1.16 pd=8.58 ps=8.58\n" % (node, node, node))
    deck += "xpfd vdda 0 ref divout up upb dn dnb cp_en pfd\n"
    deck += "xcp vdda 0 up upb dn dnb cpout ib_cp cp_en cp\n"
    deck += ("xqdac vdda 0 %s win cpout ib_cp cp_en qdac\n"
             % " ".join("q%d" % bit for bit in range(9)))
    deck += "xlpf vdda 0 cpout vctrl park vmid lpf\n"

    # oscillator fitted at this corner: f(vctrl) and its load on vctrl
    deck += "cvar vctrl 0 %g\n" % cvar
    deck += (".func gate(x) {0.5*(1+tanh((x-%g)/0.02))}\n" % (vdd / 2))
    deck += ("bdev fdev 0 v = gate(v(lrel))*(%.10g*v(vctrl)*v(vctrl) + %.10g*v(vctrl) + %.10g)\n"
             % (fit[0], fit[1], fit[2] - fc))
    deck += ".model integrate int (gain=1 out_ic=0 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1)\n"
    deck += "aphase fdev cyc integrate\n"

    # phase-domain divider: edge when N0*saw + phase - error rises through zero
    errors = ["e%d" % bit for bit in range(14)]
    weights = " + ".join("%g*gate(v(%s))" % (2 ** bit / 1024, node)
                         for bit, node in enumerate(errors[:13]))
    deck += "berr err 0 v = %s - 8*gate(v(e13))\n" % weights
    deck += ("bsaw raw_a 0 v = %g + 0.1*(%.12g*(%g*(time-%g) - floor(%g*(time-%g)+0.5))"
             " + v(cyc) - v(err))\n" % (vdd / 2, setting.ratio, FREF, RELEASE, FREF, RELEASE))
    deck += (".model logic_cosim d_cosim delay=100p simulation=\"ivlng\" "
             "sim_args=[\"%s\" \"+frac=%d\" \"+nint=%d\" \"+window_ps=%d\"]\n"
             % (build, setting.frac, NINT, window_ps))
    deck += (".model to_logic adc_bridge (in_low=%g in_high=%g rise_delay=1p fall_delay=1p)\n"
             % (vdd / 2, vdd / 2))
    deck += (".model from_logic dac_bridge (out_low=0 out_high=%g out_undef=%g "
             "t_rise=80p t_fall=80p)\n" % (vdd, vdd / 2))
    deck += "alogic_in [lrel raw_a] [d_start d_raw] to_logic\n"
    outputs = (errors[::-1] + ["l_q%d" % bit for bit in range(8, -1, -1)] + ["win", "divout"])
    digital = ["d_%s" % node for node in outputs]
    deck += "alogic [d_start d_raw] [%s] logic_cosim\n" % " ".join(digital)
    deck += "alogic_out [%s] [%s] from_logic\n" % (" ".join(digital), " ".join(outputs))
    deck += wire_loads(outputs)
    # the logic's buffers are left out here to save time: 200 ohm each instead
    for bit in range(9):
        deck += "rcode%d l_q%d q%d 200\n" % (bit, bit, bit)

    deck += preset_switches(setting, preset["vctrl"], "", "xlpf")
    body = ["save v(cyc) v(vctrl) v(divout) v(ref) i(vdda)",
            "tran %g %g 0 %g" % (SETTLE_STEP, setting.stop, SETTLE_STEP),
            "wrdata settle.txt v(cyc) v(vctrl) v(divout) v(ref) i(vdda)"]
    deck += control("\n".join(body))
    return deck


def settle_run(setting, preset, cvar):
    build = settle_model(setting)
    seconds = simulate(setting, "settle", settle_deck(setting, preset, cvar, build))
    table = spice.read_table(os.path.join(setting.folder, "settle.txt"),
                             ["time", "v(cyc)", "v(vctrl)", "v(divout)", "v(ref)", "i(vdda)"])
    t = table["time"]
    stop = t[-1]
    if stop < setting.stop * 0.999:
        raise BenchError("the settling run ended at %.3g s before %.3g s" % (stop, setting.stop))
    window = 1e-6

    def mean_freq(start, end):
        cycles = np.interp(end, t, table["v(cyc)"]) - np.interp(start, t, table["v(cyc)"])
        return setting.target + cycles / (end - start)

    freq = mean_freq(stop - window, stop)
    result = settling_figures(setting, t, table, freq, mean_freq(stop - window, stop - window / 2),
                              mean_freq(stop - window / 2, stop))
    result["table"] = table
    return result, seconds


# -----------------------------------------------------------------------------
# ten reference cycles on transistors, started near lock
# -----------------------------------------------------------------------------
def period_counts(t, vd, div_edges, code_bits, vdd):
    """VCO cycles in each divider period, and the ratio loaded at its first edge."""
    vco_edges = measure.rising_crossings(t, vd)
    counts, expected = [], []
    for start, end in zip(div_edges[:-1], div_edges[1:]):
        counts.append(int(np.count_nonzero((vco_edges > start) & (vco_edges <= end))))
        code = 0
        for bit, level in enumerate(code_bits):
            code |= int(np.interp(start - 50e-12, t, level) > vdd / 2) << bit
        expected.append(code)
    return np.array(counts), np.array(expected)


def ten_cycles(setting, preset, lock_delay):
    cycles = 11
    setting.stop = RELEASE + cycles / FREF + 2e-9
    # first divider edge about one ratio of VCO periods after release, with a
    # prescaler phase that moves it by up to 0.8 ns; aim it 1.2 ns behind the
    # lock point so that the error keeps its sign
    setting.phase = FIRST_EDGE_LATENCY - (lock_delay + 1.2e-9)
    table, seconds = closed_loop(setting, preset)
    t = table["time"]
    vdd = setting.vdd
    div_edges = measure.rising_crossings(t, table["v(divout)"], vdd / 2)
    if div_edges.size < 8:
        raise BenchError("the transistor run gave only %d divider edges" % div_edges.size)
    counts, expected = period_counts(t, table["vd"], div_edges,
                                     [table["v(n%d)" % bit] for bit in range(5)], vdd)
    ref_edges = measure.rising_crossings(t, table["v(ref)"], vdd / 2)
    first_ref = ref_edges[np.argmin(np.abs(ref_edges - div_edges[0]))]
    phase_error = div_edges[0] - first_ref - lock_delay
    early = measure.window_mean(t, table["v(vctrl)"], RELEASE - 1 / FREF, RELEASE)
    late = measure.window_mean(t, table["v(vctrl)"], t[-1] - 2 / FREF, t[-1])
    power = measure.mean_power(t, table["i(vdda)"], vdd, t[-1] - 8 / FREF, t[-1])
    return {"counts": counts, "expected": expected, "phase_error": phase_error,
            "correction": late - early, "power": power, "seconds": seconds,
            "table": table}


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
    axes[0].set_title("Lock transient, %.3f GHz, %s, schematic\n%s"
                      % (setting.target / 1e9, setting.corner, label), fontsize=10)
    for axis in axes:
        axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop bench of the PLL.")
    parser.add_argument("--channel", type=int, default=19)
    parser.add_argument("--behav", default="", help="blocks to swap for stand-ins (debugging)")
    parser.add_argument("--full", action="store_true",
                        help="settle the whole transistor deck in one run (over an hour)")
    parser.add_argument("--stop-us", type=float, default=3.0)
    parser.add_argument("--phase-ns", type=float, default=-1.75,
                        help="reference edge against the counter's release plus 10 ns")
    parser.add_argument("--plot", default="")
    parser.add_argument("--root", default="")
    args = parser.parse_args(argv)
    began = time.monotonic()
    figures = []
    try:
        setting = Setting(args)
        # parse as signoff's own decks do
        with open(os.path.join(setting.folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                         "set ngbehavior=hsa\n")
        with open(os.path.join(setting.folder, "kit_cells.spice"), "w") as handle:
            handle.write(spice.kit_cells(KIT_CELLS))
        preset = find_band(setting)
        log("band %d, vctrl preset %.3f V, Kvco %.1f MHz/V (%.0f s)"
            % (preset["band"], preset["vctrl"], preset["kvco"] / 1e6, preset["seconds"]))
        up, down, offset = pump_current(setting, preset["vctrl"])
        freq, impedance = filter_transimpedance(setting, preset["band"], preset["vctrl"])
        ugf, margin = measure.open_loop(freq, impedance, 0.5 * (up + down), preset["kvco"],
                                        setting.ratio)
        figures += [("band", "%d", preset["band"]),
                    ("vctrl_preset_v", "%.4f", preset["vctrl"]),
                    ("kvco_mhz_v", "%.2f", preset["kvco"] / 1e6),
                    ("icp_up_ua", "%.2f", up * 1e6), ("icp_down_ua", "%.2f", down * 1e6),
                    ("offset_ua", "%.2f", offset * 1e6),
                    ("ugf_mhz", "%.4f", ugf / 1e6), ("pm_deg", "%.2f", margin)]
        if args.full or setting.behav:
            table, seconds = closed_loop(setting, preset)
            result = judge(setting, table)
            if setting.plot:
                plot(setting, table["time"], table["vd"], table["v(vctrl)"], setting.plot,
                     label=("stand-ins: " + ", ".join(sorted(setting.behav))) if setting.behav
                     else "whole transistor deck")
            check_settled(result)
            power = result["power"]
            figures += [("loop_sim_s", "%.0f", seconds)]
        else:
            cvar = varactor_load(setting, preset["band"], preset["vctrl"])
            result, settle_seconds = settle_run(setting, preset, cvar)
            log("settling run: %.2f ppm, vctrl %.4f V, lock delay %.3f ns (%.0f s)"
                % (result["error_ppm"], result["vctrl"], result["delay"] * 1e9, settle_seconds))
            if setting.plot:
                table = result["table"]
                plot(setting, table["time"], None, table["v(vctrl)"], setting.plot,
                     cycles=table["v(cyc)"],
                     label="settling run: oscillator and dividers fitted, pump side on transistors")
            check_settled(result)
            locked = dict(preset, vctrl=result["vctrl"])
            run = ten_cycles(setting, locked, result["delay"])
            errors = int(np.count_nonzero(run["counts"] != run["expected"]))
            right_sign = bool(np.sign(run["correction"]) == np.sign(run["phase_error"]))
            figures += [("cvar_pf", "%.3f", cvar * 1e12),
                        ("settle_sim_s", "%.0f", settle_seconds),
                        ("count_mean", "%.4f", float(np.mean(run["counts"]))),
                        ("count_errors", "%d", errors),
                        ("phase_error_ns", "%.4f", run["phase_error"] * 1e9),
                        ("correction_mv", "%.3f", run["correction"] * 1e3),
                        ("correction_ok", "%d", int(right_sign)),
                        ("transistor_sim_s", "%.0f", run["seconds"])]
            if errors:
                raise BenchError("transistor run: %d divider periods of %d counted other than "
                                 "the ratio loaded (counts %s, ratios %s)"
                                 % (errors, run["counts"].size, run["counts"].tolist(),
                                    run["expected"].tolist()))
            if abs(run["phase_error"]) < 0.1e-9 or not right_sign:
                raise BenchError("transistor run: a phase error of %.3f ns moved vctrl by "
                                 "%.2f mV, not a clear correction of the right sign"
                                 % (run["phase_error"] * 1e9, run["correction"] * 1e3))
            power = run["power"]
    except (BenchError, spice.SimulationError, measure.MeasureError, OSError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        return 1
    figures += [("vctrl_locked_v", "%.4f", result["vctrl"]),
                ("lock_delay_ns", "%.4f", result["delay"] * 1e9),
                ("freq_ghz", "%.7f", result["freq"] / 1e9),
                ("freq_error_ppm", "%.3f", abs(result["error_ppm"])),
                ("freq_error_signed_ppm", "%.3f", result["error_ppm"]),
                ("power_mw", "%.3f", power * 1e3),
                ("wall_s", "%.0f", time.monotonic() - began)]
    for name, form, value in figures:
        print(("%s = " + form) % (name, value))
    return 0


def check_settled(result):
    # the modulator's residue moves half-microsecond means by 10 to 20 ppm
    if result["drift_ppm"] > 30 or result["drift_mv"] > 3:
        raise BenchError("the loop has not settled: halves of the last microsecond differ "
                         "by %.1f ppm and %.2f mV" % (result["drift_ppm"], result["drift_mv"]))


if __name__ == "__main__":
    sys.exit(main())
