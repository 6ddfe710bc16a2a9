"""The model's fit of rx_dline with rx_ckbuf: the whole line at code 0 and at its top code, the
delay cells' own steps, and the line's delay table over every code."""

import re

import numpy as np

from decks import (CLOCK_FIRST_EDGE_S, CLOCK_PERIOD_S, CLOCK_TOLERANCE, DESER_LATCHES_OPEN_ON_CLK,
                   DESER_LATCHES_OPEN_ON_CLKB, EDGE_S, ROOT, BenchError, block_driven, crossing_times_s, header,
                   subckt_ports)

# delay line
LINE_TOP_CODES = (255, 224, 192, 160, 128)
# A cell inside the line is about 1.15 times slower than in the short chain at every corner
# we ran, which is enough to pick the right period when we look for the top code's edges.
LINE_CHAIN_RATIO = 1.15
CELL_STOP_S = 2.5e-9
# Step cap of the line and cell decks, as of the lane's clock deck. The step cap, not reltol,
# sets how late a chain of inverters comes out: a 25 ps cap put the lane's slicer clock 68 ps
# late against 5 ps at ss_n40C_1v71 (benches/lane_clock.py).
LINE_STEP_S = 5e-12


# rx_dline and rx_ckbuf on a clean 1 GHz clock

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
    lines += block_driven("src", f"pulse(0 {vdd} {first:.4e} {EDGE_S} {EDGE_S} {CLOCK_PERIOD_S / 2 - EDGE_S:.4e} {CLOCK_PERIOD_S:.4e})")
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
              f"tran 2p {stop_s:.6e} 0 {LINE_STEP_S:.0e}", f"wrdata line_{code}.txt v(src) v(clk)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deser_clock_load():
    """rx_deser's latches on the clock pins, each group of one phase and one held bit an instance.

    The lane bench lumps all but the two input latches with m, half holding a one. Here the
    input latches, both open on clkb, hold a zero and a one too, so they join those groups.
    """
    on_clk, on_clkb = DESER_LATCHES_OPEN_ON_CLK, DESER_LATCHES_OPEN_ON_CLKB + 2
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
    lines += block_driven("src", f"pulse(0 {vdd} {first:.4e} {EDGE_S} {EDGE_S} {CLOCK_PERIOD_S / 2 - EDGE_S:.4e} {CLOCK_PERIOD_S:.4e})")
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
              f"tran 2p {CELL_STOP_S:.6e} 0 {LINE_STEP_S:.0e}", f"wrdata cells.txt {saves}", ".endc", ".end"]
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



# the line's fit

def line_delays(env, runner):
    """rx_dline's delay at every code up to its top code, and clk's high time at both ends.

    The whole line runs at code 0 and at the first of LINE_TOP_CODES at which it passes a
    steady clock, its top code; the codes between take the cells' own steps, scaled to meet
    the whole line's range (line_table_s). Returns the codes, their delays from the line's
    input to clk, and the figures they come from.
    """
    vdd = float(env["SIGNOFF_VDD"])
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
    return {"codes": codes, "table_s": table_s, "scale": scale, "top": top, "line_s": line_s, "high_s": high_s,
            "steps": steps}
