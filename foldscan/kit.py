"""Process kit"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = {"sky130A": "sky130_fd_sc_hd"}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: str  # the kit's hd Liberty of this corner, by library name


CORNERS = {"tt": Corner("tt", "tt", 1.8, 25.0, "sky130_fd_sc_hd__tt_025C_1v80")}


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r}; built: {', '.join(CORNERS)}")
    return CORNERS[name]


def kit_root(kit="sky130A"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}: foldscan knows {', '.join(KITS)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit!r} is not installed under $PDK_ROOT ({root})")
    return root


def model_header(corner, kit="sky130A"):
    """SPICE lines that load the corner's transistor models, temperature and vdd.

    They are the corner's section of libs.tech/combined/sky130.lib.spice with its
    includes written out, keeping the parameter files, the continuous fet models and
    the kit cells' special fets: the resistor, capacitor, diode and RF models take
    some 14 s to load and no cell here uses them.
    """
    combined = kit_root(kit) / "libs.tech/combined"
    library = combined / "sky130.lib.spice"
    section = re.search(rf"^\.lib {corner.process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not section:
        raise KitError(f"{library} has no section {corner.process!r}")
    lines = [f"* models: {corner.process} section of libs.tech/combined/sky130.lib.spice (fets)"]
    for line in section[1].splitlines():
        words = line.split()
        if line.startswith(".param"):
            lines.append(line)
        elif line.startswith(".include") and _fet_file(words[1]):
            lines.append(f'.include "{combined / words[1]}"')
    lines += [f'.include "{path}"' for path in _special_fets(combined, corner.process)]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def _fet_file(name):
    return re.search(r"continuous/(parameters_\w+|models_global|models_fet)\.spice$", name) is not None


def _special_fets(combined, process):
    """The special_nfet and special_pfet_hvt model cards of the kit cells, from corners/PROCESS.spice."""
    text = (combined / "corners" / f"{process}.spice").read_text()
    names = re.findall(r'^\.include\s+"?([^"\s]*sky130_fd_pr__special_\w+\.\w+\.spice)"?', text, re.M)
    return [(combined / "corners" / name).resolve() for name in names]


def liberty_path(corner, kit="sky130A"):
    path = kit_root(kit) / "libs.ref" / KITS[kit] / "lib" / f"{corner.liberty}.lib"
    if not path.is_file():
        raise KitError(f"the kit's Liberty {path} is missing")
    return path


def liberty_text(corner, kit="sky130A"):
    return liberty_path(corner, kit).read_text()


def _parse(text, what):
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(text)
    except Exception as error:  # the parser raises its own and lark's errors
        raise KitError(f"{what} does not parse: {type(error).__name__}: {str(error).splitlines()[0]}") from None


def _quoted(value):
    return str(value).strip('"')


def liberty_header(corner, kit="sky130A", text=None):
    """Units, thresholds, conditions, voltage map and driver waveform of the kit's Liberty: the
    library group up to its first cell. text: the Liberty itself (default: the kit's file)."""
    text = liberty_text(corner, kit) if text is None else text
    end = text.find("\n    cell (")
    if end < 0:
        raise KitError(f"{corner.liberty} holds no cell group: the file is cut short or is not a library")
    library = _parse(text[:end] + "\n}\n", f"the header of {corner.liberty}")

    def value(key):
        found = library[key]
        if found is None:
            raise KitError(f"the kit's Liberty has no {key}")
        return found

    def number(key):
        try:
            return float(value(key))
        except (TypeError, ValueError):
            raise KitError(f"the kit's Liberty gives {key} as {value(key)!r}, not a number") from None

    if not library.args:
        raise KitError(f"the library group of {corner.liberty} has no name")
    header = {"name": _quoted(library.args[0]),
              "delay_model": _quoted(value("delay_model")),
              "capacitive_load_unit": [float(value("capacitive_load_unit")[0]),
                                       _quoted(value("capacitive_load_unit")[1])],
              "default_operating_conditions": _quoted(value("default_operating_conditions"))}
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        header[key] = _quoted(value(key))
    for key in ("nom_process", "nom_voltage", "nom_temperature", "slew_derate_from_library", "default_max_transition",
                "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        header[key] = number(key)

    # operating conditions, supplies and the input edge
    conditions = [group for group in library.get_groups("operating_conditions")
                  if _quoted(group.args[0]) == header["default_operating_conditions"]]
    if len(conditions) != 1:
        raise KitError(f"the kit's Liberty has no operating_conditions {header['default_operating_conditions']}")
    header["operating_conditions"] = {key: float(conditions[0][key]) for key in ("process", "voltage", "temperature")}
    header["voltage_map"] = {_quoted(entry[0]): float(entry[1]) for entry in
                             (attribute.value for attribute in library.attributes if attribute.name == "voltage_map")}
    waveforms = library.get_groups("normalized_driver_waveform")
    if len(waveforms) != 1:
        raise KitError(f"the kit's Liberty has {len(waveforms)} normalized_driver_waveform groups, not one")
    header["driver_waveform"] = {"name": _quoted(waveforms[0]["driver_waveform_name"]),
                                 "slews": [float(x) for x in waveforms[0].get_array("index_1")[0]],
                                 "voltages": [float(x) for x in waveforms[0].get_array("index_2")[0]],
                                 "times": waveforms[0].get_array("values").tolist()}
    if abs(header["nom_voltage"] - corner.vdd) > 1e-9 or abs(header["nom_temperature"] - corner.temp) > 1e-9:
        raise KitError(f"{corner.liberty} is at {header['nom_voltage']} V, {header['nom_temperature']} C, "
                       f"not corner {corner.name}'s {corner.vdd} V, {corner.temp} C")
    return header


def kit_cell(corner, name, kit="sky130A", text=None):
    """One cell group of the kit's Liberty, parsed alone."""
    text = liberty_text(corner, kit) if text is None else text
    start = text.find(f'\n    cell ("{name}")')
    if start < 0:
        raise KitError(f"{corner.liberty} has no cell {name}")
    depth, end = 0, text.find("{", start)
    if end < 0:
        raise KitError(f"cell {name} of {corner.liberty} has no body")
    for end in range(end, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    else:
        raise KitError(f"cell {name} of {corner.liberty} is cut short")
    library = _parse("library (kit) {" + text[start:end + 1] + "\n}\n", f"cell {name} of {corner.liberty}")
    return library.get_groups("cell")[0]


def cell_tables(cell):
    """Every timing table of a parsed cell: (pin, related pin, timing_type, table name, index_1,
    index_2, values), indices and values as lists of floats in the library's units."""
    tables = []
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for group in timing.groups:
                if "values" not in [attribute.name for attribute in group.attributes]:
                    continue
                values = group.get_array("values")
                index_1 = [float(x) for x in group.get_array("index_1")[0]]
                index_2 = ([float(x) for x in group.get_array("index_2")[0]]
                           if group["index_2"] is not None else [])
                tables.append({"pin": _quoted(pin.args[0]), "related": _quoted(timing["related_pin"]),
                               "timing_type": _quoted(timing["timing_type"] or "combinational"),
                               "table": group.group_name, "index_1": index_1, "index_2": index_2,
                               "values": values.tolist()})
    return tables
