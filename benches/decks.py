"""Deck pieces that the lane, the model's block fits and the slicer_aperture bench share.

It imports none of the benches. Importing it puts the repository's root on sys.path, for
the measure, model and channel packages.
"""

import math
import os
import pathlib
import re
import resource
import selectors
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import measure as channel_measure  # noqa: E402
from measure import prbs, rawfile  # noqa: E402

# one PRBS7 period, against which the slicers' bits are aligned and counted
PATTERN = prbs.prbs7(127)
NEIGHBOUR_SEEDS = (0x1D, 0x62)  # own PRBS7 phases for the two neighbours
EDGE_S = 40e-12                 # ideal edge behind each bench driver
CODE_RESISTANCE = "1k"          # source impedance of static code bits
TERMINATION_V = 0.5             # neighbours' far-end and clock trace terminations

KIT_CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"]

# die A's clocks
# forwarded clock: a quarter period behind ck1, so its edges fall mid-bit
FORWARD_DELAY_S = 0.25e-9
# the block decks' forwarded clock: 1 GHz, first rising edge at die A at 0.25 ns
CLOCK_FIRST_EDGE_S = 0.25e-9
CLOCK_PERIOD_S = 1e-9
# At ngspice's default reltol the clock edges through rx_c2c, rx_dline and rx_ckbuf come out
# 26 to 39 ps late against a converged run, so the clock decks run at 1e-4.
CLOCK_TOLERANCE = ".options reltol=1e-4"

# Trap, because at the default tolerances it needs a fifth fewer iterations than gear, and
# gear puts the slicer clock further from the converged answer (39 ps late against trap's
# 26 ps, with reltol 1e-4 as the reference, tt_025C_1v80). Bits and eyes agree.
METHOD = "trap"

# rx_deser's clock pins, counted by the phase in which each latch is transparent, less the
# two input latches that the bench places for real
DESER_LATCHES_OPEN_ON_CLK = 19
DESER_LATCHES_OPEN_ON_CLKB = 19


