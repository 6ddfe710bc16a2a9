"""The lane's forwarded clock alone, on a converged deck, for every figure that times an edge.

The lane deck runs trap at ngspice's default tolerances with a 25 ps step cap, and at the slow
corners the step that holds each slicer-clock crossing is the whole cap: against reltol 1e-5
with a 2 ps cap its clk came out 50 to 90 ps late. A 5 ps cap on the whole lane costs 2.2
times its iterations, so the clock is timed here instead, in a deck of the clock's own path
with the lane deck's netlist, codes and starting levels:

    die A's fck/fckb sources, behind the same kit inverters -> tx_lane's bias and clock driver
    -> pad, 10 mm clock trace with its two quiet neighbours, pad -> die B's bias and the clock
    path of rx_core, instance for instance (rx_afe, rx_sdc2, rx_acc, two rx_la_stage, rx_c2c,
    rx_dline, rx_ckbuf) -> slicers A and B on clk and clkb and rx_deser's clock load.

Die B's instances sit in a wrapper subcircuit instanced as Xrx, so the lane's starting levels
(settled_clock_start below, .ic on xrx.*) hold in both. What the deck leaves out is
the data: the serialiser, the data driver, the data trace and neighbours and die B's data
path. The slicers' inputs are held at the LA output's common mode, one side up by half the
LA's swing, so both slicers regenerate every cycle as they do on data; which way they
resolve changes the clock pins' charge very little. The data path shares only die B's
bias_gen with the clock, whose nodes carry DC.

The eye centre stays the lane deck's (it moved 3 to 4 ps with tolerance); only the clock's
crossings come from here.
"""

import numpy as np

from decks import (CLOCK_PERIOD_S, FORWARD_DELAY_S, METHOD, ROOT, TERMINATION_V, BenchError, deser_load, driven,
                   pulse_clock, run_ngspice, static_bit)
from measure import timing

UI_S = CLOCK_PERIOD_S / 2
CHANNEL = ["chan_section", "chan_10mm", "pad_esd"]

# ngspice's step cap over the whole deck. At ss_n40C_1v71 the slicer clock moved by 68 ps
# between a 25 ps and a 5 ps cap, and rx_c2c's output by under 1 ps: the error is the line's
# and rx_ckbuf's, whose edges the solver steps over. Against reltol 1e-5 with a 2 ps cap, see
# doc/design_notes.rst (Sampling rows on a converged clock).
STEP_CAP_S = 5e-12
# rx_dline's code latches power up in no defined state, so the code is loaded once, for
# two word clocks, as soon as the forwarded clock runs, in the lane deck and here alike.
# Started from .ic instead, the latches broke the operating point at ff_n40C_1v89: ngspice fell
# back to a transient operating point, which ignores .ic (doc/design_notes.rst).
LOAD_RISE_S = 3e-9
LOAD_FALL_S = 11e-9
# rx_acc and rx_c2c start from the lane's settled levels, and the lane's slicer clock is within
# 5 ps of its final phase by 12.5 ns at every corner (its settled_ns). Ten periods from 16 ns
# are timed; rx_c2c's output still drifts by 1 to 2 ps in them.
TIMED_FROM_S = 16e-9
TIMED_PERIODS = 10
STOP_S = TIMED_FROM_S + TIMED_PERIODS * CLOCK_PERIOD_S + 0.5e-9
# With a step of die B's supply, as the lane has halfway through its comparison, the step
# follows the timed span and ten more periods are timed once it has settled.
DROOP_EDGE_S = 5e-9
DROOP_START_S = STOP_S
AFTER_FROM_S = DROOP_START_S + DROOP_EDGE_S + 10e-9
STOP_DROOP_S = AFTER_FROM_S + TIMED_PERIODS * CLOCK_PERIOD_S + 0.5e-9
RSHUNT_OHM = 1e12
SAVES = (["v(clk)", "v(clkb)", "v(xrx.ck)", "i(vsense_clk)"] + [f"v(xrx.xdelay.q{bit})" for bit in range(8)] +
         [f"v(xrx.{node})" for node in ("c3p", "c3n", "xclock_c2c.gp", "xclock_c2c.gn")])

