# Link parameters and the bit-by-bit lane

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT.parent))
sys.path.insert(0, str(ROOT))

from measure import eye, prbs  # noqa: E402
from model import link  # noqa: E402
from model_cases import DELAY_S, ideal_parameters  # noqa: E402


def codes(**changes):
    values = dict(dly=0, half_rate=False, trim_a=0, trim_b=0, la_gain=2, cal=False, rx_en=True, tx_en=True)
    values.update(changes)
    return link.LaneCodes(**values)


def settled_lane(parameters, words=20, **lane):
    settings = dict(skew_ps=0.0, offset_a_mv=0.0, offset_b_mv=0.0, seed=1)
    settings.update(lane)
    model = link.LinkLane(parameters, **settings)
    for _ in range(words):
        model.receive_word(np.zeros(16, dtype=int), codes())
    return model


def slicer_streams(words):
    a = np.array([(word >> bit) & 1 for word in words for bit in range(8)])
    b = np.array([(word >> bit) & 1 for word in words for bit in range(8, 16)])
    return a, b


def prbs_errors(stream):
    return int(np.count_nonzero(stream[7:] != (stream[1:-6] ^ stream[:-7])))


# codes and tables

def test_signed_trim():
    assert link.signed_trim(0b000101) == 5
    assert link.signed_trim(0b100101) == -5
    assert link.signed_trim(0b111111) == -31
    with pytest.raises(ValueError):
        link.signed_trim(64)


def test_line_delay_reads_the_table_and_extends_it():
    parameters = ideal_parameters(delay_codes=[0, 1, 2, 8, 16], delay_s=[0.0, 1e-12, 3e-12, 20e-12, 60e-12])
    assert link.line_delay_s(parameters, 2) == pytest.approx(3e-12)
    assert link.line_delay_s(parameters, 12) == pytest.approx(40e-12)
    # past the table the last step goes on
    assert link.line_delay_s(parameters, 24) == pytest.approx(100e-12)
    with pytest.raises(ValueError):
        link.line_delay_s(parameters, -1)


def test_json_round_trip_and_garbled_file(tmp_path):
    parameters = ideal_parameters()
    path = tmp_path / "link.json"
    parameters.to_json(path)
    assert link.LinkParameters.from_json(path) == parameters
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        link.LinkParameters.from_json(path)
    path.write_text('{"corner": "x"}')
    with pytest.raises(ValueError):
        link.LinkParameters.from_json(path)
    with pytest.raises(FileNotFoundError):
        link.LinkParameters.from_json(tmp_path / "missing.json")


def test_nominal_reads():
    parameters = link.LinkParameters.nominal()
    assert parameters.corner == "tt_025C_1v80"
    assert parameters.trim_step_v > 0


def test_bad_parameters_raise():
    with pytest.raises(ValueError):
        ideal_parameters(trim_step_v=0.0)
    with pytest.raises(ValueError):
        ideal_parameters(delay_codes=[0, 2, 1, 4, 8, 248, 255])
    with pytest.raises(ValueError):
        ideal_parameters(la_input_a=[0.0, 1.0], la_output_v=[0.0, 1.0])


# waveform and eye

def test_lossless_eye_is_open_and_late_by_the_line():
    parameters = ideal_parameters()
    bits = prbs.prbs7(3 * 127)
    quiet = [np.zeros(bits.size, dtype=int)] * 2
    time_s, v_diff = link.la_output_waveform(parameters, bits, quiet)
    opening = eye.eye_opening(time_s, v_diff, 500e-12, 127 * 500e-12, time_s[-1] - 500e-12)
    assert opening.width_ui == pytest.approx(1.0, abs=0.01)
    crossings = eye.zero_crossings_s(time_s, v_diff, 127 * 500e-12, time_s[-1])
    # the ramp puts the crossing at its middle, 25 ps after the edge, within the 5 ps grid
    phase = (crossings - DELAY_S - 25e-12) % 500e-12
    assert np.all(np.minimum(phase, 500e-12 - phase) < 4e-12)


# lane

def test_lane_receives_prbs_without_error_at_a_good_code():
    parameters = ideal_parameters()
    model = settled_lane(parameters)
    pattern = prbs.prbs7(127 * 4)
    words = [model.receive_word(pattern[16 * index:16 * index + 16], codes(dly=20)) for index in range(30)]
    a, b = slicer_streams(words[2:])
    assert prbs_errors(a) == 0 and prbs_errors(b) == 0


