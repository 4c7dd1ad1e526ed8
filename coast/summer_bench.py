"""Summer bench"""

import concurrent.futures
import math
import sys
from pathlib import Path

import numpy as np

from coast import gen_slice, lane, mismatch, ngspice, tx

SEEDS = tuple(range(1, 21))
WORKERS = 2
TAP1_CODES = tuple(range(gen_slice.TAP1_UNITS + 1))
HISTORY_CODE = gen_slice.TAPN_UNITS
HISTORY_TAPS = gen_slice.HISTORY_TAPS
CODE_RESISTANCE = "1k"
COMPRESSION_POINTS = 20

# Codes that training on the model reaches at tt_25c, held fixed so that every corner sees the same taps
TRAINED = lane.Codes(tap1=16, taps=(7, 5, 2, 0), level=0)

WIRE = "{0.15f*wscale*cscale}"


class SummerError(ValueError):
    pass


# Measurements

def read_sweep(path, names, rows):
    """Columns of a wrdata file of a DC sweep written with wr_singlescale and wr_vecnames, exactly rows long."""
    path = Path(path)
    if not path.is_file():
        raise SummerError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SummerError(f"{path}: empty file")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise SummerError(f"{path}: no column {', '.join(missing)} (header {' '.join(header)})")
    if len(lines) - 1 != rows:
        raise SummerError(f"{path}: {len(lines) - 1} sweep points, {rows} expected")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise SummerError(f"{path}: a value is not a number") from None
    if data.shape != (rows, len(header)):
        raise SummerError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise SummerError(f"{path}: NaN or infinite value")
    return {name: data[:, header.index(name.lower())] for name in names}


def tap_weight(output_plus, output_minus):
    """Half the output change between the two decisions of a tap. A decision of +1 lowers the output."""
    output_plus = np.asarray(output_plus, dtype=float)
    output_minus = np.asarray(output_minus, dtype=float)
    if output_plus.shape != output_minus.shape:
        raise SummerError("the two decisions hold unequal numbers of points")
    if not np.all(np.isfinite(output_plus)) or not np.all(np.isfinite(output_minus)):
        raise SummerError("a summer output is NaN or infinite")
    return (output_minus - output_plus) / 2


def decision_split(output, decision, code, codes):
    """Outputs at decision +1 and -1, each ordered by code, from a sweep of code inside decision."""
    output, decision, code = (np.asarray(column, dtype=float) for column in (output, decision, code))
    count = len(codes)
    if not output.shape == decision.shape == code.shape == (2 * count,):
        raise SummerError(f"{len(output)} sweep points, {2 * count} expected")
    rows = {}
    for level, sign in ((0, -1), (1, 1)):
        picked = np.flatnonzero(np.abs(decision - level) < 0.25)
        picked = picked[np.argsort(code[picked], kind="stable")]
        if len(picked) != count or not np.allclose(code[picked], codes, atol=1e-6):
            raise SummerError(f"the sweep does not hold codes {codes[0]} to {codes[-1]} at decision {sign:+d}")
        rows[sign] = output[picked]
    return rows[1], rows[-1]


