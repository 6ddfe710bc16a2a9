import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import aperture

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
import slicer_aperture as bench  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDD_V = 1.8
PS = 1e-12


def ramp(time_s, start_s, duration_s, low_v, high_v):
    return np.interp(time_s, [start_s, start_s + duration_s], [low_v, high_v])


# the flip search on a synthetic comparator with known flip points

def ideal_decide(flips_s, rising):
    """A data crossing before flips_s[name] is caught: a rising step then gives 1, a falling step 0."""
    def decide(delays):
        return {name: ((delay < flips_s[name]) == rising[name], delay) for name, delay in delays.items()}
    return decide


def test_bisection_finds_known_flips_of_both_edges():
    flips_s = {"rise": 23.4 * PS, "fall": -7.1 * PS}
    decide = ideal_decide(flips_s, {"rise": True, "fall": False})
    found = aperture.bisect_flips(decide, {"rise": (-96 * PS, 160 * PS), "fall": (-96 * PS, 160 * PS)}, 12)
    for name, flip in found.items():
        assert flip.width_s == pytest.approx(256 * PS / 4096)
        assert flip.early_s <= flips_s[name] <= flip.late_s
        # the results kept are those of the runs at the bracket's ends
        assert flip.early_result == flip.early_s and flip.late_result == flip.late_s
    assert found["rise"].delay_s == pytest.approx(23.4 * PS, abs=0.04 * PS)
    instant = aperture.sampling_instant_s(found["rise"].delay_s, found["fall"].delay_s)
    assert instant == pytest.approx(8.15 * PS, abs=0.04 * PS)


def test_bisection_counts_its_runs():
    calls = []

    def decide(delays):
        calls.append(dict(delays))
        return {name: (delay < 0.0, delay) for name, delay in delays.items()}

    aperture.bisect_flips(decide, {"rise": (-1.0, 3.0)}, 5)
    assert len(calls) == 2 + 5
    assert [call["rise"] for call in calls[:3]] == [-1.0, 3.0, 1.0]


def test_bracket_without_a_flip_raises():
    decide = ideal_decide({"rise": 200 * PS}, {"rise": True})
    with pytest.raises(ValueError, match="no flip"):
        aperture.bisect_flips(decide, {"rise": (-96 * PS, 160 * PS)}, 12)


def test_missing_or_odd_decisions_raise():
    with pytest.raises(ValueError, match="no decision"):
        aperture.bisect_flips(lambda delays: {}, {"rise": (0.0, 1.0)}, 3)
    with pytest.raises(ValueError, match="not a bool"):
        aperture.bisect_flips(lambda delays: {"rise": (0.7, None)}, {"rise": (0.0, 1.0)}, 3)
    with pytest.raises(ValueError, match="not increasing"):
        aperture.bisect_flips(lambda delays: {}, {"rise": (1.0, 0.0)}, 3)


def test_aperture_is_late_minus_early_and_refuses_a_swap():
    assert aperture.aperture_s(24.5 * PS, 65.0 * PS) == pytest.approx(40.5 * PS)
    with pytest.raises(ValueError, match="negative"):
        aperture.aperture_s(65.0 * PS, 24.5 * PS)


# crossings and decisions on synthetic waveforms

@pytest.fixture
def trial():
    """clk rises through vdd/2 at 1.250 ns (falls at 0.75 ns before it); the pins cross 0 at
    1.280 ns rising, and qa goes high 100 ps after clk."""
    time_s = np.arange(0, 2.2e-9, 1e-12)
    clock = np.where(time_s < 1e-9, ramp(time_s, 0.73e-9, 40 * PS, VDD_V, 0.0), ramp(time_s, 1.23e-9, 40 * PS, 0.0, VDD_V))
    pins = ramp(time_s, 1.25e-9, 60 * PS, -0.3, 0.3)
    qa = ramp(time_s, 1.33e-9, 40 * PS, 0.0, VDD_V)
    return time_s, clock, pins, qa


