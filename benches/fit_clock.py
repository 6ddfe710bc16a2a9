"""The model's fit of the forwarded clock's front end, from the lane's own clock deck.

The front deck that came before drove rx_afe from a B-source current computed from the
channel model, with no pad and no driver, and its line deck drove rx_dline from a kit
inverter's clean edge; together with the lane deck's 25 ps step cap the model and the
transistors then disagreed by 0.07 to 0.11 UI on where the slicers sample. Here the clock
runs through die A's clock driver, both pads, the clock trace and die B's clock path into the
slicers and rx_deser's load, on the deck that the lane bench times its clocks on
(benches/lane_clock.py, a 5 ps step cap), at line code 0. Two delays come from it:

    front = (rx_c2c's rising output - die A's rising clock current into the trace) + ramp / 2

where ramp is the model's driver ramp, because the model's clock current (like its data
current) starts its ramp at the symbol boundary and crosses its mean half a ramp later; and

    line correction = (clk - rx_c2c's output at code 0) - line deck at code 0

the time that rx_c2c's slower edge and the real loads add to the line deck's clean-edge
delay, taken as the same at every code, since only the first cell sees the input's edge. The
deck also gives the spacing from clk's rise to clkb's rise at code 0, which sets slicer B
against slicer A; the model takes the line deck's clk high time, moved by that spacing's
difference from it at code 0.
"""

from decks import CLOCK_PERIOD_S, BenchError
import lane_clock

# codes of the fit's clock deck: line code 0, no trim (the instant deck's trim too)
FIT_CODES = {"dly": 0, "trim_a": 0, "trim_b": 0}


def wrapped_s(value_s, period_s=CLOCK_PERIOD_S):
    """A time wrapped to half a period either side of zero."""
    return float((value_s / period_s + 0.5) % 1.0 * period_s - period_s / 2)


def clock_path_fit(env, directory, common_mode_v, swing_v, ramp_s, line_code0_s):
    """Front delay and line correction from the clock deck at code 0, with the deck's cost."""
    vdd = float(env["SIGNOFF_VDD"])
    if not ramp_s > 0:
        raise BenchError(f"driver ramp {ramp_s:g} s is not positive")
    start = lane_clock.settled_clock_start(env, directory)
    deck = lane_clock.clock_deck(env, FIT_CODES, start, lane_clock.slicer_inputs_v(common_mode_v, swing_v))
    data, cost = lane_clock.run_clock_deck(deck, directory, FIT_CODES["dly"], vdd, start)
    front_raw_s, line_raw_s = lane_clock.path_delays_s(data, vdd)
    clocks = lane_clock.clock_figures(data, vdd)
    front_s = front_raw_s + ramp_s / 2
    # the line deck's delay is whole, the clock deck's within a period
    correction_s = wrapped_s(line_raw_s - line_code0_s)
    if abs(correction_s) > 0.25 * CLOCK_PERIOD_S:
        raise BenchError(f"the clock deck's line at code 0 differs from the line deck's by {correction_s * 1e12:.0f} ps")
    ui = CLOCK_PERIOD_S / 2
    spacing_s = ui + ((clocks["clkb_phase_ui"] - clocks["clk_phase_ui"] + 0.5) % 1.0 - 0.5) * ui
    return {"front_s": front_s, "clk_to_clkb_s": spacing_s, "front_current_to_ck_s": front_raw_s,
            "line_correction_s": correction_s, "clock_deck_clk_phase_ui": clocks["clk_phase_ui"], "clock_deck_clkb_phase_ui": clocks["clkb_phase_ui"],
            "clock_deck_cpu_s": cost["total_s"]}
