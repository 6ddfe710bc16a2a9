#!/usr/bin/env python3
"""Block simulations at one corner, the link model fitted from them, and 16-lane training on it.

Each block's decks and the measurements the fit takes from them are in a fit_* module of its own,
on the deck pieces of decks.py; this module runs them in turn (fit_corner) and trains on the result.
"""

import json
import pathlib
import resource
import sys
from statistics import NormalDist

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import measure as channel_measure  # noqa: E402
from decks import (NEIGHBOUR_SEEDS, BenchError, Runner, environment, kit_cells_text, netlist_sources,  # noqa: E402
                   sources_label)
from fit_clock import clock_path_fit  # noqa: E402
from fit_line import line_delays  # noqa: E402
from fit_receive import (CHANNEL_POINTS, RESPONSE_STEP_S, channel_deck, channel_network, pulse_deck,  # noqa: E402
                         pulse_error_pct, receive_deck, receive_responses, thinned_transfer)
from fit_slicer import INSTANT_TRIALS, sampling_instants_s, slicer_deck, slicer_figures  # noqa: E402
from fit_tx import launch_deck, launch_skew_s, tx_deck  # noqa: E402
from fit_wake import wake_deck, wake_figures  # noqa: E402
from measure import eye, prbs, timing  # noqa: E402
from model import channel, link, margin  # noqa: E402

# lanes and training
LANES = 16
SEED = 2026
# Offsets of lanes 1 to 15, slicer and last LA stage together, drawn with the sigma that the
# offset bench's rows hold each group of corners to: trim_sigma at ss, trim_sigma_tt_ff at tt and ff.
OFFSET_SIGMA_V = {"ss": 14e-3, "tt": 18e-3, "ff": 18e-3}
MARGIN_JITTER_S = 5e-12
# The margin is taken at the trained sampling instants, each moved by these errors of either
# sign. The slicers' placement comes from the model's clock path, fitted to the lane's clock
# deck (5 ps step cap), and carries the systematic spacing of clkb's rise after clk's; the
# phase error that the sampling rows allow guards it.
PHASE_ERROR_UI = 0.05
# Slicer B moves against slicer A by the mismatch spread of the spacing from clk's rise to
# clkb's rise: its standard deviation over the clock_duty bench's 16 mismatch samples, taken
# from the bench's clk_up and clkb_up measures, 28.8 ps at ss_125C_1v71 and 25.6 ps at
# ss_n40C_1v71 in the clean-clone CI run of commit 8de65a0 (schematic clock path, extracted
# rx_afe, code 64; clk's high time spreads by 28.7 and 25.6 ps there). That bench runs at the
# slow corners only, so tt and ff take the larger figure. It is taken k times, k for the worst
# of 16 lanes in 99 % of links: each lane within k sigma with probability 0.99 ** (1 / 16),
# two-sided, k = 3.42.
DUTY_SIGMA_S = {"ss_n40C_1v71": 25.6e-12}
DUTY_SIGMA_OTHER_S = 28.8e-12
LINK_YIELD = 0.99
# Half the deskew bench's largest step, over every code of both rates, guards both slicers:
# 11.72, 14.45, 18.97 and 12.43 ps at ff_n40C_1v89, ss_125C_1v71, ss_n40C_1v71 and
# tt_025C_1v80 in the same run.
DESKEW_STEP_MAX_S = {"ff_n40C_1v89": 11.72e-12, "ss_125C_1v71": 14.45e-12, "ss_n40C_1v71": 18.97e-12,
                     "tt_025C_1v80": 12.43e-12}
TRAINING_KEYS = ("training_failures", "wake_full_cycles", "wake_half_cycles", "lanes", "lane0_errors_per_code")

UI_S = link.UI_FULL_S


# fit

def rounded(values, digits=6):
    return [float(f"{value:.{digits}g}") for value in np.asarray(values, dtype=float)]


