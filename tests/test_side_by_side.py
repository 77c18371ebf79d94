# ----------------------------------------------------------------------
# test_side_by_side.py   Bench jobs side by side, solver recipes in turn
# ----------------------------------------------------------------------
import threading
import time

import pytest

from gendramclock import ngspice


def side_by_side(function, items, **options):
    """[function(item) for item in items], run as ngspice.SideBySide allows, in order."""
    with ngspice.SideBySide(**options) as jobs:
        futures = [jobs.submit(function, item) for item in items]
        return [future.result() for future in futures]


class Tracker:
    """A job that records how many jobs ran at once."""

    def __init__(self):
        self.lock = threading.Lock()
        self.now = 0
        self.most = 0

    def __call__(self, item):
        with self.lock:
            self.now += 1
            self.most = max(self.most, self.now)
        time.sleep(0.05)
        with self.lock:
            self.now -= 1
        return item * 10


def test_free_cores_run_two_jobs_at_once_in_order():
    job = Tracker()
    results = side_by_side(job, range(6), cores=8, others=lambda: 0)
    assert results == [0, 10, 20, 30, 40, 50]
    assert job.most == 2


def test_a_full_machine_runs_one_job_at_a_time():
    job = Tracker()
    results = side_by_side(job, range(4), cores=8, others=lambda: 7)
    assert results == [0, 10, 20, 30]
    assert job.most == 1


def test_a_failed_job_raises_from_its_result():
    def job(item):
        if item == 2:
            raise ngspice.SimulationError("deck 2 failed")
        return item

    with pytest.raises(ngspice.SimulationError, match="deck 2 failed"):
        side_by_side(job, range(4), cores=8, others=lambda: 0)


def test_others_running_reads_the_process_table():
    assert ngspice.others_running() >= 0


def test_a_job_waiting_for_a_core_starts_when_one_frees():
    second = threading.Event()
    start = time.monotonic()

    def others():
        return 7 if time.monotonic() - start < 0.05 else 0

    def job(item):
        if item == 0:
            return second.wait(timeout=5.0)     # True once the second job started beside this one
        second.set()
        return True

    assert side_by_side(job, range(2), cores=8, others=others, poll=0.01) == [True, True]


# ----------------------------------------------------------------------
# Solver recipes in turn
# ----------------------------------------------------------------------
def test_with_solvers_takes_the_first_recipe_that_runs():
    tried = []

    def run(options):
        tried.append(options)
        if options == "first":
            raise ngspice.SimulationError("timestep too small")
        return 42

    assert ngspice.with_solvers("deck", run, ("first", "second", "third")) == (42, "second")
    assert tried == ["first", "second"]


def test_with_solvers_fails_when_every_recipe_fails():
    def run(options):
        raise ngspice.SimulationError(f"{options} failed")

    with pytest.raises(ngspice.SimulationError, match="every solver"):
        ngspice.with_solvers("deck", run, ("first", "second"))
