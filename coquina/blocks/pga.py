"""PGA transfer and noise from a .dc sweep and a .noise run of the PGA alone, loaded by the tracking core."""

import os
import pathlib

import numpy

from .. import ngspice
from ..channel import FULL_SCALE
from . import ROOT, Corner
from .common import run_decks

BODY = ROOT / "benches/model/pga.sp"
# the deck sweeps x from -1.1 to 1.1 of full scale in steps of a twentieth
POINTS = 45
SPAN = 1.1
MINUTES = 10


def deck(corner, gain_select):
    lines = [f"* pga at gain select {gain_select}", f".include \"{corner.header}\"", f".include \"{corner.netlist}\"",
             f".include \"{ROOT / 'cells/pga.spice'}\"",
             f".param gain_select={gain_select} full_scale={FULL_SCALE[gain_select]}"]
    return "\n".join(lines) + "\n" + BODY.read_text() + ".end\n"


def figure_names():
    names = [name for index in range(POINTS) for name in (f"x{index}", f"vpga{index}")]
    return names + ["points", "bias_ok_v", "noise_v", "poly_noise_v"]


def fit(inputs, outputs, full_scale):
    """Least-squares cubic of outputs against inputs over the full scale: (p0, p1, p2, p3)."""
    inputs = numpy.asarray(inputs, dtype=float)
    outputs = numpy.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1:
        raise ValueError("inputs and outputs must be two lists of one length")
    if not (numpy.all(numpy.isfinite(inputs)) and numpy.all(numpy.isfinite(outputs))):
        raise ValueError("a point of the transfer is not a finite number")
    inside = numpy.abs(inputs) <= full_scale * (1 + 1e-6)
    if numpy.count_nonzero(inside) < 8:
        raise ValueError(f"only {numpy.count_nonzero(inside)} points lie within the full scale of {full_scale} V")
    if inputs[inside].min() > -0.99 * full_scale or inputs[inside].max() < 0.99 * full_scale:
        raise ValueError(f"the points do not reach both ends of the full scale of {full_scale} V")
    basis = numpy.vander(inputs[inside], 4, increasing=True)
    coefficients, *_ = numpy.linalg.lstsq(basis, outputs[inside], rcond=None)
    return tuple(float(value) for value in coefficients)


def parameters(figures, gain_select, vdd):
    """The model's parameters of one gain select from the figures of its deck."""
    full_scale = FULL_SCALE[gain_select]
    if figures["points"] != POINTS:
        raise ValueError(f"the sweep has {figures['points']:g} points, not {POINTS}")
    inputs = [figures[f"x{index}"] for index in range(POINTS)]
    outputs = [figures[f"vpga{index}"] for index in range(POINTS)]
    expected = numpy.linspace(-SPAN * full_scale, SPAN * full_scale, POINTS)
    if not numpy.allclose(inputs, expected, rtol=0, atol=1e-6 * full_scale):
        raise ValueError(f"the swept inputs are not the deck's {POINTS} points over +-{SPAN} of full scale")
    if figures["bias_ok_v"] < 0.8 * vdd:
        raise ngspice.SimulationFailed(f"bias_ok is at {figures['bias_ok_v']:.3g} V: the op-amp is not biased")
    if not figures["poly_noise_v"] > 0:
        raise ValueError("the poly resistors of the gain network make no noise")
    if not figures["noise_v"] > figures["poly_noise_v"]:
        raise ValueError(f"the total noise {figures['noise_v']:.3g} V does not exceed the gain network's own")
    p0, p1, p2, p3 = fit(inputs, outputs, full_scale)
    return {f"pga{gain_select}_p0": p0, f"pga{gain_select}_p1": p1, f"pga{gain_select}_p2": p2,
            f"pga{gain_select}_p3": p3, f"pga{gain_select}_noise": figures["noise_v"]}


def run(corner, folder, gain_selects, priority):
    if not gain_selects or any(gain_select not in FULL_SCALE for gain_select in gain_selects):
        raise ValueError(f"gain selects must be a subset of (0, 1), not {gain_selects!r}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decks = []
    for gain_select in gain_selects:
        path = folder / f"pga{gain_select}.sp"
        path.write_text(deck(corner, gain_select))
        decks.append(path)
    result = {}
    for gain_select, figures in zip(gain_selects, run_decks(decks, figure_names(), MINUTES, priority)):
        result.update(parameters(figures, gain_select, corner.vdd))
    return result


if __name__ == "__main__":
    for name, value in run(Corner.from_environment(), pathlib.Path(os.environ["SIGNOFF_DIR"]), (0, 1),
                           ngspice.GATE).items():
        print(f"{name} = {value:.9g}")
