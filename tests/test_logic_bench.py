"""Decision code of the logic bench: PRBS7 source and check, delay-search reference, results."""

import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches" / "logic")]

import harness  # noqa: E402
import reference  # noqa: E402
import rtl_files  # noqa: E402
from measure.prbs import prbs7  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def words_of(bits):
    return [sum(int(bit) << index for index, bit in enumerate(bits[start:start + 16]))
            for start in range(0, len(bits) - 15, 16)]


def flags(text):
    return [mark == "x" for mark in text]


def test_source_continues_the_reference_prbs7():
    source = harness.Prbs7Source()
    expected = words_of(prbs7(7 + 16 * 20)[7:])
    assert [source.word() for _ in range(20)] == expected


def test_each_slicer_stream_checks_clean():
    bits = prbs7(16 * 200)
    checkers = (harness.ByteChecker(), harness.ByteChecker())
    errors = []
    for start in range(0, bits.size, 16):
        word = bits[start:start + 16]
        slicer_a = sum(int(bit) << index for index, bit in enumerate(word[0::2]))
        slicer_b = sum(int(bit) << index for index, bit in enumerate(word[1::2]))
        errors.append(harness.word_errors(checkers, slicer_a | (slicer_b << 8)))
    assert not any(errors[1:])


def test_flipped_bit_and_stuck_bytes_are_errors():
    checker = harness.ByteChecker()
    bits = prbs7(8 * 10)
    stream = [sum(int(bit) << index for index, bit in enumerate(bits[start:start + 8]))
              for start in range(0, bits.size, 8)]
    for byte in stream[:4]:
        checker.error(byte)
    assert not checker.error(stream[4])
    assert checker.error(stream[5] ^ 0x10)
    for stuck in (0x00, 0xFF):
        stuck_checker = harness.ByteChecker()
        assert all(stuck_checker.error(stuck) for _ in range(5))


def test_centre_of_a_bounded_run():
    # runs of 4 (codes 2-5) and 5 (codes 8-12), both bounded; the longer one wins
    assert harness.sweep_centre(flags("xx....xx.....xx")) == 10
    assert harness.sweep_centre(flags("xx.....xx....xx")) == 4
    # an even run takes the lower middle code
    assert harness.sweep_centre(flags("x....x")) == 2


def test_bounded_run_beats_longer_end_runs():
    assert harness.sweep_centre(flags("......xx.....xx........")) == 10
    assert harness.sweep_centre(flags("........xx.....xx......")) == 12


def test_sliver_in_a_crossing_does_not_beat_a_wide_run():
    # the lone clean code at 13 has errors on both sides, but the runs at the ends are wider
    assert harness.sweep_centre(flags("." * 12 + "x.x" + "." * 9)) == 5
    assert harness.sweep_centre(flags("." * 9 + "x.x" + "." * 12)) == 17


def test_longest_run_when_none_is_bounded():
    assert harness.sweep_centre(flags("...xx.......")) == 8
    assert harness.sweep_centre(flags(".......xx...")) == 3
    assert harness.sweep_centre(flags("xxxx")) is None


def test_eye_centres_accept_either_whole_eye():
    centres = reference.eye_centres(flags("x" + "." * 9 + "x" + "." * 10 + "x"), tolerance=1)
    assert centres == [5, 15]
    assert reference.eye_centres(flags("x" + "." * 5 + "x" + "." * 10 + "x"), tolerance=1) == [11]
    assert reference.error_free_runs(flags("..x..")) == [(0, 2, False), (3, 2, False)]


def test_eye_centres_take_an_eye_whose_edge_meets_the_range_end():
    # an eye that starts at code 0 may find code 0 in error, and is then bounded like the other
    assert reference.eye_centres(flags("." * 10 + "x" + "." * 9 + "x"), tolerance=1) == [5, 15]
    assert reference.eye_centres(flags("x" + "." * 9 + "x" + "." * 10), tolerance=1) == [5, 15]
    # with no edge noise allowed, the bounded eye alone
    assert reference.eye_centres(flags("." * 10 + "x" + "." * 9 + "x"), tolerance=0) == [15]


