import shutil
from pathlib import Path

import pytest

from coast import flow_bench as bench

CASES = Path(__file__).parent / "cases"


def reports_folder(tmp_path, **files):
    """A reports folder holding the named case files under the flow's own names."""
    for name, case in files.items():
        shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def known_slacks(tmp_path):
    return reports_folder(tmp_path, **{"6_finish_corners.rpt": "flow_corners_known.rpt",
                                       "6_finish.rpt": "flow_finish_known.rpt"})


# Slack at each corner

def test_setup_is_the_slow_corner_and_hold_the_fast_one(tmp_path):
    print("known slacks: slow setup -12.50, fast hold 5.50")
    setup, hold, corners = bench.slacks(known_slacks(tmp_path))
    # A swap of setup and hold, of the corners or of the sign gives 5.50, 21.78, 250.20 or 12.50
    assert setup == pytest.approx(-12.50)
    assert hold == pytest.approx(5.50)
    assert corners[("slow", "min")] == pytest.approx(21.78)
    assert corners[("fast", "max")] == pytest.approx(250.20)


def test_worst_group_is_taken_in_either_order(tmp_path):
    text = (CASES / "flow_corners_known.rpt").read_text()
    # The fast hold section lists its worst group first, so reverse the groups of the slow setup section
    slow_max, rest = text.split("corner slow min\n", 1)
    header, *groups = slow_max.split("max_delay/setup group ")
    reordered = header + "".join("max_delay/setup group " + group for group in reversed(groups))
    path = tmp_path / "corners.rpt"
    path.write_text(reordered + "corner slow min\n" + rest)
    slacks = bench.read_corner_slacks(path)
    assert slacks[("slow", "max")] == pytest.approx(-12.50)
    assert slacks[("fast", "min")] == pytest.approx(5.50)


def test_stock_report_gives_the_worst_path_of_either_delay():
    worst = bench.read_stock_worst(CASES / "flow_finish_known.rpt")
    assert worst == {"max": pytest.approx(-12.50), "min": pytest.approx(5.50)}


@pytest.mark.parametrize("name", ["6_finish_corners.rpt", "6_finish.rpt"])
def test_missing_report_fails(tmp_path, name):
    folder = known_slacks(tmp_path)
    (folder / name).unlink()
    with pytest.raises(bench.FlowError):
        bench.slacks(folder)


@pytest.mark.parametrize("old, new", [
    ("-12.50 (VIOLATED)", "-12.5O (VIOLATED)"),
    ("-12.50 (VIOLATED)", "12.50 (VIOLATED)"),
    ("corner fast min\n", "corner fast max\n"),
    ("corner fast min\n", ""),
])
def test_garbled_corner_report_fails(tmp_path, old, new):
    folder = known_slacks(tmp_path)
    path = folder / "6_finish_corners.rpt"
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(bench.FlowError):
        bench.slacks(folder)


def test_corner_section_without_slack_fails(tmp_path):
    path = tmp_path / "corners.rpt"
    path.write_text((CASES / "flow_corners_known.rpt").read_text() + "corner typical max\nNo paths found.\n")
    with pytest.raises(bench.FlowError):
        bench.read_corner_slacks(path)


@pytest.mark.parametrize("old, new", [
    ("worst slack max -12.50", "worst slack max -11.50"),
    ("worst slack max -12.50", "worst slack max nan"),
    ("5.50   slack (MET)", "4.50   slack (MET)"),
    ("finish report_checks -path_delay min\n", "finish report_checks -path_delay mn\n"),
])
def test_stock_report_that_disagrees_or_is_garbled_fails(tmp_path, old, new):
    folder = known_slacks(tmp_path)
    path = folder / "6_finish.rpt"
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(bench.FlowError):
        bench.slacks(folder)


def test_truncated_stock_report_fails(tmp_path):
    folder = known_slacks(tmp_path)
    path = folder / "6_finish.rpt"
    text = path.read_text()
    path.write_text(text[:text.index("finish report_checks -path_delay max")])
    with pytest.raises(bench.FlowError):
        bench.slacks(folder)


