"""One conversion of the whole channel, outside sign-off.

Usage: python3 benches/convert.py [--range fine|coarse] [--input-mv MV] [--corner tt|ss_cold|ff_hot]
       [--reltol R] [--gear] [--folder DIR]
"""

import argparse
import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from coquina import channel, corners  # noqa: E402
from coquina.ngspice import SimulationFailed  # noqa: E402

INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]


def corner_files(folder, corner):
    header = folder / "header.spice"
    header.write_text(corners.header(corner))
    netlist = folder / "cells.spice"
    leaves = [channel.ROOT / leaf for leaf in channel.LEAVES]
    cells = corners.kit() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    netlist.write_text("".join(f".include \"{path}\"\n" for path in [*leaves, cells]))
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    return header, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description="one conversion of the whole channel")
    parser.add_argument("--range", choices=("fine", "coarse"), default="fine")
    parser.add_argument("--input-mv", type=float, default=20.0, help="differential input in mV")
    parser.add_argument("--corner", choices=sorted(corners.CORNERS), default="tt")
    parser.add_argument("--reltol", type=float, help="ngspice reltol, for a check of the code against tolerance")
    parser.add_argument("--gear", action="store_true", help="gear integration in place of trapezoidal")
    parser.add_argument("--folder", type=pathlib.Path, default=channel.ROOT / "build/convert")
    args = parser.parse_args(argv)
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = corners.CORNERS[args.corner]
    header, netlist = corner_files(folder, corner)
    if args.reltol:
        channel.OPTIONS += f" reltol={args.reltol:g}"
    if args.gear:
        channel.OPTIONS += " method=gear"
    gain_select = 1 if args.range == "fine" else 0
    run = channel.Run((channel.Frame(args.input_mv * 1e-3),), gain_select)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    [(code, code_range)], _ = channel.convert(run, folder, "conversion", header, netlist, corner.vdd)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ideal = 512 + args.input_mv * 1e-3 * (8 if gain_select else 1) * 1024
    print(f"range {args.range}, input {args.input_mv:+.3f} mV at {args.corner}: code {code} (ideal {ideal:.1f}), "
          f"code_range {code_range}")
    print(f"ngspice cpu {cpu:.1f} s; deck and log in {folder}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError) as error:
        sys.exit(f"error: {error}")
