#!/usr/bin/env python3
"""Transistor lane at one corner on trained codes: lane.py model | lane [--interim-codes]."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import link_model  # noqa: E402
from decks import (FORWARD_DELAY_S, METHOD, NEIGHBOUR_SEEDS, PATTERN, TERMINATION_V, BenchError,  # noqa: E402
                   cpu_seconds, deser_load, driven, environment, kit_cells_text, netlist_sources,
                   pulse_clock, pwl_bits, run_ngspice, sources_label, static_bit)
from measure import compare, energy, eye, prbs, slicer, timing  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import lane_clock  # noqa: E402

BIT_RATE_HZ = 2e9
UI_S = 1.0 / BIT_RATE_HZ
CLOCK_PERIOD_S = 2 * UI_S
WORD_S = 4e-9                   # tx_ser8 takes 8 bits every 4 ns
NEIGHBOUR_CURRENT_A = 0.5e-3

PARENTS = ["tx_ser8", "tx_lane", "rx_afe", "rx_la", "rx_dline", "rx_core"]
CHANNEL = ["chan_section", "chan_10mm", "pad_esd"]

# serialiser clocking (tx_ser8): ck1 rises at t = 0 + n ns, ck2 and ck4 rise with it
# every 2 and 4 ns; d0..d7 change this long after a ck4 rising edge
SER_DATA_DELAY_S = 0.5e-9

# The comparison starts once the slicer clock has settled at every corner (lane.settled_ns
# reports it), and takes 128 bits from each slicer, two PRBS7 periods in all.
SETTLE_S = 30e-9
BITS_PER_SLICER = 128
RUN_S = SETTLE_S + BITS_PER_SLICER * CLOCK_PERIOD_S + 2e-9
# Settled means the mean phase of every 16 slicer clock edges stays within 5 ps (1 % of a UI)
# of its final value, or within three standard errors of that mean where the edges scatter
# more. Single edges scatter by 2.2 to 3.7 ps rms about a straight line over the compared span,
# nearly all of it the solver's (trap at the default tolerances and a 25 ps step cap, see the
# design notes), so they cannot judge it.
SETTLED_TOLERANCE_S = 5e-12
SETTLED_WINDOW = 16

# Die B's supplies step by 50 mV toward the middle of the supply range halfway through the
# comparison (up at the slow corners, down at tt and ff), with 5 ns edges. The eye and the
# sampling instants are taken again once the step has settled.
DROOP_V = 0.05
DROOP_EDGE_S = 5e-9
DROOP_START_S = SETTLE_S + (RUN_S - SETTLE_S) / 2 - DROOP_EDGE_S / 2
DROOP_SETTLE_S = 10e-9

# the top code at 2 Gb/s, at which the supply's effect on the clock is largest
TOP_CODE_FULL = 127

# Codes for the idle bench and for cost runs without the model: the old placement's middle
# code, no trim and the LA gain's reset value. No lane row may be judged on them.
INTERIM_CODES = {"dly": 64, "trim_a": 0, "trim_b": 0, "la_gain": 2}


# ngspice's defaults, which the lane deck runs at
TOLERANCE_DEFAULTS = {"reltol": 1e-3, "trtol": 7.0, "vntol": 1e-6, "abstol": 1e-12, "chgtol": 1e-14}


def tighter_tolerances(settings):
    """NAME=VALUE settings as a dict; each must name a known tolerance and lie below its default."""
    found = {}
    for setting in settings:
        name, _, value = setting.partition("=")
        if name not in TOLERANCE_DEFAULTS:
            raise BenchError(f"unknown tolerance '{name}' in '{setting}'")
        try:
            number = float(value)
        except ValueError as error:
            raise BenchError(f"tolerance '{setting}' has no number") from error
        if not 0 < number < TOLERANCE_DEFAULTS[name]:
            raise BenchError(f"{name} {number:g} is not tighter than the default {TOLERANCE_DEFAULTS[name]:g}")
        found[name] = number
    return found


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
    return serial, serial.reshape(-1, 8)


def droop_sign(corner):
    """+1 where die B's supply steps up (the slow corners, at the bottom of the range), else -1."""
    if corner.startswith("ss_"):
        return 1
    if corner.startswith(("tt_", "ff_")):
        return -1
    raise BenchError(f"no supply step defined for corner {corner}")


