import threading
import time

import pytest

from auroraring import slots


@pytest.fixture
def two_slots(tmp_path, monkeypatch):
    monkeypatch.setenv("AURORARING_NGSPICE_SLOTS", "2")
    monkeypatch.setenv("AURORARING_SLOT_DIR", str(tmp_path / "slots"))
    monkeypatch.setattr(slots, "POLL_SECONDS", 0.01)


def test_a_third_run_waits_for_a_slot(two_slots):
    events = []
    release = threading.Event()

    def hold(name):
        with slots.slot():
            events.append(f"{name} in")
            release.wait(5)
            events.append(f"{name} out")

    holders = [threading.Thread(target=hold, args=(name,)) for name in ("a", "b")]
    for thread in holders:
        thread.start()
    while len(events) < 2:
        time.sleep(0.01)
    third = threading.Thread(target=hold, args=("c",))
    third.start()
    time.sleep(0.2)
    assert "c in" not in events
    release.set()
    for thread in holders + [third]:
        thread.join(5)
    assert events.index("c in") > min(events.index("a out"), events.index("b out"))


def test_a_slot_is_given_back_after_an_error(two_slots):
    for _ in range(3):
        with pytest.raises(RuntimeError):
            with slots.slot():
                raise RuntimeError("ngspice failed")
    with slots.slot(), slots.slot():
        pass


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5"])
def test_a_garbled_slot_count_fails(monkeypatch, text):
    monkeypatch.setenv("AURORARING_NGSPICE_SLOTS", text)
    with pytest.raises(ValueError):
        slots.count()


def test_the_count_defaults_to_the_cores(monkeypatch):
    monkeypatch.delenv("AURORARING_NGSPICE_SLOTS", raising=False)
    assert slots.count() >= 1
