"""Give every input pin of a block's abstract LEF the gate area that the pin drives inside the block and
the diffusion area of the antenna diodes on its net, and every output pin the diffusion of its driver."""

import re
import sys
from pathlib import Path


def pin_areas(lef_text, keyword):
    """{(cell, pin): area in um2} of every pin with the given antenna keyword in a cell LEF."""
    areas = {}
    for macro in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", lef_text, re.MULTILINE | re.DOTALL):
        for pin in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", macro.group(2), re.MULTILINE | re.DOTALL):
            area = re.search(keyword + r"\s+([0-9.eE+-]+)\s*;", pin.group(2))
            if area:
                areas[(macro.group(1), pin.group(1))] = float(area.group(1))
    return areas


def gate_areas(lef_text):
    """{(cell, pin): gate area in um2} of every input with an ANTENNAGATEAREA in a cell LEF."""
    return pin_areas(lef_text, "ANTENNAGATEAREA")


def diode_areas(lef_text):
    """{(cell, pin): diffusion area in um2} of the antenna cells' pins in a cell LEF.
    Only inputs count: a driver's diffusion sits on the far side of the pin's buffer."""
    areas = {}
    for macro in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", lef_text, re.MULTILINE | re.DOTALL):
        if not re.search(r"^\s*CLASS\s+CORE\s+ANTENNACELL\s*;", macro.group(2), re.MULTILINE):
            continue
        for pin in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", macro.group(2), re.MULTILINE | re.DOTALL):
            area = re.search(r"ANTENNADIFFAREA\s+([0-9.eE+-]+)\s*;", pin.group(2))
            if area:
                areas[(macro.group(1), pin.group(1))] = float(area.group(1))
    return areas


def driver_areas(lef_text):
    """{(cell, pin): diffusion area in um2} of the output pins of the cells that are no antenna cells."""
    areas = {}
    for macro in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", lef_text, re.MULTILINE | re.DOTALL):
        if re.search(r"^\s*CLASS\s+CORE\s+ANTENNACELL\s*;", macro.group(2), re.MULTILINE):
            continue
        for pin in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", macro.group(2), re.MULTILINE | re.DOTALL):
            if not re.search(r"DIRECTION\s+OUTPUT\s*;", pin.group(2)):
                continue
            area = re.search(r"ANTENNADIFFAREA\s+([0-9.eE+-]+)\s*;", pin.group(2))
            if area:
                areas[(macro.group(1), pin.group(1))] = float(area.group(1))
    return areas


def net_loads(verilog_text):
    """{net: [(cell, pin)]} of every cell pin in a flat gate-level netlist."""
    loads = {}
    body = re.sub(r"//[^\n]*", "", verilog_text)
    for instance in re.finditer(r"^\s*(sky130_\w+)\s+\S+\s*\((.*?)\);", body, re.MULTILINE | re.DOTALL):
        for pin, net in re.findall(r"\.(\w+)\(\s*([^()\s]+)\s*\)", instance.group(2)):
            loads.setdefault(net.lstrip("\\"), []).append((instance.group(1), pin))
    return loads


def def_pin_loads(def_text):
    """{block pin: [(cell, pin)]} of the nets that carry a block pin in a DEF, physical cells
    (antenna diodes) included, which the flow's final netlist leaves out."""
    components = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", def_text, re.MULTILINE | re.DOTALL)
    nets = re.search(r"^NETS\s+\d+\s*;(.*?)^END NETS", def_text, re.MULTILINE | re.DOTALL)
    if not components or not nets:
        raise ValueError("the DEF has no COMPONENTS or no NETS section")
    masters = {name.replace("\\", ""): master
               for name, master in re.findall(r"^\s*-\s+(\S+)\s+(\S+)", components.group(1), re.MULTILINE)}
    loads = {}
    for net in re.finditer(r"^\s*-\s+\S+(.*?);\s*$", nets.group(1), re.MULTILINE | re.DOTALL):
        head = net.group(1).split("+")[0]
        terms = [(a.replace("\\", ""), b) for a, b in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head)]
        pins = [b for a, b in terms if a == "PIN"]
        cells = []
        for instance, pin in terms:
            if instance == "PIN":
                continue
            if instance not in masters:
                raise ValueError(f"net pin {instance} {pin} names no component of the DEF")
            cells.append((masters[instance], pin))
        for pin in pins:
            loads[pin.replace("\\", "")] = cells
    return loads


def block_loads(verilog_text, def_text, diodes):
    """Cell pins on each net of the block: the gates from its netlist, and the antenna diodes on
    its pins' nets from its DEF."""
    loads = net_loads(verilog_text)
    for pin, cells in def_pin_loads(def_text).items():
        found = [cell for cell in cells if cell in diodes]
        if found:
            loads[pin] = loads.get(pin, []) + found
    return loads


