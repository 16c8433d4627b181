"""Progress lines."""

import threading
import time

PERIOD_S = 50.0

# The heartbeat of the job that this process runs now
current = None


class Heartbeat:
    """A line for a job whenever PERIOD_S seconds pass without one, so that no long step is silent."""

    def __init__(self, label, write, period=PERIOD_S):
        self.label = label
        self.write = write
        self.period = period
        self.last = "start"
        self.started = self.stamp = time.monotonic()
        self._stop = threading.Event()
        self._thread = threading.Thread(target=self._watch, daemon=True)

    def note(self, message):
        self.last = message
        self.stamp = time.monotonic()

    def _watch(self):
        while not self._stop.wait(min(5.0, self.period)):
            now = time.monotonic()
            if now - self.stamp >= self.period:
                last = self.last
                self.write(f"{self.label}: still at \"{last}\", {(now - self.started) / 60:.1f} min since start")
                self.last, self.stamp = last, time.monotonic()

    def __enter__(self):
        global current
        current = self
        self._thread.start()
        return self

    def __exit__(self, *exc):
        global current
        self._stop.set()
        self._thread.join()
        current = None
        return False


def note(message):
    """Tell the running job's heartbeat that a line was printed."""
    if current is not None:
        current.note(message)
