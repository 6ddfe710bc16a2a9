import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def finger(name, drain, gate, source, ad, as_, pd, ps, w=2, l=0.5, bulk="vss"):
    return f"{name} {drain} {gate} {source} {bulk} {NFET} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}"


def netlist(*body):
    return ["* cell, extracted by Magic", ".subckt cell a b g vss", *body, ".ends cell"]


def values(line):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in line.split() if "=" in word}


def test_flipped_finger_keeps_its_junctions_on_their_nets():
    merged = merge_fingers.merge(netlist(
        finger("X0", "a", "g", "b", 1, 3, 10, 30),
        finger("X1", "b", "g", "a", 5, 9, 50, 90),
        "Cw0 a b 1e-15",
    ))
    devices = [line for line in merged if line.startswith("XM")]
    assert len(devices) == 1
    assert devices[0].split()[1:5] == ["a", "g", "b", "vss"]
    got = values(devices[0])
    # a carries 1 + 9 and b carries 3 + 5, over two fingers
    assert got["m"] == 2
    assert got["mult"] == 2
    assert got["ad"] == pytest.approx(5.0)
    assert got["as"] == pytest.approx(4.0)
    assert got["pd"] == pytest.approx(50.0)
    assert got["ps"] == pytest.approx(40.0)
    assert got["w"] == 2 and got["l"] == 0.5
    assert "Cw0 a b 1e-15" in merged
    assert merged[-1] == ".ends cell"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_totals_hold_in_either_order(order):
    fingers = [finger("X0", "a", "g", "b", 2, 7, 1, 1), finger("X1", "a", "g", "b", 6, 1, 1, 1)]
    merged = merge_fingers.merge(netlist(*(fingers[index] for index in order)))
    got = values(next(line for line in merged if line.startswith("XM")))
    assert got["m"] * got["ad"] == pytest.approx(8.0)
    assert got["m"] * got["as"] == pytest.approx(8.0)


def test_different_gates_sizes_and_other_elements_stay_apart():
    merged = merge_fingers.merge(netlist(
        finger("X0", "a", "g", "b", 1, 1, 1, 1),
        finger("X1", "a", "vss", "b", 1, 1, 1, 1),
        finger("X2", "a", "g", "b", 1, 1, 1, 1, w=3),
        "X3 a b vss sky130_fd_pr__res_high_po_1p41 l=7.5",
        "Rtie0 a b 1m",
    ))
    assert sum(line.startswith("XM") for line in merged) == 3
    assert "X3 a b vss sky130_fd_pr__res_high_po_1p41 l=7.5" in merged
    assert "Rtie0 a b 1m" in merged


def test_scaled_numbers_are_read():
    merged = merge_fingers.merge(netlist(finger("X0", "a", "g", "b", "1.5p", "2.5p", "3u", "4u", w="2u", l="500n")))
    got = values(next(line for line in merged if line.startswith("XM")))
    assert got["ad"] == pytest.approx(1.5e-12)
    assert got["w"] == pytest.approx(2e-6)


@pytest.mark.parametrize("lines", [
    ["* cell", ".subckt cell a b", finger("X0", "a", "g", "b", 1, 1, 1, 1)],
    netlist(f"X0 a g b vss {NFET} w=2 l=0.5 ad=1 as=1 pd=1"),
    netlist(finger("X0", "a", "g", "b", 1, 1, 1, 1) + " m=2"),
    netlist(finger("X0", "a", "g", "b", 1, 1, 1, 1) + " mult=2"),
    netlist(finger("X0", "a", "g", "b", 1, 1, 1, 1), "+ ad=3"),
    netlist(finger("X0", "a", "g", "b", "1x", 1, 1, 1)),
    [".ends cell"],
])
def test_garbled_netlists_raise(lines):
    with pytest.raises(ValueError):
        merge_fingers.merge(lines)


def test_missing_or_empty_input_exits(tmp_path):
    with pytest.raises(SystemExit):
        merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    with pytest.raises(SystemExit):
        merge_fingers.main([str(empty), str(tmp_path / "out.spice")])