# Estimate after the clock tree

def cts_reports(tmp_path, old=None, new=None):
    text = (CASES / "flow_cts_corners.rpt").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    (tmp_path / "4_cts_corners.rpt").write_text(text)
    return tmp_path


def test_cts_estimate_is_the_worst_setup_group_at_the_slow_corner(tmp_path):
    print("known estimate: slow setup -231.40, fast setup 310.55")
    estimate, corners = bench.cts_estimate(cts_reports(tmp_path))
    # The fast corner, the other sign or another group would give 310.55, 231.40, 659.68 or 964.45
    assert estimate == pytest.approx(-231.40)
    assert corners == {"slow": pytest.approx(-231.40), "fast": pytest.approx(310.55)}


def test_cts_estimate_takes_the_worst_group_in_either_order(tmp_path):
    text = (CASES / "flow_cts_corners.rpt").read_text()
    slow, fast = text.split("corner fast max\n")
    header, *groups = slow.split("max_delay/setup group ")
    reordered = header + "".join("max_delay/setup group " + group for group in reversed(groups))
    (tmp_path / "4_cts_corners.rpt").write_text(reordered + "corner fast max\n" + fast)
    estimate, corners = bench.cts_estimate(tmp_path)
    assert estimate == pytest.approx(-231.40)
    assert corners["fast"] == pytest.approx(310.55)


@pytest.mark.parametrize("slack, stops", [("-231.40", True), ("-200.01", True), ("-200.00", False),
                                          ("-168.60", False)])
def test_early_stop_below_the_threshold_only(tmp_path, slack, stops):
    reports = cts_reports(tmp_path, "-231.40 (VIOLATED)", f"{slack} (VIOLATED)")
    estimate, _ = bench.cts_estimate(reports)
    print(f"estimate {estimate:.2f} ps, stops {bench.stops_early(estimate)}")
    assert estimate == pytest.approx(float(slack))
    assert bench.stops_early(estimate) is stops


def test_threshold_is_negative_and_far_below_zero():
    assert bench.stops_early(-659.87)
    assert not bench.stops_early(6.41)
    assert not bench.stops_early(-20.0)


def test_missing_cts_report_fails(tmp_path):
    with pytest.raises(bench.FlowError):
        bench.cts_estimate(tmp_path)


@pytest.mark.parametrize("old, new", [
    ("-231.40 (VIOLATED)", "-231.4O (VIOLATED)"),
    ("-231.40 (VIOLATED)", "231.40 (VIOLATED)"),
    ("-231.40 (VIOLATED)", "nan (VIOLATED)"),
    ("corner fast max\n", ""),
    ("corner slow max\n", "corner slow min\n"),
    ("corner fast max\n", "corner slow max\n"),
])
def test_garbled_cts_report_fails(tmp_path, old, new):
    with pytest.raises(bench.FlowError):
        bench.cts_estimate(cts_reports(tmp_path, old, new))


def fake_flow(tmp_path, monkeypatch, slack):
    """The bench's main on a stand-in flow whose clock-tree stage estimates the given slow setup slack."""
    reports, logs = bench.stage_folders(tmp_path)
    ran = []

    def run_flow(work, cores, settings=(), stages=(), timeout=None):
        ran.append(tuple(stages))
        reports.mkdir(parents=True, exist_ok=True)
        logs.mkdir(parents=True, exist_ok=True)
        if stages[0] == "synth":
            shutil.copy(CASES / "flow_synth_stat.txt", reports / "synth_stat.txt")
            cts_reports(reports, "-231.40 (VIOLATED)", f"{slack} (VIOLATED)")
            step_log(logs, "4_1_cts", "Elapsed time: 0:31.12[h:]min:sec. CPU time: user 47.00 sys 5.70 (169%). x")
        else:
            known_slacks(reports)
            routed_reports(reports)
            shutil.copy(reports / "logs" / "5_2_route.json", logs / "5_2_route.json")
            step_log(logs, "5_2_route", "Elapsed time: 1:00.00[h:]min:sec. CPU time: user 60.00 sys 1.00 (99%). x")

    monkeypatch.setattr(bench, "run_flow", run_flow)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("COAST_FLOW_SETTINGS", raising=False)
    return ran


