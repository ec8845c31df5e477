"""The real-number model of the channel, run in Icarus from the block decks' parameters."""

import math
import pathlib
import subprocess

from . import spectrum
from .channel import FULL_SCALE

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROGRAM = ROOT / "build/model/coquina.vvp"
TAPS = 1024
SHARED = ("ktc_noise", "cmp_p0", "cmp_p1", "cmp_p2", "cmp_noise")
PER_RANGE = ("pga_p0", "pga_p1", "pga_p2", "pga_p3", "pga_noise", "hold_p0", "hold_p1", "hold_p2",
             "drift_p0", "drift_p1", "drift_p2")

# sndr record: -0.5 dbfs, 1601 cycles in 32,768 frames of 40 us, so 1221.47 hz
SINE_DBFS = -0.5
SINE_CYCLES = 1601
SINE_FRAMES = 32768
SEED = 20261222


def range_parameters(parameters, gain_select):
    """The model's parameters for one range, from the decks' table (pga{g}_*, hold{g}_*, drift{g}_*)."""
    chosen = {}
    for name in PER_RANGE:
        block, _, term = name.partition("_")
        chosen[name] = parameters[f"{block}{gain_select}_{term}"]
    for name in SHARED:
        chosen[name] = parameters[name]
    for index in range(TAPS):
        chosen[f"tap_{index}"] = parameters[f"tap_{index}"]
    for name, value in chosen.items():
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is {value}")
    return chosen


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))


def read_codes(path, gain_select, count):
    rows = path.read_text().split("\n")[:-1] if path.is_file() else []
    if len(rows) != count:
        raise ValueError(f"{path}: {len(rows)} codes, expected {count}")
    codes = []
    for row in rows:
        fields = row.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise ValueError(f"{path}: unreadable line {row!r}")
        code, code_range = map(int, fields)
        if code_range != gain_select or not 0 <= code < TAPS:
            raise ValueError(f"{path}: line {row!r} is not a code of range {gain_select}")
        codes.append(code)
    return codes


def simulate(folder, name, parameters, gain_select, arguments, count):
    folder.mkdir(parents=True, exist_ok=True)
    if not PROGRAM.is_file():
        raise ValueError(f"{PROGRAM} is missing: run make first")
    params = folder / f"{name}.params"
    out = folder / f"{name}.codes"
    out.unlink(missing_ok=True)
    write_parameters(params, range_parameters(parameters, gain_select))
    command = ["vvp", "-n", str(PROGRAM), f"+params={params}", f"+out={out}", f"+range={gain_select}", *arguments]
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0 or "FATAL" in (folder / f"{name}.log").read_text():
        raise ValueError(f"the model failed: see {folder / name}.log")
    return read_codes(out, gain_select, count)


def convert_levels(folder, name, parameters, gain_select, levels):
    """Noiseless codes of the model for DC inputs, one frame each."""
    path = folder / f"{name}.levels"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{level:.9g}\n" for level in levels))
    return simulate(folder, name, parameters, gain_select, [f"+levels={path}"], len(levels))


def sine_codes(folder, name, parameters, gain_select, noise=True, cycles=SINE_CYCLES, frames=SINE_FRAMES):
    """Codes of a -0.5 dBFS coherent sine, with every noise source on unless noise is False."""
    amplitude = FULL_SCALE[gain_select] * 10 ** (SINE_DBFS / 20)
    arguments = [f"+sine={amplitude:.9g}", f"+cycles={cycles}", f"+frames={frames}", f"+noise={int(noise)}",
                 f"+seed={SEED}"]
    return simulate(folder, name, parameters, gain_select, arguments, frames)


def sndr_db(folder, name, parameters, gain_select, noise=True, cycles=SINE_CYCLES, frames=SINE_FRAMES):
    codes = sine_codes(folder, name, parameters, gain_select, noise, cycles, frames)
    return spectrum.sndr_db(codes, cycles)
