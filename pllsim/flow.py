# -----------------------------------------------------------------------------
# flow.py   Flow bench: routed logic's slack, routing and power
# -----------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
import time

from . import cputime
from . import plain_names

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR = os.path.join(ROOT, "flow")
RUN_SCRIPT = os.path.join(FLOW_DIR, "run.sh")
STA_SCRIPT = os.path.join(FLOW_DIR, "sta.tcl")
SDC_FILE = os.path.join(FLOW_DIR, "constraint.sdc")
ACTIVITY_TB = os.path.join(FLOW_DIR, "lock_activity_tb.sv")

DESIGN_PATH = os.path.join("sky130hd", "pll_ctrl", "base")
LIB_NAMES = {
    "slow":    "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast":    "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
TIMING_CORNERS = ("slow", "fast")

FLOW_TIMEOUT_S = 1500
STA_TIMEOUT_S = 300
SIM_TIMEOUT_S = 900

# Workload of the power figure
ACTIVITY_CYCLES = 2000
ACTIVITY_CORNER = "fast"
ACTIVITY_SCOPE = "lock_activity_tb/dut"
ANNOTATED_MIN_PCT = 99.0
WORKLOAD = ("pll_ctrl in lock on channel 19 (nint 24, frac 0x666666), clk_ref and clk_div at "
            "100 MHz, modulator running, band held by the override, lock detector counting; "
            "%d reference cycles of a gate-level Icarus run of the routed netlist with the "
            "%s SDF" % (ACTIVITY_CYCLES, ACTIVITY_CORNER))


class BenchError(RuntimeError):
    pass


def log(message):
    print("flow: " + message, file=sys.stderr, flush=True)


# =============================================================================
# Report parsing
# =============================================================================
CORNER_LINE = re.compile(r"^corner (\S+)$")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")
CELLS_LINE = re.compile(r"^cells (\d+)$")
VIOLATION_LINE = re.compile(r"^\s*violation type:", re.IGNORECASE)
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError("%s: not a number: %r" % (what, text))
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError("%s: no finite value (%s)" % (what, text))
    return value


def parse_slack(text):
    """{corner: {"max": ns, "min": ns}} from the STA log of one or more corners."""
    slacks = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        match = CORNER_LINE.match(line)
        if match:
            corner = match.group(1)
            if corner in slacks:
                raise BenchError("corner %s reported twice" % corner)
            slacks[corner] = {}
            continue
        if line.startswith("worst slack"):
            match = SLACK_LINE.match(line)
            if not match:
                raise BenchError("unparsed slack line: %r" % line)
            if corner is None:
                raise BenchError("slack before any corner: %r" % line)
            side = match.group(1)
            if side in slacks[corner]:
                raise BenchError("%s slack of corner %s reported twice" % (side, corner))
            slacks[corner][side] = parse_number(match.group(2), "%s %s slack" % (corner, side))
    return slacks


def worst_slack(slacks, side, corners=TIMING_CORNERS):
    """Least slack of one side (max: setup, min: hold) over the corners, each required."""
    values = []
    for corner in corners:
        if corner not in slacks or side not in slacks[corner]:
            raise BenchError("no %s slack at corner %s" % (side, corner))
        values.append(slacks[corner][side])
    return min(values)


def parse_power(text):
    """Total power in W from report_power, which must hold exactly one total."""
    totals = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Total"):
            match = POWER_TOTAL.match(line)
            if not match:
                raise BenchError("unparsed power line: %r" % line)
            internal, switching, leakage, total = [
                parse_number(word, "power") for word in match.groups()]
            if abs(internal + switching + leakage - total) > 1e-3 * max(abs(total), 1e-12):
                raise BenchError("power parts do not add up: %r" % line)
            totals.append(total)
    if len(totals) != 1:
        raise BenchError("power report holds %d totals" % len(totals))
    if totals[0] <= 0.0:
        raise BenchError("power total is not positive: %g" % totals[0])
    return totals[0]


POWER_GROUPS = {"Sequential": "sequential", "Combinational": "combinational", "Clock": "clock"}
POWER_GROUP = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")
ANNOTATION_LINE = re.compile(r"^(\w[\w ]*?)\s+(\d+)$")
ACTIVITY_LINE = re.compile(r"^ACTIVITY (\w+) = (\d+)$")


def parse_power_groups(text):
    """Total power in W of the sequential, combinational and clock groups."""
    groups = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in POWER_GROUPS:
            continue
        match = POWER_GROUP.match(line.strip())
        if not match:
            raise BenchError("unparsed power line: %r" % line.strip())
        name = POWER_GROUPS[match.group(1)]
        if name in groups:
            raise BenchError("power group %s reported twice" % name)
        groups[name] = parse_number(match.group(5), "%s power" % name)
    for name in POWER_GROUPS.values():
        if name not in groups:
            raise BenchError("power report has no %s group" % name)
    return groups


def parse_annotation(text):
    """Share in percent of the pins whose activity the VCD gave."""
    lines = text.splitlines()
    try:
        begin = [line.strip() for line in lines].index("annotation begin")
        end = [line.strip() for line in lines].index("annotation end")
    except ValueError:
        raise BenchError("no activity annotation report")
    counts = {}
    for line in lines[begin + 1:end]:
        line = line.strip()
        if not line:
            continue
        match = ANNOTATION_LINE.match(line)
        if not match:
            raise BenchError("unparsed annotation line: %r" % line)
        if match.group(1) in counts:
            raise BenchError("annotation source %s reported twice" % match.group(1))
        counts[match.group(1)] = int(match.group(2))
    if "vcd" not in counts or "unannotated" not in counts:
        raise BenchError("annotation report lacks the vcd or unannotated count")
    total = sum(counts.values())
    if total == 0:
        raise BenchError("annotation report counts no pins")
    return 100.0 * counts["vcd"] / total


def parse_activity(text, cycles):
    """Checks the activity run's summary: every recorded cycle locked and known."""
    found = {}
    for line in text.splitlines():
        if line.startswith("ACTIVITY") and "=" in line:
            match = ACTIVITY_LINE.match(line.strip())
            if not match:
                raise BenchError("unparsed activity line: %r" % line.strip())
            found[match.group(1)] = int(match.group(2))
    for name in ("cycles", "unlocked_cycles", "unknown_cycles"):
        if name not in found:
            raise BenchError("activity run gives no %s" % name)
    if found["cycles"] != cycles:
        raise BenchError("activity run recorded %d cycles, not %d" % (found["cycles"], cycles))
    if found["unlocked_cycles"] or found["unknown_cycles"]:
        raise BenchError("activity run left lock in %d cycles and has %d unknown"
                         % (found["unlocked_cycles"], found["unknown_cycles"]))
    return found["cycles"]


def parse_cells(text):
    counts = [int(match.group(1)) for match in
              (CELLS_LINE.match(line.strip()) for line in text.splitlines()) if match]
    if not counts:
        raise BenchError("no cell count")
    return counts[-1]


def parse_drc(report_text, route_log):
    """Violations after detailed routing: the DRC report's entries, which must
    agree with the router's own last count."""
    entries = sum(1 for line in report_text.splitlines() if VIOLATION_LINE.match(line))
    if entries == 0 and report_text.strip():
        raise BenchError("DRC report holds text but no violation entries")
    counts = [int(match.group(1)) for match in
              (ROUTE_COUNT.search(line) for line in route_log.splitlines()) if match]
    if "Complete detail routing" not in route_log:
        raise BenchError("route log does not show a completed detailed routing")
    if not counts:
        raise BenchError("route log gives no violation count")
    if counts[-1] != entries:
        raise BenchError("DRC report lists %d violations, the router counted %d"
                         % (entries, counts[-1]))
    return entries


def parse_metrics(text):
    """Core area (um2) and standard-cell count from the flow's final metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise BenchError("final metrics are not JSON: %s" % error)
    found = {}
    for key, name in (("finish__design__core__area", "core_area_um2"),
                      ("finish__design__instance__count__stdcell", "stdcells")):
        if key not in metrics:
            raise BenchError("final metrics have no %s" % key)
        found[name] = parse_number(str(metrics[key]), key)
    return found


# Stages of the stock flow, by the prefix of their log names
STAGES = (("synth", "1_"), ("floorplan", "2_"), ("place", "3_"), ("cts", "4_"),
          ("grt", "5_1_"), ("route", "5_2_"), ("finish", ("5_3_", "6_")))
ELAPSED_LINE = re.compile(r"Elapsed time: ([\d:.]+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+) ")


def parse_clock(text):
    """Seconds of an [h:]min:sec reading."""
    words = text.split(":")
    if not 2 <= len(words) <= 3:
        raise BenchError("unparsed elapsed time: %r" % text)
    seconds = 0.0
    for word in words:
        seconds = 60.0 * seconds + parse_number(word, "elapsed time")
    return seconds


def parse_step_time(text, what):
    """(wall, cpu) seconds of one flow step from its log's closing line."""
    found = [match for match in
             (ELAPSED_LINE.search(line) for line in text.splitlines()) if match]
    if len(found) != 1:
        raise BenchError("%s: %d elapsed-time lines, not 1" % (what, len(found)))
    wall = parse_clock(found[0].group(1))
    cpu = (parse_number(found[0].group(2), what + " user time")
           + parse_number(found[0].group(3), what + " system time"))
    return wall, cpu


def stage_times(logs):
    """{stage: (wall, cpu)} seconds, summed over the logs of each stage."""
    if not os.path.isdir(logs):
        raise BenchError("missing log folder " + logs)
    names = sorted(name for name in os.listdir(logs) if name.endswith(".log"))
    times = {}
    for stage, prefixes in STAGES:
        own = [name for name in names if name.startswith(prefixes)]
        if not own:
            raise BenchError("no log of the %s stage in %s" % (stage, logs))
        wall = cpu = 0.0
        for name in own:
            step_wall, step_cpu = parse_step_time(read_text(os.path.join(logs, name)), name)
            wall += step_wall
            cpu += step_cpu
        times[stage] = (wall, cpu)
    return times


# =============================================================================
# Runs
# =============================================================================
def read_text(path):
    if not os.path.isfile(path):
        raise BenchError("missing file " + path)
    with open(path, errors="replace") as handle:
        return handle.read()


class StepClock:
    """Wall and child CPU seconds of the bench's own steps."""

    def __init__(self):
        self.times = {}

    def start(self):
        return time.time(), child_cpu()

    def add(self, name, started):
        wall, cpu = self.times.get(name, (0.0, 0.0))
        now, used = self.start()
        self.times[name] = (wall + now - started[0], cpu + used - started[1])


child_cpu = cputime.children

def run_command(command, folder, timeout, what, logname, env=None):
    logpath = os.path.join(folder, logname)
    try:
        with open(logpath, "w") as handle:
            result = subprocess.run(command, cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout, env=env)
    except FileNotFoundError:
        raise BenchError("%s: %s is not installed" % (what, command[0]))
    except subprocess.TimeoutExpired:
        raise BenchError("%s timed out after %d s" % (what, timeout))
    text = read_text(logpath)
    if result.returncode != 0:
        lines = [line for line in text.strip().splitlines() if line.strip()]
        raise BenchError("%s exited with code %d: %s"
                         % (what, result.returncode, " | ".join(lines[-3:])))
    return text


def library(corner):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    path = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", LIB_NAMES[corner])
    if not os.path.isfile(path):
        raise BenchError("missing Liberty " + path)
    return path


def rename_vcd(source, target, names):
    """VCD copy whose scope and signal names are the netlist's own again."""
    with open(source, errors="replace") as reader, open(target, "w") as writer:
        header = True
        for line in reader:
            if header:
                if line.startswith("$scope") or line.startswith("$var"):
                    words = line.split()
                    index = 2 if words[0] == "$scope" else 4
                    if len(words) <= index:
                        raise BenchError("unparsed VCD line: %r" % line.strip())
                    words[index] = names.get(words[index], words[index])
                    line = " ".join(words) + "\n"
                elif line.startswith("$enddefinitions"):
                    header = False
            writer.write(line)
    if header:
        raise BenchError("VCD %s has no end of definitions" % source)


def run_activity(work, clock):
    """Lock run of the routed netlist; returns the VCD path in netlist names."""
    results = os.path.join(work, "results", DESIGN_PATH)
    folder = os.path.join(work, "activity")
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(results, "6_final.v")
    sdf = os.path.join(results, "6_final_%s.sdf" % ACTIVITY_CORNER)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    models = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    for path in (netlist, sdf, ACTIVITY_TB, os.path.join(models, "primitives.v"),
                 os.path.join(models, "sky130_fd_sc_hd.v")):
        if not os.path.isfile(path):
            raise BenchError("missing file " + path)

    # Icarus loses interconnect delays on escaped names, so it runs on
    # plain-named copies and the VCD is given the netlist's names back.
    started = clock.start()
    netlist_text = read_text(netlist)
    with open(os.path.join(folder, "netlist.v"), "w") as handle:
        handle.write(plain_names.netlist_copy(netlist_text))
    with open(os.path.join(folder, "delays.sdf"), "w") as handle:
        handle.write(plain_names.sdf_copy(read_text(sdf)))
    names = {plain_names.plain(name): name for name in re.findall(r"\\(\S+)", netlist_text)}

    run_command(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-Tmax",
                 "-s", "lock_activity_tb", "-o", "tb.vvp",
                 os.path.join(models, "primitives.v"), os.path.join(models, "sky130_fd_sc_hd.v"),
                 "netlist.v", ACTIVITY_TB], folder, SIM_TIMEOUT_S, "iverilog", "build.log")
    text = run_command(["vvp", "-n", "tb.vvp", "+sdf=delays.sdf", "+vcd=lock_plain.vcd",
                        "+cycles=%d" % ACTIVITY_CYCLES], folder, SIM_TIMEOUT_S,
                       "activity run", "run.log")
    if "SDF ERROR" in text:
        raise BenchError("activity run: SDF errors, see %s" % os.path.join(folder, "run.log"))
    parse_activity(text, ACTIVITY_CYCLES)

    vcd = os.path.join(folder, "lock.vcd")
    rename_vcd(os.path.join(folder, "lock_plain.vcd"), vcd, names)
    os.remove(os.path.join(folder, "lock_plain.vcd"))
    clock.add("activity", started)
    return vcd


