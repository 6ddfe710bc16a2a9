"""The model's fit of rx_slicer: its own offset and trim step from a slow ramp, and the sampling
instants of slicers A and B after their clocks' crossings."""

import resource

import numpy as np

# decks first: it puts the repository's root on sys.path, for the packages below
from decks import (CLOCK_PERIOD_S, EDGE_S, BenchError, Session, block_driven, block_static_bit, deser_load,
                   header, pwl_text, pwl_vector)
from measure import aperture, rawfile

# slicer
TRIM_PROBE = 10
# The ramp climbs 1.5 mV a clock period, which sets the offset's resolution. Its ends must
# clear the probes' thresholds, up to 32 mV at ff_n40C_1v89.
SLICER_RAMP_V = 37.5e-3
SLICER_RAMP_S = 50e-9


# slicer: own offset and trim step from a slow ramp

def trim_code(steps):
    return (0x20 if steps < 0 else 0) | abs(steps)


def slicer_deck(env, common_mode_v):
    """Three slicers at trims 0, +TRIM_PROBE and -TRIM_PROBE on one slow differential ramp."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "rx_slicer: own offset and trim step at this corner")
    lines.append(".include kit_cells.spice")
    lines += [f"Vsup vdd 0 {vdd}"]
    lines += block_driven("clk", f"pulse(0 {vdd} 0.5n {EDGE_S} {EDGE_S} {0.5e-9 - EDGE_S} 1n)")
    lines += block_driven("clkb", f"pulse({vdd} 0 0.5n {EDGE_S} {EDGE_S} {0.5e-9 - EDGE_S} 1n)")

    # differential ramp behind the LA's own output resistance order
    ramp = [(0, -SLICER_RAMP_V), (SLICER_RAMP_S, SLICER_RAMP_V)]
    half_p = pwl_text([(t, common_mode_v + v / 2) for t, v in ramp])
    half_n = pwl_text([(t, common_mode_v - v / 2) for t, v in ramp])
    lines += [f"Vinp inp_ideal 0 {half_p}", f"Vinn inn_ideal 0 {half_n}",
              "Rinp inp_ideal inp 1k", "Rinn inn_ideal inn 1k"]

    for name, steps in (("zero", 0), ("up", TRIM_PROBE), ("down", -TRIM_PROBE)):
        code = trim_code(steps)
        trims = " ".join(f"t{name}{bit}" for bit in range(6))
        for bit in range(6):
            lines += block_static_bit(f"t{name}{bit}", (code >> bit) & 1, vdd)
        lines.append(f"X{name} inp inn clk {trims} q{name} qb{name} vdd 0 rx_slicer")
        lines.append(f"Xload{name} q{name} clkb clk l{name} lb{name} vdd 0 cmos_latch")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(clk) v(qzero) v(qup) v(qdown)",
              f"tran 5p {SLICER_RAMP_S} 0 20p",
              "wrdata slicer.txt v(clk) v(qzero) v(qup) v(qdown)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slicer_threshold_v(time_s, clock_v, q_v, vdd):
    """Ramp level at which the slicer turns from zeros to ones.

    Decisions are read half a period after each rising clock edge, and the threshold is
    taken from the count of zeros, so one stray decision moves it by one ramp step only.
    """
    rising = np.flatnonzero((clock_v[:-1] < vdd / 2) & (clock_v[1:] >= vdd / 2))
    edges_s = time_s[rising]
    edges_s = edges_s[edges_s + 0.5e-9 < time_s[-1]]
    if edges_s.size < 20:
        raise BenchError(f"only {edges_s.size} clock edges in the slicer run")
    decisions = np.interp(edges_s + 0.5e-9, time_s, q_v) > vdd / 2
    if decisions.all() or not decisions.any():
        raise BenchError("the slicer threshold lies outside the ramp")
    ramp_v = -SLICER_RAMP_V + 2 * SLICER_RAMP_V * edges_s / SLICER_RAMP_S
    zeros = int(np.count_nonzero(~decisions))
    return float(np.interp(zeros - 0.5, np.arange(ramp_v.size), ramp_v))


def slicer_figures(runner, vdd):
    names, data = runner.table("slicer.txt", 5)
    time_s, clock_v = data[:, 0], data[:, 1]
    zero, up, down = (slicer_threshold_v(time_s, clock_v, data[:, column], vdd) for column in (2, 3, 4))
    return {"slicer_offset_v": -zero, "trim_step_v": (up - down) / (2 * TRIM_PROBE)}


# slicer: sampling instant after its clock's crossing

# Each slicer's effective sampling instant, after the mid-supply crossing of its own clock
# (slicer A on clk, slicer B on clkb), found as in the slicer_aperture bench: a data step is
# moved against the clock edge until the decision flips, for a rising and a falling step, and
# the instant is the mean of the two flips. Here the data is an ideal differential step at the
# LA's swing behind 1k, the order of the LA's output resistance, with a 50 ps 20-80 % edge:
# the lane's LA output edges were 39 to 63 ps in its CI run of commit 0ce2a2e, and in the
# slicer_aperture bench 2.5 ps more edge moved the instant by +0.65 ps, so the edge costs at
# most about 3.5 ps here. Each slicer has its own source, so neither sees the other's kick;
# rx_ckbuf drives the clocks and rx_deser's latches load them, as in the lane.
INSTANT_RAMP_S = 50e-12 / 0.6
INSTANT_TRIALS = {"a_rise": ("clk", 1), "a_fall": ("clk", 2), "b_rise": ("clkb", 1), "b_fall": ("clkb", 2)}
# The instants lay 35 to 78 ps after the clock's crossing in the slicer_aperture bench's CI run
# of commit bf84acd; 7 halvings of this bracket leave 1.5 ps, and the figure is the mean of the
# crossings measured at the last bracket's ends.
INSTANT_BRACKET_S = (-32e-12, 160e-12)
INSTANT_STEPS = 7
# A decision is read from the SR latch 0.85 ns after its clock's crossing: near the flip it took
# longer than 0.45 ns to reach a rail at ss_125C_1v71. rx_ckbuf's clkb crosses 2.9 ns into the
# run there for the last trial.
INSTANT_READ_AFTER_S = 0.85e-9
INSTANT_RUN_S = 3.9e-9
INSTANT_SAVES = ["v(clk)", "v(clkb)", "v(pa)", "v(na)", "v(pb)", "v(nb)", "v(qa)", "v(qb)"]


def source_edge_s(name):
    """The clock source's edge that a trial's clock follows: rising for clk, falling for clkb."""
    clock, edge = INSTANT_TRIALS[name]
    return edge * CLOCK_PERIOD_S + (CLOCK_PERIOD_S / 2 if clock == "clkb" else 0.0)


def instant_waves(starts, swing_v):
    """Half of each slicer's differential input: low, up at its rise trial, down at its fall trial."""
    half = swing_v / 2
    waves = {}
    for name in ("a", "b"):
        rise, fall = starts[f"{name}_rise"], starts[f"{name}_fall"]
        if not rise + INSTANT_RAMP_S < fall:
            raise BenchError(f"slicer {name}: its fall trial starts before its rise has ended")
        waves[name] = [(0.0, -half), (rise, -half), (rise + INSTANT_RAMP_S, half),
                       (fall, half), (fall + INSTANT_RAMP_S, -half)]
    return waves


