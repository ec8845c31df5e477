import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import tolerance

CASES = ROOT / "tests" / "cases"


def log_of(*codes, vdd=1.8):
    lines = []
    for index, code in enumerate(codes):
        lines += [f"code{bit}_f{index} = {vdd if code >> bit & 1 else 0.0}" for bit in range(10)]
        lines += [f"valid_f{index} = {vdd}", f"code_range_f{index} = {vdd}"]
    return "\n".join(lines) + "\n"


def test_codes_of_every_frame_in_order():
    assert tolerance.frame_codes(log_of(79, 935), 1.8) == [79, 935]
    assert tolerance.frame_codes(log_of(935, 79, 512), 1.8) == [935, 79, 512]


def test_captured_log_gives_its_code():
    assert tolerance.frame_codes((CASES / "conversion_good.log").read_text(), 1.8) == [613]


def test_missing_bit_or_low_valid_fails():
    text = log_of(79).replace("code3_f0", "codex_f0")
    with pytest.raises(tolerance.ngspice.SimulationFailed):
        tolerance.frame_codes(text, 1.8)
    with pytest.raises(tolerance.ngspice.SimulationFailed):
        tolerance.frame_codes(log_of(79).replace("valid_f0 = 1.8", "valid_f0 = 0.0"), 1.8)


def test_deck_without_tran_fails(tmp_path):
    (tmp_path / "ends0.sp").write_text("title\n.end\n")
    with pytest.raises(ValueError):
        tolerance.tighter(tmp_path, "ends0", "1e-4")
    (tmp_path / "ends0.sp").write_text("title\n.options klu\n.tran 5n 1u\n.end\n")
    assert ".options reltol=1e-4\n.tran 5n 1u" in tolerance.tighter(tmp_path, "ends0", "1e-4").read_text()
