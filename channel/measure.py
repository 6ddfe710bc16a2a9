"""S-parameters, delay, line impedance and pulse checks for the package channel."""

import subprocess
from pathlib import Path

import numpy as np
import skrf

Z_REF = 50.0


class SimulationError(RuntimeError):
    pass


# ngspice runs

def run_ngspice(deck, timeout=120):
    deck = Path(deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck.name}:\n{log[-2000:]}")
    for line in log.splitlines():
        # ngspice keeps going after some deck errors, so its log is checked too
        if line.lower().startswith(("error", "fatal")):
            raise SimulationError(f"ngspice reported '{line}' on {deck.name}")
    return log


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no simulation output at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number} has {len(fields)} columns, "
                             f"the header has {len(names)}")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds values that are not finite")
    return names, data


def read_ac(path, expected_points=None):
    """Return the frequency and a dict of complex vectors from an AC wrdata file."""
    names, data = read_wrdata(path)
    if (len(names) - 1) % 2:
        raise ValueError(f"{path} does not hold real and imaginary pairs")
    if expected_points is not None and len(data) != expected_points:
        raise ValueError(f"{path} holds {len(data)} points, {expected_points} expected")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path} frequency column is not increasing")
    vectors = {}
    for column in range(1, len(names), 2):
        vectors[names[column].lower()] = data[:, column] + 1j * data[:, column + 1]
    return frequency, vectors


def read_tran(path, node):
    names, data = read_wrdata(path)
    key = f"v({node})".lower()
    lowered = [name.lower() for name in names]
    if key not in lowered:
        raise ValueError(f"{path} has no vector {key}")
    return data[:, 0], data[:, lowered.index(key)]


# S-parameter deck

def s_parameter_deck(path, subckt, pins, ground, includes, frequency_step, points,
                     z_ref=Z_REF):
    """Write a deck that drives each port of one subckt in its own copy.

    Every pin except the ground pin is a port. Each copy is driven at one port by
    2 V behind z_ref, so the incident wave is 1 V and each port voltage reads S
    directly (less 1 at the driven port).
    """
    ports = [pin for pin in pins if pin != ground]
    lines = [f"* S-parameters of {subckt}"]
    lines += [f".include {include}" for include in includes]
    for drive, _ in enumerate(ports):
        nodes = []
        for pin in pins:
            nodes.append("0" if pin == ground else f"d{drive}_{ports.index(pin)}")
        lines.append(f"Xcopy{drive} {' '.join(nodes)} {subckt}")
        for sense, _ in enumerate(ports):
            node = f"d{drive}_{sense}"
            if sense == drive:
                lines.append(f"Vdrive{drive} s{drive} 0 dc 0 ac 2")
                lines.append(f"Rsource{drive} s{drive} {node} {z_ref}")
            else:
                lines.append(f"Rload{drive}_{sense} {node} 0 {z_ref}")
    vectors = " ".join(f"v(d{drive}_{sense})" for drive in range(len(ports))
                       for sense in range(len(ports)))
    stop = frequency_step * points
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {points} {frequency_step} {stop}",
              f"wrdata {Path(path).with_suffix('.txt').name} {vectors}",
              ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return ports


def network_from_ac(path, port_count, points, z_ref=Z_REF):
    frequency, vectors = read_ac(path, expected_points=points)
    s = np.zeros((len(frequency), port_count, port_count), dtype=complex)
    for drive in range(port_count):
        for sense in range(port_count):
            key = f"v(d{drive}_{sense})"
            if key not in vectors:
                raise ValueError(f"{path} has no vector {key}")
            s[:, sense, drive] = vectors[key] - (1.0 if sense == drive else 0.0)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=s, z0=z_ref)


def simulate_network(workdir, subckt, pins, ground, includes, frequency_step, points,
                     z_ref=Z_REF):
    deck = Path(workdir) / f"{subckt}_sparam.cir"
    ports = s_parameter_deck(deck, subckt, pins, ground, includes, frequency_step,
                             points, z_ref)
    run_ngspice(deck)
    return network_from_ac(deck.with_suffix(".txt"), len(ports), points, z_ref)


# terminated pulse transient

def pulse_deck(path, subckt, pins, ground, drive, sense, includes, amplitude, width,
               rise, stop, time_step=1e-12, z_ref=Z_REF):
    flat = width - rise
    lines = [f"* Pulse response of {subckt}"]
    lines += [f".include {include}" for include in includes]
    nodes = ["0" if pin == ground else f"p_{pin}" for pin in pins]
    lines.append(f"Xdut {' '.join(nodes)} {subckt}")
    for pin in pins:
        if pin == ground:
            continue
        if pin == drive:
            lines.append(f"Vpulse source 0 PULSE(0 {amplitude} 0 {rise} {rise} {flat} 1)")
            lines.append(f"Rsource source p_{pin} {z_ref}")
        else:
            lines.append(f"Rload_{pin} p_{pin} 0 {z_ref}")
    output = Path(path).with_suffix(".txt").name
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {time_step} {stop} 0 {time_step}",
              f"wrdata {output} v(p_{sense})", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def simulate_pulse(workdir, subckt, pins, ground, drive, sense, includes, amplitude,
                   width, rise, stop, z_ref=Z_REF):
    deck = Path(workdir) / f"{subckt}_pulse.cir"
    pulse_deck(deck, subckt, pins, ground, drive, sense, includes, amplitude, width,
               rise, stop, z_ref=z_ref)
    run_ngspice(deck)
    time, voltage = read_tran(deck.with_suffix(".txt"), f"p_{sense}")
    if time[-1] < stop * (1 - 1e-6):
        raise ValueError(f"transient in {deck.name} stopped at {time[-1]} s")
    return time, voltage


