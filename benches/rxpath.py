#!/usr/bin/env python3
"""Die B's receive path fed with die A's largest current: eye at the LA output."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import eye, prbs, rawfile  # noqa: E402

BIT_RATE_HZ = 2e9
UI_S = 1.0 / BIT_RATE_HZ
PATTERN = prbs.prbs7(127)

# Die A's largest current is 0.865 mA (edge peak of bench tx_drv at ss 125 C 1.71 V with low
# passives, a crossed corner, schematic). The source holds it with 4 % of margin at every
# die B corner, the same current as bench rin.
PEAK_CURRENT_A = 0.9e-3
SOURCE_RESISTANCE = "10k"
EDGE_S = 50e-12
TERMINATION_V = 0.5

SETTLE_S = 10e-9
WINDOW_S = 60e-9
STOP_S = SETTLE_S + WINDOW_S + 1e-9

CLOCK_EDGE_S = 40e-12
CLOCK_RESISTANCE = "200"
CODE_RESISTANCE = "1k"
LA_GAIN = 2

PARENTS = ["rx_afe", "rx_la"]
CHANNEL = ["chan_section", "chan_10mm", "pad_esd"]


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("run through signoff; missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def current_pwl(bits, amplitude_a):
    levels = amplitude_a * (2 * bits.astype(float) - 1)
    points = [(0.0, levels[0])]
    for index in range(1, bits.size):
        if levels[index] != levels[index - 1]:
            t = index * UI_S
            points.append((t, levels[index - 1]))
            points.append((t + EDGE_S, levels[index]))
    return "pwl(" + " ".join(f"{t:.4e} {i:.4g}" for t, i in points) + ")"


def static_bit(node, value, vdd):
    return f"V{node} {node}_ideal 0 {vdd * value}\nR{node} {node}_ideal {node} {CODE_RESISTANCE}\n"


def clock(node, vdd, invert):
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    period = 2 * UI_S
    width = period / 2 - CLOCK_EDGE_S
    return (f"V{node} {node}_ideal 0 pulse({low} {high} 0 {CLOCK_EDGE_S:.3e} {CLOCK_EDGE_S:.3e} "
            f"{width:.4e} {period:.4e})\nR{node} {node}_ideal {node} {CLOCK_RESISTANCE}\n")


def deck(env, bits):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"rxpath at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / 'circuits' / (name + '.spice')}" for name in PARENTS]
    lines += [f".include {ROOT / 'channel' / (name + '.spice')}" for name in CHANNEL]

    # supply, bias and termination level
    lines += [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vterm vterm 0 {TERMINATION_V}",
              "Xbias vss nbias pbias vref vdd vss bias_gen"]

    # die A's current behind its source resistance
    lines.append(f"Idata vterm tx_pad {current_pwl(bits, PEAK_CURRENT_A)}")
    lines.append(f"Rdata_source tx_pad vterm {SOURCE_RESISTANCE}")

    # package, neighbours quiet with a 10 kohm near end and 50 ohm far end
    for pad in ("tx_pad", "rx_pad", "nb1_near", "nb1_far", "nb2_near", "nb2_far"):
        lines.append(f"Xpad_{pad} {pad} vdd vss pad_esd")
    lines.append("Xchannel tx_pad rx_pad nb1_near nb1_far nb2_near nb2_far vss chan_10mm")
    for node in ("nb1_near", "nb2_near"):
        lines.append(f"R{node} {node} vterm {SOURCE_RESISTANCE}")
    for node in ("nb1_far", "nb2_far"):
        lines.append(f"R{node} {node} vterm 50")

    # codes and slicer clocks
    text = static_bit("rx_en", 1, vdd) + static_bit("cal", 0, vdd)
    text += static_bit("g0", LA_GAIN & 1, vdd) + static_bit("g1", (LA_GAIN >> 1) & 1, vdd)
    for bit in range(6):
        text += static_bit(f"trim{bit}", 0, vdd)
    text += clock("clk", vdd, invert=False) + clock("clkb", vdd, invert=True)
    lines.append(text)

    # die B's data path, the two slicers as the LA's load
    trims = " ".join(f"trim{bit}" for bit in range(6))
    lines += ["Xafe rx_pad s1p s1n vref nbias pbias vdd vss rx_afe",
              "Xsdc2 s1p s1n s2p s2n nbias rx_en vdd vss rx_sdc2",
              "Xla s2p s2n lap lan g0 g1 rx_en cal nbias vdd vss rx_la",
              f"Xslicer_a lap lan clk {trims} qa qa_b vdd vss rx_slicer",
              f"Xslicer_b lap lan clkb {trims} qb qb_b vdd vss rx_slicer",
              "Cload_qa qa vss 5f", "Cload_qa_b qa_b vss 5f", "Cload_qb qb vss 5f", "Cload_qb_b qb_b vss 5f"]

    lines.append(".save v(lap) v(lan) v(xafe.rgc_out) v(rx_pad) i(vdd)")
    lines.append(".options method=gear")
    lines.append(f".tran 5p {STOP_S:.4e} 0 25p")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_ngspice(text, directory):
    deck_path = directory / "rxpath.sp"
    raw = directory / "rxpath.raw"
    log = directory / "rxpath.log"
    deck_path.write_text(text)
    if raw.exists():
        raw.unlink()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "-r", str(raw), str(deck_path)], cwd=directory,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0 or not raw.exists() or re.search(r"^\s*Error", output, re.M):
        raise BenchError(f"ngspice failed on {deck_path.name}, see {log}")
    return rawfile.read_raw(raw, plot="transient analysis")


def main():
    env = environment()
    directory = pathlib.Path(env["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text("set num_threads=1\n")
    vdd = float(env["SIGNOFF_VDD"])

    bits = prbs.prbs7(int(STOP_S / UI_S) + 2)
    data = run_ngspice(deck(env, bits), directory)

    # eye at the LA output after settling, each centre checked against the pattern
    time_s = data["time"]
    v_diff = data["v(lap)"] - data["v(lan)"]
    t_stop = SETTLE_S + WINDOW_S
    opening = eye.eye_opening(time_s, v_diff, UI_S, SETTLE_S, t_stop)
    centre_bits = eye.expected_centre_bits(time_s, v_diff, UI_S, opening, PATTERN)
    opening = eye.eye_opening(time_s, v_diff, UI_S, SETTLE_S, t_stop, bits=centre_bits)

    # RGC output swing and supply current over the same window
    window = (time_s >= SETTLE_S) & (time_s <= t_stop)
    rgc_out = data["v(xafe.rgc_out)"][window]
    supply_ma = -1e3 * np.mean(data["i(vdd)"][window])

    print(f"diag: {opening.crossings} crossings, RGC output {rgc_out.min():.3f} to {rgc_out.max():.3f} V, "
          f"pad {data['v(rx_pad)'][window].min():.3f} to {data['v(rx_pad)'][window].max():.3f} V, "
          f"die B supply {supply_ma:.2f} mA")
    print(f"eye_width_ui = {opening.width_ui:.4f}")
    print(f"eye_height_mv = {opening.height_v * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"rxpath bench failed: {error}", file=sys.stderr)
        sys.exit(1)
