"""Hold pedestal and drift of the core against level, driven by the pga, and the kT/C noise of the held network."""

import math
import os
import pathlib

from .. import ngspice
from . import LEVELS, ROOT, Corner
from .common import BOLTZMANN, kelvin, quadratic, run_decks

BODY = ROOT / "benches/model/hold.sp"
PGA = ROOT / "cells/pga.spice"
# pga gain from the 1 kohm bridge arms, which only places the levels; the fits use the sampled vpga
GAINS = {0: 0.99, 1: 7.66}
# c1, c2 and the unit on vs in parallel while sampling
HELD_CAPACITANCE = 17e-12
NAMES = ("vsampled", "vfirst", "vlast")
MINUTES = 15


def deck(corner, level, gain_select):
    lines = ["* hold pedestal and drift", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             f'.include "{PGA}"', f".param level={level:.6g} gain_select={gain_select} gain={GAINS[gain_select]}"]
    return "\n".join(lines) + "\n" + BODY.read_text()


def fits(results):
    """(pedestal, drift) quadratics in vpga - 0.9 from the figures of each level."""
    for figures in results:
        if not 0.2 < figures["vsampled"] < 1.6:
            raise ValueError(f"vpga at sampling is {figures['vsampled']} V")
    offsets = [figures["vsampled"] - 0.9 for figures in results]
    pedestal = quadratic(offsets, [figures["vfirst"] - figures["vsampled"] for figures in results])
    drift = quadratic(offsets, [figures["vlast"] - figures["vfirst"] for figures in results])
    return pedestal, drift


def ktc_noise(temp, capacitance=HELD_CAPACITANCE):
    return math.sqrt(BOLTZMANN * kelvin(temp) / capacitance)


def parameters(results, gain_selects, temp):
    """The model's parameters from the figures of each deck, gain select by gain select and level by level."""
    if len(results) != len(gain_selects) * len(LEVELS):
        raise ValueError(f"{len(results)} decks for gain selects {gain_selects}")
    found = {}
    for position, gain_select in enumerate(gain_selects):
        pedestal, drift = fits(results[position * len(LEVELS):(position + 1) * len(LEVELS)])
        found.update({f"hold{gain_select}_p{order}": value for order, value in enumerate(pedestal)})
        found.update({f"drift{gain_select}_p{order}": value for order, value in enumerate(drift)})
    found["ktc_noise"] = ktc_noise(temp)
    return found


def run(corner, folder, gain_selects=(0, 1), priority=ngspice.LATER):
    """hold{g}_p0 .. p2 and drift{g}_p0 .. p2 for each gain select, and ktc_noise."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decks = []
    for gain_select in gain_selects:
        for index, level in enumerate(LEVELS):
            path = folder / f"hold{gain_select}_l{index}.sp"
            path.write_text(deck(corner, level, gain_select))
            decks.append(path)
    return parameters(run_decks(decks, NAMES, MINUTES, priority), gain_selects, corner.temp)

if __name__ == "__main__":
    for name, value in run(Corner.from_environment(), pathlib.Path(os.environ["SIGNOFF_DIR"]), (0, 1),
                           ngspice.GATE).items():
        print(f"{name} = {value:.9g}")
