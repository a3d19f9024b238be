from __future__ import annotations

import math
import string
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString, WithUnit

from .kit import Corner


class HeaderError(ValueError):
    pass


STRING_ATTRIBUTES = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)

NUMBER_ATTRIBUTES = (
    "default_max_transition",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
)

REQUIRED_ATTRIBUTES = STRING_ATTRIBUTES + NUMBER_ATTRIBUTES

THRESHOLD_ATTRIBUTES = tuple(name for name in NUMBER_ATTRIBUTES if "_pct_" in name)

TIME_SCALES = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAPACITANCE_SCALES = {"ff": 1e-15, "pf": 1e-12}
VOLTAGE_SCALES = {"mv": 1e-3, "v": 1.0}

TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
DIRECTIONS = ("input", "output", "inout", "internal")
PG_TYPES = (
    "primary_power",
    "primary_ground",
    "backup_power",
    "backup_ground",
    "internal_power",
    "internal_ground",
    "nwell",
    "pwell",
    "deepnwell",
    "deeppwell",
)
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _split_unit(text: str, scales: dict[str, float], what: str) -> float:
    stripped = text.strip()
    digits = stripped.rstrip(string.ascii_letters)
    suffix = stripped[len(digits):].lower()
    if suffix not in scales:
        raise HeaderError(f"{what} {text!r} has an unsupported unit, expected one of {', '.join(scales)}")
    try:
        multiplier = float(digits) if digits else 1.0
    except ValueError:
        raise HeaderError(f"{what} {text!r} is not a number with a unit") from None
    return multiplier * scales[suffix]


@dataclass
class Header:
    library: str
    technology: str
    attributes: dict[str, str | float]
    capacitive_load_unit: tuple[float, str]
    voltage_map: dict[str, float]
    operating_conditions: dict[str, dict]
    default_operating_conditions: str | None

    @property
    def time_unit_s(self) -> float:
        return _split_unit(str(self.attributes["time_unit"]), TIME_SCALES, "time_unit")

    @property
    def voltage_unit_v(self) -> float:
        return _split_unit(str(self.attributes["voltage_unit"]), VOLTAGE_SCALES, "voltage_unit")

    @property
    def capacitance_unit_f(self) -> float:
        multiplier, unit = self.capacitive_load_unit
        if unit.lower() not in CAPACITANCE_SCALES:
            raise HeaderError(
                f"capacitive_load_unit {unit!r} is not supported, expected one of {', '.join(CAPACITANCE_SCALES)}"
            )
        return multiplier * CAPACITANCE_SCALES[unit.lower()]

    @property
    def default_max_transition_s(self) -> float:
        return float(self.attributes["default_max_transition"]) * self.time_unit_s

    @property
    def thresholds(self) -> dict[str, float]:
        return {name: float(self.attributes[name]) / 100.0 for name in THRESHOLD_ATTRIBUTES}


def _unit_scales(header: Header) -> tuple[float, float, float]:
    return header.time_unit_s, header.capacitance_unit_f, header.voltage_unit_v


# header reading

