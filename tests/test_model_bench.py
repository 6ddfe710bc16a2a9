# Waveform measurements of the model bench

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
import fit_clock  # noqa: E402
import lane_clock  # noqa: E402
import fit_line  # noqa: E402
import fit_slicer  # noqa: E402
import fit_tx  # noqa: E402
import fit_wake  # noqa: E402
import link_model  # noqa: E402

VDD = 1.8
PERIOD = 1e-9


def square_clock(time_s, first_rise_s, vdd=VDD, edge_s=20e-12):
    """A 1 GHz square clock whose first rising edge crosses vdd/2 at first_rise_s."""
    phase = ((time_s - first_rise_s) / PERIOD) % 1.0
    level = np.where(phase < 0.5, vdd, 0.0)
    level[time_s < first_rise_s - edge_s] = 0.0
    return level


def test_slicer_threshold_from_a_ramp():
    time_s = np.arange(0, fit_slicer.SLICER_RAMP_S, 5e-12)
    clock = square_clock(time_s, 0.5e-9)
    ramp_v = -fit_slicer.SLICER_RAMP_V + 2 * fit_slicer.SLICER_RAMP_V * time_s / fit_slicer.SLICER_RAMP_S
    for threshold in (-12e-3, 7e-3):
        # the decision of each rising edge holds until the next
        edges = time_s[np.flatnonzero(np.diff((clock > VDD / 2).astype(int)) == 1) + 1]
        decided = np.interp(time_s, edges, np.interp(edges, time_s, ramp_v) > threshold, left=0)
        q = VDD * (np.interp(time_s - 0.3e-9, time_s, decided) > 0.5)
        found = fit_slicer.slicer_threshold_v(time_s, clock, q, VDD)
        assert found == pytest.approx(threshold, abs=1.0e-3)


def test_slicer_threshold_outside_the_ramp_raises():
    time_s = np.arange(0, fit_slicer.SLICER_RAMP_S, 5e-12)
    clock = square_clock(time_s, 0.5e-9)
    with pytest.raises(decks.BenchError):
        fit_slicer.slicer_threshold_v(time_s, clock, np.full(time_s.size, VDD), VDD)


def test_settle_time_of_an_exponential():
    time_s = np.linspace(0, 3e-6, 30001)
    start = 20e-9
    value = 1.0 + 0.4 * np.exp(-(time_s - start) / 200e-9) * (time_s >= start)
    # 0.4 exp(-t / tau) falls to 0.1 after tau ln 4
    assert fit_wake.settle_time_s(time_s, value, start, 0.1) == pytest.approx(200e-9 * np.log(4), rel=0.01)
    assert fit_wake.settle_time_s(time_s, 2 - value, start, 0.1) == pytest.approx(200e-9 * np.log(4), rel=0.01)
    moving = np.linspace(0, 1, time_s.size)
    with pytest.raises(decks.BenchError):
        fit_wake.settle_time_s(time_s, moving, start, 1e-3)


def test_line_delay_from_steady_edges_in_both_polarities():
    time_s = np.arange(0, 10e-9, 2e-12)
    source = square_clock(time_s, 0.3e-9)
    delayed = square_clock(time_s, 0.3e-9 + 4.2e-9)
    assert fit_line.line_delay_rising_s(time_s, source, delayed, VDD, 4.0e-9) == pytest.approx(4.2e-9, abs=3e-12)
    # an inverted output rises half a period later, and the guide picks the period
    inverted = VDD - square_clock(time_s, 0.3e-9 + 4.2e-9)
    assert fit_line.line_delay_rising_s(time_s, source, inverted, VDD, 4.5e-9) == pytest.approx(4.7e-9, abs=3e-12)
    with pytest.raises(decks.BenchError):
        fit_line.line_delay_rising_s(time_s, source, np.zeros(time_s.size), VDD, 4e-9)