def test_mid_supply_crossing_takes_the_rising_edge(trial):
    time_s, clock, *_ = trial
    # the falling edge at 0.75 ns lies inside the window and must be passed over
    assert aperture.mid_supply_crossing_s(time_s, clock, VDD_V, 0.5e-9, 1.6e-9) == pytest.approx(1.25e-9, abs=0.01 * PS)
    with pytest.raises(ValueError, match="no rising crossing"):
        aperture.mid_supply_crossing_s(time_s, clock, VDD_V, 1.4e-9, 2.0e-9)


def test_crossing_direction_and_level(trial):
    time_s, _, pins, _ = trial
    assert aperture.crossing_s(time_s, pins, 0.0, "rising", 1e-9, 2e-9) == pytest.approx(1.28e-9, abs=0.01 * PS)
    assert aperture.crossing_s(time_s, pins, 0.15, "rising", 1e-9, 2e-9) == pytest.approx(1.295e-9, abs=0.01 * PS)
    with pytest.raises(ValueError, match="no falling crossing"):
        aperture.crossing_s(time_s, pins, 0.0, "falling", 1e-9, 2e-9)


def trial_run(pins_from_v, pins_to_v, crossing_s, edge_s=1.25e-9):
    """Vectors of a bench run around one trial's edge: clk rises through vdd/2 at edge_s, the
    pins ramp over 60 ps so as to cross 0 at crossing_s, and qa goes high 100 ps after clk."""
    time_s = np.arange(edge_s - 0.75e-9, edge_s + 1.05e-9, 1e-12)
    clock = ramp(time_s, edge_s - 20 * PS, 40 * PS, 0.0, VDD_V)
    start_s = crossing_s - 60 * PS * (0 - pins_from_v) / (pins_to_v - pins_from_v)
    pins = ramp(time_s, start_s, 60 * PS, pins_from_v, pins_to_v)
    qa = ramp(time_s, edge_s + 80 * PS, 40 * PS, 0.0, VDD_V)
    return {"time": time_s, "v(clk)": clock, "v(pa)": 1.5 + pins / 2, "v(na)": 1.5 - pins / 2, "v(qa)": qa}, start_s


@pytest.mark.parametrize("offset_ps", [30.0, -12.5])
def test_trial_result_is_positive_when_data_crosses_after_the_clock(offset_ps):
    data, start_s = trial_run(-0.3, 0.3, 1.25e-9 + offset_ps * PS)
    one, delay = bench.trial_result(data, "rise", start_s, 60 * PS, VDD_V)
    assert one is True
    assert delay == pytest.approx(offset_ps * PS, abs=0.01 * PS)


def test_trial_result_takes_the_step_direction_of_its_trial():
    # the fall trial sits on the source's edge at 3 ns
    data, start_s = trial_run(0.3, -0.3, 3.27e-9, edge_s=3.25e-9)
    one, delay = bench.trial_result(data, "fall", start_s, 60 * PS, VDD_V)
    assert one is True and delay == pytest.approx(20 * PS, abs=0.01 * PS)
    data, start_s = trial_run(-0.3, 0.3, 3.27e-9, edge_s=3.25e-9)
    with pytest.raises(ValueError, match="no falling crossing"):
        bench.trial_result(data, "fall", start_s, 60 * PS, VDD_V)


def test_decision_needs_a_rail(trial):
    time_s, _, _, qa = trial
    assert aperture.decision(time_s, qa, VDD_V, 2.1e-9) is True
    assert aperture.decision(time_s, qa, VDD_V, 1.0e-9) is False
    with pytest.raises(ValueError, match="undecided"):
        aperture.decision(time_s, qa, VDD_V, 1.35e-9)
    with pytest.raises(ValueError, match="outside the run"):
        aperture.decision(time_s, qa, VDD_V, 3e-9)


def test_garbled_waveforms_raise(trial):
    time_s, clock, pins, qa = trial
    with pytest.raises(ValueError, match="NaN"):
        aperture.decision(time_s, np.where(time_s > 1e-9, np.nan, qa), VDD_V, 2e-9)
    with pytest.raises(ValueError, match="points, time_s has"):
        aperture.mid_supply_crossing_s(time_s, clock[:-1], VDD_V, 0.5e-9, 1.6e-9)
    with pytest.raises(ValueError, match="not monotonic"):
        aperture.crossing_s(time_s[::-1], pins, 0.0, "rising", 1e-9, 2e-9)
    # repeated time points pass the delay line's check and fail here
    with pytest.raises(ValueError, match="not increasing"):
        aperture.crossing_s(np.repeat(time_s, 2), np.repeat(pins, 2), 0.0, "rising", 1e-9, 2e-9)


