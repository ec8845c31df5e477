"""8-level DC sweep of the whole channel, one single conversion a level.

Usage: python3 benches/sweep.py fine|coarse, run by signoff with its SIGNOFF_* environment.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from coquina import benchrun, channel, linearity  # noqa: E402
from coquina.ngspice import GATE, SimulationFailed  # noqa: E402

RANGES = {"coarse": 0, "fine": 1}


def main(name):
    if name not in RANGES:
        sys.exit(f"error: the range is fine or coarse, not {name!r}")
    gain_select = RANGES[name]
    setting = benchrun.Setting()

    ends = linearity.end_levels(channel.FULL_SCALE[gain_select])
    low_code, high_code = setting.convert([channel.Frame(level) for level in ends], gain_select, "ends", GATE)
    line = linearity.EndLine(ends[0], low_code, ends[1], high_code)
    levels = line.inner_levels()
    codes = setting.convert([channel.Frame(level) for level in levels], gain_select, "inner")

    for level, code in zip([*ends, *levels], [low_code, high_code, *codes]):
        print(f"input {level * 1e3:+9.4f} mV: code {code:4d}, error {line.error(level, code):+.3f} LSB")
    print(f"err_lsb = {abs(linearity.worst_error(line, levels, codes)):.4f}")
    print(f"offset_lsb = {line.offset():.4f}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (SimulationFailed, ValueError, KeyError, TypeError) as error:
        sys.exit(f"error: {error}")
