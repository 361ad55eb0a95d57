"""Independent runs of the study side by side, on one shared pool of threads."""

import os
import threading
from concurrent.futures import ThreadPoolExecutor

_lock = threading.Lock()
_jobs = os.cpu_count() or 1
_executor = None


def job_count(text):
    """A worker count from the command line, a whole number of at least one."""
    try:
        count = int(text)
    except (TypeError, ValueError):
        raise ValueError(f"the job count must be a whole number, not {text!r}") from None
    if count < 1:
        raise ValueError(f"the job count must be at least 1, not {count}")
    return count


def set_jobs(count):
    """Run at most count items at once from now on."""
    global _jobs, _executor
    count = job_count(count)
    with _lock:
        old, _executor, _jobs = _executor, None, count
    if old is not None:
        old.shutdown(wait=True)


def jobs():
    return _jobs


def _workers():
    global _executor
    with _lock:
        if _executor is None and _jobs > 1:
            _executor = ThreadPoolExecutor(max_workers=_jobs - 1, thread_name_prefix="rodmin-study")
        return _executor


class _Batch:
    """The items of one in_parallel call. Each item is claimed once, by a pool thread or by the caller."""

    def __init__(self, work, items):
        self.work = work
        self.items = items
        self.results = [None] * len(items)
        self.errors = {}
        self.claimed = [False] * len(items)
        self.left = len(items)
        self.stopped = False
        self.done = threading.Condition()

    def claim(self, index):
        with self.done:
            if self.claimed[index]:
                return False
            self.claimed[index] = True
            if self.errors or self.stopped:
                self.left -= 1
                self.done.notify_all()
                return False
            return True

    def run(self, index):
        if not self.claim(index):
            return
        try:
            self.results[index] = self.work(self.items[index])
        except BaseException as error:
            with self.done:
                self.errors[index] = error
        with self.done:
            self.left -= 1
            self.done.notify_all()

    def stop(self):
        with self.done:
            self.stopped = True

    def wait(self):
        with self.done:
            self.done.wait_for(lambda: self.left == 0)
        if self.errors:
            raise self.errors[min(self.errors)]
        return self.results


def in_parallel(work, items):
    """work(item) for every item, at most jobs() at once over the whole study, with the results in the order of
    items. An item that fails stops the items not yet started, and once the running ones end, the exception of the
    earliest failed item is raised."""
    items = list(items)
    executor = _workers()
    if executor is None or len(items) < 2:
        return [work(item) for item in items]

    # The caller runs its own items too, so a call made inside an item neither waits on a full pool nor adds a
    # thread. The pool's threads and the study's main thread are never more than jobs().
    batch = _Batch(work, items)
    for index in range(len(items)):
        executor.submit(batch.run, index)
    try:
        for index in range(len(items)):
            batch.run(index)
        return batch.wait()
    except BaseException:
        batch.stop()
        raise


def by_key(work, keys):
    """{key: work(key)} for every key, side by side, in the order of keys."""
    keys = list(keys)
    return dict(zip(keys, in_parallel(work, keys)))


def together(calls):
    """{key: call()} for every call of calls, side by side, in the order of calls."""
    return dict(zip(calls, in_parallel(lambda call: call(), list(calls.values()))))
