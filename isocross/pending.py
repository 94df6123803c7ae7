from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

KINDS = ("isocross", "brief", "miss")

# kit median, unseen points and timed paths; the sense rows are hand checks, not accuracy gates
ACCURACY = re.compile(r"^(?!sense_)(\w+_(kit|delay|pushout|glitch)|quiet_paths|si_paths)$")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read_pending(path) -> list[Row]:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise PendingError(f"{path}: cannot read the pending list ({exc.strerror or exc})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reason = reason.strip()
        kind = key.split(":", 1)[0]
        if kind not in KINDS or ":" not in key:
            raise PendingError(f"{path}:{number}: key {key!r} is none of {', '.join(k + ':' for k in KINDS)}")
        if not reason:
            raise PendingError(f"{path}:{number}: row {key} gives no reason")
        if kind == "brief" and not reason.startswith("not built"):
            raise PendingError(f"{path}:{number}: brief row {key} does not say 'not built'")
        if kind == "miss" and not re.search(r"\d", reason):
            raise PendingError(f"{path}:{number}: miss row {key} gives no measured value")
        rows.append(Row(key, reason, number))
    return rows


def accuracy_rows(rows: list[Row]) -> list[Row]:
    """Rows whose key names an accuracy gate, under any prefix."""
    return [row for row in rows if any(ACCURACY.match(part) for part in re.split(r"[:/]", row.key))]
