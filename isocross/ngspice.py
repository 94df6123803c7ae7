from __future__ import annotations

import os
import re
import subprocess
from collections.abc import Sequence
from pathlib import Path

from isocross.raw import RawError, RawPlot, read_raw


class SimulationError(RuntimeError):
    pass


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
set numdgt=10
"""

# the kit models and cells at tt, ss and ff print no error or warning line, so none is let through
BENIGN: tuple[str, ...] = ()

_ALARM = re.compile(r"error|warning", re.IGNORECASE)
_BENIGN = tuple(re.compile(pattern) for pattern in BENIGN)

# ngspice prints this only when it has read the .spiceinit beside the deck
_SPICEINIT_READ = re.compile(r"^Note: Compatibility modes selected: hs a\s*$")


def alarm_lines(log_text: str) -> list[tuple[int, str]]:
    found = []
    for number, line in enumerate(log_text.splitlines(), 1):
        if _ALARM.search(line) and not any(pattern.fullmatch(line.strip()) for pattern in _BENIGN):
            found.append((number, line.strip()))
    return found


def run_batch(
    deck: str, folder: Path, raw_files: Sequence[str], keep_raw: bool = False
) -> dict[str, list[RawPlot]]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "deck.sp"
    log_path = folder / "deck.log"
    raw_paths = {name: folder / name for name in raw_files}

    # stale raw files would pass for this run's output
    for path in raw_paths.values():
        path.unlink(missing_ok=True)

    deck_path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # SPICE_USERINIT_DIR would take precedence over the .spiceinit beside the deck
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment["OMP_NUM_THREADS"] = "1"

    try:
        with open(log_path, "w") as log:
            try:
                process = subprocess.run(
                    ["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                    stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                )
            except FileNotFoundError:
                raise SimulationError(
                    f"ngspice not found on PATH, so {deck_path} was not simulated"
                ) from None

        log_text = log_path.read_text(errors="replace")
        alarms = alarm_lines(log_text)
        if alarms:
            number, line = alarms[0]
            more = f" and {len(alarms) - 1} more such lines" if len(alarms) > 1 else ""
            raise SimulationError(f"{log_path}:{number}: {line}{more}")
        if process.returncode != 0:
            raise SimulationError(f"{log_path}: ngspice exited with code {process.returncode}")
        if not any(_SPICEINIT_READ.match(line) for line in log_text.splitlines()):
            raise SimulationError(
                f"{log_path}: ngspice did not report the settings of {folder / '.spiceinit'}"
            )

        results = {}
        for name, path in raw_paths.items():
            if not path.is_file():
                raise SimulationError(f"{path}: raw file not written (see {log_path})")
            if path.stat().st_size == 0:
                raise SimulationError(f"{path}: raw file is empty (see {log_path})")
            try:
                results[name] = read_raw(path)
            except RawError as exc:
                raise SimulationError(f"{exc} (see {log_path})") from None
        return results
    finally:
        if not keep_raw:
            for path in raw_paths.values():
                path.unlink(missing_ok=True)
