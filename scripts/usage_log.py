"""Log the machine's memory in use and the CPU, memory and folder of every simulator process, once a second,
until every process PID has ended.

Usage: python3 scripts/usage_log.py LOG PID [PID ...]

Lines: 'TIME mem USED_MB' for the machine (MemTotal less MemAvailable), then 'TIME proc PID:START NAME CPU_S
RSS_MB FOLDER' for each simulator, with TIME in seconds since the epoch, START the process's start in clock ticks
since boot (a pid can be used again) and CPU_S its user and system time.
"""

import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from coquina.ngspice import simulators  # noqa: E402

TICKS = os.sysconf("SC_CLK_TCK")
PAGE_MB = os.sysconf("SC_PAGE_SIZE") / 2 ** 20


def used_mb(meminfo="/proc/meminfo"):
    fields = {}
    with open(meminfo) as info:
        for line in info:
            name, value = line.split(":")
            fields[name] = int(value.split()[0])
    return (fields["MemTotal"] - fields["MemAvailable"]) / 1024


def processes():
    """(pid:start, name, cpu seconds, rss MB, folder) of every simulator that is running."""
    found = []
    for pid, name, fields in simulators():
        try:
            cpu = (int(fields[11]) + int(fields[12])) / TICKS
            rss = int(fields[21]) * PAGE_MB
            folder = os.readlink(f"/proc/{pid}/cwd")
        except (OSError, IndexError, ValueError):
            continue
        found.append((f"{pid}:{fields[19]}", name, cpu, rss, folder))
    return found


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: usage_log.py LOG PID [PID ...]")
    path, watched = argv[0], [int(pid) for pid in argv[1:]]
    with open(path, "w") as log:
        while any(alive(pid) for pid in watched):
            now = time.time()
            lines = [f"{now:.1f} mem {used_mb():.0f}"]
            lines += [f"{now:.1f} proc {pid} {name} {cpu:.2f} {rss:.0f} {folder}"
                      for pid, name, cpu, rss, folder in processes()]
            log.write("\n".join(lines) + "\n")
            log.flush()
            time.sleep(1)


if __name__ == "__main__":
    main(sys.argv[1:])