def test_cell_delay_and_line_table():
    time_s = np.arange(0, 1.4e-9, 1e-12)
    before = square_clock(time_s, 0.3e-9)
    after = square_clock(time_s, 0.377e-9)
    assert fit_line.cell_delay_s(time_s, before, after, VDD) == pytest.approx(77e-12, abs=2e-12)
    assert fit_line.cell_delay_s(time_s, before, VDD - after, VDD) == pytest.approx(77e-12, abs=2e-12)
    with pytest.raises(decks.BenchError):
        fit_line.cell_delay_s(time_s, after, before, VDD)

    # cells on bits 7, 6, 7 and one fine cell with selects on bits 0 and 1
    structure = ([7, 6, 7], [[0, 1]])
    steps = {"off": 70e-12, "cell": 80e-12, "fine": [5e-12, 10e-12]}
    assert fit_line.unscaled_line_s(steps, structure, 0b11000011) == pytest.approx(3 * 80e-12 + 15e-12)
    assert fit_line.unscaled_line_s(steps, structure, 0b01000010) == pytest.approx(80e-12 + 10e-12)
    top = fit_line.unscaled_line_s(steps, structure, 255)
    table, scale = fit_line.line_table_s(4e-9, 4e-9 + 1.2 * top, steps, structure, [0, 1, 64, 255])
    assert scale == pytest.approx(1.2)
    assert table[1] - table[0] == pytest.approx(1.2 * 5e-12)
    assert table[2] - table[0] == pytest.approx(1.2 * 80e-12)
    with pytest.raises(decks.BenchError):
        fit_line.line_table_s(4e-9, 3e-9, steps, structure, [0, 255])
    with pytest.raises(decks.BenchError):
        fit_line.bit_of_select("q7")


def test_launch_skew_of_the_clock_against_the_data_quadrature():
    time_s = np.arange(0, fit_tx.LAUNCH_STOP_S, 1e-12)
    # data toggling every UI with crossings at 0.2 ns + k UI, clock rising 40 ps before quadrature
    data = np.where(((time_s - 0.2e-9) / fit_tx.UI_S) % 2.0 < 1.0, 0.5e-3, -0.5e-3)
    clock = np.where(((time_s - 0.41e-9) / PERIOD) % 1.0 < 0.5, 0.5e-3, -0.5e-3)
    assert fit_tx.launch_skew_s(time_s, data, clock) == pytest.approx(-40e-12, abs=1.5e-12)
    # a whole UI later is the same skew
    clock = np.where(((time_s - 0.91e-9) / PERIOD) % 1.0 < 0.5, 0.5e-3, -0.5e-3)
    assert fit_tx.launch_skew_s(time_s, data, clock) == pytest.approx(-40e-12, abs=1.5e-12)
    with pytest.raises(decks.BenchError):
        fit_tx.launch_skew_s(time_s, data, np.zeros(time_s.size))


def test_serialiser_stage_is_the_last_mux_and_its_latches():
    stage, inputs = fit_tx.serialiser_stage()
    assert inputs == ["s2a", "s2b"]
    assert any(line.split()[-1] == "cmos_mux2" and "dout" in line.split() for line in stage)
    assert all(" vss" not in line for line in stage)


def test_offset_sigma_by_process_group():
    assert link_model.offset_sigma_v("ss_n40C_1v71") == pytest.approx(14e-3)
    assert link_model.offset_sigma_v("ss_125C_1v71_rclow") == pytest.approx(14e-3)
    assert link_model.offset_sigma_v("ff_n40C_1v89") == pytest.approx(18e-3)
    assert link_model.offset_sigma_v("tt_025C_1v80") == pytest.approx(18e-3)


def test_offset_sigma_of_an_unknown_corner_fails():
    with pytest.raises(decks.BenchError):
        link_model.offset_sigma_v("nokit_025C_1v80")


def test_netlist_sources_split_extracted_from_schematic():
    extracted, schematic = decks.netlist_sources(ROOT / "tests" / "cases" / "netlist_sources.spice")
    assert extracted == ["rx_rgc", "rx_sdc1"]
    assert schematic == ["bias_gen", "cmos_latch"]
    assert decks.sources_label(extracted, schematic) == \
        "extracted rx_rgc, rx_sdc1; schematic bias_gen, cmos_latch"
    assert decks.sources_label([], schematic) == "every block from its schematic"
    assert decks.sources_label(extracted, []) == "every block extracted"


def test_netlist_sources_of_a_schematic_netlist(tmp_path):
    text = (ROOT / "tests" / "cases" / "netlist_sources.spice").read_text()
    plain = tmp_path / "plain.spice"
    plain.write_text(text.replace(", extracted by the project", "").replace(", extracted by Magic", ""))
    assert decks.netlist_sources(plain) == ([], ["bias_gen", "cmos_latch", "rx_rgc", "rx_sdc1"])


