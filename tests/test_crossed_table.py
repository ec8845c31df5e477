import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossed_table

CONFIGS = [ROOT / "crossed" / "coquina.toml", ROOT / "crossed" / "core.toml"]
LOGS = ROOT / "tests" / "cases" / "crossed"


def result_line(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


# the phase log is a run of a copy of the deck with an unknown subcircuit, and the hold log a run whose deck
# could not find its include
def test_captured_logs():
    text, failures = crossed_table.table(CONFIGS, LOGS)
    cells = result_line(text, "pga_phase_margin").split(" | ")
    assert cells[1] == "at least 60 deg"
    assert cells[2] == "79.03 met"
    assert cells[3].startswith("failed (")

    assert "| 0.5647 missed |" in result_line(text, "dac_error_bow")
    assert "| failed (" in result_line(text, "phase_delay_min")
    assert "| failed (" in result_line(text, "hold_pedestal_bow")
    assert "unknown subckt" in text
    assert "exit status 2, SIGNOFF ERROR" in text
    assert "| ss_rc_low | ss | 1.71 V | -40 C | low | low |" in text
    assert "| pga_loop | 525d527 | opamp, pga_net, core |" in text

    # every crossing of crossed/corners.toml but ss_hot was not run, and ss_hot failed for phase and hold
    failed_at_ss_hot = {row for row, corner, _ in failures if corner == "ss_hot"}
    assert failed_at_ss_hot == {"phase_delay_min", "phase_delay_max", "hold_pedestal_bow", "hold_drift"}
    assert len(failures) == 4 + 8 * 6


def test_garbled_row_fails(tmp_path):
    shutil.copy(LOGS / "dac_error.ss_hot.log", tmp_path)
    text = (LOGS / "pga_loop.ss_hot.log").read_text().replace("79.02773 deg", "79.0x deg")
    (tmp_path / "pga_loop.ss_hot.log").write_text(text)
    with pytest.raises(ValueError):
        crossed_table.table(CONFIGS, tmp_path)


def test_row_of_another_corner_fails(tmp_path):
    text = (LOGS / "pga_loop.ss_hot.log").read_text()
    (tmp_path / "pga_loop.sf_hot.log").write_text(text)
    with pytest.raises(ValueError):
        crossed_table.table(CONFIGS, tmp_path)


def test_unfinished_or_missing_logs_fail(tmp_path):
    with pytest.raises(ValueError):
        crossed_table.table(CONFIGS, tmp_path)

    text = (LOGS / "pga_loop.ss_hot.log").read_text()
    (tmp_path / "pga_loop.ss_hot.log").write_text(text.rsplit("exit", 1)[0])
    with pytest.raises(ValueError):
        crossed_table.table(CONFIGS, tmp_path)
