import math
import re
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from .. import TwinageError, netlist

ROOT = Path(__file__).resolve().parent.parent.parent
VARIATION = ROOT / "data" / "variation.toml"
READS = ("data/variation.toml",)

# the third point of each axis of the cell's own grid (finding 14)
POINT = 2
VARIANTS = ("fresh", "aged")
EDGES = ("cell_rise", "cell_fall")


class SpreadError(TwinageError):
    pass


@dataclass(frozen=True)
class Variation:
    seed: int
    samples: int
    training: int
    # threshold sigma times sqrt(W L), in V m
    pmos: float
    nmos: float
    # length sigma in m
    length: float


def load_variation(path=VARIATION):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SpreadError(f"variation file {path} cannot be read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise SpreadError(f"variation file {path} is not TOML ({error})") from error
    try:
        found = Variation(data["seed"], data["samples"], data["training"], data["threshold"]["pmos_mv_um"] * 1e-9,
                          data["threshold"]["nmos_mv_um"] * 1e-9, data["length"]["sigma_nm"] * 1e-9)
    except (KeyError, TypeError) as error:
        raise SpreadError(f"variation file {path} lacks {error}") from error
    for name in ("seed", "samples", "training"):
        value = getattr(found, name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise SpreadError(f"variation file {path}: {name} is not a count ({value!r})")
    if found.training < 2 or found.samples - found.training < 2:
        raise SpreadError(f"variation file {path}: {found.training} training samples of {found.samples} leave "
                          "fewer than two on either side")
    for name in ("pmos", "nmos", "length"):
        value = getattr(found, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SpreadError(f"variation file {path}: {name} sigma is not a positive number ({value!r})")
    return found


SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PARAMETER = re.compile(r"^(\w+)=([0-9.eE+-]+?)([munpf]?)$")


def geometry(line):
    """{w, l, m} of one transistor line of the kit's netlist, in metres and a count."""
    found = {}
    for word in line.split()[6:]:
        match = PARAMETER.match(word)
        if match and match.group(1).lower() in ("w", "l", "m"):
            try:
                found[match.group(1).lower()] = float(match.group(2)) * SUFFIXES[match.group(3)]
            except ValueError:
                raise SpreadError(f"cannot read {word} in {line}") from None
    missing = [name for name in ("w", "l") if name not in found]
    if missing:
        raise SpreadError(f"no {' or '.join(missing)} in {line}")
    found.setdefault("m", 1.0)
    return found


def sigmas(cell, variation):
    """{device: (threshold sigma in V, length sigma in m)} of every transistor of a resolved cell."""
    kinds = {device: kind for device, _, kind in cell.transistors}
    found = {}
    for line in cell.subckt.body:
        device = line.split()[0]
        if device not in kinds:
            continue
        size = geometry(line)
        area = size["w"] * size["l"] * size["m"]
        constant = variation.pmos if kinds[device] == "pmos" else variation.nmos
        found[device] = (constant / math.sqrt(area), variation.length)
    return found


@dataclass(frozen=True)
class Sample:
    number: int
    # {device: volts} and {device: metres}
    threshold: dict
    length: dict


def draw(cell, variation):
    """Every sample of a resolved cell, drawn from the seed in netlist order."""
    sigma = sigmas(cell, variation)
    devices = list(sigma)
    generator = numpy.random.default_rng(variation.seed)
    normal = generator.standard_normal((variation.samples, len(devices), 2))
    return [Sample(number, {device: float(normal[number, index, 0] * sigma[device][0])
                            for index, device in enumerate(devices)},
                   {device: float(normal[number, index, 1] * sigma[device][1])
                    for index, device in enumerate(devices)})
            for number in range(variation.samples)]


def nominal(cell):
    devices = [device for device, _, _ in cell.transistors]
    return Sample(-1, dict.fromkeys(devices, 0.0), dict.fromkeys(devices, 0.0))


# sampled netlist

def lengthened(line, offset):
    """The transistor line with its l moved by offset metres. A zero offset leaves the line as it is."""
    if offset == 0:
        return line
    words = line.split()
    for index, word in enumerate(words):
        if word.lower().startswith("l="):
            length = geometry(line)["l"] + offset
            if length <= 0:
                raise SpreadError(f"length offset {offset:.3g} m leaves {words[0]} no channel")
            words[index] = f"l={length:.6e}"
            return " ".join(words)
    raise SpreadError(f"no l in {line}")


def sampled_text(cell, name, sample, shifts=None):
    """The cell as subcircuit name with the sample's offsets, and each PMOS's NBTI shift where shifts are given."""
    devices = {device for device, _, _ in cell.transistors}
    for offsets in (sample.threshold, sample.length):
        if set(offsets) != devices:
            raise SpreadError(f"{cell.name}: sample {sample.number} does not cover every transistor: "
                              + ", ".join(sorted(set(offsets) ^ devices)))
    body = [lengthened(line, sample.length[line.split()[0]]) if line.split()[0] in devices else line
            for line in cell.subckt.body]
    threshold = dict(sample.threshold)
    for device, shift in (shifts or {}).items():
        threshold[device] += shift
    subckt = replace(cell.subckt, name=name, body=body, text="")
    return netlist.gate_sources(subckt, threshold, prefix="VSAMPLE")


