# -----------------------------------------------------------------------------
# cputime.py   CPU seconds of a bench and the processes it ran
# -----------------------------------------------------------------------------
import os
import resource
import subprocess
import threading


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


def run(args, timeout=None, **options):
    """Run a program to its end; returns its exit code and its own CPU seconds.

    The CPU time is read from the child's own wait status, so it stays right
    while other steps of the bench run beside it. options go to Popen.
    """
    process = subprocess.Popen(args, **options)
    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout, stop) if timeout else None
    if timer:
        timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        if timer:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise subprocess.TimeoutExpired(args, timeout)
    return process.returncode, usage.ru_utime + usage.ru_stime
