"""Stop the build if Verilator lists the wrapper's ports in another order than cells/coquina.spice wires them."""

import re
import sys

EXPECTED = {
    "inputs": [("din", 4, 0)],
    "outputs": [("dstat", 14, 0), ("drowa", 15, 0), ("drowb", 15, 0), ("dcola", 15, 0), ("dcolb", 15, 0)],
}


def ports(path):
    text = open(path).read()
    return [(name, int(msb), int(lsb)) for name, msb, lsb in re.findall(r"VL_DATA\(\d+,(\w+),(\d+),(\d+)\)", text)]


def main(inputs, outputs):
    for kind, path in (("inputs", inputs), ("outputs", outputs)):
        found = ports(path)
        if found != EXPECTED[kind]:
            sys.exit(f"{path}: {kind} are {found}, the netlist expects {EXPECTED[kind]}")


if __name__ == "__main__":
    main(*sys.argv[1:])
