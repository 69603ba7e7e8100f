"""Report figure files"""

import multiprocessing
import traceback
from contextlib import contextmanager

_PENDING = None  # (figure, path, rect) waiting for the end of a deferred() block


def save(figure, path, rect=None):
    """Lay out the figure (tight_layout within rect; None keeps its own layout) and write its PNG,
    at once or at the end of a deferred() block."""
    if _PENDING is not None:
        _PENDING.append((figure, path, rect))
    else:
        finish(figure, path, rect)


def finish(figure, path, rect):
    if rect is not None:
        figure.tight_layout(rect=rect)
    figure.savefig(path)


@contextmanager
def deferred(workers):
    """Inside this block each figure is only drawn; at its end the layouts and PNGs, which take
    most of a report's time, run in workers forked processes."""
    global _PENDING
    _PENDING = []
    try:
        yield
        pending = _PENDING
    finally:
        _PENDING = None
    write_all(pending, workers)


def write_all(pending, workers):
    """Every pending figure's layout and PNG; a process that fails fails the report."""
    workers = max(1, min(workers, len(pending)))
    if workers == 1:
        for entry in pending:
            finish(*entry)
        return

    # forked children share the drawn figures, so nothing is pickled
    context = multiprocessing.get_context("fork")
    children = [context.Process(target=write_share, args=(pending[k::workers],)) for k in range(workers)]
    for child in children:
        child.start()
    for child in children:
        child.join()
    failed = [child.exitcode for child in children if child.exitcode != 0]
    if failed:
        raise RuntimeError(f"{len(failed)} of {workers} figure writers failed (exit {failed})")


def write_share(share):
    try:
        for entry in share:
            finish(*entry)
    except BaseException:
        traceback.print_exc()
        raise
