import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import TwinageError, netlist, stress

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "twinagebench.limits.toml"
# The deck templates load section mos_tt of the kit's corner library, so a corner of another process is
# specified but not built until the templates take their process from the corner.
BUILT_PROCESSES = ("tt",)


class CornerError(TwinageError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temperature: float
    aged: bool
    process: str = "tt"


def specified_corners(limits=LIMITS):
    """Every corner of the specification, read from the locked limits file."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"limits file {limits} cannot be read ({error})") from error
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]),
                                          "unlike_kit" in entry, str(entry["process"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"limits file {limits}: corner entry {entry} is incomplete") from error
    if not found:
        raise CornerError(f"limits file {limits} names no corner")
    return found


def built_corners(limits=LIMITS):
    """The corners of the specification that this release builds, in the order of the limits file."""
    found = {name: corner for name, corner in specified_corners(limits).items() if corner.process in BUILT_PROCESSES}
    if not found:
        raise CornerError(f"limits file {limits} names no corner of process {', '.join(BUILT_PROCESSES)}")
    return found


def shifts(cell, corner, table=stress.STRESS):
    """Threshold shift of every PMOS of an aged corner, from its row of the default profile in the stress table."""
    if not corner.aged:
        return None
    return stress.shifts(cell, stress.DEFAULT, table)


def write_netlist(cell, corner, folder=netlist.NETLISTS):
    return netlist.write(cell, corner.name, shifts(cell, corner), folder=folder)
