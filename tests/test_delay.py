"""Delay-line timing: stage delays, pulse widths and the deskew bench's table figures."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import delay  # noqa: E402

VDD = 1.8
STEP_S = 1e-12
EDGE_S = 40e-12


def load_bench():
    spec = importlib.util.spec_from_file_location("deskew_bench", ROOT / "benches" / "deskew.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def square(time_s, rises_s, falls_s):
    """A clock with linear 40 ps edges whose mid-rail crossings sit at the given times."""
    values = np.zeros_like(time_s)
    for rise, fall in zip(rises_s, falls_s):
        up = np.clip((time_s - rise) / EDGE_S + 0.5, 0, 1)
        down = np.clip((time_s - fall) / EDGE_S + 0.5, 0, 1)
        values += up - down
    return VDD * values


@pytest.fixture
def chain():
    """Three stages: rise 100 / fall 120 ps, then an inverter 30 / 50 ps, then 70 / 60 ps.

    An input rising edge leaves stage 0 rising after 100 ps, stage 1 falling after 50 ps
    (the inverter's falling output) and stage 2 falling after 60 ps: 210 ps in all. An input
    falling edge takes 120 + 30 + 70 = 220 ps.
    """
    time_s = np.arange(0, 12e-9, STEP_S)
    rises = 1e-9 + np.arange(10) * 1e-9
    falls = rises + 0.5e-9
    node0 = square(time_s, rises, falls)
    node1 = square(time_s, rises + 100e-12, falls + 120e-12)
    node2 = square(time_s, falls + 120e-12 + 30e-12 - 1e-9, rises + 100e-12 + 50e-12)
    node3 = square(time_s, falls + 120e-12 + 30e-12 + 70e-12 - 1e-9, rises + 100e-12 + 50e-12 + 60e-12)
    return time_s, [node0, node1, node2, node3]


def test_crossings_of_a_ramp():
    time_s = np.linspace(0, 1e-9, 1001)
    values = VDD * time_s / 1e-9
    assert delay.crossings_s(time_s, values, VDD / 2, True) == pytest.approx([0.5e-9], abs=1e-15)
    assert delay.crossings_s(time_s, values, VDD / 2, False).size == 0


def test_chain_delays_known_answer(chain):
    time_s, nodes = chain
    rise, fall = delay.chain_delays_s(time_s, nodes, [False, True, False], VDD, [(3e-9, 5e-9), (6e-9, 9e-9)])
    assert rise == pytest.approx([210e-12, 210e-12], abs=0.1e-12)
    assert fall == pytest.approx([220e-12, 220e-12], abs=0.1e-12)


def test_chain_delays_catch_a_wrong_inversion(chain):
    time_s, nodes = chain
    rise, fall = delay.chain_delays_s(time_s, nodes, [False, False, False], VDD, [(3e-9, 5e-9)])
    assert abs(rise[0] - 210e-12) > 100e-12
    assert abs(fall[0] - 220e-12) > 100e-12


def test_chain_delays_need_whole_edges_in_each_window(chain):
    time_s, nodes = chain
    with pytest.raises(ValueError, match="no whole"):
        delay.chain_delays_s(time_s, nodes, [False, True, False], VDD, [(3.05e-9, 3.4e-9)])


def test_chain_delays_reject_a_wrong_flag_count(chain):
    time_s, nodes = chain
    with pytest.raises(ValueError):
        delay.chain_delays_s(time_s, nodes, [False, True], VDD, [(3e-9, 5e-9)])


@pytest.mark.parametrize("short_high", [True, False])
def test_pulse_widths_find_the_short_pulse_of_either_level(short_high):
    time_s = np.arange(0, 6e-9, STEP_S)
    rises = np.array([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9])
    falls = rises + 0.5e-9
    if short_high:
        falls[2] = rises[2] + 0.2e-9
    else:
        rises[3] = falls[2] + 0.2e-9
        falls[3] = rises[3] + 0.5e-9
    high, low = delay.pulse_widths_s(time_s, square(time_s, rises, falls), VDD, 0.2e-9, 5.8e-9)
    short, normal = (high, low) if short_high else (low, high)
    assert short.min() == pytest.approx(0.2e-9, abs=0.1e-12)
    assert normal.min() == pytest.approx(0.5e-9, abs=0.1e-12)


def test_pulse_widths_need_a_whole_pulse():
    time_s = np.arange(0, 2e-9, STEP_S)
    with pytest.raises(ValueError, match="no whole"):
        delay.pulse_widths_s(time_s, square(time_s, [0.5e-9], [1.0e-9]), VDD, 0.2e-9, 1.8e-9)


@pytest.mark.parametrize("garble", ["nan", "length", "order"])
def test_garbled_waveforms_raise(garble):
    time_s = np.arange(0, 2e-9, STEP_S)
    values = square(time_s, [0.5e-9], [1.0e-9])
    if garble == "nan":
        values[100] = np.nan
    elif garble == "length":
        values = values[:-1]
    else:
        time_s = time_s[::-1].copy()
    with pytest.raises(ValueError):
        delay.crossings_s(time_s, values, VDD / 2, True)


@pytest.mark.parametrize("worst_edge", ["rise", "fall"])
@pytest.mark.parametrize("worst_at_start", [True, False])
def test_table_figures_take_the_worse_edge_and_step(worst_edge, worst_at_start):
    bench = load_bench()
    codes = np.arange(256)
    rise = 2e-9 + codes * 8e-12
    fall = 2e-9 + codes * 9e-12
    big = 3 if worst_at_start else 250
    bumped = rise if worst_edge == "rise" else fall
    bumped[big + 1:] += 10e-12
    found = bench.figures(rise, fall)
    expected_step = (8e-12 if worst_edge == "rise" else 9e-12) + 10e-12
    assert found["step_max_ps"] == pytest.approx(expected_step * 1e12)
    assert found["range_ps"] == pytest.approx(min(rise[127] - rise[0], fall[127] - fall[0]) * 1e12)
    assert found["range_half_ui"] == pytest.approx(min(rise[255] - rise[0], fall[255] - fall[0]) / 1e-9)
    assert found["range_full_ui"] == pytest.approx(found["range_ps"] / 500)


def test_table_figures_see_a_falling_step():
    bench = load_bench()
    codes = np.arange(256)
    rise = 2e-9 + codes * 8e-12
    rise[128:] -= 20e-12
    found = bench.figures(rise, rise.copy())
    assert found["step_min_ps"] == pytest.approx(-12.0)


def test_delay_path_is_read_from_the_line():
    bench = load_bench()
    text, chain, inverting = bench.delay_path()
    assert "Xline_C1 line_b2 line_n1 line_qb7 vdd vss rx_dcell" in text
    assert chain[0] == "ck" and chain[-1] == "ckd"
    assert len(inverting) == len(chain) - 1
    assert sum(inverting) % 2 == 0, "the line must not invert the clock"


def test_delay_path_of_a_broken_line_raises(tmp_path):
    bench = load_bench()
    broken = tmp_path / "rx_dline.spice"
    broken.write_text((ROOT / "tests" / "cases" / "dline_broken_chain.spice").read_text())
    bench.LINE = broken
    with pytest.raises(bench.DeskewError, match="no chain"):
        bench.delay_path()


def test_table_times_every_code_once_at_1_ghz():
    bench = load_bench()
    rises, periods, changes, stop = bench.table_schedule()
    assert [code for _, code in changes] == list(range(256))
    assert np.all(periods == 1e-9)
    assert rises[-1] + periods[-1] >= stop
    windows = bench.table_windows(changes, stop)
    for (t, code), (start, end), (following, _) in zip(changes[1:-1], windows[1:-1], changes[2:]):
        assert end == following
        assert end - start == pytest.approx(bench.CODE_STEP_S - bench.TABLE_SETTLE_S)
        if code % 16:
            assert start - t == pytest.approx(bench.TABLE_SETTLE_S)
        else:
            assert start - t >= bench.CARRY_WAIT_S + code * bench.CARRY_WAIT_PER_CODE_S - 1e-15
            assert (end - t) / 1e-9 == pytest.approx(round((end - t) / 1e-9))


def slowest_line():
    """Delays of the CI run at ss_125C_1v71, the slowest corner: 5.56 ns at code 0, 8.57 ns at 255."""
    return 5.56e-9 + np.arange(256) * (8.57e-9 - 5.56e-9) / 255


def test_carry_waits_cover_the_line_at_ss():
    bench = load_bench()
    rises, periods, changes, stop = bench.table_schedule()
    windows = bench.table_windows(changes, stop)
    slowest = slowest_line()
    assert bench.carry_overrun(changes, windows, slowest, slowest) == []
    assert bench.carry_overrun(changes, windows, slowest + 0.6e-9, slowest) == [176]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_carry_overrun_names_the_late_code(edge):
    bench = load_bench()
    rises, periods, changes, stop = bench.table_schedule()
    windows = bench.table_windows(changes, stop)
    rise = np.full(256, 5e-9)
    fall = np.full(256, 5e-9)
    late = rise if edge == "rise" else fall
    late[96] = windows[96][0] - changes[96][0] + 1e-12
    late[97] = 20e-9                    # not a carry code, timed 0.6 ns after its change
    late[255] = 20e-9                   # held code, checked against whole edges instead
    assert bench.carry_overrun(changes, windows, rise, fall) == [96]


def test_events_keep_their_cases():
    bench = load_bench()
    rises, periods, strobes, stop = bench.events_schedule()
    moves = [(a.code, b.code, b.skewed) for a, b in zip(strobes, strobes[1:]) if b.counted]
    assert (127, 128, True) in moves and (128, 127, True) in moves and (15, 16, True) in moves
    assert (16, 15, False) in moves
    change = rises[np.flatnonzero(np.diff(periods))[0] + 1]
    at_change = [s for s in strobes if abs(s.rise_s - change) < 2.5e-9]
    assert len(at_change) == 1 and at_change[0].counted
    slow = [(a.code, b.code) for a, b in zip(strobes, strobes[1:]) if b.counted and b.rise_s > change]
    assert (127, 128) in slow and (128, 127) in slow
    # every strobe, the last too, leaves at least 8 ns for the line and rx_ckbuf
    times = [s.rise_s for s in strobes] + [stop]
    assert min(np.diff(times)) >= 8e-9