def run_sta(work, corner, clock, vcd=None):
    results = os.path.join(work, "results", DESIGN_PATH)
    env = dict(os.environ)
    env.update({
        "STA_CORNER":  corner,
        "STA_LIB":     library(corner),
        "STA_NETLIST": os.path.join(results, "6_final.v"),
        "STA_SPEF":    os.path.join(results, "6_final.spef"),
        "STA_SDC":     SDC_FILE,
        "STA_SDF":     os.path.join(results, "6_final_%s.sdf" % corner),
    })
    if corner == "typical":
        if vcd is None:
            raise BenchError("power at typical needs the lock activity")
        env.update({"STA_VCD": vcd, "STA_VCD_SCOPE": ACTIVITY_SCOPE})
    for key in ("STA_NETLIST", "STA_SPEF"):
        if not os.path.isfile(env[key]):
            raise BenchError("missing flow result " + env[key])
    started = clock.start()
    text = run_command(["sta", "-no_init", "-exit", STA_SCRIPT], work, STA_TIMEOUT_S,
                       "sta at " + corner, "sta_%s.log" % corner, env)
    clock.add("sta", started)
    if "Error" in text:
        line = next(line for line in text.splitlines() if "Error" in line)
        raise BenchError("sta at %s: %s" % (corner, line.strip()))
    return text


