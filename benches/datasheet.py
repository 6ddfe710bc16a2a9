#!/usr/bin/env python3
"""Writes doc/datasheet.md from a signoff run: datasheet.py VALUES_CSV OUTPUT_MD [RUN_NAME] [AFE_REPORT_JSON]"""

import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt_025C_1v80", "ss_125C_1v71", "ss_n40C_1v71", "ff_n40C_1v89"]


class DatasheetError(Exception):
    pass


# port and register text, held to the netlists and the RTL by the readers below

LANE_CELLS = ["tx_lane", "rx_core", "rx_lane"]

LANE_PORTS = {
    "pad_data": "Data pad. It is the driver output on die A and the RGC input on die B.",
    "pad_clk": "Forwarded-clock pad, 1 GHz at 2 Gb/s and 500 MHz at 1 Gb/s.",
    "tx_lane:d": "Parallel data into tx_ser8, one byte a 250 MHz cycle at 2 Gb/s.",
    "rx_lane:d": "Word out of rx_deser, 16 bits a word clock.",
    "ck1": "Serialiser clock pair from die A, 1 GHz at 2 Gb/s.",
    "ck2": "Serialiser clock pair from die A, 500 MHz at 2 Gb/s.",
    "ck4": "Serialiser clock pair from die A, 250 MHz at 2 Gb/s.",
    "fck": "Clock pair that die A forwards, in quadrature with the data.",
    "tx_en": "Data driver enable, low in idle.",
    "clk_en": "Clock driver enable, held high through idle.",
    "dly": "Delay-line code (codes 0 to 127 at 2 Gb/s, 0 to 255 at 1 Gb/s).",
    "load": "Load strobe of the delay code, which rx_dline retimes onto its own clock.",
    "trima": "Offset trim of slicer A, sign and magnitude.",
    "trimb": "Offset trim of slicer B, sign and magnitude.",
    "g": "Tail-current gain code of the limiting amplifier (la_gain).",
    "rx_en": "Enables the tails of rx_sdc2 and rx_la, low in idle.",
    "cal": "Offset calibration. It turns off the middle LA stage so that both inputs of the last stage sit at vdd.",
    "qa": "Decision of slicer A, into rx_deser.",
    "qb": "Decision of slicer B, into rx_deser.",
    "clk": "Slicer clock pair from rx_ckbuf. Slicer A samples on clk and slicer B on clkb.",
    "wclk": "Word clock out of rx_deser (the controller's rx_clk), 125 MHz at 2 Gb/s.",
    "vdd_data": "Supply of the data path, bias_gen and rx_deser (1.8 V).",
    "vdd_clk": "Supply of the forwarded-clock path (1.8 V).",
    "vss": "Ground.",
}

CONTROLLER_PORTS = {
    "clk": "Word clock, 125 MHz at 2 Gb/s. It runs the sequencer, the calibration and the registers.",
    "clk2x": "Twice the word clock, for the 16:8 gearbox.",
    "rst_n": "Reset, asserted low.",
    "tx_data": "User words, sent in ACTIVE. Every other state sends PRBS7.",
    "tx_byte": "Bytes to each lane's tx_ser8, on clk2x.",
    "rx_clk": "Each lane's word clock from its rx_deser.",
    "rx_data": "Each lane's word from its rx_deser, on rx_clk.",
    "rx_word": "Received words on rx_clk, zero outside ACTIVE.",
    "dly_code": "Delay code of each lane's rx_dline.",
    "dly_load": "Load strobe of the delay code.",
    "half_rate": "High in the 1 Gb/s mode.",
    "trim_a": "Offset trim of slicer A, shared by both rates.",
    "trim_b": "Offset trim of slicer B, shared by both rates.",
    "la_gain": "Gain code of the limiting amplifier.",
    "tx_en": "Driver enable, low in idle.",
    "rx_en": "Receive amplifier enable, low in idle.",
    "cal": "Offset calibration of the receive path.",
    "clk_en": "Forwarded-clock driver enable.",
    "cal_fail": "Offset calibration failed on this lane.",
    "train_fail": "The delay search found no error-free code on this lane.",
    "reg_addr": "Register address.",
    "reg_wdata": "Register write data.",
    "reg_write": "Write strobe, one clk cycle. The write takes effect at the next clk edge after it.",
    "reg_read": "Read strobe, one clk cycle. reg_rdata holds the value from the third clk edge after it.",
    "reg_rdata": "Register read data.",
}

