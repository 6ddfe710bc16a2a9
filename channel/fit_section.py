# Writes channel/chan_section.spice. Rerun from the repository top with build/venv/bin/python channel/fit_section.py

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

ROOT = Path(__file__).resolve().parents[1]

# trace
SECTIONS = 20
FLIGHT_S = 60e-12
Z0_HIGH_OHM = 40.0
SKIN_CORNER_HZ = 2e9
LOSS_TANGENT = 0.01
DEBYE_CORNERS_HZ = (0.4e9, 4e9)
TARGET_LOSS_DB = 3.0
TARGET_HZ = 1e9
PORT_OHM = 50.0

# neighbours, taken at 1 GHz
INDUCTIVE_COUPLING = 0.10
CAPACITIVE_COUPLING = 0.08

SKIN_FIT_HZ = np.logspace(7, np.log10(4e9), 53)
SKIN_CORNER_LIMIT_HZ = 12e9
DEBYE_FIT_HZ = np.logspace(np.log10(0.2e9), np.log10(5e9), 41)


def skin_target(frequency, resistance_dc):
    return resistance_dc * np.sqrt(1 + 1j * frequency / SKIN_CORNER_HZ)


def ladder_impedance(frequency, resistance_dc, pairs):
    omega = 2 * np.pi * np.asarray(frequency)
    impedance = np.full(omega.shape, resistance_dc, dtype=complex)
    for resistance, inductance in pairs:
        impedance += 1j * omega * inductance * resistance / (resistance + 1j * omega * inductance)
    return impedance


def fit_skin_pairs(resistance_dc):
    """Two R-L pairs after resistance_dc that follow the skin target within a few percent."""
    target = skin_target(SKIN_FIT_HZ, resistance_dc)

    def pairs_of(log_values):
        values = np.exp(log_values)
        return [(values[0], values[0] / (2 * np.pi * values[1])),
                (values[2], values[2] / (2 * np.pi * values[3]))]

    def residual(log_values):
        error = (ladder_impedance(SKIN_FIT_HZ, resistance_dc, pairs_of(log_values)) - target) \
            / np.abs(target)
        return np.concatenate([error.real, error.imag])

    # Corners stay below 12 GHz (13 ps), about half the lane's largest time step, because
    # trapezoidal integration rings on a faster R-L pair.
    low = np.log([1e-2 * resistance_dc, 1e8, 1e-2 * resistance_dc, 1e8])
    high = np.log([10 * resistance_dc, SKIN_CORNER_LIMIT_HZ] * 2)
    best = None
    for first in (0.1, 0.3, 1.0):
        for second in (0.3, 1.0, 3.0):
            start = np.log([first * resistance_dc, SKIN_CORNER_HZ,
                            second * resistance_dc, 3 * SKIN_CORNER_HZ])
            fit = least_squares(residual, start, bounds=(low, high))
            if best is None or fit.cost < best.cost:
                best = fit
    return sorted(pairs_of(best.x), key=lambda pair: pair[0] / pair[1])


def fit_debye(capacitance_high):
    """Series R-C branches at fixed corners whose conductance gives LOSS_TANGENT over the band."""
    omega = 2 * np.pi * DEBYE_FIT_HZ
    taus = [1 / (2 * np.pi * corner) for corner in DEBYE_CORNERS_HZ]
    basis = np.array([omega ** 2 * tau / (1 + (omega * tau) ** 2) for tau in taus]).T
    target = LOSS_TANGENT * omega * capacitance_high
    weights = 1 / target
    steps = np.linalg.lstsq(basis * weights[:, None], target * weights, rcond=None)[0]
    if np.any(steps <= 0):
        raise ValueError("the Debye fit asks for a negative capacitance")
    return [(tau / step, step) for tau, step in zip(taus, steps)]


