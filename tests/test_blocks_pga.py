import pathlib

import numpy
import pytest

from coquina import ngspice
from coquina.blocks import pga

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "blocks"


def transfer(coefficients, inputs):
    return [sum(p * x ** power for power, p in enumerate(coefficients)) for x in inputs]


@pytest.mark.parametrize("gain_select, coefficients", [(0, (0.9007, 0.9905, 0.012, -0.04)),
                                                        (1, (0.8994, 7.66, -1.5, 120.0))])
def test_fit_returns_the_cubic_of_the_transfer(gain_select, coefficients):
    full_scale = pga.FULL_SCALE[gain_select]
    inputs = numpy.linspace(-1.1 * full_scale, 1.1 * full_scale, pga.POINTS)
    fitted = pga.fit(inputs, transfer(coefficients, inputs), full_scale)
    assert fitted == pytest.approx(coefficients, rel=1e-6)


def test_fit_leaves_out_points_beyond_the_full_scale():
    inputs = numpy.linspace(-0.55, 0.55, pga.POINTS)
    outputs = transfer((0.9, 1.0, 0.0, 0.0), inputs)

    # a step beyond full scale would bend a fit that took those points
    outputs = [output + (0.3 if abs(x) > 0.5 else 0) for x, output in zip(inputs, outputs)]
    assert pga.fit(inputs, outputs, 0.5) == pytest.approx((0.9, 1.0, 0.0, 0.0), abs=1e-9)


def test_fit_needs_points_over_the_whole_range():
    inputs = numpy.linspace(-0.05, 0.2, 21)
    with pytest.raises(ValueError):
        pga.fit(inputs, transfer((0.9, 1.0, 0, 0), inputs), 0.5)
    with pytest.raises(ValueError):
        pga.fit([0.0, numpy.nan] * 10, [0.9] * 20, 0.5)


def test_log_gives_the_parameters_of_its_gain_select():
    log = (CASES / "pga1_good.log").read_text()
    result = pga.parameters(ngspice.values(log, pga.figure_names()), 1, 1.8)
    assert sorted(result) == ["pga1_noise", "pga1_p0", "pga1_p1", "pga1_p2", "pga1_p3"]
    assert [result[f"pga1_p{power}"] for power in range(4)] == pytest.approx((0.9, 7.7, -2.0, 15.0), rel=1e-6)
    assert result["pga1_noise"] == pytest.approx(2.5972556246e-04)


@pytest.mark.parametrize("case", ["pga1_cut.log", "pga1_garbled.log"])
def test_missing_or_garbled_figure_raises(case):
    log = (CASES / case).read_text()
    with pytest.raises(ngspice.SimulationFailed):
        pga.parameters(ngspice.values(log, pga.figure_names()), 1, 1.8)


def test_silent_poly_resistors_raise():
    log = (CASES / "pga1_silent_poly.log").read_text()
    with pytest.raises(ValueError):
        pga.parameters(ngspice.values(log, pga.figure_names()), 1, 1.8)


def test_sweep_of_another_range_raises():
    log = (CASES / "pga1_good.log").read_text()
    with pytest.raises(ValueError):
        pga.parameters(ngspice.values(log, pga.figure_names()), 0, 1.8)


def test_unbiased_op_amp_raises():
    log = (CASES / "pga1_good.log").read_text().replace("bias_ok_v = 1.8", "bias_ok_v = 0.0")
    with pytest.raises(ngspice.SimulationFailed):
        pga.parameters(ngspice.values(log, pga.figure_names()), 1, 1.8)
