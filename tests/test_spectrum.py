import math
import subprocess
import sys

import numpy
import pytest

from coquina import spectrum

POINTS, CYCLES = 4096, 8


def tone(harmonics, points=POINTS, cycles=CYCLES, offset=0.9):
    phase = 2 * numpy.pi * cycles * numpy.arange(points) / points
    wave = offset + 0.5 * numpy.sin(phase)
    for order, dbc in harmonics.items():
        wave += 0.5 * 10 ** (dbc / 20) * numpy.sin(order * phase + 0.3 * order)
    return wave


def expected(harmonics):
    return 10 * math.log10(sum(10 ** (dbc / 10) for dbc in harmonics.values()))


@pytest.mark.parametrize("harmonics", [{3: -70.0}, {2: -60.0, 3: -75.0}, {2: -75.0, 3: -60.0}, {5: -80.0, 9: -66.0}])
def test_thd_of_known_harmonics(harmonics):
    assert spectrum.thd_dbc(tone(harmonics), CYCLES) == pytest.approx(expected(harmonics), abs=0.1)


def test_thd_counts_an_aliased_harmonic():
    # 9th harmonic of 200 cycles in 2048 points folds to bin 248
    harmonics = {9: -65.0}
    assert spectrum.thd_dbc(tone(harmonics, 2048, 200), 200) == pytest.approx(-65.0, abs=0.1)


def write(path, samples, frequency=1221.47, cycles=CYCLES):
    times = numpy.arange(len(samples) + 1) * cycles / frequency / len(samples)
    values = numpy.append(samples, samples[0])
    numpy.savetxt(path, numpy.column_stack([times, values]))


def test_file_round_trip(tmp_path):
    write(tmp_path / "thd_g1.txt", tone({3: -70.0}))
    samples, cycles = spectrum.read_wave(tmp_path / "thd_g1.txt", 1221.47)
    assert (len(samples), cycles) == (POINTS, CYCLES)
    done = subprocess.run([sys.executable, "-m", "coquina.thd", str(tmp_path / "thd_g1.txt")], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.startswith("thd_g1_dbc = -70.0")


@pytest.mark.parametrize("content", ["", "0 0.9\n1e-6 nan\n", "time v(out)\n1 2\n", "0 1 2\n1 2 3\n"])
def test_garbled_file_fails(tmp_path, content):
    (tmp_path / "bad.txt").write_text(content)
    with pytest.raises(ValueError):
        spectrum.read_wave(tmp_path / "bad.txt", 1221.47)


def test_missing_file_fails_the_command(tmp_path):
    done = subprocess.run([sys.executable, "-m", "coquina.thd", str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "thd" not in done.stdout


def test_incoherent_record_fails(tmp_path):
    samples = tone({3: -70.0})
    write(tmp_path / "short.txt", samples, cycles=7.5)
    with pytest.raises(ValueError):
        spectrum.read_wave(tmp_path / "short.txt", 1221.47)


def test_non_uniform_time_fails(tmp_path):
    samples = tone({3: -70.0})
    times = numpy.sort(numpy.random.default_rng(7).uniform(0, CYCLES / 1221.47, len(samples) + 1))
    times[0], times[-1] = 0.0, CYCLES / 1221.47
    numpy.savetxt(tmp_path / "raw.txt", numpy.column_stack([times, numpy.append(samples, samples[0])]))
    with pytest.raises(ValueError):
        spectrum.read_wave(tmp_path / "raw.txt", 1221.47)


SNDR_POINTS, SNDR_CYCLES = 4096, 127


def sndr_tone(harmonics=None, noise=0.0, points=SNDR_POINTS, cycles=SNDR_CYCLES, seed=5):
    phase = 2 * numpy.pi * cycles * numpy.arange(points) / points
    wave = 512 + 400 * numpy.sin(phase)
    for order, dbc in (harmonics or {}).items():
        wave += 400 * 10 ** (dbc / 20) * numpy.sin(order * phase + 0.7)
    return wave + numpy.random.default_rng(seed).normal(0, noise, points)


def test_sndr_of_a_known_noise_floor():
    # 400 rms / sqrt(2) against 2 rms: 43.0 dB; a factor of 2 in power would be 3 dB off
    assert spectrum.sndr_db(sndr_tone(noise=2.0), SNDR_CYCLES) == pytest.approx(20 * math.log10(400 / math.sqrt(2) / 2), abs=0.15)


def test_sndr_of_a_known_harmonic():
    assert spectrum.sndr_db(sndr_tone({2: -50.0}), SNDR_CYCLES) == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("harmonics", [{2: -50.0, 3: -60.0}, {2: -60.0, 3: -50.0}])
def test_sndr_sums_unequal_harmonics_in_either_order(harmonics):
    assert spectrum.sndr_db(sndr_tone(harmonics), SNDR_CYCLES) == pytest.approx(-10 * math.log10(1e-5 + 1e-6), abs=0.01)


def test_sndr_of_quantised_sine():
    # ideal 10-bit quantiser, -0.5 dbfs: 6.02 n + 1.76 - 0.5
    phase = 2 * numpy.pi * SNDR_CYCLES * numpy.arange(SNDR_POINTS) / SNDR_POINTS
    codes = numpy.floor(512 + 512 * 10 ** (-0.5 / 20) * numpy.sin(phase))
    assert spectrum.sndr_db(codes, SNDR_CYCLES) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


@pytest.mark.parametrize("record, cycles", [
    ([], SNDR_CYCLES),
    (sndr_tone()[:32], 3),
    (numpy.append(sndr_tone()[:-1], numpy.nan), SNDR_CYCLES),
    (sndr_tone(), 128),
    (sndr_tone(), 0),
    (numpy.full(SNDR_POINTS, 512.0), SNDR_CYCLES),
])
def test_sndr_refuses_a_missing_or_garbled_record(record, cycles):
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, cycles)
