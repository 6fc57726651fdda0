#!/usr/bin/env python3
"""CPU time of each testbench run"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Commands end with the shell's times, whose second line holds the user and system time of its children.
TIMES = re.compile(r"(?m)^(\d+)m([\d.]+)s (\d+)m([\d.]+)s\s*$")
# Decks end with ngspice's rusage of their analyses.
ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = ([\d.eE+-]+)\s*$")


def command_seconds(text):
    """Children's user and system seconds from the two lines that the shell's times prints."""
    lines = TIMES.findall(text)
    if len(lines) < 2:
        raise ValueError("the log ends without the shell's times")
    minutes_user, user, minutes_system, system = lines[-1]
    return 60 * int(minutes_user) + float(user) + 60 * int(minutes_system) + float(system)


def deck_seconds(text):
    """Analysis time that ngspice printed, summed over its analyses."""
    found = ANALYSIS.findall(text)
    if not found:
        raise ValueError("the log holds no analysis time")
    return sum(float(value) for value in found)


def run_seconds(folder):
    """CPU seconds of one run folder of a testbench."""
    command, deck = folder / "command.log", folder / "run.log"
    if command.is_file():
        return command_seconds(command.read_text(errors="replace"))
    if deck.is_file():
        return deck_seconds(deck.read_text(errors="replace"))
    raise ValueError("no command.log or run.log")


def corner_of(name):
    """Corner of a run folder such as typ or fast_hot_sample_3."""
    return re.sub(r"_sample_\d+$", "", name)


def collect(run):
    """Seconds and run counts by (bench, corner) for one sign-off folder, and the folders that gave nothing.

    The reruns of a planted fault are counted under the bench's name with the fault's after it.
    """
    seconds, counts, missing = defaultdict(float), defaultdict(int), []
    folders = [(folder, "") for folder in sorted(Path(run).glob("spec/*/*"))]
    folders += [(folder, folder.parents[3].name) for folder in sorted(Path(run).glob("faults/*/run/spec/*/*"))]
    for folder, fault in folders:
        if not folder.is_dir():
            continue
        try:
            value = run_seconds(folder)
        except ValueError as error:
            missing.append(f"{folder}: {error}")
            continue
        bench = f"{folder.parent.name} ({fault})" if fault else folder.parent.name
        key = (bench, corner_of(folder.name))
        seconds[key] += value
        counts[key] += 1
    return seconds, counts, missing


def main():
    parser = argparse.ArgumentParser(description="CPU minutes of each testbench and corner of sign-off runs")
    parser.add_argument("runs", nargs="*", help="sign-off folders (default: every folder in build/signoff)")
    arguments = parser.parse_args()
    runs = [Path(run) for run in arguments.runs] or sorted(path for path in (ROOT / "build/signoff").glob("*")
                                                          if (path / "report.json").is_file())
    if not runs:
        sys.exit("runtime: no sign-off run found")

    # Print one row a testbench and corner
    total, failed = 0.0, []
    print(f"{'run':10} {'testbench':36} {'corner':10} {'runs':>4} {'CPU min':>8}")
    for run in runs:
        seconds, counts, missing = collect(run)
        failed += missing
        for (bench, corner), value in sorted(seconds.items()):
            print(f"{run.name:10} {bench:36} {corner:10} {counts[bench, corner]:4d} {value / 60:8.2f}")
            total += value
    print(f"testbenches in all: {total / 60:.1f} CPU-minutes")
    for line in failed:
        print(f"runtime: no CPU time in {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
