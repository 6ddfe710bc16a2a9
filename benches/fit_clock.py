"""The model's fit of the forwarded clock's front end: the receive current of die A's clock
through the channel model, and its delay from the RGC input to rx_c2c's output."""

import numpy as np

# decks first: it puts the repository's root on sys.path, for the packages below
from decks import CLOCK_FIRST_EDGE_S, CLOCK_PERIOD_S, CLOCK_TOLERANCE, BenchError, bias_lines, crossing_times_s, header
from fit_receive import RESPONSE_STEP_S
from model import link

# forwarded clock's front end
FRONT_STOP_S = 13.1e-9
FRONT_SETTLE_S = 9.5e-9
# With a 10 ps step cap the front end's delay comes out 0.3 ps later than with steps near 1 ps,
# and with 3 ps it is within 0.05 ps at tt_025C_1v80 and ff_n40C_1v89.
FRONT_STEP_S = 3e-12


# forwarded clock: front end to rx_c2c, then rx_dline and rx_ckbuf (fit_line)

def clock_receive_current(tx, channel_step, stop_s):
    """Current into the clock RGC for a 1 GHz clock from die A, first rising edge at 0.25 ns."""
    quarter = CLOCK_PERIOD_S / 4
    count = int(np.ceil(stop_s / quarter)) + 1
    symbols = [0.0] + [1.0 if (k - 1) % 4 < 2 else -1.0 for k in range(1, count)]
    samples = int(round(stop_s / link.FINE_STEP_S))
    drive = link.drive_waveform_a(symbols, tx["tx_current_a"], tx["tx_edge_s"] / 0.6, quarter, samples)
    impulse = np.diff(channel_step, prepend=0.0)
    current = np.convolve(drive, impulse)[:samples]
    time_s = np.arange(samples) * link.FINE_STEP_S
    keep = slice(0, samples, int(round(RESPONSE_STEP_S / link.FINE_STEP_S)))
    return time_s[keep], current[keep]


def clock_current_source(time_s, current_a):
    """The receive current as a B source, eight points a line.

    An I source's pwl puts a breakpoint on every point, 5 ps apart here, and ngspice cuts its
    step after each one, which gave the front deck about 11 700 timepoints. The B source's pwl
    is the same piecewise-linear current and sets no breakpoints, so the deck's step cap takes
    over from them.
    """
    points = [(0.0, 0.0)] + [(t, i) for t, i in zip(time_s, current_a) if t > 0]
    pairs = [f"{t:.6e}, {i:.6g}" for t, i in points]
    rows = [", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return ["Bclock 0 in i=pwl(time,"] + [f"+ {row}," for row in rows[:-1]] + [f"+ {rows[-1]})"]


def front_deck(env, clock_time_s, clock_current_a):
    """The forwarded clock from the RGC input to rx_c2c's output, loaded by rx_dline's input.

    The input is the receive current of a 1 GHz clock computed from the channel model. It
    starts from zero, the level the AC coupling settles to with a symmetric clock, so the
    coupling needs no settling time.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "forwarded-clock front end, RGC input to rx_c2c", parents=["rx_afe"])
    lines += bias_lines(vdd)
    lines += clock_current_source(clock_time_s, clock_current_a)
    lines += ["Xafe in c1p c1n vref nbias pbias vdd 0 rx_afe",
              "Xsdc2 c1p c1n c2p c2n nbias vdd vdd 0 rx_sdc2",
              "Xcoupling c2p c2n c3p c3n vdd 0 rx_acc",
              "Xla1 c3p c3n c4p c4n 0 vdd vdd 0 nbias vdd 0 rx_la_stage",
              "Xla2 c4p c4n c5p c5n 0 vdd vdd 0 nbias vdd 0 rx_la_stage",
              "Xc2c c5p c5n ck ckb vdd 0 rx_c2c",
              "* rx_dline's input: its first cell and its retiming clock",
              "Xload_cell ck n1 0 vdd 0 rx_dcell",
              "Xload_clock ck lck lckb vdd 0 rx_dclk"]
    lines += [CLOCK_TOLERANCE]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(ck)",
              f"tran 2p {FRONT_STOP_S:.6e} 0 {FRONT_STEP_S:.0e}", "wrdata front.txt v(ck)", ".endc", ".end"]
    return "\n".join(lines) + "\n"



def front_delay_rising_s(time_s, clock_v, vdd):
    """Rising clock edge at die A's pad to the rising edge at rx_c2c's output, within one period.

    The front end is analog and shorter than a period at every corner, so its delay is the
    phase of its rising edges against die A's rising edges. The AC coupling of rx_acc and
    rx_c2c starts from the levels of zero input, and at ss_n40C_1v71 the phase still moves
    by 10 ps a period after 5 ns, so only edges after FRONT_SETTLE_S count.
    """
    edges_s, rising = crossing_times_s(time_s, clock_v, vdd / 2)
    late = edges_s[rising & (edges_s > FRONT_SETTLE_S)]
    if late.size < 3:
        raise BenchError("fewer than three rising edges at rx_c2c's output")
    phase = (late - CLOCK_FIRST_EDGE_S) % CLOCK_PERIOD_S
    if np.ptp(phase) > 10e-12:
        raise BenchError(f"rx_c2c's rising edges move by {np.ptp(phase) * 1e12:.1f} ps")
    return float(np.mean(phase))

