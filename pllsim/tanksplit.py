# -----------------------------------------------------------------------------
# tanksplit.py   Oscillator frequency shift split by mechanism
# -----------------------------------------------------------------------------
"""Each group of devices is read through zero-volt sources at its own nodes.

A group's effective capacitance, referred to the primary's differential
voltage, is its fundamental reactive power over w*|Vd|^2. The transformer's
terminals give the tank's total, and first-order perturbation of the
resonance gives each group's share of a shift as -f*dC/(2*Ctot).
"""
import re

import numpy as np

from . import measure


class SplitError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# ammeters
# -----------------------------------------------------------------------------
# (subcircuit, instance name pattern, node, tag): every matching instance has
# that terminal moved to node_tag, which a source vam_tag feeds from node
AMMETERS = [
    ("vco_core",       r"xm1",      "p1",   "md1"),
    ("vco_core",       r"xm2",      "p2",   "md2"),
    ("vco_core",       r"xm1",      "g1",   "mg1"),
    ("vco_core",       r"xm2",      "g2",   "mg2"),
    ("vco_core",       r"xm1",      "tail", "ms1"),
    ("vco_core",       r"xm2",      "tail", "ms2"),
    ("vco_core",       r"xcc1",     "p2",   "cc1"),
    ("vco_core",       r"xcc2",     "p1",   "cc2"),
    ("vco_core",       r"xmtail",   "tail", "mt"),
    ("vco_tune",       r"xc[ab]\d", "s1",   "va1"),
    ("vco_tune",       r"xc[ab]\d", "s2",   "va2"),
    ("vco_tune",       r"xcb[ab]\d", "s1",  "bk1"),
    ("vco_tune",       r"xcb[ab]\d", "s2",  "bk2"),
    ("vco_tune",       r"xcfix",    "s1",   "fx1"),
    ("vco_tune_plain", r"xc[ab]\d", "s1",   "va1"),
    ("vco_tune_plain", r"xc[ab]\d", "s2",   "va2"),
    ("vco_tune_plain", r"xcb[ab]\d", "s1",  "bk1"),
    ("vco_tune_plain", r"xcb[ab]\d", "s2",  "bk2"),
    ("vco_tune_plain", r"xcfix",    "s1",   "fx1"),
]

# node vectors and branch vectors that the step run writes, in this order
NODES = ["p1", "p2", "s1", "s2", "xcore.g1", "xcore.g2", "xcore.tail"]
CORE_TAGS = ["md1", "md2", "mg1", "mg2", "ms1", "ms2", "cc1", "cc2", "mt"]
TUNE_TAGS = ["va1", "va2", "bk1", "bk2", "fx1"]
XFMR_TAGS = ["xp1", "xp2", "xs1", "xs2"]
PRESCALER_TAGS = ["dv1", "dv2"]


def branch(tag):
    """ngspice's vector name of an ammeter's current."""
    if tag in CORE_TAGS:
        return "v.xcore.vam_%s#branch" % tag
    if tag in TUNE_TAGS:
        return "v.xtune.vam_%s#branch" % tag
    return "vam_%s#branch" % tag


def vectors():
    return ["v(%s)" % node for node in NODES] + [branch(tag) for tag in
                                                 CORE_TAGS + TUNE_TAGS + XFMR_TAGS +
                                                 PRESCALER_TAGS]


def _nodes_of(tokens):
    # nodes run from the instance name up to the model, the last bare word
    bare = [index for index, token in enumerate(tokens) if "=" not in token]
    return 1, bare[-1]


