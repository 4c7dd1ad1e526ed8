"""Logic simulation in Icarus"""

import json
import os
import re
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from coast.ngspice import cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tb" / "logic"
TOP = "rx_logic"
BENCH_TOP = "logic_top"
TEST_MODULE = "test_logic"
PARAMETERS_VARIABLE = "COAST_LOGIC_PARAMETERS"
RESULT_VARIABLE = "COAST_LOGIC_RESULT"
CASES = ("case_good_channel", "case_untrained_first_windows", "case_calibration_out_of_reach",
         "case_silent_channel", "case_attenuated_channel", "case_window_timeout", "case_modes",
         "case_one_bit_per_update", "case_prbs_checker", "case_tap1_beyond_reach", "case_closed_eye",
         "case_closed_eye_default_windows", "case_late_lock", "case_late_lock_default_windows",
         "case_reset_defaults", "case_precursor_12mv", "case_precursor_16mv", "case_window_words_mid_run",
         "case_cal_vote_words_mid_run")
# Cases that fail on the present logic and stay in as listed misses, reported but not counted
MISSES = ()
# Bounds on wall time that only catch a hung simulator. Every case itself is bounded by word counts
BENCH_TIMEOUT = 1200
TRAIN_TIMEOUT = 1800
RESET_TIMEOUT = 300
SYNTH_TIMEOUT = 600


class LogicSimError(RuntimeError):
    pass


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.name == f"{TOP}.sv" for path in files):
        raise LogicSimError(f"{RTL}/{TOP}.sv not found")
    return files + [BENCH / f"{BENCH_TOP}.sv"]


def build(folder):
    """Compile the RTL for cocotb into folder/sim_build."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        get_runner("icarus").build(sources=sources(), hdl_toplevel=BENCH_TOP, build_dir=folder / "sim_build",
                                   timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    except (subprocess.CalledProcessError, FileNotFoundError, OSError) as error:
        raise LogicSimError(f"building {TOP} failed ({error}), see {folder / 'build.log'}") from error


def _child(folder, test_filter):
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()

    # The runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(BENCH), str(ROOT)]
    get_runner("icarus").test(test_module=TEST_MODULE, hdl_toplevel=BENCH_TOP, hdl_toplevel_lang="verilog",
                              build_dir=folder / "sim_build",
                              test_dir=folder, test_filter=test_filter, results_xml=str(folder / "results.xml"),
                              timescale=("1ps", "1ps"))


def simulate(folder, test_filter, environment=None, timeout=BENCH_TIMEOUT):
    """Run the cocotb tests that match test_filter. Returns {test: passed}.

    The run goes in a child process of its own session, so that a hung
    simulator can be stopped with everything it started.
    """
    folder = Path(folder).resolve()
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    log = folder / "sim.log"
    command = [sys.executable, "-m", "coast.logic_sim", "--simulate", str(folder), test_filter]
    child_environment = os.environ | {"PYTHONPATH": str(ROOT)} | dict(environment or {})

    # Keep the simulator's output in a log, because its summary lines look like figures
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, env=child_environment, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise LogicSimError(f"simulation of {test_filter} did not finish within {timeout} s, see {log}")
    if not results.is_file():
        raise LogicSimError(f"simulation of {test_filter} left no results (exit code {process.returncode}), "
                            f"see {log}")
    return read_results(results)


def read_results(path):
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicSimError(f"{path}: {error}") from error
    outcome = {}
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        outcome[case.get("name")] = not (failed or skipped)
    return outcome


def train(parameters, folder):
    """Calibrate and train rx_logic on the slice model, then track an optional schedule.

    parameters holds the slice model's (see SliceModel.from_parameters) and
    optionally registers (name to value), limit (words), trace_words, and
    schedule, a list of (word, cursors) pairs counted from the freeze, with
    track_words after the last. Returns the result dictionary: final codes,
    trims, state, fail cause, words to freeze, trace and the codes reached on
    each schedule point. Raises LogicSimError when the run fails to give one.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / "parameters.json"
    result_file = folder / "result.json"
    parameter_file.write_text(json.dumps(parameters, indent=1, default=_plain))
    result_file.unlink(missing_ok=True)

    build(folder)
    outcome = simulate(folder, r"\.train_from_parameters$", {PARAMETERS_VARIABLE: str(parameter_file),
                                                          RESULT_VARIABLE: str(result_file)}, TRAIN_TIMEOUT)
    if not outcome.get("train_from_parameters"):
        raise LogicSimError(f"training run failed, see the log under {folder}")
    if not result_file.is_file():
        raise LogicSimError(f"training run wrote no {result_file}")
    return json.loads(result_file.read_text())


