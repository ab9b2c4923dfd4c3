# -----------------------------------------------------------------------------
# parallel.py   Independent bench steps run side by side
# -----------------------------------------------------------------------------
from concurrent import futures

# simulations at once within one bench, each on one thread
WORKERS = 3


def run(jobs, workers=WORKERS):
    """Call every job (a callable without arguments) on at most workers threads.

    Returns the results in the order of jobs. After the first error no job
    that has not started is begun, those running are let finish, and the
    error of the earliest failed job in that order is raised.
    """
    jobs = list(jobs)
    if workers < 1:
        raise ValueError("at least one worker is needed, not %d" % workers)
    with futures.ThreadPoolExecutor(max_workers=workers) as pool:
        pending = [pool.submit(job) for job in jobs]
        done, waiting = futures.wait(pending, return_when=futures.FIRST_EXCEPTION)
        if any(future.exception() is not None for future in done):
            for future in waiting:
                future.cancel()
        futures.wait(pending)
    for future in pending:
        if not future.cancelled() and future.exception() is not None:
            raise future.exception()
    return [future.result() for future in pending]
