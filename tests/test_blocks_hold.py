import pathlib

import pytest

from coquina import ngspice
from coquina.blocks import LEVELS, hold

CASES = pathlib.Path(__file__).parent / "cases" / "blocks"


def read(name):
    log = (CASES / name).read_text()
    ngspice.check(log)
    return ngspice.values(log, hold.NAMES)


def synthetic(pedestal, drift, gain_offset=0.0):
    results = []
    for level in LEVELS:
        x = level - 0.9 + gain_offset
        first = 0.9 + x + pedestal[0] + pedestal[1] * x + pedestal[2] * x * x
        results.append({"vsampled": 0.9 + x, "vfirst": first, "vlast": first + drift[0] + drift[1] * x + drift[2] * x * x})
    return results


def test_fit_recovers_known_coefficients():
    pedestal = (-2.35e-3, 4.1e-4, -4.7e-4)
    drift = (2.3e-5, -3.0e-5, 6.0e-6)
    found = hold.parameters(synthetic(pedestal, drift) + synthetic(drift, pedestal, 1e-3), (0, 1), 27.0)
    for name, expected in zip(("hold0_p0", "hold0_p1", "hold0_p2", "drift0_p0", "drift0_p1", "drift0_p2"),
                              pedestal + drift):
        assert found[name] == pytest.approx(expected, rel=1e-6)
    assert found["hold1_p2"] == pytest.approx(drift[2], rel=1e-6)
    assert found["drift1_p1"] == pytest.approx(pedestal[1], rel=1e-6)


def test_one_gain_select():
    found = hold.parameters(synthetic((0, 0, 1e-3), (0, 0, 0)), (1,), -40.0)
    assert sorted(found) == ["drift1_p0", "drift1_p1", "drift1_p2", "hold1_p0", "hold1_p1", "hold1_p2", "ktc_noise"]
    assert found["hold1_p2"] == pytest.approx(1e-3, rel=1e-6)


def test_ktc_noise():
    # sqrt(1.380649e-23 x 300.15 / 16e-12)
    assert hold.ktc_noise(27.0, 16e-12) == pytest.approx(16.0935e-6, rel=1e-4)
    assert hold.ktc_noise(-40.0, 16e-12) == pytest.approx(14.1840e-6, rel=1e-4)


def test_ktc_noise_of_the_held_network():
    # c1, c2 and the unit on vs: sqrt(1.380649e-23 x 300.15 / 17e-12)
    assert hold.ktc_noise(27.0) == pytest.approx(15.6130e-6, rel=1e-4)
    assert hold.ktc_noise(-40.0) == pytest.approx(13.7605e-6, rel=1e-4)


def test_good_log():
    figures = read("hold_good.log")
    assert figures["vfirst"] - figures["vsampled"] == pytest.approx(-2.355e-3, abs=1e-7)


@pytest.mark.parametrize("name", ["hold_missing.log", "hold_garbled.log", "hold_timestep.log"])
def test_broken_logs_fail(name):
    with pytest.raises(ngspice.SimulationFailed):
        read(name)


def test_missing_level_or_unsampled_vpga_fails():
    results = synthetic((0, 0, 0), (0, 0, 0))
    with pytest.raises(ValueError):
        hold.parameters(results[:2], (0,), 27.0)
    results[1]["vsampled"] = 0.0
    with pytest.raises(ValueError):
        hold.parameters(results, (0,), 27.0)
