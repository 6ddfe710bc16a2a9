import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "benches"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

RUN = CASES / "run" / "spec"


# values.csv

def test_values_by_corner_and_sample():
    values = datasheet.values_by_row(RUN / "values.csv")
    assert values["prbs_bits"] == {"tt_025C_1v80": [256.0], "ss_125C_1v71": [272.0]}
    assert values["offset_trimmed"] == {"ss_n40C_1v71": [3.0, 1.0]}
    assert values["offset_untrimmed"] == {"tt_025C_1v80": [11.4]}


@pytest.mark.parametrize("name", ["values_no_where.csv", "values_garbled.csv", "values_not_number.csv",
                                  "values_no_corner.csv", "values_absent.csv"])
def test_values_bad_file_fails(name):
    with pytest.raises(DatasheetError):
        datasheet.values_by_row(CASES / name)


def test_cell_and_span_pick_both_ends_in_either_order():
    assert datasheet.cell([3.0, 1.0]) == datasheet.cell([1.0, 3.0]) == "1 to 3"
    assert datasheet.span([5, 3]) == datasheet.span([3, 5]) == "3 to 5"
    assert datasheet.span([16, 16]) == "16"


# bench logs and reports

def test_log_figures():
    figures = datasheet.log_figures(RUN / "clockidle" / "ss_n40C_1v71" / "command.log",
                                    ["data_supply_active_ma", "data_supply_idle_ma"])
    assert figures == {"data_supply_active_ma": 8.0, "data_supply_idle_ma": 6.0}


@pytest.mark.parametrize("name", ["log_garbled.log", "log_missing.log", "log_absent.log"])
def test_log_bad_or_missing_figure_fails(name):
    with pytest.raises(DatasheetError):
        datasheet.log_figures(CASES / name, ["data_supply_active_ma", "data_supply_idle_ma"])


def test_block_figures():
    figures = datasheet.block_figures(CASES / "afe_report.json")
    assert figures["rx_afe.area_um2"] == pytest.approx(1234.4)


@pytest.mark.parametrize("name", ["afe_report_no_area.json", "afe_report_garbled.json"])
def test_block_report_bad_fails(name):
    with pytest.raises(DatasheetError):
        datasheet.block_figures(CASES / name)


def test_pending_items():
    assert datasheet.pending_items(CASES / "pending") == [
        ("lane:spec:clock_duty", "unmet after three attempts: 55.0 ps at ss_125C_1v71"),
        ("datasheet_modes", "not built yet: the modes table")]
    with pytest.raises(DatasheetError):
        datasheet.pending_items(CASES / "pending_garbled")


def test_run_failures_outside_pending():
    verdict, failures = datasheet.run_failures(CASES / "run" / "report.json",
                                               ["lane:spec:clock_duty", "lane:faults:rgc_*"])
    assert verdict == "FAIL"
    assert failures == [("lane:spec:deskew_step", "error",
                         "3 of 4 runs gave no value: the command of bench deskew had not finished")]
    _, failures = datasheet.run_failures(CASES / "run" / "report.json", [])
    assert [key for key, _, _ in failures] == ["lane:spec:deskew_step", "lane:spec:clock_duty",
                                               "lane:faults:rgc_booster_short"]


@pytest.mark.parametrize("name", ["report_no_checks.json", "report_garbled.json", "report_absent.json"])
def test_run_report_bad_fails(name):
    with pytest.raises(DatasheetError):
        datasheet.run_failures(CASES / name, [])


def test_drawn_cells_of_the_run(tmp_path):
    for name in ("bias_gen.schematic.spice", "rx_rgc.spice", "rx_sdc1.spice"):
        (tmp_path / name).write_text("")
    assert datasheet.drawn_in_run(tmp_path) == {"rx_rgc", "rx_sdc1"}
    datasheet.check_drawn({"rx_sdc1", "rx_rgc"}, tmp_path)
    with pytest.raises(DatasheetError):
        datasheet.check_drawn({"rx_rgc"}, tmp_path)
    with pytest.raises(DatasheetError):
        datasheet.drawn_in_run(tmp_path / "absent")


# ports and registers

def test_port_groups():
    names = datasheet.subckt_ports(CASES / "ports.cir", "demo")
    assert names == ["d0", "d1", "d2", "ck1", "ck1b", "ck2", "ck4", "trim0", "trim1", "en", "vdd", "vss"]
    assert datasheet.port_groups(names) == [
        ("d[2:0]", "d", 3), ("ck1, ck1b", "ck1", 1), ("ck2", "ck2", 1), ("ck4", "ck4", 1),
        ("trim[1:0]", "trim", 2), ("en", "en", 1), ("vdd", "vdd", 1), ("vss", "vss", 1)]


