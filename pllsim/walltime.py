# -----------------------------------------------------------------------------
# walltime.py   Wall and CPU time of each bench run of a sign-off
# -----------------------------------------------------------------------------
import glob
import os
import re
import sys

CPU_LINE = re.compile(r"^cpu_s = ([0-9.]+)\s*$", re.M)


class TimeError(RuntimeError):
    pass


def cpu_seconds(logfile):
    """cpu_s as the bench printed it, or None for a deck (one ngspice process)."""
    with open(logfile, errors="replace") as handle:
        found = CPU_LINE.findall(handle.read())
    if len(found) > 1:
        raise TimeError("%s prints cpu_s %d times" % (logfile, len(found)))
    return float(found[0]) if found else None


def run_times(folder):
    """(stage, bench, corner, wall seconds, cpu seconds or None) for each run.

    A run's wall time lies between its command file and its final log. The
    spec stage holds the benches, and each fault's run folder its reruns of
    benches; a fault's own run and patch logs hold those reruns and are not
    counted again.
    """
    rows = []
    patterns = [("spec", os.path.join(folder, "spec", "*", "*", "*.log.cmd")),
                ("fault", os.path.join(folder, "faults", "*", "run", "spec", "*", "*", "*.log.cmd"))]
    for stage, pattern in patterns:
        for cmd in sorted(glob.glob(pattern)):
            logfile = cmd[:-len(".cmd")]
            if not os.path.isfile(logfile):
                continue
            corner_dir = os.path.dirname(cmd)
            bench = os.path.basename(os.path.dirname(corner_dir))
            if stage == "fault":
                fault = os.path.relpath(cmd, os.path.join(folder, "faults")).split(os.sep)[0]
                bench = "%s/%s" % (fault, bench)
            corner = os.path.basename(corner_dir)
            seconds = max(os.path.getmtime(logfile) - os.path.getmtime(cmd), 0.0)
            rows.append((stage, bench, corner, seconds, cpu_seconds(logfile)))
    return rows


def table(rows):
    """Lines of the table, then the totals; a run with no cpu_s counts its wall time."""
    lines = ["%-6s %-34s %-14s %8s %8s" % ("stage", "bench", "corner", "wall s", "cpu s")]
    total_wall = total_cpu = 0.0
    for stage, bench, corner, wall, cpu in rows:
        shown = "%8.0f" % cpu if cpu is not None else "%8s" % "(wall)"
        lines.append("%-6s %-34s %-14s %8.0f %s" % (stage, bench, corner, wall, shown))
        total_wall += wall
        total_cpu += cpu if cpu is not None else wall
    lines.append("runs %d: %.0f s of bench wall time, about %.1f core-minutes of CPU"
                 % (len(rows), total_wall, total_cpu / 60))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m pllsim.walltime build/signoff/NAME/report.json", file=sys.stderr)
        return 2
    report = argv[0]
    if not os.path.isfile(report):
        print("walltime: no report %s" % report, file=sys.stderr)
        return 1
    try:
        rows = run_times(os.path.dirname(report))
    except (OSError, TimeError) as error:
        print("walltime: %s" % error, file=sys.stderr)
        return 1
    if not rows:
        print("walltime: no bench run under %s" % os.path.dirname(report), file=sys.stderr)
        return 1
    for line in table(rows):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
