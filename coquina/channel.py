"""Conversions of the whole channel in ngspice, with the logic cosimulated through d_cosim.

One run resets the channel once and converts a list of frames, each a single conversion of its own DC
level. The bridge steps to a frame's level as the frame before it publishes its code, which is where the
frame's track phase begins.
"""

import dataclasses
import math
import os
import pathlib

from . import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ("cells/pga.spice", "cells/coquina.spice")
LEAVES = ("cells/opamp.spice", "cells/pga_net.spice", "cells/core.spice", "cells/dac.spice", "cells/phase.spice")
COSIM = ROOT / "build/cosim/sar_cosim.so"

# frame timing of benches/harness.spice: first code published at 47.75 us, then one every 16 cycles
FIRST_PUBLISH = 47.75e-6
FRAME = 40e-6
READ_DELAY = 0.75e-6
STEP_TIME = 100e-9
FULL_SCALE = {0: 0.5, 1: 0.0625}
OPTIONS = ".options klu acct"

# strike: double exponential of 20.74 fC, 5 ps rise and 100 ps fall
STRIKE_CHARGE = 20.74e-15
STRIKE_RISE = 5e-12
STRIKE_FALL = 100e-12
# pwl corners of the strike, from its start; ngspice steps onto every corner of a pwl source, while its exp
# source set no step, so a 100 ps pulse inside a step of nanoseconds was counted as nothing or as many times its
# charge, depending on where the steps fell
STRIKE_POINTS = (0, 2.5e-12, 5e-12, 10e-12, 15e-12, 25e-12, 40e-12, 60e-12, 90e-12, 130e-12, 180e-12, 250e-12,
                 350e-12, 500e-12, 700e-12, 1e-9)

CYCLE = 2.5e-6
SAMPLE_CYCLE = 6

# the comparator's pair conducts through its reset devices between comparisons and integrates on its drains
# once they are released, so its conduction is timed by the core's own clock; a 20 mV fall of dip was already
# reached at the falling clock edge, before clkc rose
CONDUCTION_NODE = "xdut.xcore.clk"


def frame_start(index):
    """Cycle 0 of frame index, where its track phase begins."""
    return publish_time(index - 1)


def edges(index):
    """Measures of the phase edges of frame index, from which strike instants are placed."""
    sample = frame_start(index) + SAMPLE_CYCLE * CYCLE
    request = sample + CYCLE / 2
    conduct = f"v({CONDUCTION_NODE})='vdd/2' rise=1"
    return {
        f"t_sample_f{index}": f"v(xdut.ph1)='vdd/2' fall=1 td={sample - 0.1e-6:.9g}",
        f"t_conduct_first_f{index}": f"{conduct} td={request:.9g}",
        f"t_clkc_fifth_fall_f{index}": f"v(xdut.clkc)='vdd/2' fall=5 td={request:.9g}",
        f"t_conduct_last_f{index}": f"{conduct} td={request + 9 * CYCLE:.9g}",
    }


@dataclasses.dataclass(frozen=True)
class Strike:
    node: str
    time: float
    charge: float = STRIKE_CHARGE

    def points(self):
        """(time, current) corners of the double exponential, scaled so that their trapezoids hold the charge."""
        shape = [math.exp(-offset / STRIKE_FALL) - math.exp(-offset / STRIKE_RISE) for offset in STRIKE_POINTS[:-1]]
        shape.append(0.0)
        area = sum((later - early) * (first + second) / 2
                   for early, later, first, second in zip(STRIKE_POINTS, STRIKE_POINTS[1:], shape, shape[1:]))
        return [(self.time + offset, self.charge * value / area) for offset, value in zip(STRIKE_POINTS, shape)]

    def line(self, name):
        corners = " ".join(f"{time:.12g} {current:.6g}" for time, current in self.points())
        return f"i{name} 0 {self.node} pwl(0 0 {corners})"


@dataclasses.dataclass(frozen=True)
class Frame:
    level: float
    strike: Strike = None


@dataclasses.dataclass(frozen=True)
class Run:
    frames: tuple
    range: int
    ibias: float = 1e-6
    edges: bool = False


def publish_time(index):
    return FIRST_PUBLISH + index * FRAME


