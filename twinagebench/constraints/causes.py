from .. import stress
from .groups import ConstraintError

SUPPLIES = ("VDD", "VSS")
# the constraints of greatest ageing that the report traces to their PMOS
TRACED = 5


def channel(words):
    return [net for net in (words[1], words[3]) if net not in SUPPLIES]


def first_stages(cell, pin):
    """The devices of the pin's first two stages.

    They are the devices gated by the pin, those whose channel shares a net with theirs (as a PMOS in
    series with the pin's own does) and those gated by such a net.
    """
    devices = [line.split() for line in cell.subckt.body if line.split()[:1] and line.split()[0][:1] in "Xx"]
    reached = {net for words in devices if len(words) >= 6 and words[2] == pin for net in channel(words)}
    if not reached:
        raise ConstraintError(f"{cell.name}: no transistor is gated by {pin}")
    return sorted({words[0] for words in devices if len(words) >= 6
                   and (words[2] in reached | {pin} or set(channel(words)) & reached)})


def rows_of(cell, rows, profile=stress.DEFAULT):
    """{device: stress row} of every PMOS of a resolved cell under the profile that ages the aged corner."""
    found = {row["device"]: row for row in rows if row["cell"] == cell.name and row["profile"] == profile}
    pmos = [device for device, _, kind in cell.transistors if kind == "pmos"]
    missing = [device for device in pmos if device not in found]
    if missing:
        raise ConstraintError(f"the stress table has no row of {cell.name} {', '.join(missing)} under {profile}")
    return {device: found[device] for device in pmos}


def causes(cell, pin, rows):
    """The PMOS of the pin's first two stages under static stress, else their PMOS of greatest shift."""
    stressed = rows_of(cell, rows)
    stage = [device for device in first_stages(cell, pin) if device in stressed]
    if not stage:
        raise ConstraintError(f"{cell.name}: the first two stages of {pin} have no PMOS")
    static = [stressed[device] for device in stage if stressed[device]["kind"] == "static"]
    if static:
        return static, True
    return [max((stressed[device] for device in stage), key=lambda row: (row["shift_mv"], row["device"]))], False


def section(ageing, resolved, rows, count=TRACED):
    """The report's closing section: the constraints that age the most, each with the PMOS behind it.

    ageing holds (constraint, summary of its carried table, kit error) as ageing.report returns them, and a
    constraint's ageing is the greater magnitude of its least and greatest aged minus fresh.
    """
    if not ageing:
        raise ConstraintError("no constraint ageing to trace")
    ranked = sorted(ageing, key=lambda item: (-max(abs(item[1]["least_ps"]), abs(item[1]["greatest_ps"])),
                                              item[0].cell, item[0].name))[:count]
    lines = ["", "## Where the ageing comes from", "",
             f"These are the {len(ranked)} constraints whose aged table moves furthest from the fresh one. Each is "
             f"traced to the PMOS of its constrained pin's first two stages that the `{stress.DEFAULT}` profile, "
             "which ages the `aged10y` corner, holds under static stress, from `liberty/stress.csv`. The two "
             "stages hold the transistors gated by the pin, those whose channels share a net with theirs and "
             "those gated by such a net. Where no PMOS there is static, the one of greatest shift is named.", "",
             "| cell | constraint | table | ageing least (ps) | ageing greatest (ps) | PMOS | gate | stress | "
             "shift (mV) |", "|" + " --- |" * 9]
    for constraint, carried, _ in ranked:
        found, _ = causes(resolved[constraint.cell], constraint.pin, rows)
        for row in found:
            lines.append(f"| {constraint.cell} | {constraint.group} | {constraint.kind} | "
                         f"{carried['least_ps']:+.2f} | {carried['greatest_ps']:+.2f} | {row['device']} | "
                         f"{row['gate']} | {row['kind']} | {row['shift_mv']:.1f} |")
    return lines