# rx_core's clock path, instance for instance, up to rx_c2c
FRONT = ["Xbias vss nbias pbias vref vdd_data vss bias_gen",
         "Xclock_afe pad_clk c1p c1n vref nbias pbias vdd_clk vss rx_afe",
         "Xclock_sdc2 c1p c1n c2p c2n nbias vdd_clk vdd_clk vss rx_sdc2",
         "Xclock_coupling c2p c2n c3p c3n vdd_clk vss rx_acc",
         "Xclock_la1 c3p c3n c4p c4n vss vdd_clk vdd_clk vss nbias vdd_clk vss rx_la_stage",
         "Xclock_la2 c4p c4n c5p c5n vss vdd_clk vdd_clk vss nbias vdd_clk vss rx_la_stage",
         "Xclock_c2c c5p c5n ck ck_b vdd_clk vss rx_c2c"]
# and on through the line and rx_ckbuf to the slicers, as rx_core places them
CLOCK_PATH = "\n".join([
    ".subckt lane_clock_rx pad_clk dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 load",
    "+ trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5",
    "+ lap lan qa qb clk clkb vdd_data vdd_clk vss"] + FRONT + [
    "Xdelay ck ckd dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 load vdd_clk vss rx_dline",
    "Xclock_buffer ckd clk clkb vdd_clk vss rx_ckbuf",
    "Xslicer_a lap lan clk trima0 trima1 trima2 trima3 trima4 trima5 qa qa_b vdd_data vss rx_slicer",
    "Xslicer_b lap lan clkb trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 qb qb_b vdd_data vss rx_slicer",
    ".ends lane_clock_rx", ""])

# die A's clock half of tx_lane: its bias and the clock driver
CLOCK_SOURCE = """\
.subckt lane_clock_tx fck fckb clk_en pad_clk vdd_data vdd_clk vss
Xbias vss nbias pbias vref vdd_data vss bias_gen
Xclock_driver fck fckb clk_en nbias pbias pad_clk vdd_clk vss tx_drv
.ends lane_clock_tx
"""


def delay_code_lines(code, vdd):
    """The line's code pins, set from the start and taken on one load strobe once the clock runs."""
    text = "".join(static_bit(f"dly{bit}", (code >> bit) & 1, vdd) for bit in range(8))
    text += static_bit("load", 0, vdd, ((LOAD_RISE_S, 1), (LOAD_FALL_S, 0)))
    return text, " ".join(f"dly{bit}" for bit in range(8)) + " load"


def die_b_supply(vdd, step_v):
    """Die B's supply: vdd, then a step of step_v over DROOP_EDGE_S after the timed span."""
    if not step_v:
        return f"{vdd}"
    end = DROOP_START_S + DROOP_EDGE_S
    return f"pwl(0 {vdd} {DROOP_START_S:.4e} {vdd} {end:.4e} {vdd + step_v:.4f})"


