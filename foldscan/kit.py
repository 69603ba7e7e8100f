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


def liberty_header(corner, kit="sky130A"):
    """Units, thresholds and conditions of the kit's Liberty: the library group up to its first cell."""
    from liberty.parser import parse_liberty

    text = liberty_path(corner, kit).read_text()
    head = text[: text.find("    cell (")] + "}\n"
    library = parse_liberty(head)

    def number(key):
        value = library[key]
        if value is None:
            raise KitError(f"the kit's Liberty has no {key}")
        return float(value)

    header = {"name": str(library.args[0]).strip('"'),
              "time_unit": str(library["time_unit"]).strip('"'),
              "voltage_unit": str(library["voltage_unit"]).strip('"'),
              "current_unit": str(library["current_unit"]).strip('"'),
              "leakage_power_unit": str(library["leakage_power_unit"]).strip('"'),
              "nom_voltage": number("nom_voltage"), "nom_temperature": number("nom_temperature")}
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        header[key] = number(key)
    if abs(header["nom_voltage"] - corner.vdd) > 1e-9 or abs(header["nom_temperature"] - corner.temp) > 1e-9:
        raise KitError(f"{corner.liberty} is at {header['nom_voltage']} V, {header['nom_temperature']} C, "
                       f"not corner {corner.name}'s {corner.vdd} V, {corner.temp} C")
    return header
