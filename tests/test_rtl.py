import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_bench(tmp_path, *extra):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "sar_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *extra, str(ROOT / "rtl/sar.sv"), str(ROOT / "tests/rtl/sar_tb.sv")],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", done.stdout, re.M)
    assert summary, f"the bench printed no summary:\n{done.stdout[-2000:]}"
    return int(summary[1]), int(summary[2]), done.stdout


def test_reset_first_frame_range_and_bias_cases(tmp_path):
    passed, failed, log = run_bench(tmp_path)
    assert passed > 0
    assert failed == 0, log
