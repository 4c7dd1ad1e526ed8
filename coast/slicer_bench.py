"""Slicer bench"""

import concurrent.futures
import dataclasses
import math
import sys

import numpy as np
from scipy import interpolate

from coast import blocks, gen_slice, lane, merge, mismatch, ngspice, tx

SEEDS = tuple(range(1, 41))
WORKERS = 3
TRIM_LOW = -256
TRIM_HIGH = 255
TRAINED = lane.Codes(tap1=16, taps=(7, 5, 2, 0))
FULL = lane.Codes(tap1=63, taps=(15, 15, 15, 15))
ZERO_BRACKET = 0.2
ZERO_TRIALS = 8
# The far ends are looked for between 50 and 350 mV from code 0, to 2.3 mV
END_BRACKET = (0.05, 0.35)
END_TRIALS = 7
FOUND_BRACKET = 6e-3
FOUND_TRIALS = 6
FOUND_TRIES = 5
LEAST_PAD_SPREAD = 0.5e-3
SEARCH_LIMIT = 4 * (TRIM_HIGH - TRIM_LOW)


class SlicerError(RuntimeError):
    pass


class CalibrationError(SlicerError):
    pass


# Measurements

def bisected(low, high, start_low, start_high, trials):
    """Threshold from the last bracket of a bisection, refused when it never left an end of its start."""
    values = (low, high, start_low, start_high)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise SlicerError(f"bisection bracket {values} is not finite")
    if not start_low < start_high or not start_low <= low <= high <= start_high:
        raise SlicerError(f"bracket {low:.6g} to {high:.6g} outside its start {start_low:.6g} to {start_high:.6g}")
    resolution = (start_high - start_low) / 2 ** trials
    if abs(high - low - resolution) > resolution * 1e-6:
        raise SlicerError(f"bracket of {high - low:.3g} V after {trials} trials, not {resolution:.3g} V")
    if low <= start_low or high >= start_high:
        raise SlicerError(f"the threshold lies at or past the end of {start_low:.4g} to {start_high:.4g} V")
    return 0.5 * (low + high)


def search(decide, low=TRIM_LOW, high=TRIM_HIGH, limit=SEARCH_LIMIT):
    """Trim code found as offset_cal finds it: step toward the vote and stop at the code where it turns.

    decide(code) gives +1 when the slicer reads mostly ones at that code and -1 for mostly zeros. A vote that
    is still unchanged at either end is a failed calibration.
    """
    code, last = 0, 0
    for _ in range(limit):
        vote = decide(code)
        if vote not in (1, -1):
            raise SlicerError(f"vote {vote!r} at code {code} is not +1 or -1")
        if vote > 0:
            if last < 0:
                return code
            if code == low:
                raise CalibrationError(f"the vote still reads ones at code {low}")
            code, last = code - 1, 1
        else:
            if last > 0:
                return code
            if code == high:
                raise CalibrationError(f"the vote still reads zeros at code {high}")
            code, last = code + 1, -1
    raise SlicerError(f"search undecided after {limit} votes")


def residual(threshold, positive, negative):
    """Offset left at the summer output: the slicer's threshold less the mean of both decision polarities."""
    values = (threshold, positive, negative)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise SlicerError(f"residual of {values} is not finite")
    return threshold - 0.5 * (positive + negative)


def worst(values):
    """Largest magnitude among the values."""
    values = list(values)
    if not values:
        raise SlicerError("no values to take the worst of")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise SlicerError(f"a value is not finite: {values}")
    return max(abs(value) for value in values)


def reach(low_end, zero, high_end):
    """Smaller reach of the trim from code 0 to either end; a higher code lowers the threshold."""
    values = (low_end, zero, high_end)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise SlicerError(f"trim thresholds {values} are not finite")
    up, down = zero - high_end, low_end - zero
    if up <= 0 or down <= 0:
        raise SlicerError(f"the trim moves the threshold the wrong way: {values}")
    return min(up, down)


def trim_levels(zero, bits):
    """Differential DAC output at every code from 0 to 511 by superposition of its nine bits."""
    bits = np.asarray(bits, dtype=float)
    if bits.shape != (9,) or not np.all(np.isfinite(bits)) or not math.isfinite(zero):
        raise SlicerError("the trim DAC needs its level at code 0 and one level for each of its nine bits")
    codes = np.arange(512)
    weights = (codes[:, None] >> np.arange(9)) & 1
    return zero + weights @ (bits - zero)


def code_index(code):
    """Row of a two's complement code in trim_levels."""
    return code % 512