class BenchError(RuntimeError):
    """A bench that cannot build, run or read its decks; the pieces here and the benches on them
    raise it, so each bench catches both with one handler."""


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("run through signoff; missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def kit_cells_text(merge=True):
    """The kit's inverters for the bench drivers, their parallel fingers merged with m.

    The model's block decks take the cells as the kit writes them, one device a finger
    (merge=False): the same circuit, but each deck keeps the text its figures were taken with.
    """
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    blocks = []
    for cell in KIT_CELLS:
        match = re.search(r"^\.subckt %s .*?^\.ends" % re.escape(cell), text, re.S | re.M)
        if not match:
            raise BenchError(f"{cell} not found in {library}")
        blocks.append(merged_fingers(match.group(0)) if merge else match.group(0))
    return "\n\n".join(blocks) + "\n"


def merged_fingers(cell_text):
    """One device line for each set of fingers with the same model, size, gate and channel ends."""
    lines = cell_text.splitlines()
    groups = {}
    for line in lines[1:-1]:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            raise BenchError(f"unexpected line in a kit cell: {line}")
        drain, gate, source, body, model = words[1:6]
        key = (model, gate, body, frozenset((drain, source)), tuple(words[6:]))
        groups.setdefault(key, []).append(words)
    merged = [lines[0]]
    for index, fingers in enumerate(groups.values()):
        words = fingers[0]
        merged.append(" ".join([f"X{index}"] + words[1:] + [f"m={len(fingers)}"]))
    merged.append(lines[-1])
    return "\n".join(merged)


# Sources of the lane's decks and of the benches on its drivers, as text. Their drivers sit on a
# bench supply of their own, vbench, and on vss, so that the blocks' supplies carry the blocks'
# current alone. The model's block decks have one supply, vdd, and ground 0, and take their
# pieces as lists of lines (block_driven, block_static_bit below). The lane's pwl sources write
# times as .4e and levels as .4g, the block decks and the ngspice sessions .6e and .6g (pwl_text,
# pwl_vector); each keeps the text its figures were taken with.

def pwl_bits(bits, period_s, delay_s, vdd, edge_s=EDGE_S):
    points = [(0.0, vdd * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            t = delay_s + index * period_s
            points.append((t, vdd * bits[index - 1]))
            points.append((t + edge_s, vdd * bits[index]))
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def pulse_clock(period_s, delay_s, vdd, invert=False):
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    width = period_s / 2 - EDGE_S
    return f"pulse({low} {high} {delay_s:.4e} {EDGE_S:.3e} {EDGE_S:.3e} {width:.4e} {period_s:.4e})"


def driven(node, source, ground="vss", supply="vbench"):
    """An ideal edge behind a kit inverter pair, so the block sees real edges and drive."""
    return (f"V{node} {node}_ideal 0 {source}\n"
            f"X{node}_1 {node}_ideal {ground} {ground} {supply} {supply} {node}_mid sky130_fd_sc_hd__inv_2\n"
            f"X{node}_2 {node}_mid {ground} {ground} {supply} {supply} {node} sky130_fd_sc_hd__inv_4\n")


def static_bit(node, value, vdd, steps=()):
    """A code bit behind its source resistance; steps = ((time, value), ...) change it during the run."""
    if not steps:
        source = f"{vdd * value}"
    else:
        points = [(0.0, value)]
        for t, new in steps:
            points += [(t, points[-1][1]), (t + EDGE_S, new)]
        source = "pwl(" + " ".join(f"{t:.4e} {vdd * level:.4g}" for t, level in points) + ")"
    return f"V{node} {node}_ideal 0 {source}\nR{node} {node}_ideal {node} {CODE_RESISTANCE}\n"


def deser_load():
    """rx_deser as the slicers and rx_ckbuf see it.

    The two input latches are real. The other latches on clk and clkb are grouped with m,
    half of each group holding a one and half a zero, so the clock pins carry their mean
    gate charge. rx_deser runs on its own supply here and is proven in its own bench.
    """
    open_on_clk = DESER_LATCHES_OPEN_ON_CLK
    open_on_clkb = DESER_LATCHES_OPEN_ON_CLKB
    return "\n".join([
        "Xdeser_a qa clkb clk deser_a deser_ab vdd_deser vss cmos_latch",
        "Xdeser_b qb clkb clk deser_b deser_bb vdd_deser vss cmos_latch",
        f"Xdeser_clk1 vdd_deser clk clkb deser_c1 deser_c1b vdd_deser vss cmos_latch m={open_on_clk - open_on_clk // 2}",
        f"Xdeser_clk0 vss clk clkb deser_c0 deser_c0b vdd_deser vss cmos_latch m={open_on_clk // 2}",
        f"Xdeser_clkb1 vdd_deser clkb clk deser_b1 deser_b1b vdd_deser vss cmos_latch m={open_on_clkb - open_on_clkb // 2}",
        f"Xdeser_clkb0 vss clkb clk deser_b0 deser_b0b vdd_deser vss cmos_latch m={open_on_clkb // 2}",
    ])


# pieces of the model's block decks, as lists of lines

def header(env, title, parents=(), channel_files=()):
    lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / 'circuits' / (name + '.spice')}" for name in parents]
    lines += [f".include {ROOT / 'channel' / (name + '.spice')}" for name in channel_files]
    return lines


def bias_lines(vdd):
    return [f"Vsup vdd 0 {vdd}", "Vpd pd 0 0", "Xbias pd nbias pbias vref vdd 0 bias_gen",
            "* mirror gates of the rest of the die",
            "XLN vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=150 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "XLP 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=60 ad=1.16 as=1.16 pd=8.58 ps=8.58"]


def block_driven(node, source):
    """driven() as deck lines, the inverter pair on the block deck's vdd and ground 0."""
    return driven(node, source, ground="0", supply="vdd").splitlines()


def block_static_bit(node, value, vdd):
    """static_bit() as deck lines, held for the whole run."""
    return static_bit(node, value, vdd).splitlines()


def pwl_text(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def pwl_vector(points):
    return "[ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + " ]"


def crossing_times_s(time_s, value, level):
    above = value >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index]), ~above[index]


def subckt_ports(name):
    text = (ROOT / "circuits" / f"{name}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M)
    if not match:
        raise BenchError(f"circuits/{name}.spice holds no {name}")
    return match.group(1).split()


# Running ngspice, three ways: run_ngspice runs a lane deck in batch and reads its raw file and
# ngspice's accounting; Runner runs the model's block decks, which print their figures and write
# their tables themselves, and keeps each deck's CPU; Session keeps one ngspice process for a
# search that reruns the same deck many times.

ACCOUNTING = {
    "iterations": r"^Transient iterations\s*=\s*(\d+)",
    "timepoints": r"^Transient timepoints\s*=\s*(\d+)",
    "rejected": r"^Rejected timepoints\s*=\s*(\d+)",
    "expansion_s": r"^Subckt and Param expansion time\s*=\s*([\d.]+)",
    "parsing_s": r"^Netlist parsing time\s*=\s*([\d.]+)",
    "transient_s": r"^Transient analysis time\s*=\s*([\d.]+)",
    "total_s": r"^Total elapsed time \(seconds\)\s*=\s*([\d.]+)",
}


def accounting(log_text):
    """ngspice's own figures for the run (.options acct); a missing one raises."""
    found = {}
    for name, pattern in ACCOUNTING.items():
        match = re.search(pattern, log_text, re.M)
        if not match:
            raise BenchError(f"ngspice accounting has no '{name}' line")
        found[name] = float(match.group(1))
    return found


def run_ngspice(deck_text, name, directory, timed=True):
    directory = pathlib.Path(directory).resolve()
    deck = directory / f"{name}.sp"
    raw = directory / f"{name}.raw"
    log = directory / f"{name}.log"
    deck.write_text(deck_text)
    if raw.exists():
        raw.unlink()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "-r", str(raw), str(deck)], cwd=directory,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or not raw.exists() or re.search(r"^\s*Error", text, re.M):
        raise BenchError(f"ngspice failed on {deck.name}, see {log}")
    return rawfile.read_raw(raw), accounting(text) if timed else None


class Runner:
    def __init__(self, directory):
        self.directory = directory
        self.cpu_s = {}

    def run(self, name, text, figures=()):
        """Run one deck. Every name in figures must be printed as `name = value`."""
        deck = self.directory / f"{name}.sp"
        log = self.directory / f"{name}.log"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.directory,
                                    stdout=handle, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        output = log.read_text(errors="replace")
        # ngspice can print an error in the middle of a progress line and still exit 0
        if result.returncode != 0 or re.search(r"(?<![A-Za-z_])(Error|Fatal|ERROR)(?![A-Za-z_])", output):
            raise BenchError(f"ngspice failed on {deck.name}, see {log}")
        values = {}
        for figure in figures:
            found = re.findall(rf"^{re.escape(figure)}\s*=\s*(\S+)", output, re.M)
            if not found:
                raise BenchError(f"{deck.name} printed no {figure}, see {log}")
            try:
                values[figure] = float(found[-1])
            except ValueError as error:
                raise BenchError(f"{deck.name} printed {figure} = {found[-1]}") from error
            if not math.isfinite(values[figure]):
                raise BenchError(f"{deck.name} printed {figure} = {found[-1]}")
        return values

    def table(self, name, columns=None):
        names, data = channel_measure.read_wrdata(self.directory / name)
        if columns is not None and len(names) != columns:
            raise BenchError(f"{name} holds {len(names)} columns, {columns} expected")
        return names, data


# a safety limit for a hung simulator; the slicer_aperture bench takes about two minutes in one
# session
SESSION_TIMEOUT_S = 900


class Session:
    """One ngspice process in pipe mode: the deck is set up once, each run is an alter and a tran."""

    def __init__(self, deck_path, log_path):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck_path)], cwd=deck_path.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=0)
        self.selector = selectors.DefaultSelector()
        self.selector.register(self.process.stdout, selectors.EVENT_READ)
        self.pending = b""
        self.count = 0
        self.deadline = time.monotonic() + SESSION_TIMEOUT_S

    def run(self, commands):
        """Send commands and return ngspice's output up to a marker echoed after them."""
        self.count += 1
        marker = f"slicer-aperture-done-{self.count}"
        self.process.stdin.write(("\n".join(commands + [f"echo {marker}"]) + "\n").encode())
        self.process.stdin.flush()
        lines = []
        # The pipe is read in raw chunks, since a buffered reader can hold lines that the
        # selector no longer reports.
        while True:
            while b"\n" not in self.pending:
                remaining = self.deadline - time.monotonic()
                if remaining <= 0 or not self.selector.select(timeout=remaining):
                    raise BenchError(f"ngspice gave no answer within {SESSION_TIMEOUT_S} s")
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    raise BenchError(f"ngspice ended before its run finished; see {pathlib.Path(self.log.name).name}")
                self.pending += chunk
            raw_line, self.pending = self.pending.split(b"\n", 1)
            line = raw_line.decode(errors="replace")
            self.log.write(line + "\n")
            if line.strip() == marker:
                break
            lines.append(line)
        text = "\n".join(lines)
        check_output(text)
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.write(self.pending.decode(errors="replace"))
        if self.process.stdout:
            self.log.write(self.process.stdout.read().decode(errors="replace"))
        self.log.close()


