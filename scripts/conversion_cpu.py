#!/usr/bin/env python3
"""CPU of single whole-channel conversions run side by side, as sign-off runs them."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = {
    "cpu_s": r"ngspice cpu ([\d.]+) s",
    "code": r": code (\d+) ",
    "iterations": r"Transient iterations = (\d+)",
    "points": r"Transient timepoints = (\d+)",
    "rejected": r"Rejected timepoints = (\d+)",
    "load_s": r"Transient load time = ([\d.]+)",
    "equations": r"Circuit Equations = (\d+)",
}


def convert(corner, index, level_mv, folder):
    run = folder / f"{corner}_{index}"
    done = subprocess.run([sys.executable, str(ROOT / "benches/convert.py"), "--corner", corner, "--input-mv",
                           f"{level_mv:g}", "--folder", str(run)], capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"conversion {index} at {corner}: {done.stderr.strip() or done.stdout.strip()}")
    text = done.stdout + (run / "conversion.log").read_text(errors="replace")
    figures = {}
    for name, pattern in FIGURES.items():
        match = re.search(pattern, text)
        if not match:
            raise RuntimeError(f"conversion {index} at {corner}: no {name} in its output")
        figures[name] = float(match.group(1))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="+")
    parser.add_argument("--each", type=int, default=8, help="conversions a corner; every corner's run at once")
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build/cpu")
    args = parser.parse_args()
    jobs = [(corner, index, -50 + 100 * index / max(1, args.each - 1)) for corner in args.corner
            for index in range(args.each)]
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(lambda job: convert(*job, args.folder), jobs))
    print("| corner | input (mV) | code | CPU (s) | iterations | time points | rejected | load (s) |")
    print("|---|---|---|---|---|---|---|---|")
    for (corner, _, level), found in zip(jobs, results):
        print(f"| {corner} | {level:+.1f} | {found['code']:.0f} | {found['cpu_s']:.0f} | {found['iterations']:.0f} | "
              f"{found['points']:.0f} | {found['rejected']:.0f} | {found['load_s']:.0f} |")
    for corner in args.corner:
        mine = [found["cpu_s"] for (name, _, _), found in zip(jobs, results) if name == corner]
        print(f"{corner}: mean {sum(mine) / len(mine):.0f} s, worst {max(mine):.0f} s of CPU a conversion")


if __name__ == "__main__":
    main()
