# Package channel model and its measurement helpers

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import measure  # noqa: E402

CHANNEL = [str(ROOT / "channel" / "chan_section.spice"),
           str(ROOT / "channel" / "chan_10mm.spice")]
PINS = ["in", "out", "nb1_in", "nb1_out", "nb2_in", "nb2_out", "gnd"]
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# 20 MHz grid up to 20 GHz, so the pulse check repeats every 50 ns
STEP = 20e6
POINTS = 1000

LENGTH_M = 10e-3

PULSE_WIDTH = 500e-12
PULSE_RISE = 40e-12


@pytest.fixture(scope="module")
def channel(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("chan_10mm")
    return measure.simulate_network(workdir, "chan_10mm", PINS, "gnd", CHANNEL,
                                    STEP, POINTS), workdir


def write_two_port(path, name, body):
    path.write_text(f".subckt {name} p1 p2 gnd\n{body}\n.ends {name}\n")
    return str(path)


def two_port_network(tmp_path, name, body, points=200):
    include = write_two_port(tmp_path / f"{name}.spice", name, body)
    return measure.simulate_network(tmp_path, name, ["p1", "p2", "gnd"], "gnd",
                                    [include], 10e6, points)


# channel figures

def test_loss_at_1ghz(channel):
    network, _ = channel
    s21 = measure.value_at(network.f, network.s[:, 1, 0], 1e9)
    assert -measure.db(s21) == pytest.approx(3.0, abs=0.2)


def test_delay(channel):
    network, _ = channel
    delay = measure.phase_slope_delay(network.f, network.s[:, 1, 0], 0.5e9, 1.5e9)
    assert delay == pytest.approx(78e-12, rel=0.05)


def test_line_impedance(channel):
    network, _ = channel
    z0 = measure.line_impedance(network.subnetwork([0, 1]))
    assert abs(measure.value_at(network.f, z0, 1e9)) == pytest.approx(70, rel=0.05)


def test_line_constants(channel):
    network, _ = channel
    line = measure.line_constants(network.subnetwork([0, 1]), LENGTH_M)
    resistance_dc = measure.value_at(network.f, line["r"], 20e6) * LENGTH_M
    resistance_4ghz = measure.value_at(network.f, line["r"], 4e9) * LENGTH_M
    capacitance = measure.value_at(network.f, line["c"], 1e9) * LENGTH_M
    tangent = measure.value_at(network.f, line["g"] / (2 * np.pi * network.f * line["c"]), 1e9)
    assert resistance_dc == pytest.approx(39.5, rel=0.05)
    assert resistance_4ghz > 1.2 * resistance_dc
    assert capacitance == pytest.approx(1.56e-12, rel=0.05)
    assert 0.005 < tangent < 0.03


def test_no_low_frequency_excess(channel):
    # dielectric or skin branches with large reactance make the line slow and heavy below 1 GHz
    network, _ = channel
    s21 = network.s[:, 1, 0]
    line = measure.line_constants(network.subnetwork([0, 1]), LENGTH_M)
    capacitance_low = measure.value_at(network.f, line["c"], 20e6)
    capacitance_high = measure.value_at(network.f, line["c"], 1e9)
    delay_low = measure.group_delay(network.f, s21, 100e6)
    delay_high = measure.group_delay(network.f, s21, 1e9)
    assert capacitance_low == pytest.approx(capacitance_high, rel=0.03)
    assert delay_low == pytest.approx(delay_high, rel=0.05)


def test_section_matches_its_generator(tmp_path):
    written = tmp_path / "chan_section.spice"
    subprocess.run([sys.executable, str(ROOT / "channel" / "fit_section.py"), "--output",
                    str(written)], check=True, capture_output=True)
    assert written.read_text() == (ROOT / "channel" / "chan_section.spice").read_text()


def test_coupled_terms(channel):
    network, _ = channel
    s = network.s

    # reciprocal, passive and symmetric about the victim
    assert np.allclose(s, s.transpose(0, 2, 1), atol=1e-9)
    assert np.max(np.linalg.svd(s, compute_uv=False)) < 1.0
    assert np.allclose(s[:, 2, 0], s[:, 4, 0], atol=1e-9)

    # crosstalk is there, and well below the through path
    near = measure.db(measure.value_at(network.f, s[:, 2, 0], 1e9))
    far = measure.db(measure.value_at(network.f, s[:, 3, 0], 1e9))
    assert -40 < near < -20
    assert -70 < far < -30


def test_pulse_matches_s21(channel):
    network, workdir = channel
    time, voltage = measure.simulate_pulse(workdir, "chan_10mm", PINS, "gnd", "in",
                                           "out", CHANNEL, 1.0, PULSE_WIDTH,
                                           PULSE_RISE, 3e-9)
    reference_time, reference = measure.pulse_from_s21(
        network.f, network.s[:, 1, 0], 1.0, PULSE_WIDTH, PULSE_RISE, 0.5e-12)
    window = reference_time <= 3e-9
    errors = measure.compare_pulses(reference_time[window], reference[window],
                                    time, voltage)
    assert abs(errors["peak_error"]) < 0.02
    assert errors["rms_error"] < 0.01
    assert abs(errors["peak_time_shift"]) < 20e-12


def test_pad_capacitance(tmp_path):
    deck = tmp_path / "pad.cir"
    deck.write_text(f"""* pad_esd capacitance at its bias
.lib {KIT_LIBRARY} tt
.include {ROOT / "channel" / "pad_esd.spice"}
Vpad pad 0 dc 0.5 ac 1
Vdd vdd 0 1.8
Xpad pad vdd 0 pad_esd
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let dc_current = i(Vpad)
ac lin 1 1e9 1e9
let capacitance = -imag(i(Vpad))/(2*pi*1e9)
let leakage = op1.dc_current
wrdata pad.txt capacitance leakage
.endc
.end
""")
    measure.run_ngspice(deck)
    names, data = measure.read_wrdata(tmp_path / "pad.txt")
    capacitance = data[0, names.index("capacitance")]
    leakage = data[0, names.index("leakage")]
    assert capacitance == pytest.approx(200e-15, rel=0.05)
    assert abs(leakage) < 1e-9


# helpers against known answers

def test_ideal_line_known_answer(tmp_path):
    network = two_port_network(tmp_path, "line", "Tline p1 gnd p2 gnd z0=50 td=67p")
    s21 = network.s[:, 1, 0]
    assert np.allclose(np.abs(s21), 1, atol=1e-6)
    assert measure.phase_slope_delay(network.f, s21, 0.5e9, 1.5e9) == pytest.approx(
        67e-12, rel=1e-3)
    assert measure.group_delay(network.f, s21, 100e6) == pytest.approx(67e-12, rel=1e-3)
    z0 = measure.line_impedance(network)
    assert abs(measure.value_at(network.f, z0, 1e9)) == pytest.approx(50, rel=1e-3)

    # 10 mm of 50 ohm and 67 ps is 335 nH/m and 134 pF/m
    line = measure.line_constants(network, LENGTH_M)
    assert np.allclose(line["l"], 335e-9, rtol=1e-3)
    assert np.allclose(line["c"], 134e-12, rtol=1e-3)
    assert np.max(np.abs(line["r"])) < 0.1 and np.max(np.abs(line["g"])) < 1e-6


def test_lossy_line_known_answer(tmp_path):
    # 100 cells of 0.1 mm stand for a uniform line far below their own cut-off
    cells = []
    for cell in range(100):
        left = "p1" if cell == 0 else f"n{cell}"
        right = "p2" if cell == 99 else f"n{cell + 1}"
        cells += [f"R{cell} {left} m{cell} 0.39", f"L{cell} m{cell} {right} 24p",
                  f"G{cell} {right} gnd {right} gnd 2u", f"C{cell} {right} gnd 15f"]
    network = two_port_network(tmp_path, "lossy", "\n".join(cells), points=100)
    line = measure.line_constants(network, LENGTH_M)
    assert np.allclose(line["r"], 3900, rtol=0.01)
    assert np.allclose(line["l"], 240e-9, rtol=0.01)
    assert np.allclose(line["g"], 0.02, rtol=0.01)
    assert np.allclose(line["c"], 150e-12, rtol=0.01)
    # the same line read as 20 mm halves every constant
    assert np.allclose(measure.line_constants(network, 2 * LENGTH_M)["r"], 1950, rtol=0.01)


def test_mismatched_line_known_answer(tmp_path):
    network = two_port_network(tmp_path, "line75", "Tline p1 gnd p2 gnd z0=75 td=100p")
    z0 = measure.line_impedance(network)
    assert abs(measure.value_at(network.f, z0, 1e9)) == pytest.approx(75, rel=1e-3)
    assert measure.phase_slope_delay(network.f, network.s[:, 1, 0], 0.1e9, 0.3e9) > 0


def test_series_resistor_known_answer(tmp_path):
    network = two_port_network(tmp_path, "series", "Rseries p1 p2 50", points=5)
    assert np.allclose(network.s[:, 1, 0], 2 / 3, atol=1e-9)
    assert np.allclose(network.s[:, 0, 0], 1 / 3, atol=1e-9)


def test_shunt_capacitor_known_answer(tmp_path):
    network = two_port_network(tmp_path, "shunt", "Rthru p1 p2 1m\nCshunt p2 gnd 2p")
    frequency = network.f
    expected = 1 / (1 + 1j * 2 * np.pi * frequency * 2e-12 * 25)
    assert np.allclose(network.s[:, 1, 0], expected, atol=1e-4)
    # 50 ps at low frequency, the RC of 2 pF against 25 ohm
    assert measure.phase_slope_delay(frequency, network.s[:, 1, 0], 10e6, 100e6) == \
        pytest.approx(50e-12, rel=0.01)


def test_pulse_through_pure_delay():
    # 100 GHz of bandwidth keeps the ringing of the ideal edges near 1 %
    frequency = 20e6 * np.arange(1, 5001)
    delay = 200e-12
    s21 = np.exp(-2j * np.pi * frequency * delay)
    time, load = measure.pulse_from_s21(frequency, s21, 1.0, 500e-12, 40e-12, 0.5e-12)
    expected = measure.pulse_waveform(time, 0.5, 500e-12, 40e-12, start=delay)
    assert np.max(np.abs(load - expected)) < 0.01
    assert time[np.argmax(load > 0.25)] == pytest.approx(delay + 20e-12, abs=1e-12)


# garbled or missing input

def test_missing_output_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_ac(tmp_path / "absent.txt")


def test_truncated_output_raises(tmp_path, channel):
    _, workdir = channel
    lines = (workdir / "chan_10mm_sparam.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:-1]) + "\n" + lines[-1][:40] + "\n")
    with pytest.raises(ValueError):
        measure.read_ac(cut)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        measure.network_from_ac(short, 6, POINTS)


def test_header_only_raises(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text(" frequency v(d0_0) v(d0_0)\n")
    with pytest.raises(ValueError):
        measure.read_ac(empty)


def test_bad_deck_raises(tmp_path):
    deck = tmp_path / "bad.cir"
    deck.write_text("* bad deck\nXmissing a b nothing_here\n.control\nop\n.endc\n.end\n")
    with pytest.raises(measure.SimulationError):
        measure.run_ngspice(deck)


def test_line_constants_needs_a_two_port(channel):
    network, _ = channel
    with pytest.raises(ValueError):
        measure.line_constants(network, LENGTH_M)
    with pytest.raises(ValueError):
        measure.line_constants(network.subnetwork([0, 2, 4]), LENGTH_M)


def test_uneven_grid_raises():
    frequency = np.array([1e9, 2e9, 4e9])
    with pytest.raises(ValueError):
        measure.pulse_from_s21(frequency, np.ones(3), 1.0, 500e-12, 40e-12, 1e-12)
