# -----------------------------------------------------------------------------
# plots.py   Datasheet plots from bench logs
# -----------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

LINE = re.compile(r"^f_(lo|mid|hi)_b(\d\d) = (\S+)\s*$")
CHANNELS = (2.402, 2.480)
NINT = 24
FRAC_BITS = 24
BAND_JUMP = 3e6                # smallest frequency step taken as a band change (Hz)
PARKED = 2e-3                  # vctrl steadier than this across a band change (V)


class PlotError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# tuning of every band
# -----------------------------------------------------------------------------
def tuning_points(text):
    """Per-band frequencies (GHz) at vctrl 0.4 V, 0.9 V and vdd - 0.4 V from a vco_bank log."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found[(int(match.group(2)), match.group(1))] = float(match.group(3))
    bands = sorted({band for band, _ in found})
    if not bands:
        raise PlotError("no f_lo/f_mid/f_hi lines in the log")
    table = []
    for band in bands:
        try:
            table.append([found[(band, key)] for key in ("lo", "mid", "hi")])
        except KeyError:
            raise PlotError("band %d lacks a point" % band)
    return np.array(bands), np.array(table)


def corner_supplies(path):
    """Supply of every corner in the limits file."""
    import tomllib
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    supplies = {corner["name"]: float(corner["vdd"]) for corner in limits.get("corner", [])}
    if not supplies:
        raise PlotError("no corners in " + path)
    return supplies


def tuning(runs, png_path, supplies):
    """One panel a corner; runs is a list of (corner, vco_bank log)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(runs), sharey=True, figsize=(3 * len(runs) + 1, 4))
    axes = np.atleast_1d(axes)
    for axis, (corner, log_path) in zip(axes, runs):
        if corner not in supplies:
            raise PlotError("unknown corner " + corner)
        with open(log_path) as handle:
            bands, table = tuning_points(handle.read())
        volts = [0.4, 0.9, supplies[corner] - 0.4]
        for band, row in zip(bands, table):
            axis.plot(volts, row, lw=0.8, color="C0" if band % 2 else "C1")
        axis.axhspan(*CHANNELS, color="0.85", zorder=0)
        axis.set_title("%s, %.2f V" % (corner, supplies[corner]), fontsize=10)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    figure.suptitle("Tuning of the 32 bands, schematic (vco_bank); grey: channels", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)
    plt.close(figure)


