import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
import lane  # noqa: E402

CASES = Path(__file__).parent / "cases"

INV_4 = """.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends"""


def test_accounting_reads_a_trap_run():
    figures = decks.accounting((CASES / "ngspice_acct.log").read_text())
    assert figures == {"iterations": 62961, "timepoints": 14110, "rejected": 707, "expansion_s": 51.543,
                       "parsing_s": 14.3777, "transient_s": 637.558, "total_s": 697.192}


def test_accounting_without_a_line_raises():
    text = (CASES / "ngspice_acct.log").read_text().replace("Rejected timepoints", "Dropped timepoints")
    with pytest.raises(decks.BenchError, match="rejected"):
        decks.accounting(text)
    with pytest.raises(decks.BenchError):
        decks.accounting("")


def test_fingers_merge_by_channel_ends_not_their_order():
    lines = decks.merged_fingers(INV_4).splitlines()
    assert lines[0] == INV_4.splitlines()[0] and lines[-1] == ".ends"
    devices = sorted(line.split()[5] + " " + line.split()[-1] for line in lines[1:-1])
    assert devices == ["sky130_fd_pr__nfet_01v8 m=4", "sky130_fd_pr__pfet_01v8_hvt m=4"]


def test_fingers_of_other_sizes_stay_apart():
    text = INV_4.replace("X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u", "X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2e+06u")
    counts = sorted(line.split()[-1] for line in decks.merged_fingers(text).splitlines()[1:-1])
    assert counts == ["m=1", "m=3", "m=4"]


def test_unexpected_cell_line_raises():
    with pytest.raises(decks.BenchError, match="unexpected line"):
        decks.merged_fingers(INV_4.replace("X3 Y A", "R3 Y A"))


def test_code_bit_steps_hold_then_move():
    text = decks.static_bit("load", 0, 1.8, ((3e-9, 1), (11e-9, 0)))
    source = text.splitlines()[0]
    assert source.startswith("Vload load_ideal 0 pwl(")
    values = source[source.index("(") + 1:-1].split()
    points = [(float(t), float(v)) for t, v in zip(values[0::2], values[1::2])]
    assert points == [(0.0, 0.0), (3e-9, 0.0), (3.04e-9, 1.8), (11e-9, 1.8), (11.04e-9, 0.0)]


class _Eye:
    centre_s = 0.2e-9


def test_sampling_print_signs_each_slicer(capsys):
    # centre 0.4 UI into the UI; A's clock at 0.3 UI samples 40 ps (0.08 UI) after it, so 0.02 UI
    # early; B's clock at 0.35 UI samples 60 ps after it, so 0.07 UI late
    figures = {"eye": _Eye(), "clock_phases": (0.30, 0.35)}
    model = {"instants_s": (40e-12, 60e-12), "errors_ui": (0.01, 0.03)}
    lane.print_sampling(figures, model)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["sampling_error_a_ui"]) == pytest.approx(-0.02, abs=1e-4)
    assert float(printed["sampling_error_b_ui"]) == pytest.approx(0.07, abs=1e-4)
    # the model is 0.03 UI late on A and 0.04 UI early on B: the worse is B's
    assert float(printed["phase_agreement_ui"]) == pytest.approx(0.04, abs=1e-4)


def test_tolerances_must_be_known_and_tighter():
    assert lane.tighter_tolerances(["reltol=1e-4", "trtol=1"]) == {"reltol": 1e-4, "trtol": 1.0}
    for bad in (["reltol=1e-2"], ["reltol=1e-3"], ["gmin=1e-15"], ["reltol="], ["reltol=abc"], ["trtol=-1"]):
        with pytest.raises(decks.BenchError):
            lane.tighter_tolerances(bad)


def test_droop_goes_toward_the_middle_of_the_supply_range():
    assert lane.droop_sign("ss_125C_1v71") == 1
    assert lane.droop_sign("ss_n40C_1v71") == 1
    assert lane.droop_sign("ff_n40C_1v89") == -1
    assert lane.droop_sign("tt_025C_1v80") == -1
    with pytest.raises(decks.BenchError):
        lane.droop_sign("nokit_025C_1v80")


def test_die_b_supply_steps_after_its_start():
    assert lane.die_b_supply(1.71, 0.0, 100e-9) == "1.71"
    text = lane.die_b_supply(1.71, 0.05, 100e-9)
    assert text == "pwl(0 1.71 1.0000e-07 1.71 1.0500e-07 1.7600)"


def test_spans_split_around_the_step():
    before, after = lane.spans(280e-9, -0.05)
    assert before == (lane.SETTLE_S, lane.DROOP_START_S)
    assert after[0] == pytest.approx(lane.DROOP_START_S + lane.DROOP_EDGE_S + lane.DROOP_SETTLE_S)
    assert after[1] == 280e-9
    assert lane.spans(280e-9, 0.0) == ((lane.SETTLE_S, 280e-9), None)