def test_lane_ports_match_netlists():
    table = {(label, cells): bits for label, bits, cells, _ in datasheet.lane_port_table()}
    assert table[("d[7:0]", "tx_lane")] == 8
    assert table[("d[15:0]", "rx_lane")] == 16
    assert table[("trima[5:0]", "rx_core, rx_lane")] == 6
    assert table[("pad_data", "tx_lane, rx_core, rx_lane")] == 1


def test_lane_port_without_text_or_text_without_port_fails():
    short = dict(datasheet.LANE_PORTS)
    del short["wclk"]
    with pytest.raises(DatasheetError):
        datasheet.lane_port_table(descriptions=short)
    with pytest.raises(DatasheetError):
        datasheet.lane_port_table(descriptions={**datasheet.LANE_PORTS, "nothing": "no such port"})


def test_controller_ports():
    rows = {name: (direction, bits) for name, direction, bits, _ in datasheet.controller_port_table()}
    assert rows["tx_data"] == ("in", "16 a lane")
    assert rows["tx_byte"] == ("out", "8 a lane")
    assert rows["reg_addr"] == ("in", "8")
    assert rows["half_rate"] == ("out", "1")
    short = dict(datasheet.CONTROLLER_PORTS)
    del short["clk2x"]
    with pytest.raises(DatasheetError):
        datasheet.controller_port_table(descriptions=short)


def test_registers_match_rtl():
    rows = {name: (address, access) for address, name, access, _ in datasheet.register_table()}
    assert rows["control"] == ("0x00", "read, write")
    assert rows["state"] == ("0x01", "read")
    assert rows["slicer trims"] == ("0x80 + 8 × lane + 0", "read, write")
    assert rows["applied delay code"] == ("0x80 + 8 × lane + 4", "read")
    assert rows["lane status"] == ("0x80 + 8 × lane + 7", "read")


def test_full_code_register_shows_the_refused_write():
    fields = {name: text for _, name, _, text in datasheet.register_table()}
    assert "`full_rejected` [14]" in fields["2 Gb/s delay code"]
    assert "`valid_full` [15]" in fields["2 Gb/s delay code"]


def test_register_text_that_drifts_fails():
    short = dict(datasheet.REGISTERS)
    del short["LaneWake"]
    with pytest.raises(DatasheetError):
        datasheet.register_table(registers=short)
    wrong = dict(datasheet.REGISTERS)
    wrong["LaneStatus"] = ("lane status", "`cal_fail` [0], `train_fail` [1]")
    with pytest.raises(DatasheetError):
        datasheet.register_table(registers=wrong)
    no_flag = dict(datasheet.REGISTERS)
    no_flag["LaneFull"] = ("2 Gb/s delay code", "`code_full` [7:0], `valid_full` [15]")
    with pytest.raises(DatasheetError):
        datasheet.register_table(registers=no_flag)


