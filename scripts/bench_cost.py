"""Cost of each bench of a sign-off, from the log of scripts/usage_log.py.

Usage: python3 scripts/bench_cost.py LOG [--max-memory-gb N]

A process belongs to the run folder that it works in under build/signoff/, so a command bench's ngspice runs
count with their bench. CPU is the last reading of each process, so a process loses at most the second before
it ended. A bench's peak memory is the largest sum of its processes' resident memory at one reading. The
script fails on a missing or garbled log, and when the machine's memory in use passed N GB.
"""

import argparse
import collections
import dataclasses
import pathlib
import sys

MARK = "build/signoff/"


@dataclasses.dataclass
class Process:
    name: str
    folder: str
    first: float
    last: float
    cpu: float = 0.0
    rss: float = 0.0


def read(path):
    """({pid:start: Process}, {time: machine MB in use}, {time: {pid:start: rss MB}}) of a usage log."""
    processes, machine, readings = {}, {}, collections.defaultdict(dict)
    text = pathlib.Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            when = float(words[0])
            if words[1] == "mem" and len(words) == 3:
                machine[when] = float(words[2])
                continue
            if words[1] != "proc" or len(words) != 7 or not words[2].replace(":", "").isdigit():
                raise ValueError
            pid, name, cpu, rss, folder = words[2], words[3], float(words[4]), float(words[5]), words[6]
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: not a line of scripts/usage_log.py: {line!r}") from None
        process = processes.setdefault(pid, Process(name, folder, when, when))
        process.last, process.cpu, process.rss = when, max(process.cpu, cpu), max(process.rss, rss)
        readings[when][pid] = rss
    if not machine:
        raise ValueError(f"{path}: no reading of the machine's memory")
    if not processes:
        raise ValueError(f"{path}: no simulator ran")
    return processes, machine, readings


def place(folder):
    """(bench, run folder) of a working folder: 'CONFIG BENCH' under spec/, 'CONFIG fault NAME' under faults/."""
    if MARK not in folder:
        return "outside sign-off", folder
    parts = folder.split(MARK, 1)[1].split("/")
    if len(parts) >= 3 and parts[1] == "spec":
        return f"{parts[0]} {parts[2]}", "/".join(parts[:4])
    if len(parts) >= 3 and parts[1] == "faults":
        return f"{parts[0]} fault {parts[2]}", "/".join(parts[:3])
    return f"{parts[0]} {parts[1] if len(parts) > 1 else 'set-up'}", "/".join(parts[:2])


@dataclasses.dataclass
class Cost:
    runs: int
    cpu: float
    chain: float
    start: float
    end: float
    peak_mb: float


def costs(processes, machine, readings):
    """{bench: Cost}, times from the log's first reading."""
    origin = min(machine)
    members = collections.defaultdict(list)
    for pid, process in processes.items():
        members[place(process.folder)[0]].append(pid)
    found = {}
    for bench, pids in members.items():
        folders = collections.defaultdict(list)
        for pid in pids:
            folders[place(processes[pid].folder)[1]].append(processes[pid])
        chain = max(max(p.last for p in group) - min(p.first for p in group) for group in folders.values())
        peak = max(sum(reading.get(pid, 0.0) for pid in pids) for reading in readings.values())
        found[bench] = Cost(len(pids), sum(processes[pid].cpu for pid in pids), chain,
                            min(processes[pid].first for pid in pids) - origin,
                            max(processes[pid].last for pid in pids) - origin, peak)
    return found


def table(found):
    lines = ["| Bench | Runs | CPU (s) | Longest run folder, first start to last end (s) | Started at (s) "
             "| Ended at (s) | Peak memory (GB) |",
             "|---|---|---|---|---|---|---|"]
    for bench, cost in sorted(found.items(), key=lambda item: (item[1].start, item[0])):
        lines.append(f"| {bench} | {cost.runs} | {cost.cpu:,.0f} | {cost.chain:,.0f} | {cost.start:,.0f} "
                     f"| {cost.end:,.0f} | {cost.peak_mb / 1024:.2f} |")
    return "\n".join(lines) + "\n"


def summary(processes, machine, readings):
    ngspice = sum(process.cpu for process in processes.values() if process.name == "ngspice")
    every = sum(process.cpu for process in processes.values())
    span = max(machine) - min(machine)
    return [f"log of {span:,.0f} s",
            f"ngspice cpu = {ngspice:,.0f} s, every simulator's cpu = {every:,.0f} s",
            f"most simulators at once = {max(len(reading) for reading in readings.values())}",
            f"peak memory in use on the machine = {max(machine.values()) / 1024:.2f} GB"]


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("log")
    parser.add_argument("--max-memory-gb", type=float)
    args = parser.parse_args(argv)
    try:
        processes, machine, readings = read(args.log)
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    sys.stdout.write(table(costs(processes, machine, readings)))
    print("\n".join(summary(processes, machine, readings)))
    peak = max(machine.values()) / 1024
    if args.max_memory_gb is not None and peak > args.max_memory_gb:
        sys.exit(f"error: {peak:.2f} GB of memory was in use, above {args.max_memory_gb} GB")


if __name__ == "__main__":
    main(sys.argv[1:])