def check_output(text):
    """ngspice's complaints that void a run."""
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "aborted" in lowered or "timestep too small" in lowered \
                or "no such vector" in lowered or "not found" in lowered:
            raise BenchError(f"ngspice: {line.strip()}")


def cpu_seconds():
    """CPU time of this bench so far, its ngspice runs included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# which blocks a netlist holds from their extraction

def netlist_sources(path):
    """Blocks of a bench's netlist ($SIGNOFF_NETLIST) by source, as (extracted, schematic), each
    sorted. signoff heads a cell that it takes from an extraction with '* CELL, extracted by ...'
    and writes every cell as a .subckt; a marked cell with no .subckt means a garbled netlist."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"the bench's netlist cannot be read: {error}") from error
    blocks = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
    extracted = set(re.findall(r"^\*\s*(\S+), extracted by\b", text, re.M))
    if not blocks:
        raise BenchError(f"{path}: no .subckt in the bench's netlist")
    missing = extracted - blocks
    if missing:
        raise BenchError(f"{path}: {', '.join(sorted(missing))} marked extracted but not defined")
    return sorted(extracted), sorted(blocks - extracted)


def sources_label(extracted, schematic):
    """Which blocks a run took from their extraction and which from their schematic."""
    if not extracted:
        return "every block from its schematic"
    if not schematic:
        return "every block extracted"
    return f"extracted {', '.join(extracted)}; schematic {', '.join(schematic)}"