# -----------------------------------------------------------------------------
# cold lock of the model
# -----------------------------------------------------------------------------
def relock_records(text):
    """Reference-edge records, events and settings of a model relock log."""
    settings, events, rows = {}, [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "S" and len(words) == 3:
                settings[words[1]] = words[2]
            elif words[0] == "E" and len(words) == 4:
                events.append((words[1], float(words[2]), float(words[3])))
            elif words[0] == "R" and len(words) == 5:
                rows.append([float(word) for word in words[1:]])
            elif words[0] not in ("D",):
                raise ValueError
        except ValueError:
            raise PlotError("line %d of the log is not a record: %s" % (number, line[:60]))
    if settings.get("scenario") != "relock":
        raise PlotError("the log is not of the relock scenario")
    if len(rows) < 100:
        raise PlotError("the log holds %d reference edges" % len(rows))
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError("reference edges out of order")
    return settings, events, table


def cold_lock_marks(settings, events, table):
    """Per-cycle frequency, band changes, loop closing and lock of the cold start."""
    times = {name: when for name, when, _ in reversed(events)}
    for name in ("run", "cold_end"):
        if name not in times:
            raise PlotError("the log has no %s event" % name)
    start, end = times["run"], times["cold_end"]
    t, phase, vctrl, lock = table.T
    freq = np.diff(phase) / np.diff(t)
    middle = t[1:]
    running = (middle > start) & (middle <= end + 10e-6)
    if np.count_nonzero(running) < 10:
        raise PlotError("too few reference edges between run and lock")
    target = (NINT + int(settings["frac"]) / 2 ** FRAC_BITS) * float(settings["fref"])

    # the oscillator's start-up is not a band change
    running_both = (freq[:-1] > 0.8 * target) & (freq[1:] > 0.8 * target)
    jumps = np.nonzero((np.abs(np.diff(freq)) > BAND_JUMP) & (np.abs(np.diff(vctrl[1:])) < PARKED)
                       & running_both)[0] + 1
    changes = [middle[index] for index in jumps if start < middle[index] <= end]
    locked = t[(lock > 0.5) & (t > start)]
    if not locked.size:
        raise PlotError("lock never asserted after run")
    parked = vctrl[np.argmin(np.abs(t - start))]
    moved = t[(t > start) & (np.abs(vctrl - parked) > 5e-3)]
    return {"start": start, "end": end, "time": middle[running], "freq": freq[running],
            "vctrl_time": t[(t > start) & (t <= end + 10e-6)],
            "vctrl": vctrl[(t > start) & (t <= end + 10e-6)], "changes": changes,
            "lock": float(locked[0]), "closed": float(moved[0]) if moved.size else None,
            "target": target}


def cold_lock(log_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from . import modelsim
    with open(log_path) as handle:
        settings, events, table = relock_records(handle.read())
    marks = cold_lock_marks(settings, events, table)
    start = marks["start"]

    # settled time as the model bench measures it
    try:
        marks["settled"] = start + modelsim.measure_relock(modelsim.parse_log(log_path))[
            "coldlock_us"] * 1e-6
    except modelsim.ModelError as error:
        raise PlotError(str(error))

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    axes[0].plot((marks["time"] - start) * 1e6, marks["freq"] / 1e9, lw=0.8)
    axes[0].axhline(marks["target"] / 1e9, color="0.5", lw=0.6, ls="--")
    axes[0].set_ylim(marks["target"] / 1e9 - 0.12, marks["target"] / 1e9 + 0.12)
    axes[0].set_ylabel("VCO frequency (GHz)\nper reference cycle")
    axes[1].plot((marks["vctrl_time"] - start) * 1e6, marks["vctrl"], lw=0.8, color="C2")
    axes[1].set_ylabel("vctrl (V)")
    axes[1].set_xlabel("time after the run bit (us)")
    for axis in axes:
        for when in marks["changes"]:
            axis.axvline((when - start) * 1e6, color="C1", lw=0.6, ls=":")
        if marks["closed"] is not None:
            axis.axvline((marks["closed"] - start) * 1e6, color="C3", lw=0.8, ls="--")
        axis.axvline((marks["settled"] - start) * 1e6, color="C4", lw=0.8, ls="-.")
        axis.axvline((marks["lock"] - start) * 1e6, color="k", lw=0.8)
        axis.grid(True, lw=0.3)
    axes[0].set_title("Cold start with band search, channel %s, %s, model\n"
                      "dotted: band changes, dashed: loop closed, dash-dot: within 10 ppm,\n"
                      "solid: lock bit"
                      % (settings.get("channel", "?"), settings.get("corner", "?")), fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)
    plt.close(figure)
    return marks


# -----------------------------------------------------------------------------
# command line
# -----------------------------------------------------------------------------
USAGE = ("usage: python3 -m pllsim.plots tuning PNG CORNER=VCO_BANK_LOG ...\n"
         "       python3 -m pllsim.plots coldlock MODEL_RELOCK_LOG PNG")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) >= 3 and argv[0] == "tuning":
            runs = [item.split("=", 1) for item in argv[2:]]
            if any(len(run) != 2 for run in runs):
                raise PlotError("give each log as CORNER=PATH")
            root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
            supplies = corner_supplies(os.path.join(root, "signoff", "pll.limits.toml"))
            tuning(runs, argv[1], supplies)
        elif len(argv) == 3 and argv[0] == "coldlock":
            marks = cold_lock(argv[1], argv[2])
            start = marks["start"]
            print("after the run bit: band changes %d, last at %.2f us, loop closed %.2f us, "
                  "within 10 ppm %.2f us, lock bit %.2f us"
                  % (len(marks["changes"]), (max(marks["changes"] or [start]) - start) * 1e6,
                     ((marks["closed"] or start) - start) * 1e6,
                     (marks["settled"] - start) * 1e6, (marks["lock"] - start) * 1e6))
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (OSError, PlotError, KeyError, ValueError) as error:
        print("plots: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
