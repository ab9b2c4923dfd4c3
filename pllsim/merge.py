# -----------------------------------------------------------------------------
# merge.py   Parallel transistor fingers of an extracted cell merged
# -----------------------------------------------------------------------------
"""Fingers that share their gate, body, both diffusion nets, model, width and
length become one instance with m= the finger count. A device that already
carries m= is left as it is.

The junction areas and perimeters of each diffusion net are summed over the
fingers and shared out again, so the merged device carries the same charge
and current as the fingers. Extraction gives every finger of a drawn tail or
pair its own line, which costs as many device evaluations a time step.
"""
import collections
import re


class MergeError(RuntimeError):
    pass


JUNCTIONS = {"ad": "d", "pd": "d", "as": "s", "ps": "s"}
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


def _device(tokens):
    """(name, drain, gate, source, body, model, junctions, other parameters) or None."""
    if len(tokens) < 6 or not tokens[0].lower().startswith("x"):
        return None
    if not TRANSISTOR.match(tokens[5]):
        return None
    junctions, others = {}, []
    for token in tokens[6:]:
        if "=" not in token:
            raise MergeError("unparsed parameter %r on %s" % (token, tokens[0]))
        key, value = token.split("=", 1)
        if key.lower() in JUNCTIONS:
            try:
                junctions[key.lower()] = float(value)
            except ValueError:
                raise MergeError("junction %s=%r on %s is not a number" % (key, value, tokens[0]))
        elif key.lower() == "m":
            return None
        else:
            others.append(token)
    if "w" not in {token.split("=")[0].lower() for token in others}:
        raise MergeError("%s has no width" % tokens[0])
    return tokens[0], tokens[1], tokens[2], tokens[3], tokens[4], tokens[5], junctions, others


def _merged_line(fingers):
    name, drain, gate, source, body, model, _, others = fingers[0]
    # diffusion totals by net, or by terminal where drain and source are one net
    area = collections.defaultdict(float)
    perimeter = collections.defaultdict(float)
    for _, d, _, s, _, _, junctions, _ in fingers:
        if drain == source:
            d, s = "drain", "source"
        area[d] += junctions.get("ad", 0.0)
        perimeter[d] += junctions.get("pd", 0.0)
        area[s] += junctions.get("as", 0.0)
        perimeter[s] += junctions.get("ps", 0.0)
    if drain == source:
        drain_net, source_net = "drain", "source"
    else:
        drain_net, source_net = drain, source
    count = len(fingers)
    words = [name, drain, gate, source, body, model]
    words += ["ad=%.6g" % (area[drain_net] / count), "pd=%.6g" % (perimeter[drain_net] / count),
              "as=%.6g" % (area[source_net] / count), "ps=%.6g" % (perimeter[source_net] / count)]
    words += others
    if count > 1:
        words.append("m=%d" % count)
    return " ".join(words)


def merge_parallel(text, cells):
    """Netlist text with the parallel fingers of every named subcircuit merged.

    Returns the text and the number of transistor lines removed. Each named
    cell must be in the text.
    """
    out = []
    found = set()
    current = None
    groups = None
    removed = 0
    for line in text.splitlines():
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt" and current is not None:
            raise MergeError("subcircuit %s has no .ends before the next" % current)
        if head == ".subckt" and len(tokens) > 1 and tokens[1] in cells:
            current = tokens[1]
            found.add(current)
            groups = collections.OrderedDict()
            out.append(line)
            continue
        if current is not None and head == ".ends":
            for fingers in groups.values():
                out.append(_merged_line(fingers))
                removed += len(fingers) - 1
            current = None
            out.append(line)
            continue
        if current is not None and line.startswith("+"):
            raise MergeError("continuation lines are not merged (in %s)" % current)
        device = _device(tokens) if current is not None else None
        if device is None:
            out.append(line)
            continue
        _, drain, gate, source, body, model, _, others = device
        key = (model, gate, body, frozenset((drain, source)),
               tuple(sorted(token.lower() for token in others)))
        groups.setdefault(key, []).append(device)
    if current is not None:
        raise MergeError("subcircuit %s has no .ends" % current)
    missing = set(cells) - found
    if missing:
        raise MergeError("no subcircuit %s in the netlist" % ", ".join(sorted(missing)))
    return "\n".join(out) + "\n", removed
