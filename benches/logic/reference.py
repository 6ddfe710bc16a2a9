"""Expected values taken straight from LinkLane objects, without the RTL."""

import os
from dataclasses import dataclass, replace

import numpy as np

from harness import SWEEP_FULL, SWEEP_HALF, WORD_BITS, ByteChecker, Prbs7Source, word_errors
from model.link import LaneCodes, LinkLane, LinkParameters

# a fresh lane returns garbage until its bias has settled after tx_en and rx_en rise
WARM_UP_WORDS = 160
PAUSE_WORDS = 2
COUNT_WORDS = 8
CAL_WORDS = 4


def link_parameters():
    """The typical corner's parameters, or the file named by LINK_PARAMETERS."""
    path = os.environ.get("LINK_PARAMETERS")
    if path:
        return LinkParameters.from_json(path)
    return LinkParameters.nominal()


class ShortLine:
    """A lane whose delay line spans only `scale` of its codes' range."""

    def __init__(self, lane, scale):
        self.lane = lane
        self.scale = scale

    def receive_word(self, sent_bits, codes):
        return self.lane.receive_word(sent_bits, replace(codes, dly=int(codes.dly * self.scale)))


@dataclass
class LaneSetup:
    skew_ps: float
    offset_a_mv: float
    offset_b_mv: float
    seed: int
    line_scale: float = 1.0

    def lane(self, parameters, seed_offset=0):
        lane = LinkLane(parameters, self.skew_ps, self.offset_a_mv, self.offset_b_mv,
                        self.seed + seed_offset)
        return lane if self.line_scale == 1.0 else ShortLine(lane, self.line_scale)


def bits_of(word):
    return np.array([(word >> index) & 1 for index in range(WORD_BITS)])


class DirectLane:
    """A second copy of a lane, driven by PRBS7 words with codes chosen here."""

    def __init__(self, setup, parameters, half_rate, trim_a=0, trim_b=0, la_gain=2):
        self.lane = setup.lane(parameters, seed_offset=1000)
        self.source = Prbs7Source()
        self.half_rate = half_rate
        self.trim_a = trim_a
        self.trim_b = trim_b
        self.la_gain = la_gain
        self.receive(0, cal=False, count=WARM_UP_WORDS)

    def receive(self, dly, cal, count):
        codes = LaneCodes(dly=dly, half_rate=self.half_rate, trim_a=self.trim_a, trim_b=self.trim_b,
                          la_gain=self.la_gain, cal=cal, rx_en=True, tx_en=True)
        return [self.lane.receive_word(bits_of(self.source.word()), codes) for _ in range(count)]


def direct_sweep(setup, parameters, half_rate, trim_a, trim_b, codes=None):
    """Error flag of each delay code, counted as the RTL does: 2 words of pause, then 8 words."""
    direct = DirectLane(setup, parameters, half_rate, trim_a, trim_b)
    last = SWEEP_HALF if half_rate else SWEEP_FULL
    flags = []
    for code in (range(last) if codes is None else codes):
        direct.receive(code, cal=False, count=PAUSE_WORDS)
        checkers = (ByteChecker(), ByteChecker())
        words = direct.receive(code, cal=False, count=COUNT_WORDS + 1)
        word_errors(checkers, words[0])
        flags.append(any(word_errors(checkers, word) for word in words[1:]))
    return flags


def ones_shares(setup, parameters, trims):
    """Share of ones of slicers A and B with cal high, at each trim code given."""
    direct = DirectLane(setup, parameters, half_rate=False)
    shares = []
    for code in trims:
        direct.trim_a = code
        direct.trim_b = code
        words = direct.receive(0, cal=True, count=CAL_WORDS)
        ones_a = sum(bin(word & 0xFF).count("1") for word in words)
        ones_b = sum(bin(word >> 8).count("1") for word in words)
        shares.append((ones_a / (8 * CAL_WORDS), ones_b / (8 * CAL_WORDS)))
    return shares


def error_free_runs(flags):
    """(start, length, bounded) of each error-free run, bounded meaning errors on both sides."""
    runs = []
    start = None
    for code, bad in enumerate(list(flags) + [True]):
        if not bad and start is None:
            start = code
        elif bad and start is not None:
            runs.append((start, code - start, start > 0 and code < len(flags)))
            start = None
    return runs


def eye_centres(flags, tolerance):
    """Centres of the runs that a correct search may pick, given edge noise of `tolerance` codes.

    The eye repeats every UI along the code axis, so two whole eyes of about the same length
    can both lie inside the range, and noise at their edges decides which is longer. An eye
    whose edge falls within `tolerance` codes of an end of the range may also find that end
    code in error, and its run is then bounded, so the centres of the flags with up to
    `tolerance` codes at either end marked bad count too.
    """
    flags = list(flags)
    centres = set()
    for low in range(min(tolerance, len(flags)) + 1):
        for high in range(min(tolerance, len(flags) - low) + 1):
            noisy = [True] * low + flags[low:len(flags) - high] + [True] * high
            centres.update(_centres(noisy, tolerance))
    return sorted(centres)


def _centres(flags, tolerance):
    runs = error_free_runs(flags)
    if not runs:
        return []
    bounded = [run for run in runs if run[2] and 2 * run[1] >= max(run[1] for run in runs)]
    chosen = bounded if bounded else runs
    longest = max(run[1] for run in chosen)
    return [start + (length - 1) // 2 for start, length, _ in chosen
            if length >= longest - 2 * tolerance]


def sign_magnitude(value):
    return (0x20 | -value) if value < 0 else value


def trim_references(setup, parameters):
    """Trim step counts at which each slicer's share of ones falls through one half.

    Also returns, for each slicer, whether a share of exactly 0 or 1 holds at both ends of the
    range, which means no trim can centre it.
    """
    values = list(range(-31, 32))
    shares = ones_shares(setup, parameters, [sign_magnitude(value) for value in values])
    references = []
    for slicer in range(2):
        column = [share[slicer] for share in shares]
        crossing = next((value for value, share in zip(values, column) if share <= 0.5), None)
        hopeless = (column[0] in (0.0, 1.0)) and column[-1] == column[0]
        references.append((crossing, hopeless, column[0], column[-1]))
    return references
