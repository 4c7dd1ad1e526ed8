"""Model bench"""

import json
import os
import sys
import time

import numpy as np

from coast import blocks, corner_model, lane, ngspice, plot_model, stateye

SWEEP_STEP = 5
TRACK_WORDS = 2048


def pulse_at(pulses, grid, temperature):
    """Pulse at a temperature on a common time grid, linear between the simulated temperatures."""
    temperatures = sorted(pulses)
    table = np.array([np.interp(grid, *pulses[value]) for value in temperatures])
    return grid, np.array([np.interp(temperature, temperatures, column) for column in table.T])


def main():
    corner = lane.Corner.from_environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(temperature):
        raise SystemExit("model: SIGNOFF_TEMP not set; run it through signoff sim")
    print(f"model: corner {corner.name}, vdd {corner.vdd} V, {temperature:g} C, folder {corner.folder}", flush=True)
    started = time.time()

    # Block simulations at the corner's process, supply and passives
    pulses = blocks.pulses(corner)
    own = pulses.get(int(temperature)) if temperature in pulses else blocks.quiet_pulse(corner, "pulse_quiet")
    model = corner_model.CornerModel.measure(corner, pulse=own)
    np.savetxt(corner.folder / "pulse_response.txt", np.column_stack(own), header="time_s pulse_v")
    print(f"model: block simulations took {time.time() - started:.0f} s", flush=True)

    # Train the logic on the model at the corner's temperature, then judge the statistical eye
    phase = model.ideal_phase()
    result = model.train(phase, corner.folder / "train")
    weights = model.trained_weights(result)
    eye = model.statistical_eye(weights)
    train_us = result["words_to_freeze"] * corner_model.WORD_TIME * 1e6
    print(f"model: trained weights {np.round(weights * 1e3, 1).tolist()} mV, best phase "
          f"{eye.phase * 1e12:.1f} ps", flush=True)

    # Train at 0 C and track a sweep to 105 C at the trained clock phase
    temperatures = np.arange(0, 105 + SWEEP_STEP / 2, SWEEP_STEP)
    swept = [pulse_at(pulses, model.pulse_time, value) for value in temperatures]
    schedule = [[index * TRACK_WORDS, model.cursors(eye.phase, pulse)[0].tolist()] for index, pulse in enumerate(swept)]
    tracked = model.train(eye.phase, corner.folder / "track", schedule=schedule, pulse=swept[0])
    if len(tracked["schedule"]) != len(schedule):
        raise SystemExit(f"model: {len(tracked['schedule'])} of {len(schedule)} sweep points reached")
    frozen = model.trained_weights(tracked)
    sweep = []
    for value, pulse, point in zip(temperatures, swept, tracked["schedule"]):
        tracking = model.statistical_eye(model.trained_weights(point), phase=eye.phase, pulse=pulse, margin=False)
        fixed = model.statistical_eye(frozen, phase=eye.phase, pulse=pulse, margin=False)
        sweep.append({"temperature": float(value), "tracking_eye_mv": tracking.eye * 1e3,
                      "frozen_eye_mv": fixed.eye * 1e3, "tap1": point["tap1"],
                      "taps": [point[f"tap{tap}"] for tap in range(2, 6)], "dlev": point["dlev"]})
        print(f"model: {value:5.1f} C tracking eye {tracking.eye * 1e3:6.1f} mV, codes held from 0 C "
              f"{fixed.eye * 1e3:6.1f} mV, tap 1 {point['tap1']}", flush=True)
    tracking_eye = min(point["tracking_eye_mv"] for point in sweep)

    summary = {"corner": corner.name, "temperature": temperature, "phase_ps": eye.phase * 1e12,
               "eye_mv": eye.eye * 1e3, "margin_ui": eye.margin, "train_us": train_us,
               "tracking_eye_mv": tracking_eye, "weights_mv": (weights * 1e3).tolist(),
               "training": {key: result[key] for key in ("words_to_freeze", "me_best", "me_least", "agree_best",
                                                         "tap1", "tap2", "tap3", "tap4", "tap5", "dlev", "trim_de",
                                                         "trim_do", "trim_ee", "trim_eo")},
               "trace": result["trace"], "sweep": sweep,
               "level_step_mv": model.levels.level_step * 1e3, "trim_step_mv": model.levels.trim_step * 1e3,
               "trim_settle_pct": model.settling.residual * 100, "trim_tau_ns": model.settling.trim_tau * 1e9,
               "level_tau_ns": model.settling.level_tau * 1e9}
    (corner.folder / "model.json").write_text(json.dumps(summary, indent=1))
    stateye.plot(eye, corner.folder / "bathtub.png", corner_model.BER)
    plot_model.training_plot(summary, corner.folder / "training.png")

    print(f"model: {ngspice.cpu_seconds()[0]:.0f} CPU seconds in all", flush=True)
    print(f"eye_mv = {eye.eye * 1e3:.2f}")
    print(f"margin_ui = {eye.margin:.4f}")
    print(f"tracking_eye_mv = {tracking_eye:.2f}")
    print(f"train_us = {train_us:.2f}")
    print(f"trim_settle_pct = {model.settling.residual * 100:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
