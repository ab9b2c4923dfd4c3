# -----------------------------------------------------------------------------
# cputime.py   CPU seconds of a bench and the processes it ran
# -----------------------------------------------------------------------------
import resource


def _used(who):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def children():
    """User and system time of the child processes waited for so far."""
    return _used(resource.RUSAGE_CHILDREN)


def own():
    """User and system time of this process."""
    return _used(resource.RUSAGE_SELF)


def seconds():
    """User and system time of this process and of every child it has waited for."""
    return own() + children()


def figure():
    """The bench's cpu_s figure, as (name, format, value)."""
    return ("cpu_s", "%.0f", seconds())
