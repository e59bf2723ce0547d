import math
import tomllib
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import TwinageError, liberty, nbti, pool, spice
from .stamp import UNSTAMPED
from .stress import COMMAND, DEFAULT, FIELDS, KINDS, STRESS, read_stress
from .kit import Kit
from .switch_level import SUPPLIES, EvaluationError, settle, switches
from .raw import read_raw

ROOT = Path(__file__).resolve().parent.parent
PROFILES = ROOT / "data" / "profiles.toml"
REPORT = ROOT / "reports" / "stress_fractions.md"
RUNS = spice.RUNS
NETLISTS = spice.ROOT / "build" / "profiles" / "netlist"
READS = ("data/profiles.toml", "decks/profile.sp")
PROFILE_KEYS = {"description", "cycles", "seed", "cells"}

# every input edge of a profile ramps over the pipeline's stated clock transition
RAMP = 100e-12
# data moves a quarter period after the clock's falling edge, clear of both clock edges
DATA_OFFSET = 0.25
# stress and release intervals shorter than this share of the clock period are edge glitches
GLITCH_SHARE = 0.02
# A 10 ps step agrees with a 2 ps step within 0.005 in every fraction (tests/test_profiles_run.py).
# The delay decks' finer step would triple the run time for nothing.
STEP = 10e-12
# CI's bound on a sample cell's fraction against its committed row
FRACTION_TOLERANCE = 0.01



class ProfileError(TwinageError):
    pass


# profiles

@dataclass(frozen=True)
class Driver:
    kind: str
    probability: float = None
    level: int = None
    bits: str = None


@dataclass(frozen=True)
class Profile:
    name: str
    description: str
    cycles: int
    seed: int
    cells: dict

    def drivers(self, cell):
        """{pin: Driver} of a cell's arc table entry. A cell that the profile does not name is refused."""
        if cell.name not in self.cells:
            raise ProfileError(f"profile {self.name} does not drive {cell.name}")
        return self.cells[cell.name]


def parse_driver(text, label):
    words = text.split() if isinstance(text, str) else []
    kind = words[0] if words else None
    if kind == "clock" and len(words) == 1:
        return Driver("clock")
    if kind == "random" and len(words) == 2:
        try:
            probability = float(words[1])
        except ValueError:
            probability = math.nan
        if not 0.0 <= probability <= 1.0:
            raise ProfileError(f"{label}: probability {words[1]} is not a number from 0 to 1")
        return Driver("random", probability=probability)
    if kind == "constant" and len(words) == 2 and words[1] in ("0", "1"):
        return Driver("constant", level=int(words[1]))
    if kind == "pattern" and len(words) == 2 and set(words[1]) <= {"0", "1"}:
        return Driver("pattern", bits=words[1])
    raise ProfileError(f"{label}: driver {text!r} is not clock, random P, constant 0 or 1, or pattern of 0 and 1")


def clock_pin(cell):
    """The pin that a profile's clock drives: the clock gate's clock, or the storage group's clock or enable."""
    if cell.clock_gate:
        return cell.clock_gate["clock"]
    return cell.clock_pins[0] if cell.clock_pins else None


def idle_level(cell):
    """The clock's level between pulses: low at a clock gate, else the level that holds the storage closed."""
    if cell.clock_gate:
        return 0
    return 1 - cell.clock()[1]


def _cell_drivers(table, cell, label):
    if not isinstance(table, dict):
        raise ProfileError(f"{label} is not a table of pins")
    for pin in table:
        if pin not in cell.inputs:
            raise ProfileError(f"{label} names {pin}, which is no input pin of {cell.name}")
    drivers = {}
    for pin in cell.inputs:
        if pin not in table:
            raise ProfileError(f"{label} does not name input pin {pin}")
        driver = parse_driver(table[pin], f"{label}, pin {pin}")
        if driver.kind == "clock" and pin != clock_pin(cell):
            raise ProfileError(f"{label}, pin {pin}: only the clock pin {clock_pin(cell)} takes the clock driver")
        drivers[pin] = driver
    return drivers


