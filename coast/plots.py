"""Plots of a sign-off run"""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from coast import corner_model, plot_lane, plot_model, stateye, waveform

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
import build_channel  # noqa: E402

PLOTS = ("channel_loss", "bathtub", "training", "lane_eye", "pulse", "logic_layout")
BENCHES = ("lane", "model", "channel", "flow")
LOSS_TOLERANCE_DB = 0.05
EYE_TOLERANCE_MV = 0.5
MARGIN_TOLERANCE_UI = 0.005
LOSS_LINE = re.compile(r"^loss_db = (.*)$", re.M)
SLICER_LINE = re.compile(r"^model: kickback (\S+) with (\S+) mV, tap 1 settled (\S+) at code \d+\s*$", re.M)
LAYOUT_SCRIPT = ROOT / "flow" / "plot_layout.py"
LAYOUT_GDS = Path("results") / "asap7" / "rx_logic" / "base" / "6_final.gds"


class PlotError(RuntimeError):
    pass


def bench_folder(run, bench, corner=None):
    """Folder of a bench's run at a corner, or the only one of a bench without corners."""
    benches = Path(run) / "spec" / bench
    if corner is None:
        found = sorted(path for path in benches.iterdir() if path.is_dir()) if benches.is_dir() else []
        if len(found) != 1:
            raise PlotError(f"{benches}: {len(found)} run folders of the {bench} bench, exactly one needed")
        return found[0]
    folder = benches / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run of the {bench} bench at {corner}")
    return folder


def need(folder, *names):
    missing = [str(name) for name in names if not (Path(folder) / name).is_file()]
    if missing:
        raise PlotError(f"{folder}: {', '.join(missing)} missing")


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None


def read_summary(path, keys, corner):
    """A bench's JSON summary holding keys, for the corner its folder names."""
    try:
        summary = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    if not isinstance(summary, dict):
        raise PlotError(f"{path}: not a JSON object")
    missing = [key for key in keys if key not in summary]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    if summary.get("corner") != corner:
        raise PlotError(f"{path}: corner {summary.get('corner')!r}, not {corner}")
    return summary


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text.strip()!r} is not a number") from None
    if not np.isfinite(value):
        raise PlotError(f"{where}: {text.strip()!r} is not finite")
    return value


def title(bench, corner, kind, run):
    return f"{bench.capitalize()} bench at {corner}, {kind}, {run}"


# Channel loss

def printed_loss(path):
    """The loss_db that a channel run printed, in dB."""
    found = LOSS_LINE.findall(read_text(path))
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} loss_db lines, exactly one needed")
    return number(found[0], path)


def check_losses(drawn, printed, tolerance=LOSS_TOLERANCE_DB):
    """Worst corner and difference of the drawn loss against the printed one, in dB; fails beyond
    tolerance or where a corner is on one side only."""
    unmatched = sorted(set(drawn) ^ set(printed))
    if unmatched or not drawn:
        raise PlotError(f"channel loss: corners drawn and run differ ({', '.join(unmatched) or 'none drawn'})")
    worst = max(drawn, key=lambda corner: abs(drawn[corner] - printed[corner]))
    difference = drawn[worst] - printed[worst]
    if not abs(difference) <= tolerance:
        raise PlotError(f"channel loss: {drawn[worst]:.3f} dB drawn at 6 GHz at {worst}, the run printed "
                        f"{printed[worst]:.3f} dB, more than {tolerance} dB apart")
    return worst, difference


def channel_plot(run, run_name):
    """Loss curves of build_channel.py, checked at 6 GHz against the channel bench at every corner."""
    printed = {}
    for corner in build_channel.CORNERS:
        folder = bench_folder(run, "channel", corner)
        need(folder, "run.log")
        printed[corner] = printed_loss(folder / "run.log")

    def draw(out):
        text = (f"Channel bench at every corner, {run_name}\ncurves of the channel model in "
                f"channel/build_channel.py, x the bench's ngspice loss at 6 GHz (within {LOSS_TOLERANCE_DB} dB)")
        drawn = build_channel.plot_loss(out, text, printed)
        worst, difference = check_losses(drawn, printed)
        print(f"plots: channel loss at 6 GHz within {abs(difference):.3f} dB of the run at every corner, "
              f"worst {worst}", flush=True)

    return draw