def tap1_figures(weights):
    """Span, largest, least and mean step of the tap-1 weights at codes 0 to 63."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (len(TAP1_CODES),) or not np.all(np.isfinite(weights)):
        raise SummerError(f"tap-1 weights must be {len(TAP1_CODES)} finite values")
    steps = np.diff(weights)
    return {"span": float(weights[-1] - weights[0]), "step": float(np.max(np.abs(steps))),
            "least_step": float(np.min(steps)), "mean_step": float(np.mean(steps))}


def history_spans(output, phase, tap):
    """Span of each of taps 2 to 5, weight at +15 less weight at -15, from the sweep of phase inside tap.

    Phase is the sign line (1 for a negative code) times 2 plus the decision (1 for +1).
    """
    output, phase, tap = (np.asarray(column, dtype=float) for column in (output, phase, tap))
    if not output.shape == phase.shape == tap.shape:
        raise SummerError("the history sweep columns differ in length")
    spans = {}
    for number in HISTORY_TAPS:
        weights = {}
        for sign, code in ((0, HISTORY_CODE), (1, -HISTORY_CODE)):
            found = {}
            for decision, value in ((1, 1), (0, -1)):
                picked = (np.abs(tap - number) < 0.25) & (np.abs(phase - (2 * sign + decision)) < 0.25)
                if picked.sum() != 1:
                    raise SummerError(f"tap {number} at code {code:+d}, decision {value:+d}: {picked.sum()} points")
                found[value] = output[picked][0]
            weights[code] = float(tap_weight(found[1], found[-1]))
        spans[number] = weights[HISTORY_CODE] - weights[-HISTORY_CODE]
    return spans


def worst(values, pick):
    """The least (pick=min) or largest (pick=max) of a figure over seeds, with its seed."""
    if not values:
        raise SummerError("no seeds")
    if any(not math.isfinite(value) for value in values.values()):
        raise SummerError("a seed's figure is NaN or infinite")
    seed = pick(values, key=values.get)
    return values[seed], seed


def compression_db(source, output, level):
    """Output at level against the small-signal gain at 0 extrapolated to level, in dB."""
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if source.shape != output.shape or len(source) < 3 or np.any(np.diff(source) <= 0):
        raise SummerError("the transfer needs three or more points of rising input")
    if not np.all(np.isfinite(output)):
        raise SummerError("the transfer holds NaN or infinite values")
    if not source[0] < 0 < source[-1] or not source[0] <= level <= source[-1] or level == 0:
        raise SummerError(f"the transfer from {source[0]:g} to {source[-1]:g} does not reach 0 and {level:g}")
    below = np.flatnonzero(source < 0)[-1]
    above = np.flatnonzero(source > 0)[0]
    gain = (output[above] - output[below]) / (source[above] - source[below])
    actual = float(np.interp(level, source, output) - np.interp(0.0, source, output))
    if gain * level <= 0 or actual * level <= 0:
        raise SummerError(f"the output at {level:g} ({actual:g}) or the gain ({gain:g}) has the wrong sign")
    return 20 * math.log10(actual / (gain * level))


# Decks

def sweep_expressions():
    """Line levels as functions of the swept nodes: tap-1 code and decision, history tap, sign and decision."""
    expressions = {}
    for unit in range(gen_slice.TAP1_UNITS):
        expressions[f"t1_{unit}"] = f"{{vdd}}*u(v(sweep_code)-{unit + 0.5:g})"
    expressions |= {"d1p": "{vdd}*v(sweep_decision)", "d1n": "{vdd}*(1-v(sweep_decision))"}

    # Phase 0 to 3 of the history sweep is the sign line (1 for a negative code) times 2 plus the decision
    # (1 for +1), and every history tap takes the same sign and decision
    decision = "(u(v(sweep_phase)-0.5)-u(v(sweep_phase)-1.5)+u(v(sweep_phase)-2.5))"
    for tap in HISTORY_TAPS:
        expressions[f"s{tap}"] = "{vdd}*u(v(sweep_phase)-1.5)"
        for unit in range(gen_slice.TAPN_UNITS):
            expressions[f"t{tap}_{unit}"] = f"{{vdd}}*(1-u(abs(v(sweep_tap)-{tap})-0.5))"
        expressions |= {f"d{tap}p": f"{{vdd}}*{decision}", f"d{tap}n": f"{{vdd}}*(1-{decision})"}
    return expressions


def code_sources(expressions):
    """Code and decision lines, each from a bench source behind a resistor, one source per expression."""
    sources, lines = {}, []
    for port, expression in expressions.items():
        if expression not in sources:
            sources[expression] = f"line_{len(sources)}"
            lines.append(f"b{sources[expression]} {sources[expression]} 0 v = {expression}")
        lines += [f"r_{port} {sources[expression]} {port} {CODE_RESISTANCE}", f"cw_{port} {port} 0 {WIRE}"]
    return lines


def summer_ports():
    ports = ["vdd", "0", "buf_p", "buf_n", "y_p", "y_n"]
    ports += [f"d{tap}{side}" for tap in range(1, 6) for side in "pn"]
    ports += [f"t1_{unit}" for unit in range(gen_slice.TAP1_UNITS)]
    for tap in HISTORY_TAPS:
        ports += [f"s{tap}", *(f"t{tap}_{unit}" for unit in range(gen_slice.TAPN_UNITS))]
    return ports + ["vbn"]


def line_levels(codes, decision):
    """Level of every code and decision line of the summer."""
    levels = lane.enable_levels(codes)
    levels |= {f"s{tap}": int(code < 0) for tap, code in zip(HISTORY_TAPS, codes.taps)}
    for tap in range(1, 6):
        levels |= {f"d{tap}p": int(decision > 0), f"d{tap}n": int(decision < 0)}
    return levels


def circuit_lines():
    """Instances of the blocks: front end, one summer and the two slicers that load its output."""
    summer = gen_slice.wrap(["xsum", *summer_ports(), "rx_summer"])
    return ["xterm pad_p pad_n bin_p bin_n vcm cal vdd 0 rx_term",
            "xbias iref vbn vbp vdd 0 rx_bias",
            "xbuf bin_p bin_n buf_p buf_n vbn vdd 0 rx_buffer",
            summer,
            "xck clk cks vdd 0 clk_buf",
            "xsa_d y_p y_n 0 0 0 0 cks od_p od_n vdd 0 sa_slicer",
            "xsa_e y_p y_n 0 0 0 0 cks oe_p oe_n vdd 0 sa_slicer"]


def bench_lines():
    """Supply, reference, cal, a stopped clock and the wire capacitors of the bench nets.

    The slicers rest in reset with their clock low and their tails off, so their input pairs load the summer
    with their gates alone, and their trim and level pairs are tied off.
    """
    lines = ["vsup vdd 0 {vdd}",
             "iiref 0 iref 50u",
             "ciref iref 0 {1p*cscale}",
             "vcal cal_src 0 0",
             f"rcal cal_src cal {CODE_RESISTANCE}",
             "vclk clk_src 0 0",
             "rclk clk_src clk 50"]
    nets = ["pad_p", "pad_n", "cal", "clk", "cks", "bin_p", "bin_n", "vcm", "vbn", "vbp", "buf_p", "buf_n",
            "y_p", "y_n", "od_p", "od_n", "oe_p", "oe_n"]
    return lines + [f"cw_{net} {net} 0 {WIRE}" for net in nets]


def deck(corner, folder, name, elements, control, netlist=False):
    lines = [f"* COAST summer {name} at {corner.name}",
             f'.include "{corner.header}"',
             *([f'.include "{corner.netlist}"'] if netlist else []),
             *elements,
             ".options klu abstol=1e-10 vntol=1e-5",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             *control,
             ".endc",
             ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# Mismatch seeds

def seed_deck(corner, seed):
    """One mismatch sample: tap 1 at every code and taps 2 to 5 at +-15, each at both decisions.

    The code lines follow swept nodes through bench sources, so each of the two DC sweeps starts a point from
    the solution of the last one. An operating point from scratch after each alterparam or alter costs about
    250 Newton iterations on this deck, and 144 of them would not fit the bench's CPU time. The codes run
    downwards because a unit that turns off converges in far fewer iterations than one that turns on.
    """
    folder = corner.folder / f"seed_{seed:02d}"
    folder.mkdir(exist_ok=True)
    flat = mismatch.flatten(corner.netlist.read_text(), circuit_lines(), seed)
    elements = [*flat, *bench_lines(), *code_sources(sweep_expressions()),
                "vcode sweep_code 0 0", "vdecision sweep_decision 0 0", "vtap sweep_tap 0 0",
                "vphase sweep_phase 0 0"]
    control = [f"dc vcode {TAP1_CODES[-1]} 0 -1 vdecision 0 1 1",
               "let y = v(y_p) - v(y_n)",
               "wrdata tap1.txt y v(sweep_code) v(sweep_decision)",
               f"dc vphase 0 3 1 vtap {HISTORY_TAPS[0]} {HISTORY_TAPS[-1]} 1",
               "let y = v(y_p) - v(y_n)",
               "wrdata history.txt y v(sweep_phase) v(sweep_tap)"]
    return deck(corner, folder, "seed", elements, control)


def seed_figures(folder):
    """Tap-1 figures and history spans of one seed from its two sweep files."""
    tap1 = read_sweep(folder / "tap1.txt", ["y", "v(sweep_code)", "v(sweep_decision)"], 2 * len(TAP1_CODES))
    plus, minus = decision_split(tap1["y"], tap1["v(sweep_decision)"], tap1["v(sweep_code)"], TAP1_CODES)
    figures = tap1_figures(tap_weight(plus, minus))
    history = read_sweep(folder / "history.txt", ["y", "v(sweep_phase)", "v(sweep_tap)"], 4 * len(HISTORY_TAPS))
    spans = history_spans(history["y"], history["v(sweep_phase)"], history["v(sweep_tap)"])
    return figures | {f"tap{tap}_span": span for tap, span in spans.items()}


def run_seed(corner, seed):
    path = seed_deck(corner, seed)
    ngspice.run(path, quiet=True)
    figures = seed_figures(path.parent)
    print(f"summer: seed {seed:2d} tap-1 span {figures['span'] * 1e3:.2f} mV, steps {figures['least_step'] * 1e3:.2f} "
          f"to {figures['step'] * 1e3:.2f} mV, history spans "
          + " ".join(f"{figures[f'tap{tap}_span'] * 1e3:.2f}" for tap in HISTORY_TAPS) + " mV", flush=True)
    return figures


# Compression after a run of ones

def ones_level():
    """Open-circuit differential level of the transmitter after a long run of ones."""
    return tx.SWING_OPEN / 2 * tx.fir([1, 1, 1])[1]


def fixed_expressions(codes, switch):
    """Line levels of codes applied while v(switch) is 1 (0 otherwise), every decision at +1."""
    levels = line_levels(codes, 1)
    expressions = {port: f"{{vdd}}*v({switch})" if level else "0" for port, level in levels.items()
                   if not port.startswith("d")}
    for tap in range(1, 6):
        expressions |= {f"d{tap}p": "{vdd}", f"d{tap}n": "0"}
    return expressions


def compression_deck(corner, level):
    """Transmitter, channel and pads at DC on the front end and summer, without mismatch."""
    vcm = tx.receiver_vcm(corner.vdd)
    step = level / COMPRESSION_POINTS
    elements = [*circuit_lines(), *bench_lines(), *code_sources(fixed_expressions(TRAINED, "sweep_trained")),
                f'.include "{lane.ROOT}/channel/channel.sp"',
                "vdiff diff 0 0",
                "vtrained sweep_trained 0 0",
                f"btx_p tx_src_p 0 v = {vcm:.5f} + v(diff)/2",
                f"btx_n tx_src_n 0 v = {vcm:.5f} - v(diff)/2",
                "rtx_p tx_src_p ch_p 50",
                "rtx_n tx_src_n ch_n 50",
                "ctx_p ch_p 0 {200f*cscale}",
                "ctx_n ch_n 0 {200f*cscale}",
                "xchannel ch_p ch_n pad_p pad_n channel",
                "cpad_p pad_p 0 {200f*cscale}",
                "cpad_n pad_n 0 {200f*cscale}",
                f"cw_ch_p ch_p 0 {WIRE}",
                f"cw_ch_n ch_n 0 {WIRE}"]
    control = [f"dc vdiff {-level - step / 2:.6f} {level + step / 2:.6f} {step:.6f} vtrained 0 1 1",
               "let y = v(y_p) - v(y_n)",
               "wrdata compression.txt y v(diff) v(sweep_trained)"]
    return deck(corner, corner.folder, "compression", elements, control, netlist=True)


def compression_figures(path, level):
    """Summer output after a run of ones with the trained codes, and the compression with taps at 0."""
    rows = 2 * (2 * COMPRESSION_POINTS + 2)
    found = read_sweep(path, ["y", "v(diff)", "v(sweep_trained)"], rows)
    figures = {}
    for trained in (0, 1):
        picked = np.abs(found["v(sweep_trained)"] - trained) < 0.25
        source, output = found["v(diff)"][picked], found["y"][picked]
        if trained:
            figures["ones_run"] = float(np.interp(level, source, output))
        else:
            figures["compression_db"] = compression_db(source, output, level)
    return figures


def main():
    corner = lane.Corner.from_environment()
    print(f"summer: corner {corner.name}, vdd {corner.vdd} V, folder {corner.folder}", flush=True)

    # Run the seeds, two ngspice processes at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(SEEDS, pool.map(lambda seed: run_seed(corner, seed), SEEDS)))

    # Run the compression deck without mismatch
    level = ones_level()
    path = compression_deck(corner, level)
    ngspice.run(path, quiet=True)
    compression = compression_figures(corner.folder / "compression.txt", level)
    print(f"summer: transmitter at {level * 1e3:.1f} mV open circuit after a run of ones; trained codes tap 1 "
          f"{TRAINED.tap1}, taps 2-5 {list(TRAINED.taps)}", flush=True)

    # Pick the worst seed of every figure
    rows = [("tap1_span_mv", "span", min), ("tap1_step_mv", "step", max)]
    rows += [(f"tap{tap}_span_mv", f"tap{tap}_span", min) for tap in HISTORY_TAPS]
    worst_found = {}
    for name, key, pick in rows:
        worst_found[name] = worst({seed: figures[key] for seed, figures in results.items()}, pick)
    least_step, least_seed = worst({seed: figures["least_step"] for seed, figures in results.items()}, min)
    mean_step = float(np.mean([figures["mean_step"] for figures in results.values()]))
    for name, (value, seed) in worst_found.items():
        print(f"summer: {name} worst at seed {seed}", flush=True)
    print(f"summer: least tap-1 step {least_step * 1e3:.3f} mV at seed {least_seed}, mean step "
          f"{mean_step * 1e3:.3f} mV over {len(results)} seeds", flush=True)

    total, simulators = ngspice.cpu_seconds()
    print(f"summer: {total:.0f} CPU seconds in all, {simulators:.0f} of them in ngspice", flush=True)
    for name, (value, _) in worst_found.items():
        print(f"{name} = {value * 1e3:.3f}")
    print(f"ones_run_mv = {compression['ones_run'] * 1e3:.3f}")
    print(f"compression_db = {compression['compression_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
