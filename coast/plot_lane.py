"""Lane plots."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from coast import waveform

UI = 1 / 12e9


def eye_plot(folder, out):
    summary = json.loads((folder / "lane.json").read_text())
    names = ["v(xdut.ye_p)", "v(xdut.ye_n)", "v(xdut.yo_p)", "v(xdut.yo_n)", "v(xdut.ckp_s)", "v(xdut.ckn_s)"]
    time_axis, vectors = waveform.read_wrdata(folder / "lane.txt", names)
    vdd = summary["vdd"]
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)

    # Fold each stream's summer output around its own slicer clock edges
    for axis, stream, clock in ((axes[0], "e", "v(xdut.ckp_s)"), (axes[1], "o", "v(xdut.ckn_s)")):
        y = (vectors[f"v(xdut.y{stream}_p)"] - vectors[f"v(xdut.y{stream}_n)"]) * 1e3
        edges = waveform.crossings(time_axis, vectors[clock], vdd / 2, rising=True)
        edges = [edge for edge in edges if summary["window_start"] <= edge <= summary["window_stop"]]
        span = np.linspace(-UI, UI, 161)
        for edge in edges:
            inside = (edge + span > time_axis[0]) & (edge + span < time_axis[-1])
            axis.plot(span[inside] * 1e12, waveform.sample(time_axis, y, edge + span[inside]), color="tab:blue",
                      linewidth=0.4, alpha=0.35)
        samples = waveform.sample(time_axis, y, edges)
        axis.plot(np.zeros(len(samples)), samples, ".", color="tab:red", markersize=3)
        axis.axvline(0, color="gray", linewidth=0.6)
        axis.set_title(f"summer {stream.upper()} at its slicer clock")
        axis.set_xlabel("time from clock edge (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("differential output (mV)")
    figure.suptitle(f"Lane at {summary['corner']}, transistors, {summary['bits']} bits compared, "
                    f"eye {summary['eye_mv']:.0f} mV", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"plot_lane: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Eye plot of a lane run")
    parser.add_argument("folder", type=Path, help="run folder of the lane bench")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/lane_eye_tt_25c.png"))
    args = parser.parse_args()
    eye_plot(args.folder, args.out)


if __name__ == "__main__":
    main()