def ports(verilog_text, direction):
    """Names of the input or output ports declared in a netlist, a bus by its base name."""
    return set(re.findall(rf"^\s*{direction}\s+(?:\[[^\]]*\]\s*)?(\w+)\s*;", verilog_text, re.MULTILINE))


def input_ports(verilog_text):
    return ports(verilog_text, "input")


def output_ports(verilog_text):
    return ports(verilog_text, "output")


def pin_gate_area(pin, loads, areas):
    """Gate area on a block input: the sum over the cell inputs on its net, None for an unused input."""
    if pin not in loads:
        return None
    total = sum(areas.get(load, 0.0) for load in loads[pin])
    if total <= 0:
        raise ValueError(f"input pin {pin} reaches no gate with an antenna area")
    return total


def pin_diode_area(pin, loads, diodes):
    """Diffusion area of the antenna diodes on a block input, 0 where there is none."""
    return sum(diodes.get(load, 0.0) for load in loads.get(pin, []))


def annotate(abstract_text, loads, areas, inputs, diodes=None, drivers=None, outputs=None):
    """The abstract with an ANTENNAGATEAREA line in each used input pin that has none, an
    ANTENNADIFFAREA line where diodes sit on an input's net, and an ANTENNADIFFAREA line on each
    output with the diffusion of the cell that drives it.
    An input that the netlist declares and connects to nothing drives no gate and gets none. An
    output driven by no cell with a diffusion area (a tie cell) gets none, which the router's check
    takes as the strictest case."""
    diodes = diodes or {}
    drivers = drivers or {}
    out = []
    pin = None
    direction = None
    for line in abstract_text.splitlines(keepends=True):
        stripped = line.strip()
        indent = line[: len(line) - len(line.lstrip())]
        match = re.match(r"PIN\s+(\S+)", stripped)
        direction_match = re.match(r"DIRECTION\s+(INPUT|OUTPUT)\s*;", stripped)
        if match:
            pin, direction = match.group(1), None
        elif direction_match:
            direction = direction_match.group(1)
        elif stripped.startswith(("ANTENNAGATEAREA", "ANTENNADIFFAREA")):
            direction = None
        elif direction == "INPUT" and stripped.startswith("PORT"):
            area = pin_gate_area(pin, loads, areas)
            if area is None and pin.split("[")[0] not in inputs:
                raise ValueError(f"input pin {pin} is no input of the block's netlist")
            if area is not None:
                out.append(f"{indent}ANTENNAGATEAREA {area:.4f} ;\n")
                diffusion = pin_diode_area(pin, loads, diodes)
                if diffusion > 0:
                    out.append(f"{indent}ANTENNADIFFAREA {diffusion:.4f} ;\n")
            direction = None
        elif direction == "OUTPUT" and stripped.startswith("PORT") and drivers:
            if outputs is not None and pin.split("[")[0] not in outputs:
                raise ValueError(f"output pin {pin} is no output of the block's netlist")
            diffusion = sum(drivers.get(load, 0.0) for load in loads.get(pin, []))
            if diffusion > 0:
                out.append(f"{indent}ANTENNADIFFAREA {diffusion:.4f} ;\n")
            direction = None
        out.append(line)
    return "".join(out)


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: pin_antenna.py ABSTRACT_LEF BLOCK_NETLIST CELL_LEF BLOCK_DEF")
    abstract = Path(argv[1])
    text = abstract.read_text()
    if "PIN " not in text:
        raise SystemExit(f"{abstract} holds no pin")
    cells = Path(argv[3]).read_text()
    areas = gate_areas(cells)
    if not areas:
        raise SystemExit(f"{argv[3]} gives no gate area")
    diodes = diode_areas(cells)
    if not diodes:
        raise SystemExit(f"{argv[3]} gives no antenna diode")
    netlist = Path(argv[2]).read_text()
    try:
        loads = block_loads(netlist, Path(argv[4]).read_text(), diodes)
        annotated = annotate(text, loads, areas, input_ports(netlist), diodes, driver_areas(cells),
                             output_ports(netlist))
    except ValueError as error:
        raise SystemExit(f"{abstract}: {error}") from error
    abstract.write_text(annotated)
    print(f"{abstract.name}: {annotated.count('ANTENNAGATEAREA')} inputs with gate area, "
          f"{annotated.count('ANTENNADIFFAREA')} pins with diffusion")


if __name__ == "__main__":
    main(sys.argv)
