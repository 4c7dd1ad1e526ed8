"""Lane bench."""

import dataclasses
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from coast import eye, gen_slice, lms, ngspice, tx, waveform

ROOT = Path(__file__).resolve().parent.parent
BIT_RATE = 12e9
UI = 1 / BIT_RATE
CLOCK_PERIOD = 2 * UI
# Mean steps over the span from benches/rx_summer_tb.sp at tt_25c (178 mV over 63 units, 72 mV over 30)
TAP1_STEP = 2.8e-3
TAPN_STEP = 2.4e-3
LEVEL_STEP = 3.0e-3
SETTLE_BITS = 24
LANE_BITS = 16 * 21
RESET_CYCLES = 4
STEP_TIME_BITS = 40
MAX_STEP = 2e-12
# The hardware LMS moves a code once per accumulator overflow and takes two error samples a word
TRAINING_BITS = 20000


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"lane: {', '.join(missing)} not set; run it through signoff sim")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


@dataclasses.dataclass
class Codes:
    tap1: int = 0
    taps: tuple = (0, 0, 0, 0)
    level: int = 0
    trims: dict = dataclasses.field(default_factory=lambda: {"de": 0, "do": 0, "ee": 0, "eo": 0})

    def weights(self):
        return np.array([self.tap1 * TAP1_STEP, *(code * TAPN_STEP for code in self.taps)])

    def levels(self):
        """Logic level of every code port of rx_slice."""
        ports = {f"tap1_t{unit}": int(unit < self.tap1) for unit in range(gen_slice.TAP1_UNITS)}
        for tap, code in zip(gen_slice.HISTORY_TAPS, self.taps):
            ports[f"tap{tap}_s"] = int(code < 0)
            ports |= {f"tap{tap}_t{unit}": int(unit < abs(code)) for unit in range(gen_slice.TAPN_UNITS)}
        ports |= {f"dlev{bit}": (self.level >> bit) & 1 for bit in range(6)}
        for slicer, code in self.trims.items():
            ports |= {f"trim_{slicer}{bit}": (code % 512 >> bit) & 1 for bit in range(9)}
        return ports


# Bench pieces

CODE_DRIVER = """* code driver, the size of the kit's INVx1
.subckt lane_code_driver in out vdd vss
n1 out in vss vss nmos_rvt l=20n nfin=3
n2 out in vdd vdd pmos_rvt l=20n nfin=3
.ends lane_code_driver
"""


def clock_sources(first_edge, vdd, stop, cycles=None):
    """clk_p and clk_n at 6 GHz behind 50 ohm with 15 ps edges, from first_edge for a count of cycles or to the end."""
    edge = 15e-12
    lines = []
    for name, delay in (("clk_p", first_edge), ("clk_n", first_edge + UI)):
        points = [(0.0, 0.0)]
        rise = delay - edge / 2
        count = 0
        while rise + CLOCK_PERIOD < stop and (cycles is None or count < cycles):
            fall = rise + CLOCK_PERIOD / 2
            points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
            rise += CLOCK_PERIOD
            count += 1
        text = " ".join(f"{time:.5e} {level:g}" for time, level in points)
        lines += [f"v{name} {name}_src 0 pwl({text})", f"r{name} {name}_src {name} 50"]
    return lines


