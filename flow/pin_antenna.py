"""Give every input pin of a block's abstract LEF the gate area that the pin drives inside the block."""

import re
import sys
from pathlib import Path


def gate_areas(lef_text):
    """{(cell, pin): gate area in um2} of every pin with an ANTENNAGATEAREA in a cell LEF."""
    areas = {}
    for macro in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", lef_text, re.MULTILINE | re.DOTALL):
        for pin in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", macro.group(2), re.MULTILINE | re.DOTALL):
            area = re.search(r"ANTENNAGATEAREA\s+([0-9.eE+-]+)\s*;", pin.group(2))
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


def input_ports(verilog_text):
    """Names of the input ports declared in a netlist, a bus by its base name."""
    return set(re.findall(r"^\s*input\s+(?:\[[^\]]*\]\s*)?(\w+)\s*;", verilog_text, re.MULTILINE))


def pin_gate_area(pin, loads, areas):
    """Gate area on a block input: the sum over the cell inputs on its net, None for an unused input."""
    if pin not in loads:
        return None
    total = sum(areas.get(load, 0.0) for load in loads[pin])
    if total <= 0:
        raise ValueError(f"input pin {pin} reaches no gate with an antenna area")
    return total


def annotate(abstract_text, loads, areas, inputs):
    """The abstract with an ANTENNAGATEAREA line in each used input pin that has none.
    An input that the netlist declares and connects to nothing drives no gate and gets none."""
    out = []
    pin = None
    is_input = False
    for line in abstract_text.splitlines(keepends=True):
        stripped = line.strip()
        match = re.match(r"PIN\s+(\S+)", stripped)
        if match:
            pin, is_input = match.group(1), False
        elif re.match(r"DIRECTION\s+INPUT\s*;", stripped):
            is_input = True
        elif stripped.startswith("ANTENNAGATEAREA"):
            is_input = False
        elif is_input and stripped.startswith("PORT"):
            area = pin_gate_area(pin, loads, areas)
            if area is None and pin.split("[")[0] not in inputs:
                raise ValueError(f"input pin {pin} is no input of the block's netlist")
            if area is not None:
                indent = line[: len(line) - len(line.lstrip())]
                out.append(f"{indent}ANTENNAGATEAREA {area:.4f} ;\n")
            is_input = False
        out.append(line)
    return "".join(out)


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: pin_antenna.py ABSTRACT_LEF BLOCK_NETLIST CELL_LEF")
    abstract = Path(argv[1])
    text = abstract.read_text()
    if "PIN " not in text:
        raise SystemExit(f"{abstract} holds no pin")
    areas = gate_areas(Path(argv[3]).read_text())
    if not areas:
        raise SystemExit(f"{argv[3]} gives no gate area")
    netlist = Path(argv[2]).read_text()
    try:
        abstract.write_text(annotate(text, net_loads(netlist), areas, input_ports(netlist)))
    except ValueError as error:
        raise SystemExit(f"{abstract}: {error}") from error


if __name__ == "__main__":
    main(sys.argv)
