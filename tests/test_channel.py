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


def strike_points(line):
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[::2], values[1::2]))


def test_strike_charge_is_the_specified_one():
    hit = channel.Strike("xdut.xcore.vs", 1e-6)
    points = strike_points(hit.line("strike0"))
    charge = sum((later - early) * (first + second) / 2 for (early, first), (later, second) in zip(points, points[1:]))
    assert charge == pytest.approx(20.74e-15, rel=1e-3)
    assert hit.line("strike0").startswith("istrike0 0 xdut.xcore.vs ")


def test_strike_rises_in_picoseconds_and_has_a_sign():
    points = strike_points(channel.Strike("n", 1e-6).line("strike0"))
    peak_time, peak = max(points, key=lambda point: point[1])
    assert 1e-6 < peak_time < 1e-6 + 30e-12
    # double exponential of 5 ps and 100 ps peaks at 0.81 of charge / (100 ps - 5 ps), 15.8 ps from its start
    assert peak == pytest.approx(0.81 * 20.74e-15 / 95e-12, rel=0.05)
    assert points[-1][1] == 0.0 and points[1] == (1e-6, 0.0)
    negative = strike_points(channel.Strike("n", 1e-6, -channel.STRIKE_CHARGE).line("strike1"))
    assert [current for _, current in negative] == pytest.approx([-current for _, current in points])


def test_bridge_steps_at_each_publish():
    lines = channel.bridge((channel.Frame(0.01), channel.Frame(-0.02)))
    plus = lines[0].split("pwl(")[1].rstrip(")").split()
    points = [(float(time), float(volts)) for time, volts in zip(plus[::2], plus[1::2])]
    assert points[0] == pytest.approx((0.0, 0.905))
    assert points[1] == pytest.approx((47.75e-6, 0.905))
    assert points[2] == pytest.approx((47.85e-6, 0.89))
    minus = lines[1].split("pwl(")[1].rstrip(")").split()
    assert float(minus[-1]) == pytest.approx(0.91)
