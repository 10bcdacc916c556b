import subprocess
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import simulate  # noqa: E402

HOLDER = """
import fcntl, sys
handle = open(sys.argv[1], "a")
fcntl.flock(handle, fcntl.LOCK_EX)
print("held", flush=True)
sys.stdin.read()
"""


def hold_in_other_process(path):
    process = subprocess.Popen([sys.executable, "-c", HOLDER, str(path)], stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, text=True)
    assert process.stdout.readline().strip() == "held"
    return process


def test_first_free_slot_is_taken(tmp_path):
    first = simulate.free_slot(2, tmp_path)
    second = simulate.free_slot(2, tmp_path)
    assert (first[0], second[0]) == (0, 1)
    assert simulate.free_slot(2, tmp_path) is None
    first[1].close()
    assert simulate.free_slot(2, tmp_path)[0] == 0


def test_slot_held_by_another_process(tmp_path):
    holder = hold_in_other_process(tmp_path / "slot0")
    try:
        assert simulate.free_slot(1, tmp_path) is None
        assert simulate.free_slot(2, tmp_path)[0] == 1
    finally:
        holder.kill()
        holder.wait()
    # a holder that dies gives its slot back
    assert simulate.free_slot(1, tmp_path)[0] == 0


def test_waiter_gets_the_slot_when_it_is_given_back(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "SLOT_POLL_SECONDS", 0.01)
    holder = hold_in_other_process(tmp_path / "slot0")
    entered = threading.Event()

    def wait_for_slot():
        with simulate.simulator_slot(count=1, folder=tmp_path) as index:
            assert index == 0
            entered.set()

    waiter = threading.Thread(target=wait_for_slot)
    waiter.start()
    assert not entered.is_set()
    holder.stdin.close()
    holder.wait()
    waiter.join()
    assert entered.is_set()
    assert simulate.free_slot(1, tmp_path)[0] == 0


def test_slot_given_back_after_an_error(tmp_path):
    with pytest.raises(RuntimeError):
        with simulate.simulator_slot(count=1, folder=tmp_path):
            raise RuntimeError("run failed")
    assert simulate.free_slot(1, tmp_path)[0] == 0


def test_pool_left_out(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "shared_slots", False)
    with simulate.simulator_slot(count=1, folder=tmp_path / "pool") as index:
        assert index is None
    assert not (tmp_path / "pool").exists()


def test_empty_pool_fails(tmp_path):
    with pytest.raises(ValueError):
        simulate.free_slot(0, tmp_path)


def test_waiters_take_slots_in_order(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "SLOT_POLL_SECONDS", 0.01)
    holder = hold_in_other_process(tmp_path / "slot0")
    order = []
    queued = []

    def wait_for_slot(name):
        with simulate.simulator_slot(count=1, folder=tmp_path):
            order.append(name)

    # each waiter is queued before the next starts
    waiters = []
    for name in ("first", "second", "third"):
        waiter = threading.Thread(target=wait_for_slot, args=(name,))
        waiter.start()
        while len(list((tmp_path / "queue").glob("[0-9]*"))) < len(waiters) + 1:
            pass
        waiters.append(waiter)
        queued.append(name)
    holder.stdin.close()
    holder.wait()
    for waiter in waiters:
        waiter.join()
    assert order == queued
    assert not list((tmp_path / "queue").iterdir())


def test_ticket_of_an_ended_waiter_is_passed_over(tmp_path):
    queue = tmp_path / "queue"
    queue.mkdir()
    stale = queue / f"{1:020d}-1-1"
    stale.write_text("")
    with simulate.queue_ticket(tmp_path) as ticket:
        assert simulate.first_in_queue(ticket, tmp_path)
    assert not stale.exists()


def test_live_older_ticket_goes_first(tmp_path):
    queue = tmp_path / "queue"
    queue.mkdir()
    older = queue / f"{1:020d}-1-1"
    holder = hold_in_other_process(older)
    try:
        with simulate.queue_ticket(tmp_path) as ticket:
            assert not simulate.first_in_queue(ticket, tmp_path)
    finally:
        holder.kill()
        holder.wait()
    with simulate.queue_ticket(tmp_path) as ticket:
        assert simulate.first_in_queue(ticket, tmp_path)


@pytest.mark.parametrize("bench, folder, count, niceness", [("retime", "retime", 10, 10), ("divider", "divider", 1, 0),
                                                                  ("model", "", 8, 0)])
def test_bench_takes_its_pool_and_priority(monkeypatch, capsys, bench, folder, count, niceness):
    monkeypatch.setattr(simulate, "pool", ("", simulate.SIMULATOR_SLOTS))
    increments = []
    monkeypatch.setattr(simulate.os, "nice", increments.append)
    assert simulate.bench_main(bench, lambda: {"figure": "1"}) == 0
    assert simulate.pool == (folder, count)
    assert increments == [niceness]
    assert capsys.readouterr().out == "figure = 1\n"
