"""Metastability attributes against the study"""

from pathlib import Path

from foldscan import cells
from foldscan.liberty import attributes, writer
from foldscan.measure import MeasureError


def read_library(path):
    """{cell: {attribute: value in SI}} of the metastability attributes of a written Liberty."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"there is no Liberty at {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:  # the parser raises its own and lark's errors
        raise MeasureError(f"{path} does not parse: {type(error).__name__}: {str(error).splitlines()[0]}") from None
    keys = ("time_unit", "voltage_unit", "leakage_power_unit", "capacitive_load_unit")
    lacking = [key for key in keys if library[key] is None]
    if lacking:
        raise MeasureError(f"{path} lacks {', '.join(lacking)}")
    header = {key: str(library[key]).strip('"') for key in keys[:3]}
    load = library["capacitive_load_unit"]
    header["capacitive_load_unit"] = [float(load[0]), str(load[1]).strip('"')]
    units = writer.Units.from_header(header)
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        values = {}
        for attribute in cell.attributes:
            if attribute.name.startswith(("metastability_", "hysteresis_")):
                values[attribute.name] = float(attribute.value) * writer.scale_of(attributes.kind_of(attribute.name),
                                                                                  units)
        found[name] = values
    return found


def compare(path, study_folder, config):
    """Each written attribute against its value from the study's files, as a relative difference
    in %; {cell: {attribute: pct}}. An attribute on one side only is an error."""
    from foldscan.liberty.build import metastability

    written = read_library(path)
    if not written:
        raise MeasureError(f"{path} holds no cell")
    table = cells.load()
    found = {}
    for name, values in written.items():
        expected = metastability(table[name], Path(study_folder), config)
        if set(values) != set(expected):
            extra, lacking = sorted(set(values) - set(expected)), sorted(set(expected) - set(values))
            raise MeasureError(f"{name}: the Liberty's attributes differ from the study's (only written: "
                               f"{', '.join(extra) or 'none'}; only in the study: {', '.join(lacking) or 'none'})")
        found[name] = {key: abs(values[key] - expected[key]) / abs(expected[key]) * 100 for key in expected}
    return found
