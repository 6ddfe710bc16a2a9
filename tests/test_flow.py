"""Readers of the flow bench on hand-written reports, metrics and SDCs."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow_bench", ROOT / "benches" / "flow.py")


# whole work folder

def test_figures_of_a_work_folder():
    figures = flow.figures(CASES / "work")
    assert figures["route_violations"] == 10
    assert figures["block_cells"] == 1954
    assert figures["top_cells"] == 3286
    assert figures["block_area_um2"] == pytest.approx(34326.8)
    assert figures["top_area_um2"] == pytest.approx(960400.0)


def test_setup_worst_in_the_block():
    assert flow.figures(CASES / "work")["setup_slack_ns"] == pytest.approx(-0.35)


def test_hold_worst_in_the_top_and_typ_left_out():
    # the block's typical corner holds -0.9 ns, which is no corner of the row
    assert flow.figures(CASES / "work")["hold_slack_ns"] == pytest.approx(-0.04)


def test_derate_worst_in_the_top():
    assert flow.figures(CASES / "work")["derate_pct"] == pytest.approx(4.5)


def test_worst_paths_need_the_final_report():
    with pytest.raises(flow.FlowError):
        flow.worst_paths(CASES / "work")


# slack at each corner

def test_slow_corner_worse():
    slack = flow.read_corner_slack(CASES / "slack_slow_worse.rpt")
    assert flow.worst_slack(slack, "setup") == pytest.approx(-1.25)
    assert flow.worst_slack(slack, "hold") == pytest.approx(0.06)


def test_fast_corner_worse():
    slack = flow.read_corner_slack(CASES / "slack_fast_worse.rpt")
    assert flow.worst_slack(slack, "setup") == pytest.approx(-0.2)
    assert flow.worst_slack(slack, "hold") == pytest.approx(-0.03)


def test_missing_corner_raises():
    slack = flow.read_corner_slack(CASES / "slack_no_fast.rpt")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(slack, "setup")


def test_garbled_slack_raises():
    with pytest.raises(flow.FlowError):
        flow.read_corner_slack(CASES / "slack_garbled.rpt")


def test_missing_slack_report_raises():
    with pytest.raises(flow.FlowError):
        flow.read_corner_slack(CASES / "absent.rpt")


def slack_report(tmp_path, setup_slow, hold_fast):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text(f"setup slow {setup_slow}\nsetup fast 2.5\nhold slow 0.3\nhold fast {hold_fast}\n")
    return path


@pytest.mark.parametrize("setup_slow, hold_fast", [("1e+30", "0.1"), ("1.2", "1e30"), ("8.01", "0.1")])
def test_unconstrained_corner_raises(tmp_path, setup_slow, hold_fast):
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.read_corner_slack(slack_report(tmp_path, setup_slow, hold_fast))


def test_slack_just_inside_the_period_is_kept(tmp_path):
    slack = flow.read_corner_slack(slack_report(tmp_path, "7.9", "7.9"))
    assert flow.worst_slack(slack, "setup") == pytest.approx(2.5)
    assert flow.worst_slack(slack, "hold") == pytest.approx(0.3)


def test_large_negative_slack_is_kept_only_large_positive_raises(tmp_path):
    slack = flow.read_corner_slack(slack_report(tmp_path, "-9.0", "-20.0"))
    assert flow.worst_slack(slack, "setup") == pytest.approx(-9.0)
    assert flow.worst_slack(slack, "hold") == pytest.approx(-20.0)


# metrics

def test_route_violations():
    # 4 design-rule errors and 1 net over the antenna rule
    metrics = flow.read_metrics(CASES / "work/logs/sky130hd/span_ctrl/base/5_2_route.json")
    assert flow.route_violations(metrics) == 5


def test_antenna_count_missing_raises():
    metrics = {"detailedroute__route__drc_errors": 0}
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)


def test_missing_metrics_file_raises():
    with pytest.raises(flow.FlowError):
        flow.read_metrics(CASES / "absent.json")


def test_metrics_file_not_json_raises():
    with pytest.raises(flow.FlowError):
        flow.read_metrics(CASES / "metrics_not_json.json")


def test_missing_metric_raises():
    metrics = flow.read_metrics(CASES / "work/logs/sky130hd/span_ctrl/base/6_report.json")
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)


def test_garbled_metrics_raise():
    metrics = flow.read_metrics(CASES / "metrics_garbled.json")
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)
    with pytest.raises(flow.FlowError):
        flow.metric(metrics, "finish__design__die__area")


def test_missing_work_folder_raises():
    with pytest.raises(flow.FlowError):
        flow.figures(CASES / "absent")


# derate

def test_derate_of_cells_and_nets_together():
    sdc = (CASES / "work/results/sky130hd/span_ctrl_span_lane_unit/base/6_final.sdc").read_text()
    assert flow.derate_pct(sdc) == pytest.approx(5.0)


def test_derate_early_smaller():
    assert flow.derate_pct((CASES / "derate_early_low.sdc").read_text()) == pytest.approx(3.0)


def test_derate_on_cells_only_raises():
    with pytest.raises(flow.FlowError):
        flow.derate_pct((CASES / "derate_cells_only.sdc").read_text())


def test_garbled_derate_raises():
    with pytest.raises(flow.FlowError):
        flow.derate_pct((CASES / "derate_garbled.sdc").read_text())


def test_no_derate_raises():
    with pytest.raises(flow.FlowError):
        flow.derate_pct((CASES / "derate_none.sdc").read_text())


# gate area of the lane's input pins

pin_antenna = load("pin_antenna", ROOT / "flow" / "pin_antenna.py")
ANTENNA = CASES / "antenna"


def annotated(netlist):
    areas = pin_antenna.gate_areas((ANTENNA / "cells.lef").read_text())
    return pin_antenna.annotate((ANTENNA / "abstract.lef").read_text(), pin_antenna.net_loads(netlist),
                                areas, pin_antenna.input_ports(netlist))


def pin_block(text, pin):
    return text.split(f"PIN {pin}\n")[1].split(f"END {pin}\n")[0]


def test_gate_area_of_each_input():
    text = annotated((ANTENNA / "block.v").read_text())
    assert "ANTENNAGATEAREA 0.1260 ;" in pin_block(text, "mode[0]")
    # both inputs of the nand on one net add up
    assert "ANTENNAGATEAREA 0.4950 ;" in pin_block(text, "mode[1]")


def test_unused_input_and_output_get_none():
    text = annotated((ANTENNA / "block.v").read_text())
    assert "ANTENNAGATEAREA" not in pin_block(text, "spare")
    assert "ANTENNAGATEAREA" not in pin_block(text, "ready")


def test_pin_missing_from_the_netlist_raises():
    netlist = (ANTENNA / "block.v").read_text().replace(" input spare;\n", "")
    with pytest.raises(ValueError):
        annotated(netlist)


def test_input_on_cells_without_gate_area_raises():
    netlist = (ANTENNA / "block.v").read_text().replace("sky130_fd_sc_hd__buf_1 input1",
                                                        "sky130_fd_sc_hd__tapvpwrvgnd_1 input1")
    with pytest.raises(ValueError):
        annotated(netlist)


def test_annotation_once():
    netlist = (ANTENNA / "block.v").read_text()
    areas = pin_antenna.gate_areas((ANTENNA / "cells.lef").read_text())
    once = annotated(netlist)
    twice = pin_antenna.annotate(once, pin_antenna.net_loads(netlist), areas, pin_antenna.input_ports(netlist))
    assert twice == once


# antenna diodes on the lane's inputs, read from the block's DEF

def with_diodes(netlist, def_text):
    cells = (ANTENNA / "cells.lef").read_text()
    diodes = pin_antenna.diode_areas(cells)
    loads = pin_antenna.block_loads(netlist, def_text, diodes)
    return pin_antenna.annotate((ANTENNA / "abstract.lef").read_text(), loads, pin_antenna.gate_areas(cells),
                                pin_antenna.input_ports(netlist), diodes)


def test_only_antenna_cells_count_as_diodes():
    diodes = pin_antenna.diode_areas((ANTENNA / "cells.lef").read_text())
    assert diodes == {("sky130_fd_sc_hd__diode_2", "DIODE"): 0.4347}


def test_diode_on_one_input():
    text = with_diodes((ANTENNA / "block.v").read_text(), (ANTENNA / "block.def").read_text())
    assert "ANTENNAGATEAREA 0.1260 ;" in pin_block(text, "mode[0]")
    assert "ANTENNADIFFAREA 0.4347 ;" in pin_block(text, "mode[0]")
    assert "ANTENNADIFFAREA" not in pin_block(text, "mode[1]")
    assert "ANTENNAGATEAREA 0.4950 ;" in pin_block(text, "mode[1]")


def test_diode_moved_to_the_other_input():
    def_text = (ANTENNA / "block.def").read_text()
    def_text = def_text.replace("( input_diode_0 DIODE ) ( input1 A )", "( input1 A )")
    def_text = def_text.replace("( _1_ A ) ( _1_ B )", "( _1_ A ) ( _1_ B ) ( input_diode_0 DIODE )")
    text = with_diodes((ANTENNA / "block.v").read_text(), def_text)
    assert "ANTENNADIFFAREA" not in pin_block(text, "mode[0]")
    assert "ANTENNADIFFAREA 0.4347 ;" in pin_block(text, "mode[1]")


def test_def_net_on_an_unknown_component_raises():
    def_text = (ANTENNA / "block.def").read_text().replace("( input1 A )", "( input9 A )")
    with pytest.raises(ValueError):
        with_diodes((ANTENNA / "block.v").read_text(), def_text)


def test_def_without_nets_raises():
    def_text = (ANTENNA / "block.def").read_text().split("NETS 5 ;")[0]
    with pytest.raises(ValueError):
        with_diodes((ANTENNA / "block.v").read_text(), def_text)


def test_command_without_the_def_fails(tmp_path):
    lef = tmp_path / "lane.lef"
    lef.write_text((ANTENNA / "abstract.lef").read_text())
    with pytest.raises(SystemExit):
        pin_antenna.main(["pin_antenna.py", str(lef), str(ANTENNA / "block.v"), str(ANTENNA / "cells.lef")])


def test_command_writes_both_areas(tmp_path):
    lef = tmp_path / "lane.lef"
    lef.write_text((ANTENNA / "abstract.lef").read_text())
    pin_antenna.main(["pin_antenna.py", str(lef), str(ANTENNA / "block.v"), str(ANTENNA / "cells.lef"),
                      str(ANTENNA / "block.def")])
    text = lef.read_text()
    assert text.count("ANTENNAGATEAREA") == 2
    # the diode on mode[0] and the nand driving ready
    assert text.count("ANTENNADIFFAREA") == 2
    # a second pass adds nothing
    pin_antenna.main(["pin_antenna.py", str(lef), str(ANTENNA / "block.v"), str(ANTENNA / "cells.lef"),
                      str(ANTENNA / "block.def")])
    assert lef.read_text() == text


def test_unused_input_in_the_def_gets_none():
    def_text = (ANTENNA / "block.def").read_text().replace(
        "    - ready ( PIN ready )", "    - spare ( PIN spare ) + USE SIGNAL ;\n    - ready ( PIN ready )")
    text = with_diodes((ANTENNA / "block.v").read_text(), def_text)
    assert "ANTENNA" not in pin_block(text, "spare")


# diffusion of the cells that drive the lane's outputs

def with_drivers(netlist):
    cells = (ANTENNA / "cells.lef").read_text()
    diodes = pin_antenna.diode_areas(cells)
    loads = pin_antenna.block_loads(netlist, (ANTENNA / "block.def").read_text(), diodes)
    return pin_antenna.annotate((ANTENNA / "abstract.lef").read_text(), loads, pin_antenna.gate_areas(cells),
                                pin_antenna.input_ports(netlist), diodes, pin_antenna.driver_areas(cells),
                                pin_antenna.output_ports(netlist))


def test_driver_areas_are_outputs_only():
    drivers = pin_antenna.driver_areas((ANTENNA / "cells.lef").read_text())
    assert drivers == {("sky130_fd_sc_hd__nand2_1", "Y"): 0.4455}


def test_output_carries_its_driver_diffusion():
    text = with_drivers((ANTENNA / "block.v").read_text())
    assert "ANTENNADIFFAREA 0.4455 ;" in pin_block(text, "ready")
    assert "ANTENNAGATEAREA" not in pin_block(text, "ready")
    # inputs keep their own figures
    assert "ANTENNADIFFAREA 0.4347 ;" in pin_block(text, "mode[0]")
    assert "ANTENNADIFFAREA" not in pin_block(text, "mode[1]")


def test_output_driven_by_a_cell_without_diffusion_gets_none():
    netlist = (ANTENNA / "block.v").read_text().replace("sky130_fd_sc_hd__nand2_1 _2_", "sky130_fd_sc_hd__buf_1 _2_")
    text = with_drivers(netlist)
    assert "ANTENNADIFFAREA" not in pin_block(text, "ready")


def test_output_missing_from_the_netlist_raises():
    netlist = (ANTENNA / "block.v").read_text().replace(" output ready;\n", "")
    with pytest.raises(ValueError):
        with_drivers(netlist)
