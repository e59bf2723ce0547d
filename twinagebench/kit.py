import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from . import TwinageError

KIT = "ihp-sg13g2"
CORNER_LIBERTY = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib"}

HEADER_ATTRIBUTES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "capacitive_load_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_voltage",
    "nom_temperature",
    "nom_process",
)


CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")


class KitError(TwinageError):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    body: list
    text: str

    def devices(self):
        return [line.split()[0] for line in self.body if line[:1] in "Xx"]


@dataclass
class Template:
    name: str
    variable_1: str
    variable_2: str
    index_1: list
    index_2: list


@dataclass
class Header:
    source: str
    attributes: dict
    templates: dict = field(default_factory=dict)

    def __getitem__(self, key):
        return self.attributes[key]

    @property
    def time_scale(self):
        return unit_scale(self.attributes["time_unit"], "s")

    @property
    def capacitance_scale(self):
        number, unit = self.attributes["capacitive_load_unit"]
        if str(unit).lower() not in ("ff", "pf"):
            raise KitError(f"{self.source}: capacitive_load_unit {unit!r} is not understood")
        return unit_scale(f"{number}{str(unit).lower()}", "f")


@dataclass(frozen=True)
class KitConstraint:
    """One constraint table of a kit cell: the constrained pin, its timing group and the table's kind and axes.

    index_2 is None for a pulse width, whose template has one axis.
    """
    pin: str
    related_pin: str
    timing_type: str
    kind: str
    template: str
    index_1: tuple
    index_2: tuple
    values: tuple


@dataclass
class TableIndex:
    """The template and index of one timing table of a kit cell."""
    template: str
    index_1: list
    index_2: list


def unit_scale(text, base):
    """Seconds or farads in a Liberty unit such as "1ns" or 1,pf."""
    match = re.fullmatch(r"\s*([0-9.]+)\s*([munpf]?)" + base + r"\s*", str(text).strip('"'))
    if not match:
        raise KitError(f"unit {text!r} is not a multiple of {base}")
    prefixes = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * prefixes[match.group(2)]


def _numbers(value):
    if isinstance(value, (list, tuple)):
        value = " ".join(str(part) for part in value)
    return [float(number) for number in str(value).replace('"', " ").replace(",", " ").split()]


