import copy
import math
import tomllib
from pathlib import Path

import pytest

from twinagebench import TwinageError, nbti

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
COMMAND = "python -m twinagebench nbti-report"


@pytest.fixture(scope="module")
def constants():
    return nbti.load_constants()


# bound against the cycle-by-cycle iteration

CYCLE_COUNTS = (1, 2, 10, 100, 1000, 10000, 100000)


@pytest.mark.parametrize("temperature", (-40.0, 25.0, 125.0))
@pytest.mark.parametrize("duty", (0.1, 0.5, 0.9))
def test_bound_at_or_above_iteration(constants, duty, temperature):
    tclk = constants["Tclk"]
    vgs = constants["vgs"]
    for cycles in CYCLE_COUNTS:
        iterated = nbti.iterate(cycles, duty, temperature, vgs, tclk, constants)
        bound = nbti.long_term_bound(cycles, duty, temperature, vgs, tclk, constants)
        assert iterated > 0.0
        assert bound >= iterated, f"{cycles} cycles: bound {bound} below iteration {iterated}"


def test_iteration_of_one_cycle_is_stress_then_recovery(constants):
    tclk = constants["Tclk"]
    kv = nbti.stress_rate(1.2, 125.0, constants)
    rate = nbti.diffusion_rate(125.0, constants)
    stressed = nbti.stress_step(0.0, 0.3 * tclk, kv, constants)
    expected = nbti.recovery_step(stressed, 0.3 * tclk, tclk, rate, constants)

    assert nbti.iterate(1, 0.3, 125.0, 1.2, tclk, constants) == pytest.approx(expected, rel=1e-12)
    assert nbti.iterate(0, 0.3, 125.0, 1.2, tclk, constants) == 0.0
    assert nbti.iterate(100, 0.0, 125.0, 1.2, tclk, constants) == 0.0


# static stress and the cap

@pytest.mark.parametrize("temperature", (-40.0, 25.0, 125.0))
@pytest.mark.parametrize("lifetime", (0.0, 1.0, 10.0, 30.0))
def test_duty_one_is_static_step(constants, temperature, lifetime):
    static = nbti.static_shift(lifetime, temperature, 1.2, constants)
    assert nbti.shift(duty=1.0, lifetime_years=lifetime, temperature_c=temperature, constants=constants) == static


def test_static_step_is_stress_from_zero(constants):
    kv = nbti.stress_rate(1.2, 125.0, constants)
    seconds = 10.0 * nbti.SECONDS_PER_YEAR
    assert nbti.static_shift(10.0, 125.0, 1.2, constants) == pytest.approx(
        (kv * math.sqrt(seconds)) ** (2.0 * constants["n"]), rel=1e-12
    )


def test_no_dynamic_shift_exceeds_static(constants):
    for temperature in (-40.0, 25.0, 125.0):
        for lifetime in (1.0, 10.0, 30.0):
            static = nbti.static_shift(lifetime, temperature, 1.2, constants)
            for tclk in (1e-10, 1e-8, 1e-6, 1e-3, 1.0, nbti.SECONDS_PER_YEAR):
                for duty in (0.0, 0.01, 0.1, 0.5, 0.9, 0.99, 0.999999):
                    value = nbti.shift(duty, lifetime, temperature, 1.2, tclk, constants)
                    assert 0.0 <= value <= static, (duty, lifetime, temperature, tclk)


def test_cap_picks_the_lesser_in_both_orders(constants):
    # bound below static at the default point
    seconds = 10.0 * nbti.SECONDS_PER_YEAR
    tclk = constants["Tclk"]
    bound = nbti.long_term_bound(seconds / tclk, 0.5, 125.0, 1.2, tclk, constants)
    static = nbti.static_shift(10.0, 125.0, 1.2, constants)
    assert bound < static
    assert nbti.shift(constants=constants) == bound

    # bound above static for a one-year clock
    tclk = nbti.SECONDS_PER_YEAR
    bound = nbti.long_term_bound(seconds / tclk, 0.9, 125.0, 1.2, tclk, constants)
    assert bound > static
    assert nbti.shift(duty=0.9, tclk=tclk, constants=constants) == static


def test_duty_zero_gives_zero(constants):
    assert nbti.shift(duty=0.0, constants=constants) == 0.0


# the bound in plain arithmetic at the default point, numbers from data/nbti.toml

