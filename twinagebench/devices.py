import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import TwinageError, netlist, pool, raw, spice
from .kit import Kit, Subckt
from .stamp import UNSTAMPED

SUPPLY = 1.2
TEMPERATURE = 25
WIDTH_UM = 1.0
LENGTH_UM = 0.13
SHIFT = 0.05
DEVICE = "XP1"
JOB = "drain_current"
RAW = "drain_current.raw"

# the series source must match delvto within AGREEMENT, and each must cut the fresh current by more than EFFECT
AGREEMENT = 0.01
EFFECT = 0.05

CURRENTS = {"fresh": "i(vfresh)", "series": "i(vseries)", "delvto": "i(vdelvto)"}
MODEL = "sg13g2_lv_pmos_psp"
WRAPPER = "sg13_lv_pmos"
MODEL_FILES = ("libs.tech", "ngspice", "models")
REPORT = Path(__file__).resolve().parent.parent / "reports" / "drain_current.md"
READS = ("decks/drain_current.sp",)


class DeviceError(TwinageError):
    pass


@dataclass
class DrainCurrents:
    """Drain currents in amperes, and the delvto that ngspice read back from the altered instance."""
    fresh: float
    series: float
    delvto: float
    shift: float

    def change(self, name):
        return getattr(self, name) / self.fresh - 1

    @property
    def agreement(self):
        return self.series / self.delvto - 1


@dataclass
class Wrapper:
    """What the kit says about the lv PMOS model and the wrapper that instantiates it."""
    model_file: str
    wrapper_file: str
    model_type: str
    level: float
    instance_line: str
    delvto_line: str
    instances: int


def probe(name):
    line = f"{DEVICE} d g s b {WRAPPER} w={WIDTH_UM:g}u l={LENGTH_UM:g}u ng=1 m=1"
    ports = ["d", "g", "s", "b"]
    text = "\n".join([f".subckt {name} " + " ".join(ports), line, ".ends"]) + "\n"
    return Subckt(name, ports, [line], text)


def deck(shift=SHIFT):
    fresh = probe("probe_fresh")
    series = probe("probe_series")
    return spice.render(
        "drain_current.sp",
        temperature=f"{TEMPERATURE:g}",
        supply=f"{SUPPLY:g}",
        shift=f"{shift:.6g}",
        device=DEVICE.lower(),
        fresh=fresh.text,
        fresh_name=fresh.name,
        series=netlist.gate_sources(series, {DEVICE: shift}),
        series_name=series.name,
        raw=RAW,
    )


def read_currents(path, shift=SHIFT):
    plots = raw.read_raw(path)
    if len(plots) != 1:
        raise DeviceError(f"{path}: expected one operating point, found {len(plots)} plots")
    plot = plots[0]

    def value(name):
        vector = plot.vector(name)
        if vector.size != 1 or not math.isfinite(float(vector[0].real)):
            raise DeviceError(f"{path}: {name} is not one finite value")
        return float(vector[0].real)

    # ngspice counts a source current from its + node, so current out of the drain is positive
    currents = {}
    for key, name in CURRENTS.items():
        currents[key] = value(name)
        if currents[key] <= 0:
            raise DeviceError(f"{path}: {name} = {currents[key]:.6g} A, which is no current out of the drain")

    altered = value("delvto_altered")
    if not math.isclose(altered, shift, rel_tol=1e-9, abs_tol=1e-12):
        raise DeviceError(f"{path}: delvto_altered reads {altered:.6g}, not {shift:.6g}, so alter did not reach it")
    untouched = value("delvto_fresh")
    if untouched != 0:
        raise DeviceError(f"{path}: delvto_fresh reads {untouched:.6g}, not the wrapper's 0")
    return DrainCurrents(shift=altered, **currents)


def drain_jobs(shift=SHIFT):
    """The one deck of the drain-current report."""
    return [spice.Job(JOB, deck(shift), raws=[RAW])]


def drain_currents(shift=SHIFT, runs=spice.RUNS, kit=None):
    """Runs the three operating points and returns their drain currents."""
    kit = kit or Kit()
    (job,) = drain_jobs(shift)
    result = pool.run(job, runs=runs, kit=kit).check()
    return read_currents(result.raws[0], shift)


def check(currents):
    for name in ("series", "delvto"):
        if not currents.change(name) < -EFFECT:
            raise DeviceError(f"drain current with {name} changes by {currents.change(name):+.2%} from fresh, "
                              f"not by more than {EFFECT:.0%} downwards")
    if not abs(currents.agreement) <= AGREEMENT:
        raise DeviceError(f"drain current with the series source differs by {currents.agreement:+.2%} "
                          f"from delvto, more than {AGREEMENT:.0%}")
    return currents