def run_flow(work, timeout):
    return run_command([RUN_SCRIPT, work, "finish"], work, timeout, "flow", "flow.log")


def figures(work, clock):
    """Every figure of the bench from a finished flow in work."""
    reports = os.path.join(work, "reports", DESIGN_PATH)
    logs = os.path.join(work, "logs", DESIGN_PATH)

    slacks = {}
    for corner in TIMING_CORNERS:
        found = parse_slack(run_sta(work, corner, clock))
        if list(found) != [corner]:
            raise BenchError("sta at %s reported corners %s" % (corner, list(found)))
        slacks.update(found)
    log("power workload: " + WORKLOAD)
    typical = run_sta(work, "typical", clock, run_activity(work, clock))
    metrics = parse_metrics(read_text(os.path.join(logs, "6_report.json")))

    values = {}
    for corner in TIMING_CORNERS:
        values["setup_slack_%s_ns" % corner] = worst_slack(slacks, "max", [corner])
        values["hold_slack_%s_ns" % corner] = worst_slack(slacks, "min", [corner])
    values["setup_slack_ns"] = worst_slack(slacks, "max")
    values["hold_slack_ns"] = worst_slack(slacks, "min")
    values["drc_violations"] = parse_drc(read_text(os.path.join(reports, "5_route_drc.rpt")),
                                         read_text(os.path.join(logs, "5_2_route.log")))
    values["power_mw"] = parse_power(typical) * 1e3
    for name, watts in parse_power_groups(typical).items():
        values["power_%s_mw" % name] = watts * 1e3
    values["power_annotated_pct"] = parse_annotation(typical)
    if values["power_annotated_pct"] < ANNOTATED_MIN_PCT:
        raise BenchError("the lock run annotates only %.1f %% of the pins"
                         % values["power_annotated_pct"])
    values["activity_cycles"] = ACTIVITY_CYCLES
    values["cells"] = parse_cells(typical)
    values["core_area_um2"] = metrics["core_area_um2"]
    for stage, (wall, cpu) in stage_times(logs).items():
        values["%s_s" % stage] = wall
        values["%s_cpu_s" % stage] = cpu
    for step in ("activity", "sta"):
        values["%s_s" % step], values["%s_cpu_s" % step] = clock.times[step]
    return values


