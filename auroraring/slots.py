"""A machine-wide count of the ngspice runs that the project's command benches start.

signoff runs many command benches side by side, and each of them starts up to PARALLEL_RUNS ngspice runs of
its own, so without a bound the runs outnumber the cores, and every run then costs more CPU time for the same
work (the race bench at tt took 45 s alone and 57 s to 59 s of CPU inside CI on 8 cores). Each run takes one
of SLOTS lock files before ngspice starts and gives it back when ngspice ends; a run that finds every slot
taken waits for one. The count is that of the cores this process may use, or AURORARING_NGSPICE_SLOTS."""

import fcntl
import os
import time
from contextlib import contextmanager
from pathlib import Path

POLL_SECONDS = 0.5


def count():
    text = os.environ.get("AURORARING_NGSPICE_SLOTS")
    if text:
        if not text.isdigit() or int(text) < 1:
            raise ValueError(f"AURORARING_NGSPICE_SLOTS must be a whole number of 1 or more, not {text!r}")
        return int(text)
    return len(os.sched_getaffinity(0))


def folder():
    return Path(os.environ.get("AURORARING_SLOT_DIR") or f"/tmp/auroraring-ngspice-slots-{os.getuid()}")


def _take(place, total):
    """The handle of a free slot, held locked, or None when all are taken."""
    for index in range(total):
        handle = open(place / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextmanager
def slot():
    """Holds one slot for the length of the with block. The lock goes with the process, so a run that
    crashes gives its slot back."""
    place, total = folder(), count()
    place.mkdir(parents=True, exist_ok=True)
    handle = _take(place, total)
    while handle is None:
        time.sleep(POLL_SECONDS)
        handle = _take(place, total)
    try:
        yield
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