@pytest.mark.parametrize("name", ["netlist_marked_undefined.spice", "no_such_netlist.spice", "logic_results.xml"])
def test_netlist_sources_of_a_missing_or_garbled_netlist_fails(name):
    with pytest.raises(decks.BenchError):
        decks.netlist_sources(ROOT / "tests" / "cases" / name)


def clock_deck_waves(current_rise_s, ck_rise_s, clk_rise_s, clkb_rise_s, stop_s=lane_clock.STOP_S):
    """Waves as the clock deck saves them: die A's current (+-0.3 mA about 0.1 mA), rx_c2c's output,
    clk and clkb, each a 1 GHz square rising first at the given time."""
    time_s = np.arange(0, stop_s, 1e-12)
    current = 0.1e-3 + 0.6e-3 * (square_clock(time_s, current_rise_s, vdd=1.0) - 0.5)
    return {"time": time_s, "i(vsense_clk)": current, "v(xrx.ck)": square_clock(time_s, ck_rise_s),
            "v(clk)": square_clock(time_s, clk_rise_s), "v(clkb)": square_clock(time_s, clkb_rise_s)}


def test_clock_deck_front_and_line_delays_have_known_answers():
    # current at 0.30 ns, rx_c2c's output 0.68 ns after it, clk 0.62 ns (mod 1 ns) after that
    data = clock_deck_waves(0.30e-9, 0.98e-9, 0.98e-9 + 5.62e-9, 0.98e-9 + 6.12e-9)
    front_s, line_s = lane_clock.path_delays_s(data, VDD)
    assert front_s == pytest.approx(0.68e-9, abs=2e-12)
    assert line_s == pytest.approx(0.62e-9, abs=2e-12)
    # clk and clkb swapped: the line's delay moves by half a period
    swapped = dict(data, **{"v(clk)": data["v(clkb)"]})
    assert lane_clock.path_delays_s(swapped, VDD)[1] == pytest.approx(0.12e-9, abs=2e-12)
    # an inverted current rises half a period later, so the front is half a period shorter
    inverted = dict(data, **{"i(vsense_clk)": 0.2e-3 - data["i(vsense_clk)"]})
    assert lane_clock.path_delays_s(inverted, VDD)[0] == pytest.approx(0.18e-9, abs=2e-12)


def test_clock_deck_phases_and_scatter():
    data = clock_deck_waves(0.30e-9, 0.98e-9, 0.98e-9 + 5.62e-9, 0.98e-9 + 6.12e-9)
    figures = lane_clock.clock_figures(data, VDD)
    # clk rises at 6.60 ns and clkb at 7.10 ns, both 0.10 ns into a UI of 0.5 ns: 0.2 UI; clk
    # 0.10 ns later sits at 0.4 UI
    assert figures["clk_phase_ui"] == pytest.approx(0.2, abs=0.005)
    assert figures["clkb_phase_ui"] == pytest.approx(0.2, abs=0.005)
    for name in ("clk_rise_scatter_s", "clk_fall_scatter_s", "clkb_rise_scatter_s", "clkb_fall_scatter_s"):
        assert figures[name] < 1e-12
    later = clock_deck_waves(0.30e-9, 0.98e-9, 0.98e-9 + 5.72e-9, 0.98e-9 + 6.12e-9)
    assert lane_clock.clock_figures(later, VDD)["clk_phase_ui"] == pytest.approx(0.4, abs=0.005)


def test_clock_deck_refuses_a_short_or_flat_run():
    short = clock_deck_waves(0.30e-9, 0.98e-9, 1.6e-9, 2.1e-9, stop_s=20e-9)
    with pytest.raises(decks.BenchError):
        lane_clock.clock_figures(short, VDD)
    with pytest.raises(decks.BenchError):
        lane_clock.path_delays_s(short, VDD)
    flat = clock_deck_waves(0.30e-9, 0.98e-9, 1.6e-9, 2.1e-9)
    flat["i(vsense_clk)"] = np.full(flat["time"].size, 1e-4)
    with pytest.raises(decks.BenchError):
        lane_clock.path_delays_s(flat, VDD)


