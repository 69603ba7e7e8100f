"""Verilog models"""

import numpy as np


def middle(table):
    """A table's entry at its middle indices, in s."""
    values = np.asarray(table.values, dtype=float)
    return float(values[tuple(size // 2 for size in values.shape)])


def ns(value):
    """A time in s as ns to the ps, the models' timescale."""
    return f"{value / 1e-9:.3f}"


def model(cell, generator):
    """A functional model with a specify block whose delays and limits are the tables' middle
    entries, in ns."""
    inputs = [pin for pin in cell.pins if pin.direction == "input"]
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    ports = [pin.name for pin in outputs + inputs]
    lines = [f"// {line}" for line in generator]
    lines += ["`timescale 1ns / 1ps", "`celldefine", f"module {cell.name} ({', '.join(ports)});"]
    lines += [f"    output {pin.name};" for pin in outputs] + [f"    input {pin.name};" for pin in inputs]
    if cell.latch:
        data, enable = cell.latch["data_in"], cell.latch["enable"]
        lines += ["    reg stored;", "    always @*", f"        if ({enable})", f"            stored = {data};"]
        for pin in outputs:
            gate = "not" if pin.function == f"{cell.latch['names'][1]}" else "buf"
            lines.append(f"    {gate} {gate}_{pin.name} ({pin.name}, stored);")
    else:
        for pin in outputs:
            gate = "not" if pin.function.startswith("!") else "buf"
            source = pin.function.lstrip("!")
            lines.append(f"    {gate} {gate}_{pin.name} ({pin.name}, {source});")

    # delays and limits
    lines.append("    specify")
    for pin in outputs:
        for timing in pin.timings:
            tables = {table.name: table for table in timing.tables}
            rise, fall = ns(middle(tables["cell_rise"])), ns(middle(tables["cell_fall"]))
            if timing.timing_type == "combinational":
                lines.append(f"        ({timing.related_pin} => {pin.name}) = ({rise}, {fall});")
            else:
                edge = "posedge" if timing.timing_type == "rising_edge" else "negedge"
                polarity = "-:" if pin.function == cell.latch["names"][1] else "+:"
                lines.append(f"        ({edge} {timing.related_pin} => ({pin.name} {polarity} {cell.latch['data_in']})) = "
                             f"({rise}, {fall});")
    for pin in inputs:
        setups = {t.timing_type: t for t in pin.timings if t.timing_type.startswith(("setup", "hold"))}
        for kind in ("falling", "rising"):
            setup, hold = setups.get(f"setup_{kind}"), setups.get(f"hold_{kind}")
            if not setup or not hold:
                continue
            clock_edge = "negedge" if kind == "falling" else "posedge"
            for name, data_edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                first = ns(middle(next(t for t in setup.tables if t.name == name)))
                second = ns(middle(next(t for t in hold.tables if t.name == name)))
                lines.append(f"        $setuphold ({clock_edge} {setup.related_pin}, {data_edge} {pin.name}, "
                             f"{first}, {second});")
        for timing in (t for t in pin.timings if t.timing_type == "min_pulse_width"):
            for table in timing.tables:
                edge = "posedge" if table.name == "rise_constraint" else "negedge"
                lines.append(f"        $width ({edge} {pin.name}, {ns(middle(table))});")
    lines += ["    endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_models(cells, folder, generator):
    """One file a cell, folder/CELL.v; returns their paths."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in cells:
        path = folder / f"{cell.name}.v"
        path.write_text(model(cell, generator))
        paths.append(path)
    return paths