def instant_deck(env, common_mode_v, starts, swing_v):
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "rx_slicer: sampling instant of slicers A and B after their clocks")
    lines.append(".include kit_cells.spice")
    lines += [f"Vsup vdd 0 {vdd}", f"Vdeser vdd_deser 0 {vdd}", "Vss vss 0 0",
              f"Vcm cm 0 {common_mode_v}"]
    lines += block_driven("ckin", f"pulse(0 {vdd} 0 {EDGE_S} {EDGE_S} {0.5e-9 - EDGE_S} 1n)")
    lines.append("Xbuffer ckin clk clkb vdd vss rx_ckbuf")
    for name, (clock, _) in (("a", INSTANT_TRIALS["a_rise"]), ("b", INSTANT_TRIALS["b_rise"])):
        wave = pwl_text(instant_waves(starts, swing_v)[name])
        trims = " ".join(f"t{name}{bit}" for bit in range(6))
        lines += [f"Vd{name}p d{name}p cm {wave}", f"Vd{name}n cm d{name}n {wave}",
                  f"Rd{name}p d{name}p p{name} 1k", f"Rd{name}n d{name}n n{name} 1k"]
        for bit in range(6):
            lines += block_static_bit(f"t{name}{bit}", 0, vdd)
        lines.append(f"Xslicer_{name} p{name} n{name} {clock} {trims} q{name} q{name}_b vdd vss rx_slicer")
    lines.append(deser_load())
    lines.append(".save " + " ".join(INSTANT_SAVES))
    lines.append(".options method=trap klu noopiter")
    lines.append(".end")
    return "\n".join(lines) + "\n"


