"""Plots of a model bench run"""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from coast import corner_model  # noqa: E402


def training_plot(summary, out, title=None):
    """Tap and level codes over the training run, and the eye of the temperature sweep, under an optional
    title line."""
    trace = summary["trace"]
    if not trace:
        raise SystemExit("plot_model: the run holds no training trace")
    words = [point["word"] for point in trace]
    micro = [word * corner_model.WORD_TIME * 1e6 for word in words]
    figure, (codes, sweep) = plt.subplots(1, 2, figsize=(11, 4))
    for name in ("tap1", "tap2", "tap3", "tap4", "tap5", "dlev"):
        codes.step(micro, [point[name] for point in trace], where="post", label=name)
    codes.axvline(summary["train_us"], color="grey", linestyle="--", label="frozen")
    codes.set_xlabel("time from start (us)")
    codes.set_ylabel("code")
    codes.legend(fontsize=8, ncol=3)
    codes.grid(alpha=0.3)
    codes.set_title(f"RTL training on the model at {summary['corner']}", fontsize=10)

    temperatures = [point["temperature"] for point in summary["sweep"]]
    sweep.plot(temperatures, [point["tracking_eye_mv"] for point in summary["sweep"]], "o-", label="tracking")
    sweep.plot(temperatures, [point["frozen_eye_mv"] for point in summary["sweep"]], "s--",
               label="codes held from 0 C")
    sweep.axhline(50, color="grey", linestyle=":", label="limit")
    sweep.set_xlabel("temperature (C)")
    sweep.set_ylabel("statistical eye at 1e-12 (mV)")
    sweep.legend(fontsize=8)
    sweep.grid(alpha=0.3)
    sweep.set_title("temperature sweep at the trained clock phase", fontsize=10)
    if title:
        figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"plot_model: wrote {out}")


def bathtub_plot(result, out, ber, title):
    """BER contours over one UI and the bathtub at 0 V of a statistical eye, under a title of one or more
    lines."""
    logs = np.log10(np.maximum(result.ber, 1e-30))

    # Keep the thresholds where the map is not saturated
    useful = np.flatnonzero((logs < -0.4).any(axis=0) & (logs > -30).any(axis=0))
    columns = slice(max(useful[0] - 20, 0), useful[-1] + 21) if len(useful) else slice(None)
    figure, (contours, tub) = plt.subplots(1, 2, figsize=(11, 4.8))
    phase_ps = (result.phases - result.peak) * 1e12
    volts_mv = result.volts[columns] * 1e3
    drawn = contours.contourf(phase_ps, volts_mv, logs[:, columns].T,
                              levels=np.concatenate(([-30], np.arange(-18, 0, 3), [0])), cmap="viridis")
    contours.contour(phase_ps, volts_mv, logs[:, columns].T, levels=[np.log10(ber)], colors="white",
                     linewidths=1.2)
    figure.colorbar(drawn, ax=contours, label="log10 BER")
    contours.set_xlabel("phase from pulse peak (ps)")
    contours.set_ylabel("threshold (mV)")
    contours.set_title(f"eye {result.eye * 1e3:.1f} mV at {(result.phase - result.peak) * 1e12:+.2f} ps",
                       fontsize=10)

    # Draw the bathtub at 0 V
    tub.plot((result.tub_phases - result.peak) * 1e12, np.log10(np.maximum(result.bathtub, 1e-30)))
    tub.axhline(np.log10(ber), color="grey", linestyle="--")
    tub.set_ylim(-20, 0)
    tub.set_xlabel("phase from pulse peak (ps)")
    tub.set_ylabel("log10 BER at 0 V")
    tub.set_title(f"bathtub, opening {result.margin:.3f} UI", fontsize=10)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)
    print(f"plot_model: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Training trace of a model bench run")
    parser.add_argument("folder", type=Path, help="run folder of the model bench")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--run", help="title line naming the run")
    args = parser.parse_args()
    training_plot(json.loads((args.folder / "model.json").read_text()), args.out, args.run)


if __name__ == "__main__":
    main()
