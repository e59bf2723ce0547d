import csv
from pathlib import Path

from . import TwinageError, capacitance, constraints, liberty, refinement
from .stamp import CurrencyError, parse

ROOT = Path(__file__).resolve().parent.parent
CENTRES = ROOT / "reports" / "accuracy_centres.csv"
CENTRES_FULL = ROOT / "build" / "accuracy_centres_full.csv"
DERATE = ROOT / "liberty" / "derate_aged10y.csv"
PIN_CAPACITANCE = ROOT / "reports" / "pin_capacitance.md"
DERATE_POINTS = ROOT / "build" / "derate_aged10y_points.csv"
DERATE_REPORT = ROOT / "reports" / "derate_aged10y.md"


CENTRE_FIELDS = ("cell", "corner", "arc", "state", "table", "interval_1", "interval_2", "slew_ns", "load_pf",
                 "measured_ps", "interpolated_ps", "error_ps", "limit_ps", "passed")
WORST_FIELDS = CENTRE_FIELDS + ("centres",)
DERATE_FIELDS = ("cell", "arc", "state", "table", "least", "median", "greatest", "least_ps", "median_ps",
                 "greatest_ps", "faster_beyond_resolution",
                 "within_resolution", "slower_beyond_resolution", "points")
DERATE_POINT_FIELDS = ("cell", "arc", "state", "table", "slew_index", "load_index", "fresh", "aged", "ratio",
                       "aged_minus_fresh_ps", "class")


class ReportError(TwinageError):
    pass


def centre_rows(result):
    picoseconds = result["time_unit"] / 1e-12
    rows = []
    for check in result["centres"]:
        rows.append({
            "cell": result["cell"], "corner": check["corner"], "arc": check["arc"], "state": check["state"],
            "table": check["table"], "interval_1": check["interval_1"], "interval_2": check["interval_2"],
            "slew_ns": check["slew"], "load_pf": check["load"],
            "measured_ps": check["measured"] * picoseconds, "interpolated_ps": check["interpolated"] * picoseconds,
            "error_ps": check["error"] * picoseconds, "limit_ps": check["limit"] * picoseconds,
            "passed": "yes" if check["passed"] else "no",
        })
    return rows


def share_of_bound(row):
    """A centre row's error over its own limit, by which the worst centre is picked."""
    return abs(row["error_ps"]) / row["limit_ps"]


def report_head(command, stamp, title, text, columns):
    """The opening lines of a generated report: its generator, digest, title, text and table head."""
    return [f"<!-- {liberty.GENERATED.format(command=command)} -->", *stamp.comment("<!-- ", " -->"), "",
            f"# {title}", "", text, "", "| " + " | ".join(columns) + " |", "|" + " --- |" * len(columns)]


def header_comment(command, stamp):
    return [liberty.GENERATED.format(command=command), *stamp.lines()]


def write_centres(results, path, command, stamp):
    rows = [row for result in results for row in centre_rows(result)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.csv_text(rows, CENTRE_FIELDS, header_comment(command, stamp)))
    return rows


def worst_centres(rows):
    """The worst centre of each cell, corner, arc, state and table, by its error over its own limit."""
    groups = {}
    for row in rows:
        groups.setdefault(tuple(row[key] for key in ("cell", "corner", "arc", "state", "table")), []).append(row)
    return [dict(max(found, key=share_of_bound), centres=len(found))
            for found in groups.values()]


def write_worst_centres(rows, path, command, stamp):
    worst = worst_centres(rows)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.csv_text(worst, WORST_FIELDS, header_comment(command, stamp)))
    return worst


