"""The model's fit of the channel and die B's receive chain: the padded channel's coupled
S-parameters, the LA's static transfer and small-signal response with the slicers as load,
the step responses they give, and the terminated pulse that checks the model's receive current."""

import numpy as np
import skrf

# decks first: it puts the repository's root on sys.path, for the packages below
from decks import TERMINATION_V, BenchError, bias_lines, block_static_bit, header
from channel import measure as channel_measure
from model import channel, link

# grids
UI_S = link.UI_FULL_S
CHANNEL_STEP_HZ = 20e6
CHANNEL_POINTS = 1000
RESPONSE_STEP_S = 5e-12
RESPONSE_S = 8e-9
PULSE_STOP_S = 4e-9

# receive chain
LA_SWEEP_A = 600e-6
LA_SWEEP_STEP_A = 2e-6
LA_FINE_A = 150e-6


# channel with pads

def channel_deck(env):
    """Six copies of the padded channel, each driven at one port, every port biased at 0.5 V."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "chan_10mm with pads: coupled S-parameters", channel_files=["chan_section", "chan_10mm", "pad_esd"])
    lines += [f"Vsup vdd 0 {vdd}", f"Vbias vbias 0 {TERMINATION_V}"]
    vectors = []
    for drive in range(6):
        nodes = [f"d{drive}_{port}" for port in range(6)]
        lines.append(f"Xcopy{drive} {' '.join(nodes)} 0 chan_10mm")
        for port, node in enumerate(nodes):
            lines.append(f"Xpad{drive}_{port} {node} vdd 0 pad_esd")
            if port == drive:
                lines.append(f"Vdrive{drive} s{drive} vbias dc 0 ac 2")
                lines.append(f"Rsource{drive} s{drive} {node} 50")
            else:
                lines.append(f"Rload{drive}_{port} {node} vbias 50")
            vectors.append(f"v({node})")
    stop = CHANNEL_STEP_HZ * CHANNEL_POINTS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {CHANNEL_POINTS} {CHANNEL_STEP_HZ} {stop}",
              f"wrdata channel_ac.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_network(runner):
    frequency, vectors = channel_measure.read_ac(runner.directory / "channel_ac.txt", CHANNEL_POINTS)
    s = np.zeros((frequency.size, 6, 6), dtype=complex)
    for drive in range(6):
        for sense in range(6):
            key = f"v(d{drive}_{sense})"
            if key not in vectors:
                raise BenchError(f"channel_ac.txt has no {key}")
            s[:, sense, drive] = vectors[key] - (1.0 if sense == drive else 0.0)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


# receive chain: LA static transfer, then Rin and the small-signal transfer at its zero

def receive_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "receive chain: static transfer and small-signal response, slicers as load",
                   parents=["rx_afe", "rx_la"])
    lines += bias_lines(vdd)
    lines += ["Iin 0 in dc 0 ac 1",
              "Xafe in s1p s1n vref nbias pbias vdd 0 rx_afe",
              "Xsdc2 s1p s1n s2p s2n nbias en vdd 0 rx_sdc2",
              "Xla s2p s2n lap lan g0 g1 en cal nbias vdd 0 rx_la"]
    lines += block_static_bit("en", 1, vdd) + block_static_bit("cal", 0, vdd)
    lines += block_static_bit("g0", 0, vdd) + block_static_bit("g1", 1, vdd)
    lines += ["* slicers as load, clock low so they sit in precharge",
              "Vclk clk 0 0",
              "Xsa lap lan clk 0 0 0 0 0 0 qa qab vdd 0 rx_slicer",
              "Xsb lap lan clk 0 0 0 0 0 0 qb qbb vdd 0 rx_slicer"]
    # Each of the deck's three operating points failed direct Newton and dynamic gmin stepping
    # before true gmin stepping converged. Spice3 gmin stepping and then source stepping take
    # half the iterations, and the transfer and AC response move by about 1e-6 of their peaks.
    lines.append(".options noopiter gminsteps=10")
    sweep = f"dc Iin {-LA_SWEEP_A} {LA_SWEEP_A} {LA_SWEEP_STEP_A}"
    stop = CHANNEL_STEP_HZ * CHANNEL_POINTS
    # alter moves the input to the zero crossing without alterparam's reset, which would
    # parse and set up the whole deck a second time
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              sweep,
              "let vla = v(lap) - v(lan)",
              "wrdata la_transfer.txt vla",
              "meas dc izero when vla=0",
              "set izero_value = \"$&izero\"",
              "alter Iin dc = $izero_value",
              "op",
              "let cm = (v(lap) + v(lan)) / 2",
              "echo \"la_common_mode_v = $&cm\"",
              "echo \"la_zero_a = $izero_value\"",
              f"ac lin {CHANNEL_POINTS} {CHANNEL_STEP_HZ} {stop}",
              "let vla = v(lap) - v(lan)",
              "let vsdc2 = v(s2p) - v(s2n)",
              "wrdata receive_ac.txt v(in) vla vsdc2",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def receive_responses(tx, network, receive_ac):
    """Step responses of the LA's effective input current, and the channel's own for the clock."""
    frequency, vectors = receive_ac
    rin = vectors["v(in)"]
    chain = vectors["vla"] / vectors["vla"][0]
    ratios = channel.receive_current_ratio(network, tx["tx_capacitance_f"], rin)
    steps = [channel.step_response(frequency, ratio * chain, RESPONSE_STEP_S, RESPONSE_S)[1]
             for ratio in ratios]
    _, channel_step = channel.step_response(frequency, ratios[0], link.FINE_STEP_S, RESPONSE_S)
    return {"steps": steps, "channel_step": channel_step, "rin": rin, "frequency": frequency}


def thinned_transfer(current_a, output_v):
    """The LA's static transfer at full resolution near zero and every 10th point outside."""
    near = np.abs(current_a) <= LA_FINE_A
    keep = near | (np.arange(current_a.size) % 10 == 0)
    keep[[0, -1]] = True
    return current_a[keep], output_v[keep]