def largest_step(levels, gain):
    """Largest threshold step between neighbouring codes from -256 to 255, the DAC levels times the gain."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (512,) or not np.all(np.isfinite(levels)) or not math.isfinite(gain):
        raise SlicerError("largest_step needs a finite level for each of the 512 codes and a finite gain")
    ordered = levels[[code_index(code) for code in range(TRIM_LOW, TRIM_HIGH + 1)]]
    return float(np.max(np.abs(np.diff(ordered))) * abs(gain))


def trim_gain(points, levels, least_span=32):
    """Largest threshold change per volt of DAC output between neighbouring measured codes.

    The trim pair compresses toward the ends, so the gain between neighbouring measured codes, code 0 and
    the calibrated code among them, bounds the gain near code 0 better than the secant over the whole range.
    Pairs closer than least_span codes are left out, because the bisection's resolution would swamp them.
    """
    codes = sorted(points)
    gains = [abs((points[high] - points[low]) / (levels[code_index(high)] - levels[code_index(low)]))
             for low, high in zip(codes, codes[1:]) if high - low >= least_span]
    if not gains or not all(math.isfinite(gain) for gain in gains):
        raise SlicerError(f"no finite trim gain from the codes {codes}")
    return max(gains)


def threshold_model(codes, thresholds):
    """Threshold against trim code, a monotone cubic through every measured code."""
    codes = np.asarray(codes, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if codes.shape != thresholds.shape or len(codes) < 2 or not np.all(np.isfinite(thresholds)):
        raise SlicerError("the threshold model needs two or more finite points")
    order = np.argsort(codes)
    if np.any(np.diff(codes[order]) <= 0):
        raise SlicerError(f"codes {codes.tolist()} repeat")
    if np.any(np.diff(thresholds[order]) >= 0):
        raise SlicerError(f"the threshold does not fall with the code: {dict(zip(codes.tolist(), thresholds.tolist()))}")
    return interpolate.PchipInterpolator(codes[order], thresholds[order], extrapolate=False)


# Front end and summer

def seeded(netlist_text, lines, seed):
    """Bench lines with every instance of a supplied cell flattened under its seed's draws."""
    cells = merge.subcircuits(netlist_text)
    design, bench = [], []
    for line in lines:
        words = line.split()
        (design if words[0][0].lower() == "x" and words[-1] in cells else bench).append(line)
    return mismatch.flatten(netlist_text, design, seed) + bench


def code_groups():
    """Driver of every tap code port: on at the trained and full codes, at the full codes only, or off."""
    trained, full = TRAINED.levels(), FULL.levels()
    groups = {}
    for port in gen_slice.code_ports():
        if trained[port] and not full[port]:
            raise SlicerError(f"{port} is on at the trained codes but off at the full codes")
        groups[port] = "trained" if trained[port] else "full" if full[port] else "low"
    return groups


def front_lines(corner):
    """Termination, bias, buffer and one summer, the pads driven by the transmitter through the channel."""
    vcm = tx.receiver_vcm(corner.vdd)
    lines = [line for line in blocks.front_end(cal=True)]
    ports = ["vdd", "0", "buf_p", "buf_n", "ye_p", "ye_n", *(f"d{side}" for tap in range(1, 6) for side in "pn"),
             *gen_slice.code_ports(), "vbn", "rx_summer"]
    lines.append(gen_slice.wrap(["xsum_e", *ports]))
    for group in ("trained", "full", "dp", "dn"):
        lines += [f"vsel_{group} sel_{group} 0 {{vdd}}", f"xcode_{group} sel_{group} code_{group} vddb 0 lane_code_driver"]
    lines += [f"r_{port} code_{group} {port} 1" for port, group in code_groups().items()]
    lines += ["r_dp code_dp dp 1", "r_dn code_dn dn 1"]
    lines += tx.spice_lines([1.0], start=100e-12, vcm=vcm, pad_p="ch_p", pad_n="ch_n")
    lines += ["xchannel ch_p ch_n pad_p pad_n channel", "cpad_p pad_p 0 {200f*cscale}", "cpad_n pad_n 0 {200f*cscale}"]
    nets = ["ye_p", "ye_n", "dp", "dn", *(f"code_{group}" for group in ("trained", "full", "dp", "dn"))]
    return lines + [f"cw_{net} {net} 0 {{0.15f*wscale*cscale}}" for net in nets]


FRONT_STATES = (("pad_high", None, 1, 1.0), ("pad_low", None, 1, -1.0), ("trained_p", "trained", 1, 0.0),
                ("trained_n", "trained", -1, 0.0), ("full_p", "full", 1, 0.0), ("full_n", "full", -1, 0.0))


