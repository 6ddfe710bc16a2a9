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


def test_front_delay_is_the_phase_within_a_period():
    time_s = np.arange(0, fit_clock.FRONT_STOP_S, 2e-12)
    clock = square_clock(time_s, decks.CLOCK_FIRST_EDGE_S + 0.47e-9)
    assert fit_clock.front_delay_rising_s(time_s, clock, VDD) == pytest.approx(0.47e-9, abs=3e-12)
    with pytest.raises(decks.BenchError):
        fit_clock.front_delay_rising_s(time_s, np.zeros(time_s.size), VDD)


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


def test_clock_current_alternates_from_zero():
    step = np.ones(4000)
    time_s, current = fit_clock.clock_receive_current(
        {"tx_current_a": 0.5e-3, "tx_edge_s": 30e-12}, step, 5e-9)
    assert current[0] == 0
    high = current[np.argmin(np.abs(time_s - 0.6e-9))]
    low = current[np.argmin(np.abs(time_s - 1.1e-9))]
    assert high == pytest.approx(0.5e-3) and low == pytest.approx(-0.5e-3)


def test_clock_current_source_holds_every_point():
    time_s = np.arange(0, 101) * 5e-12
    current = 1e-4 * np.sin(time_s / 1e-10)
    lines = fit_clock.clock_current_source(time_s, current)
    assert lines[0].startswith("Bclock 0 in i=pwl(time,")
    assert lines[-1].endswith(")") and all(line.endswith(",") for line in lines[1:-1])
    numbers = [float(value) for line in lines[1:] for value in line.strip("+ ,)").split(",")]
    assert numbers[0::2] == pytest.approx(list(time_s), abs=1e-18)
    assert numbers[1::2] == pytest.approx([0.0] + list(current[1:]), rel=1e-5, abs=1e-12)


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
