"""Bit-by-bit model of one lane, from die A's serial bits to the 16-bit word of rx_deser."""

import json
import math
from itertools import chain
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve

from measure import prbs

UI_FULL_S = 500e-12
UI_HALF_S = 1e-9
WORD_BITS = 16
FINE_STEP_S = 1e-12
NEIGHBOUR_CURRENT_A = 0.5e-3
NEIGHBOUR_RAMP_S = 50e-12
NOMINAL_FILE = Path(__file__).with_name("nominal_tt_025C_1v80.json")


@dataclass
class LinkParameters:
    """Fitted values of one corner, in SI units."""

    corner: str
    run: str

    # transmitter
    tx_current_a: float
    tx_ramp_s: float
    tx_capacitance_f: float

    # channel and receive chain, as step responses of the LA's effective input current
    response_step_s: float
    victim_step: list
    neighbour_steps: list
    la_input_a: list
    la_output_v: list
    rin_ohm_1ghz: float

    # slicers
    trim_step_v: float
    slicer_offset_v: float

    # clock and data paths
    delay_codes: list
    delay_s: list
    delay_source: str
    clock_path_delay_full_s: float
    clock_path_delay_half_s: float
    data_path_delay_s: float

    # wake
    settle_s: float

    # highest code at which the line still passes the clock, and clk's high time by code
    clock_top_code: int = 255
    clock_high_codes: list = field(default_factory=lambda: [0, 255])
    clock_high_s: list = field(default_factory=lambda: [0.5e-9, 0.5e-9])

    # each slicer's effective sampling instant after its own clock's mid-supply crossing
    sampling_instant_a_s: float = 0.0
    sampling_instant_b_s: float = 0.0

    # assumptions
    jitter_rms_s: float = 5e-12
    noise_rms_v: float = 1e-3
    offset_sigma_v: float = 14e-3
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.check()

    def check(self):
        """Raise ValueError on parameters that a lane cannot run on."""
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, float) and not math.isfinite(value):
                raise ValueError(f"{item.name} is not finite")
        for name in ("tx_current_a", "tx_ramp_s", "response_step_s", "clock_path_delay_full_s",
                     "clock_path_delay_half_s"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)}")
        if self.trim_step_v == 0:
            raise ValueError("trim_step_v is zero")
        if self.settle_s < 0 or self.jitter_rms_s < 0 or self.noise_rms_v < 0:
            raise ValueError("settle_s, jitter_rms_s and noise_rms_v must not be negative")
        if len(self.victim_step) < 16 or len(self.neighbour_steps) != 2:
            raise ValueError("a victim step and two neighbour steps are needed")
        if any(len(step) != len(self.victim_step) for step in self.neighbour_steps):
            raise ValueError("the neighbour steps differ in length from the victim step")
        current = np.asarray(self.la_input_a, dtype=float)
        output = np.asarray(self.la_output_v, dtype=float)
        if current.size < 3 or current.shape != output.shape or np.any(np.diff(current) <= 0):
            raise ValueError("the LA transfer needs three or more points on a rising input axis")
        codes = np.asarray(self.delay_codes)
        if codes.size < 2 or codes[0] != 0 or np.any(np.diff(codes) <= 0):
            raise ValueError("delay_codes must start at 0 and rise")
        if len(self.delay_s) != codes.size:
            raise ValueError("delay_codes and delay_s differ in length")
        high_codes = np.asarray(self.clock_high_codes)
        high_s = np.asarray(self.clock_high_s, dtype=float)
        if high_codes.size < 1 or high_codes.shape != high_s.shape or np.any(np.diff(high_codes) <= 0):
            raise ValueError("clock_high_codes must rise and match clock_high_s")
        if np.any((high_s <= 0) | (high_s >= 1e-9)):
            raise ValueError("clock_high_s must lie inside the 1 ns clock period")
        if not 0 <= self.clock_top_code < 256:
            raise ValueError(f"clock_top_code {self.clock_top_code} is outside 8 bits")

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no link parameters at {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from error
        names = {item.name for item in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"{path} has unknown keys {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ValueError(f"{path}: {error}") from error

    @classmethod
    def nominal(cls):
        """The typical corner, from the model bench run named in its `run` field."""
        return cls.from_json(NOMINAL_FILE)


@dataclass(frozen=True)
class LaneCodes:
    dly: int
    half_rate: bool
    trim_a: int
    trim_b: int
    la_gain: int
    cal: bool
    rx_en: bool
    tx_en: bool


# codes

def signed_trim(code):
    """Sign-magnitude 6-bit trim (bit 5 sign) as a signed step count."""
    if not 0 <= int(code) < 64:
        raise ValueError(f"trim code {code} is outside 6 bits")
    magnitude = int(code) & 0x1F
    return -magnitude if int(code) & 0x20 else magnitude


def la_tail_share(la_gain):
    if not 0 <= int(la_gain) < 4:
        raise ValueError(f"la_gain {la_gain} is outside 2 bits")
    return 0.5 + 0.25 * (int(la_gain) & 1) + 0.5 * ((int(la_gain) >> 1) & 1)


def ui_s(half_rate):
    return UI_HALF_S if half_rate else UI_FULL_S


# physical quantities

def line_delay_s(parameters, code):
    """Clock path delay at a code, read from the fitted table, past its end along the last step."""
    code = int(code)
    if code < 0:
        raise ValueError(f"delay code {code} is negative")
    codes = np.asarray(parameters.delay_codes, dtype=float)
    delays = np.asarray(parameters.delay_s, dtype=float)
    if code <= codes[-1]:
        return float(np.interp(code, codes, delays))
    slope = (delays[-1] - delays[-2]) / (codes[-1] - codes[-2])
    return float(delays[-1] + slope * (code - codes[-1]))


def clock_delay_s(parameters, code, half_rate, skew_s=0.0):
    """Forwarded-clock edge at the slicer, after its quadrature edge at die A's pad."""
    base = parameters.clock_path_delay_half_s if half_rate else parameters.clock_path_delay_full_s
    return base + line_delay_s(parameters, code) - line_delay_s(parameters, 0) + skew_s


def sampling_times_s(parameters, code, half_rate, skew_s=0.0):
    """Slicer A's sampling instant after die A's quadrature edge, and slicer B's after slicer A's.

    Each slicer samples its own sampling instant after its clock's mid-supply crossing.
    """
    instant_a = clock_delay_s(parameters, code, half_rate, skew_s) + parameters.sampling_instant_a_s
    lag = falling_edge_lag_s(parameters, code, half_rate) + \
        parameters.sampling_instant_b_s - parameters.sampling_instant_a_s
    return instant_a, lag


def falling_edge_lag_s(parameters, code, half_rate):
    """Slicer B's edge after slicer A's: half a period, less the duty error of the line.

    The high time is fitted at 1 GHz, and its error from half a period is taken to hold at
    500 MHz as well, because it comes from the unequal rise and fall of the line's cells.
    """
    high_s = float(np.interp(int(code), parameters.clock_high_codes, parameters.clock_high_s))
    return ui_s(half_rate) + (high_s - 0.5e-9)


def la_output_v(parameters, current_a, la_gain=2):
    """Static transfer of the chain from its effective input current to the LA output.

    The table is fitted at gain code 2. Other codes scale the swing with the tail share s and
    the small-signal gain with s**1.5, because each of the three stages has gm proportional to
    the square root of its tail current.
    """
    share = la_tail_share(la_gain)
    current = np.asarray(parameters.la_input_a, dtype=float)
    output = np.asarray(parameters.la_output_v, dtype=float)
    return share * np.interp(np.asarray(current_a) * math.sqrt(share), current, output)


def fine_steps(parameters):
    """Victim and neighbour step responses resampled onto the 1 ps grid."""
    coarse_t = np.arange(len(parameters.victim_step)) * parameters.response_step_s
    fine_t = np.arange(0.0, coarse_t[-1], FINE_STEP_S)
    steps = [np.interp(fine_t, coarse_t, parameters.victim_step)]
    steps += [np.interp(fine_t, coarse_t, step) for step in parameters.neighbour_steps]
    return fine_t, steps


def ramp_step(step, ramp_s):
    """A step response driven through a linear ramp of ramp_s instead of an ideal step."""
    taps = max(1, int(round(ramp_s / FINE_STEP_S)))
    kernel = np.full(taps, 1.0 / taps)
    return np.convolve(step, kernel)[: step.size]


def symbol_response_a(step, ramp_s, current_a, ui):
    """Effective LA input current for one +current_a symbol of one UI."""
    driven = current_a * ramp_step(step, ramp_s)
    shift = int(round(ui / FINE_STEP_S))
    delayed = np.concatenate([np.zeros(shift), driven[:-shift]])
    return driven - delayed


def drive_waveform_a(symbols, current_a, ramp_s, ui, samples):
    """Driver current on the 1 ps grid for symbols of +1, -1 or 0, each lasting one UI."""
    per_ui = int(round(ui / FINE_STEP_S))
    levels = np.repeat(np.asarray(symbols, dtype=float) * current_a, per_ui)[:samples]
    levels = np.concatenate([levels, np.full(max(0, samples - levels.size), levels[-1])])
    taps = max(1, int(round(ramp_s / FINE_STEP_S)))
    return np.convolve(levels, np.full(taps, 1.0 / taps))[:samples]


def la_input_waveform_a(parameters, bits, neighbour_bits, half_rate=False):
    """Effective LA input current on the 1 ps grid for a victim and two neighbour bit streams."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D array of 0 and 1")
    if len(neighbour_bits) != 2 or any(len(stream) != bits.size for stream in neighbour_bits):
        raise ValueError("two neighbour streams as long as the victim's are needed")
    ui = ui_s(half_rate)
    _, steps = fine_steps(parameters)
    samples = int(round(bits.size * ui / FINE_STEP_S))
    current = np.zeros(samples)
    drives = [(bits, parameters.tx_current_a, parameters.tx_ramp_s)]
    drives += [(np.asarray(stream), NEIGHBOUR_CURRENT_A, NEIGHBOUR_RAMP_S) for stream in neighbour_bits]
    for (stream, amplitude, ramp), step in zip(drives, steps):
        drive = drive_waveform_a(2 * stream.astype(float) - 1, amplitude, ramp, ui, samples)
        impulse = np.diff(step, prepend=0.0)
        current += fftconvolve(drive, impulse)[:samples]
    return np.arange(samples) * FINE_STEP_S, current


def la_output_waveform(parameters, bits, neighbour_bits, half_rate=False, la_gain=2):
    """Differential LA output (V) on the 1 ps grid. The first bit leaves die A at t = 0.

    The driver starts from the level of the first bit, so the waveform starts settled only
    after the longest response, about the length of the fitted step.
    """
    time_s, current = la_input_waveform_a(parameters, bits, neighbour_bits, half_rate)
    return time_s, la_output_v(parameters, current, la_gain)


@dataclass
class RateTables:
    """What a lane needs at one rate, fixed by the parameters and the lane's skew."""

    ui: float
    response_s: float
    history_bits: int
    settle_words: int
    responses: np.ndarray
    padded_responses: np.ndarray
    bit_numbers: np.ndarray


@dataclass
class CodeSetting:
    """One set of lane codes, checked once, with the values the word loop takes from them."""

    rate: RateTables
    half_rate: bool
    dly: int
    rx_en: bool
    tx_en: bool
    sampled: bool
    no_clock: bool
    delay_s: float                # slicer A's sampling instant after die A's quadrature edge
    lag_s: float                  # slicer B's after slicer A's
    threshold_v: np.ndarray
    la_share: float
    la_root: float


BIT_WEIGHTS = 1 << np.arange(WORD_BITS)
WORD_SYMBOLS = np.where((np.arange(1 << WORD_BITS)[:, None] >> np.arange(WORD_BITS)) & 1,
                        1, -1).astype(np.int8)

# words of symbol history kept ahead, so that the history moves only once in so many words
SPARE_WORDS = 64


class LinkLane:
    """One lane: sent bits, codes and this lane's own skew and offsets in, rx_deser words out."""

    def __init__(self, parameters: LinkParameters, skew_ps: float, offset_a_mv: float,
                 offset_b_mv: float, seed: int):
        parameters.check()
        self.parameters = parameters
        self.skew_s = float(skew_ps) * 1e-12
        self.offset_v = (float(offset_a_mv) * 1e-3, float(offset_b_mv) * 1e-3)
        self._offset_per_bit_v = np.repeat(self.offset_v, WORD_BITS // 2)
        self.random = np.random.default_rng(seed)
        seeds = self.random.integers(1, 128, size=2)
        self.neighbour_patterns = [prbs.prbs7(prbs.PRBS7_PERIOD, seed=int(value)) for value in seeds]
        self.neighbour_position = 0
        self._fine_t, self._steps = fine_steps(parameters)
        self._la_input_a = np.asarray(parameters.la_input_a, dtype=float)
        self._la_output_v = np.asarray(parameters.la_output_v, dtype=float)

        # neighbour symbols, long enough to lay out every spare word from any position
        patterns = np.array(self.neighbour_patterns)
        repeats = math.ceil((SPARE_WORDS + 1) * WORD_BITS / prbs.PRBS7_PERIOD) + 1
        self._neighbour_symbols = 2.0 * np.tile(patterns, repeats) - 1

        self._rates = {}
        self._settings = {}
        self._last_codes = None
        self._last_setting = None
        self._half_rate = None
        self._words_since_rx = 0
        self._words_since_tx = 0
        self._rx_en = False
        self._tx_en = False

    # tables kept once computed

    def rate_tables(self, half_rate):
        half_rate = bool(half_rate)
        if half_rate not in self._rates:
            ui = ui_s(half_rate)
            p = self.parameters
            responses = np.array([
                symbol_response_a(self._steps[0], p.tx_ramp_s, p.tx_current_a, ui),
                symbol_response_a(self._steps[1], NEIGHBOUR_RAMP_S, NEIGHBOUR_CURRENT_A, ui),
                symbol_response_a(self._steps[2], NEIGHBOUR_RAMP_S, NEIGHBOUR_CURRENT_A, ui),
            ])
            longest_s = self._fine_t[-1] + p.clock_path_delay_half_s + line_delay_s(p, 255) + \
                max(p.sampling_instant_a_s, p.sampling_instant_b_s, 0.0) + \
                abs(self.skew_s)
            history_bits = WORD_BITS * (math.ceil(longest_s / ui / WORD_BITS) + 2)
            self._rates[half_rate] = RateTables(
                ui=ui,
                response_s=responses.shape[1] * FINE_STEP_S,
                history_bits=history_bits,
                settle_words=math.ceil(p.settle_s / (WORD_BITS * ui)),
                responses=responses,
                padded_responses=np.pad(responses, ((0, 0), (1, 1))),
                bit_numbers=np.arange(history_bits),
            )
        return self._rates[half_rate]

    def symbol_responses(self, half_rate):
        """Victim and neighbour symbol responses at one rate."""
        return self.rate_tables(half_rate).responses

    def settle_words(self, half_rate):
        return self.rate_tables(half_rate).settle_words

    def code_setting(self, codes):
        """The codes' setting, checked and derived on first use."""
        if codes is self._last_codes:
            return self._last_setting
        key = (codes.dly, codes.half_rate, codes.trim_a, codes.trim_b, codes.la_gain, codes.cal,
               codes.rx_en, codes.tx_en)
        setting = self._settings.get(key)
        if setting is None:
            setting = self._settings[key] = self._new_setting(codes)
        self._last_codes, self._last_setting = codes, setting
        return setting

    def _new_setting(self, codes):

        dly = int(codes.dly)
        half_rate = bool(codes.half_rate)
        if not 0 <= dly < (256 if half_rate else 128):
            raise ValueError(f"delay code {codes.dly} is outside the range of this rate")
        step_v = self.parameters.trim_step_v
        threshold_v = np.repeat([signed_trim(codes.trim_a) * step_v,
                                 signed_trim(codes.trim_b) * step_v], WORD_BITS // 2)
        share = la_tail_share(codes.la_gain)
        instant_a, lag = sampling_times_s(self.parameters, dly, half_rate, self.skew_s)
        setting = CodeSetting(
            rate=self.rate_tables(half_rate),
            half_rate=half_rate,
            dly=dly,
            rx_en=bool(codes.rx_en),
            tx_en=bool(codes.tx_en),
            sampled=bool(codes.rx_en and not codes.cal),
            no_clock=dly > self.parameters.clock_top_code,
            delay_s=instant_a,
            lag_s=lag,
            threshold_v=threshold_v,
            la_share=share,
            la_root=math.sqrt(share),
        )
        return setting

    # word loop

    def _restart(self, rate):
        self._history_bits = rate.history_bits
        self._symbols = np.zeros((3, rate.history_bits + SPARE_WORDS * WORD_BITS))
        self._history_start = -WORD_BITS
        self._word = 0
        self._lay_neighbours(rate.history_bits - WORD_BITS)

    def _lay_neighbours(self, column):
        """Neighbour symbols of this word and the spare words after it, from `column` on."""
        count = self._symbols.shape[1] - column
        position = self.neighbour_position
        self._symbols[1:, column:] = self._neighbour_symbols[:, position:position + count]

    def _history(self):
        """The symbols of the last history_bits bits, oldest first, victim and two neighbours."""
        return self._symbols[:, self._history_start:self._history_start + self._history_bits]

    def _sample_times_s(self, setting, jitter_draws):
        """Slicer A and B sampling times inside this word clock, absolute from bit 0 of word 0."""
        ui = setting.rate.ui
        delay = setting.delay_s
        lag = setting.lag_s
        rms = self.parameters.jitter_rms_s
        start = WORD_BITS * self._word * ui
        first_a = math.ceil((start / ui - 0.5 - delay / ui) / 2)
        first_b = math.ceil((start / ui - 0.5 - (delay + lag) / ui) / 2)
        half = WORD_BITS // 2
        edges_a = [(2 * (first_a + n) + 0.5) * ui + delay + rms * jitter_draws[n] for n in range(half)]
        edges_b = [(2 * (first_b + n) + 0.5) * ui + delay + lag + rms * jitter_draws[half + n]
                   for n in range(half)]
        return edges_a + edges_b

    def start_word(self, sent_bits, codes: LaneCodes):
        """Everything of receive_word but the slicer input, which finish_words adds.

        The word must be finished before this lane starts its next one, because the slicer
        input is read from the lane's symbol history.
        """
        if isinstance(sent_bits, (int, np.integer)) and not isinstance(sent_bits, bool):
            if not 0 <= sent_bits < 1 << WORD_BITS:
                raise ValueError(f"sent word {sent_bits} is outside 16 bits")
            victim = WORD_SYMBOLS[sent_bits]
        else:
            sent_bits = np.asarray(sent_bits)
            if sent_bits.shape != (WORD_BITS,) or not np.all((sent_bits == 0) | (sent_bits == 1)):
                raise ValueError("sent_bits must hold exactly 16 bits of 0 or 1")
            victim = 2.0 * sent_bits - 1
        setting = self.code_setting(codes)
        rate = setting.rate

        # rate change restarts the bit timeline
        if setting.half_rate != self._half_rate:
            self._restart(rate)
            self._half_rate = setting.half_rate

        # wake counters
        self._words_since_rx = self._words_since_rx + 1 if (setting.rx_en and self._rx_en) else 0
        self._words_since_tx = self._words_since_tx + 1 if (setting.tx_en and self._tx_en) else 0
        self._rx_en, self._tx_en = setting.rx_en, setting.tx_en

        # symbols into the history, the driver parked gives none
        history = self._history_bits
        start = self._history_start + WORD_BITS
        if start + history > self._symbols.shape[1]:
            self._symbols[:, :history - WORD_BITS] = self._symbols[:, start:start + history - WORD_BITS]
            start = 0
            self._lay_neighbours(history - WORD_BITS)
        self._history_start = start
        self._symbols[0, start + history - WORD_BITS:start + history] = victim if setting.tx_en else 0.0
        self.neighbour_position = (self.neighbour_position + WORD_BITS) % prbs.PRBS7_PERIOD

        # garbage while the bias settles after a wake, or with no clock out of the line
        settle = rate.settle_words
        garbage = setting.no_clock or (setting.rx_en and self._words_since_rx < settle) or \
            (setting.tx_en and self._words_since_tx < settle)

        # Jitter and noise come from one draw of standard normals, scaled as normal() would
        # scale them, and a garbage word draws its bits after them. A garbage word skips the
        # slicer input, which no draw depends on.
        pending = PendingWord(self, setting)
        draws = self.random.standard_normal(2 * WORD_BITS)
        if setting.sampled and not garbage:
            pending.times_s = self._sample_times_s(setting, draws[:WORD_BITS].tolist())
            first_bit = WORD_BITS * (self._word + 1) - rate.history_bits
            earliest = math.floor((min(pending.times_s) - rate.response_s) / rate.ui)
            latest = math.floor(max(pending.times_s) / rate.ui)
            pending.first_bit = first_bit
            pending.low = max(0, earliest - first_bit - 1)
            pending.high = min(rate.history_bits, latest - first_bit + 2)
        pending.noise_draws = draws[WORD_BITS:]
        self._word += 1
        if garbage:
            pending.word = int(self.random.integers(0, 1 << WORD_BITS))
        return pending

    def receive_word(self, sent_bits, codes: LaneCodes) -> int:
        """The word rx_deser delivers for 16 sent bits, given as 0 and 1 or packed bit 0 first."""
        return finish_words([self.start_word(sent_bits, codes)])[0]


@dataclass(slots=True)
class PendingWord:
    """A word between start_word and finish_words."""

    lane: LinkLane
    setting: CodeSetting
    noise_draws: np.ndarray = None
    times_s: list = None
    first_bit: int = 0
    low: int = 0
    high: int = 0
    word: int = None


def slicer_inputs_v(pending):
    """LA output at the sampling times of words from lanes on one parameter set, rate and history.

    Each sample sums its taps in bit order, as a sum over the whole history would, and the sum
    over the first axis of a C-ordered array runs in that order. Only a window of bits whose
    responses can reach a lane's samples is visited, because the others add exact zeros and
    leave every sum as it was. The window is as wide as the widest lane's, and a sample outside
    a response reads a zero from the table's padding.
    """
    rate = pending[0].setting.rate
    width = max(max(item.high - item.low for item in pending), 1)
    starts = [min(item.low, rate.history_bits - width) for item in pending]

    # arrays are (bit, lane, sample) after the source axis
    bits = np.array([item.first_bit + start for item, start in zip(pending, starts)])
    bit_times = (bits + rate.bit_numbers[:width, None]) * rate.ui
    times = np.fromiter(chain.from_iterable(item.times_s for item in pending), float,
                        len(pending) * WORD_BITS).reshape(len(pending), WORD_BITS)
    index = np.rint((times - bit_times[:, :, None]) / FINE_STEP_S).astype(np.intp)
    index += 1
    taps = rate.padded_responses.take(index, axis=1, mode="clip")
    symbols = np.empty((3, width, len(pending)))
    for number, (item, start) in enumerate(zip(pending, starts)):
        symbols[:, :, number] = item.lane._history()[:, start:start + width]
    terms = taps * symbols[:, :, :, None]
    current = (terms[0] + terms[1] + terms[2]).sum(axis=0)

    lane = pending[0].lane
    roots = np.array([[item.setting.la_root] for item in pending])
    shares = np.array([[item.setting.la_share] for item in pending])
    return shares * np.interp(current * roots, lane._la_input_a, lane._la_output_v)


def finish_words(pending):
    """Received words for words started on any number of lanes, with their slicer inputs."""
    words = [item.word for item in pending]
    deciding = [item for item in pending if item.word is None]
    if not deciding:
        return words

    # slicer inputs, one pass a group of lanes that share their tables
    groups = {}
    for row, item in enumerate(deciding):
        if item.times_s is not None:
            key = (id(item.lane.parameters), item.setting.half_rate, item.setting.rate.history_bits)
            groups.setdefault(key, []).append(row)
    if len(groups) == 1 and len(next(iter(groups.values()))) == len(deciding):
        signal = slicer_inputs_v(deciding)
    else:
        signal = np.zeros((len(deciding), WORD_BITS))
        for rows in groups.values():
            signal[rows] = slicer_inputs_v([deciding[row] for row in rows])

    # decisions
    shape = (len(deciding), WORD_BITS)
    signal += np.concatenate([item.lane._offset_per_bit_v for item in deciding]).reshape(shape)
    signal -= np.concatenate([item.setting.threshold_v for item in deciding]).reshape(shape)
    noise_rms = np.array([[item.lane.parameters.noise_rms_v] for item in deciding])
    signal += noise_rms * np.concatenate([item.noise_draws for item in deciding]).reshape(shape)
    decided = iter(((signal > 0) @ BIT_WEIGHTS).tolist())
    return [next(decided) if word is None else word for word in words]