def _group_text(text, start):
    depth = 0
    for position in range(text.index("{", start), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
    raise KitError("unbalanced braces in the kit's Liberty file")


class Kit:
    def __init__(self, root=None):
        if root is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise KitError("PDK_ROOT is not set, so the kit cannot be found")
            root = Path(pdk_root) / KIT
        self.root = Path(root)
        self.name = self.root.name
        if self.name != KIT:
            raise KitError(f"kit {self.name!r} is not {KIT}")
        self._liberty_text = {}
        self._parsed = {}

    def file(self, *parts):
        path = self.root.joinpath(*parts)
        if not path.is_file():
            raise KitError(f"kit file {path} is missing")
        return path

    @property
    def spiceinit(self):
        return self.file("libs.tech", "ngspice", ".spiceinit")

    @property
    def models(self):
        return self.file("libs.tech", "ngspice", "models", "cornerMOSlv.lib").parent

    @property
    def osdi(self):
        return self.file("libs.tech", "ngspice", "osdi", "psp103.osdi").parent

    @property
    def cell_spice(self):
        return self.file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

    @property
    def lef(self):
        return self.file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")

    def liberty(self, corner="typ"):
        if corner not in CORNER_LIBERTY:
            raise KitError(f"the kit has no Liberty file for corner {corner!r}")
        return self.file("libs.ref", "sg13g2_stdcell", "lib", CORNER_LIBERTY[corner])

    # cell netlists

    def subckt(self, cell):
        lines = self.cell_spice.read_text().splitlines()
        start = None
        for number, line in enumerate(lines):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                start = number
                break
        if start is None:
            raise KitError(f"cell {cell} is not in {self.cell_spice}")
        body = []
        for line in lines[start + 1:]:
            if line.split()[:1] and line.split()[0].lower() == ".ends":
                break
            if line.startswith("+"):
                body[-1] += " " + line[1:].strip()
            elif line.strip() and not line.startswith("*"):
                body.append(line.strip())
        else:
            raise KitError(f"cell {cell} has no .ends in {self.cell_spice}")
        ports = lines[start].split()[2:]
        text = "\n".join([lines[start], *body, ".ends"]) + "\n"
        return Subckt(cell, ports, body, text)

    # Liberty header and index grids

    def _text(self, corner):
        if corner not in self._liberty_text:
            self._liberty_text[corner] = self.liberty(corner).read_text()
        return self._liberty_text[corner]

    def _parse(self, corner, cells=()):
        # a cell's arcs are looked up one by one, so each parse is kept
        key = (corner, tuple(cells))
        if key not in self._parsed:
            self._parsed[key] = self._parse_text(corner, cells)
        return self._parsed[key]

    def _parse_text(self, corner, cells):
        text = self._text(corner)
        first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
        if not first_cell:
            raise KitError(f"{self.liberty(corner)} holds no cell group")
        parts = [text[:first_cell.start()]]
        for cell in cells:
            match = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)", text, re.M)
            if not match:
                raise KitError(f"cell {cell} is not in {self.liberty(corner)}")
            parts.append(_group_text(text, match.start()))
        try:
            return parse_liberty("\n".join(parts) + "\n}\n")
        except Exception as error:
            raise KitError(f"{self.liberty(corner)}: the Liberty header cannot be read ({error})") from error

    def header(self, corner="typ"):
        library = self._parse(corner)
        attributes = {}
        for name in HEADER_ATTRIBUTES:
            value = library.get_attribute(name)
            if value is None:
                raise KitError(f"{self.liberty(corner)}: header attribute {name} is missing")
            attributes[name] = value
        for name in HEADER_ATTRIBUTES:
            if name.endswith("_unit") or name == "capacitive_load_unit":
                continue
            try:
                attributes[name] = float(attributes[name])
            except (TypeError, ValueError) as error:
                raise KitError(f"{self.liberty(corner)}: header attribute {name} is not a number") from error
        attributes["capacitive_load_unit"] = tuple(attributes["capacitive_load_unit"])
        header = Header(str(self.liberty(corner)), attributes)
        for group in library.get_groups("lu_table_template"):
            name = str(group.args[0]).strip('"')
            try:
                header.templates[name] = Template(
                    name,
                    str(group.get_attribute("variable_1")),
                    str(group.get_attribute("variable_2")) if group.get_attribute("variable_2") else None,
                    _numbers(group.get_attribute("index_1")),
                    _numbers(group.get_attribute("index_2")) if group.get_attribute("index_2") else None,
                )
            except (TypeError, ValueError) as error:
                raise KitError(f"{self.liberty(corner)}: template {name} cannot be read") from error
        _check_header(header)
        return header

    def cell_index(self, cell, pin, related_pin, timing_type, corner="typ"):
        """The template and index of the kit's delay tables for one arc."""
        library = self._parse(corner, [cell])
        group = library.get_groups("cell")[0]
        for output in group.get_groups("pin"):
            if str(output.args[0]).strip('"') != pin:
                continue
            for timing in output.get_groups("timing"):
                # Liberty's default timing type is combinational
                found_type = timing.get_attribute("timing_type")
                if (str(timing.get_attribute("related_pin")).strip('"') == related_pin
                        and str(found_type or "combinational") == timing_type):
                    tables = timing.get_groups("cell_rise") or timing.get_groups("cell_fall")
                    if not tables:
                        raise KitError(f"{cell}: the kit's {timing_type} arc from {related_pin} to {pin} "
                                       "has no delay table")
                    table = tables[0]
                    return TableIndex(str(table.args[0]).strip('"'),
                                      _numbers(table.get_attribute("index_1")),
                                      _numbers(table.get_attribute("index_2")))
        raise KitError(f"{cell}: the kit has no {timing_type} arc from {related_pin} to {pin}")

    def output_index(self, cell, pin, corner="typ"):
        """The template and index of an output's first timing table, for outputs without a kit arc."""
        library = self._parse(corner, [cell])
        group = library.get_groups("cell")[0]
        for output in group.get_groups("pin"):
            if str(output.args[0]).strip('"') == pin:
                for timing in output.get_groups("timing"):
                    for kind in ("cell_rise", "cell_fall"):
                        for table in timing.get_groups(kind):
                            return TableIndex(str(table.args[0]).strip('"'),
                                              _numbers(table.get_attribute("index_1")),
                                              _numbers(table.get_attribute("index_2")))
        raise KitError(f"{cell}: the kit has no timing table on pin {pin}")

    def constraint_tables(self, cell, corner="typ"):
        """Every rise_constraint and fall_constraint table of a kit cell, in the order the kit writes them."""
        library = self._parse(corner, [cell])
        group = library.get_groups("cell")[0]
        found = []
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for kind in CONSTRAINT_KINDS:
                    for table in timing.get_groups(kind):
                        try:
                            index_2 = table.get_attribute("index_2")
                            values = tuple(tuple(_numbers(row)) for row in table.get_attribute("values"))
                            found.append(KitConstraint(
                                str(pin.args[0]).strip('"'), str(timing.get_attribute("related_pin")).strip('"'),
                                str(timing.get_attribute("timing_type")), kind, str(table.args[0]).strip('"'),
                                tuple(_numbers(table.get_attribute("index_1"))),
                                tuple(_numbers(index_2)) if index_2 is not None else None, values))
                        except (TypeError, ValueError) as error:
                            raise KitError(f"{cell}: a {kind} table of pin {pin.args[0]} cannot be read") from error
        return found

    # LEF

    def area(self, cell):
        text = self.lef.read_text()
        match = re.search(r"^MACRO\s+" + re.escape(cell) + r"\s*$(.*?)^END\s+" + re.escape(cell), text, re.M | re.S)
        if not match:
            raise KitError(f"cell {cell} is not in {self.lef}")
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
        if not size:
            raise KitError(f"cell {cell} has no SIZE in {self.lef}")
        return round(float(size.group(1)) * float(size.group(2)), 6)


def _check_header(header):
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall"):
        if not 0 < header[name] < 100:
            raise KitError(f"{header.source}: {name} = {header[name]} is outside 0 to 100")
    for edge in ("rise", "fall"):
        lower = header[f"slew_lower_threshold_pct_{edge}"]
        upper = header[f"slew_upper_threshold_pct_{edge}"]
        if not 0 <= lower < upper <= 100:
            raise KitError(f"{header.source}: slew thresholds {lower} and {upper} of {edge} are not in order")
    if header["slew_derate_from_library"] <= 0:
        raise KitError(f"{header.source}: slew_derate_from_library is not positive")
    header.time_scale
    header.capacitance_scale
