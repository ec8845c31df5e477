"""Single-event strikes on the held sample, each against its own unstruck conversion.

Level A (unstruck code near 515) takes a strike at each of four instants of hold, both polarities: C1's top
plate while isolated after sampling, vs during the bit 9 comparison, C2's top plate while isolated
mid-conversion, vs during the bit 0 comparison. Level B (near 508) takes the bit 9 strike on vs again, so
that a wrong bit 9 decision shows as a large move on one side of mid-scale or the other.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from coquina import channel, strike  # noqa: E402
from coquina.ngspice import SimulationFailed  # noqa: E402

RANGE = 0
LSB = 1.0 / 1024
LEVELS = {"a": 3.5 * LSB, "b": -3.5 * LSB}
NODES = {"c1": "xdut.xcore.c1top", "vs": "xdut.xcore.vs", "c2": "xdut.xcore.c2top"}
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
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])

    def convert(conversion, tag):
        code, _, figures = channel.convert(conversion, folder, tag, header, netlist, vdd)
        return code, figures

    moves = []
    for level_name, level in LEVELS.items():
        clean, edges = convert(channel.Conversion(level, RANGE, edges=True), f"{level_name}_unstruck")
        print(f"level {level_name}: input {level * 1e3:+.4f} mV, unstruck code {clean}", flush=True)
        chosen = instants(edges) if level_name == "a" else {"vs_bit9": instants(edges)["vs_bit9"]}
        for instant, (node, time) in chosen.items():
            for sign in (1, -1):
                hit = channel.Strike(NODES[node], time, sign * channel.STRIKE_CHARGE)
                code, _ = convert(channel.Conversion(level, RANGE, strike=hit), f"{level_name}_{instant}_{'pos' if sign > 0 else 'neg'}")
                moves.append(strike.Move(f"{level_name} {instant} {'+' if sign > 0 else '-'}", clean, code))
                print(f"{moves[-1].label}: code {code}, move {moves[-1].lsb:+d} LSB", flush=True)
    worst = strike.worst_move(moves)
    print(f"worst strike: {worst.label}")
    print(f"move_lsb = {abs(worst.lsb)}")
    print(f"charge_fc = {channel.STRIKE_CHARGE * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError, KeyError) as error:
        sys.exit(f"error: {error}")