def test_bound_by_plain_arithmetic(constants):
    literals = {
        "q": 1.602176634e-19, "eox": 3.4531332470e-20, "tox": 1.9704, "K": 8.0e4,
        "E0": 0.335, "Ea": 0.49, "T0": 1.0e-8, "xi1": 0.9, "xi2": 0.5, "n": 0.25,
        "Vt": 0.35, "k": 8.617333262e-5, "Tclk": 1.0e-8,
        "lifetime": 10.0, "duty": 0.5, "vgs": 1.2, "temperature": 125.0,
    }
    assert {name: constants[name] for name in literals} == literals

    kelvin = 125.0 + 273.15
    c = math.exp(-0.49 / (8.617333262e-5 * kelvin)) / 1.0e-8
    eox_field = (1.2 - 0.35) / 1.9704
    cox = 3.4531332470e-20 / 1.9704
    kv = (
        (1.602176634e-19 * 1.9704 / 3.4531332470e-20) ** 3
        * 8.0e4**2
        * cox
        * (1.2 - 0.35)
        * math.sqrt(c)
        * math.exp(2.0 * eox_field / 0.335)
    )
    seconds = 10.0 * 365.25 * 86400.0
    cycles = seconds / 1.0e-8
    beta = 1.0 - (2.0 * 0.9 * 1.9704 + math.sqrt(0.5 * c * (1.0 - 0.5) * 1.0e-8)) / (
        2.0 * 1.9704 + math.sqrt(c * cycles * 1.0e-8)
    )
    bound = (math.sqrt(kv**2 * 0.5 * 1.0e-8) / (1.0 - beta**2)) ** 0.5

    assert c == pytest.approx(62.75, rel=1e-3)
    assert nbti.shift() == pytest.approx(bound, rel=1e-6)
    assert nbti.default_shift() == pytest.approx(bound, rel=1e-6)


def test_clock_period_growth(constants):
    for tclk in (1e-9, constants["Tclk"]):
        ratio = nbti.shift(tclk=10.0 * tclk, constants=constants) / nbti.shift(tclk=tclk, constants=constants)
        assert 1.6 <= ratio <= 1.9, f"{tclk} s: ratio {ratio}"


# refusals of arguments, just past each limit and at it

@pytest.mark.parametrize(
    "arguments, accepted",
    [
        ({"temperature_c": -40.001}, False),
        ({"temperature_c": -40.0}, True),
        ({"temperature_c": 125.001}, False),
        ({"temperature_c": 125.0}, True),
        ({"duty": -0.001}, False),
        ({"duty": 0.0}, True),
        ({"duty": 1.001}, False),
        ({"duty": 1.0}, True),
        ({"lifetime_years": -1e-9}, False),
        ({"lifetime_years": 0.0}, True),
        ({"tclk": 0.0}, False),
        ({"tclk": -1e-9}, False),
        ({"tclk": 1e-15}, True),
        ({"vgs": 0.349}, False),
        ({"vgs": 0.35}, True),
    ],
)
def test_argument_limits(constants, arguments, accepted):
    if accepted:
        assert nbti.shift(constants=constants, **arguments) >= 0.0
    else:
        name = next(iter(arguments)).split("_")[0]
        with pytest.raises(TwinageError, match=name):
            nbti.shift(constants=constants, **arguments)


def test_gate_bias_at_threshold_gives_zero(constants):
    assert nbti.shift(vgs=constants["Vt"], constants=constants) == 0.0


def test_lifetime_of_one_clock_period(constants):
    tclk = 1.0 * nbti.SECONDS_PER_YEAR
    assert nbti.shift(lifetime_years=1.0, tclk=tclk, constants=constants) > 0.0
    with pytest.raises(TwinageError, match="lifetime"):
        nbti.shift(lifetime_years=1.0, tclk=tclk * (1.0 + 1e-9), constants=constants)


@pytest.mark.parametrize(
    "arguments, name",
    [
        ({"duty": "half"}, "duty"),
        ({"temperature_c": math.nan}, "temperature"),
        ({"lifetime_years": None, "tclk": math.inf}, "tclk"),
        ({"vgs": True}, "vgs"),
    ],
)
def test_garbled_arguments(constants, arguments, name):
    with pytest.raises(TwinageError, match=name):
        nbti.shift(constants=constants, **arguments)


def test_cycle_count_limits(constants):
    tclk = constants["Tclk"]
    for cycles in (-1, 1.5, True):
        with pytest.raises(TwinageError, match="cycle count"):
            nbti.iterate(cycles, 0.5, 125.0, 1.2, tclk, constants)
    with pytest.raises(TwinageError, match="cycle count"):
        nbti.long_term_bound(0.0, 0.5, 125.0, 1.2, tclk, constants)
    assert nbti.long_term_bound(1e-9, 0.5, 125.0, 1.2, tclk, constants) > 0.0


