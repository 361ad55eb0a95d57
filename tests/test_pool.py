import os
import subprocess
import threading
import time
from pathlib import Path

import pytest

from rodmin.sizing import pool, study


class Gauge:
    """Counts the items running at once and the threads that ran them."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = 0
        self.most = 0
        self.order = []
        self.threads = set()

    def __call__(self, item):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
            self.order.append(item)
            self.threads.add(threading.get_ident())
        # The pause only gives the other items a chance to overlap, and no check depends on its length.
        time.sleep(0.002)
        with self.lock:
            self.running -= 1
        return item


@pytest.fixture
def jobs():
    before = pool.jobs()
    yield pool.set_jobs
    pool.set_jobs(before)


@pytest.mark.parametrize("count", [1, 3, 8])
def test_results_keep_the_order_of_the_items(jobs, count):
    jobs(count)
    assert pool.in_parallel(lambda value: value * value, [3, 1, 2, 7, 5]) == [9, 1, 4, 49, 25]
    assert pool.by_key(lambda name: name.upper(), ["tt", "ss_cold", "ff_hot"]) == {
        "tt": "TT", "ss_cold": "SS_COLD", "ff_hot": "FF_HOT"}
    assert list(pool.by_key(len, ["ff_hot", "tt"])) == ["ff_hot", "tt"]


def test_default_count_is_the_core_count():
    assert pool.jobs() == (os.cpu_count() or 1)


@pytest.mark.parametrize("count", [1, 4])
def test_a_failing_item_fails_the_call(jobs, count):
    jobs(count)
    started = []

    def work(item):
        started.append(item)
        if item == 2:
            raise ValueError("item 2 failed")
        return item

    with pytest.raises(ValueError, match="item 2 failed"):
        pool.in_parallel(work, range(6))
    if count == 1:
        assert started == [0, 1, 2]


@pytest.mark.parametrize("count", [1, 4])
def test_a_failure_inside_an_item_fails_the_outer_call(jobs, count):
    jobs(count)

    def layer(item):
        if item == ("ss_hot", 3):
            raise RuntimeError("ngspice stopped")
        return item

    def corner(name):
        return pool.in_parallel(layer, [(name, k) for k in range(4)])

    with pytest.raises(RuntimeError, match="ngspice stopped"):
        pool.in_parallel(corner, ["tt", "ss_hot", "ff_hot"])


def test_one_job_runs_the_items_one_at_a_time_in_order(jobs):
    jobs(1)
    gauge = Gauge()
    assert pool.in_parallel(gauge, range(12)) == list(range(12))
    assert gauge.most == 1
    assert gauge.order == list(range(12))


@pytest.mark.parametrize("count", [2, 3])
def test_no_more_than_the_count_run_at_once(jobs, count):
    jobs(count)
    gauge = Gauge()
    assert pool.in_parallel(gauge, range(24)) == list(range(24))
    assert 1 <= gauge.most <= count


@pytest.mark.parametrize("count", [1, 2, 3])
def test_calls_inside_an_item_share_the_count(jobs, count):
    jobs(count)
    gauge = Gauge()
    threads = set()

    def corner(name):
        threads.add(threading.get_ident())
        return pool.in_parallel(gauge, [(name, layer) for layer in range(4)])

    names = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert pool.in_parallel(corner, names) == [[(name, layer) for layer in range(4)] for name in names]
    assert 1 <= gauge.most <= count
    assert len(threads | gauge.threads) <= count


@pytest.mark.parametrize("text", ["0", "-1", "-8", "four", "2.5", "", "4x"])
def test_a_bad_job_count_is_refused(text, capsys):
    with pytest.raises(ValueError):
        pool.job_count(text)
    with pytest.raises(SystemExit) as stopped:
        study.arguments(["--jobs", text, "sizes.json", "study.spice"])
    assert stopped.value.code == 2
    assert "job count" in capsys.readouterr().err


def test_job_count_from_the_command_line():
    assert study.arguments(["--jobs", "3", "sizes.json", "study.spice"]).jobs == 3
    assert study.arguments(["sizes.json", "study.spice"]).jobs is None


@pytest.mark.parametrize("count", [0, -2])
def test_set_jobs_refuses_a_count_under_one(jobs, count):
    before = pool.jobs()
    with pytest.raises(ValueError):
        jobs(count)
    assert pool.jobs() == before


@pytest.mark.parametrize("setting, expected", [([], "-m rodmin.sizing build/sizes.json"),
                                               (["JOBS=3"], "-m rodmin.sizing --jobs 3 build/sizes.json")])
def test_make_passes_the_job_count(setting, expected):
    root = Path(__file__).resolve().parent.parent
    done = subprocess.run(["make", "-n", "-B", "sizes", *setting], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert expected in done.stdout
