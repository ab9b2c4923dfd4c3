# -----------------------------------------------------------------------------
# plain_names.py   Run-time netlist and SDF copies with plain names
# -----------------------------------------------------------------------------
# Icarus splits an SDF path at every escaped dot, so an instance named
# u_regs.request$_DFF_PN0_ loses its interconnect delays. Every escaped name
# is rewritten to a plain identifier, in the netlist and the SDF alike.
import re
import sys

ESCAPED = re.compile(r"\\(\S+)")
SDF_PATH = re.compile(r"((?:[^\s()\\]|\\.)+)")


def plain(name):
    return "esc_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def netlist_copy(text):
    names = {}

    def replace(match):
        name = match.group(1)
        new = plain(name)
        if names.setdefault(new, name) != name:
            raise SystemExit("plain_names: %s and %s both become %s" % (names[new], name, new))
        return new

    return ESCAPED.sub(replace, text)


def sdf_name(token):
    if "\\" not in token:
        return token
    parts, part, index = [], "", 0
    while index < len(token):
        char = token[index]
        if char == "\\" and index + 1 < len(token):
            part += token[index + 1]
            index += 2
            continue
        if char == "/":
            parts.append(part)
            part = ""
        else:
            part += char
        index += 1
    parts.append(part)
    # the last part of an INTERCONNECT or IOPATH name is a plain pin
    return "/".join(plain(word) if re.search(r"[^A-Za-z0-9_]", word) else word
                    for word in parts)


def sdf_copy(text):
    return SDF_PATH.sub(lambda match: sdf_name(match.group(1)), text)


def main(argv):
    if len(argv) != 4:
        print("usage: plain_names.py NETLIST SDF OUT_NETLIST OUT_SDF", file=sys.stderr)
        return 2
    with open(argv[0]) as handle:
        netlist = netlist_copy(handle.read())
    with open(argv[1]) as handle:
        sdf = sdf_copy(handle.read())
    with open(argv[2], "w") as handle:
        handle.write(netlist)
    with open(argv[3], "w") as handle:
        handle.write(sdf)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