# terminated pulse against the model (review R12)

def pulse_deck(env, tx):
    """One 0.5 mA bit into the padded channel with the real ends: the driver's capacitance at
    die A, rx_afe at die B, the neighbours' 10 kohm sources and 50 ohm far ends."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "terminated pulse of the channel into rx_afe", parents=["rx_afe"],
                   channel_files=["chan_section", "chan_10mm", "pad_esd"])
    lines += bias_lines(vdd)
    ramp = tx["tx_edge_s"] / 0.6
    flat = UI_S - ramp
    lines += [f"Vterm vterm 0 {TERMINATION_V}",
              f"Idrive vterm near pulse(0 {tx['tx_current_a']:.6e} 0 {ramp:.4e} {ramp:.4e} {flat:.4e} 1)",
              "Rdrive near vterm 10meg",
              f"Cdriver near 0 {tx['tx_capacitance_f']:.4e}",
              "Xchannel near far nb1_near nb1_far nb2_near nb2_far 0 chan_10mm",
              "Vsense far rx_in 0",
              "Xafe rx_in s1p s1n vref nbias pbias vdd 0 rx_afe",
              "Rnb1_source nb1_near vterm 10k", "Rnb2_source nb2_near vterm 10k",
              "Rnb1_far nb1_far vterm 50", "Rnb2_far nb2_far vterm 50"]
    for node in ("near", "far", "nb1_near", "nb1_far", "nb2_near", "nb2_far"):
        lines.append(f"Xpad_{node} {node} vdd 0 pad_esd")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save i(vsense)",
              f"tran 1p {PULSE_STOP_S:.4e} 0 5p", "wrdata pulse.txt i(vsense)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_pulse_a(tx, channel_step, time_s):
    """The model's receive current for the same bit, on the given times."""
    samples = channel_step.size
    drive = link.drive_waveform_a([1.0, 0.0], tx["tx_current_a"], tx["tx_edge_s"] / 0.6, UI_S, samples)
    current = np.convolve(drive, np.diff(channel_step, prepend=0.0))[:samples]
    return np.interp(time_s, np.arange(samples) * link.FINE_STEP_S, current)


def pulse_error_pct(runner, tx, channel_step):
    """Largest difference between the model's receive current and ngspice's, in percent of the
    transistor pulse's peak, over the whole run."""
    names, data = runner.table("pulse.txt", 2)
    time_s, measured = data[:, 0], data[:, 1]
    if time_s[-1] < PULSE_STOP_S * 0.999:
        raise BenchError("the pulse run stopped early")
    baseline = measured[0]
    measured = measured - baseline
    modelled = model_pulse_a(tx, channel_step, time_s)
    peak = np.max(np.abs(measured))
    if not peak > 0:
        raise BenchError("the pulse run shows no pulse")
    return float(100 * np.max(np.abs(modelled - measured)) / peak), float(100 * np.sqrt(np.mean((modelled - measured) ** 2)) / peak)