def copied_rtl(tmp_path, name=None, old="", new=""):
    """A root whose rtl/ is a copy of ours, with one text of one file replaced."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    if name:
        path = tmp_path / "rtl" / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return tmp_path


def test_register_map_comes_from_the_package(tmp_path):
    root = copied_rtl(tmp_path, "span_pkg.sv", "LaneWake   = 3'd5", "LaneWake   = 3'd6")
    rows = {name: address for address, name, _, _ in datasheet.register_table(root)}
    assert rows["last wake time"] == "0x80 + 8 × lane + 6"
    assert rows["applied delay code"] == "0x80 + 8 × lane + 4"


def test_register_map_without_the_package_fails(tmp_path):
    root = copied_rtl(tmp_path)
    (root / "rtl" / "span_pkg.sv").unlink()
    with pytest.raises(DatasheetError):
        datasheet.register_table(root)
    (root / "rtl" / "span_pkg.sv").write_text("package span_pkg;\nendpackage\n")
    with pytest.raises(DatasheetError):
        datasheet.register_table(root)


@pytest.mark.parametrize("name, old, new", [
    ("span_regs.sv", "  import span_pkg::*;\n", ""),
    ("span_lane_unit.sv", "  import span_pkg::*;\n", ""),
    ("span_regs.sv", "  import span_pkg::*;\n", "  import span_pkg::*;\n  localparam logic [2:0] LaneGain = 3'd6;\n"),
])
def test_register_users_must_take_the_package(tmp_path, name, old, new):
    with pytest.raises(DatasheetError):
        datasheet.register_table(copied_rtl(tmp_path, name, old, new))


def test_state_codes():
    codes = dict(datasheet.state_codes())
    assert codes[0] == "RESET" and codes[1] == "OFFSET_CAL" and codes[4] == "IDLE"


# modes and error basis

def test_half_rate_bounds():
    assert datasheet.half_rate_bounds(10.0, 0.25) == pytest.approx((12.5, 20.0))
    assert datasheet.half_rate_bounds(10.0, 0.0) == pytest.approx((10.0, 20.0))
    with pytest.raises(DatasheetError):
        datasheet.half_rate_bounds(10.0, 1.5)


def test_mode_figures():
    rows, _, _ = datasheet.rows_of_configuration()
    figures = datasheet.mode_figures(datasheet.values_by_row(RUN / "values.csv"), rows, RUN)
    assert figures["data_pj"] == 10.0 and figures["clock_pj"] == 12.0 and figures["deser_pj"] == 0.9
    assert (figures["active_ma"], figures["idle_ma"]) == (8.0, 6.0)
    assert figures["vdd_idle"] == pytest.approx(1.71)
    assert figures["wake_full"] == [3.0, 5.0]
    text = "\n".join(datasheet.modes_section(figures, "schematic", "schematic"))
    assert "12.5 to 20 pJ/bit data, 12 to 24 pJ/bit clock" in text
    assert "data supply 10.3 mW at ss_n40C_1v71" in text
    assert "3 to 5 word clocks (wake_full)" in text


def test_mode_figures_without_energy_fails():
    rows, _, _ = datasheet.rows_of_configuration()
    values = datasheet.values_by_row(RUN / "values.csv")
    del values["energy"]
    with pytest.raises(DatasheetError):
        datasheet.mode_figures(values, rows, RUN)


def test_error_basis():
    rows = {row["name"]: row for row in datasheet.rows_of_configuration()[0]}
    values = datasheet.values_by_row(RUN / "values.csv")
    assert datasheet.basis_of(rows["prbs_corners"], values, RUN) == "256 to 272 bits a corner"
    assert datasheet.basis_of(rows["training"], values, RUN) == "8 to 16 lanes at both rates"
    assert datasheet.basis_of(rows["margin"], values, RUN).startswith(
        "estimate with 5 to 6 ps rms jitter and 1 mV rms noise, at lane 0's trained instants")
    assert datasheet.basis_of(rows["energy"], values, RUN) == ""
    del values["prbs_bits"]["ss_125C_1v71"]
    with pytest.raises(DatasheetError):
        datasheet.basis_of(rows["prbs_corners"], values, RUN)


def copied_run(tmp_path):
    """The test run's folder with an empty netlist for every drawn cell."""
    run = tmp_path / "lane"
    shutil.copytree(CASES / "run", run)
    (run / "netlists").mkdir()
    _, _, drawn = datasheet.rows_of_configuration()
    for name in drawn:
        (run / "netlists" / f"{name}.spice").write_text("")
    return run


def test_whole_datasheet(tmp_path):
    run = copied_run(tmp_path)
    text = datasheet.datasheet(run / "spec" / "values.csv", "a test run", CASES / "afe_report.json")
    assert "| rx_afe | 1234 µm² | 57 fF |" in text
    assert "| span_lane_unit, one lane | 1812 | 31464 µm² |" in text
    assert "took 1530 CPU s and 702 s of wall time" in text
    assert "| span_ctrl, 16 lanes | 15920 and 16 lanes | 1372800 µm² |" in text
    assert "| prbs_corners | ≤ 0 | bits | extracted layout | lane | 0 | 1 |  |  | 256 to 272 bits a corner |" in text
    assert "| `datasheet_modes` |" in text or "datasheet_modes" not in (ROOT / "signoff" / "pending").read_text()
    assert "The run ended in SIGNOFF FAIL." in text
    assert "| deskew_step (no value in this run) |" in text
    assert "| `lane:spec:deskew_step` | error | 3 of 4 runs gave no value" in text
    without_block = datasheet.datasheet(run / "spec" / "values.csv", "a test run")
    assert "was not part of this run, so no area is given" in without_block
    with pytest.raises(DatasheetError):
        datasheet.datasheet(run / "spec" / "values.csv", "a test run", CASES / "afe_report_absent.json")
    (run / "netlists" / "rx_sdc1.spice").unlink()
    with pytest.raises(DatasheetError):
        datasheet.datasheet(run / "spec" / "values.csv", "a test run")


def test_controller_area_needs_the_flow_log(tmp_path):
    run = copied_run(tmp_path)
    log = run / "spec" / "flow" / "tt_025C_1v80" / "command.log"
    log.write_text(log.read_text().replace("top_area_um2 = 1372800.0", "top_area_um2 = big"))
    with pytest.raises(DatasheetError):
        datasheet.datasheet(run / "spec" / "values.csv", "a test run")
    log.unlink()
    with pytest.raises(DatasheetError):
        datasheet.datasheet(run / "spec" / "values.csv", "a test run")


def test_flow_cost_needs_the_flow_log(tmp_path):
    run = copied_run(tmp_path)
    log = run / "spec" / "flow" / "tt_025C_1v80" / "command.log"
    log.write_text(log.read_text().replace("wall_s = 702.4\n", ""))
    with pytest.raises(DatasheetError):
        datasheet.datasheet(run / "spec" / "values.csv", "a test run")
