"""Liberty of the characterised cells, in the units and thresholds of sky130_fd_sc_hd."""

import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty


@dataclass(frozen=True)
class Table:
    """A lookup table: index_1 is the related pin's transition in ns, index_2 the load in pF
    (delay, transition and power tables) or the constrained pin's transition in ns
    (constraint tables); values has one row for each index_1 point. Delays, transitions and
    constraints are in ns, internal energies in pJ."""
    index_1: tuple
    index_2: tuple
    values: tuple


@dataclass(frozen=True)
class Arc:
    """One timing group on a pin.

    timing_type is rising_edge or falling_edge for CLK to Z, combinational for a data pin to
    Z (timing_sense positive_unate, rise tables only, since a data input's fall does not move
    Z until precharge), and setup_rising or hold_rising for a data pin's constraint against
    CLK, whose only table is fall_constraint. tables maps the Liberty table name (cell_rise,
    rise_transition, cell_fall, fall_transition, fall_constraint) to its Table.
    """
    related_pin: str
    timing_type: str
    tables: dict
    timing_sense: str = None


@dataclass(frozen=True)
class Power:
    """internal_power of an output pin against a related input: rise_power and fall_power
    Tables of energy in pJ over the related transition and the load, either may be None."""
    related_pin: str
    rise_power: Table = None
    fall_power: Table = None


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance: float = None
    clock: bool = False
    function: str = None
    max_capacitance: float = None
    max_transition: float = None
    arcs: tuple = ()
    power: tuple = ()


@dataclass(frozen=True)
class Leakage:
    """Leakage power in nW in the state that when names."""
    when: str
    value: float


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    pins: tuple
    leakage: tuple
    dont_use: bool = True


@dataclass(frozen=True)
class Library:
    name: str
    corner: str
    process: float
    voltage: float
    temperature: float
    cells: tuple = field(default_factory=tuple)



SUPPLY_PINS = (
    ("VPWR", "primary_power", "VPB"),
    ("VGND", "primary_ground", "VNB"),
    ("VPB", "nwell", None),
    ("VNB", "pwell", None),
)
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAY_TYPES = ("rising_edge", "falling_edge", "combinational")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising")
POWER_TABLES = ("rise_power", "fall_power")

# the variables of each kind of table, as hd names them; every table carries its own indexes,
# so a template's indexes are only the placeholders 1, 2, ... that hd writes too
TEMPLATES = {
    "delay": ("lu_table_template", ("input_net_transition", "total_output_net_capacitance")),
    "constraint": ("lu_table_template", ("related_pin_transition", "constrained_pin_transition")),
    "power": ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")),
    "power_inputs": ("power_lut_template", ("input_transition_time",)),
}


def _number(value):
    return f"{value:.10f}"


def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _check_index(index, name, where):
    """An index must increase as written, at the file's ten decimals."""
    if not index or not all(_is_number(value) for value in index):
        raise ValueError(f"{where}: {name} must be finite numbers, not {index!r}")
    written = [_number(value) for value in index]
    if any(float(later) <= float(earlier) for earlier, later in zip(written, written[1:])):
        raise ValueError(f"{where}: {name} must increase, not {', '.join(written)}")


def check_table(table, where, one_dimensional=False):
    """Refuse a table whose indexes do not increase or whose values do not fill its grid.

    A one-dimensional table (an input pin's internal power) has an empty index_2 and its
    values are one number for each index_1 point.
    """
    _check_index(table.index_1, "index_1", where)
    if one_dimensional:
        if table.index_2:
            raise ValueError(f"{where}: an input pin's table has index_1 only, not index_2")
        rows, width = [table.values], len(table.index_1)
    else:
        _check_index(table.index_2, "index_2", where)
        rows, width = table.values, len(table.index_2)
        if len(rows) != len(table.index_1):
            raise ValueError(f"{where}: {len(rows)} rows of values for {len(table.index_1)} index_1 points")
    for number, row in enumerate(rows):
        if len(row) != width:
            raise ValueError(f"{where}: row {number} has {len(row)} values for {width} index points")
        if not all(_is_number(value) for value in row):
            raise ValueError(f"{where}: row {number} holds a value that is not a finite number: {row!r}")


