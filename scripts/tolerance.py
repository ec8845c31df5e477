"""Convert a sweep's levels once more at a tighter ngspice tolerance, from the decks that the sweep wrote.

Usage: python3 scripts/tolerance.py SWEEP_FOLDER [RELTOL]

SWEEP_FOLDER is a run folder of benches/sweep.py (for example build/signoff/coquina/spec/sweep_fine/tt). Each of
its decks is copied with the tolerance added and run beside the original, with the start-up file that signoff
wrote for the sweep (one thread, the kit's behaviour mode, no model check), and the codes of both are printed
frame by frame, in the order of the sweep's own listing.
"""

import concurrent.futures
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from coquina import channel, ngspice  # noqa: E402

DECKS = ("ends0", "inner0", "inner1")
INPUT = re.compile(r"^input\s+(\S+) mV: code\s+(\d+), error", re.M)


def frame_codes(log_text, vdd):
    names = sorted({name for name, _ in ngspice.VALUE.findall(log_text) if name.lower().startswith("valid_f")})
    frames = len(names)
    figures = ngspice.values(log_text, [f"{name}_f{index}" for index in range(frames)
                                        for name in (*(f"code{bit}" for bit in range(10)), "valid", "code_range")])
    return [channel.frame_code(figures, index, vdd)[0] for index in range(frames)]


def tighter(folder, name, reltol):
    deck = (folder / f"{name}.sp").read_text()
    if ".tran" not in deck:
        raise ValueError(f"{folder / name}.sp has no .tran line")
    path = folder / f"{name}_reltol.sp"
    path.write_text(deck.replace(".tran", f".options reltol={reltol}\n.tran", 1))
    return path


def main(argv):
    if len(argv) not in (1, 2):
        sys.exit("usage: tolerance.py SWEEP_FOLDER [RELTOL]")
    folder = pathlib.Path(argv[0]).resolve()
    reltol = argv[1] if len(argv) == 2 else "1e-4"
    listing = INPUT.findall((folder / "command.log").read_text())
    if len(listing) != 8:
        raise ValueError(f"{folder}/command.log lists {len(listing)} levels, not 8")
    vdd = float(re.search(r"vdd=(\S+)", (folder / "header.spice").read_text()).group(1))
    start_up = folder.parents[2] / "spice"
    if not (start_up / ".spiceinit").is_file():
        raise ValueError(f"{start_up}/.spiceinit is missing: give a run folder of signoff")
    os.environ |= {"SPICE_USERINIT_DIR": str(start_up), "OMP_NUM_THREADS": "1"}

    paths = [tighter(folder, name, reltol) for name in DECKS]
    with concurrent.futures.ThreadPoolExecutor(len(paths)) as pool:
        list(pool.map(lambda path: ngspice.run(path, []), paths))
    default = [code for name in DECKS for code in frame_codes((folder / f"{name}.log").read_text(), vdd)]
    tight = [code for name in DECKS for code in frame_codes((folder / f"{name}_reltol.log").read_text(), vdd)]
    if [int(code) for _, code in listing] != default:
        raise ValueError("the decks' own logs do not give the codes that the sweep listed")
    print(f"| Input (mV) | Code, default tolerance | Code, reltol = {reltol} |")
    print("|---|---|---|")
    for (level, _), first, second in zip(listing, default, tight):
        print(f"| {float(level):+.4f} | {first} | {second} |")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, ngspice.SimulationFailed) as error:
        sys.exit(f"error: {error}")
