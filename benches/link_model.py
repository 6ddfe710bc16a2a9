#!/usr/bin/env python3
"""Block simulations at one corner, the link model fitted from them, and 16-lane training on it."""

import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np
import skrf

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import measure as channel_measure  # noqa: E402
import lane  # noqa: E402  die A's clocks and rx_deser's latch count, as the lane bench has them
from measure import aperture, eye, prbs, rawfile, timing  # noqa: E402
from model import channel, link, margin  # noqa: E402

# lanes and training
LANES = 16
SEED = 2026
NEIGHBOUR_SEEDS = (0x1D, 0x62)
# Offsets of lanes 1 to 15, slicer and last LA stage together, drawn with the sigma that the
# offset bench's rows hold each group of corners to: trim_sigma at ss, trim_sigma_tt_ff at tt and ff.
OFFSET_SIGMA_V = {"ss": 14e-3, "tt": 18e-3, "ff": 18e-3}
MARGIN_JITTER_S = 5e-12
# The margin is taken at the trained sampling instants, each moved by these errors of either
# sign. The slicer clocks' duty error moves slicer B against slicer A: one sigma of the
# clock_duty bench's 16 mismatch samples of clk's high-time error (the rms of their
# magnitudes), 33.9 ps at ss_125C_1v71 and 26.7 ps at ss_n40C_1v71 in the clean-clone CI run
# of commit bf84acd (schematic clock path, extracted rx_afe). That bench runs at the slow
# corners only, so tt and ff take the larger figure.
DUTY_SIGMA_S = {"ss_n40C_1v71": 26.7e-12}
DUTY_SIGMA_OTHER_S = 33.9e-12
# the distance from the eye centre that the lane bench's sampling_error rows allow a slicer
PHASE_ERROR_UI = 0.05
TRAINING_KEYS = ("training_failures", "wake_full_cycles", "wake_half_cycles", "lanes", "lane0_errors_per_code")

# sources and grids
UI_S = link.UI_FULL_S
EDGE_S = 40e-12
CODE_RESISTANCE = "1k"
TERMINATION_V = 0.5
KIT_CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"]
CHANNEL_STEP_HZ = 20e6
CHANNEL_POINTS = 1000
RESPONSE_STEP_S = 5e-12
RESPONSE_S = 8e-9
PULSE_STOP_S = 4e-9

# receive chain
LA_SWEEP_A = 600e-6
LA_SWEEP_STEP_A = 2e-6
LA_FINE_A = 150e-6

# die A's launch: the last serialiser stage sends a 1 GHz square from two held bits, and the
# crossings are read over two whole periods after the stage's first edges
LAUNCH_STOP_S = 3e-9
LAUNCH_START_S = 1e-9

# forwarded clock and delay line
CLOCK_FIRST_EDGE_S = 0.25e-9
CLOCK_PERIOD_S = 1e-9
FRONT_STOP_S = 13.1e-9
FRONT_SETTLE_S = 9.5e-9
# With a 10 ps step cap the front end's delay comes out 0.3 ps later than with steps near 1 ps,
# and with 3 ps it is within 0.05 ps at tt_025C_1v80 and ff_n40C_1v89.
FRONT_STEP_S = 3e-12
LINE_TOP_CODES = (255, 224, 192, 160, 128)
# At ngspice's default reltol the clock edges through rx_c2c, rx_dline and rx_ckbuf come out
# 26 to 39 ps late against a converged run, so the clock decks run at 1e-4.
CLOCK_TOLERANCE = ".options reltol=1e-4"
# A cell inside the line is about 1.15 times slower than in the short chain at every corner
# we ran, which is enough to pick the right period when we look for the top code's edges.
LINE_CHAIN_RATIO = 1.15
CELL_STOP_S = 2.5e-9

# slicer
TRIM_PROBE = 10
# The ramp climbs 1.5 mV a clock period, which sets the offset's resolution. Its ends must
# clear the probes' thresholds, up to 32 mV at ff_n40C_1v89.
SLICER_RAMP_V = 37.5e-3
SLICER_RAMP_S = 50e-9

