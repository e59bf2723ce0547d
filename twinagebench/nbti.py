# Lengths are in nm and times in s, as in the cited reaction-diffusion model.
# Every shift is a magnitude in volts.

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from twinagebench import TwinageError
from twinagebench.stamp import UNSTAMPED

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "data" / "nbti.toml"
REPORT = Path(__file__).resolve().parent.parent / "reports" / "nbti.md"
READS = ("data/nbti.toml",)

CONSTANT_NAMES = ("q", "eox", "tox", "K", "E0", "Ea", "T0", "xi1", "xi2", "n", "Vt", "k", "Tclk")
DEFAULT_NAMES = ("lifetime", "duty", "vgs", "temperature")
UNITS = {
    "q": "C",
    "eox": "F/nm",
    "tox": "nm",
    "K": "s^-0.25 C^-0.5 nm^-2",
    "E0": "V/nm",
    "Ea": "eV",
    "T0": "s/nm^2",
    "xi1": "1",
    "xi2": "1",
    "n": "1",
    "Vt": "V",
    "k": "eV/K",
    "Tclk": "s",
    "lifetime": "year",
    "duty": "1",
    "vgs": "V",
    "temperature": "C",
}

POSITIVE = frozenset({"q", "eox", "tox", "K", "E0", "T0", "n", "k", "Tclk", "vgs"})
NON_NEGATIVE = frozenset({"Ea", "xi1", "xi2", "Vt", "lifetime"})

TEMPERATURE_RANGE_C = (-40.0, 125.0)
SECONDS_PER_YEAR = 365.25 * 86400.0
KELVIN_OFFSET = 273.15


@dataclass(frozen=True)
class Entry:
    name: str
    value: float
    unit: str
    source: str


@dataclass(frozen=True)
class Constants:
    constants: dict[str, Entry]
    defaults: dict[str, Entry]
    origin: str

    def __getitem__(self, name: str) -> float:
        if name in self.constants:
            return self.constants[name].value
        return self.defaults[name].value

    def with_value(self, name: str, value: float) -> Constants:
        """A copy with one constant or default replaced, checked like the file."""
        table = "constants" if name in self.constants else "defaults"
        entries = dict(getattr(self, table))
        if name not in entries:
            raise TwinageError(f"unknown NBTI constant {name!r}")
        checked = _number(value, f"NBTI constant {name} ({self.origin})")
        _check_entry(name, checked, self.origin)
        entries[name] = replace(entries[name], value=checked)
        return replace(self, **{table: entries})


def load_constants(path: str | Path | None = None) -> Constants:
    path = Path(path) if path is not None else DEFAULT_PATH
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise TwinageError(f"NBTI constants file {path} does not exist") from None
    except OSError as error:
        raise TwinageError(f"NBTI constants file {path} cannot be read: {error}") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TwinageError(f"NBTI constants file {path} is not valid TOML: {error}") from None
    return parse_constants(document, str(path))


def parse_constants(document: dict, origin: str) -> Constants:
    constants = _parse_table(document, "constants", CONSTANT_NAMES, origin)
    defaults = _parse_table(document, "defaults", DEFAULT_NAMES, origin)
    return Constants(constants, defaults, origin)


def _parse_table(document: dict, table: str, names: tuple[str, ...], origin: str) -> dict[str, Entry]:
    group = document.get(table)
    if not isinstance(group, dict):
        raise TwinageError(f"NBTI constants file {origin} has no [{table}] table")

    entries = {}
    for name in names:
        label = f"{table}.{name} in {origin}"
        item = group.get(name)
        if item is None:
            raise TwinageError(f"NBTI constant {name} is missing ({label})")
        if not isinstance(item, dict):
            raise TwinageError(f"NBTI constant {name} is not a table with value, unit and source ({label})")
        if "value" not in item:
            raise TwinageError(f"NBTI constant {name} has no value ({label})")
        value = _number(item["value"], f"NBTI constant {name} ({label})")

        unit = item.get("unit")
        if unit is None or isinstance(unit, str) and not unit.strip():
            raise TwinageError(f"NBTI constant {name} has no unit ({label})")
        if unit != UNITS[name]:
            raise TwinageError(
                f"NBTI constant {name} has unit {unit!r} where the model expects {UNITS[name]!r} ({label})"
            )

        source = item.get("source")
        if not isinstance(source, str) or not source.strip():
            raise TwinageError(f"NBTI constant {name} has no source ({label})")

        _check_entry(name, value, origin)
        entries[name] = Entry(name, value, unit, source)
    return entries