class InstantSearch:
    """The flips of the four trials, by bisection, in one ngspice session."""

    def __init__(self, env, directory, common_mode_v, swing_v):
        self.env = env
        self.vdd = float(env["SIGNOFF_VDD"])
        self.directory = directory
        self.common_mode_v = common_mode_v
        self.swing_v = swing_v
        self.session = None
        self.runs = 0
        self.clock_s = {}
        self.lag_s = {}

    def simulate(self, starts):
        waves = instant_waves(starts, self.swing_v)
        if self.session is None:
            path = self.directory / "instant.sp"
            path.write_text(instant_deck(self.env, self.common_mode_v, starts, self.swing_v))
            self.session = Session(path, self.directory / "instant.log")
        raw = self.directory / f"instant{self.runs:02d}.raw"
        self.runs += 1
        if raw.exists():
            raw.unlink()
        commands = []
        for name in ("a", "b"):
            commands += [f"alter @vd{name}p[pwl] = {pwl_vector(waves[name])}",
                         f"alter @vd{name}n[pwl] = {pwl_vector(waves[name])}"]
        self.session.run(commands + [f"tran 1p {INSTANT_RUN_S:.4e} 0 5p",
                                     f"write {raw.name} " + " ".join(INSTANT_SAVES), "destroy all"])
        if not raw.exists():
            raise BenchError(f"ngspice wrote no {raw.name}")
        data = rawfile.read_raw(raw)
        if data["time"][-1] < INSTANT_RUN_S * 0.999:
            raise BenchError(f"{raw.name} stops short of {INSTANT_RUN_S * 1e9:.1f} ns")
        return data

    def crossings(self, data, name, start_s):
        """The trial's clock crossing and its data's crossing at the slicer's pins."""
        clock, edge = INSTANT_TRIALS[name]
        time_s = data["time"]
        t0 = source_edge_s(name)
        clock_s = aperture.mid_supply_crossing_s(time_s, data[f"v({clock})"], self.vdd, t0, t0 + 0.6e-9)
        pins = data[f"v(p{name[0]})"] - data[f"v(n{name[0]})"]
        direction = "rising" if name.endswith("rise") else "falling"
        crossing = aperture.crossing_s(time_s, pins, 0.0, direction, start_s - 20e-12, start_s + 0.3e-9,
                                       name=f"slicer {name[0].upper()}'s pins ({name})")
        return clock_s, crossing

    def trial(self, data, name, start_s):
        """(decision, delay of the data's crossing at the pins from the clock's crossing)."""
        clock_s, crossing = self.crossings(data, name, start_s)
        one = aperture.decision(data["time"], data[f"v(q{name[0]})"], self.vdd, clock_s + INSTANT_READ_AFTER_S)
        return one, crossing - clock_s

    def calibrate(self):
        """Each trial's clock crossing and the lag from a step's start to its crossing at the pins."""
        starts = {name: source_edge_s(name) for name in INSTANT_TRIALS}
        data = self.simulate(starts)
        for name in INSTANT_TRIALS:
            self.clock_s[name], crossing = self.crossings(data, name, starts[name])
            self.lag_s[name] = crossing - starts[name]

    def decide(self, delays):
        starts = {name: self.clock_s[name] + delays[name] - self.lag_s[name] for name in INSTANT_TRIALS}
        data = self.simulate(starts)
        return {name: self.trial(data, name, starts[name]) for name in INSTANT_TRIALS}

    def close(self):
        if self.session:
            self.session.close()


def sampling_instants_s(env, directory, common_mode_v, swing_v):
    """Slicer A's and B's sampling instants after their clocks' crossings, and the search's CPU."""
    search = InstantSearch(env, directory, common_mode_v, swing_v)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        search.calibrate()
        brackets = {name: INSTANT_BRACKET_S for name in INSTANT_TRIALS}
        flips = aperture.bisect_flips(search.decide, brackets, INSTANT_STEPS)
    except BenchError as error:
        raise BenchError(f"sampling-instant search: {error}") from error
    finally:
        search.close()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = {name: (flip.early_result + flip.late_result) / 2 for name, flip in flips.items()}
    instants = {name: aperture.sampling_instant_s(measured[f"{name}_rise"], measured[f"{name}_fall"])
                for name in ("a", "b")}
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return instants, measured, cpu_s

