import re
from pathlib import Path

from . import TwinageError

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"

KEY = re.compile(r"[A-Za-z][\w-]*:\S+")
LEFT_OUT = re.compile(r"left-out:(?:\*|([^/\s]+)/([^/\s]+)/([^/\s]+))")
MEASURED_ERROR = re.compile(r"[+-]\d+(?:\.\d+)?(?:%| ps)(?!\S)")
ACCURACY = re.compile(r"^twinagebench:(arcs|reference)\b|interval centre|kit median|timed path", re.IGNORECASE)


class PendingError(TwinageError):
    pass


def rows(text, source="the pending list"):
    """(key, reason, row) of every row, none for a list that holds only comments.

    A row without a key or reason, or a garbled left-out row, is refused.
    """
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        row = line.strip()
        if not row or row.startswith("#"):
            continue
        key, reason = (row.split(None, 1) + [""])[:2]
        where = f"{source} line {number}"
        if not KEY.fullmatch(key) or not reason:
            raise PendingError(f"{where} has no key and reason: {row}")
        if key.startswith("left-out:"):
            if not LEFT_OUT.fullmatch(key):
                raise PendingError(f"{where}: {key} is not left-out:CELL/CORNER/ARC")
            if key != "left-out:*" and not MEASURED_ERROR.search(reason):
                raise PendingError(f"{where}: {key} gives no measured error")
        found.append((key, reason, row))
    return found


def accuracy_rows(text, source="the pending list"):
    """The rows that hold an accuracy check, which may never stand on the list. A left-out row is none."""
    return [row for key, _, row in rows(text, source)
            if not key.startswith("left-out:") and ACCURACY.search(row)]


def left_out_arcs(text, source="the pending list"):
    """(cell, corner, arc) of every left-out row that names an arc."""
    return [LEFT_OUT.fullmatch(key).groups() for key, _, _ in rows(text, source)
            if key.startswith("left-out:") and key != "left-out:*"]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    return path.read_text()


def accuracy_rows_in(path):
    return accuracy_rows(read(path), str(path))