class _Writer:
    """Liberty lines at their depth, and the templates that the tables written so far name."""

    def __init__(self, depth=0):
        self.lines = []
        self.depth = depth
        self.templates = {}

    def line(self, text):
        self.lines.append("    " * self.depth + text)

    def attribute(self, name, value, where=""):
        if isinstance(value, bool):
            text = "true" if value else "false"
        elif isinstance(value, str):
            text = f'"{value}"'
        elif _is_number(value):
            text = _number(value)
        else:
            raise ValueError(f"{where}: {name} must be a finite number, not {value!r}")
        self.line(f"{name} : {text};")

    def open(self, group, name=None):
        self.line(f'{group} ("{name}") {{' if name is not None else f"{group} () {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name, table, kind, where):
        one_dimensional = kind == "power_inputs"
        check_table(table, f"{where} {name}", one_dimensional)
        shape = (len(table.index_1),) if one_dimensional else (len(table.index_1), len(table.index_2))
        template = "_".join([kind, *map(str, shape)])
        self.templates[template] = (kind, shape)
        self.open(name, template)
        self.line(f'index_1("{", ".join(map(_number, table.index_1))}");')
        if not one_dimensional:
            self.line(f'index_2("{", ".join(map(_number, table.index_2))}");')
        rows = [table.values] if one_dimensional else table.values
        rows = [f'"{", ".join(map(_number, row))}"' for row in rows]
        if len(rows) == 1:
            self.line(f"values({rows[0]});")
        else:
            self.line(f"values({rows[0]}, \\")
            self.lines += ["    " * (self.depth + 1) + f"{row}, \\" for row in rows[1:-1]]
            self.line(f"    {rows[-1]});")
        self.close()


def _arc(writer, arc, where):
    where = f"{where} {arc.timing_type} from {arc.related_pin}"
    if arc.timing_type in DELAY_TYPES:
        kind, names = "delay", DELAY_TABLES
    elif arc.timing_type in CONSTRAINT_TYPES:
        kind, names = "constraint", CONSTRAINT_TABLES
    else:
        raise ValueError(f"{where}: timing_type {arc.timing_type} is none of {', '.join(DELAY_TYPES + CONSTRAINT_TYPES)}")
    unknown = sorted(set(arc.tables) - set(names))
    if unknown or not arc.tables:
        raise ValueError(f"{where}: tables {', '.join(unknown) or '(none)'}; a {kind} arc takes {', '.join(names)}")

    writer.open("timing")
    writer.attribute("related_pin", arc.related_pin)
    writer.attribute("timing_type", arc.timing_type)
    if arc.timing_sense is not None:
        writer.attribute("timing_sense", arc.timing_sense)
    for name in names:
        if name in arc.tables:
            writer.table(name, arc.tables[name], kind, where)
    writer.close()


def _power(writer, pin, power, where):
    """internal_power of an output against its related pin, or an input pin's own, which hd
    writes with one index and no related_pin."""
    where = f"{where} internal_power from {power.related_pin}"
    output = pin.direction == "output"
    if not output and power.related_pin != pin.name:
        raise ValueError(f"{where}: an input pin's internal power is its own, not {power.related_pin}'s")
    tables = [(name, table) for name, table in zip(POWER_TABLES, (power.rise_power, power.fall_power))
              if table is not None]
    if not tables:
        raise ValueError(f"{where}: neither rise_power nor fall_power is given")

    writer.open("internal_power")
    if output:
        writer.attribute("related_pin", power.related_pin)
    for name, table in tables:
        writer.table(name, table, "power" if output else "power_inputs", where)
    writer.close()


def _pin(writer, pin, where):
    where = f"{where}: pin {pin.name}"
    if pin.direction not in ("input", "output"):
        raise ValueError(f"{where}: direction {pin.direction} is neither input nor output")
    if pin.direction == "input" and pin.capacitance is None:
        raise ValueError(f"{where}: an input needs its capacitance")

    writer.open("pin", pin.name)
    writer.attribute("direction", pin.direction)
    if pin.direction == "input":
        writer.attribute("clock", pin.clock)
    for name in ("capacitance", "max_capacitance", "max_transition"):
        if getattr(pin, name) is not None:
            writer.attribute(name, getattr(pin, name), where)
    if pin.function is not None:
        writer.attribute("function", pin.function)
    if pin.direction == "output":
        writer.attribute("power_down_function", "(!VPWR + VGND)")
    writer.attribute("related_ground_pin", "VGND")
    writer.attribute("related_power_pin", "VPWR")
    for power in pin.power:
        _power(writer, pin, power, where)
    for arc in pin.arcs:
        _arc(writer, arc, where)
    writer.close()


def _cell(writer, cell):
    names = [pin.name for pin in cell.pins]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{cell.name}: pins {', '.join(repeated)} are given more than once")
    if not cell.leakage:
        raise ValueError(f"{cell.name}: no leakage state is given")

    writer.open("cell", cell.name)
    writer.attribute("area", cell.area, cell.name)
    if cell.dont_use:
        writer.attribute("dont_use", True)

    # the cell's figure is the mean over the states given, each of which is written too
    leakage = [state.value for state in cell.leakage]
    writer.attribute("cell_leakage_power", sum(leakage) / len(leakage), cell.name)
    for state in cell.leakage:
        writer.open("leakage_power")
        writer.attribute("value", state.value, f"{cell.name}: leakage when {state.when}")
        writer.attribute("when", state.when)
        writer.close()

    for name, pg_type, bias in SUPPLY_PINS:
        writer.open("pg_pin", name)
        writer.attribute("pg_type", pg_type)
        if bias is None:
            writer.attribute("physical_connection", "device_layer")
        else:
            writer.attribute("related_bias_pin", bias)
        writer.attribute("voltage_name", name)
        writer.close()
    for pin in cell.pins:
        _pin(writer, pin, cell.name)
    writer.close()


def _header(writer, library):
    writer.attribute("delay_model", "table_lookup")
    writer.attribute("time_unit", "1ns")
    writer.attribute("voltage_unit", "1V")
    writer.attribute("leakage_power_unit", "1nW")
    writer.attribute("current_unit", "1mA")
    writer.attribute("pulling_resistance_unit", "1kohm")
    writer.line(f'capacitive_load_unit({_number(1)}, "pf");')

    # corner
    where = f"library {library.name} at {library.corner}"
    writer.attribute("nom_process", library.process, where)
    writer.attribute("nom_voltage", library.voltage, where)
    writer.attribute("nom_temperature", library.temperature, where)
    writer.open("operating_conditions", library.corner)
    writer.attribute("process", library.process)
    writer.attribute("voltage", library.voltage)
    writer.attribute("temperature", library.temperature)
    writer.attribute("tree_type", "balanced_tree")
    writer.close()
    writer.attribute("default_operating_conditions", library.corner)
    for name, value in (("VPWR", library.voltage), ("VGND", 0.0), ("VPB", library.voltage), ("VNB", 0.0)):
        writer.line(f'voltage_map("{name}", {_number(value)});')

    # thresholds
    for name, percent in (("input_threshold", 50.0), ("output_threshold", 50.0),
                          ("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0)):
        for edge in ("rise", "fall"):
            writer.attribute(f"{name}_pct_{edge}", percent)
    writer.attribute("slew_derate_from_library", 1.0)


def _templates(writer, templates):
    for name, (kind, shape) in sorted(templates.items()):
        group, variables = TEMPLATES[kind]
        writer.open(group, name)
        for number, variable in enumerate(variables, 1):
            writer.attribute(f"variable_{number}", variable)
        for number, size in enumerate(shape, 1):
            writer.line(f'index_{number}("{", ".join(str(point) for point in range(1, size + 1))}");')
        writer.close()


def liberty_text(library, command="frond-keeper characterise"):
    """The whole library; a ValueError names the cell and pin of anything that cannot be written."""
    cells = _Writer(depth=1)
    for cell in library.cells:
        cells.lines.append("")
        _cell(cells, cell)

    writer = _Writer()
    writer.line(f"/* generated by {command}; do not edit */")
    writer.open("library", library.name)
    writer.line('technology("cmos");')
    _header(writer, library)
    writer.lines.append("")
    _templates(writer, cells.templates)
    writer.lines += cells.lines
    writer.close()
    return "\n".join(writer.lines) + "\n"


def write_liberty(library, path, command="frond-keeper characterise"):
    """Write through a temporary file in the same folder, so that no reader sees half a file."""
    text = liberty_text(library, command)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(text)
    partial.replace(path)
    return path


def _text(value):
    return getattr(value, "value", value)


def _numbers(group, name, where):
    """The rows of a complex attribute such as index_1 or values, each a tuple of floats."""
    rows = group.get_attribute(name)
    if rows is None:
        raise ValueError(f"{where}: no {name}")
    try:
        return tuple(tuple(float(number) for number in _text(row).split(",")) for row in rows)
    except ValueError as error:
        raise ValueError(f"{where}: {name}: {error}") from None


def _read_table(group, where):
    index_1, index_2 = (_numbers(group, name, where) for name in ("index_1", "index_2"))
    if len(index_1) != 1 or len(index_2) != 1:
        raise ValueError(f"{where}: index_1 and index_2 must each be one list")
    table = Table(index_1[0], index_2[0], _numbers(group, "values", where))
    check_table(table, where)
    return table


def read_tables(path):
    """The timing tables of a Liberty file, read with liberty-parser: for each cell, a dict from
    (pin, related_pin, timing_type) to that timing group's tables by name."""
    path = Path(path)
    text = path.read_text()
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise ValueError(f"{path}: not a Liberty file that liberty-parser reads: {error}") from error

    cells = {}
    for cell in library.get_groups("cell"):
        name = _text(cell.args[0])
        timing = cells.setdefault(name, {})
        for pin in cell.get_groups("pin"):
            pin_name = _text(pin.args[0])
            for group in pin.get_groups("timing"):
                key = (pin_name, _text(group.get_attribute("related_pin")), _text(group.get_attribute("timing_type")))
                where = f"{path}: {name}: pin {pin_name} {key[2]} from {key[1]}"
                if key in timing:
                    raise ValueError(f"{where}: given twice")
                timing[key] = {table.group_name: _read_table(table, f"{where} {table.group_name}")
                               for table in group.groups
                               if table.group_name in DELAY_TABLES + CONSTRAINT_TABLES}
    if not cells:
        raise ValueError(f"{path}: no cell")
    return cells
