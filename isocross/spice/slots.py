from __future__ import annotations

import fcntl
import os
import threading
import time
from collections.abc import Iterator
from contextlib import AbstractContextManager, contextmanager
from pathlib import Path

from isocross.kit import pdk

FOLDER_VARIABLE = "ISOCROSS_SLOTS"

# paces the retry while every slot is held; ngspice batches run for seconds
RETRY_SECONDS = 0.05

_held = threading.local()


class SlotError(RuntimeError):
    pass


def slots_folder() -> Path:
    # under the repository's build folder rather than the block's, so benches of every block share one pool
    given = os.environ.get(FOLDER_VARIABLE)
    return Path(given) if given else pdk.ROOT / "build" / "slots"


class Slots:
    """Slots of one folder, each a lock file that one ngspice process holds while it runs."""

    def __init__(self, folder: str | Path, count: int):
        if count < 1:
            raise ValueError(f"a pool of slots needs at least one slot, not {count}")
        self.folder = Path(folder)
        self.count = count

    def paths(self) -> list[Path]:
        return [self.folder / f"slot_{index}" for index in range(self.count)]

    def _open(self) -> list[int]:
        try:
            self.folder.mkdir(parents=True, exist_ok=True)
        except FileExistsError:
            raise SlotError(f"{self.folder}: not a directory, so it cannot hold the ngspice slots") from None
        except OSError as exc:
            raise SlotError(f"{self.folder}: cannot make the folder of ngspice slots ({exc.strerror})") from None

        # read-only is enough for flock, so benches of other users can share the files
        handles = []
        try:
            for path in self.paths():
                handles.append(os.open(path, os.O_RDONLY | os.O_CREAT, 0o666))
        except OSError as exc:
            for handle in handles:
                os.close(handle)
            raise SlotError(f"{exc.filename}: cannot open the ngspice slot ({exc.strerror})") from None
        return handles

    def _lock_any(self, handles: list[int]) -> int | None:
        for handle in handles:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                continue
            except OSError as exc:
                raise SlotError(f"{self.folder}: cannot lock an ngspice slot ({exc.strerror})") from None
        return None

    @contextmanager
    def take(self) -> Iterator[Path]:
        """Hold one slot, waiting while all are held; yields the slot's file."""
        # a second slot in the same thread could wait on the first forever
        if getattr(_held, "slot", None) is not None:
            raise SlotError(f"this thread already holds {_held.slot}; ngspice slots do not nest")

        # flock locks belong to the open file, so threads of one bench contend like processes
        handles = self._open()
        try:
            taken = self._lock_any(handles)
            while taken is None:
                time.sleep(RETRY_SECONDS)
                taken = self._lock_any(handles)
        except BaseException:
            for handle in handles:
                os.close(handle)
            raise

        for handle in handles:
            if handle != taken:
                os.close(handle)
        path = self.paths()[handles.index(taken)]

        _held.slot = path
        try:
            yield path
        finally:
            _held.slot = None
            os.close(taken)


def slot() -> AbstractContextManager[Path]:
    """One slot of the shared pool, sized to the cores this process may run on."""
    return Slots(slots_folder(), len(os.sched_getaffinity(0))).take()
