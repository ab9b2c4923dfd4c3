# -----------------------------------------------------------------------------
# logic.py   Logic bench: pll_ctrl around the model, and its reset test
# -----------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import time

import numpy as np

from . import cputime

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
MODEL = os.path.join(ROOT, "model")
TESTS = os.path.join(ROOT, "tests", "logic")
CASES_DIR = os.path.join(ROOT, "tests", "cases")

PARAMS = os.path.join(CASES_DIR, "model_tt.params")
FLOOR_PARAMS = os.path.join(CASES_DIR, "logic_overlap_floor.params")
BANK_LOW_PARAMS = os.path.join(CASES_DIR, "logic_bank_low.params")
BANK_HIGH_PARAMS = os.path.join(CASES_DIR, "logic_bank_high.params")

RTL_MODULES = ("clock_gate", "sync2", "reset_sync", "div_count", "regs", "band_search",
               "lock_detect", "standby", "seq", "mash111", "pll_ctrl")

FRAC_ONE = 1 << 24
EDGE_OFFSET = 2.0e6        # channel either side of a band's centre (Hz)
EDGE_PHASES = 20
DITHER_WINDOWS = 1000
FLOOR_OVERLAP = 0.30       # share of a step by which neighbouring bands overlap
FLOOR_STEP = 0.5e6
FLOOR_SPAN = 2             # band steps crossed by the moving channel
BANK_SHIFT = 200.0e6       # bank moved off the channels for the failed searches (Hz)
CHANNEL_LOW = 2.402e9
CHANNEL_HIGH = 2.480e9
RESET_POINTS = ("power_up", "search", "lock")

BUILD_TIMEOUT_S = 1800
CASE_TIMEOUT_S = 600
RESET_TIMEOUT_S = 300


class BenchError(RuntimeError):
    pass


def log(message):
    print("logic: " + message, file=sys.stderr, flush=True)


# =============================================================================
# Parameter file
# =============================================================================
def read_params(path):
    """Keys the bench needs from a model parameter file: vmid, fref, vgrid and the bands."""
    if not os.path.isfile(path):
        raise BenchError("missing parameter file %s" % path)
    values = {}
    bands = {}
    vgrid = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            key, rest = words[0], words[1:]
            if key not in ("vgrid", "band", "vmid", "fref"):
                continue
            try:
                numbers = [float(word) for word in rest]
            except ValueError:
                raise BenchError("%s line %d: not a number in %r" % (path, number, line.strip()))
            if key == "vgrid":
                if not numbers or int(numbers[0]) != len(numbers) - 1:
                    raise BenchError("%s line %d: vgrid count does not match" % (path, number))
                vgrid = np.array(numbers[1:])
            elif key == "band":
                if len(numbers) < 2:
                    raise BenchError("%s line %d: band line too short" % (path, number))
                bands[int(numbers[0])] = np.array(numbers[1:])
            elif len(numbers) != 1:
                raise BenchError("%s line %d: %s needs one value" % (path, number, key))
            else:
                values[key] = numbers[0]
    for key in ("vmid", "fref"):
        if key not in values:
            raise BenchError("%s: no %s" % (path, key))
    if vgrid is None:
        raise BenchError("%s: no vgrid" % path)
    if sorted(bands) != list(range(32)):
        raise BenchError("%s: bands 0 to 31 are not all there" % path)
    for band, curve in bands.items():
        if len(curve) != len(vgrid):
            raise BenchError("%s: band %d has %d values for %d grid points"
                             % (path, band, len(curve), len(vgrid)))
    return {"vmid": values["vmid"], "fref": values["fref"], "vgrid": vgrid,
            "bands": np.array([bands[band] for band in range(32)])}


def centres(params):
    """Each band's frequency at vmid (Hz)."""
    return np.array([np.interp(params["vmid"], params["vgrid"], curve)
                     for curve in params["bands"]])


def ratio_register(freq, fref):
    """nint and frac for a frequency, frac rounded to 24 bits."""
    ratio = freq / fref
    nint = int(np.floor(ratio))
    frac = int(np.floor((ratio - nint) * FRAC_ONE + 0.5))
    if frac == FRAC_ONE:
        nint, frac = nint + 1, 0
    if not 21 <= nint <= 28:
        raise BenchError("ratio %.6f outside the counter's 21 to 28" % ratio)
    return nint, frac


def edge_setting(params):
    """Band nearest 2.44 GHz, and ratios EDGE_OFFSET below and above its centre."""
    centre = centres(params)
    band = int(np.argmin(np.abs(centre - 2.44e9)))
    below = ratio_register(centre[band] - EDGE_OFFSET, params["fref"])
    above = ratio_register(centre[band] + EDGE_OFFSET, params["fref"])
    return band, below, above


