"""Print the THD of each ngspice waveform file as NAME_dbc = value, NAME being the file's stem."""

import argparse
import pathlib
import sys

from .spectrum import read_wave, thd_dbc

SIGNAL_HZ = 1221.47


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", type=pathlib.Path)
    parser.add_argument("--frequency", type=float, default=SIGNAL_HZ)
    args = parser.parse_args(argv)
    for path in args.files:
        samples, cycles = read_wave(path, args.frequency)
        print(f"{path.stem}_dbc = {thd_dbc(samples, cycles):.3f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"error: {error}")
