"""ngspice batch runs."""

import re
import resource
import subprocess
from pathlib import Path

FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters|"
                   r"doAnalyses: .*failed|run simulation\(s\) aborted", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def problems(log_text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in log_text.splitlines() if FATAL.search(line)]


def run(deck, log=None, timeout_minutes=60, quiet=False):
    """Run a deck in its own folder and raise on any sign of a failed or aborted run."""
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    if not quiet:
        print(f"ngspice: running {deck.name}", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=timeout_minutes * 60)
    text = log.read_text(errors="replace")
    found = problems(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{deck.name}: exit {done.returncode}; {found[:3]}; see {log}")
    if not quiet:
        print(f"ngspice: {deck.name} finished", flush=True)
    return text


def cpu_seconds():
    """CPU seconds of this process and of its finished children, in all and in the children alone."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = children.ru_utime + children.ru_stime
    return own.ru_utime + own.ru_stime + spent, spent
