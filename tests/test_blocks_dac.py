import pathlib

import pytest

from coquina import ngspice
from coquina.blocks import SWEEP_TAPS, dac

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "blocks"


def test_interpolation_is_linear_between_taps_and_held_beyond():
    spread = dac.interpolate({64: -1e-3, 192: 1e-3, 960: 2e-3})
    assert len(spread) == 1024
    assert spread[0] == spread[63] == pytest.approx(-1e-3)
    assert spread[128] == pytest.approx(0.0)
    assert spread[96] == pytest.approx(-0.5e-3)
    assert spread[576] == pytest.approx(1.5e-3)
    assert spread[960] == spread[1023] == pytest.approx(2e-3)


def test_taps_add_the_error_to_the_operating_point():
    operating = [0.4 + k / 1024 for k in range(1024)]
    result = dac.taps(operating, {64: operating[64] - 2e-3, 960: operating[960] + 1e-3})
    assert result[64] == pytest.approx(operating[64] - 2e-3)
    assert result[10] == pytest.approx(operating[10] - 2e-3)
    assert result[512] == pytest.approx(operating[512] - 0.5e-3)
    assert result[1023] == pytest.approx(operating[1023] + 1e-3)


def test_log_gives_every_tap():
    result = dac.parameters(ngspice.values((CASES / "dac_good.log").read_text(), dac.figure_names()))
    assert len(result) == 1024
    line = [0.4004 + k * 0.9992 / 1024 for k in range(1024)]
    assert result["tap_0"] == pytest.approx(line[0] - 0.7e-3, abs=1e-9)
    assert result["tap_64"] == pytest.approx(line[64] - 0.7e-3, abs=1e-9)
    assert result["tap_128"] == pytest.approx(line[128] - 0.65e-3, abs=1e-9)
    assert result["tap_960"] == pytest.approx(line[960] + 1.6e-3, abs=1e-9)
    assert result["tap_1023"] == pytest.approx(line[1023] + 1.6e-3, abs=1e-9)
    assert all(f"tap_{tap}" in result for tap in SWEEP_TAPS)


@pytest.mark.parametrize("case", ["dac_cut.log", "dac_garbled.log"])
def test_missing_or_garbled_figure_raises(case):
    with pytest.raises(ngspice.SimulationFailed):
        dac.parameters(ngspice.values((CASES / case).read_text(), dac.figure_names()))


def test_taps_that_do_not_rise_raise():
    with pytest.raises(ValueError):
        dac.parameters(ngspice.values((CASES / "dac_falling.log").read_text(), dac.figure_names()))
