"""Report figures written at once or by forked writers"""

import pytest
from matplotlib.figure import Figure

from foldscan.report import figures


def drawn(k):
    figure = Figure(figsize=(2, 2), dpi=40)
    figure.subplots().plot([0, 1], [k, 1 - k])
    return figure


def test_a_figure_outside_a_block_is_written_at_once(tmp_path):
    figures.save(drawn(0), tmp_path / "a.png", rect=(0, 0, 1, 1))
    assert (tmp_path / "a.png").stat().st_size > 0


@pytest.mark.parametrize("workers", [1, 2, 5])
def test_a_block_writes_every_figure_at_its_end(tmp_path, workers):
    print(f"five figures, {workers} writers")
    with figures.deferred(workers):
        for k in range(5):
            figures.save(drawn(k), tmp_path / f"{k}.png", rect=None if k % 2 else (0, 0, 1, 1))
        assert not list(tmp_path.iterdir())
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"{k}.png" for k in range(5)]


def test_the_writers_leave_the_same_files_as_one_process(tmp_path):
    for folder, workers in (("one", 1), ("two", 2)):
        (tmp_path / folder).mkdir()
        with figures.deferred(workers):
            for k in range(3):
                figures.save(drawn(k), tmp_path / folder / f"{k}.png", rect=(0, 0, 1, 1))
    for k in range(3):
        assert (tmp_path / "one" / f"{k}.png").read_bytes() == (tmp_path / "two" / f"{k}.png").read_bytes()


def test_a_figure_that_cannot_be_written_fails_the_block(tmp_path):
    with pytest.raises(RuntimeError, match="figure writers failed"):
        with figures.deferred(2):
            figures.save(drawn(0), tmp_path / "a.png")
            figures.save(drawn(1), tmp_path / "missing" / "b.png")


def test_a_block_that_raises_writes_nothing(tmp_path):
    with pytest.raises(ValueError):
        with figures.deferred(2):
            figures.save(drawn(0), tmp_path / "a.png")
            raise ValueError("drawing failed")
    assert not (tmp_path / "a.png").exists()
    figures.save(drawn(1), tmp_path / "b.png")
    assert (tmp_path / "b.png").exists()
