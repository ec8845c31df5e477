"""Single-event strikes on the held sample, each frame against an unstruck frame of its level at the same
position in its run.

Usage: python3 benches/strike.py, run by signoff with its SIGNOFF_* environment.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from coquina import benchrun, channel, strike  # noqa: E402
from coquina.ngspice import GATE, SimulationFailed  # noqa: E402

RANGE = 0
LSB = 1.0 / 1024
# near codes 515 and 508, so that a wrong bit 9 decision shows on either side of mid-scale
LEVELS = {"a": 3.5 * LSB, "b": -3.5 * LSB}
NODES = {"c1": "xdut.xcore.top1", "vs": "xdut.xcore.vs", "c2": "xdut.xcore.top2", "vdac": "xdut.vdac"}
ISOLATED = 0.4e-6
# strikes on vs from the start of the pair's conduction, so that they fall inside its integration
AFTER_CONDUCTION = {9: (0.0, 20e-9, 50e-9), 0: (20e-9,)}
VDAC_DELAY = 20e-9
INSTANTS = ("c1_after_sample", "c2_mid_conversion",
            *(f"vs_bit{bit}_{delay * 1e9:.0f}ns" for bit, delays in AFTER_CONDUCTION.items() for delay in delays),
            "vdac_bit9")


def instants(edges, position):
    """Strike node and time of every case, for the frame at position in its run."""
    def edge(name):
        return edges[f"{name}_f{position}"]

    found = {"c1_after_sample": ("c1", edge("t_sample") + ISOLATED),
             "c2_mid_conversion": ("c2", edge("t_clkc_fifth_fall") + ISOLATED),
             "vdac_bit9": ("vdac", edge("t_conduct_first") + VDAC_DELAY)}
    for bit, conduction in ((9, edge("t_conduct_first")), (0, edge("t_conduct_last"))):
        for delay in AFTER_CONDUCTION[bit]:
            found[f"vs_bit{bit}_{delay * 1e9:.0f}ns"] = ("vs", conduction + delay)
    return found


def cases():
    """(level, instant, sign) of every struck frame; sign 0 strikes nothing."""
    chosen = {"a": INSTANTS, "b": ["vs_bit9_20ns"]}
    found = [(level, instant, sign) for level, names in chosen.items() for instant in names for sign in (1, -1)]
    return found + [("a", "none", 0)]


def frame(level, instant, sign, edges, position):
    if not sign:
        return channel.Frame(LEVELS[level])
    node, time = instants(edges, position)[instant]
    return channel.Frame(LEVELS[level], channel.Strike(NODES[node], time, sign * channel.STRIKE_CHARGE))


def main():
    setting = benchrun.Setting()
    size = benchrun.FRAMES_PER_RUN
    # each level's reference run is as long as its longest struck run
    lengths = {name: min(size, sum(case[0] == name for case in cases())) for name in LEVELS}
    references = setting.convert_runs([[channel.Frame(LEVELS[name])] * lengths[name] for name in LEVELS], RANGE,
                                      "unstruck", edges=True, priority=GATE)
    unstruck = {name: codes for name, (codes, _) in zip(LEVELS, references)}
    edges = {name: figures for name, (_, figures) in zip(LEVELS, references)}
    for name, level in LEVELS.items():
        print(f"level {name}: input {level * 1e3:+.4f} mV, unstruck codes {unstruck[name]}")

    runs, placed = [], []
    for name in LEVELS:
        mine = [case for case in cases() if case[0] == name]
        for start in range(0, len(mine), size):
            chunk = mine[start:start + size]
            runs.append([frame(*case, edges[name], position) for position, case in enumerate(chunk)])
            placed += [(case, position) for position, case in enumerate(chunk)]
    struck = [code for codes, _ in setting.convert_runs(runs, RANGE, "struck") for code in codes]

    moves = {"hold": [], "vdac": [], "none": []}
    for ((name, instant, sign), position), code in zip(placed, struck):
        label = f"{name} {instant} {'+-'[sign < 0] if sign else ''} frame {position}"
        move = strike.Move(label, unstruck[name][position], code)
        moves["none" if not sign else "vdac" if instant.startswith("vdac") else "hold"].append(move)
        print(f"{label}: code {code}, move {move.lsb:+d} LSB")
    worst = {kind: strike.worst_move(found) for kind, found in moves.items()}
    print(f"worst strike: {worst['hold'].label}")
    print(f"move_lsb = {abs(worst['hold'].lsb)}")
    print(f"vdac_move_lsb = {abs(worst['vdac'].lsb)}")
    print(f"quiet_move_lsb = {abs(worst['none'].lsb)}")
    print(f"charge_fc = {channel.STRIKE_CHARGE * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError, KeyError) as error:
        sys.exit(f"error: {error}")