def instrument(text, ammeters=AMMETERS):
    """Netlist text with every ammeter of the list inserted; each must match."""
    lines = text.splitlines()
    used = [0] * len(ammeters)
    out = []
    current = None
    added = []
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            current = words[1]
            added = []
        elif head == ".ends" and current is not None:
            out.extend(added)
            current = None
        elif current is not None and head.startswith("x") and not line.startswith("+"):
            tokens = line.split()
            first, last = _nodes_of(tokens)
            for index, (cell, pattern, node, tag) in enumerate(ammeters):
                if cell != current or not re.fullmatch(pattern, tokens[0], re.IGNORECASE):
                    continue
                for position in range(first, last):
                    if tokens[position] == node:
                        tokens[position] = "%s_%s" % (node, tag)
                        used[index] += 1
                        feed = "vam_%s %s %s_%s 0" % (tag, node, node, tag)
                        if feed not in added:
                            added.append(feed)
                        break
            line = " ".join(tokens)
        out.append(line)
    missing = [ammeters[index] for index, count in enumerate(used) if count == 0]
    if missing:
        raise SplitError("no instance for ammeter %s" % ", ".join(
            "%s %s %s" % (cell, pattern, node) for cell, pattern, node, _ in missing))
    return "\n".join(out) + "\n"


def transformer_line():
    """The transformer's instance with an ammeter on each tank terminal."""
    lines = ["xxfmr  p1_xp1 p2_xp2 vdd s1_xs1 s2_xs2 sct xfmr"]
    lines += ["vam_%s %s %s_%s 0" % (tag, node, node, tag)
              for node, tag in (("p1", "xp1"), ("p2", "xp2"), ("s1", "xs1"), ("s2", "xs2"))]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# phasors
# -----------------------------------------------------------------------------
def phasor(t, x, freq, start, stop, harmonic=1):
    """Peak phasor of x at harmonic*freq over the whole cycles from start."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.ndim != 1:
        raise measure.MeasureError("time and value vectors differ in shape")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(t)):
        raise measure.MeasureError("non-finite sample")
    if not freq > 0:
        raise measure.MeasureError("frequency must be positive")
    cycles = int(np.floor((stop - start) * freq))
    if cycles < 2:
        raise measure.MeasureError("fewer than two whole cycles in %.4g..%.4g s" % (start, stop))
    end = start + cycles / freq
    if t[0] > start or t[-1] < end:
        raise measure.MeasureError("window %.4g..%.4g s lies outside the data" % (start, end))
    inside = (t > start) & (t < end)
    tw = np.concatenate(([start], t[inside], [end]))
    xw = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(end, t, x)]))
    kernel = xw * np.exp(-2j * np.pi * harmonic * freq * tw)
    area = np.sum(0.5 * (kernel[1:] + kernel[:-1]) * np.diff(tw))
    return 2 * area / (end - start)


# -----------------------------------------------------------------------------
# groups
# -----------------------------------------------------------------------------
# (plus node, minus node or None, ammeter) of each group's terminals, and the
# voltage its effective capacitance is referred to; the tune cell's own nodes
# are named s1 and s2 here and mapped to the tank's nodes per tank
GROUPS = {
    "pair_drain": ([("p1", None, "md1"), ("p2", None, "md2"),
                    ("xcore.tail", None, "ms1"), ("xcore.tail", None, "ms2")], ("p1", "p2")),
    "pair_gate":  ([("xcore.g1", None, "mg1"), ("xcore.g2", None, "mg2")],
                   ("xcore.g1", "xcore.g2")),
    "coupling":   ([("p2", "xcore.g1", "cc1"), ("p1", "xcore.g2", "cc2")], ("p2", "xcore.g1")),
    "tail":       ([("xcore.tail", None, "mt")], ("p1", "p2")),
    "varactor":   ([("s1", None, "va1"), ("s2", None, "va2")], ("s1", "s2")),
    "bank":       ([("s1", None, "bk1"), ("s2", None, "bk2")], ("s1", "s2")),
    "fixed":      ([("s1", "s2", "fx1")], ("s1", "s2")),
    "prescaler":  ([("p1", None, "dv1"), ("p2", None, "dv2")], ("p1", "p2")),
}
SHARES = ["pair_drain", "pair_gate", "coupling", "tail", "varactor", "bank", "fixed",
          "prescaler"]
TUNE_GROUPS = ("varactor", "bank", "fixed")
TUNE_NODES = {"xfmr": {"s1": "s1", "s2": "s2"}, "plain": {"s1": "p1", "s2": "p2"}}
TRANSFORMER = [("p1", None, "xp1"), ("p2", None, "xp2"), ("s1", None, "xs1"),
               ("s2", None, "xs2")]
PAIR = GROUPS["pair_drain"][0] + GROUPS["pair_gate"][0]
HARMONICS = (3, 5, 7)


def voltage(table, plus, minus=None, nodes=None):
    nodes = nodes or {}
    volts = table["v(%s)" % nodes.get(plus, plus)]
    if minus is not None:
        volts = volts - table["v(%s)" % nodes.get(minus, minus)]
    return volts


def power(table, terms, freq, window, nodes=None):
    """Sum of V conj(I) over a group's terminals (peak phasors, twice the power)."""
    total = 0j
    for plus, minus, tag in terms:
        v1 = phasor(table["time"], voltage(table, plus, minus, nodes), freq, *window)
        i1 = phasor(table["time"], table[branch(tag)], freq, *window)
        total += v1 * np.conj(i1)
    return total


