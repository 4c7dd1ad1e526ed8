"""OpenROAD flow of the logic"""

import json
import math
import os
import re
import shlex
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

from coast.ngspice import cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "asap7"
DESIGN = "rx_logic"
SLOW = "slow"
FAST = "fast"
# Run on two threads at most, because every added thread adds CPU time (detailed routing took 1244 CPU
# seconds on three threads and 1357 on four), and two end the flow well within the lanes' wall time
CORES = int(os.environ.get("COAST_FLOW_CORES") or min(2, os.cpu_count() or 1))
# Bound on wall time that only catches a hung tool, inside the bench's own time-out
FLOW_TIMEOUT = 5100
# Two decimals in the reports, so the stock worst and the corners' worst agree to a rounding
AGREEMENT_PS = 0.011
BEFORE_ROUTING = ("synth", "floorplan", "place", "cts")
ROUTING = ("route", "finish")
# Setup slack estimate after the clock tree and its repair below which the flow is not routed. On the RTL
# of e4a25b1 the estimate was +6.41 ps, and -624.90 ps under the layout fault, against routed slacks of
# +49.07 and -651.27 ps in CI, so the threshold sits about 200 ps from either.
EARLY_STOP_PS = -200.0


class FlowError(RuntimeError):
    pass


def stage_folders(work):
    """Reports and logs folders of one run."""
    tail = Path(PLATFORM) / DESIGN / "base"
    return Path(work) / "reports" / tail, Path(work) / "logs" / tail


def _text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: {error}") from error


def read_corner_slacks(path):
    """Worst slack of each corner and delay from 6_finish_corners.rpt, as {(corner, 'max' or 'min'): ps}.

    Each section starts with 'corner NAME max|min' and holds report_checks -format end,
    one endpoint for each path group; the worst of the groups is the section's slack.
    """
    slacks = {}
    section = None
    for line in _text(path).splitlines():
        header = re.fullmatch(r"corner (\S+) (max|min)", line.strip())
        if header:
            section = (header.group(1), header.group(2))
            if section in slacks:
                raise FlowError(f"{path}: section {section} appears twice")
            slacks[section] = []
            continue
        if section is None or not line.strip():
            continue
        slack = re.search(r"(\S+) \((MET|VIOLATED)\)\s*$", line)
        if slack:
            try:
                value = float(slack.group(1))
            except ValueError as error:
                raise FlowError(f"{path}: unreadable slack in '{line.strip()}'") from error
            if not math.isfinite(value) or (value < 0) != (slack.group(2) == "VIOLATED"):
                raise FlowError(f"{path}: slack and verdict disagree in '{line.strip()}'")
            slacks[section].append(value)
    for section, values in slacks.items():
        if not values:
            raise FlowError(f"{path}: no slack under 'corner {section[0]} {section[1]}'")
    return {section: min(values) for section, values in slacks.items()}


def read_synth_cells(path):
    """Cell count of the flow's own synthesis report (synth_stat.txt).

    The count must be stated once and agree with the sum of the rows of cell types below it.
    """
    lines = _text(path).splitlines()
    totals = [index for index, line in enumerate(lines) if re.fullmatch(r"\s*\d+(\s+\S+)?\s+cells\s*", line)]
    if len(totals) != 1:
        raise FlowError(f"{path}: {len(totals)} lines of cell count, not one")
    stated = int(lines[totals[0]].split()[0])
    listed = 0
    for line in lines[totals[0] + 1:]:
        if not line.strip():
            break
        row = re.fullmatch(r"\s*(\d+)\s+\S+\s+\w+\s*", line)
        if not row:
            raise FlowError(f"{path}: unparsed row of cell types '{line.strip()}'")
        listed += int(row.group(1))
    if stated <= 0 or listed != stated:
        raise FlowError(f"{path}: {stated} cells stated, {listed} in the rows of cell types")
    return stated


def cts_estimate(reports):
    """Setup slack estimate after the clock tree and its repair, in ps, from 4_cts_corners.rpt.

    Returns the slow corner's worst and the worst of each corner; both corners must be present.
    """
    path = Path(reports) / "4_cts_corners.rpt"
    corners = read_corner_slacks(path)
    found = {corner: corners.get((corner, "max")) for corner in (SLOW, FAST)}
    if None in found.values():
        raise FlowError(f"{path}: lacks setup at {SLOW} or {FAST}")
    return found[SLOW], found


def stops_early(estimate):
    """Whether the clock-tree stage's setup slack estimate is too far below 0 for routing to recover."""
    return estimate < EARLY_STOP_PS


def _sections(text):
    """Sections of an ORFS report, {title: [lines]}, each under a row of '=' and above a row of '-'."""
    sections = {}
    lines = text.splitlines()
    for index, line in enumerate(lines[:-2]):
        if line.startswith("=====") and lines[index + 2].startswith("-----"):
            body = []
            for following in lines[index + 3:]:
                if following.startswith("====="):
                    break
                body.append(following)
            sections.setdefault(lines[index + 1].strip(), []).append(body)
    return sections