# =============================================================================
# Bank at the overlap floor
# =============================================================================
def floor_bands(params, overlap=FLOOR_OVERLAP):
    """Each band's curve scaled about vmid so that it spans (1 + overlap) steps over the grid."""
    centre = centres(params)
    steps = np.abs(np.gradient(centre))
    scaled = []
    for band, curve in enumerate(params["bands"]):
        span = abs(curve[-1] - curve[0])
        if span <= 0.0:
            raise BenchError("band %d does not tune" % band)
        factor = (1.0 + overlap) * steps[band] / span
        scaled.append(centre[band] + (curve - centre[band]) * factor)
    return np.array(scaled)


def write_bank_params(source, target, title, option, description, bands):
    """Copy of a parameter file with its band lines replaced."""
    lines = [
        "# " + "-" * 77,
        "# %s   %s" % (os.path.basename(target), title),
        "# " + "-" * 77,
        "# Generated by python3 -m pllsim.logic %s from %s." % (option, os.path.basename(source)),
    ]
    lines += ["# " + line for line in description]
    with open(source) as handle:
        text = [line.rstrip("\n") for line in handle]
    # the source's own header, banner aside, names the run that made it
    header = [line for line in text if line.startswith("#")]
    if len(header) >= 3 and header[0].startswith("# ---") and header[2].startswith("# ---"):
        header = header[3:]
    lines.append("# Source file's header:")
    lines += header
    body = [line for line in text if not line.startswith("#")]
    for line in body:
        words = line.split("#", 1)[0].split()
        if words and words[0] == "band":
            band = int(float(words[1]))
            line = "band        %-2d " % band + " ".join("%.6e" % value for value in bands[band])
        lines.append(line)
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_floor_params(source, target, overlap=FLOOR_OVERLAP):
    scaled = floor_bands(read_params(source), overlap)
    write_bank_params(source, target, "Bank at the %d %% overlap floor" % round(overlap * 100),
                      "--floor",
                      ["Every band's tuning is scaled about vmid to span %.2f of its step over"
                       % (1 + overlap), "the grid. All other lines are copied."], scaled)


# =============================================================================
# Bank moved off the channels
# =============================================================================
def shifted_bands(params, shift):
    """Every band's curve moved by shift (Hz)."""
    return params["bands"] + shift


def check_out_of_reach(params, shift):
    """The shifted bank must miss the channel it is meant to miss and reach the other."""
    bands = shifted_bands(params, shift)
    centre = np.array([np.interp(params["vmid"], params["vgrid"], curve) for curve in bands])
    if shift < 0:
        missed, kept = CHANNEL_HIGH, CHANNEL_LOW
        out = bands.max() < missed
    else:
        missed, kept = CHANNEL_LOW, CHANNEL_HIGH
        out = bands.min() > missed
    if not out:
        raise BenchError("a bank moved by %.0f MHz still reaches %.3f GHz"
                         % (shift * 1e-6, missed * 1e-9))
    if not centre.min() < kept < centre.max():
        raise BenchError("a bank moved by %.0f MHz does not reach %.3f GHz"
                         % (shift * 1e-6, kept * 1e-9))


def write_shifted_params(source, target, shift):
    params = read_params(source)
    check_out_of_reach(params, shift)
    side, channel = ("below", 39) if shift < 0 else ("above", 0)
    write_bank_params(source, target, "Bank moved %.0f MHz %s" % (abs(shift) * 1e-6,
                                                                  "down" if shift < 0 else "up"),
                      "--shift",
                      ["Every band's tuning is moved by %+.0f MHz, so every band lies %s"
                       % (shift * 1e-6, side),
                       "channel %d and the band search must fail there. All other lines are"
                       % channel, "copied."], shifted_bands(params, shift))


def floor_start(params):
    """Lowest channel of the sweep: a band centre near 2.44 GHz less half a step."""
    centre = centres(params)
    band = int(np.argmin(np.abs(centre - 2.44e9)))
    step = abs(centre[band - 1] - centre[band])
    return centre[band] - step / 2.0, int(round(FLOOR_SPAN * step / FLOOR_STEP))


# =============================================================================
# Simulator output
# =============================================================================
CASE_LINE = re.compile(r"^CASE (\S+) (PASS|FAIL)(?: (.*))?$")
RESET_LINE = re.compile(r"^RESET (\S+) unknowns = (\d+)$")


