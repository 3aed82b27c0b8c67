"""A limit, by count, on how many of the project's ngspice runs go at once on the machine.

make check starts every run of the main configuration at once. With every bench's ngspice runs going
together, 57 to 78 processes shared 8 cores and the machine's 24 GB filled: each run went slower by the
switching, and on a loaded machine the largest run was lost. A bench that runs ngspice through this
module takes one of CADFRAC_SLOT_COUNT slots in the folder CADFRAC_SLOTS for each run and gives it back
when the run ends. A slot is a lock file held with flock, so a run that dies gives its slot back.

The loop and power benches lead: while one of their runs waits, no other bench takes a free slot, and
where make check starts signoff at a lower priority (CADFRAC_LEAD_NICE), they take back that much of
it, so their chain, CI's longest, keeps a core for each run. Without CADFRAC_SLOTS (a bench run by
hand) every run starts at once.
"""

import fcntl
import os
import sys
import threading
import time
from contextlib import contextmanager
from pathlib import Path

POLL_S = 0.5

_leading = False


class SlotError(RuntimeError):
    pass


def lead(environment=None):
    """Make this process's runs go before those of the other benches; returns the niceness it took back.

    Raising a priority needs the right to do so; without it the bench says so and runs at the priority
    it was given, which changes when its runs go and not what they compute.
    """
    global _leading
    _leading = True
    environment = os.environ if environment is None else environment
    text = environment.get("CADFRAC_LEAD_NICE", "").strip()
    if not text:
        return 0
    try:
        back = int(text)
    except ValueError:
        raise SlotError(f"CADFRAC_LEAD_NICE is {text!r}, not a whole number") from None
    if back < 0:
        raise SlotError(f"CADFRAC_LEAD_NICE is {back}; it gives back priority, so it can't be negative")
    back = min(back, os.nice(0))
    if back == 0:
        return 0
    try:
        os.nice(-back)
    except PermissionError:
        print(f"slots: this bench may not raise its priority, so it runs at niceness {os.nice(0)}", file=sys.stderr)
        return 0
    return back


def settings(environment=None):
    """(folder, count) from the environment, or None when no limit is set."""
    environment = os.environ if environment is None else environment
    folder = environment.get("CADFRAC_SLOTS", "").strip()
    if not folder:
        return None
    text = environment.get("CADFRAC_SLOT_COUNT", "").strip()
    try:
        count = int(text)
    except ValueError:
        raise SlotError(f"CADFRAC_SLOT_COUNT is {text!r}, not a whole number") from None
    if count < 1:
        raise SlotError(f"CADFRAC_SLOT_COUNT is {count}; at least one run must be able to go")
    return Path(folder), count


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def leaders_waiting(folder):
    """Whether a leading run of a live process waits; the marks of dead processes are removed."""
    waiting = False
    for mark in folder.glob("want-*"):
        try:
            pid = int(mark.name.split("-")[1])
        except (IndexError, ValueError):
            raise SlotError(f"{mark} is not a mark this module writes") from None
        if _alive(pid):
            waiting = True
        else:
            mark.unlink(missing_ok=True)
    return waiting


def _try_take(folder, count):
    for index in range(count):
        handle = open(folder / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return index, handle
    return None


@contextmanager
def slot(environment=None, leading=None, poll_s=POLL_S):
    """Hold one slot for the body; yields its index, or None when no limit is set."""
    found = settings(environment)
    if found is None:
        yield None
        return
    folder, count = found
    folder.mkdir(parents=True, exist_ok=True)
    leading = _leading if leading is None else leading
    mark = folder / f"want-{os.getpid()}-{threading.get_ident()}"
    taken = None
    try:
        while taken is None:
            if leading:
                mark.touch()
            if leading or not leaders_waiting(folder):
                taken = _try_take(folder, count)
            if taken is None:
                time.sleep(poll_s)
    finally:
        if leading:
            mark.unlink(missing_ok=True)
    index, handle = taken
    try:
        yield index
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
