#!/usr/bin/env python3
"""Effective sampling instant and aperture of rx_slicer, loaded as in the lane, at one corner.

Slicer A (rising edge of clk) sees its data from rx_la and its clock from rx_ckbuf, with
slicer B on the same LA output (100 mV apart, see the deck) and clkb, and rx_deser's latches
on q and on both clocks as the lane bench lumps them (decks.deser_load). A data step is moved
against the clock edge until the decision flips, by bisection over a fixed count of runs, all
in one ngspice session that sets the circuit up once.

Figures, in ps, each a delay of the data's threshold crossing at slicer A's pins from clk's
mid-supply crossing at its clock pin, positive when the data crosses after the clock:
- rise_flip_ps, fall_flip_ps: flip points of a rising and of a falling step at the LA
  output's own swing and edge (pins at zero offset).
- sampling_instant_ps: their mean, the slicer's effective sampling instant.
- aperture_ps: the 10-90 % width of the slicer's impulse sensitivity, measured with small
  steps (100 mV differential, with the LA output's own 20-80 % edge) added at the pins while
  the LA output rests balanced at its own common mode. A step from -90 to +10 mV flips where
  only the last 10 % of the sensitivity still follows the input, one from -10 to +90 mV where
  90 % does; aperture_ps is the second flip point minus the first. An ideal sampler gives 0,
  since both steps' crossings would then flip at the same instant. This is the window over
  which a data crossing moves the decision, after Jeeradit, Kim and Horowitz, "Characterizing
  sampling aperture of clocked comparators" (Symposium on VLSI Circuits, 2008).
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import decks  # noqa: E402
from measure import aperture, rawfile  # noqa: E402

CLOCK_PERIOD_S = 1e-9           # 2 Gb/s, one decision a slicer a period

# The data is driven through the whole of rx_la, so that its swing, its edge, its output
# resistance and its kick from both slicers are the lane's at every corner. Its input is
# rx_sdc2's output as an ideal differential step behind 1k, as the offset bench drives the LA:
# rx_sdc2 has the LA stages' loads, so 0.25 V a side about a common mode 0.25 V below vdd. The
# LA's three limiting stages set most of the edge at the slicer, and the bench prints it
# (la_edge_ps). Measured at the LA output in the lane's CI run of commit 0ce2a2e (PRBS7 at
# 2 Gb/s through the channel), the 20-80 % edges were 44.5, 63.0, 55.5 and 39.0 ps at tt,
# ss_125C, ss_n40C and ff, and the clk edges 42, 53, 49 and 36 ps. The channel slows the LA's
# input there, so the step here has a 150 ps edge, which gives 38, 49, 44 and 31 ps at the
# slicer; a 40 ps step gave 36 ps at tt. Between those two runs at tt, 2.5 ps more edge moved
# the sampling instant by +0.65 ps and the aperture by -1.3 ps. If that slope holds, the
# edges here, 6 to 14 ps faster than the lane's, put the sampling instant up to about 4 ps
# earlier and the aperture up to about 7 ps wider than the lane's edges would.
FIRST_STAGE_SWING_V = 0.25      # a side, half of rx_sdc2's I*R
FIRST_STAGE_BELOW_VDD_V = 0.25
FIRST_STAGE_OHM = "1k"
LA_GAIN = (0, 1)                # g0, g1: code 2'b10, the reset value
STEP_EDGE_S = 150e-12

# small steps for the aperture, differential at slicer A's pins
SMALL_STEP_V = 0.1
SMALL_SHARE = 0.1               # 10 % of the step on the far side of the threshold
B_OFFSET_V = 0.1                # slicer B's pins, differential, above the LA output

# Schedule on the clock source's rising edges n * 1 ns. Each trial has its own edge and the
# data rests at the trial's starting level for a whole period before it, so slicer A's last
# decision is always the settled one (the edge at 0 resolves the SR latch's start). Levels
# change 0.9 ns after an edge, once that edge's clk has fallen and its decision sits in the
# SR latch.
TRIAL_EDGES = {"rise": 1, "fall": 3, "small_early": 5, "small_late": 7}
BALANCE_S = 3.9e-9              # LA input to zero and pins to the first small step's start
SMALL_RESET_S = 5.9e-9          # pins to the second small step's start
RUN_S = 8.3e-9
READ_AFTER_S = 0.85e-9          # decision read this long after clk's mid crossing
LEVEL_EDGE_S = 40e-12

# Bisection: the flip is sought from 96 ps before to 160 ps after clk's mid crossing, and 12
# halvings leave a bracket of 0.0625 ps. The flips lay 17 to 100 ps after the crossing at the
# four corners. A first run takes each step's lag from its start to its crossing at the pins,
# which aims the bisection; the figures are the crossings that the bisection's last runs
# measure.
BRACKET_S = (-96e-12, 160e-12)
STEPS = 12
CALIBRATION_AT_S = 0.0          # steps start on the source edges

SAVES = ["v(clk)", "v(pa)", "v(na)", "v(qa)"]


def steps_wave(start_v, changes):
    """Piecewise-linear points from start_v, with changes = ((time, ramp, new level), ...) in order."""
    points = [(0.0, start_v)]
    level = start_v
    for t, ramp, new in changes:
        if t <= points[-1][0]:
            raise ValueError(f"level change at {t * 1e9:.4f} ns is not after the one before")
        points += [(t, level), (t + ramp, new)]
        level = new
    return points


def waves(starts, small_ramp_s):
    """The LA input's half swing and the pins' half offset over a run, from each trial's step start."""
    swing = FIRST_STAGE_SWING_V
    la_input = steps_wave(-swing, [(starts["rise"], STEP_EDGE_S, swing),
                                   (starts["fall"], STEP_EDGE_S, -swing),
                                   (BALANCE_S, LEVEL_EDGE_S, 0.0)])
    # each source carries half the pins' differential offset, so a side moves by half the step
    half = SMALL_STEP_V / 2
    early_from, early_to = -(1 - SMALL_SHARE) * half, SMALL_SHARE * half
    late_from, late_to = -SMALL_SHARE * half, (1 - SMALL_SHARE) * half
    pins = steps_wave(0.0, [(BALANCE_S, LEVEL_EDGE_S, early_from),
                            (starts["small_early"], small_ramp_s, early_to),
                            (SMALL_RESET_S, LEVEL_EDGE_S, late_from),
                            (starts["small_late"], small_ramp_s, late_to)])
    return la_input, pins