def test_hopeless_estimate_stops_before_routing_with_setup_alone(tmp_path, monkeypatch, capsys):
    ran = fake_flow(tmp_path, monkeypatch, "-659.87")
    assert bench.main() == 0
    printed = capsys.readouterr().out
    print(printed)
    assert ran == [bench.BEFORE_ROUTING]
    assert "setup_slack_ps = -659.87" in printed
    assert "estimate from the clock-tree stage" in printed
    assert "375 cells after synthesis" in printed
    assert "hold_slack_ps =" not in printed and "violations =" not in printed


def test_estimate_above_the_threshold_goes_on_and_logs_the_shift(tmp_path, monkeypatch, capsys):
    ran = fake_flow(tmp_path, monkeypatch, "-168.60")
    assert bench.main() == 0
    printed = capsys.readouterr().out
    print(printed)
    assert ran == [bench.BEFORE_ROUTING, bench.ROUTING]
    assert "from -168.60 ps estimated after the clock tree to -12.50 ps routed, a shift of +156.10 ps" in printed
    assert "setup_slack_ps = -12.50" in printed
    assert "hold_slack_ps = 5.50" in printed
    assert "violations = 3" in printed


def test_unreadable_estimate_stops_with_no_figure(tmp_path, monkeypatch, capsys):
    ran = fake_flow(tmp_path, monkeypatch, "-16S.60")
    assert bench.main() == 1
    assert ran == [bench.BEFORE_ROUTING]
    assert "_ps =" not in capsys.readouterr().out


# Cell count of synthesis

def test_synth_cells_is_the_stated_count():
    print("known count: 375 cells of four types")
    assert bench.read_synth_cells(CASES / "flow_synth_stat.txt") == 375


@pytest.mark.parametrize("old, new", [
    ("      375   41.573 cells", "      3T5   41.573 cells"),
    ("      375   41.573 cells", "      375   41.573 cell"),
    ("      375   41.573 cells", "      376   41.573 cells"),
    ("      193   13.156   INVx1_ASAP7_75t_R\n", ""),
    ("      193   13.156   INVx1_ASAP7_75t_R", "      193   13.156   INVx1 ASAP7"),
    ("       28        - ports", "       28 1.0 cells"),
])
def test_garbled_synth_report_fails(tmp_path, old, new):
    text = (CASES / "flow_synth_stat.txt").read_text()
    assert old in text
    path = tmp_path / "synth_stat.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(bench.FlowError):
        bench.read_synth_cells(path)


def test_missing_or_empty_synth_report_fails(tmp_path):
    with pytest.raises(bench.FlowError):
        bench.read_synth_cells(tmp_path / "synth_stat.txt")
    (tmp_path / "synth_stat.txt").write_text("")
    with pytest.raises(bench.FlowError):
        bench.read_synth_cells(tmp_path / "synth_stat.txt")


# Violations

def routed_reports(tmp_path):
    reports = reports_folder(tmp_path, **{"5_route_drc.rpt": "flow_route_drc.rpt"})
    logs = tmp_path / "logs"
    logs.mkdir()
    shutil.copy(CASES / "flow_route_metrics.json", logs / "5_2_route.json")
    return reports, logs


def test_violations_count_router_and_antenna_apart(tmp_path):
    print("known violations: 2 routing, 1 antenna")
    assert bench.violations(*routed_reports(tmp_path)) == {"detailed routing": 2, "antenna": 1}


