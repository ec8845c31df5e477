"""Run one ngspice deck and read the figures that it prints."""

import fcntl
import math
import os
import pathlib
import re
import subprocess
import threading
import time

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"could not find a valid modelname|unable to open|unknown subckt|measure .* failed", re.I | re.M)
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)

# a run starts only while fewer simulators than cores run on the machine, signoff's own deck runs included;
# sixteen copies of one conversion on 8 cores took 96 s of cpu each, eight copies 85 s
SIMULATORS = ("ngspice", "openroad", "klayout", "magicdnull", "netgen", "yosys", "vvp")
QUEUE = pathlib.Path(__file__).resolve().parent.parent / "build" / "ngspice.queue"
POLL_SECONDS = 2
# waiters start by class, then in order of arrival; runs that other runs wait on (a sweep's end levels, the
# strike's unstruck references) go first, so that every bench's later runs are queued early
GATE, LATER = 0, 1


class SimulationFailed(RuntimeError):
    """ngspice crashed, stopped, or left a figure unmeasured."""


def values(log, names):
    """The last value printed under each name, which must be a finite number."""
    found = {}
    for name, text in VALUE.findall(log):
        try:
            found[name.lower()] = float(text)
        except ValueError:
            found[name.lower()] = math.nan
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationFailed(f"no value printed for {', '.join(missing)}")
    broken = [name for name in names if not math.isfinite(found[name])]
    if broken:
        raise SimulationFailed(f"no finite value for {', '.join(broken)}")
    return {name: found[name] for name in names}


def check(log):
    """Raise on any line of the log that voids the run."""
    match = FAILURE.search(log)
    if match:
        line = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())]
        raise SimulationFailed(f"ngspice: {line.strip()[:200]}")


def simulators(names=SIMULATORS, proc="/proc"):
    """(pid, name, fields of its stat after the name) of each process with one of names that has not exited."""
    for entry in os.scandir(proc):
        if not entry.name.isdigit():
            continue
        try:
            with open(os.path.join(entry.path, "stat")) as stat_file:
                stat = stat_file.read()
        except OSError:
            continue
        name = stat[stat.find("(") + 1:stat.rfind(")")]
        fields = stat[stat.rfind(")") + 2:].split()
        if name in names and fields and fields[0] not in ("Z", "X"):
            yield int(entry.name), name, fields


def running(names=SIMULATORS, proc="/proc"):
    """How many processes of the machine with one of names have not exited."""
    return sum(1 for _ in simulators(names, proc))


def started_at(pid, proc="/proc"):
    """Start of a process in clock ticks since boot, or None once it has ended; a reused pid starts later."""
    try:
        with open(os.path.join(proc, str(pid), "stat")) as stat_file:
            stat = stat_file.read()
    except OSError:
        return None
    return int(stat[stat.rfind(")") + 2:].split()[19])


def head(queue):
    """Name of the waiter to start next: lowest class, then earliest; waiters of ended processes are dropped."""
    waiting = []
    for path in queue.iterdir():
        if path.name == "lock":
            continue
        _, _, pid, start, _ = path.name.split("-")
        if started_at(int(pid)) != int(start):
            path.unlink(missing_ok=True)
            continue
        waiting.append(path.name)
    return min(waiting, default=None)


def admit(start, priority=LATER, cores=None, count=None, queue=None, poll=POLL_SECONDS):
    """Call start() once this waiter heads the queue and fewer than cores simulators run; return its result."""
    cores = cores or len(os.sched_getaffinity(0))
    count = count or running
    queue = queue or QUEUE
    queue.mkdir(parents=True, exist_ok=True)
    me = os.getpid()
    ticket = queue / f"{priority}-{time.time_ns():020d}-{me}-{started_at(me)}-{threading.get_ident()}"
    ticket.touch()
    try:
        while True:
            with open(queue / "lock", "a") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                if head(queue) == ticket.name and count() < cores:
                    return start()
            time.sleep(poll)
    finally:
        ticket.unlink(missing_ok=True)


def run(deck_path, names, minutes=20, priority=LATER):
    """Run a deck in its own folder once a core is free, keep its log beside it, and return the named figures."""
    folder = os.path.dirname(os.path.abspath(deck_path))
    log_path = os.path.splitext(deck_path)[0] + ".log"
    with open(log_path, "w") as log_file:
        process = admit(lambda: subprocess.Popen(["ngspice", "-b", os.path.basename(deck_path)], cwd=folder,
                                                 stdout=log_file, stderr=subprocess.STDOUT,
                                                 stdin=subprocess.DEVNULL), priority)
        try:
            process.wait(minutes * 60)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            raise SimulationFailed(f"{deck_path}: not finished after {minutes} minutes") from None
    with open(log_path, errors="replace") as log_file:
        log = log_file.read()
    check(log)
    if process.returncode != 0:
        raise SimulationFailed(f"{deck_path}: ngspice exited with {process.returncode}")
    return values(log, names)
