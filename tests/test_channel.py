import pathlib

import pytest

from coquina import channel, ngspice

CASES = pathlib.Path(__file__).parent / "cases"
NAMES = [f"code{bit}" for bit in range(10)] + ["valid", "code_range"]


def figures(name):
    log = (CASES / name).read_text()
    ngspice.check(log)
    return ngspice.values(log, NAMES)


def test_code_from_bits():
    # bits 9, 6, 5, 2 and 0 high
    assert channel.bits_to_code(figures("conversion_good.log"), 1.8) == (613, 1)


@pytest.mark.parametrize("name", ["conversion_timestep.log", "conversion_failed_measure.log"])
def test_broken_runs_fail(name):
    with pytest.raises(ngspice.SimulationFailed):
        figures(name)


@pytest.mark.parametrize("name", ["conversion_no_valid.log", "conversion_midrail.log"])
def test_unpublished_or_undecided_outputs_fail(name):
    with pytest.raises(ngspice.SimulationFailed):
        channel.bits_to_code(figures(name), 1.8)


def test_missing_and_garbled_values_fail():
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.values("code0 = 1.8\n", ["code0", "code1"])
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.values("code0 = 1.8e\n", ["code0"])


def test_strike_charge_is_the_specified_one():
    hit = channel.Strike("xdut.xcore.vs", 1e-6)
    peak = float(hit.lines()[0].split("exp(")[1].split()[1])
    assert peak * (channel.STRIKE_FALL - channel.STRIKE_RISE) == pytest.approx(20.74e-15, rel=1e-4)
    negative = channel.Strike("n", 1e-6, -channel.STRIKE_CHARGE).lines()[0]
    assert float(negative.split("exp(")[1].split()[1]) == pytest.approx(-peak)
    assert hit.lines()[0].startswith("istrike 0 xdut.xcore.vs ")


def test_bridge_polarity():
    lines = channel.bench(channel.Conversion(0.01, 1))
    plus = next(line for line in lines if line.startswith("vbridgep"))
    minus = next(line for line in lines if line.startswith("vbridgen"))
    assert float(plus.split()[-1]) == pytest.approx(0.905)
    assert float(minus.split()[-1]) == pytest.approx(0.895)