def front_offsets(corner, seed, folder):
    """Summer output with cal asserted at each state of FRONT_STATES, and its common mode in cal."""
    # Cal holds the buffer input at vcm and the decisions are static, so operating points stand in for the
    # calibration transient: a vote over a PRBS settles between the outputs at the transmitter's two levels
    vdd, vcm = corner.vdd, tx.receiver_vcm(corner.vdd)
    netlist_text = corner.netlist.read_text()
    body = [f'.include "{lane.ROOT}/channel/channel.sp"', *seeded(netlist_text, front_lines(corner), seed)]
    control, names = [], []
    for name, group, decision, level in FRONT_STATES:
        for side, sign in (("p", 1), ("n", -1)):
            value = vcm + sign * tx.SWING_OPEN / 4 * level
            control.append(f"alter vtx_{side} pwl = [ 0 {value:.5f} 1 {value:.5f} ]")
        for other in ("trained", "full"):
            on = group == other or (group == "full" and other == "trained")
            control.append(f"alter vsel_{other} dc = {0 if on else vdd}")
        control += [f"alter vsel_dp dc = {0 if decision > 0 else vdd}", f"alter vsel_dn dc = {vdd if decision > 0 else 0}"]
        control += ["op", f"let y_{name} = v(ye_p) - v(ye_n)", f"print y_{name}"]
        names.append(f"y_{name}")
        if name == "pad_high":
            control += ["let common = (v(ye_p) + v(ye_n))/2", "print common"]
            names.append("common")
    path = blocks.dc_deck(dataclasses.replace(corner, folder=folder), "front", body, control)
    return blocks.printed(ngspice.run(path, quiet=True), names)


# Slicers

SLICERS = ("de", "ee")


def slicer_lines():
    """Clock buffer, the data and error slicers with their trim DACs and latches, and the level DAC.

    Each slicer has its own input behind the summer's load resistors, so both are bisected in the same
    trials. Trim bits hang on both code lines, one through 1 ohm and the other through 1 Gohm, and the
    control block sets a code by swapping the two.
    """
    lines = ["vck ck_src 0 pwl(0 0 20p 0 35p {vdd})", "rck ck_src ck 50", "xckp_s ck cks vdd 0 clk_buf",
             "xcode_high 0 code_high vddb 0 lane_code_driver", "xcode_low vddb code_low vddb 0 lane_code_driver",
             blocks.TRIAL_OPTIONS,
             "xlevel " + " ".join(["code_low"] * 6) + " lev_p lev_n vdd 0 level_dac"]
    nets = ["ck", "cks", "code_high", "code_low", "lev_p", "lev_n"]
    for slicer in SLICERS:
        level = "lev_p lev_n" if slicer[0] == "e" else "0 0"
        lines += blocks.step_sources(f"vi{slicer}_p", f"vi{slicer}_n", f"src{slicer}_p", f"src{slicer}_n", 0.45)
        lines += [f"rs{slicer}_p src{slicer}_p y{slicer}_p {{340*rscale}}", f"rs{slicer}_n src{slicer}_n y{slicer}_n {{340*rscale}}",
                  f"xtrim_{slicer} " + " ".join(f"trim_{slicer}{bit}" for bit in range(9)) + f" tr{slicer}_p tr{slicer}_n vdd 0 trim_dac",
                  f"xsa_{slicer} y{slicer}_p y{slicer}_n tr{slicer}_p tr{slicer}_n {level} cks o{slicer}_p o{slicer}_n vdd 0 sa_slicer",
                  f"xlat_{slicer} o{slicer}_p o{slicer}_n q{slicer} qb{slicer} vdd 0 nand_latch"]
        for bit in range(9):
            lines += [f"rh_{slicer}{bit} code_high trim_{slicer}{bit} 1g", f"rl_{slicer}{bit} code_low trim_{slicer}{bit} 1"]
        nets += [f"{net}{slicer}_{side}" for net in ("y", "tr", "o") for side in "pn"]
        nets += [f"q{slicer}", f"qb{slicer}", *(f"trim_{slicer}{bit}" for bit in range(9))]
    return lines + [f"cw_{net} {net} 0 {{0.15f*wscale*cscale}}" for net in nets]


def code_control(slicer, code):
    lines = []
    for bit, value in enumerate(blocks.code_bits(code, 9)):
        lines += [f"alter rh_{slicer}{bit} = {'1' if value else '1g'}", f"alter rl_{slicer}{bit} = {'1g' if value else '1'}"]
    return lines