# Every signal that a register reads must appear in its fields in backticks, which register_table checks.
REGISTERS = {
    "AddrControl": ("control", "`rate_request` [0] (1 Gb/s when set), `idle_request` [1], "
                               "`retrain` [2] (write only, reads 0)"),
    "AddrState": ("state", "`state_code` [2:0], `half_rate` [3]"),
    "AddrCalFail": ("calibration failures", "`cal_fail` [15:0], a bit a lane"),
    "AddrTrainFail": ("training failures", "`train_fail` [15:0], a bit a lane"),
    "AddrValidFull": ("2 Gb/s codes valid", "`valid_full` [15:0], a bit a lane"),
    "AddrValidHalf": ("1 Gb/s codes valid", "`valid_half` [15:0], a bit a lane"),
    "LaneTrim": ("slicer trims", "`trim_a` [5:0], `trim_b` [13:8]"),
    "LaneFull": ("2 Gb/s delay code", "`code_full` [7:0], `full_rejected` [14] (set when a write of a code "
                                      "above 127 is refused, cleared by the next write taken and by offset calibration), "
                                      "`valid_full` [15] (a write taken sets it)"),
    "LaneHalf": ("1 Gb/s delay code", "`code_half` [7:0], `valid_half` [15] (a write sets it)"),
    "LaneGain": ("LA gain", "`la_gain` [1:0]"),
    "LaneCode": ("applied delay code", "`dly_code` [7:0]"),
    "LaneWake": ("last wake time", "`wake_cycles` [9:0], in word clocks"),
    "LaneStatus": ("lane status", "`cal_fail` [0], `train_fail` [1], `tx_en` [2], `rx_en` [3], `cal` [4], "
                                  "`clk_en` [5]"),
}


# configuration and run values

def rows_of_configuration(root=ROOT):
    """Every [[spec]] row of lane.toml and its locked limits in file order, each bench's cells
    and the cells that lane.toml simulates from their extracted layout."""
    rows, benches, drawn = [], {}, set()
    for name in ("lane.limits.toml", "lane.toml"):
        configuration = tomllib.loads((root / "signoff" / name).read_text())
        rows += configuration.get("spec", [])
        for bench in configuration.get("bench", []):
            cells = bench.get("cell", [])
            benches[bench["name"]] = set([cells] if isinstance(cells, str) else cells)
        drawn |= {cell["name"] for cell in configuration.get("cell", []) if cell.get("extracted")}
    return rows, benches, drawn


def limit_text(row):
    if row.get("stretch") and "min" not in row and "max" not in row:
        return "reported"
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def bench_of(row):
    return row["figure"].split(".")[0]


def source_of(row, benches, drawn):
    """Model, RTL or flow by bench, else extracted layout where the bench holds a drawn cell."""
    bench = bench_of(row)
    extracted = bool(benches.get(bench, set()) & drawn)
    if bench == "model":
        return "model, fitted on the extracted layout" if extracted else "model"
    if bench in ("logic", "flow"):
        return {"logic": "RTL on the model", "flow": "flow"}[bench]
    return "extracted layout" if extracted else "schematic"


