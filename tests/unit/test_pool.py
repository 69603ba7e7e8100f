"""Job pool"""

import os

from foldscan import pool


def test_workers_default_to_the_cores_this_process_may_use():
    assert pool.workers() == len(os.sched_getaffinity(0))
    assert pool.workers(3) == 3


def test_a_job_that_raises_gives_its_error_back_in_place():
    def fails():
        raise ValueError("no")

    found = pool.run([("a", lambda: 1), ("b", fails), ("c", lambda: 3)], 2)
    assert [name for name, _ in found] == ["a", "b", "c"]
    assert found[0][1] == 1 and isinstance(found[1][1], ValueError) and found[2][1] == 3
