# Prints the figures of chan_10mm for one or more section netlists, one column each

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import measure  # noqa: E402

PINS = ["in", "out", "nb1_in", "nb1_out", "nb2_in", "nb2_out", "gnd"]
LENGTH_M = 10e-3
STEP_HZ = 20e6
POINTS = 500


def figures(section):
    includes = [str(Path(section).resolve()), str(ROOT / "channel" / "chan_10mm.spice")]
    with tempfile.TemporaryDirectory() as workdir:
        network = measure.simulate_network(workdir, "chan_10mm", PINS, "gnd", includes,
                                           STEP_HZ, POINTS)
    frequency = network.f
    s21 = network.s[:, 1, 0]
    victim = network.subnetwork([0, 1])
    line = measure.line_constants(victim, LENGTH_M)
    z0 = measure.line_impedance(victim)

    def at(values, hz):
        return measure.value_at(frequency, values, hz)

    rows = {}
    for hz in (0.1e9, 0.5e9, 1e9, 2e9):
        rows[f"loss_{hz / 1e9:g}ghz_db"] = -measure.db(at(s21, hz))
    for hz in (0.1e9, 1e9):
        rows[f"group_delay_{hz / 1e9:g}ghz_ps"] = 1e12 * measure.group_delay(frequency, s21, hz)
    rows["capacitance_20mhz_pf"] = 1e12 * LENGTH_M * at(line["c"], 20e6)
    rows["capacitance_1ghz_pf"] = 1e12 * LENGTH_M * at(line["c"], 1e9)
    rows["inductance_1ghz_nh"] = 1e9 * LENGTH_M * at(line["l"], 1e9)
    rows["inductance_5ghz_nh"] = 1e9 * LENGTH_M * at(line["l"], 5e9)
    rows["resistance_20mhz_ohm"] = LENGTH_M * at(line["r"], 20e6)
    rows["resistance_1ghz_ohm"] = LENGTH_M * at(line["r"], 1e9)
    rows["resistance_4ghz_ohm"] = LENGTH_M * at(line["r"], 4e9)
    omega = 2 * np.pi * 1e9
    rows["loss_tangent_1ghz"] = at(line["g"], 1e9) / (omega * at(line["c"], 1e9))
    rows["z0_1ghz_ohm"] = abs(at(z0, 1e9))
    rows["z0_5ghz_ohm"] = abs(at(z0, 5e9))
    rows["next_1ghz_db"] = measure.db(at(network.s[:, 2, 0], 1e9))
    rows["fext_1ghz_db"] = measure.db(at(network.s[:, 3, 0], 1e9))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sections", nargs="*",
                        default=[str(ROOT / "channel" / "chan_section.spice")])
    arguments = parser.parse_args()

    columns = [figures(section) for section in arguments.sections]
    names = [Path(section).name for section in arguments.sections]
    print(f"{'figure':24s}" + "".join(f"{name:>22s}" for name in names))
    for row in columns[0]:
        print(f"{row:24s}" + "".join(f"{column[row]:22.3f}" for column in columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