def wrapper(kit=None):
    kit = kit or Kit()
    model_path = kit.file(*MODEL_FILES, "sg13g2_moslv_parm.lib")
    wrapper_path = kit.file(*MODEL_FILES, "sg13g2_moslv_mod.lib")
    model_file = f"$PDK_ROOT/{kit.name}/" + model_path.relative_to(kit.root).as_posix()
    wrapper_file = f"$PDK_ROOT/{kit.name}/" + wrapper_path.relative_to(kit.root).as_posix()

    # model card
    match = re.search(r"^\.model\s+" + MODEL + r"\s+(\S+)(.*?)^\.model\b",
                      model_path.read_text() + "\n.model", re.M | re.S | re.I)
    if not match:
        raise DeviceError(f"{model_file}: no .model {MODEL}")
    level = re.search(r"\blevel\s*=\s*([0-9.]+)", match.group(2), re.I)
    if not level:
        raise DeviceError(f"{model_file}: .model {MODEL} gives no level")
    model_type = match.group(1)

    # wrapper subcircuit
    match = re.search(r"^\.subckt\s+" + WRAPPER + r"\b(.*?)^\.ends", wrapper_path.read_text(), re.M | re.S | re.I)
    if not match:
        raise DeviceError(f"{wrapper_file}: no .subckt {WRAPPER}")
    lines = [line.strip() for line in match.group(1).splitlines()]
    instances = [line for line in lines if line.lower().startswith("n") and MODEL in line.lower()]
    delvto = [line for line in lines if re.match(r"\+\s*delvto\s*=", line, re.I)]
    if not instances:
        raise DeviceError(f"{wrapper_file}: .subckt {WRAPPER} instantiates no {MODEL}")
    fixed = [line for line in delvto if re.fullmatch(r"\+\s*delvto\s*=\s*0", line, re.I)]
    if len(fixed) != len(delvto) or len(delvto) != len(instances):
        raise DeviceError(f"{wrapper_file}: .subckt {WRAPPER} has {len(instances)} PSP instances "
                          f"but {len(fixed)} lines that fix delvto at 0")

    if "psp103.osdi" not in kit.spiceinit.read_text():
        raise DeviceError(f"{kit.spiceinit}: the kit's .spiceinit loads no psp103.osdi")
    return Wrapper(model_file, wrapper_file, model_type, float(level.group(1)),
                   instances[0], delvto[0], len(instances))


def write_report(path, command, currents=None, kit=None, runs=spice.RUNS):
    kit = kit or Kit()
    facts = wrapper(kit)
    if currents is None:
        currents = drain_currents(runs=runs, kit=kit)
    check(currents)

    def micro(value):
        return f"{value * 1e6:.2f}"

    rows = [
        ("fresh", currents.fresh, ""),
        (f"series gate source, +{currents.shift * 1e3:g} mV", currents.series, f"{currents.change('series'):+.2%}"),
        (f"`delvto` = +{currents.shift:g} V", currents.delvto, f"{currents.change('delvto'):+.2%}"),
    ]
    table = ["| device | drain current (uA) | change from fresh |", "|---|---|---|"]
    table += [f"| {name} | {micro(value)} | {change} |" for name, value, change in rows]

    stamp_lines = "\n".join(UNSTAMPED.comment("<!-- ", " -->"))
    text = f"""Generated by `{command}`. Edit the generator, not this file.
{stamp_lines}

# Drain current with a series gate source and with `delvto`

## Design

We age a transistor by a DC source in series with its gate, which `netlist.gate_sources` writes into the cell netlist. A positive value raises a PMOS gate and so lowers |Vgs| as a larger |Vt| would. This report compares that source with the threshold parameter of the model itself, on one device at one bias.

## Model and wrapper

The kit's lv PMOS is the model `{MODEL}` of type `{facts.model_type}` at level {facts.level:g}, given in {facts.model_file}. The kit's `.spiceinit` loads it as compiled code through OSDI. The compiled PSP {facts.level:g} model offers the instance parameter `delvto`. The kit's wrapper subcircuit `{WRAPPER}` in {facts.wrapper_file} fixes it at 0 on each of its {facts.instances} PSP instances, for example

```
{facts.instance_line}
{facts.delvto_line}
```

so no parameter of the wrapper can move it. ngspice's `alter @n.xdelvto.{DEVICE.lower()}.nsg13_lv_pmos[delvto]` still reaches the compiled instance inside the wrapper. Read back after the operating point, `delvto` was {currents.shift:g} V on the altered instance and 0 V on the fresh one.

## Measurement

One {WIDTH_UM:g} um by {LENGTH_UM:g} um `{WRAPPER}` from `.lib cornerMOSlv.lib mos_tt` at {TEMPERATURE:g} C has its source and bulk at {SUPPLY:g} V and its gate and drain at 0 V, so Vgs = Vds = -{SUPPLY:g} V. The deck `decks/drain_current.sp` holds three such devices in one operating point. One is fresh, one has a +{currents.shift * 1e3:g} mV series gate source from `netlist.gate_sources`, and one has `delvto` set to +{currents.shift:g} V by `alter`. ngspice ran the deck once, and the run store keeps it under the digest of the deck and of the simulator setup.

{chr(10).join(table)}

The current with the series source is {currents.agreement:+.2%} from the current with `delvto`. The drain-current test requires the two within {AGREEMENT:.0%} of each other and each more than {EFFECT:.0%} below the fresh current.

## Choice

Both ways cut the drain current by about the same amount. We keep the series source because it is visible in the netlist that is simulated for sign-off, whereas `delvto` would live only in the `alter` commands of each deck.
"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
