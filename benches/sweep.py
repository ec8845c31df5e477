"""8-level DC sweep of the whole channel, one single conversion a level.

Usage: python3 benches/sweep.py fine|coarse, run by signoff with its SIGNOFF_* environment.
"""

import concurrent.futures
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from coquina import benchrun, blocks, channel, linearity, model  # noqa: E402
from coquina.ngspice import GATE, SimulationFailed  # noqa: E402

RANGES = {"coarse": 0, "fine": 1}


def main(name):
    if name not in RANGES:
        sys.exit(f"error: the range is fine or coarse, not {name!r}")
    gain_select = RANGES[name]
    setting = benchrun.Setting()

    # the model's block decks start beside the end conversions, at a corner only
    at_corner = not mismatch_sample(setting.header)
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        if at_corner:
            decks = pool.submit(blocks.parameters, blocks.Corner.from_environment(), setting.folder / "blocks",
                                (gain_select,), GATE)
        ends = linearity.end_levels(channel.FULL_SCALE[gain_select])
        low_code, high_code = setting.convert([channel.Frame(level) for level in ends], gain_select, "ends", GATE)
        line = linearity.EndLine(ends[0], low_code, ends[1], high_code)
        levels = line.inner_levels()
        codes = setting.convert([channel.Frame(level) for level in levels], gain_select, "inner")

        for level, code in zip([*ends, *levels], [low_code, high_code, *codes]):
            print(f"input {level * 1e3:+9.4f} mV: code {code:4d}, error {line.error(level, code):+.3f} LSB")
        print(f"err_lsb = {abs(linearity.worst_error(line, levels, codes)):.4f}")
        print(f"offset_lsb = {line.offset():.4f}")
        if not at_corner:
            return

        parameters = decks.result()
    model_codes = model.convert_levels(setting.folder / "model", "levels", parameters, gain_select, [*ends, *levels])
    for level, code, modelled in zip([*ends, *levels], [low_code, high_code, *codes], model_codes):
        print(f"model {level * 1e3:+9.4f} mV: code {modelled:4d}, transistors {code:4d}")
    print(f"agree_lsb = {max(abs(modelled - code) for code, modelled in zip([low_code, high_code, *codes], model_codes))}")


def mismatch_sample(header):
    """Whether signoff's header switches device mismatch on."""
    found = re.search(r"^\.param MC_MM_SWITCH=(\d)", pathlib.Path(header).read_text(), re.M)
    if not found:
        raise ValueError(f"{header} does not set MC_MM_SWITCH")
    return found.group(1) == "1"


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (SimulationFailed, ValueError, KeyError, TypeError) as error:
        sys.exit(f"error: {error}")