def section_values(resistance_dc_total):
    inductance = Z0_HIGH_OHM * FLIGHT_S / SECTIONS
    capacitance = FLIGHT_S / Z0_HIGH_OHM / SECTIONS
    resistance_dc = resistance_dc_total / SECTIONS
    pairs = fit_skin_pairs(resistance_dc)
    debye = fit_debye(capacitance)

    omega = 2 * np.pi * TARGET_HZ
    series = ladder_impedance(TARGET_HZ, resistance_dc, pairs) + 1j * omega * inductance
    shunt = capacitance + sum(step / (1 + 1j * omega * resistance * step)
                              for resistance, step in debye)
    mutual = INDUCTIVE_COUPLING * series.imag / omega
    return {
        "resistance_dc": resistance_dc, "pairs": pairs, "inductance": inductance,
        "capacitance": capacitance, "debye": debye,
        "coupling_k": mutual / inductance,
        "coupling_c": CAPACITIVE_COUPLING * shunt.real,
    }


def coupled_s(values, frequency):
    """6-port S-matrix of the cascade, ports ordered as chan_10mm's pins."""
    omega = 2 * np.pi * np.atleast_1d(frequency)
    result = []
    mutual = values["coupling_k"] * values["inductance"]
    coupling = values["coupling_c"]
    for w, f in zip(omega, np.atleast_1d(frequency)):
        self_z = ladder_impedance(f, values["resistance_dc"], values["pairs"]) \
            + 1j * w * values["inductance"]
        z = np.full((3, 3), 0j)
        z[np.diag_indices(3)] = self_z
        z[0, 1] = z[1, 0] = z[0, 2] = z[2, 0] = 1j * w * mutual
        shunt = values["capacitance"] + sum(step / (1 + 1j * w * resistance * step)
                                            for resistance, step in values["debye"])
        y = np.diag([1j * w * shunt] * 3).astype(complex)
        y[0, 1] = y[1, 0] = y[0, 2] = y[2, 0] = -1j * w * coupling
        # grounded capacitors hold the total less the coupling, so the diagonal is unchanged
        eye = np.eye(3)
        series = np.block([[eye, z], [np.zeros((3, 3)), eye]])
        shunt_abcd = np.block([[eye, np.zeros((3, 3))], [y, eye]])
        section = series @ shunt_abcd
        abcd = np.linalg.matrix_power(section, SECTIONS)
        a, b, c, d = abcd[:3, :3], abcd[:3, 3:], abcd[3:, :3], abcd[3:, 3:]
        # Y of the 6-port from ABCD, near ports first
        b_inverse = np.linalg.inv(b)
        y_port = np.block([[d @ b_inverse, c - d @ b_inverse @ a], [-b_inverse, b_inverse @ a]])
        s = np.linalg.solve(np.eye(6) + PORT_OHM * y_port, np.eye(6) - PORT_OHM * y_port)
        order = [0, 3, 1, 4, 2, 5]
        result.append(s[np.ix_(order, order)])
    return np.array(result)


def solve_resistance():
    def excess(total):
        s21 = coupled_s(section_values(total), TARGET_HZ)[0, 1, 0]
        return -20 * np.log10(abs(s21)) - TARGET_LOSS_DB
    return brentq(excess, 1.0, 200.0, xtol=1e-4)


def number(value):
    scales = ((1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))
    for scale, suffix in scales:
        if abs(value) >= scale:
            return f"{value / scale:.4g}{suffix}"
    return f"{value:.4g}"