def write_accuracy_report(results, resolved, rows, path, command, stamp):
    """The worst interval centre of each cell, corner and arc, and the grid it was checked on."""
    lines = report_head(
        command, stamp, "Interval centres",
        "Every table was measured at the centre of every interval of both axes and compared with the "
        "bilinear interpolation that OpenSTA applies. The bound is 5% or 2 ps, whichever is larger, and the "
        "grid was refined where a centre missed half of it. Each row below is the worst centre of an arc over "
        f"its states and tables, taken from every centre. The build writes every centre to `{shown(CENTRES_FULL)}`, "
        f"and `{shown(CENTRES)}` keeps the worst centre of each state and table.",
        ("cell", "corner", "arc", "grid", "refinement rounds", "centres", "worst error (ps)", "worst error (%)",
         "worst of bound"))
    for result in results:
        for corner in result["corners"]:
            for arc in resolved[result["cell"]].entry.arcs:
                found = [row for row in rows if row["cell"] == result["cell"] and row["corner"] == corner
                         and row["arc"] == arc.name]
                if not found:
                    raise ReportError(f"{result['cell']} {corner} {arc.name} has no interval centre")
                worst = max(found, key=share_of_bound)
                index = result["indexes"][arc.pin]
                lines.append(
                    f"| {result['cell']} | {corner} | {arc.name} | {len(index['index_1'])} x "
                    f"{len(index['index_2'])} | {result['rounds']} | {len(found)} | {worst['error_ps']:.3f} | "
                    f"{100 * worst['error_ps'] / worst['measured_ps']:.2f} | "
                    f"{share_of_bound(worst):.2f} |")
    path.write_text("\n".join(lines) + "\n")


def shown(path):
    """A path as a report names it: from the repository's root when it lies inside it."""
    path = Path(path)
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def write_derate(results, path, points, report, command, stamp):
    """Every point's ratio into points (not committed), and each table's summary into path and report."""
    rows = []
    for result in results:
        corners = result["corners"]
        if "typ" in corners and "aged10y" in corners:
            rows += liberty.derate_rows(result["cell"], corners["typ"], corners["aged10y"], result["time_unit"])
    if not rows:
        raise ReportError("no cell has both corners, so there is no derate table")
    points = Path(points)
    points.parent.mkdir(parents=True, exist_ok=True)
    points.write_text(liberty.csv_text(rows, DERATE_POINT_FIELDS, header_comment(command, stamp)))
    summary = liberty.derate_summary(rows)
    timing = constraints.derate_rows(results)
    path.write_text(liberty.csv_text(summary + timing, DERATE_FIELDS, header_comment(command, stamp)))
    resolution = f"{liberty.DERATE_RESOLUTION_PS:g} ps"
    lines = report_head(
        command, stamp, "Derate of the 10-year corner",
        "Each ratio is the aged table value over the fresh one at the same table point. The decks' step rule "
        f"holds delay and slew within {resolution} of a {resolution} maximum-step run, so a point counts as faster "
        f"only where aged minus fresh is below -{resolution} and as slower only where it is above {resolution}. "
        f"The others are within resolution. This table is `{shown(path)}`, which also holds the ageing of the "
        f"constraints in ps. `{command}` writes every point, with "
        f"its ratio and aged minus fresh in ps, to `{shown(points)}`, which is not committed.",
        ("cell", "arc", "state", "table", "least", "median", "greatest", "faster", "within", "slower", "points"))
    for row in summary:
        lines.append(f"| {row['cell']} | {row['arc']} | {row['state']} | {row['table']} | {row['least']:.4f} | "
                     f"{row['median']:.4f} | {row['greatest']:.4f} | {row['faster_beyond_resolution']} | "
                     f"{row['within_resolution']} | {row['slower_beyond_resolution']} | {row['points']} |")
    faster = [row for row in rows if row["class"] == "faster"]
    within = sum(row["class"] == "within" for row in rows)
    lines += ["", "## Findings", ""]
    if faster:
        worst = min(faster, key=lambda row: row["ratio"])
        finding = (f"{len(faster)} of {len(rows)} table points are faster aged than fresh by more than "
                   f"{resolution}. The least ratio among them is {worst['ratio']:.4f} "
                   f"({worst['aged_minus_fresh_ps']:.2f} ps), on {worst['cell']} {worst['arc']} {worst['state']} "
                   f"{worst['table']} at slew index {worst['slew_index']} and load index {worst['load_index']}.")
    else:
        finding = f"No table point of the {len(rows)} is faster aged than fresh by more than {resolution}."
    lines.append(f"{finding} {within} of the {len(rows)} points lie within resolution ({resolution} or less "
                 f"either way). The full per-point list is in `{shown(points)}`.")
    if timing:
        lines += ["", "## Constraints", "",
                  "A constraint's ageing is the aged value less the fresh one in ps at each table point, never a "
                  "ratio, since a hold near zero gives a ratio of any size. Each table is shown by the group "
                  "that carries the greatest value over states, named `greatest` where there are several, and "
                  f"`{shown(path)}` holds every state.", "",
                  "| cell | constraint | state | table | least (ps) | median (ps) | greatest (ps) | points |",
                  "|" + " --- |" * 8]
        lines += [f"| {row['cell']} | {row['arc']} | {row['state']} | {row['table']} | {row['least_ps']:+.2f} | "
                  f"{row['median_ps']:+.2f} | {row['greatest_ps']:+.2f} | {row['points']} |"
                  for row in carried_rows(timing)]
    report.write_text("\n".join(lines) + "\n")
    return rows, summary


