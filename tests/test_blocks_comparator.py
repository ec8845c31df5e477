import pathlib

import pytest

from coquina import ngspice
from coquina.blocks import LEVELS, comparator
from coquina.blocks.common import LSB

CASES = pathlib.Path(__file__).parent / "cases" / "blocks"
NAMES = comparator.figure_names(2)


def read(name):
    log = (CASES / name).read_text()
    ngspice.check(log)
    return ngspice.values(log, NAMES)


def search(vs, trip):
    """Figures of a search that ends 1/32 lsb either side of trip, with the first stage of the known noise case."""
    figures = {"t_int": 147.509e-9, "cm_fall": 0.367597, "gm_0": 6.6e-6, "id_0": 0.22e-6, "gm_1": 6.6e-6,
               "id_1": -0.22e-6}
    distances = (-6, 2, -1, 0.5, -0.25, 0.125, -0.0625, -0.03125, 0.03125)
    for k, distance in zip(comparator.COMPARISONS, distances):
        figures.update({f"input_{k}": trip + distance * LSB, f"vs_{k}": vs, f"high_{k}": float(distance > 0),
                        f"decided_{k}": 1.0})
    return figures


def test_trip_from_log():
    vs, trip = comparator.trip(read("comparator_good.log"))
    assert vs == pytest.approx(0.897677)
    assert trip == pytest.approx((0.00131001 + 0.00133913) / 2, rel=1e-9)


def test_fit_recovers_known_coefficients():
    p0, p1, p2 = 1.34e-3, -2.0e-4, -1.2e-4
    results = [search(level, p0 + p1 * (level - 0.9) + p2 * (level - 0.9) ** 2) for level in LEVELS]
    found = comparator.parameters(results, 27.0, 2)
    assert (found["cmp_p0"], found["cmp_p1"], found["cmp_p2"]) == pytest.approx((p0, p1, p2), rel=1e-6)


def test_noise_known_case():
    # per side gm = 6.6 uS, id = 0.22 uA, t_int = 147.5 ns, common-mode fall 0.3676 V, 27 C: shot noise
    # 2 q id / (gm^2 t_int) gives 104.7 uV, and the reset noise 2 k T / (c a^2) with c = 88.3 fF and a = 11.03
    # gives 28.2 uV
    figures = search(0.9, 1e-3)
    assert comparator.noise(figures, 27.0, 2) == pytest.approx(108.37e-6, rel=1e-3)
    figures["id_0"] = 0.0
    figures["id_1"] = 0.0
    with pytest.raises(ValueError):
        comparator.noise(figures, 27.0, 2)


def test_search_without_trip_or_with_wide_bracket_fails():
    with pytest.raises(ValueError):
        comparator.trip(read("comparator_no_trip.log"))
    with pytest.raises(ValueError):
        comparator.trip(read("comparator_undecided.log"))


@pytest.mark.parametrize("old, new", [("cm_fall", "cm_fell"), ("t_int = 1.4750900000e-07", "t_int = 1.47e"),
                                      ("input_5 = 0.00179578", "input_5 = nan")])
def test_missing_and_garbled_values_fail(old, new):
    log = (CASES / "comparator_good.log").read_text()
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.values(log.replace(old, new), NAMES)


def test_failed_measure_fails():
    with pytest.raises(ngspice.SimulationFailed):
        read("comparator_failed_measure.log")


def test_pair_devices_of_extracted_core():
    devices = comparator.pair_devices((CASES / "core_pair.spice").read_text())
    assert devices == [f"m.xdut.{name}.msky130_fd_pr__nfet_01v8_lvt" for name in ("x17", "x24", "x54", "x61")]
    with pytest.raises(ValueError):
        comparator.pair_devices(".subckt core a b\n.ends\n")
