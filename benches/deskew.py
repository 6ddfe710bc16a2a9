#!/usr/bin/env python3
"""rx_dline between rx_c2c and rx_ckbuf: delay table over every code, and the shortest clock pulse."""

import os
import pathlib
import re
import resource
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import delay, rawfile  # noqa: E402

LINE = ROOT / "circuits" / "rx_dline.spice"
DELAY_PATH_CELLS = ("rx_dclk", "rx_dcell", "rx_dfine", "rx_dinv")
CODES_FULL = 128
CODES_HALF = 256
UI_FULL_S = 500e-12
UI_HALF_S = 1e-9
EDGE_S = 40e-12
CODE_RESISTANCE = "1k"
LA_RESISTANCE = "550"           # rx_la_stage's poly load, the clock's source impedance
LA_SWING_V = 0.5                # each LA output swings this far below vdd
CKBUF_LOAD = "80f"              # slicer, divider latches and wire on each rx_ckbuf output

# The source's rising edges sit at CLOCK_START_S + n periods.
CLOCK_START_S = 0.5e-9
HOLD_S = 13e-9                  # held codes, longer than the line's delay at ss, for whole edges
CODE_STEP_S = 2.4e-9            # table: one period of edges through every stage after settling
TABLE_SETTLE_S = 0.6e-9         # table: from a select change to a settled stage
STROBE_SETTLE_S = 0.6e-9        # events: from the latches opening to a settled stage
METHOD_TOLERANCE_S = 2e-12

# Code 0 is timed only after 12 ns of clock. The line's falling-edge delay still moves by 7 ps
# over the first 20 ns at ss_n40C_1v71, and a window from 4.5 ns failed the whole-edge check.
START_S = 12e-9

# A change into a multiple of 16 disturbs the pulses in flight, so that code is timed only once
# they have left the line. The wait grows with the code like the line's delay at ss_125C_1v71
# (5.6 ns at code 0, 8.6 ns at 255) with about 0.5 ns to spare, and the table checks it. Holds
# are whole periods, because a change at another phase of the clock moves single delays by up
# to 2 ps.
CARRY_WAIT_S = 6.2e-9
CARRY_WAIT_PER_CODE_S = 11e-12

TABLE_MAX_STEP = "10p"          # 20 ps scatters single delays by about 2 ps
EVENTS_MAX_STEP = "20p"         # enough for pulse widths
OUTPUT_SKEW_S = 100e-12         # latch outputs of one capture may cross this far apart
SKEW_STEP_S = 0.25e-9           # bit-to-bit skew of a skewed bus, 1.75 ns end to end

# every stage of the line inverts
INVERTING_CELLS = {"rx_dcell": True, "rx_dfine": True, "rx_dinv": True}


class DeskewError(RuntimeError):
    pass