def carried_rows(timing):
    """The derate rows of the groups without when: the greatest over states, or a table's only state."""
    counts = {}
    for row in timing:
        key = (row["cell"], row["arc"], row["table"])
        counts[key] = counts.get(key, 0) + 1
    return [row for row in timing if row["state"] == constraints.ageing.GREATEST
            or counts[(row["cell"], row["arc"], row["table"])] == 1]


def state_spreads(results, resolved):
    """For each arc with more than one state, the greatest spread between its states at the grid's corners."""
    rows = []
    for result in results:
        picoseconds = result["time_unit"] / 1e-12
        for corner, found in result["corners"].items():
            for arc in resolved[result["cell"]].entry.arcs:
                if len(arc.states) < 2:
                    continue
                index = result["indexes"][arc.pin]
                last_slew, last_load = len(index["index_1"]) - 1, len(index["index_2"]) - 1
                for table in arc.tables:
                    worst = None
                    for row, column in ((0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load)):
                        values = {state.name: found["tables"][arc.name][state.name][table][row][column]
                                  for state in arc.states}
                        fastest = min(values, key=values.get)
                        slowest = max(values, key=values.get)
                        spread = values[slowest] - values[fastest]
                        if worst is None or spread > worst["spread_ps"] / picoseconds:
                            worst = {"cell": result["cell"], "corner": corner, "arc": arc.name, "table": table,
                                     "slew_ns": index["index_1"][row], "load_pf": index["index_2"][column],
                                     "fastest": fastest, "fastest_ps": values[fastest] * picoseconds,
                                     "slowest": slowest, "slowest_ps": values[slowest] * picoseconds,
                                     "spread_ps": spread * picoseconds}
                    rows.append(worst)
    return rows


def write_state_spread(results, resolved, path, command, stamp):
    rows = state_spreads(results, resolved)
    lines = report_head(
        command, stamp, "Spread between sensitising states",
        "An arc measured in several states gets a timing group for each state and a group without `when` "
        "that carries the slowest state at every table point. Each row gives, over the four corners of "
        "the grid, the point where the fastest and the slowest state lie furthest apart.",
        ("cell", "corner", "arc", "table", "slew (ns)", "load (pF)", "fastest state", "ps", "slowest state", "ps",
         "spread (ps)", "spread (%)"))
    for row in rows:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {row['table']} | {row['slew_ns']:g} | "
                     f"{row['load_pf']:g} | {row['fastest']} | {row['fastest_ps']:.2f} | {row['slowest']} | "
                     f"{row['slowest_ps']:.2f} | {row['spread_ps']:.2f} | "
                     f"{100 * row['spread_ps'] / row['fastest_ps']:.2f} |")
    single = [f"{result['cell']} {arc.name} ({arc.states[0].name})" for result in results
              for arc in resolved[result["cell"]].entry.arcs if len(arc.states) == 1 and arc.conditional]
    if single:
        lines += ["", "These arcs are sensitised in one state only, so they have no spread. Each keeps a timing group "
                  "with that state's `when` beside its group without: " + ", ".join(single) + "."]
    path.write_text("\n".join(lines) + "\n")
    return rows