def reactive(table, terms, freq, window, nodes=None):
    """-Im(V conj(I))/w over a group's terminals: its capacitance times V^2."""
    return -np.imag(power(table, terms, freq, window, nodes)) / (2 * np.pi * freq)


def harmonic_shift(table, freq, window, ctot, vd_peak):
    """Groszkowski's estimate of the shift (relative) from the pair's odd harmonics."""
    t = table["time"]
    current = 0.5 * (table[branch("md1")] - table[branch("md2")])
    first = abs(phasor(t, current, freq, *window))
    if not first > 0:
        raise measure.MeasureError("the pair's fundamental current is zero")
    conductance = -np.real(power(table, PAIR, freq, window)) / vd_peak ** 2
    if not conductance > 0:
        raise measure.MeasureError("the pair delivers no power in %.4g..%.4g s" % window)
    quality = 2 * np.pi * freq * ctot / conductance
    total = 0.0
    for order in HARMONICS:
        ratio = abs(phasor(t, current, freq, *window, harmonic=order)) / first
        total += order ** 2 / (order ** 2 - 1) * ratio ** 2
    return -total / quality ** 2, quality


def window_split(table, tank, freq, window):
    """Effective capacitance of every group in one window at its own voltage.

    Each group's reference swing is kept beside it as a share of the primary's
    squared swing, so that a shift is weighted by where the group sits in the
    mode and a linear group reads no change.
    """
    t = table["time"]
    vd_peak = abs(phasor(t, voltage(table, "p1", "p2"), freq, *window))
    if not vd_peak > 0:
        raise measure.MeasureError("no differential swing in %.4g..%.4g s" % window)
    values = {}
    for name, (terms, (plus, minus)) in GROUPS.items():
        nodes = TUNE_NODES[tank] if name in TUNE_GROUPS else None
        swing = abs(phasor(t, voltage(table, plus, minus, nodes), freq, *window))
        if not swing > 0:
            raise measure.MeasureError("no swing across the %s group" % name)
        values[name] = reactive(table, terms, freq, window, nodes) / swing ** 2
        values[name + "_weight"] = (swing / vd_peak) ** 2
    values["total"] = -reactive(table, TRANSFORMER, freq, window) / vd_peak ** 2
    if not values["total"] > 0:
        raise measure.MeasureError("the transformer is not inductive in %.4g..%.4g s" % window)
    values["harmonic"], values["quality"] = harmonic_shift(table, freq, window,
                                                           values["total"], vd_peak)
    values["tail_dc"] = measure.window_mean(t, table["v(xcore.tail)"], *window)
    return values


def shares(nominal, step, f_nominal):
    """Each group's share of the shift from nominal to step (Hz), with their sum.

    First-order perturbation of the resonance: a group whose capacitance at its
    own swing moves by dC moves the frequency by -f*dC*weight/(2*Ctot).
    """
    out = {}
    for name in SHARES:
        moved = (step[name] - nominal[name]) * nominal[name + "_weight"]
        out[name] = -f_nominal * moved / (2 * nominal["total"])
    out["sum"] = sum(out[name] for name in SHARES)
    out["harmonic"] = f_nominal * (step["harmonic"] - nominal["harmonic"])
    return out
