"""Lane bench"""

import json
import sys
import time

import numpy as np

from coast import blocks, corner_model, eye, lane, ngspice, slicer_bench, waveform


def main():
    corner = lane.Corner.from_environment()
    print(f"lane: corner {corner.name}, vdd {corner.vdd} V, folder {corner.folder}", flush=True)

    # Block simulations for the model of this corner
    started = time.time()
    pulse = blocks.quiet_pulse(corner, "pulse")
    model = corner_model.CornerModel.measure(corner, pulse=pulse)
    clock_delay = lane.clock_run(corner)
    np.savetxt(corner.folder / "pulse_response.txt", np.column_stack(pulse), header="time_s pulse_v")
    print(f"lane: block simulations took {time.time() - started:.0f} s, pulse peak {pulse[1].max() * 1e3:.1f} mV, "
          f"clock path {clock_delay * 1e12:.1f} ps", flush=True)

    # Codes from the logic trained on the model, the clock at the model's best phase
    result = model.train(model.ideal_phase(), corner.folder / "train")
    codes = corner_model.lane_codes(result)
    weights = model.trained_weights(result)
    phase = model.statistical_eye(weights, margin=False).phase
    print(f"lane: codes tap1 {codes.tap1}, taps 2-5 {codes.taps}, level {codes.level}, trims {codes.trims}, "
          f"phase {phase * 1e12:.1f} ps", flush=True)

    # Trained tap level against the reach set at which the slicer bench judges the offset
    level, reach = model.tap_level(codes), model.tap_level(slicer_bench.REACH)
    print(f"lane: tap level {level * 1e3:.1f} mV, reach set ({slicer_bench.REACH.tap1}; "
          f"{', '.join(str(code) for code in slicer_bench.REACH.taps)}) {reach * 1e3:.1f} mV", flush=True)

    # Whole slice on transistors
    # Rerun from the front end's own operating point where the whole slice's fails to converge
    try:
        bits, start, time_axis, vectors = lane.run_lane(corner, codes, phase, clock_delay)
    except lane.OperatingPointError as error:
        initial = blocks.slice_initial_conditions(corner, codes, "xdut")
        print(f"lane: {error}, so the run starts from {len(initial)} node voltages of the front end's own",
              flush=True)
        bits, start, time_axis, vectors = lane.run_lane(corner, codes, phase, clock_delay, initial)
    received, edges = lane.words(time_axis, vectors, corner.vdd)
    shift, errors, compared = waveform.align(bits, received, max_shift=min(len(bits), len(received)) - 1)
    print(f"lane: {compared} bits compared at shift {shift}, {errors} errors", flush=True)
    if compared < lane.COMPARED_BITS:
        print(f"lane: only {compared} bits compared, {lane.COMPARED_BITS} needed", flush=True)
        return 1

    samples = lane.summer_samples(time_axis, vectors, corner.vdd, start, phase)
    window = [index for index in samples if lane.EYE_FIRST_BIT <= index < len(bits)]
    y = np.array([samples[index] for index in window])
    sent = np.array([bits[index] for index in window])
    eye_mv = waveform.eye_height(y, sent) * 1e3

    # Deterministic eye of the model over the same bits and codes
    cursors, main_index = eye.cursors_from_pulse(model.pulse_time, model.pulse, lane.UI, phase)
    deterministic = eye.dfe_eye(cursors, main_index, bits, weights, effects=model.effects())
    model_y = {deterministic.first + index: value for index, value in enumerate(deterministic.y)}
    kept = [index for index in window if index in model_y]
    model_mv = waveform.eye_height(np.array([model_y[index] for index in kept]),
                                   np.array([bits[index] for index in kept])) * 1e3
    model_error = abs(model_mv - eye_mv) / abs(eye_mv) * 100
    print(f"lane: model eye {model_mv:.1f} mV over {len(kept)} bits, transistors {eye_mv:.1f} mV over {len(window)}",
          flush=True)

    window_start, window_stop = edges[1], edges[-1]
    energy = waveform.energy_pj(time_axis, -vectors["i(vsup)"], corner.vdd, window_start, window_stop, lane.BIT_RATE)

    summary = {"corner": corner.name, "vdd": corner.vdd, "bits": compared, "errors": errors, "eye_mv": eye_mv,
               "model_eye_mv": model_mv, "energy_pj": energy, "phase_ps": phase * 1e12,
               "clock_delay_ps": clock_delay * 1e12, "tap1": codes.tap1, "taps": list(codes.taps), "level": codes.level,
               "trims": codes.trims, "weights_mv": (weights * 1e3).tolist(), "words_to_freeze": result["words_to_freeze"],
               "window_start": window_start, "window_stop": window_stop, "tap_level_mv": level * 1e3,
               "reach_level_mv": reach * 1e3}
    (corner.folder / "lane.json").write_text(json.dumps(summary, indent=1))

    total, simulators = ngspice.cpu_seconds()
    print(f"lane: {total:.0f} CPU seconds in all, {simulators:.0f} of them in ngspice and Icarus", flush=True)
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"eye_mv = {eye_mv:.2f}")
    print(f"energy_pj = {energy:.4f}")
    print(f"model_error_pct = {model_error:.2f}")
    print(f"reach_excess_mv = {(level - reach) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