def slicer_run(corner, seed, folder, name, common_mode, steps):
    """Thresholds at a list of steps, each giving both slicers a code and a start bracket.

    A step is a dict of slicer to (code, low, high); low and high may name earlier thresholds of the same run.
    Returns every threshold by name (t{index}_{slicer}) and the DAC levels that the run printed.
    """
    lines = [line.replace(" 0.45000", f" {common_mode:.5f}") if line.startswith("vi") else line
             for line in slicer_lines()]
    body = seeded(corner.netlist.read_text(), lines, seed)
    control, names = ["op", "destroy all"], []
    for index, (step, trials) in enumerate(steps):
        probes = {}
        for slicer, (code, low, high) in step.items():
            control += code_control(slicer, code)
            probes[f"t{index}_{slicer}"] = blocks.Probe(f"vi{slicer}_p", f"vi{slicer}_n", common_mode, low, high,
                                                        f"v(o{slicer}_p)", f"v(o{slicer}_n)")
        control += blocks.bisection_lines(probes, trials)
        for probe in probes:
            control += [f"print low_{probe} high_{probe}"]
            names += [probe, f"low_{probe}", f"high_{probe}"]
    path = blocks.dc_deck(dataclasses.replace(corner, folder=folder), name, body, control)
    return blocks.printed(ngspice.run(path, quiet=True), names)


def dac_levels(corner, seed, folder):
    """Differential output of both trim DACs at code 0 and at each bit alone, from operating points."""
    lines = ["xcode_high 0 code_high vddb 0 lane_code_driver", "xcode_low vddb code_low vddb 0 lane_code_driver"]
    for slicer in SLICERS:
        lines.append(f"xtrim_{slicer} " + " ".join(f"trim_{slicer}{bit}" for bit in range(9)) +
                     f" tr{slicer}_p tr{slicer}_n vdd 0 trim_dac")
        for bit in range(9):
            lines += [f"rh_{slicer}{bit} code_high trim_{slicer}{bit} 1g", f"rl_{slicer}{bit} code_low trim_{slicer}{bit} 1"]
        lines += [f"cw_{net} {net} 0 {{0.15f*wscale*cscale}}" for net in (f"tr{slicer}_p", f"tr{slicer}_n")]
    body = seeded(corner.netlist.read_text(), lines, seed)
    control, names = [], []
    for bit in (None, *range(9)):
        code = 0 if bit is None else -256 if bit == 8 else 1 << bit
        for slicer in SLICERS:
            control += code_control(slicer, code)
        control.append("op")
        for slicer in SLICERS:
            label = f"{slicer}_{'zero' if bit is None else bit}"
            control += [f"let v_{label} = v(tr{slicer}_p) - v(tr{slicer}_n)", f"print v_{label}"]
            names.append(f"v_{label}")
    path = blocks.dc_deck(dataclasses.replace(corner, folder=folder), "trim_dac", body, control)
    values = blocks.printed(ngspice.run(path, quiet=True), names)
    return {slicer: trim_levels(values[f"v_{slicer}_zero"], [values[f"v_{slicer}_{bit}"] for bit in range(9)])
            for slicer in SLICERS}


@dataclasses.dataclass
class SeedResult:
    seed: int
    codes: dict
    residuals: dict
    reaches: dict
    steps: dict
    spread: float


