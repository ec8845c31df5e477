"""DAC tap voltages from an operating point of the string, corrected by vdac at the comparison instant at the
sweep's taps."""

import os
import pathlib

import numpy

from .. import ngspice
from . import ROOT, SWEEP_TAPS, Corner

BODY = ROOT / "benches/model/dac.sp"
TAPS = 1024
MINUTES = 15


def deck(corner):
    lines = ["* dac taps and comparison-instant error", f".include \"{corner.header}\"",
             f".include \"{corner.netlist}\""]
    return "\n".join(lines) + "\n" + BODY.read_text() + ".end\n"


def figure_names():
    return ["refn", "refp", *(f"tap{k}" for k in range(1, TAPS)), *(f"vdac{k}" for k in SWEEP_TAPS)]


def interpolate(errors, count=TAPS):
    """errors {tap: volts} spread over every tap, linear in the tap between them and held beyond the ends."""
    if len(errors) < 2:
        raise ValueError("at least two taps are needed")
    taps = sorted(errors)
    values = [errors[tap] for tap in taps]
    if not all(numpy.isfinite(values)):
        raise ValueError("an error at a measured tap is not a finite number")
    if taps[0] < 0 or taps[-1] >= count:
        raise ValueError(f"measured taps {taps[0]} to {taps[-1]} lie outside 0 to {count - 1}")
    return [float(value) for value in numpy.interp(numpy.arange(count), taps, values)]


def taps(operating, compared):
    """Tap voltages at the comparison instant: operating-point taps [0 .. 1023] plus the interpolated error of
    compared {tap: vdac at the comparison instant}."""
    operating = numpy.asarray(operating, dtype=float)
    if operating.shape != (TAPS,) or not numpy.all(numpy.isfinite(operating)):
        raise ValueError(f"the operating point must give {TAPS} finite tap voltages")
    steps = numpy.diff(operating)
    if not numpy.all(steps > 0):
        raise ValueError(f"the string's taps do not rise at tap {int(numpy.argmin(steps > 0)) + 1}")
    errors = {tap: volts - operating[tap] for tap, volts in compared.items()}
    return [float(value) for value in operating + numpy.asarray(interpolate(errors))]


def parameters(figures):
    operating = [figures["refn"]] + [figures[f"tap{k}"] for k in range(1, TAPS)]
    corrected = taps(operating, {tap: figures[f"vdac{tap}"] for tap in SWEEP_TAPS})
    return {f"tap_{k}": value for k, value in enumerate(corrected)}


def run(corner, folder, gain_selects, priority):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "dac.sp"
    path.write_text(deck(corner))
    return parameters(ngspice.run(path, figure_names(), minutes=MINUTES, priority=priority))


def main():
    corner = Corner.from_environment()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    result = run(corner, folder, (0, 1), ngspice.GATE)

    # errors against the ideal tap between the references, as dac_error prints them
    figures = ngspice.values((folder / "dac.log").read_text(), ["refn", "refp"])
    for tap in SWEEP_TAPS:
        ideal = figures["refn"] + tap * (figures["refp"] - figures["refn"]) / TAPS
        print(f"err{tap}_mv = {1000 * (result[f'tap_{tap}'] - ideal):.4f}")
    for tap in (0, 1, 511, 512, 1023):
        print(f"tap_{tap} = {result[f'tap_{tap}']:.9g}")


if __name__ == "__main__":
    main()
