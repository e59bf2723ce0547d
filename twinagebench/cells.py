import json
from dataclasses import dataclass
from pathlib import Path

from . import TwinageError, arcs, netlist
from .kit import Subckt

ROOT = Path(__file__).resolve().parent.parent
# The build writes this file, so it is read here but never counted among the sources of its digest.
GRIDS = ROOT / "liberty" / "grids.json"


class CellError(TwinageError):
    pass


@dataclass(frozen=True)
class ResolvedCell:
    """One cell as the build and the path check use it: its arc table entry, its kit subcircuit and its grids.

    kit_grids holds the kit's TableIndex of each output. committed is the grid of liberty/grids.json with the
    refinement rounds that made it, or None, in which case lacking says why.
    """
    entry: arcs.Cell
    subckt: Subckt
    transistors: tuple
    kit_grids: dict
    committed: dict = None
    lacking: str = None

    @property
    def name(self):
        return self.entry.name

    @property
    def ports(self):
        return self.subckt.ports

    def committed_grid(self):
        """The committed grid, for a step that builds on it. A cell without one is refused."""
        if self.committed is None:
            raise CellError(self.lacking)
        return self.committed


def kit_grids(entry, kit):
    """The kit's index of each output, from the delay tables of its arcs, which must all agree."""
    found = {}
    for arc in entry.arcs:
        # the kit writes the release of an open latch for sg13g2_dllrq_1 only, so a release takes its output's grid
        if arc.release:
            index = kit.output_index(entry.name, arc.pin)
        else:
            index = kit.cell_index(entry.name, arc.pin, arc.related_pin, arc.timing_type)
        first = found.setdefault(arc.pin, index)
        if (first.index_1, first.index_2) != (index.index_1, index.index_2):
            raise CellError(f"{entry.name}: arcs of {arc.pin} use different kit grids")
    return found


def _committed(name, path):
    """The committed grid of one cell and None, or None and the reason there is none."""
    path = Path(path)
    if not path.is_file():
        return None, f"{path} is missing, so {name} has no committed grid"
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CellError(f"{path} cannot be read ({error})") from error
    grids = data.get("cells", {}) if isinstance(data, dict) else None
    if not isinstance(grids, dict):
        raise CellError(f"{path} holds no grids by cell")
    if name not in grids:
        return None, f"{path} has no grid for {name}"
    grid = grids[name]
    if not isinstance(grid, dict) or not {"rounds", "indexes"} <= set(grid):
        raise CellError(f"{path}: the grid of {name} lacks its rounds or its indexes")
    return grid, None


def committed_grid(name, path=GRIDS):
    """The committed grid of a cell that is merged as committed and so not resolved."""
    grid, lacking = _committed(name, path)
    if grid is None:
        raise CellError(lacking)
    return grid


def resolve(name, kit, grids=GRIDS):
    """The arc table entry, kit subcircuit and grids of one cell. An unknown name is refused with the known ones."""
    if name not in arcs.CELLS:
        raise CellError(f"unknown cell {name}: the known cells are {', '.join(arcs.CELLS)}")
    entry = arcs.cell(name)
    subckt = kit.subckt(name)
    committed, lacking = _committed(name, grids)
    return ResolvedCell(entry, subckt, tuple(netlist.transistors(subckt)), kit_grids(entry, kit), committed,
                        lacking)


def resolve_all(names, kit, grids=GRIDS):
    """{name: resolved cell} of each name, in order."""
    return {name: resolve(name, kit, grids) for name in names}