# Model bench

def slicer_effects(path):
    """Kickback, offset (V) and tap-1 settling that a model run printed."""
    found = SLICER_LINE.findall(read_text(path))
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} 'model: kickback' lines, exactly one needed")
    kickback, offset, settled = (number(text, path) for text in found[0])
    return SimpleNamespace(kickback=kickback, offset=offset * 1e-3, tap1_settled=settled)


def compression_table(path):
    """Source and output columns of the front end's DC sweep."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 50 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: no DC sweep of two finite columns")
    return data[:, 0], data[:, 1]


def model_eye(folder, summary):
    """Statistical eye of a model run from its saved pulse, trained weights, compression and slicer effects,
    with the bench's jitter, noise and BER."""
    try:
        pulse = stateye.read_pulse(folder / "pulse_response.txt")
    except waveform.WaveformError as error:
        raise PlotError(str(error)) from None
    model = corner_model.CornerModel(pulse_time=pulse[0], pulse=pulse[1], tap1_weights=None, tap_weights=None,
                                     levels=None, compression=compression_table(folder / "compression.txt"),
                                     slicer=slicer_effects(folder / "command.log"))
    try:
        weights = np.array(summary["weights_mv"], dtype=float) * 1e-3
    except (TypeError, ValueError):
        weights = np.array([])
    if weights.shape != (5,) or not np.all(np.isfinite(weights)):
        raise PlotError(f"{folder / 'model.json'}: weights_mv is not five finite numbers")
    try:
        return model.statistical_eye(weights)
    except waveform.WaveformError as error:
        raise PlotError(f"{folder}: {error}") from None


def check_model_eye(result, summary, tolerance=EYE_TOLERANCE_MV):
    """Fail unless the redrawn eye, margin and phase are those the model run recorded."""
    eye_mv = result.eye * 1e3
    if not abs(eye_mv - summary["eye_mv"]) <= tolerance:
        raise PlotError(f"bathtub: redrawn eye {eye_mv:.2f} mV, the run recorded {summary['eye_mv']:.2f} mV, "
                        f"more than {tolerance} mV apart")
    if not abs(result.margin - summary["margin_ui"]) <= MARGIN_TOLERANCE_UI:
        raise PlotError(f"bathtub: redrawn opening {result.margin:.4f} UI, the run recorded "
                        f"{summary['margin_ui']:.4f} UI")
    if not abs(result.phase * 1e12 - summary["phase_ps"]) <= stateye.STEP * 1e12 * 1.001:
        raise PlotError(f"bathtub: redrawn phase {result.phase * 1e12:.2f} ps, the run recorded "
                        f"{summary['phase_ps']:.2f} ps")
    return eye_mv - summary["eye_mv"]


def model_plots(run, corner, run_name):
    folder = bench_folder(run, "model", corner)
    need(folder, "model.json", "pulse_response.txt", "compression.txt", "command.log")
    summary = read_summary(folder / "model.json",
                           ("eye_mv", "margin_ui", "phase_ps", "weights_mv", "trace", "sweep", "train_us"), corner)
    heading = title("model", corner, "model", run_name)

    def draw_bathtub(out):
        result = model_eye(folder, summary)
        difference = check_model_eye(result, summary)
        print(f"plots: redrawn eye {result.eye * 1e3:.2f} mV, {difference:+.3f} mV from the run, opening "
              f"{result.margin:.4f} UI", flush=True)
        text = (f"{heading}\nstatistical eye redrawn from the run's pulse, weights, compression and slicer "
                f"effects; model.json eye {summary['eye_mv']:.1f} mV, {summary['margin_ui']:.3f} UI")
        plot_model.bathtub_plot(result, out, corner_model.BER, text)

    def draw_training(out):
        plot_model.training_plot(summary, out, heading)

    return draw_bathtub, draw_training


# Lane bench

