# ============================================================================
# progress.py   Progress lines of the long runs
# ============================================================================
import sys
import threading


class Progress:
    """One flushed line on stdout for every finished step, with the count done of the total."""

    def __init__(self, name, total):
        if isinstance(total, bool) or not isinstance(total, int) or total < 1:
            raise ValueError(f"{name}: a run of {total!r} steps")
        self.name, self.total, self.done = name, total, 0
        self.lock = threading.Lock()

    def step(self, what):
        with self.lock:
            self.done += 1
            print(f"{self.name}: {what} finished, {self.done} of {self.total}", flush=True)


def step(progress, what):
    """A step of a run that may have no progress line."""
    if progress is not None:
        progress.step(what)
