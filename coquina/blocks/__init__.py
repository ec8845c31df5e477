"""Short decks of the channel's blocks at one corner, whose figures parameterise the real-number model.

Each block module has run(corner, folder, gain_selects, priority) that writes its decks into folder, runs them
through the project's ngspice queue and returns a dict of the model's parameters (volts), raising
ngspice.SimulationFailed or ValueError when a deck fails or a figure is missing.

| Parameter | Meaning |
|---|---|
| pga{g}_p0 .. pga{g}_p3 | vpga = p0 + p1 x + p2 x^2 + p3 x^3, x the bridge's differential input, gain select g |
| pga{g}_noise | rms noise at vpga sampled with its whole bandwidth, gain select g (.noise, an estimate) |
| hold{g}_p0 .. hold{g}_p2 | vs - vpga at the bit 9 comparison, quadratic in vpga - 0.9, driven by the pga at g |
| drift{g}_p0 .. drift{g}_p2 | vs at the bit 0 comparison less vs at the bit 9 one, quadratic in vpga - 0.9 |
| ktc_noise | rms kT/C noise of the held network |
| cmp_p0 .. cmp_p2 | trip point vs - vdac, quadratic in vs - 0.9 |
| cmp_noise | input-referred rms noise of the comparator, estimated from its first stage |
| tap_0 .. tap_1023 | vdac at the comparison instant for each trial code |
"""

import concurrent.futures
import dataclasses
import os
import pathlib

# the sweep's end levels at the s/h (taps 64 and 960) and mid-scale
LEVELS = (0.4625, 0.9, 1.3375)
# the sweep's taps: its ends and the six inner taps of an ideal line
SWEEP_TAPS = (64, 192, 320, 448, 576, 704, 832, 960)


@dataclasses.dataclass(frozen=True)
class Corner:
    header: str
    netlist: str
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]))


ROOT = pathlib.Path(__file__).resolve().parent.parent.parent


def parameters(corner, folder, gain_selects, priority):
    """Every block's parameters at corner, the blocks' decks started at once."""
    # the block modules import this package
    from . import comparator, dac, hold, pga

    folder.mkdir(parents=True, exist_ok=True)
    blocks = (pga, dac, hold, comparator)
    with concurrent.futures.ThreadPoolExecutor(len(blocks)) as pool:
        found = list(pool.map(lambda block: block.run(corner, folder, gain_selects, priority), blocks))
    merged = {}
    for figures in found:
        for name, value in figures.items():
            if name in merged:
                raise ValueError(f"two blocks give parameter {name}")
            merged[name] = value
    return merged
