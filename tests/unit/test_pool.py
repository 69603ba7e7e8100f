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


def test_runs_inside_a_shared_block_use_its_workers_and_keep_their_order():
    import threading
    import time

    running, peak, lock = [0], [0], threading.Lock()

    def job(value):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return value

    def study(offset):
        return pool.run([(k, lambda k=k: job(offset + k)) for k in range(4)], 8)

    print("three studies of 4 jobs side by side on 2 shared workers")
    with pool.shared(2):
        threads = [threading.Thread(target=lambda o=o: found.append((o, study(o)))) for o in (0, 10, 20)]
        found = []
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    assert peak[0] == 2
    assert sorted(found) == [(o, [(k, o + k) for k in range(4)]) for o in (0, 10, 20)]


def test_a_job_that_raises_in_a_shared_block_gives_its_error_back():
    def fails():
        raise ValueError("no")

    with pool.shared(1):
        found = pool.run([("a", fails), ("b", lambda: 2)])
    assert isinstance(found[0][1], ValueError) and found[1][1] == 2