def test_trim_codes():
    assert harness.trim_value(0x05) == 5
    assert harness.trim_value(0x25) == -5
    assert reference.sign_magnitude(-31) == 0x3F
    assert reference.sign_magnitude(7) == 0x07


def test_results_are_read_per_case():
    bench = load_bench()
    results = bench.read_results(CASES / "logic_results.xml", "test_span")
    assert results == {"skew_full": "passed", "cal_cannot_succeed": "failed", "stuck_input": "skipped"}
    assert bench.read_results(CASES / "logic_results.xml", "test_reset") == {"reset_outputs": "passed"}


def test_missing_or_garbled_results_raise(tmp_path):
    bench = load_bench()
    with pytest.raises(FileNotFoundError):
        bench.read_results(tmp_path / "none.xml", "test_span")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name='skew_full'")
    with pytest.raises(ValueError):
        bench.read_results(garbled, "test_span")


def test_case_list_comes_from_the_test_module():
    names = load_bench().case_names("test_span")
    assert "cal_cannot_succeed" in names and "stuck_input" in names and len(names) >= 8


def rtl_tree(root, names):
    (root / "rtl").mkdir(parents=True)
    for name in names:
        (root / "rtl" / name).write_text("")
    return root


def test_package_compiles_before_its_users(tmp_path):
    root = rtl_tree(tmp_path, ["alpha.sv", "span_pkg.sv", "span_ctrl.sv", "notes.txt"])
    assert [path.name for path in rtl_files.rtl_sources(root)] == ["span_pkg.sv", "alpha.sv", "span_ctrl.sv"]
    names = [path.name for path in rtl_files.rtl_sources()]
    assert names[0] == "span_pkg.sv" and names[1:] == sorted(names[1:])
    assert sorted(names) == sorted(path.name for path in (ROOT / "rtl").glob("*.sv"))


def test_rtl_without_the_package_or_the_top_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rtl_files.rtl_sources(rtl_tree(tmp_path / "no_package", ["span_ctrl.sv"]))
    with pytest.raises(FileNotFoundError):
        load_bench().sources(rtl_tree(tmp_path / "no_top", ["span_pkg.sv", "span_seq.sv"]))
    bench = load_bench().sources(rtl_tree(tmp_path / "whole", ["span_pkg.sv", "span_ctrl.sv"]))
    assert [path.name for path in bench] == ["span_pkg.sv", "span_ctrl.sv", "span_tb.sv"]


def test_next_word_continues_the_prbs7_stream():
    words = words_of(prbs7(7 + 16 * 12)[7:])
    assert [harness.next_prbs7_word(word) for word in words[:-1]] == words[1:]
    assert harness.next_prbs7_word(words[3]) != words[5]


def delivered_stream(lanes, count, errored_at=()):
    """Each lane's delivered PRBS7 words, (word, errored) pairs, with some words flipped."""
    clean = words_of(prbs7(7 + 16 * count)[7:])
    return {lane: [(word ^ (1 if index in errored_at else 0), index in errored_at)
                   for index, word in enumerate(clean)] for lane in lanes}


def observe_window(check, stream, states, rx_of, lanes):
    """Feed a check one word a state; rx_of(index) gives the rx_word field of every lane."""
    for index, state in enumerate(states):
        rx_word = rx_of(index)
        recent = {lane: stream[lane][max(0, index - 3):index + 1] for lane in lanes}
        check.observe(state, False, rx_word, [recent.get(lane, []) for lane in range(16)])


def packed(values):
    return sum(value << (16 * lane) for lane, value in values.items())


def test_active_words_count_errored_words_of_each_lane():
    stream = delivered_stream([0, 1], 12, errored_at={6, 7, 9})
    check = harness.ActiveWordCheck([0, 1])
    states = ["DELAY_TRAIN"] + ["ACTIVE"] * 11

    def rx_of(index):
        # lane 0 carries its delivered words and lane 1 the unflipped ones, after two gated words
        if index < 3:
            return 0
        word, _ = stream[0][index - 1]
        clean = words_of(prbs7(7 + 16 * 12)[7:])[index - 1]
        return packed({0: word, 1: clean})

    observe_window(check, stream, states, rx_of, [0, 1])
    window = check.windows[0]
    assert window["from"] == "DELAY_TRAIN" and window["words"] == 11
    # lane 0 shows the flagged words 6, 7 and 9, and lane 1 words it was never delivered there
    assert window["errors"] == {0: 3, 1: 3}


