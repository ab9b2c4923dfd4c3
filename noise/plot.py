# -----------------------------------------------------------------------------
# plot.py   Phase noise by source from a budget file
# -----------------------------------------------------------------------------
import json
import sys

import numpy as np

from . import budget

# legend label and the spectra summed under it
GROUPS = (("VCO thermal",          ("vco_thermal",)),
          ("VCO flicker, direct",  ("vco_flicker_isf",)),
          ("VCO flicker, AM-FM",   ("vco_flicker_amfm",)),
          ("Supply, AM-FM",        ("vco_supply_amfm",)),
          ("Pump",                 ("pump",)),
          ("DAC",                  ("dac",)),
          ("Bias",                 ("bias",)),
          ("Loop filter",          ("filter",)),
          ("Reference",            ("reference",)),
          ("Quantization",         ("quantization",)),
          ("Code's cut",           ("code_cut",)),
          ("Dividers",             ("dividers",)),
          ("PFD and buffer edges", ("edges",)))

# groups that the channel's own record stands for in its total
RECORD_GROUPS = ("quantization", "code_cut")


def read_budget(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise budget.BudgetError("cannot read %s: %s" % (path, error))
    for key in ("corner", "run", "channel", "carrier_hz", "frequency_hz", "s_phi", "record",
                "jitter_ps"):
        if key not in data:
            raise budget.BudgetError("%s lacks %s" % (path, key))
    freq = np.asarray(data["frequency_hz"], dtype=float)
    spectra = {name: np.asarray(values, dtype=float) for name, values in data["s_phi"].items()}
    spectra["record"] = np.asarray(data["record"], dtype=float)
    if any(values.shape != freq.shape for values in spectra.values()):
        raise budget.BudgetError("%s: a spectrum does not match the frequency grid" % path)
    return data, freq, spectra


def total(spectra):
    """The channel's total: every group but those its own record stands for."""
    return sum(s_phi for name, s_phi in spectra.items() if name not in RECORD_GROUPS)


def curves(spectra):
    """Summed spectra by legend group, other VCO terms in a group of their own."""
    named = {name for _, names in GROUPS for name in names}
    groups = list(GROUPS)
    others = tuple(sorted(name for name in spectra if name.startswith("vco_")
                          and name not in named))
    if others:
        groups.append(("VCO, other terms", others))
    missing = sorted(set(spectra) - named - set(others) - {"record"})
    if missing:
        raise budget.BudgetError("no legend group for %s" % ", ".join(missing))
    result = []
    for label, names in groups:
        present = [spectra[name] for name in names if name in spectra]
        if not present:
            raise budget.BudgetError("budget lacks %s" % ", ".join(names))
        result.append((label, sum(present)))
    result.append(("Total", total(spectra)))
    return result


def draw(path, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    data, freq, spectra = read_budget(path)
    carrier = data["carrier_hz"]
    total_ps = budget.jitter_seconds(freq, total(spectra), carrier) * 1e12
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    # the groups outnumber the ten default colours, so the rest are dashed
    for index, (label, s_phi) in enumerate(curves(spectra)):
        style = {"color": "C%d" % (index % 10), "linewidth": 1.2,
                 "linestyle": "-" if index < 10 else "--"}
        if label == "Total":
            style = {"color": "black", "linewidth": 2.0}
        axes.semilogx(freq, budget.ssb_dbc(s_phi), label=label, **style)
    axes.set_xlim(budget.BAND)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Model estimate at %s, channel %d (%.3f GHz), %.2f ps rms"
                   % (data["corner"], data["channel"], carrier / 1e9, total_ps), fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    pyplot.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m noise.plot RUN/noise_budget.json OUTPUT.png", file=sys.stderr)
        return 2
    try:
        draw(argv[0], argv[1])
    except budget.BudgetError as error:
        print("noise plot failed: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