def test_recovery_factor_limits(constants):
    # beta is zero where 2 tox + sqrt(C m Tclk) equals the recovery numerator
    tclk = 1.0
    rate = nbti.diffusion_rate(125.0, constants)
    numerator = 2.0 * constants["xi1"] * constants["tox"] + math.sqrt(constants["xi2"] * rate * 0.5 * tclk)
    cycles_at_zero = (numerator - 2.0 * constants["tox"]) ** 2 / (rate * tclk)
    with pytest.raises(TwinageError, match="beta"):
        nbti.long_term_bound(0.99 * cycles_at_zero, 0.5, 125.0, 1.2, tclk, constants)
    assert nbti.long_term_bound(1.01 * cycles_at_zero, 0.5, 125.0, 1.2, tclk, constants) > 0.0

    # beta is one when nothing recovers
    still = constants.with_value("xi1", 0.0).with_value("xi2", 0.0)
    with pytest.raises(TwinageError, match="beta"):
        nbti.long_term_bound(1.0, 0.5, 125.0, 1.2, constants["Tclk"], still)
    barely = constants.with_value("xi1", 1e-9).with_value("xi2", 0.0)
    assert math.isfinite(nbti.long_term_bound(1.0, 0.5, 125.0, 1.2, constants["Tclk"], barely))


def test_step_limits(constants):
    kv = nbti.stress_rate(1.2, 125.0, constants)
    rate = nbti.diffusion_rate(125.0, constants)
    assert nbti.stress_step(0.0, 0.0, kv, constants) == 0.0
    with pytest.raises(TwinageError, match="stress duration"):
        nbti.stress_step(0.0, -1e-12, kv, constants)
    with pytest.raises(TwinageError, match="starting shift"):
        nbti.stress_step(-1e-6, 1e-9, kv, constants)

    assert 0.0 < nbti.recovery_step(0.01, 1e-9, 1e-9, rate, constants) < 0.01
    with pytest.raises(TwinageError, match="recovery end"):
        nbti.recovery_step(0.01, 1e-9, 0.9e-9, rate, constants)
    with pytest.raises(TwinageError, match="recovery start"):
        nbti.recovery_step(0.01, -1e-12, 1e-9, rate, constants)


# refusals of the constants file

def test_missing_file():
    with pytest.raises(TwinageError, match="nbti_absent.toml"):
        nbti.load_constants(CASES / "nbti_absent.toml")


@pytest.mark.parametrize(
    "case, name",
    [
        ("nbti_missing_xi2.toml", "xi2 is missing"),
        ("nbti_text_tox.toml", "tox .* is not a number"),
        ("nbti_bool_n.toml", "n .* is not a number"),
        ("nbti_no_unit_ea.toml", "Ea has no unit"),
        ("nbti_no_source_e0.toml", "E0 has no source"),
        ("nbti_garbled.toml", "nbti_garbled.toml is not valid TOML"),
        ("nbti_tox_in_metres.toml", r"tox has unit 'm' where the model expects 'nm' \(.*nbti_tox_in_metres.toml\)"),
        ("nbti_garbled_unit_tox.toml", r"tox has unit 'nm;' where the model expects 'nm' \(.*nbti_garbled_unit_tox"),
    ],
)
def test_broken_files(case, name):
    with pytest.raises(TwinageError, match=name):
        nbti.load_constants(CASES / case)


def test_unreadable_path():
    with pytest.raises(TwinageError, match="cannot be read"):
        nbti.load_constants(CASES)


def _document():
    return tomllib.loads((ROOT / "data" / "nbti.toml").read_text())


def test_document_shapes():
    document = _document()
    assert nbti.parse_constants(copy.deepcopy(document), "memory")["tox"] == 1.9704

    no_defaults = copy.deepcopy(document)
    del no_defaults["defaults"]
    with pytest.raises(TwinageError, match=r"no \[defaults\] table"):
        nbti.parse_constants(no_defaults, "memory")

    bare = copy.deepcopy(document)
    bare["constants"]["tox"] = 1.9704
    with pytest.raises(TwinageError, match="tox is not a table"):
        nbti.parse_constants(bare, "memory")

    valueless = copy.deepcopy(document)
    del valueless["defaults"]["duty"]["value"]
    with pytest.raises(TwinageError, match="duty has no value"):
        nbti.parse_constants(valueless, "memory")

    blank = copy.deepcopy(document)
    blank["constants"]["Vt"]["source"] = "  "
    with pytest.raises(TwinageError, match="Vt has no source"):
        nbti.parse_constants(blank, "memory")