# figures from a network

def value_at(frequency, values, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise ValueError(f"{target} Hz is not on the frequency grid")
    return values[index]


def db(values):
    return 20 * np.log10(np.abs(values))


def phase_slope_delay(frequency, transmission, low, high):
    """Delay from a straight-line fit of the unwrapped phase between low and high."""
    phase = np.unwrap(np.angle(transmission))
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 2:
        raise ValueError("fewer than two points in the delay band")
    slope = np.polyfit(2 * np.pi * frequency[band], phase[band], 1)[0]
    return -slope


def line_impedance(two_port):
    """Z0 = sqrt(Zopen * Zshort) seen at port 1, exact for a uniform line."""
    z_open = two_port.z[:, 0, 0]
    z_short = 1 / two_port.y[:, 0, 0]
    root = np.sqrt(z_open * z_short)
    return np.where(root.real < 0, -root, root)


def group_delay(frequency, transmission, centre, span=0.4):
    """Phase-slope delay over centre * (1 +- span / 2), band edges included."""
    return phase_slope_delay(frequency, transmission, centre * (1 - span / 2) * (1 - 1e-9),
                             centre * (1 + span / 2) * (1 + 1e-9))


def line_constants(two_port, length):
    """Per-metre R, L, G and C of a uniform line from its 2-port, valid while the line
    is shorter than half a wavelength."""
    if two_port.nports != 2:
        raise ValueError(f"line_constants needs a 2-port, got {two_port.nports} ports")
    abcd = two_port.a
    a, b, c = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0]
    if not np.all(np.isfinite(abcd)) or np.any(np.abs(c) == 0):
        raise ValueError("the 2-port holds no usable line")
    # arccosh is even in the propagation, so take the root with a positive phase constant
    propagation = np.arccosh(a) / length
    propagation = np.where(propagation.imag < 0, -propagation, propagation)
    impedance = np.sqrt(b / c)
    impedance = np.where(impedance.real < 0, -impedance, impedance)
    omega = 2 * np.pi * two_port.f
    series = propagation * impedance
    shunt = propagation / impedance
    return {"r": series.real, "l": series.imag / omega,
            "g": shunt.real, "c": shunt.imag / omega}


# pulse response

def pulse_waveform(time, amplitude, width, rise, start=0.0):
    """ngspice PULSE with equal edges. width is taken between the 50 % points."""
    flat = width - rise
    if flat < 0:
        raise ValueError("pulse narrower than its edge")
    t = time - start
    rising = np.clip(t / rise, 0, 1)
    falling = np.clip((t - rise - flat) / rise, 0, 1)
    return amplitude * (rising - falling)


def pulse_from_s21(frequency, s21, amplitude, width, rise, time_step, start=0.0):
    """Load voltage for an open-circuit source pulse behind z_ref, by inverse FFT.

    frequency must be k times its first point, k = 1..N. The DC bin takes the real
    part of the first point, and bins above the last point are zero. The result
    repeats with the period 1/frequency[0].
    """
    step = frequency[0]
    if not np.allclose(frequency, step * np.arange(1, len(frequency) + 1), rtol=1e-9):
        raise ValueError("pulse_from_s21 needs a linear grid starting at its step")
    period = 1 / step
    samples = int(round(period / time_step))
    time = np.arange(samples) * time_step
    source = np.fft.rfft(pulse_waveform(time, amplitude, width, rise, start))
    bins = np.arange(len(source)) * step
    response = np.zeros(len(source), dtype=complex)
    response[0] = s21[0].real
    inside = (bins > 0) & (bins <= frequency[-1] * (1 + 1e-9))
    response[inside] = s21[:inside.sum()]
    # incident wave is half the open-circuit source voltage
    load = np.fft.irfft(source * response / 2, n=samples)
    return time, load


def compare_pulses(time, reference, measured_time, measured):
    """Peak and RMS error of a measured pulse against a reference, both relative to
    the reference peak. The measured pulse is resampled onto the reference times."""
    if measured_time[-1] < time[-1]:
        raise ValueError("measured pulse ends before the reference")
    resampled = np.interp(time, measured_time, measured)
    peak = np.max(np.abs(reference))
    return {
        "peak_error": (np.max(np.abs(resampled)) - peak) / peak,
        "rms_error": np.sqrt(np.mean((resampled - reference) ** 2)) / peak,
        "peak_time_shift": time[np.argmax(np.abs(resampled))] - time[np.argmax(np.abs(reference))],
    }