FORMATS = (
    ("setup_slack_ns", "%.3f"), ("hold_slack_ns", "%.3f"), ("drc_violations", "%d"),
    ("power_mw", "%.3f"), ("power_sequential_mw", "%.3f"), ("power_combinational_mw", "%.3f"),
    ("power_clock_mw", "%.3f"), ("power_annotated_pct", "%.1f"), ("activity_cycles", "%d"),
    ("setup_slack_slow_ns", "%.3f"), ("setup_slack_fast_ns", "%.3f"),
    ("hold_slack_slow_ns", "%.3f"), ("hold_slack_fast_ns", "%.3f"), ("cells", "%d"),
    ("core_area_um2", "%.0f"),
) + tuple(("%s%s" % (step, unit), "%.1f")
          for step in [stage for stage, _ in STAGES] + ["activity", "sta"]
          for unit in ("_s", "_cpu_s"))


# =============================================================================
# Main
# =============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Stock flow bench of pll_ctrl")
    parser.add_argument("--reuse", metavar="WORK",
                        help="read the figures of a finished flow in WORK without running it")
    parser.add_argument("--timeout", type=int, default=FLOW_TIMEOUT_S,
                        help="flow time-out in seconds")
    args = parser.parse_args(argv)

    began = time.time()
    clock = StepClock()
    try:
        if args.reuse:
            work = os.path.abspath(args.reuse)
        else:
            work = os.path.abspath(os.environ.get("SIGNOFF_DIR")
                                   or os.path.join(ROOT, "build", "flow"))
            os.makedirs(work, exist_ok=True)
            started = clock.start()
            run_flow(work, args.timeout)
            clock.add("flow", started)
            log("flow done at %.0f s" % (time.time() - began))
        values = figures(work, clock)
    except BenchError as error:
        log("error: %s" % error)
        return 1

    for name, form in FORMATS:
        print(("%s = " + form) % (name, values[name]))
    if "flow" in clock.times:
        print("flow_s = %.0f" % clock.times["flow"][0])
        print("flow_cpu_s = %.0f" % clock.times["flow"][1])
    print("wall_s = %.0f" % (time.time() - began))
    print("cpu_s = %.0f" % child_cpu())
    return 0


if __name__ == "__main__":
    sys.exit(main())