def lane_plots(run, corner, run_name):
    folder = bench_folder(run, "lane", corner)
    need(folder, "lane.json", "lane.txt", "pulse_response.txt")
    read_summary(folder / "lane.json", ("eye_mv", "bits", "vdd", "window_start", "window_stop", "phase_ps",
                                        "weights_mv"), corner)
    heading = title("lane", corner, "transistors", run_name)

    def checked(plot):
        def draw(out):
            try:
                plot(folder, out, heading)
            except (waveform.WaveformError, ValueError) as error:
                raise PlotError(f"{folder}: {error}") from None
        return draw

    return checked(plot_lane.eye_plot), checked(plot_lane.pulse_plot)


# Flow bench

def layout_plot(run, run_name, klayout_python):
    folder = bench_folder(run, "flow")
    need(folder, LAYOUT_GDS, "rtl_state.txt")

    def draw(out):
        command = [klayout_python, str(LAYOUT_SCRIPT), str(folder), str(out), "--run", f"flow bench of {run_name}"]
        if subprocess.run(command).returncode != 0 or not Path(out).is_file():
            raise PlotError(f"flow/plot_layout.py drew nothing from {folder}")

    return draw


def plot_names(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"plots are {', '.join(PLOTS)}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coast.plots", description="Plots of doc/plots from a sign-off run")
    parser.add_argument("run_folder", type=Path, help="output folder of a whole sign-off run")
    parser.add_argument("--run", required=True, help="name of the run, for every title")
    parser.add_argument("--corner", default="tt_25c", help="corner of the lane and model plots")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    for bench in BENCHES:
        parser.add_argument(f"--{bench}-run", type=Path, help=f"output folder of another run holding the {bench} bench")
    parser.add_argument("--only", type=plot_names, default=list(PLOTS), help="comma-separated plots to draw")
    parser.add_argument("--klayout-python", default="python3", help="Python with the klayout module")
    arguments = parser.parse_args(argv)
    if not arguments.run.strip():
        parser.error("--run must name the run")
    runs = {bench: getattr(arguments, f"{bench}_run") or arguments.run_folder for bench in BENCHES}
    corner, name = arguments.corner, arguments.run

    # Find every input before drawing anything
    wanted = set(arguments.only)
    drawers, problems = {}, []
    steps = ((("lane_eye", "pulse"), lambda: lane_plots(runs["lane"], corner, name)),
             (("bathtub", "training"), lambda: model_plots(runs["model"], corner, name)),
             (("channel_loss",), lambda: (channel_plot(runs["channel"], name),)),
             (("logic_layout",), lambda: (layout_plot(runs["flow"], name, arguments.klayout_python),)))
    for plots, prepare in steps:
        if not wanted.intersection(plots):
            continue
        try:
            found = prepare()
        except PlotError as error:
            problems.append(str(error))
            continue
        drawers |= {plot: draw for plot, draw in zip(plots, found, strict=True) if plot in wanted}
    if problems:
        for problem in problems:
            print(f"plots: error: {problem}", file=sys.stderr)
        return 1

    # Draw into a scratch folder and move the plots in only when all are drawn and checked
    files = {"lane_eye": f"lane_eye_{corner}.png", "pulse": f"pulse_{corner}.png", "bathtub": f"bathtub_{corner}.png",
             "training": f"training_{corner}.png", "channel_loss": "channel_loss.png",
             "logic_layout": "logic_layout.png"}
    arguments.out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=arguments.out, prefix=".drawing-") as scratch:
        for plot in PLOTS:
            if plot not in drawers:
                continue
            print(f"plots: drawing {files[plot]}", flush=True)
            try:
                drawers[plot](Path(scratch) / files[plot])
            except PlotError as error:
                print(f"plots: error: {error}", file=sys.stderr)
                print(f"plots: nothing written to {arguments.out}", file=sys.stderr)
                return 1
        for plot in drawers:
            os.replace(Path(scratch) / files[plot], arguments.out / files[plot])
    print(f"plots: wrote {', '.join(files[plot] for plot in PLOTS if plot in drawers)} to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
