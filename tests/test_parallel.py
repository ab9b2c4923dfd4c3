# -----------------------------------------------------------------------------
# test_parallel.py   Side-by-side bench steps and a child's own CPU time
# -----------------------------------------------------------------------------
import subprocess
import sys
import threading
import time

import pytest

from pllsim import cputime
from pllsim import parallel

BUSY = ("import time\nend = time.process_time() + %g\n"
        "while time.process_time() < end: pass")


# results and order
def test_results_in_the_order_given():
    def job(value, pause):
        def call():
            time.sleep(pause)
            return value
        return call
    assert parallel.run([job("slow", 0.3), job("fast", 0.0)]) == ["slow", "fast"]
    assert parallel.run([job("fast", 0.0), job("slow", 0.3)]) == ["fast", "slow"]


def test_jobs_overlap():
    began = time.monotonic()
    parallel.run([lambda: time.sleep(0.4)] * 3, workers=3)
    assert time.monotonic() - began < 0.9


# worker count
def test_never_more_than_the_workers():
    lock = threading.Lock()
    state = {"now": 0, "most": 0}

    def job():
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.1)
        with lock:
            state["now"] -= 1
    parallel.run([job] * 7, workers=2)
    assert state["most"] == 2


def test_no_worker_is_refused():
    with pytest.raises(ValueError):
        parallel.run([lambda: 1], workers=0)


# errors
def test_earliest_error_in_order_is_raised():
    def fails(message, pause):
        def call():
            time.sleep(pause)
            raise RuntimeError(message)
        return call
    with pytest.raises(RuntimeError, match="first"):
        parallel.run([fails("first", 0.3), fails("second", 0.0)], workers=2)


def test_no_job_starts_after_an_error():
    ran = []

    def fails():
        raise RuntimeError("stop")
    with pytest.raises(RuntimeError, match="stop"):
        parallel.run([fails, lambda: ran.append(1), lambda: ran.append(2)], workers=1)
    assert ran == []


# a child's own CPU time
def test_child_cpu_counts_only_its_own_work():
    busy = threading.Thread(target=subprocess.run,
                            args=([sys.executable, "-c", BUSY % 1.0],))
    busy.start()
    code, cpu = cputime.run([sys.executable, "-c", BUSY % 0.4])
    busy.join()
    assert code == 0 and 0.3 < cpu < 0.8


def test_child_cpu_of_a_sleeping_child():
    code, cpu = cputime.run([sys.executable, "-c", "import time; time.sleep(0.5)"])
    assert code == 0 and cpu < 0.2


def test_child_exit_code():
    code, _ = cputime.run([sys.executable, "-c", "raise SystemExit(3)"])
    assert code == 3


def test_child_time_out():
    with pytest.raises(subprocess.TimeoutExpired):
        cputime.run([sys.executable, "-c", "import time; time.sleep(5)"], timeout=0.3)


def test_missing_program():
    with pytest.raises(FileNotFoundError):
        cputime.run(["no-such-program-here"])
