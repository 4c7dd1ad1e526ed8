"""Training trace of a model bench run"""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from coast import corner_model  # noqa: E402


def training_plot(summary, out):
    """Tap and level codes over the training run, and the eye of the temperature sweep."""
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
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plot_model: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Training trace of a model bench run")
    parser.add_argument("folder", type=Path, help="run folder of the model bench")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    training_plot(json.loads((args.folder / "model.json").read_text()), args.out)


if __name__ == "__main__":
    main()
