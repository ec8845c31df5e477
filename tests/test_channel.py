import pathlib

import pytest

from coquina import channel, ngspice

CASES = pathlib.Path(__file__).parent / "cases"
NAMES = channel.figure_names(channel.Run((channel.Frame(0.0),), 1))


def figures(name):
    log = (CASES / name).read_text()
    ngspice.check(log)
    return ngspice.values(log, NAMES)


def test_code_from_bits():
    # bits 9, 6, 5, 2 and 0 high
    assert channel.frame_code(figures("conversion_good.log"), 0, 1.8) == (613, 1)


@pytest.mark.parametrize("name", ["conversion_timestep.log", "conversion_failed_measure.log"])
def test_broken_runs_fail(name):
    with pytest.raises(ngspice.SimulationFailed):
        figures(name)


@pytest.mark.parametrize("name", ["conversion_no_valid.log", "conversion_midrail.log"])
def test_unpublished_or_undecided_outputs_fail(name):
    with pytest.raises(ngspice.SimulationFailed):
        channel.frame_code(figures(name), 0, 1.8)


def test_missing_and_garbled_values_fail():
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.values("code0_f0 = 1.8\n", ["code0_f0", "code1_f0"])
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.values("code0_f0 = 1.8e\n", ["code0_f0"])


def test_strike_charge_is_the_specified_one():
    hit = channel.Strike("xdut.xcore.vs", 1e-6)
    peak = float(hit.line("strike0").split("exp(")[1].split()[1])
    assert peak * (channel.STRIKE_FALL - channel.STRIKE_RISE) == pytest.approx(20.74e-15, rel=1e-4)
    negative = channel.Strike("n", 1e-6, -channel.STRIKE_CHARGE).line("strike1")
    assert float(negative.split("exp(")[1].split()[1]) == pytest.approx(-peak)
    assert hit.line("strike0").startswith("istrike0 0 xdut.xcore.vs ")


def test_bridge_steps_at_each_publish():
    lines = channel.bridge((channel.Frame(0.01), channel.Frame(-0.02)))
    plus = lines[0].split("pwl(")[1].rstrip(")").split()
    points = [(float(time), float(volts)) for time, volts in zip(plus[::2], plus[1::2])]
    assert points[0] == pytest.approx((0.0, 0.905))
    assert points[1] == pytest.approx((47.75e-6, 0.905))
    assert points[2] == pytest.approx((47.85e-6, 0.89))
    minus = lines[1].split("pwl(")[1].rstrip(")").split()
    assert float(minus[-1]) == pytest.approx(0.91)