def test_router_report_may_be_missing_only_at_zero(tmp_path):
    reports, logs = routed_reports(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(bench.FlowError):
        bench.violations(reports, logs)
    metrics = logs / "5_2_route.json"
    metrics.write_text(metrics.read_text().replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0'))
    assert bench.violations(reports, logs)["detailed routing"] == 0


def test_router_report_that_disagrees_with_its_metrics_fails(tmp_path):
    reports, logs = routed_reports(tmp_path)
    path = reports / "5_route_drc.rpt"
    path.write_text(path.read_text().split("violation type: EOL")[0])
    with pytest.raises(bench.FlowError):
        bench.violations(reports, logs)


@pytest.mark.parametrize("name, old, new", [
    ("5_route_drc.rpt", "violation type: EOL", "violation tpye: EOL"),
    ("logs/5_2_route.json", '"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": "1"'),
    ("logs/5_2_route.json", '"detailedroute__route__drc_errors": 2,', ""),
    ("logs/5_2_route.json", "}", ""),
])
def test_garbled_violation_report_fails(tmp_path, name, old, new):
    reports, logs = routed_reports(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(bench.FlowError):
        bench.violations(reports, logs)



def test_missing_router_metrics_fail(tmp_path):
    reports, logs = routed_reports(tmp_path)
    (logs / "5_2_route.json").unlink()
    with pytest.raises(bench.FlowError):
        bench.violations(reports, logs)


# CPU time of each step

def step_log(folder, name, tail):
    (folder / f"{name}.log").write_text(f"OpenROAD 26Q2\nread_db x.odb\n{tail}\n")


def test_step_cpu_adds_user_and_system_of_each_log(tmp_path):
    step_log(tmp_path, "5_2_route", "Elapsed time: 14:31.20[h:]min:sec. CPU time: user 4982.50 sys 78.60 (581%). "
             "Peak memory: 5443296KB.")
    step_log(tmp_path, "1_synth", "Elapsed time: 0:08.36[h:]min:sec. CPU time: user 8.04 sys 0.30 (99%). "
             "Peak memory: 316608KB.")
    (tmp_path / "5_2_route.json").write_text("{}")
    found = bench.step_cpu(tmp_path)
    assert list(found) == ["1_synth", "5_2_route"]
    assert found["1_synth"] == pytest.approx(8.34)
    assert found["5_2_route"] == pytest.approx(5061.1)


def test_step_cpu_takes_the_last_timing_line(tmp_path):
    step_log(tmp_path, "6_report", "Elapsed time: 0:01.00[h:]min:sec. CPU time: user 1.00 sys 0.00 (99%). x\n"
             "Elapsed time: 0:50.00[h:]min:sec. CPU time: user 90.00 sys 6.00 (190%). x")
    assert bench.step_cpu(tmp_path) == {"6_report": pytest.approx(96.0)}


@pytest.mark.parametrize("tail", ["", "Elapsed time: 0:08.36[h:]min:sec. CPU time: user eight sys 0.30 (99%). x",
                                  "Elapsed time: 0:08.36[h:]min:sec. CPU time: user -8.04 sys 0.30 (99%). x"])
def test_step_log_without_a_readable_timing_line_fails(tmp_path, tail):
    step_log(tmp_path, "1_synth", "Elapsed time: 0:08.36[h:]min:sec. CPU time: user 8.04 sys 0.30 (99%). x")
    step_log(tmp_path, "2_1_floorplan", tail)
    with pytest.raises(bench.FlowError):
        bench.step_cpu(tmp_path)


def test_step_cpu_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(bench.FlowError):
        bench.step_cpu(tmp_path)


# Trial settings

def test_trial_settings_keep_quoted_values_whole():
    assert bench.trial_settings("CORE_UTILIZATION=30 'DETAILED_ROUTE_ARGS=-no_pin_access -verbose 1'") == [
        "CORE_UTILIZATION=30", "DETAILED_ROUTE_ARGS=-no_pin_access -verbose 1"]
    assert bench.trial_settings(None) == []


@pytest.mark.parametrize("text", ["synth", "CORE_UTILIZATION=30 -j8", "'PLACE_DENSITY=0.5"])
def test_trial_settings_that_are_not_make_variables_fail(text):
    with pytest.raises(bench.FlowError):
        bench.trial_settings(text)
