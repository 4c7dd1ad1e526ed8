"""Slice model of one corner from its block simulations"""

import dataclasses
import os

import numpy as np

from coast import blocks, eye, lane, logic_sim, stateye

# Dither of the error slicers during training, the register's reset value at the nominal trim step. On the
# tt_25c pulse 24 mV left tap 2 two codes high and tap 5 at 0, because the residual ISI lies mostly inside
# the dither, where the error sign carries no gradient; 8 mV let taps 3 and 5 wander and held M_e above its
# limit.
TRAINING_DITHER = float(os.environ.get("COAST_DITHER_MV", "16")) * 1e-3
# Lowest dLev less the dither that training accepts
LEVEL_FLOOR = 25e-3
NOISE = 1e-3
SEED = 1
DJ = 5e-12
RJ = 0.4e-12
BER = 1e-12
WORD_TIME = 16 / lane.BIT_RATE
PRE_CURSORS = 4
POST_CURSORS = 24
# Tracking divides the LMS step by 16, four times the register's reset value, because the sign-sign updates
# at a quarter step let taps 2 to 5 wander by a few codes at tt_25c while the channel barely moved
TRACK_SHIFT = int(os.environ.get("COAST_TRACK_SHIFT", "4"))
TAP_SHIFT = int(os.environ.get("COAST_TAP_SHIFT", "4"))
TRAINING_REGISTERS = {"window_words": 1024, "window_limit": 64, "settle_windows": 8,
                      "lms_shift": TAP_SHIFT | 4 << 4 | TRACK_SHIFT << 8}


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass
class CornerModel:
    pulse_time: np.ndarray
    pulse: np.ndarray
    tap1_weights: np.ndarray
    tap_weights: np.ndarray
    levels: blocks.SlicerLevels
    compression: tuple
    slicer: blocks.SlicerEffects = None
    settling: blocks.DacSettling = None

    @classmethod
    def measure(cls, corner, pulse=None):
        """Block simulations at the corner: pulse (unless given), tap weights, compression, slicer levels."""
        if pulse is None:
            pulse = blocks.quiet_pulse(corner, "pulse_quiet")
        tap1, taps, common_mode = blocks.tap_weights(corner)
        linear, actual = blocks.compression(corner)
        levels = blocks.slicer_levels(corner, common_mode)
        model = cls(np.asarray(pulse[0]), np.asarray(pulse[1]), tap1, taps, levels, (linear, actual))

        # Kickback and tap-1 settling at the tap-1 code that cancels the first post-cursor
        cursors, main = model.cursors(model.ideal_phase())
        tap1_code = int(np.clip(np.searchsorted(np.cumsum(model.tap1_steps()), cursors[main + 1]), 1, 63))
        model.slicer = blocks.slicer_effects(corner, tap1_code, common_mode)
        model.settling = blocks.trim_settling(corner)
        print(f"model: tap 1 weight {tap1[-1] * 1e3:.1f} mV at 63, taps 2 to 5 {taps[0] * 1e3:.1f} and "
              f"{taps[1] * 1e3:.1f} mV at +15 and -15", flush=True)
        print(f"model: level step {levels.level_step * 1e3:.3f} mV, trim step {levels.trim_step * 1e3:.3f} mV, "
              f"offsets data {levels.data_offset * 1e3:.1f} mV error {levels.error_offset * 1e3:.1f} mV", flush=True)
        print(f"model: kickback {model.slicer.kickback:.4f} with {model.slicer.offset * 1e3:.2f} mV, tap 1 settled "
              f"{model.slicer.tap1_settled:.3f} at code {tap1_code}", flush=True)
        return model

    def tap1_steps(self):
        return blocks.tap1_steps(self.tap1_weights)

    def tap_step(self):
        return float(self.tap_weights[0] - self.tap_weights[1]) / 2 / 15

    def tap_level(self, codes):
        """Tap level of a code set: each tap's code magnitude times its step, summed, in volts."""
        steps = self.tap1_steps()
        if not 0 <= codes.tap1 <= len(steps) or len(codes.taps) != 4 or any(abs(code) > 15 for code in codes.taps):
            raise ModelError(f"tap codes {codes.tap1}; {codes.taps} lie outside the DACs")
        return float(steps[:codes.tap1].sum() + sum(abs(code) for code in codes.taps) * self.tap_step())

    def weights(self, tap1, taps):
        """Tap weights in volts for tap codes, tap 1 first."""
        return np.array([self.tap1_steps()[:tap1].sum(), *(code * self.tap_step() for code in taps)])

    def effects(self):
        """Compression of the front end, as a table of the linear output against the actual one, and the
        slicers' kickback and tap-1 settling."""
        source, output = self.compression
        gain = np.gradient(output, source)[len(source) // 2]
        if self.slicer is None:
            return eye.Effects(compression=(gain * source, output))
        return eye.Effects(compression=(gain * source, output), kickback=self.slicer.kickback,
                           offset=self.slicer.offset, tap1_settled=self.slicer.tap1_settled)

    def offsets(self):
        return (self.levels.data_offset, self.levels.data_offset, self.levels.error_offset, self.levels.error_offset)

    def registers(self):
        return TRAINING_REGISTERS | {
            "dither_delta": int(round(TRAINING_DITHER / self.levels.trim_step)),
            "dlev_min": int(np.ceil(LEVEL_FLOOR / self.levels.level_step))}

    def cursors(self, phase, pulse=None):
        time_axis, values = (self.pulse_time, self.pulse) if pulse is None else pulse
        return eye.cursors_from_pulse(time_axis, values, lane.UI, phase, pre=PRE_CURSORS, post=POST_CURSORS)

    def ideal_phase(self):
        """Phase of the widest statistical eye with every post-cursor 1 to 5 cancelled within the DAC reach."""
        peak = float(self.pulse_time[np.argmax(self.pulse)])
        cursors, main = self.cursors(peak)
        post = cursors[main + 1:main + 6]
        taps = np.clip(post, [0, -self.tap_step() * 15, -self.tap_step() * 15, -self.tap_step() * 15,
                              -self.tap_step() * 15], [self.tap1_weights[-1], *(self.tap_step() * 15,) * 4])
        return stateye.stat_eye(self.pulse_time, self.pulse, taps=taps, dj=DJ, rj=RJ, noise=NOISE, ber=BER,
                                margin=False).phase

    def training_parameters(self, phase, schedule=None, pulse=None):
        cursors, main = self.cursors(phase, pulse)
        parameters = {"cursors": cursors, "main_index": int(main), "tap1_step": self.tap1_steps(),
                      "tap_step": self.tap_step(), "level_step": self.levels.level_step,
                      "trim_step": self.levels.trim_step, "offsets": self.offsets(), "noise": NOISE, "seed": SEED,
                      "registers": self.registers(), "limit": 200000, "trace_words": 1024}
        if self.settling is not None:
            parameters |= {"trim_tau": self.settling.trim_tau, "level_tau": self.settling.level_tau}
        if schedule:
            parameters["schedule"] = schedule
        return parameters

    def train(self, phase, folder, schedule=None, pulse=None):
        """Calibrate and train the RTL on this model; fail unless it ends trained."""
        result = logic_sim.train(self.training_parameters(phase, schedule, pulse), folder)
        if not result.get("trained"):
            raise ModelError(f"the logic did not train on the model: state {result.get('state')}, "
                             f"cause {result.get('fail_cause')}")
        print(f"model: trained with a dither of {TRAINING_DITHER * 1e3:g} mV, tap shift {TAP_SHIFT}, tracking "
              f"shift {TRACK_SHIFT}", flush=True)
        print(f"model: trained in {result['words_to_freeze']} words, tap 1 {result['tap1']}, taps "
              f"{[result[f'tap{tap}'] for tap in range(2, 6)]}, level {result['dlev']}, trims "
              f"{[result[f'trim_{slicer}'] for slicer in ('de', 'do', 'ee', 'eo')]}", flush=True)
        print(f"model: kept window M_e {result['me_best'] / 4096:.3f} (least {result['me_least'] / 4096:.3f}), "
              f"agreement with the next decision {result['agree_best'] / 4096:+.3f}, over "
              f"{result['windows_run']} windows", flush=True)
        return result

    def trained_weights(self, result):
        return self.weights(int(result["tap1"]), [int(result[f"tap{tap}"]) for tap in range(2, 6)])

    def statistical_eye(self, weights, phase=None, pulse=None, margin=True):
        time_axis, values = (self.pulse_time, self.pulse) if pulse is None else pulse
        return stateye.stat_eye(time_axis, values, taps=weights, dj=DJ, rj=RJ, noise=NOISE, ber=BER,
                                effects=self.effects(), phase=phase, margin=margin)


def lane_codes(result):
    """Codes of the lane bench from a training result; the error slicers keep their calibrated trims."""
    return lane.Codes(tap1=int(result["tap1"]), taps=tuple(int(result[f"tap{tap}"]) for tap in range(2, 6)),
                      level=int(result["dlev"]),
                      trims={slicer: int(result[f"trim_{slicer}"]) for slicer in ("de", "do", "ee", "eo")})