def bridge(frames):
    """PWL sources of the 2 kohm bridge: each frame's level from the previous frame's publish edge."""
    points = {"p": [(0.0, 0.9 + frames[0].level / 2)], "n": [(0.0, 0.9 - frames[0].level / 2)]}
    for index, frame in enumerate(frames[1:], 1):
        start = publish_time(index - 1)
        for side, sign in (("p", 1), ("n", -1)):
            points[side] += [(start, points[side][-1][1]), (start + STEP_TIME, 0.9 + sign * frame.level / 2)]
    lines = []
    for side in ("p", "n"):
        pairs = " ".join(f"{time:.9g} {volts:.9g}" for time, volts in points[side])
        lines.append(f"vbridge{side} bridge{side} 0 pwl({pairs})")
    return lines + ["* bridge at balance: 1 kohm from each output", "rbridgep bridgep inp 1k", "rbridgen bridgen inn 1k"]


def bench(run):
    lines = [f".include \"{ROOT / 'benches/harness.spice'}\"",
             f".param range_select={run.range} bias_current={run.ibias:g}",
             f".model sar_logic d_cosim simulation=\"./{COSIM.name}\"", *bridge(run.frames)]
    lines += [frame.strike.line(f"strike{index}") for index, frame in enumerate(run.frames) if frame.strike]
    return lines


def figure_names(run):
    names = [f"{name}_f{index}" for index in range(len(run.frames)) for name in (*(f"code{bit}" for bit in range(10)), "valid", "code_range")]
    if run.edges:
        names += [name for index in range(len(run.frames)) for name in edges(index)]
    return names


def measures(run):
    lines = []
    for index in range(len(run.frames)):
        read = publish_time(index) + READ_DELAY
        lines += [f".meas tran code{bit}_f{index} find v(code{bit}) at={read:.9g}" for bit in range(10)]
        lines += [f".meas tran {name}_f{index} find v({name}) at={read:.9g}" for name in ("valid", "code_range")]
    if run.edges:
        lines += [f".meas tran {name} when {where}" for index in range(len(run.frames)) for name, where in edges(index).items()]
    saved = ["v(valid)", "v(code_range)", *(f"v(code{bit})" for bit in range(10))]
    if run.edges:
        saved += ["v(xdut.ph1)", "v(xdut.clkc)", f"v({CONDUCTION_NODE})"]
    return [".save " + " ".join(saved), *lines]


def deck(run, header, netlist):
    stop = publish_time(len(run.frames) - 1) + READ_DELAY + 0.25e-6
    text = ["* coquina conversions", f".include \"{header}\"", f".include \"{netlist}\""]
    text += [f".include \"{ROOT / level}\"" for level in LEVELS]
    text += bench(run) + measures(run)
    # the step limit is left to the truncation error; a 5 ns limit took four times the cpu
    text += [OPTIONS, f".tran 5n {stop:.9g} 0 100n", ".end"]
    return "\n".join(text) + "\n"


def frame_code(figures, index, vdd):
    """The code published for a frame, after checking that every output sits near a rail and valid is high."""
    names = [f"code{bit}_f{index}" for bit in range(10)] + [f"valid_f{index}", f"code_range_f{index}"]
    levels = [figures[name] for name in names]
    if any(0.2 * vdd < level < 0.8 * vdd for level in levels):
        raise ngspice.SimulationFailed(f"frame {index}: an output is between the rails at the read time: {levels}")
    if figures[f"valid_f{index}"] < 0.5 * vdd:
        raise ngspice.SimulationFailed(f"frame {index}: valid is low when its code should be published")
    code = sum(1 << bit for bit in range(10) if figures[f"code{bit}_f{index}"] > 0.5 * vdd)
    return code, int(figures[f"code_range_f{index}"] > 0.5 * vdd)


def convert(run, folder, name, header, netlist, vdd, priority=ngspice.LATER):
    """Simulate run in folder. Returns ([(code, code_range) for each frame], figures)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not COSIM.is_file():
        raise ngspice.SimulationFailed(f"{COSIM} is missing: run make first")
    # runs of one bench start together in one folder, so another may have made the link first
    try:
        os.symlink(COSIM, folder / COSIM.name)
    except FileExistsError:
        pass
    path = folder / f"{name}.sp"
    path.write_text(deck(run, header, netlist))
    figures = ngspice.run(path, figure_names(run), minutes=60, priority=priority)
    return [frame_code(figures, index, vdd) for index in range(len(run.frames))], figures
