# -----------------------------------------------------------------------------
# cputime.py   CPU seconds of a bench and the processes it ran
# -----------------------------------------------------------------------------
import resource


def seconds():
    """User and system time of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def figure():
    """The bench's cpu_s figure, as (name, format, value)."""
    return ("cpu_s", "%.0f", seconds())
