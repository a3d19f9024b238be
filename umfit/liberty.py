from __future__ import annotations

import math
import string
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import Attribute, EscapedString, Group, WithUnit

from .kit import Corner


class HeaderError(ValueError):
    pass


class LibraryError(HeaderError):
    """A written library that cannot be read back."""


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
LEAKAGE_SCALES = {"pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0}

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
POWER_TABLE_NAMES = ("rise_power", "fall_power")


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
    if not math.isfinite(multiplier) or multiplier <= 0.0:
        raise HeaderError(f"{what} {text!r} must have a positive multiplier")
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
    def leakage_power_unit_w(self) -> float:
        return _split_unit(str(self.attributes["leakage_power_unit"]), LEAKAGE_SCALES, "leakage_power_unit")

    @property
    def energy_unit_j(self) -> float:
        # liberty declares no energy unit, and internal power is read in load units times volts squared
        return self.capacitance_unit_f * self.voltage_unit_v ** 2

    @property
    def default_max_transition_s(self) -> float:
        return float(self.attributes["default_max_transition"]) * self.time_unit_s

    @property
    def thresholds(self) -> dict[str, float]:
        return {name: float(self.attributes[name]) / 100.0 for name in THRESHOLD_ATTRIBUTES}


@dataclass
class _Units:
    time: float
    capacitance: float
    voltage: float
    energy: float
    leakage: float


def _unit_scales(header: Header) -> _Units:
    return _Units(
        time=header.time_unit_s,
        capacitance=header.capacitance_unit_f,
        voltage=header.voltage_unit_v,
        energy=header.energy_unit_j,
        leakage=header.leakage_power_unit_w,
    )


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
    rise_power: Table | None = None
    fall_power: Table | None = None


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
    # names of the library's normalized_driver_waveform groups that this input's tables were characterised with
    driver_waveform_rise: str | None = None
    driver_waveform_fall: str | None = None


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass
class Leakage:
    when: str
    power: float


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list[PgPin]
    pins: list[Pin]
    leakage: list[Leakage] = field(default_factory=list)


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
    if not isinstance(table, Table):
        raise ValueError(f"{what} must be a Table, found {type(table).__name__}")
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
            for table_name in POWER_TABLE_NAMES:
                if getattr(arc, table_name) is not None:
                    _check_table(getattr(arc, table_name), f"{arc_where} {table_name}")

    states = set()
    for state in cell.leakage:
        _expression(state.when, f"{cell.name} leakage when")
        where = f"{cell.name} leakage when {state.when}"
        # states that differ only in spacing are the same state
        key = "".join(state.when.split())
        if key in states:
            raise ValueError(f"{where} is given twice")
        states.add(key)
        if _finite(state.power, where) < 0.0:
            raise ValueError(f"{where} is negative ({state.power} W)")


def _check_header(header: Header) -> None:
    missing = [name for name in REQUIRED_ATTRIBUTES if name not in header.attributes]
    if missing:
        raise ValueError(f"header lacks {', '.join(missing)}")
    for name in NUMBER_ATTRIBUTES:
        _finite(header.attributes[name], f"header {name}")
    if not header.voltage_map:
        raise ValueError("header has no voltage_map")
    for supply, volts in header.voltage_map.items():
        _name(supply, "header voltage_map name")
        _finite(volts, f"header voltage_map {supply}")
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


def _value(value):
    if isinstance(value, str):
        return EscapedString(value)
    # the package prints a float by its repr, so the float is rounded first to keep 7 significant digits
    return float(_format(value))


def _attribute(name: str, value) -> Attribute:
    return Attribute(name, _value(value))


def _array(name: str, rows: list[str]) -> Attribute:
    return Attribute(name, [EscapedString(row) for row in rows])


def _index_key(table: Table, units: _Units) -> tuple[str, str]:
    return _row(table.index_1, units.time), _row(table.index_2, units.capacitance)


def _template_names(cells: list[Cell], table_names: tuple[str, ...], prefix: str, units: _Units) -> dict:
    # templates are keyed by the written text, so indices equal at the written precision share one
    templates = {}
    shape_counts = {}
    for cell in cells:
        for pin in cell.pins:
            for arc in pin.arcs:
                for table_name in table_names:
                    table = getattr(arc, table_name)
                    if table is None:
                        continue
                    key = _index_key(table, units)
                    if key in templates:
                        continue
                    shape = (len(table.index_1), len(table.index_2))
                    shape_counts[shape] = shape_counts.get(shape, 0) + 1
                    templates[key] = f"{prefix}_{shape[0]}x{shape[1]}_{shape_counts[shape]}"
    return templates


def _check_written_index(index: str, what: str) -> None:
    points = [float(point) for point in index.split(", ")]
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise ValueError(f"{what} has points closer than the written precision")


def _template_group(kind: str, name: str, variable_1: str, key: tuple[str, str]) -> Group:
    index_1, index_2 = key
    return Group(kind, [EscapedString(name)], attributes=[
        _attribute("variable_1", variable_1),
        _attribute("variable_2", "total_output_net_capacitance"),
        _array("index_1", [index_1]),
        _array("index_2", [index_2]),
    ])


def _table_group(name: str, templates: dict, table: Table, units: _Units, value_scale: float) -> Group:
    key = _index_key(table, units)
    return Group(name, [EscapedString(templates[key])], attributes=[
        _array("index_1", [key[0]]),
        _array("index_2", [key[1]]),
        _array("values", [_row(row, value_scale) for row in table.values]),
    ])


def _pin_group(pin: Pin, pg_names: set[str], units: _Units, templates: dict, power_templates: dict) -> Group:
    attributes = [_attribute("direction", pin.direction)]
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = getattr(pin, name)
        if value is not None:
            attributes.append(_attribute(name, value / units.capacitance))
    for name in ("driver_waveform_rise", "driver_waveform_fall"):
        value = getattr(pin, name)
        if value is not None:
            attributes.append(_attribute(name, value))
    if pin.function is not None:
        attributes.append(_attribute("function", pin.function))
    if pin.max_capacitance is not None:
        attributes.append(_attribute("max_capacitance", pin.max_capacitance / units.capacitance))
    if "VPWR" in pg_names:
        attributes.append(_attribute("related_power_pin", "VPWR"))
    if "VGND" in pg_names:
        attributes.append(_attribute("related_ground_pin", "VGND"))

    groups = []
    for arc in pin.arcs:
        timing = [
            _attribute("related_pin", arc.related_pin),
            _attribute("timing_sense", arc.timing_sense),
            _attribute("timing_type", arc.timing_type),
        ]
        if arc.when is not None:
            timing.append(_attribute("when", arc.when))
        tables = [_table_group(name, templates, getattr(arc, name), units, units.time) for name in TABLE_NAMES]
        groups.append(Group("timing", attributes=timing, groups=tables))

    # internal power
    for arc in pin.arcs:
        tables = [
            _table_group(name, power_templates, getattr(arc, name), units, units.energy)
            for name in POWER_TABLE_NAMES
            if getattr(arc, name) is not None
        ]
        if not tables:
            continue
        condition = [_attribute("related_pin", arc.related_pin)]
        if arc.when is not None:
            condition.append(_attribute("when", arc.when))
        groups.append(Group("internal_power", attributes=condition, groups=tables))

    return Group("pin", [EscapedString(pin.name)], attributes=attributes, groups=groups)


def _cell_group(cell: Cell, units: _Units, templates: dict, power_templates: dict) -> Group:
    attributes = [_attribute("area", cell.area)]
    groups = [
        Group("pg_pin", [EscapedString(pg_pin.name)], attributes=[
            _attribute("pg_type", pg_pin.pg_type),
            _attribute("voltage_name", pg_pin.voltage_name),
        ])
        for pg_pin in cell.pg_pins
    ]

    if cell.leakage:
        mean = sum(float(state.power) for state in cell.leakage) / len(cell.leakage)
        attributes.append(_attribute("cell_leakage_power", mean / units.leakage))
        for state in cell.leakage:
            groups.append(Group("leakage_power", attributes=[
                _attribute("when", state.when),
                _attribute("value", state.power / units.leakage),
            ]))

    pg_names = {pg_pin.name for pg_pin in cell.pg_pins}
    for pin in cell.pins:
        groups.append(_pin_group(pin, pg_names, units, templates, power_templates))
    return Group("cell", [EscapedString(cell.name)], attributes=attributes, groups=groups)


DRIVER_WAVEFORM_TEMPLATE = "umfit_driver_waveform"


@dataclass
class DriverWaveform:
    """An input edge that tables were characterised with: times at each share of the swing moved, a row a slew,
    under a driver_waveform_name that pins give as their driver_waveform_rise or driver_waveform_fall."""
    slews: list
    shares: list
    times: list
    name: str


def _check_driver_waveform(waveform: DriverWaveform) -> None:
    _name(waveform.name, "driver_waveform_name")
    _check_index(waveform.slews, "driver waveform slew index")
    shares = [_finite(share, "driver waveform share") for share in waveform.shares]
    if shares[0] != 0.0 or shares[-1] != 1.0 or any(b <= a for a, b in zip(shares, shares[1:])):
        raise ValueError("driver waveform shares must rise strictly from 0 to 1")
    if len(waveform.times) != len(waveform.slews):
        raise ValueError("driver waveform needs a row of times a slew")
    for row in waveform.times:
        row = [_finite(time, "driver waveform time") for time in row]
        if len(row) != len(shares) or row[0] < 0 or any(b <= a for a, b in zip(row, row[1:])):
            raise ValueError("driver waveform times must rise from 0, one a share")


def _driver_waveform_groups(waveforms: list[DriverWaveform], units: _Units) -> list[Group]:
    """One template for every waveform, which must share its indices, and a named group each."""
    indices = set()
    tables = []
    for waveform in waveforms:
        index_1 = _row(waveform.slews, units.time)
        index_2 = ", ".join(_format(share) for share in waveform.shares)
        _check_written_index(index_1, "driver waveform slew index")
        _check_written_index(index_2, "driver waveform share index")
        indices.add((index_1, index_2))
        tables.append(Group("normalized_driver_waveform", [EscapedString(DRIVER_WAVEFORM_TEMPLATE)], attributes=[
            _attribute("driver_waveform_name", waveform.name),
            _array("index_1", [index_1]),
            _array("index_2", [index_2]),
            _array("values", [_row(row, units.time) for row in waveform.times]),
        ]))
    if len(indices) != 1:
        raise ValueError("driver waveforms must share their slew and share indices")
    (index_1, index_2), = indices
    template = Group("lu_table_template", [EscapedString(DRIVER_WAVEFORM_TEMPLATE)], attributes=[
        _attribute("variable_1", "input_net_transition"),
        _attribute("variable_2", "normalized_voltage"),
        _array("index_1", [index_1]),
        _array("index_2", [index_2]),
    ])
    return [template, *tables]


def write_library(path, header: Header, corner: Corner, cells: list[Cell], generator: str,
                  driver_waveforms: list[DriverWaveform] = ()) -> None:
    _check_header(header)
    _check_corner(corner)
    if "*/" in generator or "\n" in generator:
        raise ValueError("generator must be one line without a comment terminator")
    cell_names = [cell.name for cell in cells]
    for cell in cells:
        _check_cell(cell, header.voltage_map)
        if cell_names.count(cell.name) > 1:
            raise ValueError(f"cell {cell.name} is given more than once")
    waveform_names = [waveform.name for waveform in driver_waveforms]
    if len(set(waveform_names)) != len(waveform_names):
        raise ValueError("a driver_waveform_name is given more than once")
    for cell in cells:
        for pin in cell.pins:
            for name in (pin.driver_waveform_rise, pin.driver_waveform_fall):
                if name is not None and name not in waveform_names:
                    raise ValueError(f"{cell.name}/{pin.name} names driver waveform {name}, which the library lacks")

    units = _unit_scales(header)
    corner_voltage = corner.voltage / units.voltage
    templates = _template_names(cells, TABLE_NAMES, "umfit_slew_load", units)
    power_templates = _template_names(cells, POWER_TABLE_NAMES, "umfit_power_slew_load", units)
    for index_1, index_2 in [*templates, *power_templates]:
        _check_written_index(index_1, "transition index")
        _check_written_index(index_2, "load index")

    # library attributes
    attributes = [Attribute("technology", [header.technology])]
    nominal = {
        "nom_process": 1.0,
        "nom_temperature": float(corner.temperature),
        "nom_voltage": corner_voltage,
    }
    for name in REQUIRED_ATTRIBUTES:
        attributes.append(_attribute(name, nominal.get(name, header.attributes[name])))

    # unit and supply names are written bare, because the package breaks a complex attribute that holds a
    # quoted string over several lines as it does a table
    multiplier, unit = header.capacitive_load_unit
    attributes.append(Attribute("capacitive_load_unit", [_value(multiplier), unit]))

    # supplies follow the corner, grounds keep the value read from the kit
    for supply, volts in header.voltage_map.items():
        written = corner_voltage if volts != 0.0 else volts
        attributes.append(Attribute("voltage_map", [supply, _value(written)]))

    # the package writes a group's attributes ahead of its groups, so this comes before the
    # operating_conditions group it names, and OpenSTA resolves it at the end of the library
    attributes.append(_attribute("default_operating_conditions", corner.name))

    # conditions and templates
    groups = [Group("operating_conditions", [EscapedString(corner.name)], attributes=[
        _attribute("voltage", corner_voltage),
        _attribute("process", 1.0),
        _attribute("temperature", float(corner.temperature)),
        _attribute("tree_type", "balanced_tree"),
    ])]
    for key, name in templates.items():
        groups.append(_template_group("lu_table_template", name, "input_net_transition", key))
    if driver_waveforms:
        for waveform in driver_waveforms:
            _check_driver_waveform(waveform)
        groups += _driver_waveform_groups(list(driver_waveforms), units)
    for key, name in power_templates.items():
        groups.append(_template_group("power_lut_template", name, "input_transition_time", key))

    # cells
    for cell in cells:
        groups.append(_cell_group(cell, units, templates, power_templates))

    library = Group("library", [EscapedString(f"umfit__{corner.name}")], attributes=attributes, groups=groups)
    Path(path).write_text(f"/* generated by umfit: {generator} */\n{library}\n", encoding="utf-8")


# internal power of written libraries

@dataclass(frozen=True)
class PowerArc:
    cell: str
    pin: str
    related_pin: str
    when: str | None
    power: bool


def read_library(path) -> Group:
    path = Path(path)
    try:
        library = parse_liberty(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise LibraryError(f"{path}: cannot read Liberty file ({error})") from None
    except LibertyParserError as error:
        raise LibraryError(f"{path}: Liberty parser rejected the library: {error}") from None
    if library.group_name != "library":
        raise LibraryError(f"{path}: top group is {library.group_name!r}, expected a library group")
    return library


def _named_cells(library: Group, path: Path):
    """Each cell group of a library with its name."""
    for cell in library.get_groups("cell"):
        yield _string(cell.args[0] if cell.args else None, "cell name", path), cell


def cell_areas(path) -> dict[str, float]:
    """Area of every cell of a library, by name in file order; a cell named twice, or without a positive area,
    fails, since Yosys takes a missing area as zero."""
    path = Path(path)
    areas = {}
    for name, cell in _named_cells(read_library(path), path):
        if name in areas:
            raise LibraryError(f"{path}: {name} is named twice")
        values = cell.get_attributes("area")
        if len(values) != 1:
            raise LibraryError(f"{path}: {name} sets area {len(values)} times")
        area = _number(values[0], f"area of {name}", path)
        if not (math.isfinite(area) and area > 0):
            raise LibraryError(f"{path}: area of {name} is {area:g}")
        areas[name] = area
    if not areas:
        raise LibraryError(f"{path} holds no cell")
    return areas


@dataclass
class CellFunction:
    inputs: tuple[str, ...]
    outputs: dict[str, str]


def cell_functions(path) -> dict[str, CellFunction]:
    """Input pins and each output's function of every cell of a library, by name in file order."""
    path = Path(path)
    cells = {}
    for name, cell in _named_cells(read_library(path), path):
        inputs, outputs = [], {}
        for pin in cell.get_groups("pin"):
            pin_name = _string(pin.args[0] if pin.args else None, f"pin name of {name}", path)
            directions = pin.get_attributes("direction")
            if len(directions) != 1:
                raise LibraryError(f"{path}: {name} pin {pin_name} sets direction {len(directions)} times")
            direction = _string(directions[0], f"direction of {name} pin {pin_name}", path)
            functions = pin.get_attributes("function")
            if len(functions) > 1:
                raise LibraryError(f"{path}: {name} pin {pin_name} sets function {len(functions)} times")
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output" and functions:
                outputs[pin_name] = _string(functions[0], f"function of {name} pin {pin_name}", path)
        cells[name] = CellFunction(tuple(inputs), outputs)
    return cells


def power_arcs(path) -> list[PowerArc]:
    """Each timing arc of a library, and whether an internal_power group of its pin, related pin and when
    carries it; an internal_power group that matches no arc, or two, fails."""
    path = Path(path)
    library = read_library(path)

    def condition(group, what):
        related = group.get_attributes("related_pin")
        when = group.get_attributes("when")
        if len(related) != 1 or len(when) > 1:
            raise LibraryError(f"{path}: {what} needs one related_pin and at most one when")
        return (_string(related[0], "related_pin", path),
                _string(when[0], "when", path) if when else None)

    arcs = []
    for cell_name, cell in _named_cells(library, path):
        for pin in cell.get_groups("pin"):
            pin_name = _string(pin.args[0] if pin.args else None, f"pin name of {cell_name}", path)
            what = f"{cell_name} pin {pin_name}"
            timings = [condition(group, f"a timing group of {what}") for group in pin.get_groups("timing")]
            powers = [condition(group, f"an internal_power group of {what}")
                      for group in pin.get_groups("internal_power")]
            for related, when in powers:
                matches = timings.count((related, when))
                if matches != 1:
                    raise LibraryError(f"{path}: internal_power of {what} related to {related} when {when} matches "
                                       f"{matches} timing groups")
            arcs += [PowerArc(cell_name, pin_name, related, when, (related, when) in powers)
                     for related, when in timings]
    return arcs