def netlist(values):
    pairs = values["pairs"]
    debye = values["debye"]
    inductance = values["inductance"]
    capacitance = values["capacitance"]
    coupling = values["coupling_c"]
    r_dc_total = values["resistance_dc"] * SECTIONS
    skin_r = [number(resistance) for resistance, _ in pairs]
    skin_l = [number(inductance_k) for _, inductance_k in pairs]
    diel_r = [number(resistance) for resistance, _ in debye]
    diel_c = [number(step) for _, step in debye]
    grounded = {"a": capacitance - 2 * coupling, "b": capacitance - coupling,
                "c": capacitance - coupling}
    notes = {"a": "less both Cm", "b": "less one Cm", "c": "less one Cm"}
    names = {"a": "victim", "b": "neighbour b", "c": "neighbour c"}

    lines = [
        "* One twentieth (0.5 mm) of the 10 mm package trace, written by channel/fit_section.py",
        "",
        ".subckt chan_section a_in a_out b_in b_out c_in c_out gnd",
        "",
        "* Values are per section. Almost all of the 3 dB at 1 GHz is the DC resistance of a",
        f"* fine-line trace ({r_dc_total:.1f} ohm per 10 mm), because a skin-limited trace of this",
        "* length loses well under 1 dB there. The skin pairs follow",
        f"* Rdc*sqrt(1 + jf/{SKIN_CORNER_HZ / 1e9:g} GHz), so R rises as sqrt(f) above a few GHz",
        "* and the internal inductance falls with it. The dielectric pairs hold the loss tangent",
        f"* near {LOSS_TANGENT:g} from 0.2 to 5 GHz, and C moves by about 2 % over that band.",
        f"* The line's own L and C ({inductance * 1e12:.4g} pH, {capacitance * 1e15:.4g} fF) give "
        f"{Z0_HIGH_OHM:g} ohm and {FLIGHT_S * 1e12:g} ps per 10 mm.",
    ]
    for conductor in "abc":
        lines += [
            "",
            f"* {names[conductor]}",
            f"R{conductor}_dc {conductor}_in {conductor}1 {number(values['resistance_dc'])}",
            f"R{conductor}_skin1 {conductor}1 {conductor}2 {skin_r[0]}",
            f"L{conductor}_skin1 {conductor}1 {conductor}2 {skin_l[0]}",
            f"R{conductor}_skin2 {conductor}2 {conductor}3 {skin_r[1]}",
            f"L{conductor}_skin2 {conductor}2 {conductor}3 {skin_l[1]}",
            f"L{conductor} {conductor}3 {conductor}_out {number(inductance)}",
            f"C{conductor} {conductor}_out gnd {number(grounded[conductor])}  "
            f"$ {capacitance * 1e15:.4g} fF {notes[conductor]}",
            f"R{conductor}_diel1 {conductor}_out {conductor}4 {diel_r[0]}",
            f"C{conductor}_diel1 {conductor}4 gnd {diel_c[0]}",
            f"R{conductor}_diel2 {conductor}_out {conductor}5 {diel_r[1]}",
            f"C{conductor}_diel2 {conductor}5 gnd {diel_c[1]}",
        ]
    lines += [
        "",
        "* coupling",
        f"* Lm is {INDUCTIVE_COUPLING:g} of the series inductance at 1 GHz and Cm "
        f"{CAPACITIVE_COUPLING:g} of the",
        "* victim's capacitance. The skin pairs do not couple, so k sits on the line inductance.",
        f"Kab La Lb {values['coupling_k']:.4f}",
        f"Kac La Lc {values['coupling_k']:.4f}",
        f"Cab a_out b_out {number(coupling)}",
        f"Cac a_out c_out {number(coupling)}",
        "",
        ".ends chan_section",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", default=str(ROOT / "channel" / "chan_section.spice"))
    arguments = parser.parse_args()

    total = solve_resistance()
    values = section_values(total)
    Path(arguments.output).write_text(netlist(values))

    target = skin_target(SKIN_FIT_HZ, values["resistance_dc"])
    fitted = ladder_impedance(SKIN_FIT_HZ, values["resistance_dc"], values["pairs"])
    error = np.max(np.abs(fitted - target) / np.abs(target))
    print(f"rdc_ohm_per_10mm = {total:.3f}")
    print(f"skin_fit_error_pct = {100 * error:.2f}")
    print(f"coupling_k = {values['coupling_k']:.4f}")
    print(f"coupling_c_f = {values['coupling_c']:.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
