import fcntl
import multiprocessing
import os
import signal
import threading
import time

import pytest

from isocross.spice.slots import FOLDER_VARIABLE, SlotError, Slots, slot

CONTEXT = multiprocessing.get_context("spawn")


def hold(folder, count, start, record, seconds):
    start.wait()
    with Slots(folder, count).take():
        entered = time.monotonic()
        time.sleep(seconds)
        exited = time.monotonic()
    record.write_text(f"{entered} {exited}\n")


def hold_forever(folder, held):
    with Slots(folder, 1).take():
        held.set()
        time.sleep(60)


def run_holders(tmp_path, count, workers, seconds):
    folder = tmp_path / "slots"
    start = CONTEXT.Barrier(workers, timeout=20)
    records = [tmp_path / f"holder_{index}.txt" for index in range(workers)]
    processes = [CONTEXT.Process(target=hold, args=(folder, count, start, record, seconds)) for record in records]
    try:
        for process in processes:
            process.start()
        for process in processes:
            process.join(30)
    finally:
        for process in processes:
            if process.is_alive():
                process.kill()
    assert [process.exitcode for process in processes] == [0] * workers

    spans = []
    for record in records:
        entered, exited = record.read_text().split()
        spans.append((float(entered), float(exited)))
    return sorted(spans)


def most_held(spans):
    events = sorted([(entered, 1) for entered, _ in spans] + [(exited, -1) for _, exited in spans],
                    key=lambda event: (event[0], event[1]))
    held = most = 0
    for _, step in events:
        held += step
        most = max(most, held)
    return most


def is_locked(path):
    handle = os.open(path, os.O_RDONLY)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        return True
    finally:
        os.close(handle)
    return False


def test_two_slots_hold_at_most_two(tmp_path):
    spans = run_holders(tmp_path, count=2, workers=6, seconds=0.2)
    assert len(spans) == 6
    assert most_held(spans) == 2
    assert sorted(path.name for path in (tmp_path / "slots").iterdir()) == ["slot_0", "slot_1"]


def test_one_slot_runs_in_turn(tmp_path):
    spans = run_holders(tmp_path, count=1, workers=4, seconds=0.1)
    for (_, exited), (entered, _) in zip(spans, spans[1:]):
        assert entered >= exited


def test_killed_holder_frees_its_slot(tmp_path):
    folder = tmp_path / "slots"
    held = CONTEXT.Event()
    child = CONTEXT.Process(target=hold_forever, args=(folder, held))
    child.start()
    try:
        assert held.wait(20), "the child never took the slot"
        assert is_locked(folder / "slot_0")
    finally:
        os.kill(child.pid, signal.SIGKILL)
        child.join(20)
    assert child.exitcode == -signal.SIGKILL

    assert not is_locked(folder / "slot_0")
    with Slots(folder, 1).take() as taken:
        assert taken == folder / "slot_0"


def test_threads_hold_separate_slots(tmp_path):
    slots = Slots(tmp_path, 2)
    taken = []
    both = threading.Barrier(2, timeout=10)

    def take():
        with slots.take() as path:
            taken.append((path, is_locked(path)))
            both.wait()

    threads = [threading.Thread(target=take) for _ in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(20)
    assert not any(thread.is_alive() for thread in threads)
    assert sorted(taken) == [(path, True) for path in slots.paths()]
    assert not any(is_locked(path) for path in slots.paths())


def test_no_second_slot_in_one_thread(tmp_path):
    slots = Slots(tmp_path, 2)
    with slots.take() as first:
        with pytest.raises(SlotError, match="already holds .*slot_0.*do not nest"):
            with slots.take():
                pass
        assert is_locked(first)
    with slots.take():
        pass


def test_folder_that_is_a_file_fails(tmp_path):
    path = tmp_path / "slots"
    path.write_text("")
    with pytest.raises(SlotError, match=f"{path}: not a directory"):
        with Slots(path, 2).take():
            pass


def test_folder_under_a_file_fails(tmp_path):
    (tmp_path / "build").write_text("")
    folder = tmp_path / "build" / "slots"
    with pytest.raises(SlotError, match=f"{folder}: cannot make the folder"):
        with Slots(folder, 2).take():
            pass


@pytest.mark.parametrize("count", [0, -1])
def test_count_below_one_fails(tmp_path, count):
    with pytest.raises(ValueError, match=f"not {count}"):
        Slots(tmp_path, count)


def test_pool_of_the_affinity_mask(tmp_path, monkeypatch):
    monkeypatch.setenv(FOLDER_VARIABLE, str(tmp_path / "shared"))
    with slot() as taken:
        assert taken == tmp_path / "shared" / "slot_0"
        assert is_locked(taken)
    names = sorted(path.name for path in (tmp_path / "shared").iterdir())
    assert names == sorted(f"slot_{index}" for index in range(len(os.sched_getaffinity(0))))
