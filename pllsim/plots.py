# -----------------------------------------------------------------------------
# plots.py   Datasheet plots from bench logs
# -----------------------------------------------------------------------------
import re
import sys

import numpy as np

LINE = re.compile(r"^f_(lo|mid|hi)_b(\d\d) = (\S+)\s*$")


def tuning_points(text):
    """Per-band frequencies (GHz) at vctrl 0.4 V, 0.9 V and vdd - 0.4 V from a vco_bank log."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found[(int(match.group(2)), match.group(1))] = float(match.group(3))
    bands = sorted({band for band, _ in found})
    if not bands:
        raise ValueError("no f_lo/f_mid/f_hi lines in the log")
    table = []
    for band in bands:
        try:
            table.append([found[(band, key)] for key in ("lo", "mid", "hi")])
        except KeyError:
            raise ValueError("band %d lacks a point" % band)
    return np.array(bands), np.array(table)


def tuning(log_path, png_path, vdd=1.8):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    with open(log_path) as handle:
        bands, table = tuning_points(handle.read())
    volts = [0.4, 0.9, vdd - 0.4]
    figure, axis = plt.subplots(figsize=(6, 4.5))
    for band, row in zip(bands, table):
        axis.plot(volts, row, lw=0.8, color="C0" if band % 2 else "C1")
    axis.axhspan(2.402, 2.480, color="0.85", zorder=0, label="channels")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Tuning of the 32 bands, tt, schematic (vco_bank)")
    axis.grid(True, lw=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "tuning":
        print("usage: python3 -m pllsim.plots tuning RUN_LOG PNG", file=sys.stderr)
        return 2
    try:
        tuning(argv[1], argv[2])
    except (OSError, ValueError) as error:
        print("plots: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