def _header_text(path: Path) -> str:
    lines = []
    found_cell = False
    try:
        with open(path, encoding="utf-8") as handle:
            for line in handle:
                stripped = line.lstrip()
                if stripped.startswith("cell") and stripped[4:].lstrip().startswith("("):
                    found_cell = True
                    break
                lines.append(line)
    except FileNotFoundError:
        raise HeaderError(f"{path}: Liberty file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise HeaderError(f"{path}: cannot read Liberty file ({error})") from None

    # a file without cells already closes its own library group
    if found_cell:
        lines.append("}\n")
    return "".join(lines)


def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return value


def _number(value, what: str, path: Path) -> float:
    value = _plain(value)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise HeaderError(f"{path}: {what} must be a number, found {value!r}")
    return float(value)


def _string(value, what: str, path: Path) -> str:
    value = _plain(value)
    if not isinstance(value, str) or not value:
        raise HeaderError(f"{path}: {what} must be a string, found {value!r}")
    return value


def _single(group, name: str, path: Path):
    values = group.get_attributes(name)
    if not values:
        raise HeaderError(f"{path}: library header lacks {name}")
    if len(values) > 1:
        raise HeaderError(f"{path}: library header sets {name} {len(values)} times")
    return values[0]


def read_header(path) -> Header:
    path = Path(path)
    text = _header_text(path)

    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise HeaderError(f"{path}: Liberty parser rejected the header: {error}") from None
    if library.group_name != "library" or not library.args:
        raise HeaderError(f"{path}: top group is {library.group_name!r}, expected a named library group")

    name = _string(library.args[0], "library name", path)

    technology = _single(library, "technology", path)
    if not isinstance(technology, list) or len(technology) != 1:
        raise HeaderError(f"{path}: technology must hold one value, found {technology!r}")
    technology = _string(technology[0], "technology", path)

    attributes = {}
    for attribute in STRING_ATTRIBUTES:
        attributes[attribute] = _string(_single(library, attribute, path), attribute, path)
    for attribute in NUMBER_ATTRIBUTES:
        attributes[attribute] = _number(_single(library, attribute, path), attribute, path)

    load_unit = _single(library, "capacitive_load_unit", path)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise HeaderError(f"{path}: capacitive_load_unit must hold a number and a unit, found {load_unit!r}")
    capacitive_load_unit = (
        _number(load_unit[0], "capacitive_load_unit", path),
        _string(load_unit[1], "capacitive_load_unit", path),
    )

    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise HeaderError(f"{path}: voltage_map must hold a name and a voltage, found {entry!r}")
        supply = _string(entry[0], "voltage_map name", path)
        if supply in voltage_map:
            raise HeaderError(f"{path}: voltage_map names {supply} twice")
        voltage_map[supply] = _number(entry[1], f"voltage_map {supply}", path)
    if not voltage_map:
        raise HeaderError(f"{path}: library header lacks voltage_map")

    operating_conditions = {}
    for group in library.get_groups("operating_conditions"):
        if len(group.args) != 1:
            raise HeaderError(f"{path}: operating_conditions group must be named")
        condition = _string(group.args[0], "operating_conditions name", path)
        values = {
            key: _number(_single(group, key, path), f"{condition} {key}", path)
            for key in ("voltage", "process", "temperature")
        }
        tree_type = group.get_attributes("tree_type")
        values["tree_type"] = _string(tree_type[0], f"{condition} tree_type", path) if tree_type else None
        operating_conditions[condition] = values

    default_conditions = library.get_attributes("default_operating_conditions")
    default_operating_conditions = None
    if default_conditions:
        default_operating_conditions = _string(
            _single(library, "default_operating_conditions", path), "default_operating_conditions", path
        )
        if default_operating_conditions not in operating_conditions:
            raise HeaderError(
                f"{path}: default_operating_conditions names {default_operating_conditions}, "
                "which has no operating_conditions group"
            )

    header = Header(
        library=name,
        technology=technology,
        attributes=attributes,
        capacitive_load_unit=capacitive_load_unit,
        voltage_map=voltage_map,
        operating_conditions=operating_conditions,
        default_operating_conditions=default_operating_conditions,
    )

    # units are converted here once, so that a unit umfit cannot scale fails on reading
    _unit_scales(header)
    return header


# library model

@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


@dataclass
class Arc:
    related_pin: str
    timing_sense: str
    timing_type: str
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    when: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    max_capacitance: float | None = None
    arcs: list[Arc] = field(default_factory=list)


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list[PgPin]
    pins: list[Pin]


# validation

def _finite(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{what} must be a number, found {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{what} is {number}, expected a finite number")
    return number


def _name(value, what: str) -> str:
    if not isinstance(value, str) or not value or any(c in value for c in '"\\\n(){};:, \t'):
        raise ValueError(f"{what} {value!r} is not a valid Liberty name")
    return value


def _expression(value, what: str) -> str:
    if not isinstance(value, str) or not value.strip() or any(c in value for c in '"\\\n;'):
        raise ValueError(f"{what} {value!r} is not a valid Liberty expression")
    return value


def _check_index(index, what: str) -> None:
    if len(index) == 0:
        raise ValueError(f"{what} is empty")
    previous = None
    for position, point in enumerate(index):
        point = _finite(point, f"{what}[{position}]")
        if point < 0.0:
            raise ValueError(f"{what}[{position}] is negative ({point})")
        if previous is not None and point <= previous:
            raise ValueError(f"{what} must increase strictly, found {previous} then {point}")
        previous = point


def _check_table(table: Table, what: str) -> None:
    _check_index(table.index_1, f"{what} index_1")
    _check_index(table.index_2, f"{what} index_2")
    if len(table.values) != len(table.index_1):
        raise ValueError(f"{what} has {len(table.values)} rows for {len(table.index_1)} index_1 points")
    for row_number, row in enumerate(table.values):
        if len(row) != len(table.index_2):
            raise ValueError(
                f"{what} row {row_number} has {len(row)} values for {len(table.index_2)} index_2 points"
            )
        for column, value in enumerate(row):
            _finite(value, f"{what} value [{row_number}][{column}]")


def _check_capacitance(value, what: str) -> None:
    if value is None:
        return
    if _finite(value, what) < 0.0:
        raise ValueError(f"{what} is negative ({value})")


def _check_cell(cell: Cell, voltage_map: dict[str, float]) -> None:
    _name(cell.name, "cell name")
    area = _finite(cell.area, f"{cell.name} area")
    if area < 0.0:
        raise ValueError(f"{cell.name} area is negative ({area})")

    pg_names = set()
    for pg_pin in cell.pg_pins:
        _name(pg_pin.name, f"{cell.name} pg_pin")
        if pg_pin.name in pg_names:
            raise ValueError(f"{cell.name} has pg_pin {pg_pin.name} twice")
        pg_names.add(pg_pin.name)
        if pg_pin.pg_type not in PG_TYPES:
            raise ValueError(f"{cell.name} pg_pin {pg_pin.name} has unknown pg_type {pg_pin.pg_type!r}")
        if pg_pin.voltage_name not in voltage_map:
            raise ValueError(
                f"{cell.name} pg_pin {pg_pin.name} uses voltage {pg_pin.voltage_name!r}, "
                "which the header's voltage_map lacks"
            )

    pin_names = [pin.name for pin in cell.pins]
    for pin in cell.pins:
        where = f"{cell.name}/{pin.name}"
        _name(pin.name, f"{cell.name} pin")
        if pin_names.count(pin.name) > 1 or pin.name in pg_names:
            raise ValueError(f"{cell.name} names pin {pin.name} more than once")
        if pin.direction not in DIRECTIONS:
            raise ValueError(f"{where} has unknown direction {pin.direction!r}")
        _check_capacitance(pin.capacitance, f"{where} capacitance")
        _check_capacitance(pin.rise_capacitance, f"{where} rise_capacitance")
        _check_capacitance(pin.fall_capacitance, f"{where} fall_capacitance")
        _check_capacitance(pin.max_capacitance, f"{where} max_capacitance")
        if pin.function is not None:
            _expression(pin.function, f"{where} function")
        if pin.arcs and pin.direction == "input":
            raise ValueError(f"{where} is an input and cannot carry timing arcs")
        for arc in pin.arcs:
            arc_where = f"{where} arc from {arc.related_pin}"
            if arc.related_pin not in pin_names or arc.related_pin == pin.name:
                raise ValueError(f"{arc_where}: related_pin is not another pin of the cell")
            if arc.timing_sense not in TIMING_SENSES:
                raise ValueError(f"{arc_where}: unknown timing_sense {arc.timing_sense!r}")
            _name(arc.timing_type, f"{arc_where} timing_type")
            if arc.when is not None:
                _expression(arc.when, f"{arc_where} when")
            for table_name in TABLE_NAMES:
                _check_table(getattr(arc, table_name), f"{arc_where} {table_name}")


def _check_header(header: Header) -> None:
    missing = [name for name in REQUIRED_ATTRIBUTES if name not in header.attributes]
    if missing:
        raise ValueError(f"header lacks {', '.join(missing)}")
    for name in NUMBER_ATTRIBUTES:
        _finite(header.attributes[name], f"header {name}")
    if not header.voltage_map:
        raise ValueError("header has no voltage_map")
    _name(header.technology, "header technology")


def _check_corner(corner: Corner) -> None:
    _name(corner.name, "corner name")
    _name(corner.process, "corner process")
    _finite(corner.temperature, f"{corner.name} temperature")
    if _finite(corner.voltage, f"{corner.name} voltage") <= 0.0:
        raise ValueError(f"{corner.name} voltage must be positive, found {corner.voltage}")


# liberty text

def _format(value: float) -> str:
    # adding 0.0 turns -0.0 into 0.0, so that no zero prints with a sign
    return "%.7g" % (float(value) + 0.0)


def _row(values, scale: float) -> str:
    return ", ".join(_format(value / scale) for value in values)


def _simple(name: str, value) -> str:
    if isinstance(value, str):
        return f'{name} : "{value}" ;'
    return f"{name} : {_format(value)} ;"


class _Writer:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def line(self, text: str = "") -> None:
        self.lines.append("    " * self.depth + text if text else "")

    def open(self, text: str) -> None:
        self.line(text + " {")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.line("}")

    def array(self, name: str, rows: list[str]) -> None:
        if len(rows) == 1:
            self.line(f'{name} ("{rows[0]}") ;')
            return
        self.line(f'{name} ("{rows[0]}", \\')
        pad = " " * (len(name) + 2)
        for row in rows[1:-1]:
            self.line(f'{pad}"{row}", \\')
        self.line(f'{pad}"{rows[-1]}") ;')

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


def _template_names(cells: list[Cell], time_unit: float, capacitance_unit: float) -> dict:
    # templates are keyed by the written text, so indices equal at the written precision share one
    templates = {}
    shape_counts = {}
    for cell in cells:
        for pin in cell.pins:
            for arc in pin.arcs:
                for table_name in TABLE_NAMES:
                    table = getattr(arc, table_name)
                    key = (_row(table.index_1, time_unit), _row(table.index_2, capacitance_unit))
                    if key in templates:
                        continue
                    shape = (len(table.index_1), len(table.index_2))
                    shape_counts[shape] = shape_counts.get(shape, 0) + 1
                    templates[key] = f"umfit_slew_load_{shape[0]}x{shape[1]}_{shape_counts[shape]}"
    return templates


def _check_written_index(index: str, what: str) -> None:
    points = [float(point) for point in index.split(", ")]
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise ValueError(f"{what} has points closer than the written precision")


def write_library(path, header: Header, corner: Corner, cells: list[Cell], generator: str) -> None:
    _check_header(header)
    _check_corner(corner)
    if "*/" in generator or "\n" in generator:
        raise ValueError("generator must be one line without a comment terminator")
    cell_names = [cell.name for cell in cells]
    for cell in cells:
        _check_cell(cell, header.voltage_map)
        if cell_names.count(cell.name) > 1:
            raise ValueError(f"cell {cell.name} is given more than once")

    time_unit, capacitance_unit, voltage_unit = _unit_scales(header)
    corner_voltage = corner.voltage / voltage_unit
    templates = _template_names(cells, time_unit, capacitance_unit)
    for index_1, index_2 in templates:
        _check_written_index(index_1, "transition index")
        _check_written_index(index_2, "load index")

    out = _Writer()
    out.line(f"/* generated by umfit: {generator} */")
    out.open(f'library ("umfit__{corner.name}")')

    # library attributes
    out.line(f"technology ({header.technology}) ;")
    nominal = {
        "nom_process": 1.0,
        "nom_temperature": float(corner.temperature),
        "nom_voltage": corner_voltage,
    }
    for name in REQUIRED_ATTRIBUTES:
        out.line(_simple(name, nominal.get(name, header.attributes[name])))
    multiplier, unit = header.capacitive_load_unit
    out.line(f'capacitive_load_unit ({_format(multiplier)}, "{unit}") ;')

    # supplies follow the corner, grounds keep the value read from the kit
    for supply, volts in header.voltage_map.items():
        written = corner_voltage if volts != 0.0 else volts
        out.line(f'voltage_map ("{supply}", {_format(written)}) ;')

    out.open(f'operating_conditions ("{corner.name}")')
    out.line(_simple("voltage", corner_voltage))
    out.line(_simple("process", 1.0))
    out.line(_simple("temperature", float(corner.temperature)))
    out.line(_simple("tree_type", "balanced_tree"))
    out.close()
    out.line(_simple("default_operating_conditions", corner.name))

    # table templates
    for (index_1, index_2), template in templates.items():
        out.open(f'lu_table_template ("{template}")')
        out.line(_simple("variable_1", "input_net_transition"))
        out.line(_simple("variable_2", "total_output_net_capacitance"))
        out.array("index_1", [index_1])
        out.array("index_2", [index_2])
        out.close()

    # cells
    for cell in cells:
        pg_names = {pg_pin.name for pg_pin in cell.pg_pins}
        out.line()
        out.open(f'cell ("{cell.name}")')
        out.line(_simple("area", cell.area))
        for pg_pin in cell.pg_pins:
            out.open(f'pg_pin ("{pg_pin.name}")')
            out.line(_simple("pg_type", pg_pin.pg_type))
            out.line(_simple("voltage_name", pg_pin.voltage_name))
            out.close()

        for pin in cell.pins:
            out.open(f'pin ("{pin.name}")')
            out.line(_simple("direction", pin.direction))
            for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                value = getattr(pin, name)
                if value is not None:
                    out.line(_simple(name, value / capacitance_unit))
            if pin.function is not None:
                out.line(_simple("function", pin.function))
            if pin.max_capacitance is not None:
                out.line(_simple("max_capacitance", pin.max_capacitance / capacitance_unit))
            if "VPWR" in pg_names:
                out.line(_simple("related_power_pin", "VPWR"))
            if "VGND" in pg_names:
                out.line(_simple("related_ground_pin", "VGND"))

            for arc in pin.arcs:
                out.open("timing ()")
                out.line(_simple("related_pin", arc.related_pin))
                out.line(_simple("timing_sense", arc.timing_sense))
                out.line(_simple("timing_type", arc.timing_type))
                if arc.when is not None:
                    out.line(_simple("when", arc.when))
                for table_name in TABLE_NAMES:
                    table = getattr(arc, table_name)
                    index_1 = _row(table.index_1, time_unit)
                    index_2 = _row(table.index_2, capacitance_unit)
                    out.open(f'{table_name} ("{templates[(index_1, index_2)]}")')
                    out.array("index_1", [index_1])
                    out.array("index_2", [index_2])
                    out.array("values", [_row(row, time_unit) for row in table.values])
                    out.close()
                out.close()
            out.close()
        out.close()

    out.close()
    Path(path).write_text(out.text(), encoding="utf-8")