def read_stock_worst(path, stage="finish"):
    """Worst slack over every corner from the stock final report, as {'max': ps, 'min': ps}.

    The max figure is report_worst_slack's, which must agree with the worst path that
    report_checks lists; the min figure is the worst path of report_checks -path_delay min.
    """
    sections = _sections(_text(path))
    worst = {}
    for delay in ("max", "min"):
        bodies = sections.get(f"{stage} report_checks -path_delay {delay}", [])
        if len(bodies) != 1:
            raise FlowError(f"{path}: {len(bodies)} sections '{stage} report_checks -path_delay {delay}'")
        paths = []
        for line in bodies[0]:
            found = re.fullmatch(r"\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*", line)
            if found:
                try:
                    value = float(found.group(1))
                except ValueError as error:
                    raise FlowError(f"{path}: unreadable slack in '{line.strip()}'") from error
                if not math.isfinite(value) or (value < 0) != (found.group(2) == "VIOLATED"):
                    raise FlowError(f"{path}: slack and verdict disagree in '{line.strip()}'")
                paths.append(value)
        if not paths:
            raise FlowError(f"{path}: no path under '{stage} report_checks -path_delay {delay}'")
        worst[delay] = min(paths)
    bodies = sections.get(f"{stage} report_worst_slack", [])
    found = re.findall(r"^worst slack max (\S+)\s*$", "\n".join(bodies[0]) if len(bodies) == 1 else "", re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{path}: no single 'worst slack max' under '{stage} report_worst_slack'")
    try:
        stated = float(found[0])
    except ValueError as error:
        raise FlowError(f"{path}: unreadable worst slack '{found[0]}'") from error
    if not abs(stated - worst["max"]) <= AGREEMENT_PS:
        raise FlowError(f"{path}: worst slack max {stated} ps differs from the worst path's {worst['max']} ps")
    return worst


def slacks(reports):
    """Setup slack at the slow corner and hold slack at the fast corner, in ps.

    The corners' report must agree with the stock report's worst of both corners.
    """
    corners = read_corner_slacks(Path(reports) / "6_finish_corners.rpt")
    stock = read_stock_worst(Path(reports) / "6_finish.rpt")
    for delay in ("max", "min"):
        found = [corners.get((corner, delay)) for corner in (SLOW, FAST)]
        if None in found:
            raise FlowError(f"{reports}: corner report lacks {delay} at {SLOW} or {FAST}")
        if abs(min(found) - stock[delay]) > AGREEMENT_PS:
            raise FlowError(f"{reports}: worst {delay} slack of the corners {min(found)} ps differs from "
                            f"the stock report's {stock[delay]} ps")
    return corners[(SLOW, "max")], corners[(FAST, "min")], corners


def read_route_violations(path):
    """Count of violations in the detailed router's final report (5_route_drc.rpt)."""
    text = _text(path)
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    stray = [line for line in text.splitlines() if line.strip() and not re.match(
        r"^\s*(violation type:|srcs:|bbox|congestion information|comment:)", line)]
    if stray:
        raise FlowError(f"{path}: unparsed line '{stray[0].strip()}'")
    return count


def read_route_metrics(path):
    """Router and antenna counts from the detailed routing stage's metrics (5_2_route.json)."""
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from error
    counts = {}
    for name, key in (("routing", "detailedroute__route__drc_errors"),
                      ("antenna", "detailedroute__antenna__violating__nets")):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: {key} is {value!r}, not a count")
        counts[name] = value
    return counts


def violations(reports, logs):
    """Routing and antenna violations of the routed layout, as {source: count}.

    The router's own report must agree with its metrics; it may be missing only when
    the metrics count no violation.
    """
    reports = Path(reports)
    metrics = read_route_metrics(Path(logs) / "5_2_route.json")
    report = reports / "5_route_drc.rpt"
    if report.exists():
        listed = read_route_violations(report)
        if listed != metrics["routing"]:
            raise FlowError(f"{report} lists {listed} violations, the router's metrics {metrics['routing']}")
    elif metrics["routing"]:
        raise FlowError(f"{report} is missing, and the router's metrics count {metrics['routing']} violations")
    return {
        "detailed routing": metrics["routing"],
        "antenna": metrics["antenna"],
    }


def step_cpu(logs):
    """CPU seconds of each step of a run, {log name: user + sys}, from the flow's own timing line in each log."""
    logs = Path(logs)
    found = {}
    for path in sorted(logs.glob("*.log")):
        lines = re.findall(r"^Elapsed time: \S+ CPU time: user (\S+) sys (\S+) ", _text(path), re.MULTILINE)
        if not lines:
            raise FlowError(f"{path}: no timing line")
        try:
            user, system = (float(value) for value in lines[-1])
        except ValueError as error:
            raise FlowError(f"{path}: unreadable timing line") from error
        if not (math.isfinite(user) and math.isfinite(system)) or min(user, system) < 0:
            raise FlowError(f"{path}: timing line gives {user} and {system} s")
        found[path.stem] = user + system
    if not found:
        raise FlowError(f"{logs}: no step logs")
    return found


def trial_settings(text):
    """Make variables of a trial run, from 'NAME=value ...' with shell quoting."""
    try:
        words = shlex.split(text or "")
    except ValueError as error:
        raise FlowError(f"flow settings '{text}': {error}") from error
    for word in words:
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*=.*", word, re.DOTALL):
            raise FlowError(f"flow setting '{word}' is not NAME=value")
    return words


def run_flow(work, cores, settings=(), stages=BEFORE_ROUTING + ROUTING, timeout=FLOW_TIMEOUT):
    """Run stages of flow/run.sh into work, echoing its progress lines.

    The script runs in a session of its own, so that a hung tool can be stopped with
    everything it started. A run from synthesis starts flow.log afresh, a later stage adds to it.
    """
    log = Path(work) / "flow.log"
    Path(work).mkdir(parents=True, exist_ok=True)
    with open(log, "w" if stages[0] == "synth" else "a") as output:
        process = subprocess.Popen([str(RUN_SCRIPT), str(work), str(cores), *stages, *settings], cwd=ROOT,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, start_new_session=True)

        def echo():
            for line in process.stdout:
                output.write(line)
                output.flush()
                if line.startswith("flow: "):
                    print(line, end="", flush=True)

        reader = threading.Thread(target=echo, daemon=True)
        reader.start()
        try:
            process.wait(timeout=max(timeout, 1))
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"flow did not finish within {FLOW_TIMEOUT} s, see {log}")
        finally:
            reader.join()
    if process.returncode != 0:
        raise FlowError(f"flow exited with {process.returncode}, see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    reports, logs = stage_folders(work)
    broken = []
    figures = {}
    estimate = None
    stopped = False
    start = time.monotonic()

    # Synthesise, place and build the clock tree
    try:
        settings = trial_settings(os.environ.get("COAST_FLOW_SETTINGS"))
        print(f"flow: running {DESIGN} through the OpenROAD flow in {work} on {CORES} cores"
              + (f" with {' '.join(settings)}" if settings else ""), flush=True)
        run_flow(work, CORES, settings, BEFORE_ROUTING)
    except (FlowError, OSError) as error:
        broken.append(str(error))

    # Read the cell count and the clock-tree stage's estimate
    if not broken:
        try:
            print(f"flow: {read_synth_cells(reports / 'synth_stat.txt')} cells after synthesis (synth_stat.txt)",
                  flush=True)
            estimate, estimates = cts_estimate(reports)
            for corner, value in estimates.items():
                print(f"flow: estimated setup slack at {corner} after the clock tree and its repair {value:.2f} ps "
                      "(4_cts_corners.rpt, placement parasitics)", flush=True)
            stopped = stops_early(estimate)
        except FlowError as error:
            broken.append(str(error))

    # Stop on a hopeless estimate, which alone stands for setup_slack_ps
    if not broken and stopped:
        print(f"flow: stopped before routing, because the estimated setup slack at {SLOW} after the clock tree, "
              f"{estimate:.2f} ps, is below {EARLY_STOP_PS:.0f} ps", flush=True)
        print("flow: setup_slack_ps below is the estimate from the clock-tree stage, not a routed slack, and "
              "hold_slack_ps and violations are not measured", flush=True)
        figures["setup_slack_ps"] = estimate

    # Route, finish and read the routed figures
    if not broken and not stopped:
        try:
            run_flow(work, CORES, settings, ROUTING, FLOW_TIMEOUT - (time.monotonic() - start))
        except (FlowError, OSError) as error:
            broken.append(str(error))
    if not broken and not stopped:
        try:
            setup, hold, corners = slacks(reports)
            for (corner, delay), value in sorted(corners.items()):
                print(f"flow: worst {'setup' if delay == 'max' else 'hold'} slack at {corner} {value:.2f} ps", flush=True)
            print(f"flow: setup slack at {SLOW} moved from {estimate:.2f} ps estimated after the clock tree to "
                  f"{setup:.2f} ps routed, a shift of {setup - estimate:+.2f} ps", flush=True)
            figures["setup_slack_ps"] = setup
            figures["hold_slack_ps"] = hold
        except FlowError as error:
            broken.append(str(error))
        try:
            counts = violations(reports, logs)
            for source, count in counts.items():
                print(f"flow: {source} violations {count}", flush=True)
            figures["violations"] = sum(counts.values())
        except FlowError as error:
            broken.append(str(error))

    if not broken:
        try:
            steps = step_cpu(logs)
            before = sum(value for name, value in steps.items() if name[:1] in "1234")
            print("flow: CPU seconds by step: " + ", ".join(f"{name} {value:.0f}" for name, value in steps.items())
                  + f"; {before:.0f} before routing, {sum(steps.values()):.0f} in all", flush=True)
        except FlowError as error:
            broken.append(str(error))
    print(f"flow: {cpu_seconds()[0]:.1f} CPU seconds in all", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:g}" if name == "violations" else f"{name} = {value:.2f}")
    for problem in broken:
        print(f"flow: could not run: {problem}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