def die_b_supply(vdd, step_v, start_s, edge_s=DROOP_EDGE_S):
    """Die B's supply: vdd, then a step of step_v over edge_s from start_s (none when step_v is 0)."""
    if not step_v:
        return f"{vdd}"
    return f"pwl(0 {vdd} {start_s:.4e} {vdd} {start_s + edge_s:.4e} {vdd + step_v:.4f})"


def bench_and_die_a(env, title, codes, stop_s, enable_steps=None, droop_v=0.0):
    """Deck head, bench sources, codes, die A and the package, as lines; die B's supplies step by
    droop_v halfway through the comparison."""
    vdd = float(env["SIGNOFF_VDD"])
    words_sent = int(np.ceil(stop_s / WORD_S)) + 1
    serial, words = tx_words(words_sent * 8)
    lines = [f"lerwick-span {title} at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             ".include kit_cells.spice"]
    lines += [f".include {ROOT / 'circuits' / (name + '.spice')}" for name in PARENTS]
    lines += [f".include {ROOT / 'channel' / (name + '.spice')}" for name in CHANNEL]

    # supplies, die A's and die B's apart
    die_b = die_b_supply(vdd, droop_v, DROOP_START_S)
    lines += [f"Vdata vdd_data 0 {vdd}", f"Vclock vdd_clk 0 {vdd}", f"Vrx_data vdd_rx_data 0 {die_b}",
              f"Vrx_clock vdd_rx_clk 0 {die_b}", f"Vdeser vdd_deser 0 {die_b}",
              f"Vbench vbench 0 {vdd}", "Vss vss 0 0", f"Vterm vterm 0 {TERMINATION_V}"]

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
    code_text, _ = lane_clock.delay_code_lines(codes["dly"], vdd)
    text += code_text
    for slicer_name in ("a", "b"):
        for bit in range(6):
            text += static_bit(f"trim{slicer_name}{bit}", (codes["trim_" + slicer_name] >> bit) & 1, vdd)
    text += static_bit("g0", codes["la_gain"] & 1, vdd)
    text += static_bit("g1", (codes["la_gain"] >> 1) & 1, vdd)
    enable_steps = enable_steps or {}
    for name, value in (("tx_en", 1), ("clk_en", 1), ("rx_en", 1), ("cal", 0)):
        text += static_bit(name, value, vdd, enable_steps.get(name, ()))
    lines.append(text)

    # die A
    lines.append("Xtx " + " ".join(f"d{bit}" for bit in range(8)) +
                 " ck1 ck1b ck2 ck2b ck4 ck4b fck fckb tx_en clk_en tx_pad_data tx_pad_clk vdd_data vdd_clk vss tx_lane")

    # package: pads at every trace end, data trace with two driven neighbours, clock trace alone
    bits_neighbour = int(stop_s / UI_S) + 2
    lines.append(neighbour_current("nb1_near", NEIGHBOUR_SEEDS[0], bits_neighbour))
    lines.append(neighbour_current("nb2_near", NEIGHBOUR_SEEDS[1], bits_neighbour))
    for pad in ("tx_pad_data", "tx_pad_clk", "nb1_near", "nb2_near"):
        lines.append(f"Xpad_{pad} {pad} vdd_data vss pad_esd")
    for pad in ("rx_pad_data", "rx_pad_clk", "nb1_far", "nb2_far"):
        lines.append(f"Xpad_{pad} {pad} vdd_rx_data vss pad_esd")
    lines.append("Xchannel tx_pad_data rx_pad_data nb1_near nb1_far nb2_near nb2_far vss chan_10mm")
    lines.append("Rnb1_far nb1_far vterm 50\nRnb2_far nb2_far vterm 50")
    lines.append("Xclock_channel tx_pad_clk rx_pad_clk quiet1_near quiet1_far quiet2_near quiet2_far vss chan_10mm")
    for node in ("quiet1_near", "quiet1_far", "quiet2_near", "quiet2_far"):
        lines.append(f"R{node} {node} vterm 50")
    return lines, serial


def lane_deck(env, codes, stop_s, saves, method, enable_steps=None, clock_start=None, tolerances=None,
              droop_v=0.0):
    """The whole lane; clock_start holds rx_core's nodes that start at given levels."""
    vdd = float(env["SIGNOFF_VDD"])
    lines, serial = bench_and_die_a(env, "lane", codes, stop_s, enable_steps, droop_v)
    _, code_nodes = lane_clock.delay_code_lines(codes["dly"], vdd)

    # die B up to the slicers, loaded by rx_deser
    lines.append("Xrx rx_pad_data rx_pad_clk " + code_nodes + " " +
                 " ".join(f"trima{bit}" for bit in range(6)) + " " + " ".join(f"trimb{bit}" for bit in range(6)) +
                 " g0 g1 rx_en cal qa qb clk clkb vdd_rx_data vdd_rx_clk vss rx_core")
    lines.append(deser_load())

    if clock_start:
        lines.append(".ic " + " ".join(f"v(xrx.{node})={value:.5f}" for node, value in clock_start.items()))
    lines.append(".save " + " ".join(saves))
    # KLU factors this matrix in half the time with the same timepoints. Its first direct
    # operating-point iteration overflows a poly resistor in rx_c2c, so gmin stepping starts.
    extra = "".join(f" {name}={value:g}" for name, value in (tolerances or {}).items())
    lines.append(f".options method={method} acct klu noopiter" + extra)
    lines.append(f".tran 5p {stop_s:.4e} 0 25p")
    lines.append(".end")
    return "\n".join(lines) + "\n", serial


SAVES = ["v(xrx.lap)", "v(xrx.lan)", "v(clk)", "v(clkb)", "v(qa)", "v(qb)", "i(vdata)", "i(vclock)",
         "i(vrx_data)", "i(vrx_clock)"]


def trained_codes(env, directory):
    """Lane 0's codes from the model bench's training at this corner, and the model's own
    figures: its eye width, the slicers' sampling instants after their clocks, and where lane 0
    samples against the model eye's centre."""
    (directory / "model").mkdir(exist_ok=True)
    result = link_model.run_model(env, directory / "model")
    lane0 = result["training"]["lanes"][0]
    codes = {"dly": int(lane0["dly_full"]), "trim_a": int(lane0["trim_a_code"]),
             "trim_b": int(lane0["trim_b_code"]), "la_gain": int(lane0["la_gain"])}
    if not 0 <= codes["dly"] < 128 or not 0 <= codes["la_gain"] < 4:
        raise BenchError(f"trained codes out of range: {codes}")
    for name in ("trim_a", "trim_b"):
        if not 0 <= codes[name] < 64:
            raise BenchError(f"trained codes out of range: {codes}")
    parameters = result["parameters"]
    return codes, {"width_ui": result["eye"].width_ui,
                   "instants_s": (parameters.sampling_instant_a_s, parameters.sampling_instant_b_s),
                   "errors_ui": result["sampling_errors_ui"]}


def eye_over(time_s, v_diff, start_s, stop_s):
    """Eye at the LA output over a span, threshold 0, each centre judged against the pattern."""
    opening = eye.eye_opening(time_s, v_diff, UI_S, start_s, stop_s)
    centre_bits = eye.expected_centre_bits(time_s, v_diff, UI_S, opening, PATTERN)
    return eye.eye_opening(time_s, v_diff, UI_S, start_s, stop_s, bits=centre_bits)


def spans(t_stop, droop_v):
    """The compared span before die B's supply step and the one after it has settled."""
    if not droop_v:
        return (SETTLE_S, t_stop), None
    return (SETTLE_S, DROOP_START_S), (DROOP_START_S + DROOP_EDGE_S + DROOP_SETTLE_S, t_stop)


def lane_figures(data, vdd, droop_v=0.0):
    """Bits, eye, clock settling and energy of a lane run; the eye and the clock phases again
    after die B's supply step, where there is one."""
    time_s = data["time"]
    t_stop = time_s[-1] - 1e-9
    before, after = spans(t_stop, droop_v)

    # bits at the slicer outputs, through the step
    a_bits, b_bits = slicer.slicer_bits(time_s, data["v(clk)"], data["v(qa)"], data["v(qb)"], vdd, SETTLE_S)
    if min(len(a_bits), len(b_bits)) < BITS_PER_SLICER:
        raise BenchError(f"the run gave {len(a_bits)} and {len(b_bits)} slicer bits, need {BITS_PER_SLICER} each")
    a_bits, b_bits = a_bits[:BITS_PER_SLICER], b_bits[:BITS_PER_SLICER]
    alignment = compare.find_alignment(a_bits, b_bits, PATTERN)
    errors, bits = compare.count_errors(a_bits, b_bits, PATTERN, alignment)

    # eye at the LA output
    v_diff = data["v(xrx.lap)"] - data["v(xrx.lan)"]
    opening = eye_over(time_s, v_diff, *before)
    clock = timing.clock_phase(time_s, data["v(clk)"], vdd, *before, UI_S)
    # Settling is judged before the supply step. That span holds too few edges for the final
    # phase of 16-edge windows, so a run with the step uses windows of 8.
    steady = time_s <= before[1]
    window = SETTLED_WINDOW if not droop_v else SETTLED_WINDOW // 2
    figures = {
        "alignment": alignment,
        "errors": errors,
        "bits": bits,
        "eye": opening,
        "v_diff": v_diff,
        "span": before,
        "t_stop": t_stop,
        "clock_error_ui": timing.sampling_offset_ui(clock, opening.centre_s, UI_S),
        "clock_scatter_s": timing.edge_scatter_s(time_s, data["v(clk)"], vdd, *before, CLOCK_PERIOD_S),
        "clock_phases": (clock, timing.clock_phase(time_s, data["v(clkb)"], vdd, *before, UI_S)),
        "settled_s": slicer.clock_settling_s(time_s[steady], data["v(clk)"][steady], vdd, CLOCK_PERIOD_S,
                                              SETTLED_TOLERANCE_S, window=window),
        "settled_window": window,
    }
    if after:
        figures["eye_after"] = eye_over(time_s, v_diff, *after)
        figures["span_after"] = after

    # energy from die A's and die B's supplies, per bit sent, before the step
    data_current = -(data["i(vdata)"] + data["i(vrx_data)"])
    clock_current = -(data["i(vclock)"] + data["i(vrx_clock)"])
    figures["energy"] = energy.energy_per_bit_pj(time_s, data_current, vdd, BIT_RATE_HZ, *before)
    figures["clock_energy"] = energy.energy_per_bit_pj(time_s, clock_current, vdd, BIT_RATE_HZ, *before)
    return figures


def print_sampling(figures, model):
    """Where each slicer samples against the eye centre at the LA output, and the model's prediction.

    A slicer samples its sampling instant after its clock's mid-supply crossing at its pin; the
    instants come from the model bench's instant deck at this corner (rx_slicer on rx_ckbuf's
    clocks, trim code 0), which the lane bench runs as part of the model's fit. The clocks'
    phases come from the clock-only deck (benches/lane_clock.py), the eye centre from the lane.
    """
    centre_s = figures["eye"].centre_s
    lane_errors = [timing.instant_offset_ui(phase, instant, centre_s, UI_S)
                   for phase, instant in zip(figures["clock_phases"], model["instants_s"])]
    for name, phase, instant, error, predicted in zip("AB", figures["clock_phases"], model["instants_s"],
                                                      lane_errors, model["errors_ui"]):
        clock = timing.sampling_offset_ui(phase, centre_s, UI_S)
        print(f"slicer {name}: clock crossing {clock:+.3f} UI from the eye centre, sampling instant "
              f"{instant * 1e12:+.1f} ps after it, so it samples {error:+.3f} UI from the centre; "
              f"the model predicts {predicted:+.3f} UI")
    print(f"sampling_error_a_ui = {lane_errors[0]:.4f}")
    print(f"sampling_error_b_ui = {lane_errors[1]:.4f}")
    print(f"phase_agreement_ui = {timing.worst_phase_difference_ui(model['errors_ui'], lane_errors):.4f}")


def supply_step_figures(env, directory, codes, model, figures, clock_data, clock_start, levels, droop_v,
                        clock_step_s, clock_tolerances):
    """The sampling instants after die B's supply step, and the clock-to-data delay's change per mV
    at the trained code and the top code: the clock from the clock deck, the eye centre from the
    lane deck."""
    vdd = float(env["SIGNOFF_VDD"])
    clock = lane_clock.clock_figures(clock_data, vdd)
    clock_after = lane_clock.clock_figures(clock_data, vdd, after=True)
    opening = figures["eye"]

    centres_s = (opening.centre_s, figures["eye_after"].centre_s)
    sensitivity = {}
    for code, phases in ((codes["dly"], (clock["clk_phase_ui"], clock_after["clk_phase_ui"])),
                         (TOP_CODE_FULL, None)):
        if phases is None:
            top_codes = dict(codes, dly=code)
            top_text = lane_clock.clock_deck(env, top_codes, clock_start, lane_clock.slicer_inputs_v(*levels),
                                             step_cap_s=clock_step_s, tolerances=clock_tolerances, droop_v=droop_v)
            top_data, _ = lane_clock.run_clock_deck(top_text, directory, code, vdd, clock_start, name="clock_top")
            phases = (lane_clock.clock_figures(top_data, vdd)["clk_phase_ui"],
                      lane_clock.clock_figures(top_data, vdd, after=True)["clk_phase_ui"])
        offsets = [timing.sampling_offset_ui(phase, centre, UI_S) for phase, centre in zip(phases, centres_s)]
        sensitivity[code] = timing.supply_sensitivity_ui_per_mv(offsets[0], offsets[1], droop_v)
        print(f"code {code}: clk {offsets[0]:+.3f} UI from the eye centre before the step, {offsets[1]:+.3f} UI after, "
              f"{sensitivity[code] * 1e3:+.3f} mUI/mV ({sensitivity[code] * UI_S * 1e12:+.3f} ps/mV)")
    moved_ui = ((centres_s[1] - centres_s[0]) / UI_S + 0.5) % 1.0 - 0.5
    print(f"the eye centre moved {moved_ui * UI_S * 1e12:+.1f} ps with the step; "
          f"{figures['errors']} errors over {figures['bits']} bits through it")
    if model is not None:
        after = [timing.instant_offset_ui(clock_after[name + "_phase_ui"], instant, centres_s[1], UI_S)
                 for name, instant in zip(("clk", "clkb"), model["instants_s"])]
        print(f"after the step slicer A samples {after[0]:+.3f} UI and slicer B {after[1]:+.3f} UI from the eye centre")
        print(f"sampling_error_a_after_ui = {after[0]:.4f}")
        print(f"sampling_error_b_after_ui = {after[1]:.4f}")
    print(f"supply_ui_per_mv = {max(abs(value) for value in sensitivity.values()):.5f}")


def lane(env, directory, interim, tolerances=None, clock_step_s=None, clock_tolerances=None, supply_step=False):
    vdd = float(env["SIGNOFF_VDD"])
    if interim:
        codes, model = dict(INTERIM_CODES), None
    else:
        codes, model = trained_codes(env, directory)
    source = "interim" if interim else "lane 0 trained on the model"
    print(f"codes ({source}): dly {codes['dly']}, trim_a {codes['trim_a']}, trim_b {codes['trim_b']}, "
          f"la_gain {codes['la_gain']}")

    method = METHOD
    clock_step_s = clock_step_s or lane_clock.STEP_CAP_S
    clock_start = lane_clock.settled_clock_start(env, directory)
    print("clock path starts settled: " + ", ".join(f"{node} {value:.4f} V" for node, value in clock_start.items()))
    droop_v = droop_sign(env["SIGNOFF_CORNER"]) * DROOP_V if supply_step else 0.0
    if droop_v:
        print(f"die B's supplies step by {droop_v * 1e3:+.0f} mV from {DROOP_START_S * 1e9:.1f} ns over "
              f"{DROOP_EDGE_S * 1e9:.0f} ns; the eye and the clocks are taken before it and again from "
              f"{(DROOP_START_S + DROOP_EDGE_S + DROOP_SETTLE_S) * 1e9:.1f} ns")
    deck, _ = lane_deck(env, codes, RUN_S, SAVES, method, clock_start=clock_start, tolerances=tolerances,
                        droop_v=droop_v)
    if tolerances:
        print("tolerances, for a check of the deck's own error: " +
              ", ".join(f"{name} {value:g} (default {TOLERANCE_DEFAULTS[name]:g})" for name, value in tolerances.items()))
    data, cost = run_ngspice(deck, "lane", directory)
    figures = lane_figures(data, vdd, droop_v)
    opening = figures["eye"]
    sources = sources_label(*netlist_sources(env["SIGNOFF_NETLIST"]))
    print(f"netlist: {sources}")

    simulated_bits = RUN_S * BIT_RATE_HZ
    alignment = figures["alignment"]
    print(f"alignment: slicer A phase {alignment.phase_a}, slicer B phase {alignment.phase_b}; "
          f"slicer clock within {SETTLED_TOLERANCE_S * 1e12:.0f} ps of its final phase ({figures['settled_window']} edges) "
          f"from {figures['settled_s'] * 1e9:.1f} ns")
    print(f"ngspice ({method}): {cost['iterations']:.0f} iterations, {cost['timepoints']:.0f} timepoints, "
          f"{cost['rejected']:.0f} rejected; {cost['expansion_s'] + cost['parsing_s']:.0f} s of set-up, "
          f"{cost['transient_s']:.0f} s of transient, {cost['total_s']:.0f} s in all for "
          f"{simulated_bits:.0f} simulated bits")

    # the slicer clocks, timed on the clock-only deck at a 5 ps step cap
    lane_phases = figures["clock_phases"]
    levels = lane_clock.la_levels_v(data["time"], data["v(xrx.lap)"], data["v(xrx.lan)"], *figures["span"])
    clock_text = lane_clock.clock_deck(env, codes, clock_start, lane_clock.slicer_inputs_v(*levels),
                                       step_cap_s=clock_step_s, tolerances=clock_tolerances, droop_v=droop_v)
    clock_data, clock_cost = lane_clock.run_clock_deck(clock_text, directory, codes["dly"], vdd, clock_start)
    clock = lane_clock.clock_figures(clock_data, vdd)
    front_s, line_s = lane_clock.path_delays_s(clock_data, vdd)
    figures["clock_phases"] = (clock["clk_phase_ui"], clock["clkb_phase_ui"])
    figures["clock_error_ui"] = timing.sampling_offset_ui(clock["clk_phase_ui"], opening.centre_s, UI_S)
    tight = "".join(f", {name} {value:g}" for name, value in (clock_tolerances or {}).items())
    print(f"clock deck ({method}, {clock_step_s * 1e12:g} ps step cap{tight}): {clock_cost['iterations']:.0f} "
          f"iterations, {clock_cost['total_s']:.0f} s; die A's clock current to rx_c2c's output "
          f"{front_s * 1e12:.1f} ps, on through the line and rx_ckbuf to clk {line_s * 1e12:.1f} ps (within a period)")
    for name, index in (("clk", 0), ("clkb", 1)):
        moved = ((lane_phases[index] - figures["clock_phases"][index] + 0.5) % 1.0 - 0.5) * UI_S
        print(f"{name}: edge scatter {clock[name + '_rise_scatter_s'] * 1e12:.2f} ps rms rising, "
              f"{clock[name + '_fall_scatter_s'] * 1e12:.2f} ps falling, about a straight line over "
              f"{lane_clock.TIMED_PERIODS} periods; the lane deck (25 ps cap) puts its rising edge "
              f"{moved * 1e12:+.1f} ps from the clock deck's")
    print(f"clock edge {figures['clock_error_ui']:+.3f} UI from the eye centre; in the lane deck itself "
          f"{timing.sampling_offset_ui(lane_phases[0], opening.centre_s, UI_S):+.3f} UI, its rising edges "
          f"{figures['clock_scatter_s'][0] * 1e12:.2f} ps rms about a straight line")
    print(f"clk_rise_scatter_ps = {clock['clk_rise_scatter_s'] * 1e12:.3f}")
    print(f"clk_fall_scatter_ps = {clock['clk_fall_scatter_s'] * 1e12:.3f}")
    print(f"clkb_rise_scatter_ps = {clock['clkb_rise_scatter_s'] * 1e12:.3f}")
    print(f"clkb_fall_scatter_ps = {clock['clkb_fall_scatter_s'] * 1e12:.3f}")

    if droop_v:
        supply_step_figures(env, directory, codes, model, figures, clock_data, clock_start, levels, droop_v,
                            clock_step_s, clock_tolerances)
    # each slicer's sampling instant as a time within the UI, for the eye plot to mark
    instants_s = model["instants_s"] if model is not None else (0.0, 0.0)
    marks_s = [(phase * UI_S + instant) % UI_S for phase, instant in zip(figures["clock_phases"], instants_s)]
    np.savez_compressed(directory / "la_output.npz", time_s=data["time"], v_diff=figures["v_diff"], ui_s=UI_S,
                        t_start_s=figures["span"][0], t_stop_s=figures["span"][1], sampling_s=np.array(marks_s),
                        sampling_marks="sampling instants" if model is not None else "clock crossings",
                        sources=sources, corner=env["SIGNOFF_CORNER"])

    print(f"errors = {figures['errors']}")
    print(f"bits = {figures['bits']}")
    print(f"eye_width_ui = {opening.width_ui:.4f}")
    print(f"eye_height_mv = {opening.height_v * 1e3:.2f}")
    print(f"energy_pj_per_bit = {figures['energy']:.3f}")
    print(f"clock_energy_pj_per_bit = {figures['clock_energy']:.3f}")
    if model is not None:
        agreement = abs(model["width_ui"] - opening.width_ui) / opening.width_ui * 100
        print(f"model eye width {model['width_ui']:.4f} UI at the LA output")
        print(f"agreement_pct = {agreement:.2f}")
        print_sampling(figures, model)
    print(f"settled_ns = {figures['settled_s'] * 1e9:.2f}")
    print(f"cpu_s_per_bit = {cost['total_s'] / simulated_bits:.3f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "lane"])
    parser.add_argument("--interim-codes", action="store_true",
                        help="run the lane on the interim codes, for cost runs only")
    parser.add_argument("--tolerance", action="append", default=[], metavar="NAME=VALUE",
                        help="a tighter ngspice tolerance (reltol, trtol, vntol, abstol, chgtol), for a check "
                             "of the deck's numerical error; may be repeated")
    parser.add_argument("--clock-tolerance", action="append", default=[], metavar="NAME=VALUE",
                        help="a tighter ngspice tolerance for the clock-only deck; may be repeated")
    parser.add_argument("--supply-step", action="store_true",
                        help="step die B's supplies by 50 mV halfway through the comparison and print the "
                             "sampling instants after it and the clock-to-data delay's change per mV")
    parser.add_argument("--clock-step-cap", type=float, default=None, metavar="SECONDS",
                        help=f"the clock-only deck's step cap, at most {lane_clock.STEP_CAP_S:g} s")
    arguments = parser.parse_args(argv)
    env = environment()
    directory = pathlib.Path(env["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text("set num_threads=1\n")
    (directory / "kit_cells.spice").write_text(kit_cells_text())
    if arguments.bench == "model":
        return link_model.main()
    cap = arguments.clock_step_cap
    if cap is not None and not 0 < cap <= lane_clock.STEP_CAP_S:
        raise BenchError(f"clock step cap {cap:g} s is not within (0, {lane_clock.STEP_CAP_S:g}] s")
    return lane(env, directory, arguments.interim_codes, tighter_tolerances(arguments.tolerance),
                cap, tighter_tolerances(arguments.clock_tolerance), arguments.supply_step)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
