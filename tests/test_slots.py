"""The run slots: a count that holds, a leader that goes first, and settings that fail when garbled."""

import os
import subprocess
import sys
import threading
import time

import pytest

from cadfrac import slots


def environment(folder, count):
    return {"CADFRAC_SLOTS": str(folder), "CADFRAC_SLOT_COUNT": str(count)}


def test_no_folder_means_no_limit():
    with slots.slot(environment={}) as index:
        assert index is None


@pytest.mark.parametrize("count", ["", "two", "2.5", "0", "-1"])
def test_a_garbled_or_empty_count_fails(tmp_path, count):
    with pytest.raises(slots.SlotError):
        with slots.slot(environment={"CADFRAC_SLOTS": str(tmp_path), "CADFRAC_SLOT_COUNT": count}):
            pass


def test_never_more_holders_than_slots(tmp_path):
    settings = environment(tmp_path, 2)
    holding, most, lock = [0], [0], threading.Lock()

    def work():
        with slots.slot(environment=settings, leading=False, poll_s=0.01):
            with lock:
                holding[0] += 1
                most[0] = max(most[0], holding[0])
            time.sleep(0.05)
            with lock:
                holding[0] -= 1

    threads = [threading.Thread(target=work) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2


def test_three_slots_let_three_go_together(tmp_path):
    settings = environment(tmp_path, 3)
    barrier = threading.Barrier(3, timeout=10)

    def work():
        with slots.slot(environment=settings, leading=False, poll_s=0.01):
            barrier.wait()

    threads = [threading.Thread(target=work) for _ in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert not barrier.broken


def order_of_takers(tmp_path, first_leads):
    """One slot held; a follower and a leader wait (started in the given order); the slot is freed."""
    settings = environment(tmp_path, 1)
    order = []
    held, release = threading.Event(), threading.Event()

    def holder():
        with slots.slot(environment=settings, leading=False, poll_s=0.01):
            held.set()
            release.wait(10)

    def waiter(name, leading):
        with slots.slot(environment=settings, leading=leading, poll_s=0.01):
            order.append(name)

    first = threading.Thread(target=holder)
    first.start()
    held.wait(10)
    kinds = [("leader", True), ("follower", False)]
    if not first_leads:
        kinds.reverse()
    waiting = [threading.Thread(target=waiter, args=kind) for kind in kinds]
    for thread in waiting:
        thread.start()
        time.sleep(0.05)
    release.set()
    first.join()
    for thread in waiting:
        thread.join()
    return order


@pytest.mark.parametrize("first_leads", [True, False])
def test_a_waiting_leader_takes_the_freed_slot(tmp_path, first_leads):
    assert order_of_takers(tmp_path, first_leads) == ["leader", "follower"]


def test_the_mark_of_a_dead_leader_holds_nobody_back(tmp_path):
    dead = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True,
                          text=True, check=True)
    mark = tmp_path / f"want-{int(dead.stdout)}-1"
    mark.touch()
    with slots.slot(environment=environment(tmp_path, 1), leading=False, poll_s=0.01) as index:
        assert index == 0
    assert not mark.exists()


def test_the_mark_of_a_live_leader_holds_followers_back(tmp_path):
    (tmp_path / f"want-{os.getpid()}-1").touch()
    assert slots.leaders_waiting(tmp_path)


def test_a_stranger_mark_fails(tmp_path):
    (tmp_path / "want-x").touch()
    with pytest.raises(slots.SlotError):
        slots.leaders_waiting(tmp_path)


def test_a_slot_of_a_dead_process_is_free(tmp_path):
    settings = environment(tmp_path, 1)
    script = ("import fcntl, sys; handle = open(sys.argv[1], 'a'); fcntl.flock(handle, fcntl.LOCK_EX); "
              "sys.exit(0)")
    tmp_path.mkdir(exist_ok=True)
    subprocess.run([sys.executable, "-c", script, str(tmp_path / "slot0")], check=True)
    with slots.slot(environment=settings, leading=False, poll_s=0.01) as index:
        assert index == 0


def niceness_after_lead(start, lead_nice):
    """(niceness, stderr) of a child started at niceness start that leads with CADFRAC_LEAD_NICE."""
    code = "import os; from cadfrac import slots; slots.lead(); print(os.nice(0))"
    done = subprocess.run(["nice", "-n", str(start), sys.executable, "-c", code], capture_output=True, text=True,
                          env={**os.environ, "CADFRAC_LEAD_NICE": lead_nice}, cwd=os.path.dirname(os.path.dirname(__file__)),
                          check=True)
    return int(done.stdout), done.stderr


def privileged():
    return os.geteuid() == 0


@pytest.mark.parametrize("start, lead_nice, expected", [(5, "3", 2), (2, "5", 0), (4, "0", 4)])
def test_a_leader_takes_back_its_niceness_where_it_may(start, lead_nice, expected):
    niceness, said = niceness_after_lead(start, lead_nice)
    if privileged() or start == expected:
        assert niceness == expected
    else:
        assert niceness == start and "may not raise its priority" in said


@pytest.mark.parametrize("text", ["five", "-2"])
def test_a_garbled_or_negative_lead_nice_fails(text):
    with pytest.raises(slots.SlotError):
        slots.lead(environment={"CADFRAC_LEAD_NICE": text})
