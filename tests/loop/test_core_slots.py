import fcntl
import threading
import time

import pytest

import simulation


@pytest.fixture
def two_slots(tmp_path, monkeypatch):
    monkeypatch.setattr(simulation, "CORE_FOLDER", tmp_path / "cores")
    monkeypatch.setattr(simulation, "CORE_SLOTS", 2)
    monkeypatch.setattr(simulation, "CORE_POLL", 0.01)
    return tmp_path / "cores"


def held_slots(folder):
    """Slots whose lock another open file description holds."""
    held = 0
    for path in sorted(folder.glob("slot*.lock")):
        with open(path, "a") as probe:
            try:
                fcntl.flock(probe, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                held += 1
    return held


def test_a_holder_takes_one_slot_and_gives_it_back(two_slots):
    with simulation.core_slots():
        assert held_slots(two_slots) == 1
    assert held_slots(two_slots) == 0


def test_a_request_waits_while_every_slot_is_held(two_slots):
    order = []
    release = threading.Event()

    def holder(name):
        with simulation.core_slots():
            order.append(f"{name} in")
            release.wait(5)
        order.append(f"{name} out")

    holders = [threading.Thread(target=holder, args=(name,)) for name in ("a", "b")]
    for thread in holders:
        thread.start()
    while len(order) < 2:
        time.sleep(0.01)

    waiter = threading.Thread(target=holder, args=("c",))
    waiter.start()
    time.sleep(0.2)
    assert "c in" not in order
    release.set()
    for thread in holders + [waiter]:
        thread.join(5)
    assert order.index("c in") > min(order.index("a out"), order.index("b out"))
    assert held_slots(two_slots) == 0


def test_an_older_request_for_several_slots_is_served_first(two_slots):
    order = []
    release = threading.Event()

    def request(name, count):
        with simulation.core_slots(count):
            order.append(f"{name} in")
            release.wait(5)
        order.append(f"{name} out")

    with simulation.core_slots():
        flow = threading.Thread(target=request, args=("flow", 2))
        flow.start()
        time.sleep(0.1)
        single = threading.Thread(target=request, args=("single", 1))
        single.start()
        time.sleep(0.2)
        # One slot is free, but it is kept for the older request for two.
        assert order == []
    time.sleep(0.2)
    assert order == ["flow in"]
    release.set()
    for thread in (flow, single):
        thread.join(5)
    assert order.index("single in") > order.index("flow out")


def test_a_ticket_whose_holder_ended_is_removed(two_slots):
    queue = two_slots / "queue"
    queue.mkdir(parents=True)
    stale = queue / f"{0:020d}.{0:020d}.1.1.2"
    stale.write_text("")
    with simulation.core_slots():
        assert held_slots(two_slots) == 1
    assert not stale.exists()
    assert list(queue.iterdir()) == []


def test_a_bench_started_earlier_is_served_first(two_slots, monkeypatch):
    monkeypatch.setattr(simulation, "CORE_SLOTS", 1)
    order = []
    release = threading.Event()
    started = threading.Event()

    def holder():
        with simulation.core_slots():
            started.set()
            release.wait(5)

    def request(name):
        with simulation.core_slots():
            order.append(name)

    first = threading.Thread(target=holder)
    first.start()
    started.wait(5)
    # A ticket takes its bench's start time when it is made, so each request is made under its own.
    requests = []
    for name, bench_start in (("younger", 200), ("older", 100)):
        monkeypatch.setattr(simulation, "BENCH_START", bench_start)
        requests.append(threading.Thread(target=request, args=(name,)))
        requests[-1].start()
        time.sleep(0.1)
    assert order == []
    release.set()
    for thread in [first] + requests:
        thread.join(5)
    assert order == ["older", "younger"]


def test_a_request_for_more_than_the_machine_takes_every_slot(two_slots):
    with simulation.core_slots(5):
        assert held_slots(two_slots) == 2
    assert held_slots(two_slots) == 0
