# -----------------------------------------------------------------------------
# spice.py   ngspice runs, data files and kit cells
# -----------------------------------------------------------------------------
import os
import re
import subprocess
import time

import numpy as np

from . import cputime


class SimulationError(RuntimeError):
    pass


# lines of an ngspice log that void a run
FATAL = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix"
                   r"|no such vector|could not find|unable to open"
                   r"|mismatched xspice/co-simulator)", re.IGNORECASE)
# cap_var_lvt's charge expression overflows cosh at trial points far from the
# solution while the initial operating point is sought; ngspice rejects the
# point and converges, so that one message does not void a run.
BENIGN = re.compile(r"(Warning|warning:|Note:|no error|out of range for cosh)", re.IGNORECASE)


def run(deck, folder, log_name=None):
    """Run ngspice in batch mode on deck (a path) inside folder; returns wall seconds."""
    return run_timed(deck, folder, log_name)[0]


def run_timed(deck, folder, log_name=None):
    """As run, and returns the wall seconds and the ngspice process's own CPU seconds."""
    log_name = log_name or os.path.splitext(os.path.basename(deck))[0] + ".log"
    log_path = os.path.join(folder, log_name)
    began = time.monotonic()
    with open(log_path, "w") as log:
        code, cpu = cputime.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - began
    with open(log_path, errors="replace") as log:
        text = log.read()
    bad = [line for line in text.splitlines()
           if FATAL.search(line) and not BENIGN.search(line)]
    if code != 0 or bad:
        detail = bad[0] if bad else "exit code %d" % code
        raise SimulationError("ngspice failed on %s: %s (see %s)" % (deck, detail, log_path))
    return seconds, cpu


def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise SimulationError("no data file %s" % path)
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise SimulationError("empty data file %s" % path)
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError("garbled data file %s: %s" % (path, error))
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise SimulationError("data file %s has %d rows of %d columns for %d names"
                              % (path, data.shape[0], data.shape[1], len(header)))
    columns = {name.lower(): data[:, i] for i, name in enumerate(header)}
    table = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise SimulationError("data file %s lacks %s (has %s)"
                                  % (path, name, ", ".join(header)))
        table[name] = columns[key]
    return table


def kit_cells(names, pdk_root=None):
    """SPICE text of the named standard cells of the kit's sky130_fd_sc_hd library."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")
    if not os.path.isfile(path):
        raise SimulationError("kit cell library %s is missing" % path)
    wanted = set(names)
    found = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == [".subckt"] and len(words) > 1 and words[1] in wanted:
                current = [line]
                found[words[1]] = current
            elif current is not None:
                current.append(line)
                if words[:1] == [".ends"]:
                    current = None
    missing = wanted - set(found)
    if missing:
        raise SimulationError("kit cells not found: %s" % ", ".join(sorted(missing)))
    return "".join("".join(found[name]) for name in names)