def parse_case(text, name, returncode):
    """(passed, reason) from one case run.

    A model check ($error) fails the case. A $fatal (a missing setting, a run
    past its cycle limit) means the case could not run.
    """
    results = []
    for line in text.splitlines():
        match = CASE_LINE.match(line.strip())
        if match:
            results.append(match)
    fatal = [line.strip() for line in text.splitlines() if "%Fatal" in line]
    if fatal:
        raise BenchError("case %s stopped: %s" % (name, fatal[0]))
    assertions = [line.strip() for line in text.splitlines()
                  if "%Error" in line and "Assertion failed" in line]
    if assertions:
        return False, "model assertion: " + assertions[0].split(": ", 2)[-1]
    if returncode != 0:
        raise BenchError("case %s exited with code %d: %s"
                         % (name, returncode, last_lines(text)))
    if len(results) != 1:
        raise BenchError("case %s printed %d result lines: %s"
                         % (name, len(results), last_lines(text)))
    match = results[0]
    if match.group(1) != name:
        raise BenchError("case %s reported as %s" % (name, match.group(1)))
    if match.group(2) == "PASS":
        if match.group(3):
            raise BenchError("case %s passed with a reason: %s" % (name, match.group(3)))
        return True, ""
    if not match.group(3):
        raise BenchError("case %s failed without a reason" % name)
    return False, match.group(3)


def parse_reset(text, returncode):
    """Unknown outputs at each reset point; every point must be there once."""
    if returncode != 0:
        raise BenchError("reset test exited with code %d: %s" % (returncode, last_lines(text)))
    counts = {}
    for line in text.splitlines():
        match = RESET_LINE.match(line.strip())
        if match:
            if match.group(1) in counts:
                raise BenchError("reset point %s reported twice" % match.group(1))
            counts[match.group(1)] = int(match.group(2))
    missing = [point for point in RESET_POINTS if point not in counts]
    extra = [point for point in counts if point not in RESET_POINTS]
    if missing or extra:
        raise BenchError("reset test points missing %s, unexpected %s: %s"
                         % (missing, extra, last_lines(text)))
    return counts


def last_lines(text, count=3):
    lines = [line for line in text.strip().splitlines() if line.strip()]
    return " | ".join(lines[-count:]) if lines else "no output"


# =============================================================================
# Runs
# =============================================================================
def run_command(command, folder, timeout, what):
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, timeout=timeout,
                                universal_newlines=True, errors="replace")
    except FileNotFoundError:
        raise BenchError("%s: %s is not installed" % (what, command[0]))
    except subprocess.TimeoutExpired:
        raise BenchError("%s timed out after %d s" % (what, timeout))
    return result


def rtl_files():
    paths = [os.path.join(RTL, name + ".sv") for name in RTL_MODULES]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError("missing file " + path)
    return paths


def build_cases(folder):
    for path in (os.path.join(MODEL, "pll_model.sv"), os.path.join(MODEL, "pll_analog.sv"),
                 os.path.join(TESTS, "logic_tb.sv")):
        if not os.path.isfile(path):
            raise BenchError("missing file " + path)
    objects = os.path.join(folder, "cases_obj")
    if os.path.exists(objects):
        shutil.rmtree(objects)
    command = ["verilator", "--binary", "--timing", "-O3", "-j", "1", "-Wno-fatal",
               "-y", RTL, "-y", MODEL, os.path.join(TESTS, "logic_tb.sv"),
               "--top-module", "logic_tb", "--Mdir", objects, "-o", "logic_tb"]
    result = run_command(command, folder, BUILD_TIMEOUT_S, "Verilator build")
    with open(os.path.join(folder, "cases_build.log"), "w") as handle:
        handle.write(result.stdout)
    binary = os.path.join(objects, "logic_tb")
    if result.returncode != 0 or not os.path.isfile(binary):
        raise BenchError("Verilator build failed with code %d: %s"
                         % (result.returncode, last_lines(result.stdout)))
    return binary


def case_list(params, floor_params, low_params, high_params):
    """Case names and their extra plusargs."""
    band, below, above = edge_setting(params)
    start, steps = floor_start(floor_params)
    common = ["+params=%s" % PARAMS, "+vmid=%.6g" % params["vmid"]]
    cases = [(name, common) for name in (
        "cold_ch0", "cold_ch19", "cold_ch39", "channel_change", "standby_wake")]
    cases.append(("no_band_high", ["+params=%s" % BANK_LOW_PARAMS,
                                   "+vmid=%.6g" % low_params["vmid"]]))
    cases.append(("no_band_low", ["+params=%s" % BANK_HIGH_PARAMS,
                                  "+vmid=%.6g" % high_params["vmid"]]))
    cases.append(("band_edge", common + [
        "+edge_nint_a=%d" % below[0], "+edge_frac_a=%d" % below[1],
        "+edge_nint_b=%d" % above[0], "+edge_frac_b=%d" % above[1],
        "+edge_band=%d" % band, "+phases=%d" % EDGE_PHASES]))
    cases.append(("band_override", common + ["+edge_band=%d" % band]))
    cases.append(("override_clear", common))
    cases += [(name, common) for name in (
        "bytes_apart", "standby_in_search", "writes_in_standby", "writes_before_start")]
    cases.append(("dither_windows", common + ["+windows=%d" % DITHER_WINDOWS]))
    cases.append(("overlap_floor", ["+params=%s" % FLOOR_PARAMS,
                                    "+vmid=%.6g" % floor_params["vmid"],
                                    "+floor_start_hz=%.9g" % start,
                                    "+floor_steps=%d" % (steps + 1)]))
    cases += [(name, common) for name in (
        "refused_nint25", "refused_nint23", "refused_nint20", "refused_nint31",
        "commit_in_final_compare")]
    return cases


