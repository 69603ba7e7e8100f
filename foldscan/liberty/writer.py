"""Liberty writer"""

import re
from dataclasses import dataclass, field

import numpy as np

from foldscan.measure import MeasureError

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit(text, base):
    """The size in SI of a Liberty unit such as '1ns', '1kohm' or (1.0, 'pf')."""
    if isinstance(text, (list, tuple)):
        scale, name = float(text[0]), str(text[1])
    else:
        found = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", str(text))
        if not found:
            raise MeasureError(f"unit {text!r} is not a number and a unit")
        scale, name = float(found[1]), found[2]
    name = name.lower()
    if not name.endswith(base):
        raise MeasureError(f"unit {text!r} is not in {base}")
    prefix = name[: -len(base)]
    if prefix not in PREFIXES:
        raise MeasureError(f"unit {text!r} has an unknown prefix {prefix!r}")
    return scale * PREFIXES[prefix]


@dataclass
class Units:
    time: float
    capacitance: float
    voltage: float
    power: float  # leakage

    @classmethod
    def from_header(cls, header):
        return cls(unit(header["time_unit"], "s"), unit(header["capacitive_load_unit"], "f"),
                   unit(header["voltage_unit"], "v"), unit(header["leakage_power_unit"], "w"))

    @property
    def energy(self):
        """Internal power tables hold energy in voltage unit squared times capacitance unit."""
        return self.voltage ** 2 * self.capacitance


@dataclass
class Table:
    """A lookup table in SI; index_2 empty for a one-axis table, index_3 for a three-axis one."""
    name: str  # cell_rise, rise_constraint, rise_power, ...
    kind: str  # time, energy: how values are scaled
    index_1: list
    index_2: list
    values: np.ndarray
    index_1_kind: str = "time"
    index_2_kind: str = "capacitance"
    index_3: list = field(default_factory=list)
    index_3_kind: str = "related_out"

    def axes(self):
        """(kind, index) of each axis in use."""
        found = [(self.index_1_kind, self.index_1), (self.index_2_kind, self.index_2), (self.index_3_kind, self.index_3)]
        return [(kind, index) for kind, index in found if index]


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    tables: list
    timing_sense: str = ""
    when: str = ""
    related_output_pin: str = ""  # a constraint indexed by this output's load


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    clock: bool | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    timings: list = field(default_factory=list)
    internal_power: list = field(default_factory=list)  # (related_pin or "", [Table])


@dataclass
class LibCell:
    name: str
    area: float
    pins: list
    pg_pins: list  # (name, pg_type)
    leakage: list = field(default_factory=list)  # (when, watts)
    latch: dict | None = None  # {"names": ("IQ", "IQ_N"), "data_in": ..., "enable": ...}
    dont_use: bool = False
    attributes: dict = field(default_factory=dict)  # define()d cell floats: name -> (value in SI, unit kind)
    comment: str = ""


def number(value):
    return f"{float(value):.10f}" if abs(value) >= 1e-6 or value == 0 else f"{float(value):.6e}"


def row(values):
    return ", ".join(number(value) for value in values)


def scale_of(kind, units):
    return {"time": units.time, "related": units.time, "constrained": units.time, "capacitance": units.capacitance,
            "related_out": units.capacitance, "energy": units.energy, "voltage": units.voltage, "power": units.power}[kind]


VARIABLES = {"time": "input_net_transition", "capacitance": "total_output_net_capacitance",
             "related": "related_pin_transition", "constrained": "constrained_pin_transition",
             "related_out": "related_out_total_output_net_capacitance"}


def template_name(table):
    kinds, sizes = zip(*[(kind, str(len(index))) for kind, index in table.axes()])
    return f"{'_'.join(kinds)}_{'x'.join(sizes)}"


def table_lines(table, units, indent):
    pad = " " * indent
    values = np.asarray(table.values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"table {table.name} holds a value that is not a number")
    if table.index_3 and not table.index_2:
        raise MeasureError(f"table {table.name} has an index_3 and no index_2")
    shape = tuple(len(index) for _, index in table.axes())
    if values.shape != shape and not (len(shape) == 1 and values.shape == (1, *shape)):
        raise MeasureError(f"table {table.name} is {'x'.join(map(str, values.shape))}, its indices "
                           f"{'x'.join(map(str, shape))}")
    lines = [f'{pad}{table.name} ("{template_name(table)}") {{']
    for number_of, (kind, index) in enumerate(table.axes(), 1):
        lines.append(f'{pad}    index_{number_of}("{row([value / scale_of(kind, units) for value in index])}");')

    # one string per point of the axes before the last
    scaled = values.reshape(-1, shape[-1]) / scale_of(table.kind, units)
    body = [f'"{row(line)}"' for line in scaled]
    lines.append(f"{pad}    values(" + (", \\\n" + pad + "           ").join(body) + ");")
    lines.append(f"{pad}}}")
    return lines