# ngspice's output

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(decks.BenchError, match="wrote no"):
        bench.read_run(tmp_path / "run00.raw")


@pytest.fixture
def short_raw(tmp_path):
    """A raw file with the bench's four vectors that stops at 2 ns."""
    raw = tmp_path / "short.raw"
    subprocess.run(["ngspice", "-b", "-r", str(raw), str(CASES / "aperture_short_run.sp")], cwd=tmp_path,
                   check=True, capture_output=True, timeout=60)
    return raw


def test_run_that_stops_short_fails(short_raw):
    with pytest.raises(decks.BenchError, match="stops at 2.000 ns"):
        bench.read_run(short_raw)


def test_truncated_raw_file_fails(short_raw):
    data = short_raw.read_bytes()
    short_raw.write_bytes(data[: len(data) // 3])
    with pytest.raises(ValueError):
        bench.read_run(short_raw)


def test_garbled_raw_header_fails(short_raw):
    data = short_raw.read_bytes()
    short_raw.write_bytes(data.replace(b"No. Points:", b"No. Pionts:", 1))
    with pytest.raises(ValueError):
        bench.read_run(short_raw)


def test_ngspice_complaints_fail():
    with pytest.raises(decks.BenchError):
        decks.check_output("Initial Transient Solution\nError: no such vector v(qa)\n")
    with pytest.raises(decks.BenchError):
        decks.check_output("doAnalyses: TRAN:  Timestep too small; time = 1e-09\ntran simulation(s) aborted\n")
    decks.check_output("Initial Transient Solution\nNo. of Data Rows : 314\n")


def test_session_runs_twice_with_an_altered_source(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text((CASES / "aperture_rc.sp").read_text())
    session = decks.Session(deck, tmp_path / "rc.log")
    try:
        times = []
        for start_s in (1e-9, 2e-9):
            session.run([f"alter @vin[pwl] = {decks.pwl_vector([(0, 0), (start_s, 0), (start_s + 10 * PS, 1)])}",
                         "tran 5p 4n", "write rc.raw v(out)", "destroy all"])
            data = bench.rawfile.read_raw(tmp_path / "rc.raw")
            times.append(aperture.crossing_s(data["time"], data["v(out)"], 0.5, "rising", 0, 4e-9))
    finally:
        session.close()
    # 0.69 RC after each step
    assert times[0] == pytest.approx(1.698e-9, abs=3 * PS)
    assert times[1] - times[0] == pytest.approx(1e-9, abs=1 * PS)


def test_session_on_a_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text((CASES / "aperture_broken.sp").read_text())
    session = decks.Session(deck, tmp_path / "broken.log")
    try:
        with pytest.raises(decks.BenchError):
            session.run(["tran 5p 1n"])
    finally:
        session.close()


def test_small_steps_reach_the_stated_levels_at_the_pins():
    starts = {"rise": 1.2e-9, "fall": 3.2e-9, "small_early": 5.2e-9, "small_late": 7.2e-9}
    la_input, pins = bench.waves(starts, 60 * PS)
    times = [t for t, _ in pins]
    values = [v for _, v in pins]

    def pins_mv(t):
        # each of the two sources carries half the pins' differential
        return 2 * np.interp(t, times, values) * 1e3

    assert pins_mv(3.0e-9) == pytest.approx(0.0)
    assert pins_mv(5.1e-9) == pytest.approx(-90.0)
    assert pins_mv(5.5e-9) == pytest.approx(10.0)
    assert pins_mv(7.1e-9) == pytest.approx(-10.0)
    assert pins_mv(8.0e-9) == pytest.approx(90.0)
    # the LA input steps up, then down, then rests balanced
    la_times = [t for t, _ in la_input]
    la_values = [v for _, v in la_input]
    levels = [np.interp(t, la_times, la_values) for t in (1.0e-9, 2.0e-9, 3.6e-9, 4.5e-9)]
    assert levels == pytest.approx([-0.25, 0.25, -0.25, 0.0])
