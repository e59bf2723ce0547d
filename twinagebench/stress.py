import csv
import math
from pathlib import Path

from . import TwinageError

ROOT = Path(__file__).resolve().parent.parent
STRESS = ROOT / "liberty" / "stress.csv"
COMMAND = "python -m twinagebench stress"
# the profile that made the shipped aged library
DEFAULT = "toggle"

FIELDS = ("cell", "profile", "device", "gate", "kind", "fraction", "stress_intervals", "glitches", "period_cycles",
          "shift_mv")
KINDS = ("static", "switching", "never")


class StressError(TwinageError):
    pass


def read_stress(path=STRESS):
    """The rows of a stress table. A table with a garbled row is refused.

    Whether the table is current is the currency check's to say: an aged netlist carries its shifts, so a
    deck made from a table of other rows is another deck.
    """
    path = Path(path)
    if not path.is_file():
        raise StressError(f"stress table {path} is missing: run {COMMAND}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise StressError(f"stress table {path} has the columns {reader.fieldnames}, not {list(FIELDS)}")
    rows = []
    for number, row in enumerate(reader, 2):
        where = f"stress table {path}, row {number}"
        if None in row or any(row[key] is None for key in FIELDS):
            raise StressError(f"{where} does not have {len(FIELDS)} fields")
        if row["kind"] not in KINDS:
            raise StressError(f"{where}: kind {row['kind']!r} is not one of {', '.join(KINDS)}")
        try:
            fraction, shift_mv = float(row["fraction"]), float(row["shift_mv"])
            counts = int(row["stress_intervals"]), int(row["glitches"])
        except ValueError as error:
            raise StressError(f"{where} holds a field that is no number ({error})") from None
        if not (0.0 <= fraction <= 1.0 and math.isfinite(shift_mv) and shift_mv >= 0.0 and min(counts) >= 0):
            raise StressError(f"{where}: a fraction, count or shift is out of range")
        period = _period(row, where)
        switching = 0.0 < fraction < 1.0 and counts[0] > 0 and period is not None
        held = {"static": 1.0, "never": 0.0}.get(row["kind"])
        if (row["kind"] == "switching") != switching or (held is not None and (fraction != held or counts[0])):
            raise StressError(f"{where}: kind {row['kind']} does not fit fraction {fraction}, "
                               f"{counts[0]} stress intervals and period {row['period_cycles']!r}")
        rows.append({**row, "fraction": fraction, "shift_mv": shift_mv, "stress_intervals": counts[0],
                     "glitches": counts[1], "period_cycles": period})
    if not rows:
        raise StressError(f"stress table {path} holds no row")
    return rows


def _period(row, where):
    """The period in clock periods of a switching row, or None where the field is empty."""
    if row["period_cycles"] == "":
        return None
    try:
        period = float(row["period_cycles"])
    except ValueError:
        raise StressError(f"{where}: period {row['period_cycles']!r} is no number") from None
    if not (math.isfinite(period) and period > 0.0):
        raise StressError(f"{where}: period {row['period_cycles']!r} is not a positive count of clock periods")
    return period


def shifts(cell, name=DEFAULT, path=STRESS):
    """{device: shift in volts} of every PMOS of a resolved cell under one profile, from the stress table.

    A cell or PMOS that the table lacks is refused: an aged netlist never falls back on a default stress.
    """
    rows = {}
    for row in read_stress(path):
        if row["cell"] == cell.name and row["profile"] == name:
            if row["device"] in rows:
                raise StressError(f"stress table {path} has two rows of {cell.name} {row['device']} under {name}")
            rows[row["device"]] = row
    pmos = [device for device, _, kind in cell.transistors if kind == "pmos"]
    if not rows:
        raise StressError(f"stress table {path} has no row of {cell.name} under profile {name}")
    missing = [device for device in pmos if device not in rows]
    if missing:
        raise StressError(f"stress table {path} has no row of {cell.name} {', '.join(missing)} under profile {name}")
    extra = sorted(set(rows) - set(pmos))
    if extra:
        raise StressError(f"stress table {path} names {extra[0]}, which is no PMOS of {cell.name}")
    return {device: rows[device]["shift_mv"] * 1e-3 for device in pmos}
