"""Job pool"""

import os
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager

from rich.progress import Progress


def workers(asked=None):
    """asked, or the cores this process may run on (taskset and CI runners give fewer than cpu_count)."""
    return max(1, asked or len(os.sched_getaffinity(0)))


_SHARED = None  # the executor of a shared() block


@contextmanager
def shared(n_workers=None):
    """Inside this block every run() submits to one executor of n_workers, so that studies run
    side by side keep every worker busy until the last job; no progress bar is drawn."""
    global _SHARED
    with ThreadPoolExecutor(workers(n_workers)) as executor:
        _SHARED = executor
        try:
            yield executor
        finally:
            _SHARED = None


def run(jobs, n_workers=None, label="jobs"):
    """jobs: a list of (name, callable). Returns [(name, result or exception)] in the jobs' order.

    Each job is one ngspice process in its own folder, so threads suffice; a job that raises
    gives its exception back in its place and the caller decides what it means."""
    if _SHARED is not None:
        return collected(jobs, [_SHARED.submit(job) for _, job in jobs])
    with ThreadPoolExecutor(workers(n_workers)) as pool, Progress(transient=True) as progress:
        bar = progress.add_task(label, total=len(jobs))
        futures = [pool.submit(job) for _, job in jobs]
        return collected(jobs, futures, lambda: progress.advance(bar))


def collected(jobs, futures, advance=lambda: None):
    results = [None] * len(jobs)
    for k, future in enumerate(futures):
        try:
            results[k] = future.result()
        except Exception as error:  # handed back, never swallowed
            results[k] = error
        advance()
    return list(zip((name for name, _ in jobs), results))