def slicer_a_errors(parameters, dly):
    """PRBS7 errors of slicer A over 18 words of a settled lane at one delay code."""
    pattern = prbs.prbs7(127 * 4)
    lane = settled_lane(parameters)
    words = [lane.receive_word(pattern[16 * i:16 * i + 16], codes(dly=dly)) for i in range(20)]
    return prbs_errors(slicer_streams(words[2:])[0])


def test_lane_fails_where_the_clock_sits_on_the_crossing():
    # slicer A samples at 0.25 ns + 2 ns + 10 ps a code, the data crosses at 300 + 25 ps
    # modulo the UI, so code 57 samples on the crossing and jitter splits its decisions
    parameters = ideal_parameters(jitter_rms_s=10e-12)
    assert slicer_a_errors(parameters, 32) == 0
    assert slicer_a_errors(parameters, 57) > 10


def test_calibration_sees_offset_against_signed_trim():
    parameters = ideal_parameters()
    model = settled_lane(parameters, offset_a_mv=6.0, offset_b_mv=-6.0)
    zeros = np.zeros(16, dtype=int)
    plus3 = 0b000011
    minus3 = 0b100011
    # A at +6 mV against +7.5 mV gives zeros, B at -6 mV against -7.5 mV gives ones
    word = model.receive_word(zeros, codes(cal=True, trim_a=plus3, trim_b=minus3))
    assert word & 0xFF == 0x00 and word >> 8 == 0xFF
    word = model.receive_word(zeros, codes(cal=True, trim_a=minus3, trim_b=plus3))
    assert word & 0xFF == 0xFF and word >> 8 == 0x00
    # a negative step turns every answer round
    flipped = settled_lane(ideal_parameters(trim_step_v=-2.5e-3), offset_a_mv=6.0, offset_b_mv=-6.0)
    word = flipped.receive_word(zeros, codes(cal=True, trim_a=plus3, trim_b=minus3))
    assert word & 0xFF == 0xFF and word >> 8 == 0x00


def test_wake_returns_garbage_for_the_settling_time():
    parameters = ideal_parameters(settle_s=100e-9)
    model = settled_lane(parameters)
    pattern = prbs.prbs7(127 * 8)
    model.receive_word(pattern[:16], codes(dly=28, rx_en=False, tx_en=False))
    words = [model.receive_word(pattern[16 * i:16 * i + 16], codes(dly=28)) for i in range(1, 40)]
    # 100 ns is 13 words of 8 ns
    assert model.settle_words(False) == 13
    assert model.settle_words(True) == 7
    a, _ = slicer_streams(words[14:])
    assert prbs_errors(a) == 0
    a, _ = slicer_streams(words[:13])
    assert prbs_errors(a) > 10


def test_garbled_words_raise():
    model = settled_lane(ideal_parameters())
    with pytest.raises(ValueError):
        model.receive_word(np.zeros(15, dtype=int), codes())
    with pytest.raises(ValueError):
        model.receive_word(np.full(16, 2), codes())
    with pytest.raises(ValueError):
        model.receive_word(np.zeros(16, dtype=int), codes(dly=128))
    with pytest.raises(ValueError):
        model.receive_word(np.zeros(16, dtype=int), codes(trim_a=64))


def test_duty_error_moves_slicer_b_only():
    parameters = ideal_parameters(clock_high_codes=[0, 255], clock_high_s=[0.45e-9, 0.35e-9])
    assert link.falling_edge_lag_s(parameters, 0, False) == pytest.approx(500e-12 - 50e-12)
    assert link.falling_edge_lag_s(parameters, 255, True) == pytest.approx(1e-9 - 150e-12)
    with pytest.raises(ValueError):
        ideal_parameters(clock_high_codes=[0, 255], clock_high_s=[0.45e-9, 1.2e-9])


def test_codes_above_the_clock_top_give_garbage():
    parameters = ideal_parameters(clock_top_code=200)
    pattern = prbs.prbs7(127 * 8)
    model = settled_lane(parameters)
    words = [model.receive_word(pattern[16 * i:16 * i + 16], codes(dly=210, half_rate=True)) for i in range(30)]
    assert prbs_errors(slicer_streams(words[2:])[0]) > 10


