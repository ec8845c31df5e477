"""8-level DC sweep of the whole channel, one single conversion a level.

Usage: python3 benches/sweep.py fine|coarse, run by signoff with its SIGNOFF_* environment.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from coquina import channel, linearity  # noqa: E402
from coquina.ngspice import SimulationFailed  # noqa: E402

RANGES = {"coarse": 0, "fine": 1}


def main(name):
    if name not in RANGES:
        sys.exit(f"error: the range is fine or coarse, not {name!r}")
    gain_select = RANGES[name]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])

    def convert(level, tag):
        code, code_range, _ = channel.convert(channel.Conversion(level, gain_select), folder, tag, header, netlist, vdd)
        if code_range != gain_select:
            raise SimulationFailed(f"{tag}: code_range is {code_range}, the conversion ran at range {gain_select}")
        print(f"{tag}: input {level * 1e3:+.4f} mV, code {code}", flush=True)
        return code

    low_level, high_level = linearity.end_levels(channel.FULL_SCALE[gain_select])
    line = linearity.EndLine(low_level, convert(low_level, "end_low"), high_level, convert(high_level, "end_high"))
    levels = line.inner_levels()
    codes = [convert(level, f"inner{index}") for index, level in enumerate(levels, 1)]
    for level, code in zip(levels, codes):
        print(f"error at {level * 1e3:+.4f} mV: {line.error(level, code):+.3f} LSB")
    worst = linearity.worst_error(line, levels, codes)
    print(f"err_lsb = {abs(worst):.4f}")
    print(f"offset_lsb = {line.offset():.4f}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (SimulationFailed, ValueError, KeyError, TypeError) as error:
        sys.exit(f"error: {error}")
