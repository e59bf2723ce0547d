from pathlib import Path

from liberty.parser import parse_liberty

from . import TwinageError, liberty


class DelayReadError(TwinageError):
    pass


def _rows(table, what):
    try:
        return [[float(number) for number in str(row).strip('"').split(",")] for row in table.get_attribute("values")]
    except (TypeError, ValueError) as error:
        raise DelayReadError(f"{what}: values cannot be read ({error})") from error


def timing_groups(path):
    """{(pin, related pin, timing type, when or None): {table kind: rows}} of every timing group of a delay fragment."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DelayReadError(f"delay fragment {path} cannot be read ({error.strerror})") from error
    try:
        cells = parse_liberty(f"library (fragment) {{\n{text}\n}}\n").get_groups("cell")
    except Exception as error:
        raise DelayReadError(f"delay fragment {path} cannot be parsed ({error})") from error
    if len(cells) != 1:
        raise DelayReadError(f"delay fragment {path} holds {len(cells)} cell groups, not one")

    found = {}
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            when = timing.get_attribute("when")
            key = (str(pin.args[0]), str(timing.get_attribute("related_pin")).strip('"'),
                   str(timing.get_attribute("timing_type")), str(when).strip('"') if when is not None else None)
            if key in found:
                raise DelayReadError(f"delay fragment {path} holds the timing group {key} twice")
            found[key] = {kind: _rows(table, f"delay fragment {path} {key} {kind}")
                          for kind in liberty.TABLE_ORDER for table in timing.get_groups(kind)}
    return found


def delay_tables(entry, path):
    """{arc name: {state name: {table kind: rows}}} of a cell's delay fragment, as its result holds them.

    A conditional arc's states are read from their own groups. An arc without conditions has one state, whose
    tables are those of the group without when. An arc left out of the library has no group and no entry, but
    an arc that lacks some of its states' groups is refused.
    """
    groups = timing_groups(path)
    found = {}
    for arc in entry.arcs:
        keys = {state.name: (arc.pin, arc.related_pin, arc.timing_type,
                             state.when if arc.conditional and state.levels else None) for state in arc.states}
        if not any(key in groups for key in keys.values()):
            continue
        for state in arc.states:
            key = keys[state.name]
            if key not in groups:
                raise DelayReadError(f"delay fragment {path} has no timing group of {arc.name} in state {state.name}")
            if not groups[key]:
                raise DelayReadError(f"delay fragment {path}: {arc.name} in state {state.name} has no table")
            found.setdefault(arc.name, {})[state.name] = groups[key]
    return found