@dataclass(frozen=True)
class Strobe:
    rise_s: float               # load rises
    fall_s: float
    change_s: float             # the code bits move to code
    code: int
    skewed: bool = False
    counted: bool = True        # pulses after a set-up jump are left out


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeskewError("run through signoff; missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


# Sources

def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


def steps_to_pwl(changes, initial, edge_s=EDGE_S):
    """A level that starts at initial and moves to each (time, value) with a real edge."""
    points = [(0.0, initial)]
    level = initial
    for t, value in changes:
        if value != level:
            points += [(t, level), (t + edge_s, value)]
            level = value
    return pwl(points)


def clock_edges(periods_s):
    """Rising-edge times of a clock whose period may change, one period a list entry."""
    periods_s = np.asarray(periods_s, dtype=float)
    return CLOCK_START_S + np.concatenate([[0.0], np.cumsum(periods_s[:-1])]), periods_s


def clock_source(rises_s, periods_s, vdd, invert=False):
    """One side of the LA output: a swing of LA_SWING_V below vdd with real edges.

    Both sides start at the middle of the swing, so the operating point puts rx_c2c's
    AC-coupled inputs where the running clock keeps them. Started at one level, they take
    about 100 ns to settle at ss_n40C_1v71 and the line's delay drifts by several ps meanwhile.
    """
    high, low = vdd, vdd - LA_SWING_V
    if invert:
        high, low = low, high
    points = [(0.0, (high + low) / 2), (rises_s[0] - EDGE_S, (high + low) / 2)]
    for rise, period in zip(rises_s, periods_s):
        fall = rise + period / 2
        points += [(rise, low), (rise + EDGE_S, high), (fall, high), (fall + EDGE_S, low)]
    return pwl(points)


def strobe_sources(strobes, vdd):
    """Code bits and load behind their source resistance.

    The first code is there from the start. A skewed strobe moves bit b's change by
    SKEW_STEP_S * (b - 3.5), so the bus straddles the load edge.
    """
    text = ""
    for bit in range(8):
        start = vdd * ((strobes[0].code >> bit) & 1)
        changes = [(strobe.change_s + (SKEW_STEP_S * (bit - 3.5) if strobe.skewed else 0.0),
                    vdd * ((strobe.code >> bit) & 1)) for strobe in strobes[1:]]
        text += f"Vdly{bit} dly{bit}_ideal 0 {steps_to_pwl(changes, start)}\n"
        text += f"Rdly{bit} dly{bit}_ideal dly{bit} {CODE_RESISTANCE}\n"
    changes = []
    for strobe in strobes:
        changes += [(strobe.rise_s, vdd), (strobe.fall_s, 0.0)]
    text += f"Vload load_ideal 0 {steps_to_pwl(changes, 0.0)}\nRload load_ideal load {CODE_RESISTANCE}\n"
    return text


def select_sources(changes, vdd):
    """The line's active-low selects qb0..qb7 for a list of (time, code), the first at t = 0."""
    text = ""
    for bit in range(8):
        levels = [(t, vdd * (1 - ((code >> bit) & 1))) for t, code in changes]
        text += f"Vsel{bit} sel{bit}_ideal 0 {steps_to_pwl(levels[1:], levels[0][1])}\n"
        text += f"Rsel{bit} sel{bit}_ideal line_qb{bit} {CODE_RESISTANCE}\n"
    return text


# Decks

def delay_path():
    """rx_dline's clock and cell instances, taken from its netlist, and the chain they form.

    The input and output become ck and ckd, and every inner net gets the prefix line_, so the
    selects are line_qb0..line_qb7. Returns the instance text, the chain's nets from ck to ckd
    and whether each stage inverts.
    """
    text = LINE.read_text().replace("\n+", " ")
    header = re.search(r"^\.subckt\s+rx_dline\s+(.*)$", text, re.M | re.I)
    if not header:
        raise DeskewError(f"{LINE} has no .subckt rx_dline line")
    ports = header.group(1).split()
    if ports[0] != "in" or ports[1] != "out" or ports[-2:] != ["vdd", "vss"]:
        raise DeskewError(f"rx_dline ports changed: {' '.join(ports)}")
    rename = {"in": "ck", "out": "ckd", "vdd": "vdd", "vss": "vss"}
    lines, stages = [], {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or words[-1] not in DELAY_PATH_CELLS:
            continue
        nets = [rename.get(net, "line_" + net) for net in words[1:-1]]
        lines.append(" ".join(["Xline_" + words[0][1:]] + nets + [words[-1]]))
        if words[-1] in INVERTING_CELLS:
            stages[nets[0]] = (nets[1], INVERTING_CELLS[words[-1]])

    # follow the chain from ck to ckd
    chain, inverting = ["ck"], []
    while chain[-1] != "ckd":
        if chain[-1] not in stages or len(chain) > len(stages):
            raise DeskewError(f"the cells of {LINE.name} form no chain from in to out")
        following, flips = stages[chain[-1]]
        chain.append(following)
        inverting.append(flips)
    if len(chain) - 1 != len(stages):
        raise DeskewError(f"{LINE.name} has cells off the chain from in to out")
    return "\n".join(lines), chain, inverting


def deck(env, title, rises_s, periods_s, stop_s, line_text, code_text, saves, max_step):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [title,
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {LINE}",
             f"Vclock vdd 0 {vdd}",
             "Vss vss 0 0"]

    # LA output as the source, rx_c2c, the line, rx_ckbuf and its load
    lines.append(f"Vlap lap_ideal 0 {clock_source(rises_s, periods_s, vdd)}")
    lines.append(f"Vlan lan_ideal 0 {clock_source(rises_s, periods_s, vdd, invert=True)}")
    lines.append(f"Rlap lap_ideal lap {LA_RESISTANCE}\nRlan lan_ideal lan {LA_RESISTANCE}")
    lines.append("Xc2c lap lan ck ck_b vdd vss rx_c2c")
    lines.append(line_text)
    lines.append("Xbuf ckd clk clkb vdd vss rx_ckbuf")
    lines.append(f"Cclk clk vss {CKBUF_LOAD}\nCclkb clkb vss {CKBUF_LOAD}")
    lines.append(code_text)

    lines.append(".save " + " ".join(f"v({node})" for node in saves))
    # KLU factors this deck in half the time of the default solver, with the same waveforms.
    # Its direct operating point overflows a poly resistor's body expression in rx_c2c, so
    # the operating point starts with gmin stepping.
    lines.append(".options method=gear klu noopiter")
    lines.append(f".tran 5p {stop_s:.5e} 0 {max_step}")
    lines += [".control", "set num_threads=1", "run", "write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(text, name, directory, stop_s):
    deck_path = directory / f"{name}.sp"
    raw = directory / f"{name}.raw"
    log = directory / f"{name}.log"
    deck_path.write_text(text.replace("{raw}", raw.name))
    if raw.exists():
        raw.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=directory,
                                stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_text = log.read_text(errors="replace")
    if result.returncode != 0 or not raw.exists() or re.search(r"^\s*Error", log_text, re.M):
        raise DeskewError(f"ngspice failed on {deck_path.name}, see {log}")
    data = rawfile.read_raw(raw, plot="transient analysis")
    if data["time"][-1] < stop_s * (1 - 1e-6):
        raise DeskewError(f"{raw.name} ends at {data['time'][-1] * 1e9:.3f} ns, before {stop_s * 1e9:.3f} ns")
    cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return data, cpu_s


# Schedules

def carry_hold_s(code):
    """Whole periods from a carry code's change to the next, its window opening after the wait."""
    shortest = CARRY_WAIT_S + CARRY_WAIT_PER_CODE_S * code + CODE_STEP_S - TABLE_SETTLE_S
    return np.ceil(shortest / 1e-9 - 1e-6) * 1e-9


def table_schedule():
    """Every code from 0 to 255 at 1 GHz, as (select change, code).

    Code 0 and code 255 are held long enough for whole edges to cross the line. A change
    into a multiple of 16 moves coarse cells, and the pulses in flight then come out up to
    120 ps longer or shorter, which shifts the next stages' delays by a few ps. Those codes
    are held until every such pulse has left the line.
    """
    changes = [(0.0, 0)]
    t = CLOCK_START_S + START_S + HOLD_S
    for code in range(1, CODES_HALF):
        changes.append((t, code))
        t += carry_hold_s(code) if code % 16 == 0 else CODE_STEP_S
    t += HOLD_S - CODE_STEP_S
    count = int(np.ceil((t - CLOCK_START_S) / 1e-9)) + 1
    rises, periods = clock_edges([1e-9] * count)
    return rises, periods, changes, t


def strobe_at(rises_s, periods_s, index, code, **flags):
    """A strobe whose load rises a quarter period before source edge index, high for one period.

    The code moves 0.1 period after load falls. The latches open about two periods after load
    rises, so the code has settled by then, and the previous strobe's latches have shut.
    """
    period = periods_s[index]
    rise = rises_s[index] - period / 4
    return Strobe(rise, rise + period, rise + 1.1 * period, code, **flags)


def events_schedule():
    """Carries both ways, some with a skewed bus, then a rate change and a carry at 500 MHz.

    Strobes come 10 periods apart at 1 GHz and 6 at 500 MHz, which leaves 2.4 ns and more
    after the line's delay at ss for codes up to 128. The first strobe and jumps to a new
    start code are not counted in the pulse figure.
    """
    rises, periods = clock_edges([1e-9] * 64 + [2e-9] * 23)
    plan = [(2, 127, {"counted": False}), (12, 128, {"skewed": True}), (22, 127, {"skewed": True}),
            (32, 16, {"counted": False}), (42, 15, {}), (52, 16, {"skewed": True}),
            (62, 17, {}),               # applied as the clock changes to 500 MHz
            (68, 127, {"counted": False}), (74, 128, {}), (80, 127, {})]
    strobes = [strobe_at(rises, periods, index, code, **flags) for index, code, flags in plan]
    return rises, periods, strobes, rises[-1] + periods[-1]


# Measurements

def table_windows(changes, stop_s):
    """A window a code, the last CODE_STEP_S - TABLE_SETTLE_S before the next change.

    The first code's window opens only once the clock has run for START_S, after rx_c2c and
    the line have left their start-up, and the held codes keep their whole hold.
    """
    ends = [t for t, _ in changes[1:]] + [stop_s]
    windows = []
    for (t, code), end in zip(changes, ends):
        start = t + TABLE_SETTLE_S
        if code % 16 == 0 and end - t > CODE_STEP_S:
            start = end - (CODE_STEP_S - TABLE_SETTLE_S)
        windows.append((start, end))
    windows[0] = (CLOCK_START_S + START_S, windows[0][1])
    return windows


def strobe_windows(data, strobes, stop_s, vdd):
    """One window a strobe, from the latches opening to the next opening.

    Each window must show its strobe's code on the latch outputs once settled, and no other
    opening of the latches may occur.
    """
    time_s = data["time"]
    opens = delay.crossings_s(time_s, data["v(xdut.take)"], vdd / 2, True)
    opens = opens[opens > strobes[0].rise_s]
    if opens.size != len(strobes):
        raise DeskewError(f"{len(strobes)} strobes opened the code latches {opens.size} times")
    ends = list(opens[1:]) + [stop_s]
    windows = []
    for strobe, start, end in zip(strobes, opens, ends):
        applied = latch_codes(data, start + STROBE_SETTLE_S, start + STROBE_SETTLE_S, vdd)[-1]
        if applied != strobe.code:
            raise DeskewError(f"strobe at {strobe.rise_s * 1e9:.2f} ns applied code {applied}, not {strobe.code}")
        windows.append((start, end))
    return windows


def latch_codes(data, start_s, stop_s, vdd, least_s=0.0):
    """The codes on the latch outputs from start_s to stop_s, in order, that last least_s or more.

    The eight outputs of one capture cross vdd/2 a few tens of ps apart, and least_s keeps
    that skew from reading as codes of their own.
    """
    time_s = data["time"]
    keep = (time_s >= start_s) & (time_s <= stop_s)
    if not keep.any():
        keep = np.zeros(time_s.size, bool)
        keep[np.searchsorted(time_s, start_s)] = True
    times = time_s[keep]
    bits = np.array([data[f"v(xdut.q{bit})"][keep] > vdd / 2 for bit in range(8)])
    codes = (bits * (1 << np.arange(8))[:, None]).sum(axis=0)
    starts = np.concatenate([[0], np.flatnonzero(np.diff(codes)) + 1])
    ends = np.concatenate([starts[1:], [codes.size - 1]])
    seen = []
    for first, last in zip(starts, ends):
        lasting = times[last] - times[first] >= least_s or first == 0 or last == codes.size - 1
        if lasting and (not seen or seen[-1] != codes[first]):
            seen.append(int(codes[first]))
    return seen


def line_delays(data, chain, inverting, windows, vdd):
    nodes = [data[f"v({net})"] for net in chain]
    return delay.chain_delays_s(data["time"], nodes, inverting, vdd, windows)


def whole_edge_error(data, window, expected_rise_s, expected_fall_s, vdd):
    """Largest difference between the summed stage delays and whole edges from ck to ckd."""
    start, end = window
    time_s = data["time"]
    worst = 0.0
    for rising, expected in ((True, expected_rise_s), (False, expected_fall_s)):
        inputs = delay.crossings_s(time_s, data["v(ck)"], vdd / 2, rising)
        outputs = delay.crossings_s(time_s, data["v(ckd)"], vdd / 2, rising)
        inputs = inputs[(inputs >= start) & (inputs + expected + 0.2e-9 < end)]
        if inputs.size == 0:
            raise DeskewError(f"no whole edge crosses the line between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
        for t_in in inputs:
            t_out = outputs[np.argmin(np.abs(outputs - (t_in + expected)))]
            worst = max(worst, abs(t_out - t_in - expected))
    return worst


def lost_edges(data, first_window, last_window, delays_s, vdd):
    """Rising edges that entered the line between two held codes and never left it."""
    time_s = data["time"]
    falls = delay.crossings_s(time_s, data["v(ck)"], vdd / 2, False)
    start = falls[falls >= first_window[0]][0]
    stop = falls[falls <= last_window[1] - delays_s[1] - 1e-9][-1]
    rises_in = delay.crossings_s(time_s, data["v(ck)"], vdd / 2, True)
    rises_out = delay.crossings_s(time_s, data["v(ckd)"], vdd / 2, True)
    entered = np.count_nonzero((rises_in > start) & (rises_in < stop))
    left = np.count_nonzero((rises_out > start + delays_s[0]) & (rises_out < stop + delays_s[1]))
    return entered - left


def carry_overrun(changes, windows, rise_s, fall_s):
    """Carry codes whose window opened before an edge that was at the input at the change left."""
    late = []
    for (t, code), (start, _) in zip(changes, windows):
        if code % 16 == 0 and 0 < code < CODES_HALF - 1 and max(rise_s[code], fall_s[code]) > start - t:
            late.append(code)
    return late


def pulse_range(data, spans, vdd):
    """Shortest and longest high or low pulse of clk and clkb over the given spans."""
    shortest, longest = np.inf, 0.0
    for start, stop in spans:
        for name in ("v(clk)", "v(clkb)"):
            high, low = delay.pulse_widths_s(data["time"], data[name], vdd, start, stop)
            widths = np.concatenate([high, low])
            shortest = min(shortest, widths.min())
            longest = max(longest, widths.max())
    return shortest, longest


def table(env, directory):
    vdd = float(env["SIGNOFF_VDD"])
    rises, periods, changes, stop = table_schedule()
    line_text, chain, inverting = delay_path()
    saves = chain + ["clk", "clkb"]
    text = deck(env, f"deskew table at {env['SIGNOFF_CORNER']}", rises, periods, stop,
                line_text, select_sources(changes, vdd), saves, TABLE_MAX_STEP)
    data, cpu_s = run_ngspice(text, "table", directory, stop)
    windows = table_windows(changes, stop)
    rise_s, fall_s = line_delays(data, chain, inverting, windows, vdd)

    # summed stages against whole edges at both held codes
    held = [0, CODES_HALF - 1]
    error_s = max(whole_edge_error(data, windows[k], rise_s[k], fall_s[k], vdd) for k in held)
    if error_s > METHOD_TOLERANCE_S:
        raise DeskewError(f"summed stage delays differ from whole edges by {error_s * 1e12:.2f} ps")

    lost = lost_edges(data, windows[0], windows[CODES_HALF - 1], (rise_s[0], rise_s[CODES_HALF - 1]), vdd)
    if lost:
        raise DeskewError(f"{lost} clock edges entered the line and never left it")
    late = carry_overrun(changes, windows, rise_s, fall_s)
    if late:
        raise DeskewError("the line is slower than the carry waits at codes " + ", ".join(map(str, late)))

    # pulses through one-step changes
    line_delay_s = max(rise_s.max(), fall_s.max())
    shortest, longest = pulse_range(data, [(windows[0][0] + line_delay_s, stop)], vdd)
    return {"rise_s": rise_s, "fall_s": fall_s, "method_error_s": error_s,
            "shortest_s": shortest, "longest_s": longest, "cpu_s": cpu_s}


def events(env, directory, table_rise_s, table_fall_s):
    vdd = float(env["SIGNOFF_VDD"])
    rises, periods, strobes, stop = events_schedule()
    saves = ["ck", "ckd", "clk", "clkb", "xdut.take"] + [f"xdut.q{bit}" for bit in range(8)]
    line = "Xdut ck ckd dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 load vdd vss rx_dline"
    text = deck(env, f"deskew events at {env['SIGNOFF_CORNER']}", rises, periods, stop,
                line, strobe_sources(strobes, vdd), saves, EVENTS_MAX_STEP)
    data, cpu_s = run_ngspice(text, "events", directory, stop)
    windows = strobe_windows(data, strobes, stop, vdd)

    # a skewed bus goes straight from one code to the next
    for before, strobe, window in zip(strobes, strobes[1:], windows[1:]):
        if strobe.skewed:
            seen = latch_codes(data, window[0] - 3e-9, window[0] + STROBE_SETTLE_S, vdd, OUTPUT_SKEW_S)
            if seen != [before.code, strobe.code]:
                raise DeskewError(f"skewed bus from {before.code} to {strobe.code} showed codes {seen}")

    # Edges in flight when a code changes leave the line within one line delay, before the
    # next strobe, so each counted strobe is watched until the next one opens the latches.
    spacing = min(end - start for start, end in windows)
    codes = [strobe.code for strobe in strobes]
    line_delay_s = max(table_rise_s[codes].max(), table_fall_s[codes].max())
    if line_delay_s + 0.5e-9 > spacing:
        raise DeskewError(f"line delay {line_delay_s * 1e9:.2f} ns leaves no room between strobes "
                          f"{spacing * 1e9:.2f} ns apart")
    spans = [window for window, strobe in zip(windows, strobes) if strobe.counted]
    shortest, longest = pulse_range(data, spans, vdd)
    return {"shortest_s": shortest, "longest_s": longest, "cpu_s": cpu_s}


def figures(rise_s, fall_s):
    """Range and steps on both edges; the worse edge sets each figure."""
    steps = np.concatenate([np.diff(rise_s), np.diff(fall_s)])
    full = min(rise_s[CODES_FULL - 1] - rise_s[0], fall_s[CODES_FULL - 1] - fall_s[0])
    half = min(rise_s[CODES_HALF - 1] - rise_s[0], fall_s[CODES_HALF - 1] - fall_s[0])
    return {
        "range_ps": full * 1e12,
        "range_full_ui": full / UI_FULL_S,
        "range_half_ui": half / UI_HALF_S,
        "step_max_ps": steps.max() * 1e12,
        "step_min_ps": steps.min() * 1e12,
        "duty_ps": np.max(np.abs(rise_s - fall_s)) * 1e12,
    }


def main():
    env = environment()
    directory = pathlib.Path(env["SIGNOFF_DIR"])
    measured = table(env, directory)
    rise_s, fall_s = measured["rise_s"], measured["fall_s"]
    with open(directory / "delay_table.csv", "w") as handle:
        handle.write("code,rise_ps,fall_ps\n")
        for code in range(CODES_HALF):
            handle.write(f"{code},{rise_s[code] * 1e12:.2f},{fall_s[code] * 1e12:.2f}\n")
    cases = events(env, directory, rise_s, fall_s)
    result = figures(rise_s, fall_s)
    worst = int(np.argmax(np.maximum(np.diff(rise_s), np.diff(fall_s))))

    print(f"diag: delay from ck to ckd at code 0 {rise_s[0] * 1e12:.1f} / {fall_s[0] * 1e12:.1f} ps "
          f"(rising / falling input), 127 {rise_s[127] * 1e12:.1f} / {fall_s[127] * 1e12:.1f} ps, "
          f"255 {rise_s[255] * 1e12:.1f} / {fall_s[255] * 1e12:.1f} ps")
    print(f"diag: largest step {result['step_max_ps']:.2f} ps from code {worst} to {worst + 1}, "
          f"smallest {result['step_min_ps']:.2f} ps, rise and fall delays differ by up to {result['duty_ps']:.1f} ps")
    print(f"diag: summed stages against whole edges {measured['method_error_s'] * 1e12:.2f} ps")
    print(f"diag: clk and clkb pulses {measured['shortest_s'] * 1e12:.1f} to {measured['longest_s'] * 1e12:.1f} ps "
          f"in the table run, {cases['shortest_s'] * 1e12:.1f} to {cases['longest_s'] * 1e12:.1f} ps in the events run")
    print(f"diag: CPU {measured['cpu_s']:.1f} s table, {cases['cpu_s']:.1f} s events")
    for name in ("range_ps", "step_max_ps", "step_min_ps", "range_full_ui", "range_half_ui"):
        print(f"{name} = {result[name]:.4f}")
    print(f"min_pulse_ps = {min(measured['shortest_s'], cases['shortest_s']) * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (DeskewError, ValueError) as error:
        print(f"deskew: {error}", file=sys.stderr)
        sys.exit(1)
