"""Run one ngspice deck and read the figures that it prints."""

import math
import os
import re
import subprocess

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"could not find a valid modelname|unable to open|unknown subckt|measure .* failed", re.I | re.M)
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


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


def run(deck_path, names, minutes=20):
    """Run a deck in its own folder, keep its log beside it, and return the named figures."""
    folder = os.path.dirname(os.path.abspath(deck_path))
    log_path = os.path.splitext(deck_path)[0] + ".log"
    with open(log_path, "w") as log_file:
        try:
            done = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=folder, stdout=log_file,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationFailed(f"{deck_path}: not finished after {minutes} minutes") from None
    with open(log_path, errors="replace") as log_file:
        log = log_file.read()
    check(log)
    if done.returncode != 0:
        raise SimulationFailed(f"{deck_path}: ngspice exited with {done.returncode}")
    return values(log, names)