def deck(env, starts, small_ramp_s):
    vdd = float(env["SIGNOFF_VDD"])
    la_input, pins = waves(starts, small_ramp_s)
    g0, g1 = LA_GAIN
    lines = [f"lerwick-span rx_slicer sampling instant and aperture at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             ".include kit_cells.spice", f".include {decks.ROOT / 'circuits' / 'rx_la.spice'}"]

    # supplies, as in the lane
    lines += [f"Vdata vdd_data 0 {vdd}", f"Vclock vdd_clk 0 {vdd}", f"Vdeser vdd_deser 0 {vdd}",
              f"Vbench vbench 0 {vdd}", "Vss vss 0 0"]

    # bias, with the lane's other mirror gates on nbias and pbias as the offset bench lumps them
    lines += ["Xbias vss nbias pbias vref vdd_data vss bias_gen",
              "XLN vdd_data nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=150 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XLP vss pbias vdd_data vdd_data sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=60 ad=1.16 as=1.16 pd=8.58 ps=8.58"]

    # rx_sdc2's output as an ideal differential source behind its load resistance
    lines += [f"Vcm first_cm 0 {vdd - FIRST_STAGE_BELOW_VDD_V}",
              f"Vdinp first_p first_cm {decks.pwl_text(la_input)}",
              f"Vdinn first_cm first_n {decks.pwl_text(la_input)}",
              f"Rfirst_p first_p mid1p {FIRST_STAGE_OHM}", f"Rfirst_n first_n mid1n {FIRST_STAGE_OHM}",
              f"Vg0 g0 0 {vdd * g0}", f"Vg1 g1 0 {vdd * g1}", f"Ven en 0 {vdd}",
              "Xla mid1p mid1n lap lan g0 g1 en vss nbias vdd_data vss rx_la"]

    # slicer A's pins: the LA output plus half the small step's offset on each side
    lines += [f"Vpos pa lap {decks.pwl_text(pins)}", f"Vneg lan na {decks.pwl_text(pins)}"]

    # clock: an ideal edge behind the kit's inverters into rx_ckbuf, as the deser bench drives it
    lines.append(decks.driven("ckin", decks.pulse_clock(CLOCK_PERIOD_S, 0.0, vdd)).strip())
    lines.append("Xbuffer ckin clk clkb vdd_clk vss rx_ckbuf")

    # both slicers at trim code 0, B on the same LA output as in rx_core
    for name in ("a", "b"):
        for bit in range(6):
            lines.append(decks.static_bit(f"trim{name}{bit}", 0, vdd).strip())
    trims = {name: " ".join(f"trim{name}{bit}" for bit in range(6)) for name in ("a", "b")}
    lines.append(f"Xslicer_a pa na clk {trims['a']} qa qa_b vdd_data vss rx_slicer")
    # While the LA output rests balanced for the small steps, slicer B would decide on an
    # input of exactly zero and kick the LA output by whatever way it fell. Its pins sit
    # 100 mV apart, so it decides one there; against the LA's swing this changes nothing.
    # B's reset after its last decision kicks the shared LA output as slicer A samples, so
    # the small steps depend on that decision: at tt_025C_1v80, B deciding zero instead
    # (pins -100 mV apart) moved their flips from +33.5 and +67.2 ps to +25.1 and +64.3 ps,
    # an aperture of 39.2 ps against 33.7 ps, and the large steps' instant by 0.01 ps.
    half_b = B_OFFSET_V / 2
    lines += [f"Vposb pb lap {half_b}", f"Vnegb lan nb {half_b}"]
    lines.append(f"Xslicer_b pb nb clkb {trims['b']} qb qb_b vdd_data vss rx_slicer")

    # rx_deser on qa, qb, clk and clkb, as the lane bench loads them
    lines.append(decks.deser_load())

    lines.append(".save " + " ".join(SAVES))
    lines.append(f".options method={decks.METHOD} acct klu noopiter")
    lines.append(".end")
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self, env, directory):
        self.env = env
        self.vdd = float(env["SIGNOFF_VDD"])
        self.directory = directory
        self.runs = 0
        self.session = None
        self.clock_s = {}
        self.lag_s = {}
        self.small_ramp_s = None

    def start(self, starts, small_ramp_s):
        path = self.directory / "aperture.sp"
        path.write_text(deck(self.env, starts, small_ramp_s))
        self.session = decks.Session(path, self.directory / "aperture.log")

    def simulate(self, starts, small_ramp_s):
        """One transient with the steps starting at `starts` (s, from the run's start); its vectors."""
        la_input, pins = waves(starts, small_ramp_s)
        raw = self.directory / f"run{self.runs:02d}.raw"
        self.runs += 1
        if raw.exists():
            raw.unlink()
        self.session.run([f"alter @vdinp[pwl] = {decks.pwl_vector(la_input)}",
                          f"alter @vdinn[pwl] = {decks.pwl_vector(la_input)}",
                          f"alter @vpos[pwl] = {decks.pwl_vector(pins)}",
                          f"alter @vneg[pwl] = {decks.pwl_vector(pins)}",
                          f"tran 1p {RUN_S:.4e} 0 5p",
                          f"write {raw.name} " + " ".join(SAVES),
                          "destroy all"])
        return read_run(raw)

    def calibrate(self):
        """Clock crossings and each step's lag from its start to its crossing at the pins."""
        starts = {name: edge * CLOCK_PERIOD_S + CALIBRATION_AT_S for name, edge in TRIAL_EDGES.items()}
        self.start(starts, 2 * STEP_EDGE_S)
        data = self.simulate(starts, 2 * STEP_EDGE_S)
        time_s, pins_v = data["time"], data["v(pa)"] - data["v(na)"]
        for name, edge in TRIAL_EDGES.items():
            t0 = edge * CLOCK_PERIOD_S
            self.clock_s[name] = aperture.mid_supply_crossing_s(time_s, data["v(clk)"], self.vdd, t0, t0 + 0.6e-9)
        swing = la_swing(time_s, pins_v, TRIAL_EDGES["rise"] * CLOCK_PERIOD_S)
        edge_s = edge_2080_s(time_s, pins_v, starts["rise"], swing)
        clock_edge_s = edge_2080_s(time_s, data["v(clk)"] - self.vdd / 2, self.clock_s["rise"] - 0.2e-9,
                                   (0.0 - self.vdd / 2, self.vdd / 2))
        # small steps: a linear ramp over the LA's 20-80 % edge stretched to 0-100 %
        self.small_ramp_s = edge_s / 0.6
        for name, direction in (("rise", "rising"), ("fall", "falling")):
            crossing = aperture.crossing_s(time_s, pins_v, 0.0, direction, starts[name], starts[name] + 0.3e-9,
                                           name="slicer A's pins")
            self.lag_s[name] = crossing - starts[name]
        self.lag_s["small_early"] = (1 - SMALL_SHARE) * self.small_ramp_s
        self.lag_s["small_late"] = SMALL_SHARE * self.small_ramp_s
        return swing, edge_s, clock_edge_s

    def decide(self, delays):
        """Decisions of slicer A with each trial's data crossing `delays` after its clk crossing."""
        starts = {name: self.clock_s[name] + delays[name] - self.lag_s[name] for name in TRIAL_EDGES}
        data = self.simulate(starts, self.small_ramp_s)
        return {name: trial_result(data, name, starts[name], self.small_ramp_s, self.vdd) for name in TRIAL_EDGES}