def _plain(value):
    if hasattr(value, "tolist"):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} is not JSON serialisable")


def reset_test():
    """Run the Icarus reset test and return its count of unknown output bits."""
    try:
        run = subprocess.run(["make", "--no-print-directory", "reset-test"], cwd=ROOT, capture_output=True,
                             text=True, timeout=RESET_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicSimError(f"reset test could not run: {error}") from error
    for line in run.stdout.splitlines():
        if line.startswith("reset test:"):
            print(f"logic: {line}", flush=True)
    print(run.stderr, end="", file=sys.stderr, flush=True)
    found = re.findall(r"^reset_unknowns\s*=\s*(\d+)\s*$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1:
        raise LogicSimError(f"reset test exited with {run.returncode} and printed {len(found)} counts")
    return int(found[0])


def synthesis():
    """Lint and synthesise rx_logic with `make synth`; True when it runs clean."""
    try:
        run = subprocess.run(["make", "--no-print-directory", "synth"], cwd=ROOT, capture_output=True, text=True,
                             timeout=SYNTH_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicSimError(f"synthesis could not run: {error}") from error
    cells = re.findall(r"^synth: rx_logic cells = (\d+)\s*$", run.stdout, re.MULTILINE)
    if run.returncode == 0 and len(cells) == 1:
        print(f"logic: synthesis clean, {cells[0]} cells", flush=True)
        return True
    if re.search(r"command not found|No such file", run.stderr):
        raise LogicSimError(f"synthesis could not run: {run.stderr.strip()[-300:]}")
    print(f"logic: synthesis FAILED: {(run.stdout + run.stderr).strip()[-500:]}", flush=True)
    return False


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    print(f"logic: building {TOP} in {folder}", flush=True)
    broken = []
    failures = len(CASES)
    try:
        build(folder)
        print(f"logic: running {len(CASES)} cases and {len(MISSES)} listed miss, log in {folder / 'sim.log'}", flush=True)
        outcome = simulate(folder, r"\.case_")
        for line in (folder / "sim.log").read_text().splitlines():
            if f"cocotb.{BENCH_TOP}" in line and ", window " not in line:
                print(f"logic: {line.split(f'cocotb.{BENCH_TOP}', 1)[1].strip()}", flush=True)
        failures = 0
        for case in CASES:
            state = {True: "passed", False: "FAILED"}.get(outcome.get(case), "DID NOT RUN")
            failures += state != "passed"
            print(f"logic: {case} {state}", flush=True)
        for case in MISSES:
            state = {True: "passed, no longer a miss", False: "failed, a listed miss"}.get(outcome.get(case))
            if state is None:
                broken.append(f"listed miss {case} did not run")
            print(f"logic: {case} {state}", flush=True)
        unknown = sorted(set(outcome) - set(CASES) - set(MISSES))
        if unknown:
            broken.append(f"unlisted cases {unknown}")
        if any(case not in outcome for case in CASES):
            broken.append("cases missing from the results")
    except LogicSimError as error:
        broken.append(str(error))

    try:
        print("logic: running the synthesis check", flush=True)
        failures += 0 if synthesis() else 1
    except LogicSimError as error:
        broken.append(str(error))

    reset_unknowns = None
    try:
        print("logic: running the reset test", flush=True)
        reset_unknowns = reset_test()
    except LogicSimError as error:
        broken.append(str(error))

    print(f"logic: {cpu_seconds()[0]:.1f} CPU seconds in all", flush=True)
    print(f"failures = {failures}")
    if reset_unknowns is not None:
        print(f"reset_unknowns = {reset_unknowns}")
    for problem in broken:
        print(f"logic: could not run: {problem}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--simulate":
        _child(sys.argv[2], sys.argv[3])
    else:
        sys.exit(main())