def offset_sigma_v(corner):
    """Stated offset sigma of the corner's process group, from the corner's name."""
    process = corner.split("_")[0]
    if process not in OFFSET_SIGMA_V:
        raise BenchError(f"no offset sigma is stated for corner {corner}")
    return OFFSET_SIGMA_V[process]


def fit_corner(env, directory):
    """Run every block deck at this corner and fit the link parameters from them."""
    vdd = float(env["SIGNOFF_VDD"])
    sources = sources_label(*netlist_sources(env["SIGNOFF_NETLIST"]))
    runner = Runner(directory)
    (directory / ".spiceinit").write_text("set num_threads=1\n")
    (directory / "kit_cells.spice").write_text(kit_cells_text(merge=False))
    figures = {}

    # transmitter
    tx = runner.run("tx", tx_deck(env), ["tx_current_a", "tx_edge_s", "tx_launch_s", "tx_capacitance_f"])
    figures.update(tx)
    runner.run("launch", launch_deck(env))
    _, launch = runner.table("launch.txt", 3)
    skew_s = launch_skew_s(launch[:, 0], launch[:, 1], launch[:, 2])

    # channel and receive chain
    runner.run("channel", channel_deck(env))
    network = channel_network(runner)
    receive = runner.run("receive", receive_deck(env), ["la_common_mode_v", "la_zero_a"])
    figures.update(receive)
    receive_ac = channel_measure.read_ac(directory / "receive_ac.txt", CHANNEL_POINTS)
    _, transfer = runner.table("la_transfer.txt", 2)
    la_input_a, la_output_v = thinned_transfer(transfer[:, 0], transfer[:, 1])
    responses = receive_responses(tx, network, receive_ac)
    time_s = np.arange(responses["steps"][0].size) * RESPONSE_STEP_S
    data_delay_s = channel.delay_at_half_s(time_s, responses["steps"][0])
    rin = responses["rin"]
    figures["rin_ohm_1ghz"] = float(channel_measure.value_at(responses["frequency"], rin, 1e9).real)

    # forwarded clock: line at both ends of its range and cell steps, then the front and the
    # line's input edge on the lane's clock deck
    line = line_delays(env, runner)
    codes, top, line_s, high_s = line["codes"], line["top"], line["line_s"], line["high_s"]
    swing_v = float(np.max(np.abs(la_output_v)))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    clock = clock_path_fit(env, directory, receive["la_common_mode_v"], swing_v, tx["tx_edge_s"] / 0.6, line_s[0])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner.cpu_s["clock"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    front_s = clock["front_s"]
    # slicer B's edge: the line deck's high time, moved to the clock deck's spacing at code 0
    spacing_correction_s = clock["clk_to_clkb_s"] - high_s[0]
    # The clock path counts from half a UI after die A's data edge, so die A's skew is in it.
    delay_s = [skew_s + front_s + clock["line_correction_s"] + value for value in line["table_s"]]
    figures.update({"launch_skew_s": skew_s, "front_delay_s": front_s, "line_code0_s": line_s[0],
                    "line_correction_s": clock["line_correction_s"],
                    "front_current_to_ck_s": clock["front_current_to_ck_s"],
                    "clk_to_clkb_code0_s": clock["clk_to_clkb_s"], "spacing_correction_s": spacing_correction_s,
                    "line_top_code": top, "line_top_s": line_s[top], "cell_step_s": line["steps"]["cell"],
                    "line_scale": line["scale"], "clock_high_code0_s": high_s[0], "clock_high_top_s": high_s[top]})

    # slicer
    runner.run("slicer", slicer_deck(env, receive["la_common_mode_v"]))
    slicer = slicer_figures(runner, vdd)
    figures.update(slicer)
    instants, flips, runner.cpu_s["instant"] = sampling_instants_s(env, directory, receive["la_common_mode_v"],
                                                                   swing_v)
    figures.update({f"instant_{name}_s": value for name, value in instants.items()})
    figures.update({f"instant_{name}_flip_s": value for name, value in flips.items()})

    # wake
    runner.run("wake", wake_deck(env, receive["la_common_mode_v"]))
    settles = wake_figures(runner)
    settle_s = max(settles["vla"], settles["i(vsense)"])
    figures["wake_settle_s"] = settle_s
    figures["bias_settle_1pct_s"] = max(value for name, value in settles.items() if name.startswith("v("))

    # terminated pulse against ngspice
    runner.run("pulse", pulse_deck(env, tx))
    figures["pulse_error_pct"], figures["pulse_rms_error_pct"] = pulse_error_pct(runner, tx, responses["channel_step"])

    # A linear ramp spends 0.6 of its time between 20 and 80 %. The clock path is run at 1 GHz
    # only, and its delay at 500 MHz is taken as equal.
    parameters = link.LinkParameters(
        corner=env["SIGNOFF_CORNER"],
        run=f"model bench at {env['SIGNOFF_CORNER']}, {sources}, block decks in {directory.name}",
        tx_current_a=tx["tx_current_a"], tx_ramp_s=tx["tx_edge_s"] / 0.6,
        tx_capacitance_f=tx["tx_capacitance_f"],
        response_step_s=RESPONSE_STEP_S,
        victim_step=rounded(responses["steps"][0]),
        neighbour_steps=[rounded(step) for step in responses["steps"][1:]],
        la_input_a=rounded(la_input_a), la_output_v=rounded(la_output_v),
        rin_ohm_1ghz=figures["rin_ohm_1ghz"],
        trim_step_v=slicer["trim_step_v"], slicer_offset_v=slicer["slicer_offset_v"],
        delay_codes=codes, delay_s=rounded(delay_s, 7), clock_top_code=top,
        clock_high_codes=[0, top],
        clock_high_s=[high_s[0] + spacing_correction_s, high_s[top] + spacing_correction_s],
        delay_source=(f"8-bit rx_dline: whole line at codes 0 and {top}, one cell and each fine select in a chain; "
                      "front and the line's input edge from the lane's clock deck at code 0"),
        clock_path_delay_full_s=delay_s[0], clock_path_delay_half_s=delay_s[0],
        data_path_delay_s=data_delay_s,
        sampling_instant_a_s=instants["a"], sampling_instant_b_s=instants["b"],
        settle_s=settle_s,
        offset_sigma_v=offset_sigma_v(env["SIGNOFF_CORNER"]),
        notes={name: float(value) for name, value in figures.items()},
    )
    return parameters, figures, runner.cpu_s


# lanes, training, margin and the model's eye

def lane_setups(parameters):
    """Sixteen lanes: lane 0 carries the transistor slicer's own offset and no skew, the others
    have skews spread evenly over 2 UI at 2 Gb/s and offsets drawn with the stated spread."""
    generator = np.random.default_rng(SEED)
    own_mv = parameters.slicer_offset_v * 1e3
    lanes = [{"skew_ps": 0.0, "offset_a_mv": own_mv, "offset_b_mv": own_mv, "seed": SEED}]
    skews_ps = np.linspace(-UI_S, UI_S, LANES - 1) * 1e12
    offsets_mv = generator.normal(0.0, parameters.offset_sigma_v * 1e3, size=(LANES - 1, 2))
    for lane in range(1, LANES):
        lanes.append({"skew_ps": float(skews_ps[lane - 1]),
                      "offset_a_mv": float(offsets_mv[lane - 1, 0]),
                      "offset_b_mv": float(offsets_mv[lane - 1, 1]), "seed": SEED + lane})
    return lanes


def train(parameters_path, lanes_path, directory):
    """Training and wake of span_ctrl on sixteen model lanes, through the logic's own entry."""
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    try:
        from training import run_training
    except ImportError as error:
        raise BenchError(f"the logic's training entry is missing: {error}") from error
    result = run_training(str(parameters_path), str(lanes_path), str(directory))
    missing = [key for key in TRAINING_KEYS if key not in result]
    if missing:
        raise BenchError(f"run_training returned no {', '.join(missing)}")
    return result


def patterns(bits):
    """PRBS7 for the victim and its two neighbours, each from its own seed."""
    victim = prbs.prbs7(bits)
    neighbours = [prbs.prbs7(bits, seed=seed) for seed in NEIGHBOUR_SEEDS]
    return victim, neighbours


def model_eye(parameters):
    """Eye of the model's LA output over two PRBS7 periods after one to settle, by measure.eye."""
    victim, neighbours = patterns(3 * prbs.PRBS7_PERIOD)
    time_s, v_diff = link.la_output_waveform(parameters, victim, neighbours)
    start_s = prbs.PRBS7_PERIOD * UI_S
    stop_s = time_s[-1] - UI_S
    opening = eye.eye_opening(time_s, v_diff, UI_S, start_s, stop_s)
    centre_bits = eye.expected_centre_bits(time_s, v_diff, UI_S, opening, victim[:prbs.PRBS7_PERIOD])
    return eye.eye_opening(time_s, v_diff, UI_S, start_s, stop_s, bits=centre_bits), (time_s, v_diff)


def sampling_errors_ui(parameters, code, opening, half_rate=False):
    """Signed distance of slicer A's and slicer B's sampling instants from the model eye's centre,
    in UI, positive late, at a delay code. The model lane's first instant of slicer A lies half
    a UI after die A's quadrature edge (model.link.LinkLane._sample_times_s)."""
    ui = link.ui_s(half_rate)
    instant_a, lag = link.sampling_times_s(parameters, code, half_rate)
    phases = [((0.5 * ui + instant) / ui) % 1.0 for instant in (instant_a, instant_a + lag)]
    return tuple(timing.sampling_offset_ui(phase, opening.centre_s, ui) for phase in phases)


def timing_margin(parameters):
    """Bathtub at 2 Gb/s with the residual offset of a trim, half a step."""
    victim, neighbours = patterns(prbs.PRBS7_PERIOD)
    return margin.bathtub(parameters, victim, neighbours, offset_v=abs(parameters.trim_step_v) / 2,
                          jitter_rms_s=MARGIN_JITTER_S)


def worst_lane_k(lanes=LANES, link_yield=LINK_YIELD):
    """Sigmas within which all of a link's lanes lie with the given probability, two-sided normal."""
    if not 0 < link_yield < 1 or lanes < 1:
        raise BenchError(f"no k for {lanes} lanes at a yield of {link_yield}")
    per_lane = link_yield ** (1.0 / lanes)
    return NormalDist().inv_cdf(1 - (1 - per_lane) / 2)


def margin_assumptions(corner):
    """Errors of the trained instants, in UI: slicer B's duty error (k sigma of its mismatch
    spread), and for both slicers half the deskew bench's largest step and the phase error that
    the sampling rows allow. The figure holds at the training conditions: drift of the clock
    path with supply and temperature after training is not in it."""
    if corner not in DESKEW_STEP_MAX_S:
        raise BenchError(f"no deskew step is stated for corner {corner}")
    k = worst_lane_k()
    sigma_s = DUTY_SIGMA_S.get(corner, DUTY_SIGMA_OTHER_S)
    return {"duty_ui": k * sigma_s / UI_S, "duty_k": k, "duty_sigma_s": sigma_s,
            "half_step_ui": DESKEW_STEP_MAX_S[corner] / 2 / UI_S,
            "phase_ui": PHASE_ERROR_UI}


def trained_margin_ui(tub, errors_ui, assumed):
    """Margin at the trained instants: each slicer at its distance from the eye centre (0.5 UI on
    the bathtub's axis), slicer B moved by the duty error of the worse sign, and both guarded by
    half a delay step and the allowed phase error."""
    guard_ui = assumed["half_step_ui"] + assumed["phase_ui"]
    a_ui, b_ui = (0.5 + error for error in errors_ui)
    return min(margin.margin_at_instants_ui(tub, [a_ui, b_ui + sign * assumed["duty_ui"]], guard_ui)
               for sign in (-1, 1))


def plain(value):
    """JSON form of the numpy values that a training result may hold."""
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON")


def run_model(env, directory):
    """Everything the model bench measures at this corner, also used by the lane bench."""
    parameters, figures, cpu_s = fit_corner(env, directory)
    parameters_path = directory / "link_parameters.json"
    parameters.to_json(parameters_path)
    lanes = lane_setups(parameters)
    lanes_path = directory / "lanes.json"
    lanes_path.write_text(json.dumps(lanes, indent=1) + "\n")

    opening, waveform = model_eye(parameters)
    tub = timing_margin(parameters)
    np.savez_compressed(directory / "model_la_output.npz", time_s=waveform[0], v_diff=waveform[1], ui_s=UI_S)

    before = resource.getrusage(resource.RUSAGE_SELF)
    training = train(parameters_path, lanes_path, directory / "training")
    after = resource.getrusage(resource.RUSAGE_SELF)
    cpu_s["training"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime) + \
        float(training.get("cpu_s") or 0.0)
    (directory / "training.json").write_text(json.dumps(training, indent=1, default=plain) + "\n")
    errors = sampling_errors_ui(parameters, int(training["lanes"][0]["dly_full"]), opening)
    assumed = margin_assumptions(env["SIGNOFF_CORNER"])
    margin_ui = trained_margin_ui(tub, errors, assumed)
    np.savez_compressed(directory / "bathtub.npz", phase_ui=tub.phase_ui, error_rate=tub.error_rate,
                        width_ui=tub.margin_ui, jitter_rms_s=tub.jitter_rms_s, noise_rms_v=tub.noise_rms_v,
                        margin_ui=margin_ui, instants_ui=0.5 + np.asarray(errors), duty_ui=assumed["duty_ui"],
                        guard_ui=assumed["half_step_ui"] + assumed["phase_ui"])
    return {"parameters": parameters, "figures": figures, "cpu_s": cpu_s, "lanes": lanes,
            "eye": opening, "bathtub": tub, "training": training, "sampling_errors_ui": errors,
            "margin_ui": margin_ui, "margin_assumed": assumed}


def print_figures(result):
    parameters, figures, training = result["parameters"], result["figures"], result["training"]
    lane0 = training["lanes"][0]
    print(f"block figures ({parameters.run}): tx {figures['tx_current_a'] * 1e3:.3f} mA, "
          f"edge {figures['tx_edge_s'] * 1e12:.1f} ps, {figures['tx_capacitance_f'] * 1e15:.1f} fF; "
          f"Rin {figures['rin_ohm_1ghz']:.1f} ohm at 1 GHz; trim step {parameters.trim_step_v * 1e3:.3f} mV, "
          f"own offset {parameters.slicer_offset_v * 1e3:+.2f} mV; clock path {parameters.delay_s[0] * 1e9:.3f} "
          f"to {parameters.delay_s[-1] * 1e9:.3f} ns over codes 0 to {parameters.clock_top_code} (front "
          f"{figures['front_delay_s'] * 1e12:.1f} ps and line input {figures['line_correction_s'] * 1e12:+.1f} ps from "
          f"the clock deck), clkb's rise {parameters.clock_high_s[0] * 1e12:.1f} to "
          f"{parameters.clock_high_s[-1] * 1e12:.1f} ps after clk's; data path "
          f"{parameters.data_path_delay_s * 1e12:.0f} ps; die A's clock {figures['launch_skew_s'] * 1e12:+.1f} ps from "
          f"quadrature; wake settles in {figures['wake_settle_s'] * 1e9:.0f} ns, "
          f"bias lines to 1 % in {figures['bias_settle_1pct_s'] * 1e9:.0f} ns")
    if parameters.clock_top_code < 255:
        print(f"rx_dline passes no clock above code {parameters.clock_top_code} at this corner; "
              f"the model lane returns random words there")
    print(f"assumed: random jitter {result['bathtub'].jitter_rms_s * 1e12:.1f} ps rms, noise "
          f"{result['bathtub'].noise_rms_v * 1e3:.2f} mV rms at the slicer, residual offset "
          f"{result['bathtub'].offset_v * 1e3:.2f} mV, offset spread {parameters.offset_sigma_v * 1e3:.1f} mV rms; "
          f"statistical bathtub over PRBS7 with both neighbours")
    print(f"lane 0 codes: trim_a {lane0['trim_a']:+d} (code {lane0['trim_a_code']}), trim_b {lane0['trim_b']:+d} "
          f"(code {lane0['trim_b_code']}), dly_full {lane0['dly_full']}, dly_half {lane0['dly_half']}, "
          f"la_gain {lane0['la_gain']}")
    print(f"slicer sampling instants after their clocks' crossings: A {parameters.sampling_instant_a_s * 1e12:+.1f} ps, "
          f"B {parameters.sampling_instant_b_s * 1e12:+.1f} ps (flips: " +
          ", ".join(f"{name} {figures[f'instant_{name}_flip_s'] * 1e12:+.1f}" for name in INSTANT_TRIALS) +
          " ps); lane 0 at dly_full samples " +
          ", ".join(f"{name} {value:+.3f} UI" for name, value in zip("AB", result["sampling_errors_ui"])) +
          " from the model eye's centre")
    print(f"training_failures = {training['training_failures']}")
    for rate in ("full", "half"):
        cycles = training[f"wake_{rate}_cycles"]
        print(f"wake_{rate}_cycles = {cycles}" if cycles is not None else
              f"wake at {rate} rate: the link never came back")
    assumed = result["margin_assumed"]
    print(f"margin at the trained instants: lane 0's slicers at {result['sampling_errors_ui'][0]:+.3f} and "
          f"{result['sampling_errors_ui'][1]:+.3f} UI from the eye centre, slicer B moved by a duty error of "
          f"{assumed['duty_ui']:.3f} UI either way ({assumed['duty_k']:.2f} times {assumed['duty_sigma_s'] * 1e12:.1f} "
          f"ps, the worst of {LANES} lanes in {LINK_YIELD:.0%} of links), both by half the deskew bench's largest "
          f"step ({assumed['half_step_ui']:.3f} UI) and the phase error that the lane's sampling rows allow "
          f"({assumed['phase_ui']:.3f} UI); at the training conditions, with no drift after training")
    print(f"margin_1e12_ui = {result['margin_ui']:.4f}")
    print(f"eye_width_1e12_ui = {result['bathtub'].margin_ui:.4f}")
    print(f"wake_settle_ns = {figures['wake_settle_s'] * 1e9:.1f}")
    print(f"pulse_error_pct = {figures['pulse_error_pct']:.2f}")
    print(f"model_eye_width_ui = {result['eye'].width_ui:.4f}")
    print(f"sampling_instant_a_ps = {parameters.sampling_instant_a_s * 1e12:.2f}")
    print(f"sampling_instant_b_ps = {parameters.sampling_instant_b_s * 1e12:.2f}")
    print(f"jitter_rms_ps = {result['bathtub'].jitter_rms_s * 1e12:.2f}")
    print(f"noise_rms_mv = {result['bathtub'].noise_rms_v * 1e3:.3f}")
    for name in ("trim_a", "trim_b", "dly_full", "dly_half", "la_gain"):
        print(f"{name} = {lane0[name]}")
    print("cpu seconds: " + ", ".join(f"{name} {value:.1f}" for name, value in result["cpu_s"].items()) +
          f", total {sum(result['cpu_s'].values()):.1f}")


def main():
    env = environment()
    directory = pathlib.Path(env["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    result = run_model(env, directory)
    print_figures(result)
    if result["training"]["wake_full_cycles"] is None or result["training"]["wake_half_cycles"] is None:
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, FileNotFoundError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