def parse_profiles(document, origin, cells):
    """{name: Profile} of a parsed profiles file, checked against the arc table entries in cells."""
    if not document:
        raise ProfileError(f"profiles file {origin} holds no profile")
    profiles = {}
    for name, table in document.items():
        label = f"profile {name} in {origin}"
        if not isinstance(table, dict):
            raise ProfileError(f"{label} is not a table")
        unknown = sorted(set(table) - PROFILE_KEYS)
        if unknown:
            raise ProfileError(f"{label} has the unknown key {unknown[0]}")
        missing = sorted(PROFILE_KEYS - set(table))
        if missing:
            raise ProfileError(f"{label} has no {missing[0]}")
        description = table["description"]
        if not isinstance(description, str) or not description.strip():
            raise ProfileError(f"{label} has no description")
        for key in ("cycles", "seed"):
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, int) or value < (1 if key == "cycles" else 0):
                raise ProfileError(f"{label}: {key} = {value!r} is not a whole number"
                                   + (" above 0" if key == "cycles" else " of 0 or more"))
        if not isinstance(table["cells"], dict) or not table["cells"]:
            raise ProfileError(f"{label} drives no cell")
        drivers = {}
        for cell_name, pins in table["cells"].items():
            if cell_name not in cells:
                raise ProfileError(f"{label} drives {cell_name}, which is no cell of the arc table")
            drivers[cell_name] = _cell_drivers(pins, cells[cell_name], f"{label}, cell {cell_name}")
        profiles[name] = Profile(name, description.strip(), table["cycles"], table["seed"], drivers)
    return profiles


