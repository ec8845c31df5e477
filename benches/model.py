"""Model bench: the blocks' short decks at the corner, then the model's SNDR on both ranges.

Usage: python3 benches/model.py, run by signoff with its SIGNOFF_* environment.
"""

import concurrent.futures
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from coquina import blocks, model  # noqa: E402
from coquina.ngspice import GATE, SimulationFailed  # noqa: E402

RANGES = {0: "coarse", 1: "fine"}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    parameters = blocks.parameters(blocks.Corner.from_environment(), folder / "blocks", (0, 1), GATE)
    for name, value in parameters.items():
        if not name.startswith("tap_"):
            print(f"parameter {name} {value:.6g}")
    for tap in blocks.SWEEP_TAPS:
        print(f"parameter tap_{tap} {parameters[f'tap_{tap}']:.6g}")

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        sndr = dict(zip(RANGES, pool.map(lambda gain_select: model.sndr_db(folder / "model", RANGES[gain_select],
                                                                              parameters, gain_select), RANGES)))
    for gain_select, name in RANGES.items():
        print(f"sndr_{name}_db = {sndr[gain_select]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError, KeyError, TypeError) as error:
        sys.exit(f"error: {error}")