def test_slicer_inputs_and_la_levels():
    assert lane_clock.slicer_inputs_v(1.5, 0.4) == pytest.approx((1.7, 1.3))
    for swing in (0.0, -0.1, 3.5):
        with pytest.raises(decks.BenchError):
            lane_clock.slicer_inputs_v(1.5, swing)
    time_s = np.arange(0, 100e-9, 10e-12)
    lap = 1.5 + 0.2 * np.sign(np.sin(2 * np.pi * time_s / 1e-9))
    lan = 3.0 - lap
    common, swing = lane_clock.la_levels_v(time_s, lap, lan, 10e-9, 90e-9)
    assert common == pytest.approx(1.5, abs=1e-3) and swing == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(decks.BenchError):
        lane_clock.la_levels_v(time_s, lap, lan, 200e-9, 300e-9)


def test_clock_fit_wraps_the_line_correction_and_adds_half_a_ramp():
    assert fit_clock.wrapped_s(0.7e-9) == pytest.approx(-0.3e-9)
    assert fit_clock.wrapped_s(-0.2e-9) == pytest.approx(-0.2e-9)
    assert fit_clock.wrapped_s(5.62e-9 - 5.58e-9 + 0.0) == pytest.approx(40e-12)


def test_worst_lane_k_and_margin_terms():
    # one lane at 95 %: the familiar 1.96; sixteen lanes at 99 %: 3.42
    assert link_model.worst_lane_k(1, 0.95) == pytest.approx(1.960, abs=1e-3)
    assert link_model.worst_lane_k(16, 0.99) == pytest.approx(3.42, abs=0.01)
    assert link_model.worst_lane_k(16, 0.99) > link_model.worst_lane_k(1, 0.99)
    for lanes, link_yield in ((16, 1.0), (16, 0.0), (0, 0.99)):
        with pytest.raises(decks.BenchError):
            link_model.worst_lane_k(lanes, link_yield)
    terms = link_model.margin_assumptions("ss_n40C_1v71")
    assert terms["duty_ui"] == pytest.approx(3.42 * 25.6e-12 / 0.5e-9, rel=0.01)
    assert terms["half_step_ui"] == pytest.approx(18.97e-12 / 2 / 0.5e-9)
    assert link_model.margin_assumptions("tt_025C_1v80")["duty_ui"] > terms["duty_ui"]
    with pytest.raises(decks.BenchError):
        link_model.margin_assumptions("nokit_corner")


def test_clock_deck_starts_the_code_and_caps_the_step():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_CORNER": "tt_025C_1v80",
           "SIGNOFF_VDD": "1.8"}
    codes = {"dly": 0b01001011, "trim_a": 33, "trim_b": 1}
    deck = lane_clock.clock_deck(env, codes, {"c3p": 1.3}, (1.7, 1.3))
    ic = next(line for line in deck.splitlines() if line.startswith(".ic "))
    assert ic == ".ic v(xrx.c3p)=1.30000"
    # the code on the pins from the start, taken on the lane's load strobe
    for bit, value in enumerate([1, 1, 0, 1, 0, 0, 1, 0]):
        assert f"Vdly{bit} dly{bit}_ideal 0 {1.8 * value}" in deck
    assert "Vload load_ideal 0 pwl(0.0000e+00 0 3.0000e-09 0 3.0400e-09 1.8" in deck
    assert ".tran 1p " in deck and deck.split(".tran 1p ")[1].split()[2] == "5e-12"
    assert "noopiter rshunt=1e+12" in deck
    assert "Vtrima0 trima0_ideal 0 1.8" in deck and "Vtrimb1 trimb1_ideal 0 0" in deck
    tight = lane_clock.clock_deck(env, codes, {}, (1.7, 1.3), step_cap_s=2e-12, tolerances={"reltol": 1e-5})
    assert tight.split(".tran 1p ")[1].split()[2] == "2e-12" and "reltol=1e-05" in tight
    with pytest.raises(decks.BenchError):
        lane_clock.clock_deck(env, dict(codes, dly=256), {}, (1.7, 1.3))


def test_line_code_reads_the_latches_at_the_end():
    data = {f"v(xrx.xdelay.q{bit})": np.array([0.0, VDD * ((0b10010110 >> bit) & 1)]) for bit in range(8)}
    assert lane_clock.line_code(data, VDD) == 0b10010110
    data["v(xrx.xdelay.q7)"] = np.array([VDD, 0.1])
    assert lane_clock.line_code(data, VDD) == 0b00010110