def load_profiles(path=PROFILES, cells=None):
    from .arcs import CELLS
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ProfileError(f"profiles file {path} does not exist") from None
    except OSError as error:
        raise ProfileError(f"profiles file {path} cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ProfileError(f"profiles file {path} is not valid TOML ({error})") from None
    return parse_profiles(document, str(path), cells or CELLS)


def profile(profiles, name):
    if name not in profiles:
        raise ProfileError(f"unknown profile {name}: the known profiles are {', '.join(profiles)}")
    return profiles[name]


def levels(profile, cell_name, pin, driver):
    """The level of a data pin in each cycle of the profile."""
    if driver.kind == "constant":
        return [driver.level] * profile.cycles
    if driver.kind == "pattern":
        return [int(driver.bits[cycle % len(driver.bits)]) for cycle in range(profile.cycles)]
    if driver.kind == "random":
        # one stream for each cell and pin, so adding a pin or a cell leaves the others' draws alone
        generator = numpy.random.default_rng([profile.seed, zlib.crc32(f"{cell_name} {pin}".encode())])
        return [int(value) for value in generator.random(profile.cycles) < driver.probability]
    raise ProfileError(f"profile {profile.name}, {cell_name} pin {pin}: {driver.kind} has no levels")


# stimulus

@dataclass(frozen=True)
class Window:
    start: float
    end: float

    @property
    def length(self):
        return self.end - self.start


def window(profile, period):
    """The measured cycles, after a first phase of one period that writes the storage."""
    return Window(period, period * (1 + profile.cycles))


def events(profile, cell, period):
    """{pin: [(time, level), ...]} of each input, the first at time 0.

    The first phase is one period in which the clear pin is active for its first quarter and the clock
    pulses as in every cycle, so every storage node starts from the first cycle's data, or from the clear
    where the clock stands still. Data pins take the level of their first cycle from time 0.
    """
    drivers = profile.drivers(cell)
    measured = window(profile, period)
    found = {}
    for pin in cell.inputs:
        driver = drivers[pin]
        if driver.kind == "clock":
            idle = idle_level(cell)
            changes = [(0.0, idle)]
            for cycle in range(-1, profile.cycles):
                start = measured.start + cycle * period
                changes += [(start + 0.5 * period, 1 - idle), (start + period, idle)]
        else:
            values = levels(profile, cell.name, pin, driver)
            changes = [(0.0, values[0])]
            if pin == cell.clear_pin:
                changes = [(0.0, cell.clear_level), (DATA_OFFSET * period, values[0])]
            changes += [(measured.start + (cycle + DATA_OFFSET) * period, value)
                        for cycle, value in enumerate(values)]
        found[pin] = _moves(changes)
    return found


def _moves(changes):
    kept = [changes[0]]
    for time, level in changes[1:]:
        if level != kept[-1][1]:
            kept.append((time, level))
    return kept


def pwl(changes, vdd):
    points = [(0.0, changes[0][1] * vdd)]
    for time, level in changes[1:]:
        points += [(time, points[-1][1]), (time + RAMP, level * vdd)]
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def node(net, ports):
    """The name ngspice gives a net of the cell instance XDUT in a raw file."""
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def job(cell, profile, netlist_path, kit, constants, name=None, step=STEP):
    """The profile deck of a resolved cell: the fresh cell at the stress temperature and bias."""
    period = constants["Tclk"]
    vdd = constants["vgs"]
    measured = window(profile, period)
    changes = events(profile, cell.entry, period)
    sources_text = "\n".join(f"V{pin} {pin} 0 PWL({pwl(changes[pin], vdd)})" for pin in cell.entry.inputs)

    # every output at the smallest load of its grid, as the untimed outputs of the edge decks
    farad = kit.header("typ").capacitance_scale
    loads = [f"CLOAD_{pin} {pin} 0 {cell.kit_grids[pin].index_2[0] * farad:.6e}" for pin in cell.entry.outputs]

    nets = sorted({net for switch in switches(cell) if switch.kind == "pmos"
                   for net in (switch.drain, switch.gate, switch.source)})
    deck = spice.render(
        "profile.sp",
        title=f"{cell.name} profile {profile.name}", netlist=Path(netlist_path).name,
        temperature=f"{constants['temperature']:g}", vdd=f"{vdd:g}", sources=sources_text,
        ports=" ".join(cell.ports), cell=cell.name, loads="\n".join(loads),
        step=f"{step:.6e}", stop=f"{measured.end + RAMP:.6e}",
        vectors=" ".join(f"v({node(net, cell.ports)})" for net in nets),
    )
    return spice.Job(name or f"{profile.name}/{cell.name}", deck, ["stress.raw"], [netlist_path])


# measurement

@dataclass(frozen=True)
class Stress:
    device: str
    gate: str
    fraction: float
    intervals: int
    glitches: int
    period: float
    clock: float

    @property
    def kind(self):
        if self.fraction == 1.0:
            return "static"
        if self.fraction == 0.0:
            return "never"
        return "switching"

    @property
    def period_cycles(self):
        return self.period / self.clock if self.intervals else None


def intervals(time, margin, start, end):
    """[stressed, length] of each interval of [start, end] in which margin stays on one side of zero.

    A crossing is placed by linear interpolation between time points. Margin above zero is stress.
    """
    time = numpy.asarray(time, dtype=float)
    margin = numpy.asarray(margin, dtype=float)
    if time.ndim != 1 or time.shape != margin.shape or time.size < 2:
        raise ProfileError("a stress waveform needs matching time and margin vectors of two points or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(margin))):
        raise ProfileError("a stress waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise ProfileError("a stress waveform's time does not rise")
    if not time[0] <= start < end <= time[-1]:
        raise ProfileError(f"the window {start:.6g} s to {end:.6g} s lies outside the waveform's "
                           f"{time[0]:.6g} s to {time[-1]:.6g} s")

    inside = (time > start) & (time < end)
    times = numpy.concatenate(([start], time[inside], [end]))
    values = numpy.concatenate(([numpy.interp(start, time, margin)], margin[inside], [numpy.interp(end, time, margin)]))
    stressed = values > 0.0

    found, since = [], start
    for index in numpy.flatnonzero(stressed[:-1] != stressed[1:]):
        before, after = values[index], values[index + 1]
        moment = times[index] + (times[index + 1] - times[index]) * before / (before - after)
        found.append([bool(stressed[index]), moment - since])
        since = moment
    found.append([bool(stressed[-1]), end - since])
    return found


def merged(found, shortest):
    """The intervals as a ring, since the profile repeats, with every interval below shortest merged away.

    The shortest interval goes first, and each merge joins it with both its neighbours. Returns the
    ring and the count of merged intervals.
    """
    ring = []
    for stressed, length in found:
        # a margin that touches zero at one sample leaves an empty interval between two of one kind
        if length <= 0.0:
            continue
        if ring and ring[-1][0] == stressed:
            ring[-1][1] += length
        else:
            ring.append([stressed, length])
    if len(ring) > 1 and ring[0][0] == ring[-1][0]:
        ring[0][1] += ring.pop()[1]
    glitches = 0
    while len(ring) > 1:
        index = min(range(len(ring)), key=lambda position: ring[position][1])
        if ring[index][1] >= shortest:
            break
        glitches += 1
        if len(ring) == 2:
            ring = [[ring[1 - index][0], ring[0][1] + ring[1][1]]]
            break
        # turn the ring so that the glitch and its two neighbours lead it, then join the three
        turned = ring[index - 1:] + ring[:index - 1] if index else ring[-1:] + ring[:-1]
        ring = [[turned[0][0], turned[0][1] + turned[1][1] + turned[2][1]]] + turned[3:]
    return ring, glitches


def stress_of(device, gate, found, length, clock, shortest=None):
    """The stress of one PMOS from its intervals over a window of the given length."""
    shortest = GLITCH_SHARE * clock if shortest is None else shortest
    ring, glitches = merged(found, shortest)
    if len(ring) == 1:
        return Stress(device, gate, 1.0 if ring[0][0] else 0.0, 0, glitches, math.inf, clock)
    stressed = [item[1] for item in ring if item[0]]
    fraction = sum(stressed) / sum(item[1] for item in ring)
    return Stress(device, gate, fraction, len(stressed), glitches, length / len(stressed), clock)


def measure(result, cell, profile, constants):
    """The stress of every PMOS of a resolved cell from its profile run."""
    result.check()
    period = constants["Tclk"]
    vdd = constants["vgs"]
    measured = window(profile, period)
    plots = read_raw(result.raws[0])
    plot = plots[0]
    time = plot.vector("time").real

    def voltage(net):
        return plot.vector(f"v({node(net, cell.ports)})").real

    found = []
    for switch in switches(cell):
        if switch.kind != "pmos":
            continue
        # the higher of the two diffusions acts as source, which matters in a transmission gate
        margin = numpy.maximum(voltage(switch.drain), voltage(switch.source)) - voltage(switch.gate) - 0.5 * vdd
        found.append(stress_of(switch.device, switch.gate, intervals(time, margin, measured.start, measured.end),
                               measured.length, period))
    return found


def shift(stress, constants):
    """The 10-year shift of a PMOS in volts: the static step, none, or the bound at its own fraction and period."""
    if stress.kind == "static":
        return nbti.shift(duty=1.0, constants=constants)
    if stress.kind == "never":
        return 0.0
    return nbti.shift(duty=stress.fraction, tclk=stress.period, constants=constants)


def driven(cells, profiles):
    """(cell, profile) of every profile that drives each resolved cell, in run order."""
    return [(cell, item) for cell in cells for item in profiles.values() if cell.name in item.cells]


def profile_jobs(cells, profiles, netlists, kit=None, constants=None):
    """The deck of every profile that drives each resolved cell, in run order, from the netlists by cell name."""
    kit = kit or Kit()
    constants = constants or nbti.load_constants()
    return [job(cell, item, netlists[cell.name], kit, constants) for cell, item in driven(cells, profiles)]


def run(cells, profiles, netlists, kit=None, constants=None, runs=RUNS, ledger=None):
    """Runs every profile that drives each resolved cell and returns {(cell, profile): [Stress, ...]}."""
    kit = kit or Kit()
    constants = constants or nbti.load_constants()
    plans = driven(cells, profiles)
    jobs = profile_jobs(cells, profiles, netlists, kit, constants)
    results = pool.run_all(jobs, runs, kit, label="profiles", ledger=ledger)
    return {(cell.name, item.name): measure(result, cell, item, constants)
            for (cell, item), result in zip(plans, results)}


# the committed stress table

def stress_rows(measured, constants):
    rows = []
    for (cell, name), found in measured.items():
        for stress in found:
            rows.append({
                "cell": cell, "profile": name, "device": stress.device, "gate": stress.gate, "kind": stress.kind,
                "fraction": f"{stress.fraction:.6f}", "stress_intervals": stress.intervals,
                "glitches": stress.glitches,
                "period_cycles": "" if stress.period_cycles is None else f"{stress.period_cycles:.6g}",
                "shift_mv": f"{shift(stress, constants) * 1e3:.6g}",
            })
    return rows


def write_stress(rows, path=STRESS, command=COMMAND, stamp=UNSTAMPED):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    comment = [liberty.GENERATED.format(command=command), *stamp.lines()]
    path.write_text(liberty.csv_text(rows, FIELDS, comment))
    return path


# computed stress

def evaluation(cell, profile, period):
    """(length, levels) of each span of the measured window between input moves, from a zero-delay evaluation.

    The first phase may leave nodes unknown, and inside the window a node still unknown once settled is refused.
    """
    network = switches(cell)
    changes = events(profile, cell.entry, period)
    measured = window(profile, period)
    moments = sorted({time for pins in changes.values() for time, _ in pins} | {measured.start, measured.end})
    levels = {pin: pins[0][1] for pin, pins in changes.items()}
    values, spans = {}, []
    for index, moment in enumerate(moments[:-1]):
        for pin, pins in changes.items():
            levels.update({pin: level for time, level in pins if time == moment})
        fixed = {**SUPPLIES, **levels}
        try:
            values = settle(network, values, fixed, cell.ports, strict=moment >= measured.start)
        except EvaluationError as error:
            raise ProfileError(f"{cell.name} under {profile.name} at {moment:.4g} s: {error}") from None
        if moment >= measured.start:
            spans.append((moments[index + 1] - moment, {**values, **fixed}))
    return spans


def computed(cell, profile, period):
    """The stress of every PMOS of a resolved cell from the zero-delay evaluation of the profile."""
    spans = evaluation(cell, profile, period)
    length = window(profile, period).length
    found = []
    for switch in switches(cell):
        if switch.kind == "pmos":
            pieces = [[_stressed(switch, levels, cell, profile), span] for span, levels in spans]
            found.append(stress_of(switch.device, switch.gate, pieces, length, period))
    return found


def _stressed(switch, levels, cell, profile):
    """True where a PMOS's gate is low and one of its diffusions high. An undecided device is refused."""
    gate = levels.get(switch.gate)
    ends = [levels.get(switch.drain), levels.get(switch.source)]
    if gate == 1 or (gate == 0 and 1 in ends):
        return True if gate == 0 else False
    if gate == 0 and ends == [0, 0]:
        return False
    raise ProfileError(f"{cell.name} under {profile.name}: the stress of {switch.device} is undecided, since its "
                       "gate or a diffusion was never driven")


# the whole table, its report and CI's check

def fresh_netlists(cells, folder):
    """The kit's subcircuit of each resolved cell, written as the profile decks include it."""
    found = {}
    for cell in cells:
        path = Path(folder) / "typ" / f"{cell.name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(cell.subckt.text)
        found[cell.name] = path
    return found


def build(resolved, path=STRESS, report=REPORT, command=COMMAND, kit=None, ledger=None):
    """Runs every profile of each resolved cell and writes the stress table and its report."""
    kit = kit or Kit()
    constants = nbti.load_constants()
    profiles = load_profiles()
    measured = run(resolved, profiles, fresh_netlists(resolved, NETLISTS), kit, constants, ledger=ledger)
    rows = stress_rows(measured, constants)
    write_stress(rows, path, command)
    rows = read_stress(path)
    write_report(rows, profiles, constants, computed_all(resolved, profiles, constants), report, command)
    return rows


def check(resolved, path=STRESS, kit=None, tolerance=FRACTION_TOLERANCE):
    """Runs the default profile of each resolved cell again and returns each fraction that moved from its row."""
    kit = kit or Kit()
    constants = nbti.load_constants()
    default = profile(load_profiles(), DEFAULT)
    committed = read_stress(path)
    measured = run(resolved, {DEFAULT: default}, fresh_netlists(resolved, NETLISTS.parent / "check"), kit,
                   constants)
    return moved(measured, committed, tolerance)


def moved(measured, committed, tolerance=FRACTION_TOLERANCE):
    """Each measured PMOS whose fraction lies more than tolerance from its committed row, or that has none."""
    rows = {(row["cell"], row["profile"], row["device"]): row for row in committed}
    failures = []
    for (cell, name), found in measured.items():
        for stress in found:
            row = rows.get((cell, name, stress.device))
            if row is None:
                failures.append(f"{cell} {stress.device}: no committed row under {name}")
            elif abs(stress.fraction - row["fraction"]) > tolerance:
                failures.append(f"{cell} {stress.device}: fraction {stress.fraction:.4f} under {name} against "
                                f"the committed {row['fraction']:.4f}, more than {tolerance} apart")
    return failures


# a computed fraction this far from the measured one is a finding of the per-transistor method
DIFFERENCE = 0.05


def _entry(row, computed):
    fraction = f"{row['fraction']:.3f} ({computed.fraction:.3f})"
    if row["kind"] == "switching":
        period = f"{row['period_cycles']:.2f}"
    else:
        period = row["kind"]
    if computed.kind == "switching":
        period += f" ({computed.period_cycles:.2f})"
    elif computed.kind != row["kind"]:
        period += f" ({computed.kind})"
    marker = " differs" if abs(computed.fraction - row["fraction"]) > DIFFERENCE else ""
    return f"{fraction} / {period} / {row['shift_mv']:.2f}{marker}"


def computed_all(cells, profiles, constants):
    """{(cell, profile, device): Stress} of the zero-delay evaluation of every profile of each resolved cell."""
    found = {}
    for cell in cells:
        for item in profiles.values():
            if cell.name in item.cells:
                for stress in computed(cell, item, constants["Tclk"]):
                    found[(cell.name, item.name, stress.device)] = stress
    return found


def own_period_case(rows, constants, cell="sg13g2_dfrbp_2", gate="D"):
    """The shift of a toggle data-path PMOS at its own period and at Tclk alone (issue 6, case 1)."""
    found = [row for row in rows if row["cell"] == cell and row["profile"] == DEFAULT and row["gate"] == gate
             and row["kind"] == "switching"]
    if not found:
        raise ProfileError(f"no switching PMOS of {cell} on {gate} under {DEFAULT}")
    row = found[0]
    clock = constants["Tclk"]
    own = nbti.shift(duty=row["fraction"], tclk=row["period_cycles"] * clock, constants=constants)
    common = nbti.shift(duty=row["fraction"], tclk=clock, constants=constants)
    return row, own, common


def write_report(rows, profiles, constants, computed_stress, path=REPORT, command=COMMAND, stamp=UNSTAMPED):
    clock = constants["Tclk"]
    cells = list(dict.fromkeys(row["cell"] for row in rows))
    names = [name for name in profiles if any(row["profile"] == name for row in rows)]
    text = [
        f"<!-- {liberty.GENERATED.format(command=command)} -->",
        *stamp.comment("<!-- ", " -->"),
        "",
        "# Stress fractions",
        "",
        "Each profile of `data/profiles.toml` drives the fresh cell in one ngspice transient of "
        f"{_cycles(profiles, names)} stress clock periods of {clock * 1e9:g} ns after a discarded first phase, at "
        f"{constants['temperature']:g} C and {constants['vgs']:g} V. A PMOS is under stress while the higher of its "
        "two diffusions stands more than half the supply above its gate. Stress and release intervals shorter "
        f"than {GLITCH_SHARE:.0%} of the clock period are merged into their neighbours, and the window is "
        "read as a ring, since the profile repeats for the lifetime.",
        "",
        "A PMOS stressed through the whole window takes the static shift, one never stressed takes none, and "
        "every other takes the bound at its own fraction and mean stress period (the window over its count of "
        f"stress intervals), capped by the static shift. The shipped `aged10y` library takes the `{DEFAULT}` "
        "profile. Every row is in `liberty/stress.csv`.",
        "",
        "## Counts",
        "",
        "| cell | profile | static | switching | never | glitches merged | greatest shift (mV) |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for cell in cells:
        for name in names:
            group = [row for row in rows if row["cell"] == cell and row["profile"] == name]
            if not group:
                continue
            counts = [sum(row["kind"] == kind for row in group) for kind in KINDS]
            greatest = max(row["shift_mv"] for row in group)
            text.append(f"| `{cell}` | `{name}` | {' | '.join(map(str, counts))} | "
                        f"{sum(row['glitches'] for row in group)} | {greatest:.2f} |")

    row, own, common = own_period_case(rows, constants)
    text += [
        "",
        "## Own period against the clock period",
        "",
        f"Under `{DEFAULT}`, {row['device']} of `{row['cell']}` (gate {row['gate']}) is stressed for a fraction "
        f"{row['fraction']:.3f} with a mean period of {row['period_cycles']:.2f} clock periods. The bound "
        f"at its own period gives {own * 1e3:.3f} mV and at the clock period alone {common * 1e3:.3f} mV, so "
        f"the clock period alone would age it {own / common:.3f} times too little.",
        "",
        "## Computed against measured",
        "",
        "The computed fractions come from a zero-delay switch-level evaluation of the same input sequence "
        "through the cell's transistors, with no analog run. Each channel-connected group takes the rail that "
        "its conducting switches reach, a group that reaches no rail keeps its charge, and a node driven to both "
        "rails during a pass is carried as unknown until the passes settle. "
        f"{_differences(rows, computed_stress)}",
    ]

    for cell in cells:
        devices = list(dict.fromkeys(row["device"] for row in rows if row["cell"] == cell))
        present = [name for name in names if any(row["cell"] == cell and row["profile"] == name for row in rows)]
        text += ["", f"## {cell}", "", "Each entry is the measured fraction with the computed one in brackets, the measured period in clock "
                 "periods with the computed one in brackets, and the shift in mV. An entry marked differs has a "
                 f"computed fraction more than {DIFFERENCE} from the measured one.",
                 "", "| PMOS | gate | " + " | ".join(f"`{name}`" for name in present) + " |",
                 "|" + " --- |" * (2 + len(present))]
        for device in devices:
            found = {row["profile"]: row for row in rows if row["cell"] == cell and row["device"] == device}
            gate = next(iter(found.values()))["gate"]
            text.append(f"| {device} | {gate} | " + " | ".join(
                _entry(found[name], computed_stress[(cell, name, device)]) for name in present) + " |")
    text.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return path


def _differences(rows, computed_stress):
    gaps = [(abs(computed_stress[(row["cell"], row["profile"], row["device"])].fraction - row["fraction"]), row)
            for row in rows]
    gap, row = max(gaps, key=lambda item: item[0])
    count = sum(item[0] > DIFFERENCE for item in gaps)
    return (f"Over {len(rows)} PMOS rows, {count} differ by more than {DIFFERENCE} in fraction. The greatest "
            f"difference is {gap:.4f}, on {row['device']} of `{row['cell']}` (gate {row['gate']}) under "
            f"`{row['profile']}`.")


def _cycles(profiles, names):
    counts = sorted({profiles[name].cycles for name in names})
    return " or ".join(str(count) for count in counts)
