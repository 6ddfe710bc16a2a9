#!/usr/bin/env python3
"""Transistor lane at one corner: PRBS7 at 2 Gb/s from die A's serialiser through pads and channel into die B."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import compare, energy, eye, prbs, rawfile, timing  # noqa: E402

BIT_RATE_HZ = 2e9
UI_S = 1.0 / BIT_RATE_HZ
WORD_S = 4e-9                   # tx_ser8 takes 8 bits every 4 ns
PATTERN = prbs.prbs7(127)
NEIGHBOUR_SEEDS = (0x1D, 0x62)  # own PRBS7 phases for the two neighbours
NEIGHBOUR_CURRENT_A = 0.5e-3
EDGE_S = 40e-12                 # ideal edge behind each bench driver
CODE_RESISTANCE = "1k"          # source impedance of static code bits
TERMINATION_V = 0.5             # neighbours' far-end and clock trace terminations

PARENTS = ["tx_ser8", "tx_lane", "rx_afe", "rx_la", "rx_dline", "rx_deser", "rx_lane"]
CHANNEL = ["chan_section", "chan_10mm", "pad_esd"]
KIT_CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"]

# serialiser clocking (tx_ser8): ck1 rises at t = 0 + n ns, ck2 and ck4 rise with it
# every 2 and 4 ns; d0..d7 change this long after a ck4 rising edge
SER_DATA_DELAY_S = 0.5e-9
# forwarded clock: a quarter period behind ck1, so its edges fall mid-bit
FORWARD_DELAY_S = 0.25e-9
# rx_deser: d0..d15 are sampled this long after each rising wclk edge
DESER_SAMPLE_DELAY_S = 0.0
# short runs that place the delay code, and the compared run
CODE_RUN_S = 36e-9
CODE_SWITCH_S = 20e-9
RUN_S = 160e-9
SETTLE_S = 24e-9


class LaneError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LaneError("run through signoff; missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def kit_cells_text():
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    blocks = []
    for cell in KIT_CELLS:
        match = re.search(r"^\.subckt %s .*?^\.ends" % re.escape(cell), text, re.S | re.M)
        if not match:
            raise LaneError(f"{cell} not found in {library}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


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


def driven(node, source):
    """An ideal edge behind a kit inverter pair, so the block sees real edges and drive."""
    return (f"V{node} {node}_ideal 0 {source}\n"
            f"X{node}_1 {node}_ideal vss vss vbench vbench {node}_mid sky130_fd_sc_hd__inv_2\n"
            f"X{node}_2 {node}_mid vss vss vbench vbench {node} sky130_fd_sc_hd__inv_4\n")


def static_bit(node, value, vdd, later=None):
    """A code bit behind its source resistance; later = (time, value) steps it once during the run."""
    if later is None or later[1] == value:
        source = f"{vdd * value}"
    else:
        t, new = later
        source = f"pwl(0 {vdd * value} {t:.4e} {vdd * value} {t + EDGE_S:.4e} {vdd * new})"
    return f"V{node} {node}_ideal 0 {source}\nR{node} {node}_ideal {node} {CODE_RESISTANCE}\n"


def neighbour_current(node, seed, bits):
    pattern = prbs.prbs7(bits, seed=seed)
    points = [(0.0, NEIGHBOUR_CURRENT_A * (2 * int(pattern[0]) - 1))]
    for index in range(1, bits):
        if pattern[index] != pattern[index - 1]:
            t = index * UI_S
            points.append((t, NEIGHBOUR_CURRENT_A * (2 * int(pattern[index - 1]) - 1)))
            points.append((t + 50e-12, NEIGHBOUR_CURRENT_A * (2 * int(pattern[index]) - 1)))
    wave = "pwl(" + " ".join(f"{t:.4e} {i:.4g}" for t, i in points) + ")"
    return f"I{node} vterm {node} {wave}\nR{node}_source {node} vterm 10k\n"


def tx_words(bits_sent):
    """Serial bits in order, grouped as tx_ser8's parallel inputs (d0 is sent first)."""
    serial = prbs.prbs7(bits_sent)
    words = serial.reshape(-1, 8)
    return serial, words