# wake
WAKE_STEP_S = 20e-9
WAKE_STOP_S = 3e-6
# The LA output and the driver current count as settled within 10 % of their final values,
# since the limiting LA and the slicers work the same a few percent either side.
WAKE_BAND = 0.10


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("run through signoff; missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def kit_cells_text():
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    blocks = []
    for cell in KIT_CELLS:
        match = re.search(r"^\.subckt %s .*?^\.ends" % re.escape(cell), text, re.S | re.M)
        if not match:
            raise BenchError(f"{cell} not found in {library}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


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


def driven(node, source):
    """An ideal edge behind a kit inverter pair, so the block sees real edges and drive."""
    return [f"V{node} {node}_ideal 0 {source}",
            f"X{node}_1 {node}_ideal 0 0 vdd vdd {node}_mid sky130_fd_sc_hd__inv_2",
            f"X{node}_2 {node}_mid 0 0 vdd vdd {node} sky130_fd_sc_hd__inv_4"]


def static_bit(node, value, vdd):
    return [f"V{node} {node}_ideal 0 {vdd * value}", f"R{node} {node}_ideal {node} {CODE_RESISTANCE}"]


def pwl_text(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


# running ngspice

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


# tx_drv

def tx_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "tx_drv: output current, edge and output capacitance", channel_files=["pad_esd"])
    lines += bias_lines(vdd)
    lines.append("Vterm vterm 0 0.5")
    edges = [(0, 0), (2e-9, 0), (2.04e-9, vdd), (6e-9, vdd), (6.04e-9, 0)]
    lines.append(f"Vdin din_ideal 0 {pwl_text(edges)}")
    lines.append(f"Vdinb dinb_ideal 0 {pwl_text([(t, vdd - v) for t, v in edges])}")
    lines += ["Rdin din_ideal din 1k", "Rdinb dinb_ideal dinb 1k", f"Ven en 0 {vdd}"]

    # switching driver into its pad and a 50 ohm line end
    lines += ["Xdut din dinb en nbias pbias pad vdd 0 tx_drv", "Xpad pad vdd 0 pad_esd",
              "Vsense pad line 0", "Rline line vterm 50"]

    # a second driver held high, for its output admittance
    lines += [f"Vhold hold 0 {vdd}", "Xcap hold 0 en nbias pbias out vdd 0 tx_drv",
              "Iac 0 out dc 0 ac 1", "Rcap out vterm 50"]
    # Every deck saves only the vectors it measures or writes, because keeping every node
    # costs about a fifth of a run's CPU.
    lines += [".control", "set num_threads=1",
              "ac lin 1 1g 1g",
              "let yout = 1/v(out) - 1/50",
              "let cout = imag(yout) / (2*pi*1e9)",
              "echo \"tx_capacitance_f = $&cout\"",
              "save i(vsense)",
              "tran 1p 10n 0 5p",
              "meas tran ihigh avg i(vsense) from=5n to=6n",
              "meas tran ilow avg i(vsense) from=1n to=2n",
              "let mid = (ihigh + ilow) / 2",
              "let swing = ihigh - ilow",
              "let i20 = ilow + 0.2*swing",
              "let i80 = ilow + 0.8*swing",
              "meas tran t20 when i(vsense)=i20 rise=1 from=1.9n",
              "meas tran t80 when i(vsense)=i80 rise=1 from=1.9n",
              "meas tran t50 when i(vsense)=mid rise=1 from=1.9n",
              "let edge = t80 - t20",
              "let launch = t50 - 2.02n",
              "let current = swing / 2",
              "echo \"tx_current_a = $&current\"",
              "echo \"tx_edge_s = $&edge\"",
              "echo \"tx_launch_s = $&launch\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# die A's launch: forwarded clock against the data at the driver currents

def serialiser_stage():
    """tx_ser8's 1 GHz stage as deck lines, and the two nets it takes from the 500 MHz stage.

    The stage is every instance of circuits/tx_ser8.spice on ck1, so the deck follows the block.
    """
    text = (ROOT / "circuits" / "tx_ser8.spice").read_text()
    outputs = {"cmos_latch": ("q", "qb"), "cmos_mux2": ("y",)}
    stage, inputs, driven_nets = [], set(), set()
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "ck1" not in fields[1:-1]:
            continue
        cell = fields[-1]
        if cell not in outputs:
            raise BenchError(f"tx_ser8's 1 GHz stage holds a {cell}, which the launch deck cannot read")
        ports = dict(zip(subckt_ports(cell), fields[1:-1]))
        driven_nets.update(ports[name] for name in outputs[cell])
        inputs.update(net for name, net in ports.items() if name in ("d", "a", "b"))
        stage.append(" ".join(["Xser_" + fields[0][1:]] + ["0" if net == "vss" else net for net in fields[1:]]))
    inputs -= driven_nets
    if len(inputs) != 2 or not {"dout", "doutb"} <= driven_nets:
        raise BenchError(f"tx_ser8's 1 GHz stage reads {sorted(inputs)} and drives {sorted(driven_nets)}")
    return stage, sorted(inputs)


def launch_deck(env):
    """Die A's last serialiser stage, the data driver and the forwarded clock's driver, clocked as
    the lane bench clocks die A, each pad into a 50 ohm end.

    The data leave through the stage's multiplexer on ck1 and the clock straight from fck, so
    the two do not leave a quarter period apart. One held bit low and one high make the stage
    send a 1 GHz square.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "die A launch: data and forwarded clock at the driver currents", channel_files=["pad_esd"])
    lines.append(".include kit_cells.spice")
    lines += bias_lines(vdd) + [f"Vterm vterm 0 {TERMINATION_V}"]
    lines += driven("ck1", lane.pulse_clock(CLOCK_PERIOD_S, 0.0, vdd))
    lines += driven("ck1b", lane.pulse_clock(CLOCK_PERIOD_S, 0.0, vdd, invert=True))
    lines += driven("fck", lane.pulse_clock(CLOCK_PERIOD_S, lane.FORWARD_DELAY_S, vdd))
    lines += driven("fckb", lane.pulse_clock(CLOCK_PERIOD_S, lane.FORWARD_DELAY_S, vdd, invert=True))
    stage, (low, high) = serialiser_stage()
    lines += ["* tx_ser8's 1 GHz stage"] + stage
    lines += static_bit(low, 0, vdd) + static_bit(high, 1, vdd) + static_bit("en", 1, vdd)
    lines += ["Xdriver dout doutb en nbias pbias pad_data vdd 0 tx_drv",
              "Xclock_driver fck fckb en nbias pbias pad_clock vdd 0 tx_drv"]
    for pad in ("data", "clock"):
        lines += [f"Xpad_{pad} pad_{pad} vdd 0 pad_esd", f"Vsense_{pad} pad_{pad} line_{pad} 0",
                  f"Rline_{pad} line_{pad} vterm 50"]
    lines += [CLOCK_TOLERANCE]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save i(vsense_data) i(vsense_clock)",
              f"tran 2p {LAUNCH_STOP_S:.4e} 0 5p", "wrdata launch.txt i(vsense_data) i(vsense_clock)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def circular_phase_s(times_s, period_s):
    """Mean of times modulo a period, on the circle, in [0, period)."""
    mean = np.mean(np.exp(2j * np.pi * np.asarray(times_s) / period_s))
    return float((np.angle(mean) / (2 * np.pi)) % 1.0 * period_s)


def launch_skew_s(time_s, data_a, clock_a):
    """Rising clock current at die A against half a UI after the data's crossings, positive late.

    The model sends each rising clock edge half a UI after a data edge. Both currents cross
    their own mean, over whole periods; rising and falling data edges count alike, as in the
    eye. Wrapped to half a UI either side, since a whole UI only swaps the two slicers' bits.
    """
    window = (time_s >= LAUNCH_START_S) & (time_s <= LAUNCH_STOP_S)
    data_s, _ = crossing_times_s(time_s[window], data_a[window], np.mean(data_a[window]))
    clock_s, rising = crossing_times_s(time_s[window], clock_a[window], np.mean(clock_a[window]))
    if data_s.size < 4 or np.count_nonzero(rising) < 2:
        raise BenchError("the launch run shows too few data or clock edges")
    skew_s = circular_phase_s(clock_s[rising], CLOCK_PERIOD_S) - circular_phase_s(data_s, UI_S) - UI_S / 2
    return float((skew_s / UI_S + 0.5) % 1.0 * UI_S - UI_S / 2)


# channel with pads

def channel_deck(env):
    """Six copies of the padded channel, each driven at one port, every port biased at 0.5 V."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "chan_10mm with pads: coupled S-parameters", channel_files=["chan_section", "chan_10mm", "pad_esd"])
    lines += [f"Vsup vdd 0 {vdd}", f"Vbias vbias 0 {TERMINATION_V}"]
    vectors = []
    for drive in range(6):
        nodes = [f"d{drive}_{port}" for port in range(6)]
        lines.append(f"Xcopy{drive} {' '.join(nodes)} 0 chan_10mm")
        for port, node in enumerate(nodes):
            lines.append(f"Xpad{drive}_{port} {node} vdd 0 pad_esd")
            if port == drive:
                lines.append(f"Vdrive{drive} s{drive} vbias dc 0 ac 2")
                lines.append(f"Rsource{drive} s{drive} {node} 50")
            else:
                lines.append(f"Rload{drive}_{port} {node} vbias 50")
            vectors.append(f"v({node})")
    stop = CHANNEL_STEP_HZ * CHANNEL_POINTS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {CHANNEL_POINTS} {CHANNEL_STEP_HZ} {stop}",
              f"wrdata channel_ac.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_network(runner):
    frequency, vectors = channel_measure.read_ac(runner.directory / "channel_ac.txt", CHANNEL_POINTS)
    s = np.zeros((frequency.size, 6, 6), dtype=complex)
    for drive in range(6):
        for sense in range(6):
            key = f"v(d{drive}_{sense})"
            if key not in vectors:
                raise BenchError(f"channel_ac.txt has no {key}")
            s[:, sense, drive] = vectors[key] - (1.0 if sense == drive else 0.0)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


# receive chain: LA static transfer, then Rin and the small-signal transfer at its zero

def receive_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "receive chain: static transfer and small-signal response, slicers as load",
                   parents=["rx_afe", "rx_la"])
    lines += bias_lines(vdd)
    lines += ["Iin 0 in dc 0 ac 1",
              "Xafe in s1p s1n vref nbias pbias vdd 0 rx_afe",
              "Xsdc2 s1p s1n s2p s2n nbias en vdd 0 rx_sdc2",
              "Xla s2p s2n lap lan g0 g1 en cal nbias vdd 0 rx_la"]
    lines += static_bit("en", 1, vdd) + static_bit("cal", 0, vdd)
    lines += static_bit("g0", 0, vdd) + static_bit("g1", 1, vdd)
    lines += ["* slicers as load, clock low so they sit in precharge",
              "Vclk clk 0 0",
              "Xsa lap lan clk 0 0 0 0 0 0 qa qab vdd 0 rx_slicer",
              "Xsb lap lan clk 0 0 0 0 0 0 qb qbb vdd 0 rx_slicer"]
    # Each of the deck's three operating points failed direct Newton and dynamic gmin stepping
    # before true gmin stepping converged. Spice3 gmin stepping and then source stepping take
    # half the iterations, and the transfer and AC response move by about 1e-6 of their peaks.
    lines.append(".options noopiter gminsteps=10")
    sweep = f"dc Iin {-LA_SWEEP_A} {LA_SWEEP_A} {LA_SWEEP_STEP_A}"
    stop = CHANNEL_STEP_HZ * CHANNEL_POINTS
    # alter moves the input to the zero crossing without alterparam's reset, which would
    # parse and set up the whole deck a second time
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              sweep,
              "let vla = v(lap) - v(lan)",
              "wrdata la_transfer.txt vla",
              "meas dc izero when vla=0",
              "set izero_value = \"$&izero\"",
              "alter Iin dc = $izero_value",
              "op",
              "let cm = (v(lap) + v(lan)) / 2",
              "echo \"la_common_mode_v = $&cm\"",
              "echo \"la_zero_a = $izero_value\"",
              f"ac lin {CHANNEL_POINTS} {CHANNEL_STEP_HZ} {stop}",
              "let vla = v(lap) - v(lan)",
              "let vsdc2 = v(s2p) - v(s2n)",
              "wrdata receive_ac.txt v(in) vla vsdc2",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def receive_responses(tx, network, receive_ac):
    """Step responses of the LA's effective input current, and the channel's own for the clock."""
    frequency, vectors = receive_ac
    rin = vectors["v(in)"]
    chain = vectors["vla"] / vectors["vla"][0]
    ratios = channel.receive_current_ratio(network, tx["tx_capacitance_f"], rin)
    steps = [channel.step_response(frequency, ratio * chain, RESPONSE_STEP_S, RESPONSE_S)[1]
             for ratio in ratios]
    _, channel_step = channel.step_response(frequency, ratios[0], link.FINE_STEP_S, RESPONSE_S)
    return {"steps": steps, "channel_step": channel_step, "rin": rin, "frequency": frequency}


def thinned_transfer(current_a, output_v):
    """The LA's static transfer at full resolution near zero and every 10th point outside."""
    near = np.abs(current_a) <= LA_FINE_A
    keep = near | (np.arange(current_a.size) % 10 == 0)
    keep[[0, -1]] = True
    return current_a[keep], output_v[keep]


# slicer: own offset and trim step from a slow ramp

def trim_code(steps):
    return (0x20 if steps < 0 else 0) | abs(steps)


def slicer_deck(env, common_mode_v):
    """Three slicers at trims 0, +TRIM_PROBE and -TRIM_PROBE on one slow differential ramp."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "rx_slicer: own offset and trim step at this corner")
    lines.append(".include kit_cells.spice")
    lines += [f"Vsup vdd 0 {vdd}"]
    lines += driven("clk", f"pulse(0 {vdd} 0.5n {EDGE_S} {EDGE_S} {0.5e-9 - EDGE_S} 1n)")
    lines += driven("clkb", f"pulse({vdd} 0 0.5n {EDGE_S} {EDGE_S} {0.5e-9 - EDGE_S} 1n)")

    # differential ramp behind the LA's own output resistance order
    ramp = [(0, -SLICER_RAMP_V), (SLICER_RAMP_S, SLICER_RAMP_V)]
    half_p = pwl_text([(t, common_mode_v + v / 2) for t, v in ramp])
    half_n = pwl_text([(t, common_mode_v - v / 2) for t, v in ramp])
    lines += [f"Vinp inp_ideal 0 {half_p}", f"Vinn inn_ideal 0 {half_n}",
              "Rinp inp_ideal inp 1k", "Rinn inn_ideal inn 1k"]

    for name, steps in (("zero", 0), ("up", TRIM_PROBE), ("down", -TRIM_PROBE)):
        code = trim_code(steps)
        trims = " ".join(f"t{name}{bit}" for bit in range(6))
        for bit in range(6):
            lines += static_bit(f"t{name}{bit}", (code >> bit) & 1, vdd)
        lines.append(f"X{name} inp inn clk {trims} q{name} qb{name} vdd 0 rx_slicer")
        lines.append(f"Xload{name} q{name} clkb clk l{name} lb{name} vdd 0 cmos_latch")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(clk) v(qzero) v(qup) v(qdown)",
              f"tran 5p {SLICER_RAMP_S} 0 20p",
              "wrdata slicer.txt v(clk) v(qzero) v(qup) v(qdown)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slicer_threshold_v(time_s, clock_v, q_v, vdd):
    """Ramp level at which the slicer turns from zeros to ones.

    Decisions are read half a period after each rising clock edge, and the threshold is
    taken from the count of zeros, so one stray decision moves it by one ramp step only.
    """
    rising = np.flatnonzero((clock_v[:-1] < vdd / 2) & (clock_v[1:] >= vdd / 2))
    edges_s = time_s[rising]
    edges_s = edges_s[edges_s + 0.5e-9 < time_s[-1]]
    if edges_s.size < 20:
        raise BenchError(f"only {edges_s.size} clock edges in the slicer run")
    decisions = np.interp(edges_s + 0.5e-9, time_s, q_v) > vdd / 2
    if decisions.all() or not decisions.any():
        raise BenchError("the slicer threshold lies outside the ramp")
    ramp_v = -SLICER_RAMP_V + 2 * SLICER_RAMP_V * edges_s / SLICER_RAMP_S
    zeros = int(np.count_nonzero(~decisions))
    return float(np.interp(zeros - 0.5, np.arange(ramp_v.size), ramp_v))


def slicer_figures(runner, vdd):
    names, data = runner.table("slicer.txt", 5)
    time_s, clock_v = data[:, 0], data[:, 1]
    zero, up, down = (slicer_threshold_v(time_s, clock_v, data[:, column], vdd) for column in (2, 3, 4))
    return {"slicer_offset_v": -zero, "trim_step_v": (up - down) / (2 * TRIM_PROBE)}


# slicer: sampling instant after its clock's crossing

# Each slicer's effective sampling instant, after the mid-supply crossing of its own clock
# (slicer A on clk, slicer B on clkb), found as in the slicer_aperture bench: a data step is
# moved against the clock edge until the decision flips, for a rising and a falling step, and
# the instant is the mean of the two flips. Here the data is an ideal differential step at the
# LA's swing behind 1k, the order of the LA's output resistance, with a 50 ps 20-80 % edge:
# the lane's LA output edges were 39 to 63 ps in its CI run of commit 0ce2a2e, and in the
# slicer_aperture bench 2.5 ps more edge moved the instant by +0.65 ps, so the edge costs at
# most about 3.5 ps here. Each slicer has its own source, so neither sees the other's kick;
# rx_ckbuf drives the clocks and rx_deser's latches load them, as in the lane.
INSTANT_RAMP_S = 50e-12 / 0.6
INSTANT_TRIALS = {"a_rise": ("clk", 1), "a_fall": ("clk", 2), "b_rise": ("clkb", 1), "b_fall": ("clkb", 2)}
# The instants lay 35 to 78 ps after the clock's crossing in the slicer_aperture bench's CI run
# of commit bf84acd; 7 halvings of this bracket leave 1.5 ps, and the figure is the mean of the
# crossings measured at the last bracket's ends.
INSTANT_BRACKET_S = (-32e-12, 160e-12)
INSTANT_STEPS = 7
# A decision is read from the SR latch 0.85 ns after its clock's crossing: near the flip it took
# longer than 0.45 ns to reach a rail at ss_125C_1v71. rx_ckbuf's clkb crosses 2.9 ns into the
# run there for the last trial.
INSTANT_READ_AFTER_S = 0.85e-9
INSTANT_RUN_S = 3.9e-9
INSTANT_SAVES = ["v(clk)", "v(clkb)", "v(pa)", "v(na)", "v(pb)", "v(nb)", "v(qa)", "v(qb)"]


def source_edge_s(name):
    """The clock source's edge that a trial's clock follows: rising for clk, falling for clkb."""
    clock, edge = INSTANT_TRIALS[name]
    return edge * CLOCK_PERIOD_S + (CLOCK_PERIOD_S / 2 if clock == "clkb" else 0.0)


def instant_waves(starts, swing_v):
    """Half of each slicer's differential input: low, up at its rise trial, down at its fall trial."""
    half = swing_v / 2
    waves = {}
    for name in ("a", "b"):
        rise, fall = starts[f"{name}_rise"], starts[f"{name}_fall"]
        if not rise + INSTANT_RAMP_S < fall:
            raise BenchError(f"slicer {name}: its fall trial starts before its rise has ended")
        waves[name] = [(0.0, -half), (rise, -half), (rise + INSTANT_RAMP_S, half),
                       (fall, half), (fall + INSTANT_RAMP_S, -half)]
    return waves


def instant_deck(env, common_mode_v, starts, swing_v):
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "rx_slicer: sampling instant of slicers A and B after their clocks")
    lines.append(".include kit_cells.spice")
    lines += [f"Vsup vdd 0 {vdd}", f"Vdeser vdd_deser 0 {vdd}", "Vss vss 0 0",
              f"Vcm cm 0 {common_mode_v}"]
    lines += driven("ckin", f"pulse(0 {vdd} 0 {EDGE_S} {EDGE_S} {0.5e-9 - EDGE_S} 1n)")
    lines.append("Xbuffer ckin clk clkb vdd vss rx_ckbuf")
    for name, (clock, _) in (("a", INSTANT_TRIALS["a_rise"]), ("b", INSTANT_TRIALS["b_rise"])):
        wave = pwl_text(instant_waves(starts, swing_v)[name])
        trims = " ".join(f"t{name}{bit}" for bit in range(6))
        lines += [f"Vd{name}p d{name}p cm {wave}", f"Vd{name}n cm d{name}n {wave}",
                  f"Rd{name}p d{name}p p{name} 1k", f"Rd{name}n d{name}n n{name} 1k"]
        for bit in range(6):
            lines += static_bit(f"t{name}{bit}", 0, vdd)
        lines.append(f"Xslicer_{name} p{name} n{name} {clock} {trims} q{name} q{name}_b vdd vss rx_slicer")
    lines.append(lane.deser_load())
    lines.append(".save " + " ".join(INSTANT_SAVES))
    lines.append(".options method=trap klu noopiter")
    lines.append(".end")
    return "\n".join(lines) + "\n"


class InstantSearch:
    """The flips of the four trials, by bisection, in one ngspice session."""

    def __init__(self, env, directory, common_mode_v, swing_v):
        sys.path.insert(0, str(ROOT / "benches"))
        import slicer_aperture
        self.aperture = slicer_aperture
        self.env = env
        self.vdd = float(env["SIGNOFF_VDD"])
        self.directory = directory
        self.common_mode_v = common_mode_v
        self.swing_v = swing_v
        self.session = None
        self.runs = 0
        self.clock_s = {}
        self.lag_s = {}

    def simulate(self, starts):
        waves = instant_waves(starts, self.swing_v)
        if self.session is None:
            path = self.directory / "instant.sp"
            path.write_text(instant_deck(self.env, self.common_mode_v, starts, self.swing_v))
            self.session = self.aperture.Session(path, self.directory / "instant.log")
        raw = self.directory / f"instant{self.runs:02d}.raw"
        self.runs += 1
        if raw.exists():
            raw.unlink()
        vector = self.aperture.pwl_vector
        commands = []
        for name in ("a", "b"):
            commands += [f"alter @vd{name}p[pwl] = {vector(waves[name])}",
                         f"alter @vd{name}n[pwl] = {vector(waves[name])}"]
        self.session.run(commands + [f"tran 1p {INSTANT_RUN_S:.4e} 0 5p",
                                     f"write {raw.name} " + " ".join(INSTANT_SAVES), "destroy all"])
        if not raw.exists():
            raise BenchError(f"ngspice wrote no {raw.name}")
        data = rawfile.read_raw(raw)
        if data["time"][-1] < INSTANT_RUN_S * 0.999:
            raise BenchError(f"{raw.name} stops short of {INSTANT_RUN_S * 1e9:.1f} ns")
        return data

    def crossings(self, data, name, start_s):
        """The trial's clock crossing and its data's crossing at the slicer's pins."""
        clock, edge = INSTANT_TRIALS[name]
        time_s = data["time"]
        t0 = source_edge_s(name)
        clock_s = aperture.mid_supply_crossing_s(time_s, data[f"v({clock})"], self.vdd, t0, t0 + 0.6e-9)
        pins = data[f"v(p{name[0]})"] - data[f"v(n{name[0]})"]
        direction = "rising" if name.endswith("rise") else "falling"
        crossing = aperture.crossing_s(time_s, pins, 0.0, direction, start_s - 20e-12, start_s + 0.3e-9,
                                       name=f"slicer {name[0].upper()}'s pins ({name})")
        return clock_s, crossing

    def trial(self, data, name, start_s):
        """(decision, delay of the data's crossing at the pins from the clock's crossing)."""
        clock_s, crossing = self.crossings(data, name, start_s)
        one = aperture.decision(data["time"], data[f"v(q{name[0]})"], self.vdd, clock_s + INSTANT_READ_AFTER_S)
        return one, crossing - clock_s

    def calibrate(self):
        """Each trial's clock crossing and the lag from a step's start to its crossing at the pins."""
        starts = {name: source_edge_s(name) for name in INSTANT_TRIALS}
        data = self.simulate(starts)
        for name in INSTANT_TRIALS:
            self.clock_s[name], crossing = self.crossings(data, name, starts[name])
            self.lag_s[name] = crossing - starts[name]

    def decide(self, delays):
        starts = {name: self.clock_s[name] + delays[name] - self.lag_s[name] for name in INSTANT_TRIALS}
        data = self.simulate(starts)
        return {name: self.trial(data, name, starts[name]) for name in INSTANT_TRIALS}

    def close(self):
        if self.session:
            self.session.close()


def sampling_instants_s(env, directory, common_mode_v, swing_v):
    """Slicer A's and B's sampling instants after their clocks' crossings, and the search's CPU."""
    search = InstantSearch(env, directory, common_mode_v, swing_v)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        search.calibrate()
        brackets = {name: INSTANT_BRACKET_S for name in INSTANT_TRIALS}
        flips = aperture.bisect_flips(search.decide, brackets, INSTANT_STEPS)
    except search.aperture.bench.LaneError as error:
        raise BenchError(f"sampling-instant search: {error}") from error
    finally:
        search.close()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = {name: (flip.early_result + flip.late_result) / 2 for name, flip in flips.items()}
    instants = {name: aperture.sampling_instant_s(measured[f"{name}_rise"], measured[f"{name}_fall"])
                for name in ("a", "b")}
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return instants, measured, cpu_s


# forwarded clock: front end to rx_c2c, then rx_dline and rx_ckbuf

def clock_receive_current(tx, channel_step, stop_s):
    """Current into the clock RGC for a 1 GHz clock from die A, first rising edge at 0.25 ns."""
    quarter = CLOCK_PERIOD_S / 4
    count = int(np.ceil(stop_s / quarter)) + 1
    symbols = [0.0] + [1.0 if (k - 1) % 4 < 2 else -1.0 for k in range(1, count)]
    samples = int(round(stop_s / link.FINE_STEP_S))
    drive = link.drive_waveform_a(symbols, tx["tx_current_a"], tx["tx_edge_s"] / 0.6, quarter, samples)
    impulse = np.diff(channel_step, prepend=0.0)
    current = np.convolve(drive, impulse)[:samples]
    time_s = np.arange(samples) * link.FINE_STEP_S
    keep = slice(0, samples, int(round(RESPONSE_STEP_S / link.FINE_STEP_S)))
    return time_s[keep], current[keep]


def clock_current_source(time_s, current_a):
    """The receive current as a B source, eight points a line.

    An I source's pwl puts a breakpoint on every point, 5 ps apart here, and ngspice cuts its
    step after each one, which gave the front deck about 11 700 timepoints. The B source's pwl
    is the same piecewise-linear current and sets no breakpoints, so the deck's step cap takes
    over from them.
    """
    points = [(0.0, 0.0)] + [(t, i) for t, i in zip(time_s, current_a) if t > 0]
    pairs = [f"{t:.6e}, {i:.6g}" for t, i in points]
    rows = [", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return ["Bclock 0 in i=pwl(time,"] + [f"+ {row}," for row in rows[:-1]] + [f"+ {rows[-1]})"]


def front_deck(env, clock_time_s, clock_current_a):
    """The forwarded clock from the RGC input to rx_c2c's output, loaded by rx_dline's input.

    The input is the receive current of a 1 GHz clock computed from the channel model. It
    starts from zero, the level the AC coupling settles to with a symmetric clock, so the
    coupling needs no settling time.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "forwarded-clock front end, RGC input to rx_c2c", parents=["rx_afe"])
    lines += bias_lines(vdd)
    lines += clock_current_source(clock_time_s, clock_current_a)
    lines += ["Xafe in c1p c1n vref nbias pbias vdd 0 rx_afe",
              "Xsdc2 c1p c1n c2p c2n nbias vdd vdd 0 rx_sdc2",
              "Xcoupling c2p c2n c3p c3n vdd 0 rx_acc",
              "Xla1 c3p c3n c4p c4n 0 vdd vdd 0 nbias vdd 0 rx_la_stage",
              "Xla2 c4p c4n c5p c5n 0 vdd vdd 0 nbias vdd 0 rx_la_stage",
              "Xc2c c5p c5n ck ckb vdd 0 rx_c2c",
              "* rx_dline's input: its first cell and its retiming clock",
              "Xload_cell ck n1 0 vdd 0 rx_dcell",
              "Xload_clock ck lck lckb vdd 0 rx_dclk"]
    lines += [CLOCK_TOLERANCE]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(ck)",
              f"tran 2p {FRONT_STOP_S:.6e} 0 {FRONT_STEP_S:.0e}", "wrdata front.txt v(ck)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing_times_s(time_s, value, level):
    above = value >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index]), ~above[index]


def front_delay_rising_s(time_s, clock_v, vdd):
    """Rising clock edge at die A's pad to the rising edge at rx_c2c's output, within one period.

    The front end is analog and shorter than a period at every corner, so its delay is the
    phase of its rising edges against die A's rising edges. The AC coupling of rx_acc and
    rx_c2c starts from the levels of zero input, and at ss_n40C_1v71 the phase still moves
    by 10 ps a period after 5 ns, so only edges after FRONT_SETTLE_S count.
    """
    edges_s, rising = crossing_times_s(time_s, clock_v, vdd / 2)
    late = edges_s[rising & (edges_s > FRONT_SETTLE_S)]
    if late.size < 3:
        raise BenchError("fewer than three rising edges at rx_c2c's output")
    phase = (late - CLOCK_FIRST_EDGE_S) % CLOCK_PERIOD_S
    if np.ptp(phase) > 10e-12:
        raise BenchError(f"rx_c2c's rising edges move by {np.ptp(phase) * 1e12:.1f} ps")
    return float(np.mean(phase))


def subckt_ports(name):
    text = (ROOT / "circuits" / f"{name}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M)
    if not match:
        raise BenchError(f"circuits/{name}.spice holds no {name}")
    return match.group(1).split()


def line_ports():
    text = (ROOT / "circuits" / "rx_dline.spice").read_text()
    match = re.search(r"^\.subckt\s+rx_dline\s+(.*)$", text, re.M)
    if not match:
        raise BenchError("circuits/rx_dline.spice holds no rx_dline")
    return match.group(1).split()


def line_structure():
    """The code bit of each switched cell of rx_dline, and of each select of its fine cells.

    Returns (cell_bits, fine_bits): one bit a rx_dcell, and for each rx_dfine the bit on each
    of its selects in port order. Both are read from the instances in circuits/rx_dline.spice.
    """
    text = (ROOT / "circuits" / "rx_dline.spice").read_text()
    fine_selects = sum(1 for port in subckt_ports("rx_dfine") if port.startswith("selb"))
    cell_bits, fine_bits = [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if fields[-1] == "rx_dcell":
            cell_bits.append(bit_of_select(fields[3]))
        elif fields[-1] == "rx_dfine":
            fine_bits.append([bit_of_select(net) for net in fields[3:3 + fine_selects]])
    if not cell_bits or not fine_bits:
        raise BenchError("rx_dline holds no rx_dcell or no rx_dfine")
    return cell_bits, fine_bits


def bit_of_select(net):
    match = re.fullmatch(r"qb(\d)", net)
    if not match:
        raise BenchError(f"rx_dline selects a cell with {net}, not a qb code latch output")
    return int(match.group(1))


def line_deck(env, code, stop_s):
    """rx_dline at one code with rx_ckbuf and its loads, driven by a clean 1 GHz clock.

    The code latches power up in no defined state and take a
    code only through the load strobe, so we start them from .ic at code 0, which their
    inputs also hold. This saves the strobe's three input periods.
    """
    vdd = float(env["SIGNOFF_VDD"])
    if not 0 <= code < 256:
        raise BenchError(f"line code {code} is outside 8 bits")
    if not {"load", "dly7"} <= set(line_ports()):
        raise BenchError("rx_dline has no load strobe or no dly7; this bench drives the 8-bit line")
    lines = header(env, f"rx_dline at code {code} with rx_ckbuf, first edge", parents=["rx_dline"])
    lines.append(".include kit_cells.spice")
    lines += [f"Vsup vdd 0 {vdd}", "Vload load 0 0"]
    lines += [f"Vdly{bit} dly{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(8)]
    first = CLOCK_FIRST_EDGE_S - EDGE_S / 2
    lines += driven("src", f"pulse(0 {vdd} {first:.4e} {EDGE_S} {EDGE_S} {CLOCK_PERIOD_S / 2 - EDGE_S:.4e} {CLOCK_PERIOD_S:.4e})")
    lines += ["Xline src out " + " ".join(f"dly{bit}" for bit in range(8)) + " load vdd 0 rx_dline",
              "Xbuffer out clk clkb vdd 0 rx_ckbuf",
              "* clock pins of slicer A on clk and slicer B on clkb, same devices as in rx_slicer",
              "XAn 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "XAp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58",
              "XBn 0 clkb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "XBp vdd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58",
              "* rx_deser's latches on clk and clkb, as the lane lumps them"] + deser_clock_load()
    conditions = [f"v(xline.q{bit})={vdd * ((code >> bit) & 1)} v(xline.qb{bit})={vdd * (1 - ((code >> bit) & 1))}"
                  for bit in range(8)]
    lines.append(".ic " + " ".join(conditions))
    lines += [CLOCK_TOLERANCE]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(src) v(clk)",
              f"tran 2p {stop_s:.6e} 0 10p", f"wrdata line_{code}.txt v(src) v(clk)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deser_clock_load():
    """rx_deser's latches on the clock pins, each group of one phase and one held bit an instance.

    The lane bench lumps all but the two input latches with m, half holding a one. Here the
    input latches, both open on clkb, hold a zero and a one too, so they join those groups.
    """
    on_clk, on_clkb = lane.DESER_LATCHES_OPEN_ON_CLK, lane.DESER_LATCHES_OPEN_ON_CLKB + 2
    groups = (("clk1", "vdd", "clk clkb", on_clk - on_clk // 2), ("clk0", "0", "clk clkb", on_clk // 2),
              ("clkb1", "vdd", "clkb clk", on_clkb - on_clkb // 2), ("clkb0", "0", "clkb clk", on_clkb // 2))
    return [f"Xdeser_{name} {bit} {pins} deser_{name} deser_{name}b vdd 0 cmos_latch m={count}"
            for name, bit, pins, count in groups]


def first_edge_delay_s(line, vdd):
    """First rising edge at clk against the first at the line input, a guide for the phase."""
    source_s, source_rising = crossing_times_s(line[:, 0], line[:, 1], vdd / 2)
    clock_s, clock_rising = crossing_times_s(line[:, 0], line[:, 2], vdd / 2)
    if not source_rising.any() or not clock_rising.any():
        raise BenchError("no rising edge at the line input or at clk")
    return float(clock_s[clock_rising][0] - source_s[source_rising][0])


def line_delay_rising_s(time_s, source_v, clock_v, vdd, near_s):
    """Rising edge at the line's input to the rising edge at clk, the candidate nearest near_s.

    The phase comes from the last two rising edges at clk, when the line carries a steady
    clock. Its first pulse can shrink on the way through a heavily loaded line, so the first
    edge is no measure.
    """
    source_s, source_rising = crossing_times_s(time_s, source_v, vdd / 2)
    clock_s, clock_rising = crossing_times_s(time_s, clock_v, vdd / 2)
    source_s = source_s[source_rising]
    clock_s = clock_s[clock_rising]
    if source_s.size < 2 or clock_s.size < 2:
        raise BenchError("too few rising edges at the line input or at clk")
    phase = (clock_s[-2:] - source_s[0]) % CLOCK_PERIOD_S
    if min(np.ptp(phase), CLOCK_PERIOD_S - np.ptp(phase)) > 5e-12:
        raise BenchError(f"the line's last two edges differ by {np.ptp(phase) * 1e12:.1f} ps")
    candidates = phase[-1] + CLOCK_PERIOD_S * np.arange(0, 32)
    return float(candidates[np.argmin(np.abs(candidates - near_s))])


def clock_high_s(time_s, clock_v, vdd):
    """High time of clk over its last full period, which sets where slicer B samples."""
    edges_s, rising = crossing_times_s(time_s, clock_v, vdd / 2)
    last_rise = np.flatnonzero(rising[:-1] & ~rising[1:])
    if last_rise.size == 0:
        raise BenchError("no full high phase at clk")
    index = last_rise[-1]
    return float(edges_s[index + 1] - edges_s[index])


def cell_chains():
    """Chains of the cell deck: a cell off and on, the fine cell with no select and each alone."""
    selects = sum(1 for port in subckt_ports("rx_dfine") if port.startswith("selb"))
    return [("off", "cell", None), ("on", "cell", True), ("fine", "fine", None)] + \
        [(f"fine{select}", "fine", select) for select in range(selects)]


def cell_deck(env):
    """One switched cell and the fine cell at each select, each third in a chain of real cells."""
    vdd = float(env["SIGNOFF_VDD"])
    selects = sum(1 for port in subckt_ports("rx_dfine") if port.startswith("selb"))
    lines = header(env, "rx_dcell and rx_dfine steps in chains of cells")
    lines.append(".include kit_cells.spice")
    lines += [f"Vsup vdd 0 {vdd}"]
    first = CLOCK_FIRST_EDGE_S - EDGE_S / 2
    lines += driven("src", f"pulse(0 {vdd} {first:.4e} {EDGE_S} {EDGE_S} {CLOCK_PERIOD_S / 2 - EDGE_S:.4e} {CLOCK_PERIOD_S:.4e})")
    for name, kind, select in cell_chains():
        lines += [f"X{name}1 src {name}1 vdd vdd 0 rx_dcell", f"X{name}2 {name}1 {name}2 vdd vdd 0 rx_dcell"]
        if kind == "cell":
            lines.append(f"X{name}3 {name}2 {name}3 {'0' if select else 'vdd'} vdd 0 rx_dcell")
        else:
            nets = " ".join("0" if index == select else "vdd" for index in range(selects))
            lines.append(f"X{name}3 {name}2 {name}3 {nets} vdd 0 rx_dfine")
        lines.append(f"X{name}4 {name}3 {name}4 vdd vdd 0 rx_dcell")
    saves = " ".join(f"v({name}2) v({name}3)" for name, _, _ in cell_chains())
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {saves}",
              f"tran 2p {CELL_STOP_S:.6e} 0 10p", f"wrdata cells.txt {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_delay_s(time_s, input_v, output_v, vdd):
    """Mean delay of one cell over its first two edges, one of each sense, inverting or not."""
    input_s, _ = crossing_times_s(time_s, input_v, vdd / 2)
    output_s, _ = crossing_times_s(time_s, output_v, vdd / 2)
    if input_s.size < 2 or output_s.size < 2:
        raise BenchError("a cell chain did not pass its first two edges")
    delays = output_s[:2] - input_s[:2]
    if np.any(delays <= 0) or np.any(delays >= CLOCK_PERIOD_S / 2):
        raise BenchError(f"a cell chain shows delays of {delays * 1e12} ps")
    return float(np.mean(delays))


def cell_steps_s(runner, vdd):
    """Delay of a cell that is off, what switching it on adds, and what each fine select adds."""
    chains = cell_chains()
    names, data = runner.table("cells.txt", 1 + 2 * len(chains))
    delays = {}
    for index, (name, _, _) in enumerate(chains):
        delays[name] = cell_delay_s(data[:, 0], data[:, 1 + 2 * index], data[:, 2 + 2 * index], vdd)
    steps = {"off": delays["off"], "cell": delays["on"] - delays["off"]}
    steps["fine"] = [delays[name] - delays["fine"] for name, kind, select in chains if select is not None
                     and kind == "fine"]
    if steps["off"] <= 0 or steps["cell"] <= 0 or any(step <= 0 for step in steps["fine"]):
        raise BenchError(f"a delay cell step is not positive: {steps}")
    return steps


def unscaled_line_s(steps, structure, code):
    """Delay that a code adds to code 0, summed from the cell and fine steps of the chain deck."""
    cell_bits, fine_bits = structure
    added = sum(steps["cell"] for bit in cell_bits if (code >> bit) & 1)
    for selects in fine_bits:
        added += sum(step for step, bit in zip(steps["fine"], selects) if (code >> bit) & 1)
    return added


def line_table_s(line_first_s, line_last_s, steps, structure, codes, last_code=255):
    """Line delay at each code, from the whole line at code 0 and its top code and the cells' own steps.

    Each bit switches its own set of identical cells, so the line's delay is the sum of their
    steps. The steps measured in a short chain are scaled together so that the top code meets
    the whole line's own figure, which takes in the cells' real load inside the line.
    """
    scale = (line_last_s - line_first_s) / unscaled_line_s(steps, structure, last_code)
    if not 0.5 < scale < 2:
        raise BenchError(f"the line's range is {scale:.2f} times the sum of its cell steps")
    return [line_first_s + scale * unscaled_line_s(steps, structure, code) for code in codes], scale


# wake of 16 lanes on one bias_gen a die

def wake_deck(env, common_mode_v):
    """Both dies' bias_gen with one lane's blocks and fifteen more lumped, then a wake.

    ngspice's m does not reach the kit resistors inside our cells, so the other fifteen lanes
    are kit devices with m=15 at the nodes that move at wake: tail mirrors, their switches,
    the pairs above them and the kick dummies beside them, and die A's bias filters with their
    decoupling, mirrors and dummies. Die B's tails and die A's drivers all turn on at
    WAKE_STEP_S, the worst case, because the logic restores tx_en and rx_en together.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "wake of sixteen lanes: bias_gen with the lumped lane load", parents=["rx_afe", "rx_la"])
    wake = pwl_text([(0, 0), (WAKE_STEP_S, 0), (WAKE_STEP_S + EDGE_S, vdd)])
    lines += [f"Vsup vdd 0 {vdd}", "Vpd pd 0 0", f"Vterm vterm 0 {TERMINATION_V}",
              f"Ven en_ideal 0 {wake}", "Ren en_ideal en 1k", f"Vcm cm_lanes 0 {common_mode_v}"]

    # die B, one lane of blocks
    lines += ["Xbias_b pd nbias pbias vref vdd 0 bias_gen",
              "Iin 0 in 100u",
              "Xafe in s1p s1n vref nbias pbias vdd 0 rx_afe",
              "Xsdc2 s1p s1n s2p s2n nbias en vdd 0 rx_sdc2",
              "Xla s2p s2n lap lan 0 vdd en 0 nbias vdd 0 rx_la"]

    # die B, fifteen more lanes lumped
    lines += ["* rx_sdc2 and three LA stages at gain code 2: 96 tail units, 48 switch units and 24 pair units a lane",
              "XTn sink nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1440 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XSn tail en sink 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=720 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XPn vdd cm_lanes tail 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=360 ad=0.87 as=0.87 pd=6.58 ps=6.58",
              "* the 18 tail units a lane that gain code 2 leaves off",
              "XTo vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=270 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "* front ends and clock paths, always on, as mirror gates",
              "XLN vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2400 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XLP 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=960 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "* kick dummies of rx_sdc2 and of the two segments a stage that gain code 2 switches",
              "XKs enb_b nbias enb_b 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=15 ad=2.9 as=2.9 pd=20.58 ps=20.58",
              "XKa enb_b nbias enb_b 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=90 ad=1.45 as=1.45 pd=10.58 ps=10.58",
              "* the third segment's dummies, off at gain code 2",
              "XKo vdd nbias vdd 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=45 ad=0.725 as=0.725 pd=5.58 ps=5.58",
              "Renb_b enb_ideal enb_b 1k"]

    # die A, one driver
    lines += ["Xbias_a pd nbias_a pbias_a vref_a vdd 0 bias_gen",
              f"Vdin din 0 {vdd}", "Vdinb dinb 0 0",
              "Xdrv din dinb en nbias_a pbias_a pad_sense vdd 0 tx_drv",
              "Rline pad vterm 50"]

    # die A, fifteen more drivers lumped behind their own bias filters
    lines += ["XRFn nbias_a nlocal 0 sky130_fd_pr__res_high_po_0p35 l=1.33",
              "XRFp pbias_a plocal 0 sky130_fd_pr__res_high_po_0p35 l=1.33",
              "XCn 0 nlocal 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 m=15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
              "XCp vdd plocal vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 m=15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
              "XMn nsink nlocal 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=315 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XMp psource plocal vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=315 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "XSn_a vdd en nsink 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=60 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XSp_a lines enb_a psource vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=60 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "XKn_a enb_a nlocal enb_a 0 sky130_fd_pr__nfet_01v8 w=9 l=0.5 m=15 ad=2.61 as=2.61 pd=18.58 ps=18.58",
              "XKp_a en plocal en vdd sky130_fd_pr__pfet_01v8 w=19.5 l=0.5 m=15 ad=5.655 as=5.655 pd=39.58 ps=39.58",
              f"Venb enb_ideal 0 {pwl_text([(0, vdd), (WAKE_STEP_S, vdd), (WAKE_STEP_S + EDGE_S, 0)])}",
              "Renb enb_ideal enb_a 1k",
              "Rlines lines vterm 3.33"]
    lines.append("Vsense pad_sense pad 0")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(lap) v(lan) i(vsense) v(nbias) v(pbias) v(nbias_a) v(pbias_a)",
              f"tran 0.1n {WAKE_STOP_S} 0 1n",
              "let vla = v(lap) - v(lan)",
              "wrdata wake.txt vla i(vsense) v(nbias) v(pbias) v(nbias_a) v(pbias_a)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_time_s(time_s, value, start_s, band):
    """Time after start_s from which value stays within band of its final value."""
    final = value[-1]
    outside = np.flatnonzero((time_s >= start_s) & (np.abs(value - final) > band))
    if outside.size == 0:
        return 0.0
    settled_s = time_s[outside[-1] + 1] - start_s if outside[-1] + 1 < time_s.size else np.inf
    if settled_s > 0.8 * (time_s[-1] - start_s):
        raise BenchError("a wake signal was still moving in the last fifth of the run")
    return float(settled_s)


def wake_figures(runner):
    """Settling after the wake: the LA output and die A's pad current within WAKE_BAND of final.

    The bias lines themselves take longer to settle to 1 %, and are reported beside it.
    """
    names, data = runner.table("wake.txt", 7)
    time_s = data[:, 0]
    settles = {}
    for column, name in enumerate(names[1:], start=1):
        band = WAKE_BAND if column <= 2 else 0.01
        settles[name] = settle_time_s(time_s, data[:, column], WAKE_STEP_S, band * abs(data[-1, column]))
    return settles


# terminated pulse against the model (review R12)

def pulse_deck(env, tx):
    """One 0.5 mA bit into the padded channel with the real ends: the driver's capacitance at
    die A, rx_afe at die B, the neighbours' 10 kohm sources and 50 ohm far ends."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "terminated pulse of the channel into rx_afe", parents=["rx_afe"],
                   channel_files=["chan_section", "chan_10mm", "pad_esd"])
    lines += bias_lines(vdd)
    ramp = tx["tx_edge_s"] / 0.6
    flat = UI_S - ramp
    lines += [f"Vterm vterm 0 {TERMINATION_V}",
              f"Idrive vterm near pulse(0 {tx['tx_current_a']:.6e} 0 {ramp:.4e} {ramp:.4e} {flat:.4e} 1)",
              "Rdrive near vterm 10meg",
              f"Cdriver near 0 {tx['tx_capacitance_f']:.4e}",
              "Xchannel near far nb1_near nb1_far nb2_near nb2_far 0 chan_10mm",
              "Vsense far rx_in 0",
              "Xafe rx_in s1p s1n vref nbias pbias vdd 0 rx_afe",
              "Rnb1_source nb1_near vterm 10k", "Rnb2_source nb2_near vterm 10k",
              "Rnb1_far nb1_far vterm 50", "Rnb2_far nb2_far vterm 50"]
    for node in ("near", "far", "nb1_near", "nb1_far", "nb2_near", "nb2_far"):
        lines.append(f"Xpad_{node} {node} vdd 0 pad_esd")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save i(vsense)",
              f"tran 1p {PULSE_STOP_S:.4e} 0 5p", "wrdata pulse.txt i(vsense)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_pulse_a(tx, channel_step, time_s):
    """The model's receive current for the same bit, on the given times."""
    samples = channel_step.size
    drive = link.drive_waveform_a([1.0, 0.0], tx["tx_current_a"], tx["tx_edge_s"] / 0.6, UI_S, samples)
    current = np.convolve(drive, np.diff(channel_step, prepend=0.0))[:samples]
    return np.interp(time_s, np.arange(samples) * link.FINE_STEP_S, current)


def pulse_error_pct(runner, tx, channel_step):
    """Largest difference between the model's receive current and ngspice's, in percent of the
    transistor pulse's peak, over the whole run."""
    names, data = runner.table("pulse.txt", 2)
    time_s, measured = data[:, 0], data[:, 1]
    if time_s[-1] < PULSE_STOP_S * 0.999:
        raise BenchError("the pulse run stopped early")
    baseline = measured[0]
    measured = measured - baseline
    modelled = model_pulse_a(tx, channel_step, time_s)
    peak = np.max(np.abs(measured))
    if not peak > 0:
        raise BenchError("the pulse run shows no pulse")
    return float(100 * np.max(np.abs(modelled - measured)) / peak), float(100 * np.sqrt(np.mean((modelled - measured) ** 2)) / peak)


# fit

def rounded(values, digits=6):
    return [float(f"{value:.{digits}g}") for value in np.asarray(values, dtype=float)]


def offset_sigma_v(corner):
    """Stated offset sigma of the corner's process group, from the corner's name."""
    process = corner.split("_")[0]
    if process not in OFFSET_SIGMA_V:
        raise BenchError(f"no offset sigma is stated for corner {corner}")
    return OFFSET_SIGMA_V[process]


def fit_corner(env, directory):
    """Run every block deck at this corner and fit the link parameters from them."""
    vdd = float(env["SIGNOFF_VDD"])
    sources = sources_label(*netlist_sources(env["SIGNOFF_NETLIST"]))
    runner = Runner(directory)
    (directory / ".spiceinit").write_text("set num_threads=1\n")
    (directory / "kit_cells.spice").write_text(kit_cells_text())
    figures = {}

    # transmitter
    tx = runner.run("tx", tx_deck(env), ["tx_current_a", "tx_edge_s", "tx_launch_s", "tx_capacitance_f"])
    figures.update(tx)
    runner.run("launch", launch_deck(env))
    _, launch = runner.table("launch.txt", 3)
    skew_s = launch_skew_s(launch[:, 0], launch[:, 1], launch[:, 2])

    # channel and receive chain
    runner.run("channel", channel_deck(env))
    network = channel_network(runner)
    receive = runner.run("receive", receive_deck(env), ["la_common_mode_v", "la_zero_a"])
    figures.update(receive)
    receive_ac = channel_measure.read_ac(directory / "receive_ac.txt", CHANNEL_POINTS)
    _, transfer = runner.table("la_transfer.txt", 2)
    la_input_a, la_output_v = thinned_transfer(transfer[:, 0], transfer[:, 1])
    responses = receive_responses(tx, network, receive_ac)
    time_s = np.arange(responses["steps"][0].size) * RESPONSE_STEP_S
    data_delay_s = channel.delay_at_half_s(time_s, responses["steps"][0])
    rin = responses["rin"]
    figures["rin_ohm_1ghz"] = float(channel_measure.value_at(responses["frequency"], rin, 1e9).real)

    # forwarded clock: front end, line at both ends of its range, cell steps
    clock_time_s, clock_current = clock_receive_current(tx, responses["channel_step"], FRONT_STOP_S)
    runner.run("front", front_deck(env, clock_time_s, clock_current))
    _, front = runner.table("front.txt", 2)
    front_s = front_delay_rising_s(front[:, 0], front[:, 1], vdd)
    structure = line_structure()
    runner.run("cells", cell_deck(env))
    steps = cell_steps_s(runner, vdd)
    line_s = {}
    stop_s = (len(structure[0]) + len(structure[1]) + 2) * steps["off"] * 1.3 + 3 * CLOCK_PERIOD_S
    runner.run("line_0", line_deck(env, 0, stop_s))
    _, line = runner.table("line_0.txt", 3)
    line_s[0] = line_delay_rising_s(line[:, 0], line[:, 1], line[:, 2], vdd, first_edge_delay_s(line, vdd))
    high_s = {0: clock_high_s(line[:, 0], line[:, 2], vdd)}
    top = None
    for code in LINE_TOP_CODES:
        near_s = line_s[0] + LINE_CHAIN_RATIO * unscaled_line_s(steps, structure, code)
        runner.run(f"line_{code}", line_deck(env, code, near_s + 4.5 * CLOCK_PERIOD_S))
        _, line = runner.table(f"line_{code}.txt", 3)
        try:
            line_s[code] = line_delay_rising_s(line[:, 0], line[:, 1], line[:, 2], vdd, near_s)
            high_s[code] = clock_high_s(line[:, 0], line[:, 2], vdd)
        except BenchError as error:
            print(f"rx_dline at code {code}: {error}; the next lower code is tried")
            continue
        top = code
        break
    if top is None:
        raise BenchError(f"rx_dline passes no clock at codes {LINE_TOP_CODES}")
    codes = list(range(top + 1))
    table_s, scale = line_table_s(line_s[0], line_s[top], steps, structure, codes, top)
    # The clock path counts from half a UI after die A's data edge, so die A's skew is in it.
    delay_s = [skew_s + front_s + value for value in table_s]
    figures.update({"launch_skew_s": skew_s, "front_delay_s": front_s, "line_code0_s": line_s[0],
                    "line_top_code": top, "line_top_s": line_s[top], "cell_step_s": steps["cell"], "line_scale": scale,
                    "clock_high_code0_s": high_s[0], "clock_high_top_s": high_s[top]})

    # slicer
    runner.run("slicer", slicer_deck(env, receive["la_common_mode_v"]))
    slicer = slicer_figures(runner, vdd)
    figures.update(slicer)
    swing_v = float(np.max(np.abs(la_output_v)))
    instants, flips, runner.cpu_s["instant"] = sampling_instants_s(env, directory, receive["la_common_mode_v"],
                                                                   swing_v)
    figures.update({f"instant_{name}_s": value for name, value in instants.items()})
    figures.update({f"instant_{name}_flip_s": value for name, value in flips.items()})

    # wake
    runner.run("wake", wake_deck(env, receive["la_common_mode_v"]))
    settles = wake_figures(runner)
    settle_s = max(settles["vla"], settles["i(vsense)"])
    figures["wake_settle_s"] = settle_s
    figures["bias_settle_1pct_s"] = max(value for name, value in settles.items() if name.startswith("v("))

    # terminated pulse against ngspice
    runner.run("pulse", pulse_deck(env, tx))
    figures["pulse_error_pct"], figures["pulse_rms_error_pct"] = pulse_error_pct(runner, tx, responses["channel_step"])

    # A linear ramp spends 0.6 of its time between 20 and 80 %. The clock path is run at 1 GHz
    # only, and its delay at 500 MHz is taken as equal.
    parameters = link.LinkParameters(
        corner=env["SIGNOFF_CORNER"],
        run=f"model bench at {env['SIGNOFF_CORNER']}, {sources}, block decks in {directory.name}",
        tx_current_a=tx["tx_current_a"], tx_ramp_s=tx["tx_edge_s"] / 0.6,
        tx_capacitance_f=tx["tx_capacitance_f"],
        response_step_s=RESPONSE_STEP_S,
        victim_step=rounded(responses["steps"][0]),
        neighbour_steps=[rounded(step) for step in responses["steps"][1:]],
        la_input_a=rounded(la_input_a), la_output_v=rounded(la_output_v),
        rin_ohm_1ghz=figures["rin_ohm_1ghz"],
        trim_step_v=slicer["trim_step_v"], slicer_offset_v=slicer["slicer_offset_v"],
        delay_codes=codes, delay_s=rounded(delay_s, 7), clock_top_code=top,
        clock_high_codes=[0, top], clock_high_s=[high_s[0], high_s[top]],
        delay_source=f"8-bit rx_dline: whole line at codes 0 and {top}, one cell and each fine select in a chain",
        clock_path_delay_full_s=delay_s[0], clock_path_delay_half_s=delay_s[0],
        data_path_delay_s=data_delay_s,
        sampling_instant_a_s=instants["a"], sampling_instant_b_s=instants["b"],
        settle_s=settle_s,
        offset_sigma_v=offset_sigma_v(env["SIGNOFF_CORNER"]),
        notes={name: float(value) for name, value in figures.items()},
    )
    return parameters, figures, runner.cpu_s


# lanes, training, margin and the model's eye

def lane_setups(parameters):
    """Sixteen lanes: lane 0 carries the transistor slicer's own offset and no skew, the others
    have skews spread evenly over 2 UI at 2 Gb/s and offsets drawn with the stated spread."""
    generator = np.random.default_rng(SEED)
    own_mv = parameters.slicer_offset_v * 1e3
    lanes = [{"skew_ps": 0.0, "offset_a_mv": own_mv, "offset_b_mv": own_mv, "seed": SEED}]
    skews_ps = np.linspace(-UI_S, UI_S, LANES - 1) * 1e12
    offsets_mv = generator.normal(0.0, parameters.offset_sigma_v * 1e3, size=(LANES - 1, 2))
    for lane in range(1, LANES):
        lanes.append({"skew_ps": float(skews_ps[lane - 1]),
                      "offset_a_mv": float(offsets_mv[lane - 1, 0]),
                      "offset_b_mv": float(offsets_mv[lane - 1, 1]), "seed": SEED + lane})
    return lanes


def train(parameters_path, lanes_path, directory):
    """Training and wake of span_ctrl on sixteen model lanes, through the logic's own entry."""
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    try:
        from training import run_training
    except ImportError as error:
        raise BenchError(f"the logic's training entry is missing: {error}") from error
    result = run_training(str(parameters_path), str(lanes_path), str(directory))
    missing = [key for key in TRAINING_KEYS if key not in result]
    if missing:
        raise BenchError(f"run_training returned no {', '.join(missing)}")
    return result


def patterns(bits):
    """PRBS7 for the victim and its two neighbours, each from its own seed."""
    victim = prbs.prbs7(bits)
    neighbours = [prbs.prbs7(bits, seed=seed) for seed in NEIGHBOUR_SEEDS]
    return victim, neighbours


def model_eye(parameters):
    """Eye of the model's LA output over two PRBS7 periods after one to settle, by measure.eye."""
    victim, neighbours = patterns(3 * prbs.PRBS7_PERIOD)
    time_s, v_diff = link.la_output_waveform(parameters, victim, neighbours)
    start_s = prbs.PRBS7_PERIOD * UI_S
    stop_s = time_s[-1] - UI_S
    opening = eye.eye_opening(time_s, v_diff, UI_S, start_s, stop_s)
    centre_bits = eye.expected_centre_bits(time_s, v_diff, UI_S, opening, victim[:prbs.PRBS7_PERIOD])
    return eye.eye_opening(time_s, v_diff, UI_S, start_s, stop_s, bits=centre_bits), (time_s, v_diff)


def sampling_errors_ui(parameters, code, opening, half_rate=False):
    """Signed distance of slicer A's and slicer B's sampling instants from the model eye's centre,
    in UI, positive late, at a delay code. The model lane's first instant of slicer A lies half
    a UI after die A's quadrature edge (model.link.LinkLane._sample_times_s)."""
    ui = link.ui_s(half_rate)
    instant_a, lag = link.sampling_times_s(parameters, code, half_rate)
    phases = [((0.5 * ui + instant) / ui) % 1.0 for instant in (instant_a, instant_a + lag)]
    return tuple(timing.sampling_offset_ui(phase, opening.centre_s, ui) for phase in phases)


def timing_margin(parameters):
    """Bathtub at 2 Gb/s with the residual offset of a trim, half a step."""
    victim, neighbours = patterns(prbs.PRBS7_PERIOD)
    return margin.bathtub(parameters, victim, neighbours, offset_v=abs(parameters.trim_step_v) / 2,
                          jitter_rms_s=MARGIN_JITTER_S)


def margin_assumptions(parameters, corner):
    """Errors of the trained instants, in UI: slicer B's duty error, and for both slicers half the
    largest delay step at 2 Gb/s and the phase error that the sampling rows allow."""
    steps_s = np.diff(np.asarray(parameters.delay_s[:128], dtype=float))
    return {"duty_ui": DUTY_SIGMA_S.get(corner, DUTY_SIGMA_OTHER_S) / UI_S,
            "half_step_ui": float(steps_s.max()) / 2 / UI_S,
            "phase_ui": PHASE_ERROR_UI}


def trained_margin_ui(tub, errors_ui, assumed):
    """Margin at the trained instants: each slicer at its distance from the eye centre (0.5 UI on
    the bathtub's axis), slicer B moved by the duty error of the worse sign, and both guarded by
    half a delay step and the allowed phase error."""
    guard_ui = assumed["half_step_ui"] + assumed["phase_ui"]
    a_ui, b_ui = (0.5 + error for error in errors_ui)
    return min(margin.margin_at_instants_ui(tub, [a_ui, b_ui + sign * assumed["duty_ui"]], guard_ui)
               for sign in (-1, 1))


def plain(value):
    """JSON form of the numpy values that a training result may hold."""
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON")


def run_model(env, directory):
    """Everything the model bench measures at this corner, also used by the lane bench."""
    parameters, figures, cpu_s = fit_corner(env, directory)
    parameters_path = directory / "link_parameters.json"
    parameters.to_json(parameters_path)
    lanes = lane_setups(parameters)
    lanes_path = directory / "lanes.json"
    lanes_path.write_text(json.dumps(lanes, indent=1) + "\n")

    opening, waveform = model_eye(parameters)
    tub = timing_margin(parameters)
    np.savez_compressed(directory / "model_la_output.npz", time_s=waveform[0], v_diff=waveform[1], ui_s=UI_S)

    before = resource.getrusage(resource.RUSAGE_SELF)
    training = train(parameters_path, lanes_path, directory / "training")
    after = resource.getrusage(resource.RUSAGE_SELF)
    cpu_s["training"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime) + \
        float(training.get("cpu_s") or 0.0)
    (directory / "training.json").write_text(json.dumps(training, indent=1, default=plain) + "\n")
    errors = sampling_errors_ui(parameters, int(training["lanes"][0]["dly_full"]), opening)
    assumed = margin_assumptions(parameters, env["SIGNOFF_CORNER"])
    margin_ui = trained_margin_ui(tub, errors, assumed)
    np.savez_compressed(directory / "bathtub.npz", phase_ui=tub.phase_ui, error_rate=tub.error_rate,
                        width_ui=tub.margin_ui, jitter_rms_s=tub.jitter_rms_s, noise_rms_v=tub.noise_rms_v,
                        margin_ui=margin_ui, instants_ui=0.5 + np.asarray(errors), duty_ui=assumed["duty_ui"],
                        guard_ui=assumed["half_step_ui"] + assumed["phase_ui"])
    return {"parameters": parameters, "figures": figures, "cpu_s": cpu_s, "lanes": lanes,
            "eye": opening, "bathtub": tub, "training": training, "sampling_errors_ui": errors,
            "margin_ui": margin_ui, "margin_assumed": assumed}


def print_figures(result):
    parameters, figures, training = result["parameters"], result["figures"], result["training"]
    lane0 = training["lanes"][0]
    print(f"block figures ({parameters.run}): tx {figures['tx_current_a'] * 1e3:.3f} mA, "
          f"edge {figures['tx_edge_s'] * 1e12:.1f} ps, {figures['tx_capacitance_f'] * 1e15:.1f} fF; "
          f"Rin {figures['rin_ohm_1ghz']:.1f} ohm at 1 GHz; trim step {parameters.trim_step_v * 1e3:.3f} mV, "
          f"own offset {parameters.slicer_offset_v * 1e3:+.2f} mV; clock path {parameters.delay_s[0] * 1e9:.3f} "
          f"to {parameters.delay_s[-1] * 1e9:.3f} ns over codes 0 to {parameters.clock_top_code}, clk high "
          f"{parameters.clock_high_s[0] * 1e12:.0f} to {parameters.clock_high_s[-1] * 1e12:.0f} ps; data path "
          f"{parameters.data_path_delay_s * 1e12:.0f} ps; die A's clock {figures['launch_skew_s'] * 1e12:+.1f} ps from "
          f"quadrature; wake settles in {figures['wake_settle_s'] * 1e9:.0f} ns, "
          f"bias lines to 1 % in {figures['bias_settle_1pct_s'] * 1e9:.0f} ns")
    if parameters.clock_top_code < 255:
        print(f"rx_dline passes no clock above code {parameters.clock_top_code} at this corner; "
              f"the model lane returns random words there")
    print(f"assumed: random jitter {result['bathtub'].jitter_rms_s * 1e12:.1f} ps rms, noise "
          f"{result['bathtub'].noise_rms_v * 1e3:.2f} mV rms at the slicer, residual offset "
          f"{result['bathtub'].offset_v * 1e3:.2f} mV, offset spread {parameters.offset_sigma_v * 1e3:.1f} mV rms; "
          f"statistical bathtub over PRBS7 with both neighbours")
    print(f"lane 0 codes: trim_a {lane0['trim_a']:+d} (code {lane0['trim_a_code']}), trim_b {lane0['trim_b']:+d} "
          f"(code {lane0['trim_b_code']}), dly_full {lane0['dly_full']}, dly_half {lane0['dly_half']}, "
          f"la_gain {lane0['la_gain']}")
    print(f"slicer sampling instants after their clocks' crossings: A {parameters.sampling_instant_a_s * 1e12:+.1f} ps, "
          f"B {parameters.sampling_instant_b_s * 1e12:+.1f} ps (flips: " +
          ", ".join(f"{name} {figures[f'instant_{name}_flip_s'] * 1e12:+.1f}" for name in INSTANT_TRIALS) +
          " ps); lane 0 at dly_full samples " +
          ", ".join(f"{name} {value:+.3f} UI" for name, value in zip("AB", result["sampling_errors_ui"])) +
          " from the model eye's centre")
    print(f"training_failures = {training['training_failures']}")
    for rate in ("full", "half"):
        cycles = training[f"wake_{rate}_cycles"]
        print(f"wake_{rate}_cycles = {cycles}" if cycles is not None else
              f"wake at {rate} rate: the link never came back")
    assumed = result["margin_assumed"]
    print(f"margin at the trained instants: lane 0's slicers at {result['sampling_errors_ui'][0]:+.3f} and "
          f"{result['sampling_errors_ui'][1]:+.3f} UI from the eye centre, slicer B moved by a duty error of "
          f"{assumed['duty_ui']:.3f} UI either way, both by half the largest delay step ({assumed['half_step_ui']:.3f} "
          f"UI) and the phase error that the lane's sampling rows allow ({assumed['phase_ui']:.3f} UI)")
    print(f"margin_1e12_ui = {result['margin_ui']:.4f}")
    print(f"eye_width_1e12_ui = {result['bathtub'].margin_ui:.4f}")
    print(f"wake_settle_ns = {figures['wake_settle_s'] * 1e9:.1f}")
    print(f"pulse_error_pct = {figures['pulse_error_pct']:.2f}")
    print(f"model_eye_width_ui = {result['eye'].width_ui:.4f}")
    print(f"sampling_instant_a_ps = {parameters.sampling_instant_a_s * 1e12:.2f}")
    print(f"sampling_instant_b_ps = {parameters.sampling_instant_b_s * 1e12:.2f}")
    print(f"jitter_rms_ps = {result['bathtub'].jitter_rms_s * 1e12:.2f}")
    print(f"noise_rms_mv = {result['bathtub'].noise_rms_v * 1e3:.3f}")
    for name in ("trim_a", "trim_b", "dly_full", "dly_half", "la_gain"):
        print(f"{name} = {lane0[name]}")
    print("cpu seconds: " + ", ".join(f"{name} {value:.1f}" for name, value in result["cpu_s"].items()) +
          f", total {sum(result['cpu_s'].values()):.1f}")


def main():
    env = environment()
    directory = pathlib.Path(env["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    result = run_model(env, directory)
    print_figures(result)
    if result["training"]["wake_full_cycles"] is None or result["training"]["wake_half_cycles"] is None:
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, FileNotFoundError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
