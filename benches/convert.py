"""One conversion of the whole channel at the typical corner, outside sign-off.

Usage: python3 benches/convert.py [--range fine|coarse] [--input-mv MV]
"""

import argparse
import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from coquina import channel  # noqa: E402
from coquina.ngspice import SimulationFailed  # noqa: E402

INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]


def typical_files(folder):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    header = folder / "header.spice"
    header.write_text(f".lib {pdk}/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n")
    netlist = folder / "cells.spice"
    leaves = [channel.ROOT / leaf for leaf in channel.LEAVES]
    netlist.write_text("".join(f".include \"{path}\"\n" for path in
                               [*leaves, pdk / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]))
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    return header, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description="one conversion at tt")
    parser.add_argument("--range", choices=("fine", "coarse"), default="fine")
    parser.add_argument("--input-mv", type=float, default=20.0, help="differential input in mV")
    parser.add_argument("--folder", type=pathlib.Path, default=channel.ROOT / "build/convert")
    args = parser.parse_args(argv)
    args.folder.mkdir(parents=True, exist_ok=True)
    header, netlist = typical_files(args.folder.resolve())
    gain_select = 1 if args.range == "fine" else 0
    started = time.process_time()
    run = channel.Run((channel.Frame(args.input_mv * 1e-3),), gain_select)
    os.environ["SPICE_USERINIT_DIR"] = str(args.folder.resolve())
    [(code, code_range)], _ = channel.convert(run, args.folder, "conversion", header, netlist, 1.8)
    cpu = time.process_time() - started + sum(os.times()[2:4])
    ideal = 512 + args.input_mv * 1e-3 * (8 if gain_select else 1) * 1024
    print(f"range {args.range}, input {args.input_mv:+.3f} mV: code {code} (ideal {ideal:.1f}), code_range {code_range}")
    print(f"ngspice cpu {cpu:.1f} s; deck and log in {args.folder}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError) as error:
        sys.exit(f"error: {error}")