def die_a_and_trace(env, title, droop_v=0.0):
    """Deck head, supplies, die A's clock source and driver, the pads and the clock trace, as lines."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"lerwick-span {title} at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             ".include kit_cells.spice"]
    lines += [f".include {ROOT / 'circuits' / (name + '.spice')}" for name in ("rx_afe", "rx_dline")]
    lines += [f".include {ROOT / 'channel' / (name + '.spice')}" for name in CHANNEL]
    lines += [CLOCK_SOURCE, CLOCK_PATH]
    die_b = die_b_supply(vdd, droop_v)
    lines += [f"Vdata vdd_data 0 {vdd}", f"Vclock vdd_clk 0 {vdd}", f"Vrx_data vdd_rx_data 0 {die_b}",
              f"Vrx_clock vdd_rx_clk 0 {die_b}", f"Vdeser vdd_deser 0 {die_b}",
              f"Vbench vbench 0 {vdd}", "Vss vss 0 0", f"Vterm vterm 0 {TERMINATION_V}"]
    text = driven("fck", pulse_clock(CLOCK_PERIOD_S, FORWARD_DELAY_S, vdd))
    text += driven("fckb", pulse_clock(CLOCK_PERIOD_S, FORWARD_DELAY_S, vdd, invert=True))
    text += static_bit("clk_en", 1, vdd)
    lines.append(text)
    # die A's clock current into the trace is sensed after the pad, as the model's launch deck has it
    lines.append("Xtx fck fckb clk_en tx_pad_clk vdd_data vdd_clk vss lane_clock_tx")
    lines.append("Xpad_tx_pad_clk tx_pad_clk vdd_data vss pad_esd")
    lines.append("Xpad_rx_pad_clk rx_pad_clk vdd_rx_data vss pad_esd")
    lines.append("Vsense_clk tx_pad_clk trace_clk 0")
    lines.append("Xclock_channel trace_clk rx_pad_clk quiet1_near quiet1_far quiet2_near quiet2_far vss chan_10mm")
    for node in ("quiet1_near", "quiet1_far", "quiet2_near", "quiet2_far"):
        lines.append(f"R{node} {node} vterm 50")
    return lines


def clock_deck(env, codes, clock_start, slicer_input_v, step_cap_s=STEP_CAP_S, tolerances=None, droop_v=0.0):
    """The clock-only deck; slicer_input_v = (lap, lan) held at the slicers' inputs; die B's
    supplies step by droop_v after the timed span."""
    vdd = float(env["SIGNOFF_VDD"])
    code = codes["dly"]
    if not 0 <= code < 256:
        raise BenchError(f"line code {code} is outside 8 bits")
    lines = die_a_and_trace(env, "lane clock alone", droop_v)
    text, code_nodes = delay_code_lines(code, vdd)
    for slicer_name in ("a", "b"):
        for bit in range(6):
            text += static_bit(f"trim{slicer_name}{bit}", (codes["trim_" + slicer_name] >> bit) & 1, vdd)
    lines.append(text)
    lines.append(f"Vlap lap 0 {slicer_input_v[0]:.5f}\nVlan lan 0 {slicer_input_v[1]:.5f}")
    lines.append("Xrx rx_pad_clk " + code_nodes + " " +
                 " ".join(f"trima{bit}" for bit in range(6)) + " " + " ".join(f"trimb{bit}" for bit in range(6)) +
                 " lap lan qa qb clk clkb vdd_rx_data vdd_rx_clk vss lane_clock_rx")
    lines.append(deser_load())
    lines.append(".ic " + " ".join(f"v(xrx.{node})={value:.5f}" for node, value in clock_start.items()))
    lines.append(".save " + " ".join(SAVES))
    extra = "".join(f" {name}={value:g}" for name, value in (tolerances or {}).items())
    # A 1 Tohm shunt from every node, of the order of ngspice's own gmin: without it the operating
    # point failed at ff_n40C_1v89 on code 0 (gmin and source stepping both), and ngspice's
    # fallback to a transient operating point drops the starting levels.
    lines.append(f".options method={METHOD} acct klu noopiter rshunt={RSHUNT_OHM:g}" + extra)
    lines.append(f".tran 1p {STOP_DROOP_S if droop_v else STOP_S:.4e} 0 {step_cap_s:.3g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def coupling_deck(env, initial=None):
    """Operating point of die B's clock path up to rx_c2c, the clock held in its state at t = 0."""
    lines = die_a_and_trace(env, "clock path operating point")
    lines += [line.replace(" pad_clk ", " rx_pad_clk ").replace(" vdd_clk", " vdd_rx_clk").replace(" vdd_data", " vdd_rx_data")
              for line in FRONT]
    # .ic only holds in a transient's operating point, so that is what the second pass runs
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in initial.items()))
        lines += [".tran 1p 2p", ".end"]
    else:
        lines += [".op", ".end"]
    return "\n".join(lines) + "\n"


def settled_clock_start(env, directory):
    """Levels at t = 0 of the clock path's two AC couplings as if the clock had run for long.

    With the clock running, a coupling capacitor holds the mean of its input less the mean
    of its output, and the input's mean is the midpoint of its two static levels. At t = 0
    the input still sits at one static level, so the output starts half the static
    differential away from its own bias (rx_acc's divider, rx_c2c's trip point). The first
    operating point gives rx_acc's levels, and a second one, with those held, gives the
    LA output that rx_c2c sees at t = 0. The clock path's operating point does not depend
    on the data or the codes, so the deck holds only the clock's own path.
    """
    data, _ = run_ngspice(coupling_deck(env), "coupling_acc", directory, timed=False)
    half_v = float(data["v(c2p)"][0] - data["v(c2n)"][0]) / 2
    divider_v = float(data["v(xclock_coupling.vcm)"][0])
    start = {"c3p": divider_v + half_v, "c3n": divider_v - half_v}

    data, _ = run_ngspice(coupling_deck(env, start), "coupling_c2c", directory, timed=False)
    half_v = float(data["v(c5p)"][0] - data["v(c5n)"][0]) / 2
    start["xclock_c2c.gp"] = float(data["v(xclock_c2c.gp)"][0]) + half_v
    start["xclock_c2c.gn"] = float(data["v(xclock_c2c.gn)"][0]) - half_v
    return start


def line_code(data, vdd):
    """The code that rx_dline's latches hold at the end of a run."""
    return sum(1 << bit for bit in range(8) if float(data[f"v(xrx.xdelay.q{bit})"][-1]) > vdd / 2)


