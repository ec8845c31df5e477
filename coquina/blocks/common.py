"""Constants, the parallel runs and the fits that the block decks share."""

import concurrent.futures

import numpy

from .. import ngspice

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
LSB = 1 / 1024


def kelvin(celsius):
    return celsius + 273.15


def run_decks(decks, names, minutes, priority):
    """Run the decks at once through the queue; the named figures of each, in order."""
    if not decks:
        return []
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = [pool.submit(ngspice.run, str(path), names, minutes=minutes, priority=priority) for path in decks]
        return [run.result() for run in runs]


def quadratic(xs, ys):
    """(p0, p1, p2) of y = p0 + p1 x + p2 x^2 through the points, least squares beyond three."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise ValueError(f"a quadratic needs three points or more, got {len(xs)} and {len(ys)}")
    if not numpy.all(numpy.isfinite(numpy.array([*xs, *ys], dtype=float))):
        raise ValueError(f"non-finite point in {list(xs)}, {list(ys)}")
    p2, p1, p0 = numpy.polyfit(numpy.array(xs, dtype=float), numpy.array(ys, dtype=float), 2)
    return float(p0), float(p1), float(p2)
