"""Coherent spectra of sampled waveforms: THD of the PGA and, later, SNDR of the model."""

import math

import numpy

HARMONICS = range(2, 10)


def read_wave(path, frequency, least_points=64):
    """Samples of a two-column ngspice wrdata file that spans whole periods of frequency.

    The file holds one point more than the record, which repeats the first phase and is dropped.
    """
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < least_points + 1:
        raise ValueError(f"{path}: expected two columns and at least {least_points + 1} rows, found {table.shape}")
    times, values = table[:, 0], table[:, 1]
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path}: holds a value that is not finite")
    steps = numpy.diff(times)
    if steps.min() <= 0 or (steps.max() - steps.min()) > 1e-6 * steps.mean():
        raise ValueError(f"{path}: time points are not uniform (linearize the vector before wrdata)")
    cycles = (times[-1] - times[0]) * frequency
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-3:
        raise ValueError(f"{path}: spans {cycles:.5f} periods of {frequency} Hz, not a whole number")
    return values[:-1], int(round(cycles))


def power_bins(samples):
    samples = numpy.asarray(samples, dtype=float)
    spectrum = numpy.fft.rfft(samples - samples.mean())
    return numpy.abs(spectrum) ** 2


def alias(bin_index, points):
    """The bin where a tone of bin_index lands after sampling at points per record."""
    folded = bin_index % points
    return min(folded, points - folded)


def thd_dbc(samples, cycles, harmonics=HARMONICS):
    """Total harmonic distortion in dB against the fundamental, from a coherent record."""
    power = power_bins(samples)
    points = len(samples)
    if not 0 < cycles < points / 2:
        raise ValueError(f"{cycles} cycles in {points} points is not a coherent record")
    fundamental = power[cycles]
    if fundamental <= 0:
        raise ValueError("the record holds no fundamental")
    distortion = sum(power[alias(order * cycles, points)] for order in harmonics if alias(order * cycles, points) != 0)
    if distortion <= 0:
        raise ValueError("the record holds no harmonic at all, which a simulation never gives")
    return 10 * math.log10(distortion / fundamental)


def sndr_db(samples, cycles):
    """Signal to noise and distortion in dB, from a coherent record: every bin but DC and the signal's is noise."""
    samples = numpy.asarray(samples, dtype=float)
    points = len(samples)
    if points < 64 or not numpy.all(numpy.isfinite(samples)):
        raise ValueError(f"a record of {points} points, or with a value that is not finite, gives no SNDR")
    if not 0 < cycles < points / 2 or math.gcd(cycles, points) != 1:
        raise ValueError(f"{cycles} cycles in {points} points is not a coherent record")
    # one-sided bins count twice, except nyquist's
    power = 2 * power_bins(samples)
    if points % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("the record holds no signal or no noise at all")
    return 10 * math.log10(signal / rest)