def run_clock_deck(deck_text, directory, code, vdd, clock_start, name="clock"):
    """Run the clock deck, and check that its operating point held the starting levels (ngspice
    drops .ic when it falls back to a transient operating point) and that the line took the code."""
    data, cost = run_ngspice(deck_text, name, directory)
    log = (directory / f"{name}.log").read_text(errors="replace")
    if "Transient op started" in log:
        raise BenchError(f"{name}: the operating point failed and ngspice ignored the starting levels, see {name}.log")
    for node, value in clock_start.items():
        key = f"v(xrx.{node})"
        if key not in data or abs(float(data[key][0]) - value) > 1e-3:
            raise BenchError(f"{name}: {node} did not start at {value:.4f} V")
    taken = line_code(data, vdd)
    if taken != code:
        raise BenchError(f"{name}: the line holds code {taken} at the end, not {code}")
    return data, cost


def slicer_inputs_v(common_mode_v, swing_v):
    """(lap, lan) for the clock deck: the LA output's common mode, lap up by half its swing."""
    if not 0 < swing_v < 2 * common_mode_v:
        raise BenchError(f"LA output swing {swing_v:.3f} V about {common_mode_v:.3f} V makes no input")
    return common_mode_v + swing_v / 2, common_mode_v - swing_v / 2


def la_levels_v(time_s, lap_v, lan_v, t_start_s, t_stop_s):
    """The LA output's common mode and differential swing (90th percentile of its magnitude)."""
    keep = (time_s >= t_start_s) & (time_s <= t_stop_s)
    if keep.sum() < 10:
        raise BenchError("too few points of the LA output to take its levels")
    return float(np.mean(lap_v[keep] + lan_v[keep]) / 2), float(np.percentile(np.abs(lap_v[keep] - lan_v[keep]), 90))


def timed_span_s(time_s, after=False):
    """The timed span, or with after the one that follows die B's supply step."""
    t_start = AFTER_FROM_S if after else TIMED_FROM_S
    t_stop = t_start + TIMED_PERIODS * CLOCK_PERIOD_S
    if time_s[-1] < t_stop:
        raise BenchError(f"the clock deck stopped at {time_s[-1] * 1e9:.2f} ns, short of {t_stop * 1e9:.2f} ns")
    return t_start, t_stop


def clock_figures(data, vdd, after=False):
    """Both clocks' phase within a UI, and their edge scatter, rising and falling, over the timed span
    (with after, the span after die B's supply step)."""
    time_s = data["time"]
    start, stop = timed_span_s(time_s, after)
    figures = {}
    for name in ("clk", "clkb"):
        wave = data[f"v({name})"]
        figures[name + "_phase_ui"] = timing.clock_phase(time_s, wave, vdd, start, stop, UI_S)
        figures[name + "_rise_scatter_s"] = timing.edge_scatter_s(time_s, wave, vdd, start, stop,
                                                                 CLOCK_PERIOD_S)[0]
        figures[name + "_fall_scatter_s"] = timing.edge_scatter_s(time_s, vdd - wave, vdd, start, stop,
                                                                 CLOCK_PERIOD_S)[0]
    return figures


def phase_s(time_s, wave, start_s, stop_s, period_s, mean=None):
    """Mean phase, within a period, of the wave's rising crossings of the middle of its swing
    (or of mean, where given) in [start_s, stop_s]."""
    window = (time_s >= start_s) & (time_s <= stop_s)
    part = wave[window]
    if part.size < 10 or not np.ptp(part) > 1e-6 * np.max(np.abs(part)):
        raise BenchError("a flat wave has no crossings")
    centre = float(np.mean(part)) if mean is None else mean
    scaled = 0.5 + 0.5 * (wave - centre) / float(np.max(np.abs(part - centre)))
    try:
        return timing.clock_phase(time_s, scaled, 1.0, start_s, stop_s, period_s) * period_s
    except ValueError as error:
        raise BenchError(f"no clock phase: {error}") from error


def path_delays_s(data, vdd, after=False):
    """Die A's rising clock current into the trace to rx_c2c's rising output (the front) and on
    to clk (the line and rx_ckbuf), each within one period, over the timed span.

    The current crosses its own mean; rx_c2c's output and clk cross mid-supply.
    """
    time_s = data["time"]
    start, stop = timed_span_s(time_s, after)
    period = CLOCK_PERIOD_S
    launch = phase_s(time_s, data["i(vsense_clk)"], start, stop, period)
    ck = phase_s(time_s, data["v(xrx.ck)"], start, stop, period, mean=vdd / 2)
    clk = phase_s(time_s, data["v(clk)"], start, stop, period, mean=vdd / 2)
    return (ck - launch) % period, (clk - ck) % period