def deck(corner, name, transmitter, codes, clock, reset_release, stop, saved):
    folder = corner.folder
    levels = codes.levels()
    lines = [f"* COAST lane {name} at {corner.name}",
             f'.include "{corner.header}"',
             f'.include "{corner.netlist}"',
             f'.include "{ROOT}/circuits/rx_slice.sp"',
             f'.include "{ROOT}/channel/channel.sp"',
             CODE_DRIVER,
             "vsup vdd 0 {vdd}",
             "vbench vddb 0 {vdd}",
             "iiref 0 iref 50u",
             "ciref iref 0 {1p*cscale}",
             *transmitter,
             "xchannel ch_p ch_n pad_p pad_n channel",
             "cpad_p pad_p 0 {200f*cscale}",
             "cpad_n pad_n 0 {200f*cscale}",
             *clock_sources(clock[0], corner.vdd, stop, clock[1]),
             f"vrst rst_src 0 pwl(0 0 {reset_release:.6e} 0 {reset_release + 20e-12:.6e} {corner.vdd})",
             "rrst rst_src rst_n 50",
             "xcode_high 0 code_high vddb 0 lane_code_driver",
             "xcode_low vddb code_low vddb 0 lane_code_driver",
             "rcal code_low cal 1"]
    # Static code lines share one driver for each level, through a 1 ohm wire each
    for port, level in levels.items():
        lines.append(f"r_{port} {'code_high' if level else 'code_low'} {port} 1")
    outputs = [*(f"data{bit}" for bit in range(16)), "err_e", "err_o", "clk_word"]
    for port in outputs:
        lines.append(f"xl_{port} {port} load_{port} vddb 0 lane_code_driver")
    ports = ["0" if port == "vss" else port for port in gen_slice.slice_ports()]
    lines.append(gen_slice.wrap(["xdut", *ports, "rx_slice"]))
    # The dynamic nodes of the C2MOS flip-flops float while the clock is stopped, and without a shunt of 10 nS on
    # every node the operating point fails. The shunt drains a 0.3 fF node in 30 ns, far longer than a clock cycle.
    # With the default abstol of 1 pA the thousands of idle tap units take about 20 Newton iterations a step.
    lines += [f".tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
              ".options klu method=gear rshunt=1e8 abstol=1e-10 vntol=1e-5 itl4=40",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              f"wrdata {name}.txt " + " ".join(saved),
              ".endc",
              ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


SUMMER = ["v(xdut.ye_p)", "v(xdut.ye_n)", "v(xdut.yo_p)", "v(xdut.yo_n)"]
CLOCKS = ["v(xdut.ckp_s)", "v(xdut.ckn_s)", "v(clk_p)", "v(clk_n)"]


def tx_lines(bits, start, vdd):
    """Transmitter with its fixed pre-equaliser, sitting on the receiver's common mode.

    The board couples the link through capacitors. The bench gives the transmitter the receiver's vcm instead,
    because a coupling capacitor holds the operating point away from vcm for microseconds.
    """
    return tx.spice_lines(tx.fir(bits, tx.TX_TAPS), start=start, vcm=tx.receiver_vcm(vdd), pad_p="ch_p", pad_n="ch_n")


# Pulse response

def pulse_response(corner):
    """Step from -1 to +1 through the whole slice with every tap at 0; the pulse is half the step's first difference.

    The clocks run for a few cycles before the data arrives, to measure the clock path, and then stop, so the
    summer output carries no slicer kickback.
    """
    lead = 4
    bits = [0] * lead + [1] * STEP_TIME_BITS
    start = 100e-12
    stop = start + len(bits) * UI + tx.CHANNEL_DELAY
    clock = (start + 0.3e-9, 8)
    path = deck(corner, "pulse", tx_lines(bits, start, corner.vdd), Codes(), clock, 20e-12, stop, SUMMER + CLOCKS)
    ngspice.run(path)
    time_axis, vectors = waveform.read_wrdata(corner.folder / "pulse.txt", SUMMER + CLOCKS)
    even = vectors["v(xdut.ye_p)"] - vectors["v(xdut.ye_n)"]

    # Subtract the level before the step and difference it by one UI
    launch = start + lead * UI
    grid = np.arange(launch + tx.CHANNEL_DELAY - 10 * UI, time_axis[-1] - UI, 0.25e-12)
    before = waveform.sample(time_axis, even, [launch + tx.CHANNEL_DELAY - 12 * UI])[0]
    step = waveform.sample(time_axis, even, grid) - before
    delayed = np.interp(grid - UI, grid, step, left=0.0)
    pulse = (step - delayed) / 2
    clock_delay = clock_path_delay(time_axis, vectors, corner.vdd)
    return grid - launch, pulse, clock_delay


def clock_path_delay(time_axis, vectors, vdd):
    source = waveform.crossings(time_axis, vectors["v(clk_p)"], vdd / 2, rising=True)
    buffered = waveform.crossings(time_axis, vectors["v(xdut.ckp_s)"], vdd / 2, rising=True)
    if len(source) < 4 or len(buffered) < 4:
        raise waveform.WaveformError("clock edges missing in the pulse run")
    delays = [after - edge for edge in source[2:] for after in buffered if 0 < after - edge < CLOCK_PERIOD][:4]
    return float(np.median(delays))


# Codes and phase from the model's reference LMS

def adapt(pulse_time, pulse, bits):
    """Tap and level codes from the reference LMS, then the phase of the widest eye with those codes."""
    steps = lms.CodeSteps(tap1=TAP1_STEP, taps=TAPN_STEP, level=LEVEL_STEP)
    phase = float(pulse_time[np.argmax(pulse)])
    for _ in range(2):
        cursors, main = eye.cursors_from_pulse(pulse_time, pulse, UI, phase)
        result = lms.hardware_lms(cursors, bits, steps=steps, main_index=main)
        tap1, *taps = (int(code) for code in result.tap_codes)
        codes = Codes(tap1=tap1, taps=tuple(taps), level=int(result.level_code))
        phase, _ = eye.best_phase(pulse_time, pulse, UI, codes.weights(), bits, step=1e-12)
    return codes, phase


# Lane run

def run_lane(corner, codes, phase, clock_delay):
    """PRBS7 through the whole slice with the trained codes, the clock placed at the model's best phase."""
    bits = tx.prbs7(LANE_BITS)
    start = 100e-12

    # Rising clk_p at the slicer meets even bit k at its launch plus the phase. The clock starts a few cycles
    # before the first bit arrives, because until then the receiver only idles
    first_sample = start + phase
    clock_edge = first_sample - clock_delay - RESET_CYCLES * CLOCK_PERIOD
    reset_release = clock_edge + RESET_CYCLES * CLOCK_PERIOD + CLOCK_PERIOD / 2
    stop = first_sample + len(bits) * UI + 2 * UI
    saved = SUMMER + CLOCKS + [f"v(data{bit})" for bit in range(16)] + ["v(clk_word)", "i(vsup)"]
    path = deck(corner, "lane", tx_lines(bits, start, corner.vdd), codes, (clock_edge, None), reset_release, stop, saved)
    started = time.time()
    ngspice.run(path)
    print(f"lane: transistor run took {time.time() - started:.0f} s", flush=True)
    time_axis, vectors = waveform.read_wrdata(corner.folder / "lane.txt", saved)
    return bits, start, time_axis, vectors


def words(time_axis, vectors, vdd):
    """Bits of every word after the first, read at the rising edge of clk_word, data0 first."""
    edges = waveform.crossings(time_axis, vectors["v(clk_word)"], vdd / 2, rising=True)
    received = []
    for edge in edges[1:]:
        received += [int(waveform.logic_bits(time_axis, vectors[f"v(data{bit})"], [edge], vdd)[0]) for bit in range(16)]
    return received, edges


def summer_samples(time_axis, vectors, vdd, start, phase):
    """Summer output at every slicer clock edge, with the index of the bit it decides."""
    samples = {}
    for stream, clock in (("e", "v(xdut.ckp_s)"), ("o", "v(xdut.ckn_s)")):
        y = vectors[f"v(xdut.y{stream}_p)"] - vectors[f"v(xdut.y{stream}_n)"]
        for edge in waveform.crossings(time_axis, vectors[clock], vdd / 2, rising=True):
            index = int(round((edge - start - phase) / UI))
            samples[index] = float(waveform.sample(time_axis, y, [edge])[0])
    return samples


def main():
    corner = Corner.from_environment()
    print(f"lane: corner {corner.name}, vdd {corner.vdd} V, folder {corner.folder}", flush=True)

    pulse_time, pulse, clock_delay = pulse_response(corner)
    print(f"lane: pulse peak {pulse.max() * 1e3:.1f} mV at {pulse_time[np.argmax(pulse)] * 1e12:.1f} ps, "
          f"clock path {clock_delay * 1e12:.1f} ps", flush=True)

    np.savetxt(corner.folder / "pulse_response.txt", np.column_stack((pulse_time, pulse)), header="time_s pulse_v")
    codes, phase = adapt(pulse_time, pulse, tx.prbs7(TRAINING_BITS))
    print(f"lane: codes tap1 {codes.tap1}, taps 2-5 {codes.taps}, level {codes.level}, phase {phase * 1e12:.1f} ps",
          flush=True)

    bits, start, time_axis, vectors = run_lane(corner, codes, phase, clock_delay)
    received, edges = words(time_axis, vectors, corner.vdd)
    shift, errors, compared = waveform.align(bits, received, max_shift=min(len(bits), len(received)) - 1)
    print(f"lane: {compared} bits compared at shift {shift}, {errors} errors", flush=True)

    samples = summer_samples(time_axis, vectors, corner.vdd, start, phase)
    window = [index for index in samples if SETTLE_BITS + 8 <= index < len(bits)]
    y = np.array([samples[index] for index in window])
    sent = np.array([bits[index] for index in window])
    eye_mv = waveform.eye_height(y, sent) * 1e3

    cursors, main_index = eye.cursors_from_pulse(pulse_time, pulse, UI, phase)
    model = eye.dfe_eye(cursors, main_index, bits, codes.weights())
    model_y = {model.first + index: value for index, value in enumerate(model.y)}
    kept = [index for index in window if index in model_y]
    model_mv = waveform.eye_height(np.array([model_y[index] for index in kept]), np.array([bits[index] for index in kept])) * 1e3
    model_error = abs(model_mv - eye_mv) / abs(eye_mv) * 100
    print(f"lane: model eye {model_mv:.1f} mV over {len(kept)} bits, transistors {eye_mv:.1f} mV over {len(window)}",
          flush=True)

    window_start, window_stop = edges[1], edges[-1]
    energy = waveform.energy_pj(time_axis, -vectors["i(vsup)"], corner.vdd, window_start, window_stop, BIT_RATE)

    summary = {"corner": corner.name, "vdd": corner.vdd, "bits": compared, "errors": errors, "eye_mv": eye_mv,
               "model_eye_mv": model_mv, "energy_pj": energy, "phase_ps": phase * 1e12,
               "clock_delay_ps": clock_delay * 1e12, "tap1": codes.tap1, "taps": list(codes.taps), "level": codes.level,
               "window_start": window_start, "window_stop": window_stop}
    (corner.folder / "lane.json").write_text(json.dumps(summary, indent=1))

    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"eye_mv = {eye_mv:.2f}")
    print(f"energy_pj = {energy:.4f}")
    print(f"model_error_pct = {model_error:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