@pytest.mark.parametrize("unit", (1e-9, ["nm"], "n m", " nm", "NM"))
def test_garbled_unit(unit):
    document = _document()
    document["constants"]["tox"]["unit"] = unit
    with pytest.raises(TwinageError, match=r"tox has unit .* where the model expects 'nm' \(constants.tox in memory\)"):
        nbti.parse_constants(document, "memory")


def test_committed_units():
    constants = nbti.load_constants(ROOT / "data" / "nbti.toml")
    assert set(nbti.UNITS) == {*nbti.CONSTANT_NAMES, *nbti.DEFAULT_NAMES}
    for entry in (*constants.constants.values(), *constants.defaults.values()):
        assert entry.unit == nbti.UNITS[entry.name]


def test_unknown_constant(constants):
    with pytest.raises(TwinageError, match="unknown NBTI constant 'tox_nm'"):
        constants.with_value("tox_nm", 1.0)


def test_path_argument_reads_that_file():
    assert nbti.load_constants(ROOT / "data" / "nbti.toml").origin.endswith("nbti.toml")


@pytest.mark.parametrize("name", sorted(nbti.POSITIVE))
def test_positive_constants(constants, name):
    with pytest.raises(TwinageError, match=f"{name} = 0.0 must be positive"):
        constants.with_value(name, 0.0)
    assert constants.with_value(name, 1e-30)[name] == 1e-30


@pytest.mark.parametrize("name", sorted(nbti.NON_NEGATIVE))
def test_non_negative_constants(constants, name):
    with pytest.raises(TwinageError, match=f"{name} = -1e-30 must not be negative"):
        constants.with_value(name, -1e-30)
    assert constants.with_value(name, 0.0)[name] == 0.0


@pytest.mark.parametrize(
    "name, value, accepted",
    [
        ("duty", 1.001, False),
        ("duty", 1.0, True),
        ("duty", -0.001, False),
        ("duty", 0.0, True),
        ("temperature", 125.001, False),
        ("temperature", 125.0, True),
        ("temperature", -40.001, False),
        ("temperature", -40.0, True),
    ],
)
def test_default_limits(constants, name, value, accepted):
    if accepted:
        assert constants.with_value(name, value)[name] == value
    else:
        with pytest.raises(TwinageError, match=f"default {name}"):
            constants.with_value(name, value)


def test_constant_replaced_with_text(constants):
    with pytest.raises(TwinageError, match="Tclk .* is not a number"):
        constants.with_value("Tclk", "10 ns")


# report

def test_constants_table(constants):
    table = nbti.constants_table(constants)
    lines = table.splitlines()
    assert lines[0] == "## Assumed values"
    assert lines[2] == "| constant | value | unit | source |"
    rows = [line for line in lines[4:] if line.startswith("| `")]
    assert len(rows) == len(nbti.CONSTANT_NAMES) + len(nbti.DEFAULT_NAMES)
    assert "| `tox` | 1.9704 | nm | the kit's PSP model card, parameter TOXO" in table
    assert "| `Tclk` | 1e-08 | s | assumed" in table


def test_report_figures(constants, tmp_path):
    path = tmp_path / "nbti.md"
    nbti.write_report(path, COMMAND, constants)
    text = path.read_text()
    assert text.splitlines()[0].startswith(f"Generated by `{COMMAND}`")

    tclk = constants["Tclk"]
    for duty, period in ((0.5, tclk), (0.5, tclk / 10.0), (0.5, tclk * 10.0), (0.1, tclk), (0.9, tclk)):
        value = nbti.shift(duty=duty, tclk=period, constants=constants)
        assert f"| {duty:g} | {period * 1e9:g} | {value * 1e3:.3f} |" in text
    static = nbti.shift(duty=1.0, constants=constants)
    assert f"| 1 | not used | {static * 1e3:.3f} |" in text
    assert "## Assumed values" in text


def test_committed_report_is_current(constants, tmp_path):
    path = tmp_path / "nbti.md"
    nbti.write_report(path, COMMAND, constants)

    # the committed report carries the stamp of the currency check where a new one carries the placeholder
    def unstamped(text):
        return [line for line in text.splitlines() if "digest:" not in line and "simulator setup:" not in line]
    assert unstamped((ROOT / "reports" / "nbti.md").read_text()) == unstamped(path.read_text())
