import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import bench_cost

LOG = ROOT / "tests" / "cases" / "usage" / "signoff.log"


def test_costs_of_a_known_log():
    processes, machine, readings = bench_cost.read(LOG)
    found = bench_cost.costs(processes, machine, readings)
    sweep = found["coquina sweep_fine"]
    # pid 12 ran again later in another folder, and counts as a run of its own
    assert sweep.runs == 3
    assert sweep.cpu == pytest.approx(9.0)
    assert sweep.chain == pytest.approx(2.0)
    assert (sweep.start, sweep.end) == (pytest.approx(1.0), pytest.approx(4.0))
    assert sweep.peak_mb == pytest.approx(1370)
    assert found["core hold"].cpu == pytest.approx(0.5)
    assert found["core cells"].runs == 1
    assert found["coquina fault miller_quarter"].cpu == pytest.approx(0.4)
    assert found["coquina pga_loop"].start == pytest.approx(2.0)


def test_summary_and_table():
    processes, machine, readings = bench_cost.read(LOG)
    lines = bench_cost.summary(processes, machine, readings)
    assert "ngspice cpu = 11 s, every simulator's cpu = 12 s" in lines
    assert "peak memory in use on the machine = 3.03 GB" in lines
    assert "most simulators at once = 3" in lines
    text = bench_cost.table(bench_cost.costs(processes, machine, readings))
    assert "| coquina sweep_fine | 3 | 9 | 2 | 1 | 4 | 1.34 |" in text
    # rows in order of their start
    assert text.index("core hold") < text.index("coquina pga_loop") < text.index("core cells")


@pytest.mark.parametrize("first, second", [(900, 400), (400, 900)])
def test_peak_is_the_largest_sum_in_either_order(tmp_path, first, second):
    folder = "/x/build/signoff/coquina/spec/strike/tt"
    lines = ["0 mem 100",
             f"1 proc 1:1 ngspice 1 {first} {folder}", f"1 proc 2:1 ngspice 1 300 {folder}",
             f"2 proc 1:1 ngspice 2 {second} {folder}", f"2 proc 2:1 ngspice 2 300 {folder}", "2 mem 100"]
    (tmp_path / "usage.log").write_text("\n".join(lines) + "\n")
    processes, machine, readings = bench_cost.read(tmp_path / "usage.log")
    assert bench_cost.costs(processes, machine, readings)["coquina strike"].peak_mb == pytest.approx(1200)


def test_memory_above_the_bound_fails(capsys):
    with pytest.raises(SystemExit, match="above 2.0 GB"):
        bench_cost.main([str(LOG), "--max-memory-gb", "2"])
    bench_cost.main([str(LOG), "--max-memory-gb", "4"])
    assert "| coquina sweep_fine |" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "100.0 mem\n", "100.0 mem 10\n101.0 proc 11 ngspice 1.0 700\n",
                                  "100.0 mem 10\n101.0 proc x:1 ngspice 1.0 700 /a\n", "100.0 mem 10\n"])
def test_garbled_or_empty_log_fails(tmp_path, text):
    (tmp_path / "usage.log").write_text(text)
    with pytest.raises(ValueError):
        bench_cost.read(tmp_path / "usage.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_cost.main([str(tmp_path / "none.log")])
