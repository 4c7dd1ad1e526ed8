"""CPU seconds of the command benches of a sign-off run"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

CPU_LINE = re.compile(r"^(\w+): ([0-9]+(?:\.[0-9]+)?) CPU seconds in all\b")


class CpuReportError(RuntimeError):
    pass


def command_benches(config):
    """Names of the benches of a signoff config that run a command, and of those that run a deck."""
    try:
        text = Path(config).read_text()
        benches = tomllib.loads(text).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CpuReportError(f"{config}: {error}") from error
    commands = [bench["name"] for bench in benches if "command" in bench]
    decks = [bench["name"] for bench in benches if "command" not in bench]
    if not commands:
        raise CpuReportError(f"{config}: no bench runs a command")
    return commands, decks


def bench_seconds(log, bench):
    """CPU seconds from the last 'BENCH: N CPU seconds in all' line of a command log."""
    try:
        lines = Path(log).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CpuReportError(f"{log}: {error}") from error
    found = None
    for line in lines:
        match = CPU_LINE.match(line.strip())
        if match and match.group(1) == bench:
            found = float(match.group(2))
    if found is None:
        raise CpuReportError(f"{log}: no '{bench}: N CPU seconds in all' line")
    return found


def collect(output, commands):
    """{(run, bench): {where: seconds}} over the spec runs and every fault's run of one sign-off output."""
    output = Path(output)
    runs = [("spec", output / "spec")]
    runs += [(f"fault {folder.name}", folder / "run" / "spec")
             for folder in sorted((output / "faults").glob("*")) if folder.is_dir()]
    if not (output / "spec").is_dir():
        raise CpuReportError(f"{output}: no spec folder")

    table = {}
    for run, spec in runs:
        for bench in commands:
            for where in sorted((spec / bench).glob("*")):
                if where.is_dir():
                    table.setdefault((run, bench), {})[where.name] = bench_seconds(where / "command.log", bench)
    if not any(run == "spec" for run, _ in table):
        raise CpuReportError(f"{output}: no command bench ran")
    return table


def report(table, decks):
    """Printed lines: one a bench and run, then the sum."""
    lines = []
    total = 0.0
    for (run, bench), seconds in table.items():
        values = list(seconds.values())
        total += sum(values)
        lines.append(f"cpu: {run:<28} {bench:<8} {len(values):>2} runs, {min(values):7.0f} to {max(values):7.0f} "
                     f"CPU s a run, {sum(values):8.0f} in all")
    if decks:
        lines.append(f"cpu: deck benches not summed, their logs give no CPU time: {', '.join(decks)}")
    lines.append(f"cpu: command benches, faults included: {total:.0f} CPU s, {total / 60:.1f} CPU minutes")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="signoff run output folder, e.g. build/signoff/coast")
    parser.add_argument("--config", default="signoff/coast.toml")
    args = parser.parse_args(argv)
    try:
        commands, decks = command_benches(args.config)
        table = collect(args.output, commands)
    except CpuReportError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(table, decks)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
