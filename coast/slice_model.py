"""Word-level slice model"""

import dataclasses
import math

import numpy as np

from coast.eye import _check_cursors
from coast.tx import prbs7
from coast.waveform import WaveformError

WORD = 16
TAPS = 5
TAP1_UNITS = 63
TAPN_UNITS = 15
LEVEL_MAX = 63
TRIM_MIN = -256
TRIM_MAX = 255
ERROR_BITS = {"e": 14, "o": 15}
SLICERS = ("de", "do", "ee", "eo")
PRBS_PERIOD = 127
DEFAULT_NOISE = 1e-3
DEFAULT_SEED = 1
UI = 1 / 12e9
# A DAC output this close to its code's level is taken as settled
SETTLED = 1e-9


@dataclasses.dataclass
class Codes:
    """Codes that the logic drives into the slice during one word."""
    tap1: int = 0
    taps: tuple = (0, 0, 0, 0)
    dlev: int = 0
    trim_de: int = 0
    trim_do: int = 0
    trim_ee: int = 0
    trim_eo: int = 0
    cal: bool = False

    def __post_init__(self):
        self.taps = tuple(self.taps)
        if len(self.taps) != TAPS - 1:
            raise ValueError(f"taps 2 to 5 need four codes, got {self.taps!r}")
        _check_code("tap1", self.tap1, 0, TAP1_UNITS)
        for tap, code in enumerate(self.taps, start=2):
            _check_code(f"tap{tap}", code, -TAPN_UNITS, TAPN_UNITS)
        _check_code("dlev", self.dlev, 0, LEVEL_MAX)
        for slicer in SLICERS:
            _check_code(f"trim_{slicer}", getattr(self, f"trim_{slicer}"), TRIM_MIN, TRIM_MAX)
        if self.cal not in (0, 1, False, True):
            raise ValueError(f"cal must be 0 or 1, not {self.cal!r}")

    def trim(self, slicer):
        return getattr(self, f"trim_{slicer}")


def _check_code(name, code, low, high):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"{name} code must be an integer, not {code!r}")
    if not low <= code <= high:
        raise ValueError(f"{name} code {code} outside {low} to {high}")


def thermometer_code(value, width):
    """Code of a thermometer word (bits 0 to c-1 set). Anything else raises."""
    value = int(value)
    if value < 0 or value >> width:
        raise ValueError(f"thermometer value {value:#x} wider than {width} bits")
    code = value.bit_length()
    if value != (1 << code) - 1:
        raise ValueError(f"{value:#0{width // 4 + 3}x} is not a thermometer code")
    return code


def signed9(value):
    """Value of a 9-bit two's complement field."""
    value = int(value)
    if value < 0 or value >> 9:
        raise ValueError(f"trim field {value} is not 9 bits")
    return value - 512 if value & 256 else value


@dataclasses.dataclass
class Word:
    bits: list
    err_e: int
    err_o: int
    y: np.ndarray
    sent: list

    @property
    def data(self):
        return sum(bit << index for index, bit in enumerate(self.bits))


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number of volts, not {value!r}")
    return value


