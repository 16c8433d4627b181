"""Run output file tests."""

import pytest

import ixlo.spice.cache as cache
import ixlo.spice.runner as runner
from ixlo.spice import SpiceError, run


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Send run folders and the cache to a private build folder."""
    monkeypatch.setattr(runner, "BUILD", tmp_path)
    monkeypatch.setattr(cache, "BUILD", tmp_path)
    return tmp_path


# Output files of a run

WRITER = """* divider with swept data
V1 in 0 1.0
R1 in out 1k
R2 out 0 3k
.control
dc v1 0 1 0.5
wrdata ${name} v(out)
.endc
.end
"""


def test_outputs_are_cached_and_restored(build, monkeypatch):
    print("run: a file written by the deck comes back from the cache with the log")
    deck = WRITER.replace("${name}", "sweep.data")
    first = run(deck, "writer", outputs=("sweep.data",))
    path = build / "runs" / "writer" / "sweep.data"
    text = path.read_text()
    assert len(text.splitlines()) == 3
    path.unlink()

    def refuse(*arguments, **options):
        raise AssertionError("ngspice called for a cached deck")

    monkeypatch.setattr(runner.subprocess, "run", refuse)
    assert run(deck, "writer", outputs=("sweep.data",)) == first
    assert path.read_text() == text


def test_output_missing_from_the_cache_reruns(build):
    print("run: a cached log without its output file counts as a miss")
    deck = WRITER.replace("${name}", "sweep.data")
    run(deck, "writer_log_only")
    path = build / "runs" / "writer_log_only" / "sweep.data"
    path.unlink()
    run(deck, "writer_log_only", outputs=("sweep.data",))
    assert path.is_file()


def test_output_not_written_raises(build):
    print("run: a named output that the deck does not write")
    deck = WRITER.replace("${name}", "other.data")
    with pytest.raises(SpiceError, match="the deck wrote no sweep.data"):
        run(deck, "writer_missing", outputs=("sweep.data",))
    assert not list(build.glob("cache/*.log"))
    with pytest.raises(SpiceError, match="output name"):
        run(deck, "writer_missing", outputs=("../sweep.data",))
