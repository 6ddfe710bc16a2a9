"""Decision code of the logic bench: PRBS7 source and check, delay-search reference, results."""

import importlib.util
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