def read_run(raw):
    if not raw.exists():
        raise decks.BenchError(f"ngspice wrote no {raw.name}")
    data = rawfile.read_raw(raw)
    missing = [name for name in ["time"] + SAVES if name not in data]
    if missing:
        raise decks.BenchError(f"{raw.name} lacks " + ", ".join(missing))
    if data["time"][-1] < RUN_S * 0.999:
        raise decks.BenchError(f"{raw.name} stops at {data['time'][-1] * 1e9:.3f} ns, short of {RUN_S * 1e9:.1f} ns")
    return data


def trial_result(data, name, start_s, small_ramp_s, vdd):
    """(decision, measured delay of the data crossing from clk's crossing) for one trial of a run."""
    time_s = data["time"]
    t0 = TRIAL_EDGES[name] * CLOCK_PERIOD_S
    clock_s = aperture.mid_supply_crossing_s(time_s, data["v(clk)"], vdd, t0, t0 + 0.6e-9)
    direction = "falling" if name == "fall" else "rising"
    reach_s = 0.3e-9 if name in ("rise", "fall") else small_ramp_s + 0.1e-9
    crossing = aperture.crossing_s(time_s, data["v(pa)"] - data["v(na)"], 0.0, direction, start_s - 20e-12,
                                   start_s + reach_s, name=f"slicer A's pins ({name})")
    one = aperture.decision(time_s, data["v(qa)"], vdd, clock_s + READ_AFTER_S)
    return one, crossing - clock_s


