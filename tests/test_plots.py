"""Plots of a sign-off run"""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from coast import plot_lane, plots, stateye

CASES = Path(__file__).parent / "cases"
UI = 1 / 12e9
SLICER = "model: kickback {kickback} with {offset} mV, tap 1 settled {settled} at code 19\n"
TAPS_MV = [45.0, 20.0, 10.0, 5.5, 3.0]


def write_channel(run, shift=None):
    """Channel runs printing the loss function's own 6 GHz values, one corner moved by shift (corner, dB)."""
    for corner, (rscale, cscale) in plots.build_channel.CORNERS.items():
        value = plots.build_channel.loss_db(plots.build_channel.LOSS_FREQUENCY, cscale, rscale)
        if shift and shift[0] == corner:
            value += shift[1]
        folder = run / "spec" / "channel" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"No. of Data Rows : 1\nloss_db = {value:.4f}\nNote: done\n")


def write_model(folder, kickback=0.0, recorded=None):
    """A model run on the synthetic pulse with a straight compression table."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "stateye_pulse_tt.txt", folder / "pulse_response.txt")
    sweep = np.arange(-0.8, 0.8001, 0.005)
    np.savetxt(folder / "compression.txt", np.column_stack((sweep, sweep)), header="v-sweep v(c0_p)-v(c0_n)",
               comments=" ")
    (folder / "command.log").write_text("model: block simulations took 1 s\n"
                                        + SLICER.format(kickback=f"{kickback:.4f}", offset="0.00", settled="1.000"))
    summary = {"corner": folder.name, "weights_mv": TAPS_MV, "train_us": 13.8,
               "trace": [{"word": word, "tap1": word // 64, "tap2": 8, "tap3": 7, "tap4": 4, "tap5": 2, "dlev": 38}
                         for word in range(0, 1024, 64)],
               "sweep": [{"temperature": value, "tracking_eye_mv": 80.0, "frozen_eye_mv": 60.0}
                         for value in (0.0, 50.0, 105.0)]}
    summary |= recorded or {"eye_mv": 0.0, "margin_ui": 0.0, "phase_ps": 0.0}
    (folder / "model.json").write_text(json.dumps(summary))
    return summary


def write_lane(folder, eye_mv=158.4):
    """Summer outputs of a 1010 pattern at +-80 mV and the two slicer clocks at 6 GHz."""
    folder.mkdir(parents=True, exist_ok=True)
    time_axis = np.arange(0, 4e-9, 2e-12)
    clock = np.where(np.mod(time_axis, 2 * UI) < UI, 0.7, 0.0)
    data = 0.08 * np.sign(np.sin(np.pi * time_axis / (2 * UI)) + 1e-9)
    columns = [time_axis, 0.45 + data / 2, 0.45 - data / 2, 0.45 - data / 2, 0.45 + data / 2, clock, 0.7 - clock]
    names = "time v(xdut.ye_p) v(xdut.ye_n) v(xdut.yo_p) v(xdut.yo_n) v(xdut.ckp_s) v(xdut.ckn_s)"
    np.savetxt(folder / "lane.txt", np.column_stack(columns), header=names, comments="")
    pulse_time, pulse = stateye.read_pulse(CASES / "stateye_pulse_tt.txt")
    np.savetxt(folder / "pulse_response.txt", np.column_stack((pulse_time, pulse)), header="time_s pulse_v")
    summary = {"corner": folder.name, "vdd": 0.7, "bits": 278, "eye_mv": eye_mv, "phase_ps": 833.3,
               "weights_mv": TAPS_MV, "window_start": 0.5e-9, "window_stop": 3.5e-9}
    (folder / "lane.json").write_text(json.dumps(summary))


@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    """Eye, margin and phase of the synthetic model run, as its bench would record them."""
    folder = tmp_path_factory.mktemp("model") / "tt_25c"
    summary = write_model(folder)
    result = plots.model_eye(folder, summary)
    return {"eye_mv": result.eye * 1e3, "margin_ui": result.margin, "phase_ps": result.phase * 1e12}


def whole_run(tmp_path, recorded):
    run = tmp_path / "run"
    write_lane(run / "spec" / "lane" / "tt_25c")
    write_model(run / "spec" / "model" / "tt_25c", recorded=recorded)
    write_channel(run)
    return run


def draw(run, out, *extra):
    return plots.main([str(run), "--run", "a test run", "--out", str(out),
                       "--only", "lane_eye,pulse,bathtub,training,channel_loss", *extra])


def test_missing_bench_folder_is_named(tmp_path):
    print("looking for a model run that is not there")
    with pytest.raises(plots.PlotError, match=r"spec/model/tt_25c: no run of the model bench"):
        plots.bench_folder(tmp_path, "model", "tt_25c")


def test_bench_without_corners_needs_one_folder(tmp_path):
    print("one, then two folders of the flow bench")
    (tmp_path / "spec" / "flow" / "tt_25c").mkdir(parents=True)
    assert plots.bench_folder(tmp_path, "flow").name == "tt_25c"
    (tmp_path / "spec" / "flow" / "other").mkdir()
    with pytest.raises(plots.PlotError, match="2 run folders"):
        plots.bench_folder(tmp_path, "flow")


def test_printed_loss(tmp_path):
    print("reading loss_db from good, missing, doubled and garbled logs")
    path = tmp_path / "run.log"
    path.write_text("Circuit: * run\nloss_db = 16.7695\nNote: done\n")
    assert plots.printed_loss(path) == pytest.approx(16.7695)
    for text, message in (("Note: done\n", "0 loss_db"), ("loss_db = 16.7\nloss_db = 16.8\n", "2 loss_db"),
                          ("loss_db = 16,77\n", "not a number"), ("loss_db = nan\n", "not finite")):
        path.write_text(text)
        with pytest.raises(plots.PlotError, match=message):
            plots.printed_loss(path)
    with pytest.raises(plots.PlotError, match="No such file"):
        plots.printed_loss(tmp_path / "absent.log")


def test_check_losses_takes_the_worst_corner_either_way():
    print("checking drawn losses against printed ones")
    printed = {"tt_25c": 16.77, "ff_0c": 16.26}
    assert plots.check_losses({"tt_25c": 16.81, "ff_0c": 16.25}, printed) == ("tt_25c", pytest.approx(0.04))
    assert plots.check_losses({"tt_25c": 16.76, "ff_0c": 16.22}, printed) == ("ff_0c", pytest.approx(-0.04))
    for drawn in ({"tt_25c": 16.83, "ff_0c": 16.26}, {"tt_25c": 16.77, "ff_0c": 16.20}):
        with pytest.raises(plots.PlotError, match="more than 0.05 dB"):
            plots.check_losses(drawn, printed)
    with pytest.raises(plots.PlotError, match="ff_0c"):
        plots.check_losses({"tt_25c": 16.77}, printed)


def test_slicer_effects_from_the_log(tmp_path):
    print("reading kickback, offset and tap-1 settling")
    path = tmp_path / "command.log"
    path.write_text("model: level step 1 mV\n" + SLICER.format(kickback="0.0123", offset="-0.45", settled="0.987"))
    effects = plots.slicer_effects(path)
    assert (effects.kickback, effects.offset, effects.tap1_settled) == pytest.approx((0.0123, -0.45e-3, 0.987))
    for text, message in (("model: done\n", "0 'model: kickback'"),
                          (SLICER.format(kickback="0.01x", offset="0", settled="1"), "not a number")):
        path.write_text(text)
        with pytest.raises(plots.PlotError, match=message):
            plots.slicer_effects(path)


def test_garbled_compression_table_fails(tmp_path):
    print("reading a compression table with a word in it, then a short one")
    path = tmp_path / "compression.txt"
    path.write_text("v-sweep out\n" + "0.1 0.05\n" * 60 + "0.2 high\n")
    with pytest.raises(plots.PlotError, match="compression.txt"):
        plots.compression_table(path)
    path.write_text("v-sweep out\n" + "0.1 0.05\n" * 10)
    with pytest.raises(plots.PlotError, match="no DC sweep"):
        plots.compression_table(path)


def test_model_eye_with_a_straight_table_is_the_linear_eye(tmp_path, recorded):
    print("redrawing the eye of a straight compression table, then with 10% kickback")
    time_axis, pulse = stateye.read_pulse(CASES / "stateye_pulse_tt.txt")
    linear = stateye.stat_eye(time_axis, pulse, taps=np.array(TAPS_MV) * 1e-3)
    assert recorded["eye_mv"] == pytest.approx(linear.eye * 1e3, abs=0.1)
    assert recorded["margin_ui"] == pytest.approx(linear.margin, abs=0.002)
    summary = write_model(tmp_path / "tt_25c", kickback=0.1)
    assert plots.model_eye(tmp_path / "tt_25c", summary).eye * 1e3 == pytest.approx(0.9 * recorded["eye_mv"], abs=0.1)


def test_model_eye_check(recorded):
    print("checking a redrawn eye against recorded ones above and below")
    result = type("Eye", (), {"eye": recorded["eye_mv"] * 1e-3, "margin": recorded["margin_ui"],
                              "phase": recorded["phase_ps"] * 1e-12})
    assert plots.check_model_eye(result, recorded) == pytest.approx(0.0)
    for shift in (0.6, -0.6):
        with pytest.raises(plots.PlotError, match="more than 0.5 mV"):
            plots.check_model_eye(result, recorded | {"eye_mv": recorded["eye_mv"] + shift})
    with pytest.raises(plots.PlotError, match="opening"):
        plots.check_model_eye(result, recorded | {"margin_ui": recorded["margin_ui"] - 0.01})
    with pytest.raises(plots.PlotError, match="phase"):
        plots.check_model_eye(result, recorded | {"phase_ps": recorded["phase_ps"] + 0.5})


def test_lane_titles_carry_the_lane_eye(tmp_path):
    print("drawing the lane eye and pulse of a synthetic lane")
    folder = tmp_path / "tt_25c"
    write_lane(folder, eye_mv=158.44)
    for plot in (plot_lane.eye_plot, plot_lane.pulse_plot):
        text = plot(folder, tmp_path / f"{plot.__name__}.png", "lane bench at tt_25c, transistors, a test run")
        assert "158.4 mV" in text and text.startswith("lane bench at tt_25c, transistors, a test run\n")
        assert (tmp_path / f"{plot.__name__}.png").stat().st_size > 1000


def test_every_plot_from_one_run(tmp_path, recorded):
    print("drawing every plot but the layout from a synthetic run")
    run = whole_run(tmp_path, recorded)
    assert draw(run, tmp_path / "plots") == 0
    written = sorted(path.name for path in (tmp_path / "plots").iterdir())
    assert written == ["bathtub_tt_25c.png", "channel_loss.png", "lane_eye_tt_25c.png", "pulse_tt_25c.png",
                       "training_tt_25c.png"]


@pytest.mark.parametrize("damage", ["lane file", "lane corner", "model folder", "model summary", "model weights",
                                    "channel corner", "channel loss", "model eye"])
def test_a_bad_input_writes_nothing(tmp_path, recorded, damage, capsys):
    print(f"drawing a run with a bad {damage}")
    run = whole_run(tmp_path, recorded)
    if damage == "lane file":
        (run / "spec" / "lane" / "tt_25c" / "lane.txt").unlink()
    elif damage == "lane corner":
        path = run / "spec" / "lane" / "tt_25c" / "lane.json"
        path.write_text(json.dumps(json.loads(path.read_text()) | {"corner": "ss_0c"}))
    elif damage == "model summary":
        (run / "spec" / "model" / "tt_25c" / "model.json").write_text('{"corner": "tt_25c", ')
    elif damage == "model weights":
        write_model(run / "spec" / "model" / "tt_25c", recorded=recorded | {"weights_mv": [45.0, "x", 10.0, 5.5, 3.0]})
    elif damage == "model folder":
        shutil.rmtree(run / "spec" / "model" / "tt_25c")
    elif damage == "channel corner":
        shutil.rmtree(run / "spec" / "channel" / "ss_0c")
    elif damage == "channel loss":
        shutil.rmtree(run / "spec" / "channel")
        write_channel(run, shift=("ff_105c", 0.08))
    else:
        write_model(run / "spec" / "model" / "tt_25c", recorded=recorded | {"eye_mv": recorded["eye_mv"] + 1.0})
    assert draw(run, tmp_path / "plots") == 1
    assert "plots: error:" in capsys.readouterr().err
    assert not list((tmp_path / "plots").glob("*.png")) and not list((tmp_path / "plots").glob(".drawing-*"))


def test_layout_needs_the_routed_result(tmp_path, capsys):
    print("asking for the layout of a flow run without its GDS")
    (tmp_path / "spec" / "flow" / "tt_25c").mkdir(parents=True)
    assert plots.main([str(tmp_path), "--run", "a test run", "--out", str(tmp_path / "plots"),
                       "--only", "logic_layout"]) == 1
    assert "6_final.gds" in capsys.readouterr().err