def _number(value: object, label: str) -> float:
    # bool is an int in Python, and a TOML true must not read as 1
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TwinageError(f"{label} is not a number: {value!r}")
    if not math.isfinite(value):
        raise TwinageError(f"{label} is not finite: {value!r}")
    return float(value)


def _check_entry(name: str, value: float, origin: str) -> None:
    if name in POSITIVE and value <= 0.0:
        raise TwinageError(f"NBTI constant {name} = {value} must be positive ({origin})")
    if name in NON_NEGATIVE and value < 0.0:
        raise TwinageError(f"NBTI constant {name} = {value} must not be negative ({origin})")
    if name == "duty":
        _check_duty(value, f"default duty ({origin})")
    if name == "temperature":
        _check_temperature(value, f"default temperature ({origin})")


def _check_duty(duty: float, label: str) -> float:
    duty = _number(duty, label)
    if not 0.0 <= duty <= 1.0:
        raise TwinageError(f"{label} = {duty} is outside 0 to 1")
    return duty


def _check_temperature(temperature_c: float, label: str) -> float:
    temperature_c = _number(temperature_c, label)
    low, high = TEMPERATURE_RANGE_C
    if not low <= temperature_c <= high:
        raise TwinageError(f"{label} = {temperature_c} C is outside {low:g} to {high:g} C")
    return temperature_c


def _check_time(value: float, label: str) -> float:
    value = _number(value, label)
    if value < 0.0:
        raise TwinageError(f"{label} = {value} is negative")
    return value


def _check_tclk(tclk: float) -> float:
    tclk = _number(tclk, "stress clock period tclk")
    if tclk <= 0.0:
        raise TwinageError(f"stress clock period tclk = {tclk} s is not positive")
    return tclk


def _check_vgs(vgs: float, constants: Constants) -> float:
    vgs = _number(vgs, "gate bias vgs")
    if vgs < constants["Vt"]:
        raise TwinageError(f"gate bias vgs = {vgs} V is below the threshold Vt = {constants['Vt']} V")
    return vgs


def diffusion_rate(temperature_c: float, constants: Constants) -> float:
    """C = exp(-Ea/kT)/T0, in nm^2/s."""
    temperature_c = _check_temperature(temperature_c, "temperature")
    kelvin = temperature_c + KELVIN_OFFSET
    return math.exp(-constants["Ea"] / (constants["k"] * kelvin)) / constants["T0"]


def stress_rate(vgs: float, temperature_c: float, constants: Constants) -> float:
    """Kv of equation 4 of the paper."""
    vgs = _check_vgs(vgs, constants)
    tox = constants["tox"]
    eox = constants["eox"]
    overdrive = vgs - constants["Vt"]
    field = overdrive / tox
    cox = eox / tox
    rate = diffusion_rate(temperature_c, constants)
    return (
        (constants["q"] * tox / eox) ** 3
        * constants["K"] ** 2
        * cox
        * overdrive
        * math.sqrt(rate)
        * math.exp(2.0 * field / constants["E0"])
    )


def stress_step(shift0: float, duration: float, kv: float, constants: Constants) -> float:
    """Shift after stress for `duration` seconds, starting from `shift0`."""
    duration = _check_time(duration, "stress duration")
    shift0 = _check_time(shift0, "starting shift")
    n = constants["n"]
    return (kv * math.sqrt(duration) + shift0 ** (1.0 / (2.0 * n))) ** (2.0 * n)


def recovery_step(shift0: float, start: float, end: float, rate: float, constants: Constants) -> float:
    """Shift at total time `end` after recovery from `shift0` since `start`."""
    start = _check_time(start, "recovery start")
    end = _check_time(end, "recovery end")
    if end < start:
        raise TwinageError(f"recovery end {end} s is before its start {start} s")
    return shift0 * (1.0 - _recovered_share(end - start, end, rate, constants))


