"""Single-event strikes on the held sample, each against its own level's unstruck conversion.

Level a (unstruck code near 515) takes a strike at each of four instants of hold, both polarities: C1's top
plate while isolated after sampling, vs during the bit 9 comparison, C2's top plate while isolated
mid-conversion, vs during the bit 0 comparison. Level b (near 508) takes the bit 9 strike on vs again, so
that a wrong bit 9 decision shows as a large move on either side of mid-scale.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from coquina import benchrun, channel, strike  # noqa: E402
from coquina.ngspice import SimulationFailed  # noqa: E402

RANGE = 0
LSB = 1.0 / 1024
LEVELS = {"a": 3.5 * LSB, "b": -3.5 * LSB}
NODES = {"c1": "xdut.xcore.top1", "vs": "xdut.xcore.vs", "c2": "xdut.xcore.top2"}
# a strike on vs lands 5 ns after clkc rises, inside the comparator's integration time
INSIDE_DECISION = 5e-9
ISOLATED = 0.4e-6


def instants(edges):
    return {
        "c1_after_sample": ("c1", edges["t_sample"] + ISOLATED),
        "vs_bit9": ("vs", edges["t_clkc_first"] + INSIDE_DECISION),
        "c2_mid_conversion": ("c2", edges["t_clkc_fifth_fall"] + ISOLATED),
        "vs_bit0": ("vs", edges["t_clkc_last"] + INSIDE_DECISION),
    }


def main():
    setting = benchrun.Setting()
    clean, edges = setting.convert([channel.Frame(level) for level in LEVELS.values()], RANGE, "unstruck", edges=True)
    unstruck = dict(zip(LEVELS, clean))
    for name, level in LEVELS.items():
        print(f"level {name}: input {level * 1e3:+.4f} mV, unstruck code {unstruck[name]}")

    cases = []
    for name in LEVELS:
        chosen = instants(edges) if name == "a" else {"vs_bit9": instants(edges)["vs_bit9"]}
        cases += [(name, instant, node, time, sign) for instant, (node, time) in chosen.items() for sign in (1, -1)]
    # frame k of a run is struck k frames after the first frame's edges
    frames = [channel.Frame(LEVELS[name], channel.Strike(NODES[node], time + (index % benchrun.FRAMES_PER_RUN) * channel.FRAME,
                                                        sign * channel.STRIKE_CHARGE))
              for index, (name, _, node, time, sign) in enumerate(cases)]
    codes, _ = setting.convert(frames, RANGE, "struck")

    moves = [strike.Move(f"{name} {instant} {'+' if sign > 0 else '-'}", unstruck[name], code)
             for (name, instant, _, _, sign), code in zip(cases, codes)]
    for move in moves:
        print(f"{move.label}: code {move.struck}, move {move.lsb:+d} LSB")
    worst = strike.worst_move(moves)
    print(f"worst strike: {worst.label}")
    print(f"move_lsb = {abs(worst.lsb)}")
    print(f"charge_fc = {channel.STRIKE_CHARGE * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError, KeyError) as error:
        sys.exit(f"error: {error}")