def run_seed(corner, seed):
    folder = corner.folder / f"seed{seed}"
    folder.mkdir(exist_ok=True)
    front = front_offsets(corner, seed, folder)
    calibration = 0.5 * (front["y_pad_high"] + front["y_pad_low"])
    spread = abs(front["y_pad_high"] - front["y_pad_low"]) / 2
    levels = dac_levels(corner, seed, folder)

    # Thresholds at code 0 and at both ends, each end bracketed from code 0
    steps = [({slicer: (0, -ZERO_BRACKET, ZERO_BRACKET) for slicer in SLICERS}, ZERO_TRIALS),
             ({slicer: (TRIM_HIGH, f"t0_{slicer} - {END_BRACKET[1]}", f"t0_{slicer} - {END_BRACKET[0]}")
               for slicer in SLICERS}, END_TRIALS),
             ({slicer: (TRIM_LOW, f"t0_{slicer} + {END_BRACKET[0]}", f"t0_{slicer} + {END_BRACKET[1]}")
               for slicer in SLICERS}, END_TRIALS)]
    values = slicer_run(corner, seed, folder, "slicer_ends", front["common"], steps)
    measured = {}
    for slicer in SLICERS:
        zero = bisected(values[f"low_t0_{slicer}"], values[f"high_t0_{slicer}"], -ZERO_BRACKET, ZERO_BRACKET,
                        ZERO_TRIALS)
        ends = []
        for index, sign in ((1, -1), (2, 1)):
            start = sorted(zero + sign * offset for offset in END_BRACKET)
            ends.append(bisected(values[f"low_t{index}_{slicer}"], values[f"high_t{index}_{slicer}"], *start, END_TRIALS))
        measured[slicer] = {0: zero, TRIM_HIGH: ends[0], TRIM_LOW: ends[1]}

    # Search on the model of the measured codes, bisect at the code found, and repeat with that point added
    # until the search lands on a code already measured
    codes, found, pending = {}, {}, set(SLICERS)
    brackets = {slicer: FOUND_BRACKET for slicer in SLICERS}
    for attempt in range(FOUND_TRIES):
        step = {}
        for slicer in sorted(pending):
            codes[slicer] = calibrated_code(measured[slicer], calibration, f"seed {seed}, slicer {slicer}")
            if codes[slicer] in measured[slicer] and codes[slicer] not in (0, TRIM_LOW, TRIM_HIGH):
                found[slicer] = measured[slicer][codes[slicer]]
                pending.discard(slicer)
                continue
            centre = float(threshold_model(list(measured[slicer]), list(measured[slicer].values()))(codes[slicer]))
            step[slicer] = (codes[slicer], centre - brackets[slicer], centre + brackets[slicer])
        if not step:
            break
        values = slicer_run(corner, seed, folder, f"slicer_found{attempt}", front["common"],
                            [({slicer: (code, f"{low:.7g}", f"{high:.7g}") for slicer, (code, low, high) in step.items()},
                              FOUND_TRIALS)])
        for slicer, (code, low, high) in step.items():
            try:
                measured[slicer][code] = bisected(values[f"low_t0_{slicer}"], values[f"high_t0_{slicer}"],
                                                  float(f"{low:.7g}"), float(f"{high:.7g}"), FOUND_TRIALS)
            except SlicerError as error:
                print(f"slicer: seed {seed}, slicer {slicer} at code {code}: {error}; widening", flush=True)
                brackets[slicer] *= 4
    if pending:
        raise SlicerError(f"seed {seed}: the codes of {sorted(pending)} were not confirmed in {FOUND_TRIES} runs")

    residuals, reaches, steps_found = {}, {}, {}
    for slicer in SLICERS:
        for label in ("trained", "full"):
            residuals[(slicer, label)] = residual(found[slicer], front[f"y_{label}_p"], front[f"y_{label}_n"])
        residuals[(slicer, "cal")] = found[slicer] - calibration
        ends = measured[slicer]
        reaches[slicer] = reach(ends[TRIM_LOW], ends[0], ends[TRIM_HIGH])
        dac = levels[slicer]
        steps_found[slicer] = largest_step(dac, trim_gain(ends, dac))
    print(f"slicer: seed {seed} codes {codes}, residuals " +
          ", ".join(f"{slicer} {label} {value * 1e3:.2f}" for (slicer, label), value in residuals.items()) +
          f" mV, reach {min(reaches.values()) * 1e3:.1f} mV", flush=True)
    return SeedResult(seed, codes, residuals, reaches, steps_found, spread)


def calibrated_code(points, calibration, label):
    """Code that the search finds on the threshold model of the measured points."""
    model = threshold_model(list(points), list(points.values()))
    try:
        return search(lambda code: 1 if calibration > model(code) else -1)
    except CalibrationError as error:
        raise CalibrationError(f"{label}: {error}") from None


def main():
    corner = lane.Corner.from_environment()
    seeds = SEEDS
    if len(sys.argv) > 1:
        seeds = tuple(range(1, int(sys.argv[1]) + 1))
    print(f"slicer: corner {corner.name}, {len(seeds)} seeds in {WORKERS} workers", flush=True)
    try:
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda seed: run_seed(corner, seed), seeds))
    except CalibrationError as error:
        print(f"slicer: calibration failed: {error}", flush=True)
        return 1
    offset = worst(value for result in results for (_, label), value in result.residuals.items() if label != "cal")
    trim_range = min(min(result.reaches.values()) for result in results)
    trim_step = max(max(result.steps.values()) for result in results)
    largest = max(abs(code) for result in results for code in result.codes.values())
    spread = max(result.spread for result in results)
    print(f"slicer: largest pad-level spread of the calibration offset {spread * 1e3:.3f} mV", flush=True)
    total, simulators = ngspice.cpu_seconds()
    print(f"slicer: {total:.0f} CPU seconds in all, {simulators:.0f} of them in ngspice", flush=True)
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"trim_range_mv = {trim_range * 1e3:.2f}")
    print(f"trim_step_mv = {trim_step * 1e3:.3f}")
    print(f"largest_code = {largest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