def capacitance_spreads(results):
    """For each cell, input pin, corner and edge, the least and greatest capacitance over the pin's states."""
    rows = []
    for result in results:
        femtofarads = result["capacitance_unit"] / 1e-15
        for corner, found in result["corners"].items():
            for pin, values in found["capacitance"].items():
                states = values["states"]
                greatest_states = capacitance.greatest_capacitance(states)
                for edge in ("rise", "fall"):
                    least = min(states, key=lambda state: states[state][edge])
                    greatest = greatest_states[edge][1]
                    if states[greatest][edge] != values[edge]:
                        raise ReportError(f"{result['cell']} {corner} {pin}: the written {edge} capacitance is "
                                         "not the greatest over its states")
                    rows.append({"cell": result["cell"], "pin": pin, "corner": corner, "edge": edge,
                                 "least_ff": states[least][edge] * femtofarads, "least_state": least,
                                 "greatest_ff": states[greatest][edge] * femtofarads, "greatest_state": greatest,
                                 "states": len(states)})
    return rows


def write_pin_capacitance(results, path, command, stamp):
    rows = capacitance_spreads(results)
    lines = report_head(
        command, stamp, "Pin capacitance over states",
        "Each input pin is driven through a rise and a fall in every state in which no output switches, with "
        "every other input at both levels and the stored value at both levels where the state can hold it. The "
        "capacitance is the charge the pin's source delivers over the swing. The library carries the greatest "
        "rise and the greatest fall value, and `capacitance` is the greater of the two. A state is named by the "
        "levels of the other inputs and the stored value IQ.",
        ("cell", "pin", "corner", "edge", "least (fF)", "state of least", "greatest (fF)", "state of greatest",
         "states"))
    for row in rows:
        lines.append(f"| {row['cell']} | {row['pin']} | {row['corner']} | {row['edge']} | {row['least_ff']:.3f} | "
                     f"{row['least_state']} | {row['greatest_ff']:.3f} | {row['greatest_state']} | "
                     f"{row['states']} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return rows


def read_centres(path, fields=WORST_FIELDS):
    """Rows of an accuracy_centres.csv with the digest it names. A garbled row is refused.

    The committed file keeps the worst centres; a full list in build/ is read with CENTRE_FIELDS.
    """
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    try:
        found = parse("\n".join(comments), path)
    except CurrencyError as error:
        raise ReportError(str(error)) from error
    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    if tuple(reader.fieldnames or ()) != tuple(fields):
        raise ReportError(f"{path}: columns are {reader.fieldnames}, not {list(fields)}")
    rows = []
    for number, row in enumerate(reader, 2):
        try:
            for key in ("slew_ns", "load_pf", "measured_ps", "interpolated_ps", "error_ps", "limit_ps"):
                row[key] = float(row[key])
            for key in ("interval_1", "interval_2", "centres"):
                if key in fields:
                    row[key] = int(row[key])
        except (TypeError, ValueError) as error:
            raise ReportError(f"{path}: row {number} cannot be read ({error})") from error
        if row["passed"] not in ("yes", "no") or None in row or None in row.values():
            raise ReportError(f"{path}: row {number} cannot be read")
        if row.get("centres", 1) < 1:
            raise ReportError(f"{path}: row {number} stands for no centre")
        rows.append(row)
    if not rows:
        raise ReportError(f"{path} holds no row")
    return found, rows


def centre_misses(rows):
    """Rows over max(5%, 2 ps), recomputed from the measured and interpolated values."""
    misses = []
    for row in rows:
        limit = max(abs(row["measured_ps"]) * refinement.ACCURACY_PERCENT / 100.0,
                    refinement.ACCURACY_SECONDS * 1e12)
        if abs(row["interpolated_ps"] - row["measured_ps"]) > limit:
            misses.append(row)
    return misses