def values_by_row(path):
    """{row: {corner: [values]}} from signoff's values.csv."""
    values = {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    with handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
        for line, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise DatasheetError(f"{path}:{line}: not {len(reader.fieldnames)} fields")
            corner = (record["where"] or "").replace(",", " ").split()
            corner = corner[0].split("/")[0] if corner else ""
            if corner not in CORNERS:
                raise DatasheetError(f"{path}:{line}: no corner in {record['where']!r}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"{path}:{line}: value {record['value']!r} is not a number") from error
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: value {record['value']!r} is not finite")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def drawn_in_run(netlist_folder):
    """Cells that the run simulated from a layout: signoff writes CELL.schematic.spice for a cell
    taken from its schematic and CELL.spice for one taken from its extraction."""
    folder = Path(netlist_folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no netlists of the run")
    names = [path.name for path in folder.glob("*.spice")]
    if not names:
        raise DatasheetError(f"{folder}: no netlists of the run")
    return {name[:-len(".spice")] for name in names if not name.endswith(".schematic.spice")}


def check_drawn(drawn, netlist_folder):
    """The run must have simulated the cells that lane.toml draws, or its figures get the wrong source."""
    simulated = drawn_in_run(netlist_folder)
    if simulated != drawn:
        raise DatasheetError(f"{netlist_folder}: the run took {', '.join(sorted(simulated)) or 'no cell'} from "
                             f"a layout, lane.toml takes {', '.join(sorted(drawn)) or 'none'}")


def log_figures(path, names):
    """`name = value` lines of a bench log, each name in names required."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line.strip())
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise DatasheetError(f"{path}: {line.strip()!r} is not a number") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return figures


def trained_lanes(path):
    try:
        lanes = json.loads(Path(path).read_text())["lanes"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no list of lanes ({error})") from error
    if not isinstance(lanes, list) or not lanes:
        raise DatasheetError(f"{path}: no list of lanes")
    return len(lanes)


def block_figures(path):
    """Area and wiring of the drawn rx_afe from its own signoff report."""
    try:
        figures = json.loads(Path(path).read_text()).get("figures", {})
    except (OSError, ValueError, AttributeError) as error:
        raise DatasheetError(f"{path}: unreadable report ({error})") from error
    missing = [name for name in ("rx_afe.area_um2", "rx_afe.wiring_fF") if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return figures


def pending_items(path):
    """(key, reason) of every line of signoff/pending."""
    items = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}: no reason for {parts[0]}")
        items.append((parts[0], parts[1].strip()))
    return items


def run_failures(report_path, pending_keys):
    """Verdict of the run and every check item that failed or gave no value in it and that no key
    of signoff/pending covers."""
    try:
        report = json.loads(Path(report_path).read_text())
        name, verdict, checks = report["name"], report["verdict"], report["checks"]
        found = []
        for check, result in checks.items():
            for item in result["items"]:
                if item["status"] in ("pass", "n/a"):
                    continue
                key = f"{name}:{check}:{item['name']}"
                if not any(fnmatch.fnmatchcase(key, pattern) for pattern in pending_keys):
                    found.append((key, item["status"], item["text"].split("; see ")[0]))
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{report_path}: unreadable report ({error!r})") from error
    return verdict, found


# netlist and RTL readers

def subckt_ports(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b(.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path}: no .subckt {cell}")
    return match.group(1).replace("\n+", " ").split()


def port_groups(names):
    """(label, key, bits) in netlist order: numbered buses from 0 become name[n-1:0], and a port
    with a partner named like it plus "b" shares its row."""
    indices = {}
    for name in names:
        match = re.fullmatch(r"(.*?[a-z_])(\d+)", name)
        if match:
            indices.setdefault(match.group(1), set()).add(int(match.group(2)))
    buses = {stem for stem, found in indices.items() if len(found) > 1 and found == set(range(len(found)))}

    groups, seen = [], set()
    for name in names:
        match = re.fullmatch(r"(.*?[a-z_])(\d+)", name)
        if match and match.group(1) in buses:
            stem = match.group(1)
            if stem not in seen:
                seen.add(stem)
                width = len(indices[stem])
                groups.append((f"{stem}[{width - 1}:0]", stem, width))
            continue
        if name.endswith("b") and name[:-1] in names:
            continue
        label = f"{name}, {name}b" if name + "b" in names else name
        seen.add(name)
        groups.append((label, name, 1))
    return groups


def lane_port_table(root=ROOT, descriptions=LANE_PORTS):
    """Rows (label, bits, cells, function) of the lane's analog ports."""
    rows, order, used = {}, [], set()
    for cell in LANE_CELLS:
        for label, key, width in port_groups(subckt_ports(root / "circuits" / f"{cell}.spice", cell)):
            text_key = f"{cell}:{key}" if f"{cell}:{key}" in descriptions else key
            if text_key not in descriptions:
                raise DatasheetError(f"{cell}.spice: no description of port {label}")
            used.add(text_key)
            entry = (label, width, descriptions[text_key])
            if entry not in rows:
                rows[entry] = []
                order.append(entry)
            rows[entry].append(cell)
    unused = sorted(set(descriptions) - used)
    if unused:
        raise DatasheetError(f"described ports in no lane netlist: {', '.join(unused)}")
    return [(label, width, ", ".join(rows[(label, width, text)]), text) for label, width, text in order]


def module_text(path, module, kind="module"):
    try:
        text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    match = re.search(rf"\b{kind}\s+{module}\b(.*?)\bend{kind}\b", text, re.DOTALL)
    if not match:
        raise DatasheetError(f"{path}: no {kind} {module}")
    return match.group(1)


def evaluate_width(expression, parameters):
    tokens = re.findall(r"[A-Za-z_]\w*|\d+|[-+*()]|\S", expression)
    for token in tokens:
        if re.fullmatch(r"[A-Za-z_]\w*", token) and token not in parameters:
            raise DatasheetError(f"width {expression!r}: unknown parameter {token}")
        if not re.fullmatch(r"[A-Za-z_]\w*|\d+|[-+*()]", token):
            raise DatasheetError(f"width {expression!r}: cannot read {token!r}")
    python = " ".join(str(parameters[token]) if token in parameters else token for token in tokens)
    return int(eval(python, {"__builtins__": {}}))


def module_ports(path, module):
    """(direction, bits per lane or in all, per_lane, name) of a module's ANSI port list."""
    body = module_text(path, module)
    header = re.match(r"\s*#\s*\((.*?)\)\s*\((.*?)\);", body, re.DOTALL)
    if not header:
        raise DatasheetError(f"{path}: no parameter and port list in module {module}")
    parameters = {name: int(value) for name, value in
                  re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", header.group(1))}
    ports = []
    for item in header.group(2).split(","):
        item = item.strip()
        match = re.fullmatch(r"(input|output|inout)\s+logic\s*(?:\[\s*([^:\]]+?)\s*:\s*0\s*\])?\s*(\w+)", item)
        if not match:
            raise DatasheetError(f"{path}: cannot read port {item!r}")
        direction, top, name = match.groups()
        bits = evaluate_width(top, parameters) + 1 if top else 1
        per_lane = False
        if top and "LANES" in top:
            one_lane = evaluate_width(top, {**parameters, "LANES": 1}) + 1
            if one_lane * parameters["LANES"] == bits:
                bits, per_lane = one_lane, True
        ports.append((direction, bits, per_lane, name))
    return ports


def controller_port_table(root=ROOT, descriptions=CONTROLLER_PORTS):
    rows = []
    ports = module_ports(root / "rtl" / "span_ctrl.sv", "span_ctrl")
    for direction, bits, per_lane, name in ports:
        if name not in descriptions:
            raise DatasheetError(f"span_ctrl.sv: no description of port {name}")
        width = f"{bits} a lane" if per_lane else str(bits)
        rows.append((name, {"input": "in", "output": "out"}.get(direction, direction), width, descriptions[name]))
    unused = sorted(set(descriptions) - {port[3] for port in ports})
    if unused:
        raise DatasheetError(f"described ports not in span_ctrl: {', '.join(unused)}")
    return rows


def register_table(root=ROOT, registers=REGISTERS):
    """Rows (address, name, access, fields) of span_regs, addresses from span_pkg and access read from
    the RTL."""
    package_path = root / "rtl" / "span_pkg.sv"
    package = module_text(package_path, "span_pkg", kind="package")
    addresses = {name: int(value, 16) for name, value in
                 re.findall(r"localparam\s+logic\s*\[7:0\]\s*(Addr\w+)\s*=\s*8'h([0-9A-Fa-f]+)", package)}
    offsets = {name: int(value) for name, value in
               re.findall(r"localparam\s+logic\s*\[2:0\]\s*(Lane\w+)\s*=\s*3'd(\d+)", package)}
    if not addresses or not offsets:
        raise DatasheetError(f"{package_path}: no register addresses")
    names = {**addresses, **offsets}
    for name in sorted(set(names) ^ set(registers)):
        raise DatasheetError(f"register {name} is " + ("not described" if name in names else "not in span_pkg"))

    # span_regs decodes and span_lane_unit reads the lane registers, both by the package's names
    path = root / "rtl" / "span_regs.sv"
    body = module_text(path, "span_regs")
    lane_path = root / "rtl" / "span_lane_unit.sv"
    lane_body = module_text(lane_path, "span_lane_unit")
    for user, text in ((path, body), (lane_path, lane_body)):
        if not re.search(r"\bimport\s+span_pkg::\*\s*;", text):
            raise DatasheetError(f"{user}: does not import span_pkg")
        own = re.findall(r"(?:localparam|parameter)\b[^;=]*?\b((?:Addr|Lane)[A-Z]\w*)\s*=", text)
        if own:
            raise DatasheetError(f"{user}: declares its own {', '.join(own)} beside span_pkg")
    for decode in (r"assign\s+lane_space\s*=\s*address_q\[7\]", r"assign\s+lane\s*=\s*address_q\[6:3\]",
                   r"assign\s+offset\s*=\s*address_q\[2:0\]", r"address_q\s*<=\s*reg_addr;"):
        if not re.search(decode, body):
            raise DatasheetError(f"{path}: lane registers are no longer at 0x80 + 8 * lane + offset")

    # what each register reads, from span_regs's read multiplexer and the lane's own
    read = re.search(r"read_value\s*=\s*'0;(.*?)\n\s*end\s*\n\s*always_ff", body, re.DOTALL)
    lane_read = re.search(r"read_next\s*=\s*'0;(.*?)endcase", lane_body, re.DOTALL)
    if not read or not lane_read:
        raise DatasheetError(f"{path}: no read multiplexer")
    declared = r"(?:input|output)?\s*logic\s*(?:\[[^\]]*\])?\s*(\w+)\s*[,;\n)]"
    signals = set(re.findall(r"(?:input|output)\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", body))
    lane_signals = set(re.findall(declared, lane_body))
    for text, known in ((lane_read.group(1), lane_signals), (read.group(1), signals)):
        segments = re.split(r"\b((?:Addr|Lane)[A-Z]\w*)\s*:", text)
        for label, segment in zip(segments[1::2], segments[2::2]):
            for signal in set(re.findall(r"\b\w+\b", segment.split("default")[0])) & known - {"reg_addr", "read_next", "read_lane"}:
                if f"`{signal}`" not in registers[label][1]:
                    raise DatasheetError(f"register {label} reads {signal}, which its fields leave out")
    writable = {name for name in names if re.search(rf"write[^\n]*\b{name}\b|\b{name}\b[^\n]*write", body)}

    rows = []
    for name, address in addresses.items():
        rows.append((f"0x{address:02X}", registers[name][0], "read, write" if name in writable else "read",
                     registers[name][1]))
    for name, offset in offsets.items():
        rows.append((f"0x80 + 8 × lane + {offset}", registers[name][0],
                     "read, write" if name in writable else "read", registers[name][1]))
    return rows


def state_codes(root=ROOT):
    path = root / "rtl" / "span_seq.sv"
    found = re.findall(r"\bSt([A-Z][a-z]\w*)\s*=\s*3'd(\d+)", module_text(path, "span_seq"))
    if not found:
        raise DatasheetError(f"{path}: no state codes")
    return [(int(code), re.sub(r"(?<!^)(?=[A-Z])", "_", name).upper()) for name, code in found]


# modes and energy

def mode_figures(values, rows, run_folder, root=ROOT):
    """Figures of the modes table from the rows and from the logs that the lane, clockidle and
    deser benches print."""
    by_name = {row["name"]: row for row in rows}

    def row_value(name):
        corners = by_name[name].get("corners", CORNERS)
        found = [(corner, values.get(name, {}).get(corner)) for corner in corners]
        found = [(corner, numbers) for corner, numbers in found if numbers]
        if not found:
            raise DatasheetError(f"no value of row {name}")
        return found

    energy = row_value("energy")
    clock = row_value("clock_energy")
    if len(energy) != 1 or len(clock) != 1 or energy[0][0] != clock[0][0]:
        raise DatasheetError("energy and clock_energy must come from one and the same corner")
    energy_corner, data = energy[0]
    clock = clock[0][1]
    idle_corner = by_name["idle_clock"]["corners"][0]
    idle = log_figures(Path(run_folder) / "clockidle" / idle_corner / "command.log",
                       ["data_supply_active_ma", "data_supply_idle_ma"])
    deser = log_figures(Path(run_folder) / "deser" / energy_corner / "command.log", ["energy_pj_per_bit"])
    wake = {name: [number for _, numbers in row_value(name) for number in numbers]
            for name in ("wake_full", "wake_half")}
    return {
        "corner": energy_corner,
        "data_pj": data[0],
        "clock_pj": clock[0],
        "deser_pj": deser["energy_pj_per_bit"],
        "idle_corner": idle_corner,
        "vdd_idle": corner_vdd(idle_corner, root),
        "active_ma": idle["data_supply_active_ma"],
        "idle_ma": idle["data_supply_idle_ma"],
        "wake_full": wake["wake_full"],
        "wake_half": wake["wake_half"],
    }


def corner_vdd(name, root=ROOT):
    for corner in tomllib.loads((root / "signoff" / "lane.limits.toml").read_text())["corner"]:
        if corner["name"] == name:
            return corner["vdd"]
    raise DatasheetError(f"no corner {name}")


def half_rate_bounds(full_pj, static_share):
    """Energy per bit at half the bit rate: the static part doubles per bit, the rest stays."""
    if not 0 <= static_share <= 1:
        raise DatasheetError(f"static share {static_share} outside 0 to 1")
    return full_pj * (1 + static_share), full_pj * 2


def span(numbers, digits=4):
    low, high = min(numbers), max(numbers)
    return f"{low:.{digits}g}" if low == high else f"{low:.{digits}g} to {high:.{digits}g}"


def modes_section(figures, lane_source, idle_source):
    share = (figures["active_ma"] - figures["idle_ma"]) / figures["active_ma"]
    data_low, data_high = half_rate_bounds(figures["data_pj"], share)
    clock_low, clock_high = half_rate_bounds(figures["clock_pj"], 0.0)
    idle_mw = figures["idle_ma"] * figures["vdd_idle"]
    corner, idle_corner = figures["corner"], figures["idle_corner"]
    full = f"{figures['data_pj']:.3g} pJ/bit data, {figures['clock_pj']:.3g} pJ/bit clock"
    return [
        "## Modes", "",
        "The controller trains the slicer trims once and a delay code for each rate. After training "
        "and after a change of rate it enters ACTIVE only once every lane's delay code has walked to "
        "its trained value, so every word in ACTIVE is sampled at the trained code. Idle parks the "
        "driver (tx_en) and the tails of rx_sdc2 and rx_la (rx_en) while the forwarded clock keeps "
        "running, and every code is frozen. Wake raises both enables and resumes on the frozen codes. "
        "The wake time runs from the wake request to the first word after which every word of a "
        "64-word window is error-free.", "",
        "| Mode | Bit rate | Trained codes | Wake time | Energy | Source |",
        "|---|---|---|---|---|---|",
        f"| full | 2 Gb/s | trims and dly_full, trained after reset | | {full} | lane bench, {lane_source}, "
        f"{corner} |",
        f"| half | 1 Gb/s | trims kept, dly_half trained on the first change to this rate and kept | | "
        f"{data_low:.3g} to {data_high:.3g} pJ/bit data, {clock_low:.3g} to {clock_high:.3g} pJ/bit clock | "
        f"estimate from the lane and clockidle benches, {corner} |",
        f"| idle | none | every code frozen | | data supply {idle_mw:.3g} mW at {idle_corner}, clock supply "
        f"not printed by any bench | clockidle bench, {idle_source}, {idle_corner} |",
        f"| wake to 2 Gb/s | 2 Gb/s | frozen codes, no retraining | {span(figures['wake_full'])} word clocks "
        "(wake_full) | as full once words flow | model bench, every corner |",
        f"| wake to 1 Gb/s | 1 Gb/s | frozen codes, no retraining | {span(figures['wake_half'])} word clocks "
        "(wake_half) | as half once words flow | model bench, every corner |",
        "",
        f"Energy is per bit sent and comes from the separate supplies of the transistor lane at 2 Gb/s "
        f"(rows energy and clock_energy). rx_deser runs on a supply of its own in its bench and adds "
        f"{figures['deser_pj']:.3g} pJ/bit at {corner}. No bench runs the transistor lane at 1 Gb/s, so "
        "we bound that rate from the full-rate figures. A part of the power that does not scale with the "
        "bit rate costs twice as much per bit at half the rate, and the rest costs the same. The upper "
        "bound takes every part as static. For the lower bound of the data path we take as static the "
        "current that idle turns off (driver and amplifier tails), which the clockidle bench gives as "
        f"{figures['active_ma']:.3f} mA active and {figures['idle_ma']:.3f} mA idle at {idle_corner}, "
        f"a share of {share * 100:.0f} %, and assume the same share at {corner}. Nothing bounds the "
        "static part of the clock path, so its lower bound takes it as zero. The idle power of the data "
        "supply includes the serialiser, which keeps toggling because the controller sends PRBS7 outside "
        "ACTIVE, and the slicers, which keep evaluating on the running clock.", "",
    ]


# tables

def cell(numbers):
    if not numbers:
        return ""
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def counts_text(numbers, unit):
    return f"{span(numbers)} {unit} a corner"


def basis_of(row, values, run_folder):
    """What stands behind an error figure: bits compared, lanes trained or the model's assumptions."""
    figure = row["figure"]
    measured = [corner for corner in CORNERS if values.get(row["name"], {}).get(corner)]
    if not measured:
        return ""

    def counts(name):
        numbers = [number for corner in measured for number in values.get(name, {}).get(corner, [])]
        if len(numbers) < len(measured):
            raise DatasheetError(f"row {row['name']}: no {name} at every corner it was measured")
        return numbers

    if figure == "lane.errors":
        return counts_text(counts("prbs_bits"), "bits")
    if figure == "deser.errors":
        return counts_text(counts("deser_bits"), "bits")
    if figure == "model.training_failures":
        lanes = [trained_lanes(Path(run_folder) / "model" / corner / "training.json") for corner in measured]
        return f"{span(lanes)} lanes at both rates"
    if figure == "model.margin_1e12_ui":
        assumed = [log_figures(Path(run_folder) / "model" / corner / "command.log",
                               ["jitter_rms_ps", "noise_rms_mv"]) for corner in measured]
        jitter = span([entry["jitter_rms_ps"] for entry in assumed], 3)
        noise = span([entry["noise_rms_mv"] for entry in assumed], 3)
        return (f"estimate with {jitter} ps rms jitter and {noise} mV rms noise, at lane 0's trained instants "
                "with 3.42 sigma of the clk-to-clkb spacing's mismatch spread (worst of 16 lanes in 99 % of "
                "links), half the deskew bench's largest step and 0.05 UI of phase error; at the training "
                "conditions only, with no drift of supply or temperature after training (README, Results)")
    if figure in ("lane.sampling_error_a_ui", "lane.sampling_error_b_ui", "lane.phase_agreement_ui"):
        return ("slicer clocks timed on the lane's clock-only deck at a 5 ps step cap, eye centre from the "
                "lane deck (design notes)")
    if figure == "logic.failures":
        return f"of {cell(counts('logic_cases'))} cases"
    return ""


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return lines + [""]


def block_diagram(root=ROOT):
    match = re.search(r"^```\n(.*?)^```", (root / "README.md").read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError("README.md: no block diagram")
    return ["```", match.group(1).rstrip("\n"), "```", ""]


def datasheet(values_path, run, afe_report=None, root=ROOT):
    run_folder = Path(values_path).parent
    values = values_by_row(values_path)
    rows, benches, drawn = rows_of_configuration(root)
    check_drawn(drawn, run_folder.parent / "netlists")
    pending = pending_items(root / "signoff" / "pending")
    pending_rows = {key.split(":")[2] for key, _ in pending if key.startswith("lane:spec:")}
    verdict, failures = run_failures(run_folder.parent / "report.json", [key for key, _ in pending])
    unjudged_rows = {key.split(":")[2]: status for key, status, _ in failures if key.split(":")[1] == "spec"}

    lines = ["# lerwick-span datasheet", "",
             "lerwick-span is one data bit of a die-to-die link on SKY130 at 1.8 V. A switched-current "
             "driver on die A sends ±0.5 mA into a 10 mm package trace, and a regulated-cascode stage on "
             "die B terminates the line in its low input resistance. A converter and a limiting amplifier "
             "restore a differential signal, and two StrongARM slicers sample it at half rate on a "
             "forwarded 1 GHz clock that a trained delay line centres in the eye. The controller span_ctrl "
             "trains 16 lanes, and the lane runs at 2 Gb/s, at 1 Gb/s, or idles on its trained codes.", ""]
    lines += block_diagram(root)
    lines += [f"Every figure comes from {run}, and this file was written from its values by "
              "`benches/datasheet.py`. "
              + ("The receive front end (rx_rgc, its replica and rx_sdc1) is simulated from its extracted "
                 "layout wherever a bench holds it, and every other block from its schematic. " if drawn else
                 "No block is drawn, so every transistor figure comes from the schematic. ")
              + "A model figure comes from the link model fitted to block runs at that corner.", ""]

    # ports and registers
    lines += ["## Ports", "",
              "A lane is tx_lane on die A and rx_lane on die B. rx_core is rx_lane without rx_deser, "
              "as the lane bench simulates it. The data and the forwarded clock have supplies of their "
              "own.", ""]
    lines += table(["Port", "Bits", "Cells", "Function"], lane_port_table(root))
    lines += ["span_ctrl serves 16 lanes (parameter LANES). A port marked \"a lane\" holds one field "
              "for each lane, lane 0 in the lowest bits.", ""]
    lines += table(["Port", "Direction", "Bits", "Function"], controller_port_table(root))
    lines += ["## Registers", "",
              "The register port is synchronous on clk. Every register is 16 bits, and a lane's "
              "registers sit at 0x80 + 8 × lane. A code written in IDLE is ignored, because idle "
              "freezes every code.", ""]
    lines += table(["Address", "Register", "Access", "Fields"], register_table(root))
    lines += ["The state field reads " + ", ".join(f"{name} ({code})" for code, name in state_codes(root))
              + ".", ""]

    lines += modes_section(mode_figures(values, rows, run_folder, root),
                           source_of({"figure": "lane.energy_pj_per_bit"}, benches, drawn),
                           source_of({"figure": "clockidle.data_supply_idle_ma"}, benches, drawn))

    controller = log_figures(run_folder / "flow" / "tt_025C_1v80" / "command.log",
                             ["block_cells", "block_area_um2", "top_cells", "top_area_um2", "cpu_s", "wall_s"])
    controller_lines = [
        "span_ctrl goes through the kit's stock OpenROAD flow on sky130hd in the same run (bench "
        "`flow`). One lane, span_lane_unit, is hardened once and placed 16 times in the top. Cell "
        "counts include tap cells and antenna diodes but no fill cells, and each area is that of the "
        "die. The flow, block and "
        f"top together, took {controller['cpu_s']:.0f} CPU s and {controller['wall_s']:.0f} s of wall "
        "time on at most 4 threads in that run.", ""]
    controller_lines += table(["Block", "Cells", "Area"],
                              [("span_lane_unit, one lane", f"{controller['block_cells']:.0f}",
                                f"{controller['block_area_um2']:.0f} µm²"),
                               ("span_ctrl, 16 lanes", f"{controller['top_cells']:.0f} and 16 lanes",
                                f"{controller['top_area_um2']:.0f} µm²")])

    if afe_report:
        block = block_figures(afe_report)
        lines += ["## Area", "",
                  "rx_afe (rx_rgc, rx_rgc_rep and rx_sdc1) is the one block that is drawn. Its area and "
                  "extracted wiring come from `signoff run signoff/rx_afe.toml` of the same run.", ""]
        lines += table(["Block", "Area", "Extracted wiring"],
                       [("rx_afe", f"{block['rx_afe.area_um2']:.0f} µm²", f"{block['rx_afe.wiring_fF']:.0f} fF")])
    else:
        lines += ["## Area", "",
                  "rx_afe (rx_rgc, rx_rgc_rep and rx_sdc1) is the one block that is drawn. Its own sign-off "
                  "(`signoff run signoff/rx_afe.toml`) was not part of this run, so no area is given here.", ""]
    lines += controller_lines

    # rows by corner
    lines += ["## Results by corner", "",
              "Each row names the bench that measured it in that run. A mismatch row gives the range over "
              "its 16 samples. An empty cell is a corner at which the row is not judged or a figure that "
              "was not measured. A short transistor run proves no low error rate, so each error figure "
              "gives the count of bits or lanes behind it, and the model's margin is an estimate.", "",
              "The lane bench runs the data trace between two neighbours that carry their own PRBS7 at "
              "2 Gb/s, and the forwarded clock on the same trace model with both neighbours quiet, "
              "terminated at each end. The package must give the clock trace a ground or idle trace on "
              "each side. With switching lanes beside it, the slicer clock's edges move, and at the slow "
              "corners rx_deser misses bits of slicer B. That case fails, and no bench here runs it.", ""]
    result_rows = []
    for row in rows:
        measured = values.get(row["name"], {})
        name = row["name"] + (" (pending)" if row["name"] in pending_rows else "")
        if row["name"] in unjudged_rows:
            name += " (failed in this run)" if unjudged_rows[row["name"]] == "fail" else " (no value in this run)"
        result_rows.append([name, limit_text(row), row.get("unit", ""), source_of(row, benches, drawn),
                            bench_of(row)] + [cell(measured.get(corner, [])) for corner in CORNERS]
                           + [basis_of(row, values, run_folder)])
    lines += table(["Row", "Limit", "Unit", "Source", "Bench"] + CORNERS + ["Basis"], result_rows)

    # what was not run
    lines += ["## Not run or not met", "",
              "These items stand in `signoff/pending` with their full reasons. A row among them is still "
              "printed above with its best figure.", ""]
    lines += table(["Item", "Status"], [(f"`{key}`", reason.split(":")[0]) for key, reason in pending])
    if failures:
        lines += [f"The run ended in SIGNOFF {verdict}. These checks failed or gave no value in it, and "
                  "no item of `signoff/pending` covers them.", ""]
        lines += table(["Check", "Status", "Reason"], [(f"`{key}`", status, text) for key, status, text in failures])
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv):
    if len(argv) not in (3, 4, 5):
        raise SystemExit("usage: datasheet.py VALUES_CSV OUTPUT_MD [RUN_NAME] [AFE_REPORT_JSON]")
    run = argv[3] if len(argv) >= 4 and argv[3] else "one `signoff run signoff/lane.toml`"
    try:
        text = datasheet(argv[1], run, argv[4] if len(argv) == 5 else None)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}") from error
    Path(argv[2]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
