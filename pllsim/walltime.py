# -----------------------------------------------------------------------------
# walltime.py   Wall time of each bench run of a sign-off
# -----------------------------------------------------------------------------
import glob
import os
import sys


def run_times(folder):
    """(bench, corner, seconds) for each run, from its command file and final log."""
    rows = []
    for cmd in sorted(glob.glob(os.path.join(folder, "spec", "*", "*", "*.log.cmd"))):
        logfile = cmd[:-len(".cmd")]
        if not os.path.isfile(logfile):
            continue
        corner_dir = os.path.dirname(cmd)
        bench = os.path.basename(os.path.dirname(corner_dir))
        corner = os.path.basename(corner_dir)
        seconds = os.path.getmtime(logfile) - os.path.getmtime(cmd)
        rows.append((bench, corner, max(seconds, 0.0)))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m pllsim.walltime build/signoff/NAME/report.json", file=sys.stderr)
        return 2
    report = argv[0]
    if not os.path.isfile(report):
        print("walltime: no report %s" % report, file=sys.stderr)
        return 1
    for bench, corner, seconds in run_times(os.path.dirname(report)):
        print("wall time %-16s %-8s %7.0f s" % (bench, corner, seconds))
    return 0


if __name__ == "__main__":
    sys.exit(main())
