"""Lane plots."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from coast import eye, waveform

UI = 1 / 12e9


def eye_plot(folder, out, title=None):
    """Summer outputs folded at their slicer clocks, titled with the lane's eye; returns the title."""
    summary = json.loads((folder / "lane.json").read_text())
    names = ["v(xdut.ye_p)", "v(xdut.ye_n)", "v(xdut.yo_p)", "v(xdut.yo_n)", "v(xdut.ckp_s)", "v(xdut.ckn_s)"]
    time_axis, vectors = waveform.read_wrdata(folder / "lane.txt", names)
    vdd = summary["vdd"]
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)

    # Fold each stream's summer output around its own slicer clock edges
    for axis, stream, clock in ((axes[0], "e", "v(xdut.ckp_s)"), (axes[1], "o", "v(xdut.ckn_s)")):
        y = (vectors[f"v(xdut.y{stream}_p)"] - vectors[f"v(xdut.y{stream}_n)"]) * 1e3
        edges = waveform.crossings(time_axis, vectors[clock], vdd / 2, rising=True)
        edges = [edge for edge in edges if summary["window_start"] <= edge <= summary["window_stop"]]
        if not edges:
            raise waveform.WaveformError(f"{folder / 'lane.txt'}: no {clock} edge inside the lane's window")
        span = np.linspace(-UI, UI, 161)
        for edge in edges:
            inside = (edge + span > time_axis[0]) & (edge + span < time_axis[-1])
            axis.plot(span[inside] * 1e12, waveform.sample(time_axis, y, edge + span[inside]), color="tab:blue",
                      linewidth=0.4, alpha=0.35)
        samples = waveform.sample(time_axis, y, edges)
        axis.plot(np.zeros(len(samples)), samples, ".", color="tab:red", markersize=3)
        axis.axvline(0, color="gray", linewidth=0.6)
        axis.set_title(f"summer {stream.upper()} at its slicer clock", fontsize=9)
        axis.set_xlabel("time from clock edge (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("differential output (mV)")

    # Title with the eye that the lane bench printed
    text = (f"Lane at {summary['corner']}, transistors, {summary['bits']} bits compared, "
            f"eye {summary['eye_mv']:.1f} mV")
    if title:
        text = f"{title}\n{text}"
    figure.suptitle(text, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=72)
    plt.close(figure)
    print(f"plot_lane: wrote {out}")
    return text


def pulse_plot(folder, out, title=None):
    """Clock-stopped pulse of a lane run with its cursors at the lane's phase and the trained taps; returns
    the title."""
    data = np.loadtxt(folder / "pulse_response.txt", ndmin=2)
    if data.shape[1] != 2 or len(data) < 2:
        raise waveform.WaveformError(f"{folder / 'pulse_response.txt'}: two columns of time and volts needed")
    time_axis, pulse = data[:, 0], data[:, 1]
    summary = json.loads((folder / "lane.json").read_text())
    phase = summary["phase_ps"] * 1e-12
    weights = np.array(summary["weights_mv"]) * 1e-3
    cursors, main = eye.cursors_from_pulse(time_axis, pulse, UI, phase)
    instants = phase + UI * (np.arange(len(cursors)) - main)

    # Plot the pulse around its peak with the cursors and the trained tap weights
    figure, axis = plt.subplots(figsize=(7, 3.6))
    window = (time_axis > phase - 4 * UI) & (time_axis < phase + 12 * UI)
    axis.plot((time_axis[window] - phase) / UI, pulse[window] * 1e3, color="tab:blue", label="pulse response")
    shown = (instants > phase - 4 * UI) & (instants < phase + 12 * UI)
    axis.plot((instants[shown] - phase) / UI, cursors[shown] * 1e3, "o", color="tab:red", markersize=4,
              label="cursors at the lane's phase")
    axis.bar(np.arange(1, len(weights) + 1), weights * 1e3, width=0.25, color="tab:green", alpha=0.6,
             label="trained taps")
    axis.set_xlabel("time from the main cursor (UI)")
    axis.set_ylabel("summer output (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    text = (f"Transistor pulse response at {summary['corner']}, clocks stopped; "
            f"lane eye with these taps {summary['eye_mv']:.1f} mV")
    if title:
        text = f"{title}\n{text}"
    axis.set_title(text, fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)
    print(f"plot_lane: wrote {out}")
    return text


def main():
    parser = argparse.ArgumentParser(description="Plots of a lane run")
    parser.add_argument("folder", type=Path, help="run folder of the lane bench")
    parser.add_argument("--pulse", action="store_true", help="plot the pulse response instead of the eye")
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--run", help="title line naming the run")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args()
    if args.pulse:
        pulse_plot(args.folder, args.out or Path(f"doc/plots/pulse_{args.corner}.png"), args.run)
    else:
        eye_plot(args.folder, args.out or Path(f"doc/plots/lane_eye_{args.corner}.png"), args.run)


if __name__ == "__main__":
    main()
