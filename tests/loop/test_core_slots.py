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


def test_several_slots_are_taken_all_or_none(two_slots):
    with simulation.core_slots():
        taken = threading.Event()

        def flow():
            with simulation.core_slots(2):
                taken.set()

        thread = threading.Thread(target=flow)
        thread.start()
        time.sleep(0.2)
        assert not taken.is_set()
        # One slot is free, and the request for two keeps none of it meanwhile.
        other = threading.Event()

        def single():
            with simulation.core_slots():
                other.set()

        single_thread = threading.Thread(target=single)
        single_thread.start()
        single_thread.join(5)
        assert other.is_set()
    thread.join(5)
    assert taken.is_set()


def test_a_request_for_more_than_the_machine_takes_every_slot(two_slots):
    with simulation.core_slots(5):
        assert held_slots(two_slots) == 2
    assert held_slots(two_slots) == 0
