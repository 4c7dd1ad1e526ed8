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