def templates(cells):
    """Every lu_table_template the cells' tables name, with its variables."""
    found = {}
    for cell in cells:
        for pin in cell.pins:
            tables = [table for timing in pin.timings for table in timing.tables]
            tables += [table for _, group in pin.internal_power for table in group]
            for table in tables:
                power = table.kind == "energy"
                key = ("power_lut_template" if power else "lu_table_template", template_name(table))
                names = [VARIABLES[kind] for kind, _ in table.axes()]
                if power and table.index_1_kind == "time":
                    names[0] = "input_transition_time"
                lines = [f'    variable_{k} : "{name}";' for k, name in enumerate(names, 1)]
                lines += [f'    index_{k}("{", ".join(str(n + 1) for n in range(len(index)))}");'
                          for k, (_, index) in enumerate(table.axes(), 1)]
                found[key] = lines
    return found


def library(name, header, cells, generator):
    """The whole Liberty text. header: the kit's header (foldscan.kit.liberty_header); every cell
    attribute is define()d as a cell float."""
    units = Units.from_header(header)
    load = header["capacitive_load_unit"]
    conditions = header["default_operating_conditions"]
    lines = [f"/* {line} */" for line in generator]
    lines += [f'library ("{name}") {{']
    defined = sorted({key for cell in cells for key in cell.attributes})
    lines += [f"    define({key}, cell, float);" for key in defined]
    lines += ['    technology("cmos");', f'    delay_model : "{header["delay_model"]}";']
    for key in ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit"):
        lines.append(f'    {key} : "{header[key]}";')
    lines.append(f'    capacitive_load_unit({number(load[0])}, "{load[1]}");')
    lines += [f"    nom_process : {number(header['nom_process'])};",
              f"    nom_temperature : {number(header['nom_temperature'])};",
              f"    nom_voltage : {number(header['nom_voltage'])};",
              f'    default_operating_conditions : "{conditions}";',
              f'    operating_conditions ("{conditions}") {{']
    lines += [f"        {key} : {number(value)};" for key, value in header["operating_conditions"].items()]
    lines += ["    }"]
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
                "default_max_transition"):
        lines.append(f"    {key} : {number(header[key])};")
    supplies = sorted({pg for cell in cells for pg, _ in cell.pg_pins})
    for supply in supplies:
        if supply not in header["voltage_map"]:
            raise MeasureError(f"the kit's voltage_map has no {supply}")
        lines.append(f'    voltage_map("{supply}", {number(header["voltage_map"][supply])});')
    for (group, template), body in sorted(templates(cells).items()):
        lines += [f'    {group} ("{template}") {{', *[f"    {line}" for line in body], "    }"]
    for cell in cells:
        lines += cell_lines(cell, units)
    lines.append("}")
    return "\n".join(lines) + "\n"


def cell_lines(cell, units):
    lines = [f"    /* {cell.comment} */"] if cell.comment else []
    lines += [f'    cell ("{cell.name}") {{', f"        area : {number(cell.area)};"]
    if cell.dont_use:
        lines.append("        dont_use : true;")
    # ten significant digits: a T0 of 1e-15 s is 1e-6 ns, where number() keeps five
    for key, (value, kind) in cell.attributes.items():
        lines.append(f"        {key} : {float(value / scale_of(kind, units)):.10g};")
    if cell.leakage:
        lines.append(f"        cell_leakage_power : {number(np.mean([w for _, w in cell.leakage]) / units.power)};")
        for when, watts in cell.leakage:
            lines += ["        leakage_power () {", f"            value : {number(watts / units.power)};",
                      f'            when : "{when}";', "        }"]
    if cell.latch:
        names = cell.latch["names"]
        lines += [f'        latch ("{names[0]}","{names[1]}") {{', f'            data_in : "{cell.latch["data_in"]}";',
                  f'            enable : "{cell.latch["enable"]}";', "        }"]
    for pg, kind in cell.pg_pins:
        lines += [f'        pg_pin ("{pg}") {{', f'            pg_type : "{kind}";', f'            voltage_name : "{pg}";',
                  "        }"]
    for pin in cell.pins:
        lines += pin_lines(pin, units)
    lines.append("    }")
    return lines


def pin_lines(pin, units):
    lines = [f'        pin ("{pin.name}") {{', f'            direction : "{pin.direction}";']
    for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
        value = getattr(pin, key)
        if value is not None:
            lines.append(f"            {key} : {number(value / units.capacitance)};")
    if pin.max_transition is not None:
        lines.append(f"            max_transition : {number(pin.max_transition / units.time)};")
    if pin.clock is not None:
        lines.append(f'            clock : "{str(pin.clock).lower()}";')
    if pin.function:
        lines.append(f'            function : "{pin.function}";')
    lines += ['            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
    for related, group in pin.internal_power:
        lines.append("            internal_power () {")
        if related:
            lines.append(f'                related_pin : "{related}";')
        for table in group:
            lines += table_lines(table, units, 16)
        lines.append("            }")
    for timing in pin.timings:
        lines += ["            timing () {", f'                related_pin : "{timing.related_pin}";']
        if timing.related_output_pin:
            lines.append(f'                related_output_pin : "{timing.related_output_pin}";')
        lines.append(f'                timing_type : "{timing.timing_type}";')
        if timing.timing_sense:
            lines.append(f'                timing_sense : "{timing.timing_sense}";')
        if timing.when:
            lines.append(f'                when : "{timing.when}";')
        for table in timing.tables:
            lines += table_lines(table, units, 16)
        lines.append("            }")
    lines.append("        }")
    return lines