def la_swing(time_s, pins_v, edge_s):
    """Settled differential levels at slicer A's pins before and after the rising step."""
    before = pins_v[(time_s > edge_s - 0.5e-9) & (time_s < edge_s - 0.1e-9)]
    after = pins_v[(time_s > edge_s + 1.4e-9) & (time_s < edge_s + 1.8e-9)]
    if before.size == 0 or after.size == 0:
        raise decks.BenchError("no settled LA levels around the rising step")
    return float(before.mean()), float(after.mean())


def edge_2080_s(time_s, signal_v, start_s, levels):
    low, high = levels
    if not high - low > 0:
        raise decks.BenchError(f"no rising swing ({low:.3f} to {high:.3f} V)")
    t20 = aperture.crossing_s(time_s, signal_v, low + 0.2 * (high - low), "rising", start_s, start_s + 0.5e-9)
    t80 = aperture.crossing_s(time_s, signal_v, low + 0.8 * (high - low), "rising", start_s, start_s + 0.5e-9)
    return t80 - t20


def main():
    env = decks.environment()
    directory = pathlib.Path(env["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text("set num_threads=1\n")
    (directory / "kit_cells.spice").write_text(decks.kit_cells_text())

    runner = Bench(env, directory)
    try:
        (low, high), edge_s, clock_edge_s = runner.calibrate()
        print(f"LA output at slicer A: {low * 1e3:.0f} to {high * 1e3:.0f} mV differential, 20-80 % rise "
              f"{edge_s * 1e12:.1f} ps; clk 20-80 % rise {clock_edge_s * 1e12:.1f} ps; small steps ramp over "
              f"{runner.small_ramp_s * 1e12:.1f} ps")
        brackets = {name: BRACKET_S for name in TRIAL_EDGES}
        flips = aperture.bisect_flips(runner.decide, brackets, STEPS)
    finally:
        if runner.session:
            runner.session.close()

    # the reported delay of each flip is the mean of the crossings measured at the bracket's two ends
    measured = {name: (flip.early_result + flip.late_result) / 2 for name, flip in flips.items()}
    for name, flip in flips.items():
        print(f"{name}: flip between {flip.early_result * 1e12:+.3f} and {flip.late_result * 1e12:+.3f} ps "
              f"(aimed {flip.early_s * 1e12:+.3f} to {flip.late_s * 1e12:+.3f} ps)")
    instant = aperture.sampling_instant_s(measured["rise"], measured["fall"])
    window = aperture.aperture_s(measured["small_early"], measured["small_late"])
    print(f"ngspice: {runner.runs} transients of {RUN_S * 1e9:.1f} ns in one session")
    print(f"rise_flip_ps = {measured['rise'] * 1e12:.3f}")
    print(f"fall_flip_ps = {measured['fall'] * 1e12:.3f}")
    print(f"sampling_instant_ps = {instant * 1e12:.3f}")
    print(f"small_step_early_ps = {measured['small_early'] * 1e12:.3f}")
    print(f"small_step_late_ps = {measured['small_late'] * 1e12:.3f}")
    print(f"aperture_ps = {window * 1e12:.3f}")
    print(f"la_edge_ps = {edge_s * 1e12:.2f}")
    print(f"la_swing_mv = {(high - low) / 2 * 1e3:.1f}")
    print(f"clk_edge_ps = {clock_edge_s * 1e12:.2f}")
    print(f"cpu_s = {decks.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.BenchError, ValueError) as error:
        print(f"slicer_aperture bench failed: {error}", file=sys.stderr)
        sys.exit(1)