def test_active_words_skip_leading_zeros_only():
    stream = delivered_stream([0], 10)
    check = harness.ActiveWordCheck([0])
    states = ["RATE"] + ["ACTIVE"] * 9

    def rx_of(index):
        if index < 3 or index == 7:
            return 0
        return stream[0][index - 1][0]

    observe_window(check, stream, states, rx_of, [0])
    assert check.windows[0]["errors"][0] == 1


def test_unknown_or_foreign_rx_word_is_an_error():
    stream = delivered_stream([0, 1], 8)
    check = harness.ActiveWordCheck([0, 1])
    states = ["WAKE"] + ["ACTIVE"] * 7

    def rx_of(index):
        if index == 4:
            return None
        if index == 5:
            return packed({0: 0x1234, 1: stream[1][index - 1][0]})
        return packed({0: stream[0][max(index - 1, 0)][0], 1: stream[1][max(index - 1, 0)][0]})

    observe_window(check, stream, states, rx_of, [0, 1])
    assert check.windows[0]["errors"] == {0: 2, 1: 1}


def test_active_window_closes_and_opens_only_on_entry():
    stream = delivered_stream([0], 20, errored_at=set(range(20)))
    check = harness.ActiveWordCheck([0], limit=4)
    states = ["DELAY_TRAIN"] + ["ACTIVE"] * 8 + ["IDLE", "ACTIVE", "OFFSET_CAL", "ACTIVE"] + ["RATE", "ACTIVE"]
    observe_window(check, stream, states, lambda index: stream[0][max(index - 1, 0)][0], [0])
    assert [(window["from"], window["words"], window["errors"][0]) for window in check.windows] == \
        [("DELAY_TRAIN", 4, 4), ("RATE", 1, 1)]
    check.close()
    check.observe("ACTIVE", False, 0, [[]] * 16)
    assert check.windows[-1]["words"] == 1


def test_active_words_refuse_an_unknown_state():
    with pytest.raises(ValueError):
        harness.ActiveWordCheck([0]).observe("SLEEP", False, 0, [[]] * 16)


def active_result(tmp_path, windows):
    path = tmp_path / "active.json"
    path.write_text(json.dumps({"windows": windows}))
    return path


def test_active_result_names_the_worst_lane_either_way(tmp_path):
    bench = load_bench()
    for errors, worst in (({"0": 2, "1": 5}, 1), ({"0": 5, "1": 2}, 0)):
        total, lines = bench.read_active(active_result(
            tmp_path, [{"from": "RATE", "half_rate": True, "words": 40, "errors": errors}]))
        assert total == 7
        assert lines == [f"ACTIVE from RATE at 1 Gb/s: 40 words, 7 errored rx_word, worst lane {worst} with 5"]


def test_missing_or_garbled_active_result_fails(tmp_path):
    bench = load_bench()
    with pytest.raises(FileNotFoundError):
        bench.read_active(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"windows": [{"from": "RATE"')
    with pytest.raises(ValueError):
        bench.read_active(garbled)
    for windows in ([], [{"from": "RATE", "half_rate": False, "words": 3, "errors": {}}],
                    [{"from": "RATE", "half_rate": False, "words": 3, "errors": {"0": -1}}],
                    [{"from": "RATE", "half_rate": False, "errors": {"0": 1}}]):
        with pytest.raises(ValueError):
            bench.read_active(active_result(tmp_path, windows))


def test_a_delivered_zero_word_is_not_taken_for_the_gate():
    stream = delivered_stream([0], 8)
    stream[0][1] = (0, True)
    check = harness.ActiveWordCheck([0])
    states = ["DELAY_TRAIN"] + ["ACTIVE"] * 7
    observe_window(check, stream, states, lambda index: stream[0][index][0], [0])
    assert check.windows[0]["errors"][0] == 1