def lane_deck(env, codes, stop_s, saves):
    vdd = float(env["SIGNOFF_VDD"])
    words_sent = int(np.ceil(stop_s / WORD_S)) + 1
    serial, words = tx_words(words_sent * 8)
    lines = [f"lerwick-span lane at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             ".include kit_cells.spice"]
    lines += [f".include {ROOT / 'circuits' / (name + '.spice')}" for name in PARENTS]
    lines += [f".include {ROOT / 'channel' / (name + '.spice')}" for name in CHANNEL]

    # supplies: die A and die B share the data and clock supplies, the bench drivers have their own
    lines += [f"Vdata vdd_data 0 {vdd}", f"Vclock vdd_clk 0 {vdd}", f"Vbench vbench 0 {vdd}",
              "Vss vss 0 0", f"Vterm vterm 0 {TERMINATION_V}"]

    # serialiser clocks and data
    text = ""
    for name, period in (("ck1", 1e-9), ("ck2", 2e-9), ("ck4", 4e-9)):
        text += driven(name, pulse_clock(period, 0.0, vdd))
        text += driven(name + "b", pulse_clock(period, 0.0, vdd, invert=True))
    for bit in range(8):
        text += driven(f"d{bit}", pwl_bits(words[:, bit], WORD_S, SER_DATA_DELAY_S, vdd))
    text += driven("fck", pulse_clock(1e-9, FORWARD_DELAY_S, vdd))
    text += driven("fckb", pulse_clock(1e-9, FORWARD_DELAY_S, vdd, invert=True))

    # codes and enables
    later = codes.get("dly_later")
    for bit in range(7):
        step = None if later is None else (later[0], (later[1] >> bit) & 1)
        text += static_bit(f"dly{bit}", (codes["dly"] >> bit) & 1, vdd, step)
    text += static_bit("range", 0, vdd)
    for slicer in ("a", "b"):
        for bit in range(6):
            text += static_bit(f"trim{slicer}{bit}", (codes["trim_" + slicer] >> bit) & 1, vdd)
    text += static_bit("g0", codes["la_gain"] & 1, vdd)
    text += static_bit("g1", (codes["la_gain"] >> 1) & 1, vdd)
    for name, value in (("tx_en", 1), ("rx_en", 1), ("cal", 0)):
        text += static_bit(name, value, vdd)
    lines.append(text)

    # die A
    lines.append("Xtx " + " ".join(f"d{bit}" for bit in range(8)) +
                 " ck1 ck1b ck2 ck2b ck4 ck4b fck fckb tx_en tx_pad_data tx_pad_clk vdd_data vdd_clk vss tx_lane")

    # package: pads at every trace end, data trace with two driven neighbours, clock trace alone
    bits_neighbour = int(stop_s / UI_S) + 2
    lines.append(neighbour_current("nb1_near", NEIGHBOUR_SEEDS[0], bits_neighbour))
    lines.append(neighbour_current("nb2_near", NEIGHBOUR_SEEDS[1], bits_neighbour))
    for pad in ("tx_pad_data", "tx_pad_clk", "rx_pad_data", "rx_pad_clk", "nb1_near", "nb2_near", "nb1_far", "nb2_far"):
        lines.append(f"Xpad_{pad} {pad} vdd_data vss pad_esd")
    lines.append("Xchannel tx_pad_data rx_pad_data nb1_near nb1_far nb2_near nb2_far vss chan_10mm")
    lines.append("Rnb1_far nb1_far vterm 50\nRnb2_far nb2_far vterm 50")
    lines.append("Xclock_channel tx_pad_clk rx_pad_clk quiet1_near quiet1_far quiet2_near quiet2_far vss chan_10mm")
    for node in ("quiet1_near", "quiet1_far", "quiet2_near", "quiet2_far"):
        lines.append(f"R{node} {node} vterm 50")

    # die B
    lines.append("Xrx rx_pad_data rx_pad_clk " + " ".join(f"dly{bit}" for bit in range(7)) + " range " +
                 " ".join(f"trima{bit}" for bit in range(6)) + " " + " ".join(f"trimb{bit}" for bit in range(6)) +
                 " g0 g1 rx_en cal " + " ".join(f"d{bit}_rx" for bit in range(16)) +
                 " wclk vdd_data vdd_clk vss rx_lane")
    for bit in range(16):
        lines.append(f"Cload_d{bit} d{bit}_rx vss 5f")
    lines.append("Cload_wclk wclk vss 10f")

    lines.append(".save " + " ".join(saves))
    lines.append(".options method=gear")
    lines.append(f".tran 5p {stop_s:.4e} 0 25p")
    lines.append(".end")
    return "\n".join(lines) + "\n", serial


def run_ngspice(deck_text, name, directory):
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
        raise LaneError(f"ngspice failed on {deck.name}, see {log}")
    return rawfile.read_raw(raw)


def sampling_error_ui(data, vdd, t_start_s, t_stop_s):
    """Slicer clock edge relative to the eye centre at the LA output, in UI, wrapped to [-0.5, 0.5)."""
    time_s = data["time"]
    v_diff = data["v(xrx.lap)"] - data["v(xrx.lan)"]
    opening = eye.eye_opening(time_s, v_diff, UI_S, t_start_s, t_stop_s)
    clock = timing.clock_phase(time_s, data["v(xrx.clk)"], vdd, t_start_s, t_stop_s, UI_S)
    return timing.sampling_offset_ui(clock, opening.centre_s, UI_S), opening


SAVES = ["v(xrx.lap)", "v(xrx.lan)", "v(xrx.clk)", "v(wclk)", "i(vdata)", "i(vclock)"] + \
        [f"v(d{bit}_rx)" for bit in range(16)]


def choose_delay_code(env, directory):
    """Delay code from one short run of the lane.

    The run holds code 0 and then code 32. At code 0 we read where the slicer clock sits against the
    eye centre, and code 32 gives the step. 32 steps stay below one clock period at every corner, so
    the clock phase difference is unambiguous.
    """
    vdd = float(env["SIGNOFF_VDD"])
    codes = {"dly": 0, "dly_later": (CODE_SWITCH_S, 32), "trim_a": 0, "trim_b": 0, "la_gain": 2}
    deck, _ = lane_deck(env, codes, CODE_RUN_S, SAVES)
    data = run_ngspice(deck, "delay_code", directory)
    first = (CODE_SWITCH_S - 12e-9, CODE_SWITCH_S - 1e-9)
    second = (CODE_SWITCH_S + 6e-9, CODE_RUN_S - 1e-9)
    error0, _ = sampling_error_ui(data, vdd, *first)
    phase0 = timing.clock_phase(data["time"], data["v(xrx.clk)"], vdd, *first, 1e-9)
    phase32 = timing.clock_phase(data["time"], data["v(xrx.clk)"], vdd, *second, 1e-9)
    step_s = ((phase32 - phase0) % 1.0) * 1e-9 / 32

    # shift the edge onto the eye centre, then by whole UIs towards the middle of the range
    codes_per_ui = UI_S / step_s
    first_code = ((-error0) % 1.0) * codes_per_ui
    candidates = [first_code + k * codes_per_ui for k in range(4)]
    candidates = [c for c in candidates if c <= 127.0]
    code = int(round(min(candidates, key=lambda c: abs(c - 64))))
    return code, step_s, error0


def received_words(data, vdd):
    time_s = data["time"]
    signals = [data[f"v(d{bit}_rx)"] for bit in range(16)]
    words = compare.sample_logic(time_s, data["v(wclk)"], signals, vdd, edge="rising",
                                 delay_s=DESER_SAMPLE_DELAY_S)
    edges = compare.clock_edges_s(time_s, data["v(wclk)"], vdd, edge="rising")
    keep = (edges + DESER_SAMPLE_DELAY_S >= SETTLE_S) & (edges + DESER_SAMPLE_DELAY_S <= time_s[-1])
    return words[keep[: len(words)]]


def main():
    env = environment()
    directory = pathlib.Path(env["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text("set num_threads=1\n")
    (directory / "kit_cells.spice").write_text(kit_cells_text())
    vdd = float(env["SIGNOFF_VDD"])

    code, step_s, error0 = choose_delay_code(env, directory)
    codes = {"dly": code, "trim_a": 0, "trim_b": 0, "la_gain": 2}
    print(f"codes: dly {code} (step {step_s * 1e12:.1f} ps, code 0 sampled {error0:+.2f} UI from the eye centre), "
          f"trim_a 0, trim_b 0, la_gain 2, range 0")

    deck, serial = lane_deck(env, codes, RUN_S, SAVES)
    data = run_ngspice(deck, "lane", directory)

    # bits at the deserialiser output
    words = received_words(data, vdd)
    a_bits, b_bits = compare.slicer_streams(words)
    alignment = compare.find_alignment(a_bits, b_bits, PATTERN)
    errors, bits = compare.count_errors(a_bits, b_bits, PATTERN, alignment)

    # eye at the LA output over the compared span, threshold 0
    t_stop = data["time"][-1] - 1e-9
    error_ui, opening = sampling_error_ui(data, vdd, SETTLE_S, t_stop)
    v_diff = data["v(xrx.lap)"] - data["v(xrx.lan)"]
    centre_bits = eye.expected_centre_bits(data["time"], v_diff, UI_S, opening, PATTERN)
    opening = eye.eye_opening(data["time"], v_diff, UI_S, SETTLE_S, t_stop, bits=centre_bits)

    # energy from the two supplies, per bit sent
    data_energy = energy.energy_per_bit_pj(data["time"], -data["i(vdata)"], vdd, BIT_RATE_HZ, SETTLE_S, RUN_S)
    clock_energy = energy.energy_per_bit_pj(data["time"], -data["i(vclock)"], vdd, BIT_RATE_HZ, SETTLE_S, RUN_S)

    np.savez_compressed(directory / "la_output.npz", time_s=data["time"], v_diff=v_diff, ui_s=UI_S,
                        t_start_s=SETTLE_S, t_stop_s=t_stop)
    print(f"alignment: slicer A phase {alignment.phase_a}, slicer B phase {alignment.phase_b}, "
          f"{len(words)} words; clock edge {error_ui:+.3f} UI from the eye centre")
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"eye_width_ui = {opening.width_ui:.4f}")
    print(f"eye_height_mv = {opening.height_v * 1e3:.2f}")
    print(f"energy_pj_per_bit = {data_energy:.3f}")
    print(f"clock_energy_pj_per_bit = {clock_energy:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