class SliceModel:
    """Half-rate DFE slice fed by its own PRBS7 transmitter, one 16-bit word a call.

    Bit k of the stream lands on summer E when k is even and on summer O when
    it is odd, and both summers carry the same codes. The summer output is

        y(k) = sum_i p_i a(k - i + m) - W_1 d(k-1) - sum_{j=2..5} c_j s_t d(k-j) + n(k)

    with a and d the sent and decided symbols (+1 or -1), p_m the main cursor,
    W_1 the sum of the first c_1 tap-1 unit steps and n(k) input-referred
    noise. With cal asserted the channel term is 0. A slicer decides 1 when

        y(k) + offset + trim_step trim - level_step dlev > 0

    where the level term belongs to the error slicers only. Error slicer E
    samples bit 14 of every word, error slicer O bit 15. Codes change at the
    start of a word, and each trim and the level then move to their new value
    with the single-pole time constant trim_tau or level_tau (0 for at once),
    reaching bit p of the word (p + 1) UI after the change.
    """

    def __init__(self, cursors, main_index, tap1_step, tap_step, level_step, trim_step,
                 offsets=(0.0, 0.0, 0.0, 0.0), noise=DEFAULT_NOISE, seed=DEFAULT_SEED, trim_tau=0.0,
                 level_tau=0.0):
        self.tap1_units = self._tap1_units(tap1_step)
        self.tap_step = _positive("tap step", tap_step)
        self.level_step = _positive("level step", level_step)
        self.trim_step = _positive("trim step", trim_step)
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != (4,) or not np.all(np.isfinite(offsets)):
            raise ValueError(f"four finite slicer offsets (de, do, ee, eo) are needed, not {offsets!r}")
        self.offsets = dict(zip(SLICERS, offsets.tolist()))
        noise = float(noise)
        if not math.isfinite(noise) or noise < 0:
            raise ValueError(f"noise must be a non-negative rms voltage, not {noise!r}")
        self.noise = noise
        self.decay = {"trim": self._decay("trim time constant", trim_tau),
                      "level": self._decay("level time constant", level_tau)}
        self.dac_outputs = {}
        self.generator = np.random.default_rng(seed)
        self.pattern = np.array(prbs7(PRBS_PERIOD))
        self.pattern_list = self.pattern.tolist()
        self.set_cursors(cursors, main_index)

        # Start the decision history from the sent bits
        self.bit_index = 0
        self.history = [self.symbol(-j) for j in range(1, TAPS + 1)]
        self.words = 0

    @staticmethod
    def _decay(name, tau):
        """Fraction of a step still to go at each bit of the word after a code change, None for at once."""
        tau = float(tau)
        if not math.isfinite(tau) or tau < 0:
            raise ValueError(f"{name} must be a non-negative time, not {tau!r}")
        if tau == 0:
            return None
        return [math.exp(-(position + 1) * UI / tau) for position in range(WORD)]

    def _dac(self, name, target, decay):
        """Output of one DAC at each bit of this word, or None when it sits at its target throughout."""
        start = self.dac_outputs.get(name, target)
        gap = start - target
        if decay is None or abs(gap) < SETTLED:
            self.dac_outputs[name] = target
            return None
        self.dac_outputs[name] = target + gap * decay[-1]
        return [target + gap * factor for factor in decay]

    @staticmethod
    def _tap1_units(step):
        units = np.asarray(step, dtype=float)
        if units.ndim == 0:
            units = np.full(TAP1_UNITS, float(units))
        if units.shape != (TAP1_UNITS,) or not np.all(np.isfinite(units)) or np.any(units <= 0):
            raise ValueError(f"tap-1 step must be one positive number or {TAP1_UNITS} of them")
        return np.concatenate(([0.0], np.cumsum(units)))

    def set_cursors(self, cursors, main_index):
        """Change the channel from the next word on, for example along a temperature sweep."""
        if isinstance(main_index, bool) or not isinstance(main_index, (int, np.integer)):
            raise WaveformError(f"main index must be an integer, not {main_index!r}")
        cursors = _check_cursors(cursors, int(main_index))
        if not np.all(np.isfinite(cursors)):
            raise WaveformError("cursors must be finite")
        self.cursors = cursors.copy()
        self.main_index = int(main_index)

        # Tabulate one PRBS period of the channel output, which repeats with the pattern
        symbols = 2.0 * self.pattern - 1.0
        shifts = np.arange(len(cursors)) - self.main_index
        self.channel = np.array([sum(cursors[i] * symbols[(n - shifts[i]) % PRBS_PERIOD]
                                     for i in range(len(cursors))) for n in range(PRBS_PERIOD)])
        self.channel_list = self.channel.tolist()

    def symbol(self, index):
        return 2 * int(self.pattern[index % PRBS_PERIOD]) - 1

    def weights(self, codes):
        """Tap weights W_1 to W_5 in volts for the given codes."""
        return np.array([self.tap1_units[codes.tap1], *(code * self.tap_step for code in codes.taps)])

    def word(self, codes):
        """Send and decide the next 16 bits under the given codes."""
        if not isinstance(codes, Codes):
            raise TypeError(f"codes must be a Codes, not {type(codes).__name__}")
        w1, w2, w3, w4, w5 = self.weights(codes).tolist()
        noise = (self.generator.standard_normal(WORD) * self.noise).tolist() if self.noise else [0.0] * WORD
        level = self.level_step * codes.dlev
        targets = {slicer: self.trim_step * codes.trim(slicer) for slicer in SLICERS}
        paths = {slicer: self._dac(slicer, target, self.decay["trim"]) for slicer, target in targets.items()}
        paths["level"] = self._dac("level", level, self.decay["level"])

        def output(name, target, position):
            return target if paths[name] is None else paths[name][position]

        trims = {slicer: self.offsets[slicer] + target for slicer, target in targets.items()}
        data_trims = (trims["de"], trims["do"])
        moving = None
        if paths["de"] is not None or paths["do"] is not None:
            moving = [self.offsets[slicer] + output(slicer, targets[slicer], position)
                      for position, slicer in zip(range(WORD), ("de", "do") * (WORD // 2))]
        error_trims = {position: self.offsets[slicer] + output(slicer, targets[slicer], position)
                       - output("level", level, position)
                       for position, slicer in ((ERROR_BITS["e"], "ee"), (ERROR_BITS["o"], "eo"))}
        channel = self.channel_list
        d1, d2, d3, d4, d5 = self.history

        bits, sent, samples, errors = [], [], [], {}
        for position in range(WORD):
            k = (self.bit_index + position) % PRBS_PERIOD
            y = (0.0 if codes.cal else channel[k]) - w1 * d1 - w2 * d2 - w3 * d3 - w4 * d4 - w5 * d5 \
                + noise[position]

            # Decide the data bit and feed it back
            bit = int(y + (data_trims[position % 2] if moving is None else moving[position]) > 0)
            d1, d2, d3, d4, d5 = 2 * bit - 1, d1, d2, d3, d4
            bits.append(bit)
            sent.append(self.pattern_list[k])
            samples.append(y)

            # Sample the error slicer of this stream at its bit
            if position in error_trims:
                errors[position] = int(y + error_trims[position] > 0)

        self.history = [d1, d2, d3, d4, d5]
        self.bit_index += WORD
        self.words += 1
        return Word(bits=bits, err_e=errors[ERROR_BITS["e"]], err_o=errors[ERROR_BITS["o"]], y=np.array(samples),
                    sent=sent)

    @classmethod
    def from_parameters(cls, parameters):
        """Model from a dictionary such as the JSON file of the logic bench."""
        if not isinstance(parameters, dict):
            raise ValueError("slice parameters must be a dictionary")
        required = ("cursors", "main_index", "tap1_step", "tap_step", "level_step", "trim_step")
        missing = [name for name in required if name not in parameters]
        if missing:
            raise ValueError(f"slice parameters lack {', '.join(missing)}")
        return cls(parameters["cursors"], parameters["main_index"], parameters["tap1_step"],
                   parameters["tap_step"], parameters["level_step"], parameters["trim_step"],
                   offsets=parameters.get("offsets", (0.0, 0.0, 0.0, 0.0)),
                   noise=parameters.get("noise", DEFAULT_NOISE), seed=parameters.get("seed", DEFAULT_SEED),
                   trim_tau=parameters.get("trim_tau", 0.0), level_tau=parameters.get("level_tau", 0.0))