def _recovered_share(recovery: float, total: float, rate: float, constants: Constants) -> float:
    # te = tox, equation 6 of the paper
    tox = constants["tox"]
    te = tox
    return (2.0 * constants["xi1"] * te + math.sqrt(constants["xi2"] * rate * recovery)) / (
        2.0 * tox + math.sqrt(rate * total)
    )


def iterate(
    cycles: int,
    duty: float,
    temperature_c: float,
    vgs: float,
    tclk: float,
    constants: Constants,
) -> float:
    """Shift after `cycles` clock periods of stress then recovery, step by step."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 0:
        raise TwinageError(f"cycle count {cycles!r} is not a non-negative whole number")
    duty = _check_duty(duty, "duty")
    tclk = _check_tclk(tclk)
    kv = stress_rate(vgs, temperature_c, constants)
    rate = diffusion_rate(temperature_c, constants)

    shift = 0.0
    for cycle in range(cycles):
        start = cycle * tclk
        released = start + duty * tclk
        shift = stress_step(shift, duty * tclk, kv, constants)
        shift = recovery_step(shift, released, start + tclk, rate, constants)
    return shift


def long_term_bound(
    cycles: float,
    duty: float,
    temperature_c: float,
    vgs: float,
    tclk: float,
    constants: Constants,
) -> float:
    """Closed-form bound of equation 8 of the paper after `cycles` periods."""
    cycles = _number(cycles, "cycle count")
    if cycles <= 0.0:
        raise TwinageError(f"cycle count {cycles} is not positive")
    duty = _check_duty(duty, "duty")
    tclk = _check_tclk(tclk)
    kv = stress_rate(vgs, temperature_c, constants)
    rate = diffusion_rate(temperature_c, constants)
    n = constants["n"]

    beta = 1.0 - _recovered_share((1.0 - duty) * tclk, cycles * tclk, rate, constants)
    if not 0.0 <= beta < 1.0:
        raise TwinageError(
            f"recovery factor beta = {beta:.6g} is outside 0 to 1 for {cycles:g} cycles of tclk = {tclk} s"
        )
    return (math.sqrt(kv**2 * duty * tclk) / (1.0 - beta ** (1.0 / (2.0 * n)))) ** (2.0 * n)


def static_shift(lifetime_years: float, temperature_c: float, vgs: float, constants: Constants) -> float:
    """Stress step from zero over the whole lifetime (a device never released)."""
    lifetime_years = _check_time(lifetime_years, "lifetime")
    kv = stress_rate(vgs, temperature_c, constants)
    return stress_step(0.0, lifetime_years * SECONDS_PER_YEAR, kv, constants)


def shift(
    duty: float | None = None,
    lifetime_years: float | None = None,
    temperature_c: float | None = None,
    vgs: float | None = None,
    tclk: float | None = None,
    constants: Constants | None = None,
) -> float:
    """Threshold shift of a PMOS in volts, defaults from the constants file.

    Duty 1 gives the static step. Any other duty gives the long-term bound,
    capped by the static step: with te = tox the recovery term removes a share
    of the shift every cycle, so the bound alone is no worst case near duty 1.
    """
    constants = constants if constants is not None else load_constants()
    duty = _check_duty(constants["duty"] if duty is None else duty, "duty")
    lifetime_years = _check_time(constants["lifetime"] if lifetime_years is None else lifetime_years, "lifetime")
    temperature_c = _check_temperature(
        constants["temperature"] if temperature_c is None else temperature_c, "temperature"
    )
    vgs = _check_vgs(constants["vgs"] if vgs is None else vgs, constants)
    tclk = _check_tclk(constants["Tclk"] if tclk is None else tclk)

    static = static_shift(lifetime_years, temperature_c, vgs, constants)
    if duty == 1.0:
        return static
    if duty == 0.0 or lifetime_years == 0.0:
        return 0.0

    # The bound counts whole cycles. Below one cycle its recovery factor can turn negative.
    seconds = lifetime_years * SECONDS_PER_YEAR
    if seconds < tclk:
        raise TwinageError(
            f"lifetime of {lifetime_years:g} years is shorter than one stress clock period tclk = {tclk:g} s"
        )
    bound = long_term_bound(seconds / tclk, duty, temperature_c, vgs, tclk, constants)
    return min(bound, static)


def default_shift() -> float:
    return shift()


def _format_value(value: float) -> str:
    return f"{value:.10g}"


def constants_table(constants: Constants, heading: str = "## Assumed values") -> str:
    """The constants and stress defaults as a Markdown table under `heading`."""
    lines = [
        heading,
        "",
        "| constant | value | unit | source |",
        "|---|---|---|---|",
    ]
    for entry in (*constants.constants.values(), *constants.defaults.values()):
        source = entry.source.replace("|", "\\|")
        lines.append(f"| `{entry.name}` | {_format_value(entry.value)} | {entry.unit} | {source} |")
    return "\n".join(lines) + "\n"


def write_report(path: str | Path, command: str, constants: Constants | None = None) -> None:
    constants = constants if constants is not None else load_constants()
    tclk = constants["Tclk"]
    duty = constants["duty"]
    lifetime = constants["lifetime"]
    temperature = constants["temperature"]
    vgs = constants["vgs"]

    def millivolts(value: float) -> str:
        return f"{value * 1e3:.3f}"

    default = shift(constants=constants)
    cases = [
        ("default", duty, tclk, default),
        ("clock period / 10", duty, tclk / 10.0, shift(tclk=tclk / 10.0, constants=constants)),
        ("clock period x 10", duty, tclk * 10.0, shift(tclk=tclk * 10.0, constants=constants)),
        ("static stress", 1.0, tclk, shift(duty=1.0, constants=constants)),
        ("low duty", 0.1, tclk, shift(duty=0.1, constants=constants)),
        ("high duty", 0.9, tclk, shift(duty=0.9, constants=constants)),
    ]
    growth = cases[2][3] / default
    static = cases[3][3]

    rows = [
        "| case | duty | Tclk (ns) | shift (mV) |",
        "|---|---|---|---|",
    ]
    for label, case_duty, case_tclk, value in cases:
        period = "not used" if case_duty == 1.0 else f"{case_tclk * 1e9:g}"
        rows.append(f"| {label} | {case_duty:g} | {period} | {millivolts(value)} |")

    text = [
        f"Generated by `{command}` from the constants below. Do not edit.",
        *UNSTAMPED.comment("<!-- ", " -->"),
        "",
        "# NBTI threshold shift",
        "",
        "Each PMOS of an aged cell carries a threshold shift from the reaction-diffusion model of "
        "section 2.1 of the paper \"Process Variation and NBTI Tolerant Standard Cells to Improve "
        "Parametric Yield and Lifetime of ICs\". A device that switches gets the closed-form "
        "long-term bound of section 2.1.2, capped by the static shift, and a device that is never "
        "released gets the static stress step over the whole lifetime.",
        "",
        f"At the default stress of {lifetime:g} years at {temperature:g} C, duty cycle {duty:g}, "
        f"a gate bias of {vgs:g} V and an assumed stress clock period of {tclk * 1e9:g} ns, the shift is "
        f"{millivolts(default)} mV. Every figure here is computed from the constants at the end "
        "of this report, and no circuit was simulated for it.",
        "",
        "## Shifts",
        "",
        *rows,
        "",
        "The bound depends on the assumed clock period because the recovery term `2 xi1 te` "
        f"dominates once `te = tox`. Ten times the period raises the shift {growth:.3f} times, "
        f"against {10 ** 0.25:.3f} for the fourth root of 10. The static shift is "
        f"{static / default:.0f} times the default shift.",
        "",
        "The published constants and the kit's oxide thickness are used as they are. None was "
        "changed to move the default shift toward the tens of millivolts that the project had expected.",
        "",
        "The shipped `aged10y` library was made by the `toggle` activity profile, not by this default. Each "
        "PMOS takes the bound at the stress fraction and mean stress period that the profile measured on it, "
        "the static shift where the profile holds it on, or none where it is never stressed. "
        "`reports/stress_fractions.md` lists every PMOS.",
        "",
        constants_table(constants).rstrip("\n"),
        "",
        "The reaction-diffusion constants were taken from two public implementations of the model "
        "of Bhardwaj et al., which agree on each value. The CICC paper itself was not read.",
        "",
    ]
    Path(path).write_text("\n".join(text), encoding="utf-8")