def test_packed_word_matches_its_bits():
    parameters = ideal_parameters(jitter_rms_s=5e-12, noise_rms_v=1e-3)
    by_bits, packed = settled_lane(parameters), settled_lane(parameters)
    pattern = prbs.prbs7(127 * 4)
    for index in range(30):
        bits = pattern[16 * index:16 * index + 16]
        word = int(np.sum(bits.astype(int) << np.arange(16)))
        assert by_bits.receive_word(bits, codes(dly=20)) == packed.receive_word(word, codes(dly=20))
    for word in (1 << 16, -1):
        with pytest.raises(ValueError):
            packed.receive_word(word, codes(dly=20))


def test_slicer_input_window_matches_the_whole_history():
    parameters = link.LinkParameters.nominal()
    model = link.LinkLane(parameters, skew_ps=-30.0, offset_a_mv=0.0, offset_b_mv=0.0, seed=5)
    pattern = prbs.prbs7(127 * 8)
    # the first 53 words are garbage while the bias settles
    for index in range(60):
        pending = model.start_word(pattern[16 * index:16 * index + 16], codes(dly=60, la_gain=1))
        if index < 59:
            link.finish_words([pending])
    assert pending.word is None
    windowed = link.slicer_inputs_v([pending])[0]
    rate = pending.setting.rate
    bit_times = (pending.first_bit + np.arange(rate.history_bits)) * rate.ui
    offsets = np.rint((np.array(pending.times_s)[:, None] - bit_times) / link.FINE_STEP_S).astype(int)
    inside = (offsets >= 0) & (offsets < rate.responses.shape[1])
    taps = np.where(inside, rate.responses[:, np.clip(offsets, 0, rate.responses.shape[1] - 1)], 0.0)
    current = np.einsum("sth,sh->t", taps, model._history())
    expected = link.la_output_v(parameters, current, la_gain=1)
    assert np.max(np.abs(expected)) > 0.05
    assert windowed == pytest.approx(expected, rel=1e-12, abs=1e-15)


def test_lanes_finished_together_match_lanes_run_alone():
    parameters = link.LinkParameters.nominal()
    settings = [(-40.0, 3.0, -2.0, 1), (0.0, 0.0, 0.0, 2), (25.0, -5.0, 4.0, 3), (60.0, 1.0, 1.0, 4)]
    alone = [link.LinkLane(parameters, *setting) for setting in settings]
    together = [link.LinkLane(parameters, *setting) for setting in settings]
    pattern = prbs.prbs7(127 * 16)
    for index in range(80):
        half_rate = index >= 40
        lane_codes = [codes(dly=30 + 7 * lane + index % 3, half_rate=half_rate, la_gain=lane,
                            cal=(lane == 1 and index < 20), trim_a=lane, trim_b=0x20 | lane)
                      for lane in range(len(settings))]
        bits = pattern[16 * index:16 * index + 16]
        expected = [lane.receive_word(bits, lane_codes[number]) for number, lane in enumerate(alone)]
        started = [lane.start_word(bits, lane_codes[number]) for number, lane in enumerate(together)]
        assert link.finish_words(started) == expected


def test_slicer_instant_moves_where_the_lane_samples():
    # code 57 puts slicer A's clock on the data crossing (see the test of a good code); a slicer
    # that samples half a UI after its clock's crossing turns it into the eye centre, and the
    # good code 32 onto the crossing
    parameters = ideal_parameters(jitter_rms_s=10e-12, sampling_instant_a_s=250e-12)
    assert slicer_a_errors(parameters, 57) == 0
    assert slicer_a_errors(parameters, 32) > 10


def test_sampling_times_add_each_slicers_instant():
    parameters = ideal_parameters(sampling_instant_a_s=40e-12, sampling_instant_b_s=70e-12)
    instant_a, lag = link.sampling_times_s(parameters, 8, False)
    assert instant_a == pytest.approx(2e-9 + 80e-12 + 40e-12)
    # slicer B: half a period after A's clock, then its own 70 ps against A's 40 ps
    assert lag == pytest.approx(500e-12 + 30e-12)
