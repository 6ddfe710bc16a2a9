"""The model's fit of die A: tx_drv's current, edge and output capacitance, and the launch of the
data against the forwarded clock through the last serialiser stage."""

import numpy as np

# decks first: it puts the repository's root on sys.path, for the packages below
from decks import (CLOCK_PERIOD_S, CLOCK_TOLERANCE, FORWARD_DELAY_S, ROOT, TERMINATION_V, BenchError,
                   bias_lines, block_driven, block_static_bit, crossing_times_s, header, pulse_clock, pwl_text,
                   subckt_ports)
from model import link

UI_S = link.UI_FULL_S

# die A's launch: the last serialiser stage sends a 1 GHz square from two held bits, and the
# crossings are read over two whole periods after the stage's first edges
LAUNCH_STOP_S = 3e-9
LAUNCH_START_S = 1e-9


# tx_drv

def tx_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "tx_drv: output current, edge and output capacitance", channel_files=["pad_esd"])
    lines += bias_lines(vdd)
    lines.append("Vterm vterm 0 0.5")
    edges = [(0, 0), (2e-9, 0), (2.04e-9, vdd), (6e-9, vdd), (6.04e-9, 0)]
    lines.append(f"Vdin din_ideal 0 {pwl_text(edges)}")
    lines.append(f"Vdinb dinb_ideal 0 {pwl_text([(t, vdd - v) for t, v in edges])}")
    lines += ["Rdin din_ideal din 1k", "Rdinb dinb_ideal dinb 1k", f"Ven en 0 {vdd}"]

    # switching driver into its pad and a 50 ohm line end
    lines += ["Xdut din dinb en nbias pbias pad vdd 0 tx_drv", "Xpad pad vdd 0 pad_esd",
              "Vsense pad line 0", "Rline line vterm 50"]

    # a second driver held high, for its output admittance
    lines += [f"Vhold hold 0 {vdd}", "Xcap hold 0 en nbias pbias out vdd 0 tx_drv",
              "Iac 0 out dc 0 ac 1", "Rcap out vterm 50"]
    # Every deck saves only the vectors it measures or writes, because keeping every node
    # costs about a fifth of a run's CPU.
    lines += [".control", "set num_threads=1",
              "ac lin 1 1g 1g",
              "let yout = 1/v(out) - 1/50",
              "let cout = imag(yout) / (2*pi*1e9)",
              "echo \"tx_capacitance_f = $&cout\"",
              "save i(vsense)",
              "tran 1p 10n 0 5p",
              "meas tran ihigh avg i(vsense) from=5n to=6n",
              "meas tran ilow avg i(vsense) from=1n to=2n",
              "let mid = (ihigh + ilow) / 2",
              "let swing = ihigh - ilow",
              "let i20 = ilow + 0.2*swing",
              "let i80 = ilow + 0.8*swing",
              "meas tran t20 when i(vsense)=i20 rise=1 from=1.9n",
              "meas tran t80 when i(vsense)=i80 rise=1 from=1.9n",
              "meas tran t50 when i(vsense)=mid rise=1 from=1.9n",
              "let edge = t80 - t20",
              "let launch = t50 - 2.02n",
              "let current = swing / 2",
              "echo \"tx_current_a = $&current\"",
              "echo \"tx_edge_s = $&edge\"",
              "echo \"tx_launch_s = $&launch\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# die A's launch: forwarded clock against the data at the driver currents

def serialiser_stage():
    """tx_ser8's 1 GHz stage as deck lines, and the two nets it takes from the 500 MHz stage.

    The stage is every instance of circuits/tx_ser8.spice on ck1, so the deck follows the block.
    """
    text = (ROOT / "circuits" / "tx_ser8.spice").read_text()
    outputs = {"cmos_latch": ("q", "qb"), "cmos_mux2": ("y",)}
    stage, inputs, driven_nets = [], set(), set()
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "ck1" not in fields[1:-1]:
            continue
        cell = fields[-1]
        if cell not in outputs:
            raise BenchError(f"tx_ser8's 1 GHz stage holds a {cell}, which the launch deck cannot read")
        ports = dict(zip(subckt_ports(cell), fields[1:-1]))
        driven_nets.update(ports[name] for name in outputs[cell])
        inputs.update(net for name, net in ports.items() if name in ("d", "a", "b"))
        stage.append(" ".join(["Xser_" + fields[0][1:]] + ["0" if net == "vss" else net for net in fields[1:]]))
    inputs -= driven_nets
    if len(inputs) != 2 or not {"dout", "doutb"} <= driven_nets:
        raise BenchError(f"tx_ser8's 1 GHz stage reads {sorted(inputs)} and drives {sorted(driven_nets)}")
    return stage, sorted(inputs)


def launch_deck(env):
    """Die A's last serialiser stage, the data driver and the forwarded clock's driver, clocked as
    the lane bench clocks die A, each pad into a 50 ohm end.

    The data leave through the stage's multiplexer on ck1 and the clock straight from fck, so
    the two do not leave a quarter period apart. One held bit low and one high make the stage
    send a 1 GHz square.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "die A launch: data and forwarded clock at the driver currents", channel_files=["pad_esd"])
    lines.append(".include kit_cells.spice")
    lines += bias_lines(vdd) + [f"Vterm vterm 0 {TERMINATION_V}"]
    lines += block_driven("ck1", pulse_clock(CLOCK_PERIOD_S, 0.0, vdd))
    lines += block_driven("ck1b", pulse_clock(CLOCK_PERIOD_S, 0.0, vdd, invert=True))
    lines += block_driven("fck", pulse_clock(CLOCK_PERIOD_S, FORWARD_DELAY_S, vdd))
    lines += block_driven("fckb", pulse_clock(CLOCK_PERIOD_S, FORWARD_DELAY_S, vdd, invert=True))
    stage, (low, high) = serialiser_stage()
    lines += ["* tx_ser8's 1 GHz stage"] + stage
    lines += block_static_bit(low, 0, vdd) + block_static_bit(high, 1, vdd) + block_static_bit("en", 1, vdd)
    lines += ["Xdriver dout doutb en nbias pbias pad_data vdd 0 tx_drv",
              "Xclock_driver fck fckb en nbias pbias pad_clock vdd 0 tx_drv"]
    for pad in ("data", "clock"):
        lines += [f"Xpad_{pad} pad_{pad} vdd 0 pad_esd", f"Vsense_{pad} pad_{pad} line_{pad} 0",
                  f"Rline_{pad} line_{pad} vterm 50"]
    lines += [CLOCK_TOLERANCE]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save i(vsense_data) i(vsense_clock)",
              f"tran 2p {LAUNCH_STOP_S:.4e} 0 5p", "wrdata launch.txt i(vsense_data) i(vsense_clock)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def circular_phase_s(times_s, period_s):
    """Mean of times modulo a period, on the circle, in [0, period)."""
    mean = np.mean(np.exp(2j * np.pi * np.asarray(times_s) / period_s))
    return float((np.angle(mean) / (2 * np.pi)) % 1.0 * period_s)


def launch_skew_s(time_s, data_a, clock_a):
    """Rising clock current at die A against half a UI after the data's crossings, positive late.

    The model sends each rising clock edge half a UI after a data edge. Both currents cross
    their own mean, over whole periods; rising and falling data edges count alike, as in the
    eye. Wrapped to half a UI either side, since a whole UI only swaps the two slicers' bits.
    """
    window = (time_s >= LAUNCH_START_S) & (time_s <= LAUNCH_STOP_S)
    data_s, _ = crossing_times_s(time_s[window], data_a[window], np.mean(data_a[window]))
    clock_s, rising = crossing_times_s(time_s[window], clock_a[window], np.mean(clock_a[window]))
    if data_s.size < 4 or np.count_nonzero(rising) < 2:
        raise BenchError("the launch run shows too few data or clock edges")
    skew_s = circular_phase_s(clock_s[rising], CLOCK_PERIOD_S) - circular_phase_s(data_s, UI_S) - UI_S / 2
    return float((skew_s / UI_S + 0.5) % 1.0 * UI_S - UI_S / 2)