def run_cases(binary, folder, cases):
    failures = 0
    for name, extra in cases:
        began = time.time()
        command = [binary, "+verilator+rand+reset+1", "+case=%s" % name] + extra
        result = run_command(command, folder, CASE_TIMEOUT_S, "case " + name)
        with open(os.path.join(folder, "case_%s.log" % name), "w") as handle:
            handle.write(result.stdout)
        passed, reason = parse_case(result.stdout, name, result.returncode)
        if passed:
            print("%s PASS" % name, flush=True)
        else:
            failures += 1
            print("%s FAIL %s" % (name, reason), flush=True)
        log("case %s took %.1f s" % (name, time.time() - began))
    return failures


def run_reset(folder):
    for path in (os.path.join(TESTS, "reset_tb.sv"), os.path.join(TESTS, "plant.sv")):
        if not os.path.isfile(path):
            raise BenchError("missing file " + path)
    image = os.path.join(folder, "reset_tb.vvp")
    command = ["iverilog", "-g2012", "-o", image] + rtl_files() + [
        os.path.join(TESTS, "plant.sv"), os.path.join(TESTS, "reset_tb.sv")]
    result = run_command(command, folder, RESET_TIMEOUT_S, "Icarus build")
    if result.returncode != 0 or not os.path.isfile(image):
        raise BenchError("Icarus build failed with code %d: %s"
                         % (result.returncode, last_lines(result.stdout)))
    result = run_command(["vvp", "-n", image], folder, RESET_TIMEOUT_S, "reset test")
    with open(os.path.join(folder, "reset.log"), "w") as handle:
        handle.write(result.stdout)
    counts = parse_reset(result.stdout, result.returncode)
    for point in RESET_POINTS:
        print("reset %s: %d unknown outputs" % (point, counts[point]), flush=True)
    return sum(counts.values())


# =============================================================================
# Main
# =============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench of pll_ctrl")
    parser.add_argument("--floor", action="store_true",
                        help="write the overlap-floor parameter file and stop")
    parser.add_argument("--shift", action="store_true",
                        help="write the parameter files of the shifted banks and stop")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args(argv)

    began = time.time()
    try:
        if args.floor:
            write_floor_params(PARAMS, FLOOR_PARAMS)
            log("wrote " + FLOOR_PARAMS)
            return 0
        if args.shift:
            write_shifted_params(PARAMS, BANK_LOW_PARAMS, -BANK_SHIFT)
            write_shifted_params(PARAMS, BANK_HIGH_PARAMS, BANK_SHIFT)
            log("wrote %s and %s" % (BANK_LOW_PARAMS, BANK_HIGH_PARAMS))
            return 0
        folder = os.path.abspath(os.environ.get("SIGNOFF_DIR")
                                 or os.path.join(ROOT, "build", "logic"))
        os.makedirs(folder, exist_ok=True)
        params = read_params(PARAMS)
        floor_params = read_params(FLOOR_PARAMS)
        low_params = read_params(BANK_LOW_PARAMS)
        high_params = read_params(BANK_HIGH_PARAMS)
        cases = case_list(params, floor_params, low_params, high_params)
        if args.case:
            unknown = [name for name in args.case if name not in dict(cases)]
            if unknown:
                raise BenchError("unknown case " + ", ".join(unknown))
            cases = [case for case in cases if case[0] in args.case]

        unknowns = run_reset(folder)
        binary = build_cases(folder)
        log("Verilator build done at %.0f s" % (time.time() - began))
        failures = run_cases(binary, folder, cases)
    except BenchError as error:
        log("error: %s" % error)
        return 1

    print("failures = %d" % failures)
    print("reset_unknowns = %d" % unknowns)
    print("wall_s = %.0f" % (time.time() - began))
    print("cpu_s = %.0f" % cputime.seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
