"""Trip point of the comparator against level, and its input-referred noise from the first stage."""

import math
import os
import pathlib
import re

from .. import ngspice
from . import LEVELS, ROOT, Corner
from .common import BOLTZMANN, CHARGE, LSB, kelvin, quadratic, run_decks

BODY = ROOT / "benches/model/comparator.sp"
# comparisons 1 to 9 of the deck, whose last step is 1/16 lsb
COMPARISONS = range(1, 10)
LAST_STEP = LSB / 16
MINUTES = 15


def pair_devices(netlist):
    """ngspice names of the input pair's devices inside the core, schematic or extracted."""
    text = re.sub(r"\n\+", " ", netlist)
    body = re.search(r"^\.subckt\s+core\s.*?^\.ends", text, re.I | re.M | re.S)
    if not body:
        raise ValueError("no subckt core in the netlist")
    devices = []
    for line in body.group(0).lower().splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("x") or "fet" not in fields[5]:
            continue
        drain, gate, source = fields[1:4]
        if (gate, {drain, source}) in (("vs", {"dip", "tail"}), ("vdac", {"dim", "tail"})):
            devices.append(f"m.xdut.{fields[0]}.m{fields[5]}")
    if not devices or len(devices) % 2:
        raise ValueError(f"input pair not found in the core: {devices}")
    return devices


def deck(corner, level, devices):
    lines = ["* comparator trip point and first stage", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             f".param level={level:.6g}"]
    # gm and id of the pair where clkc rises for comparison 1, the pair still conducting through its reset devices
    lines += [".save " + " ".join(f"@{name}[gm] @{name}[id]" for name in devices)]
    for index, name in enumerate(devices):
        for quantity in ("gm", "id"):
            lines.append(f".meas tran {quantity}_{index} find @{name}[{quantity}] when v(clkc)='vdd/2' rise=2")
    return "\n".join(lines) + "\n" + BODY.read_text()


def figure_names(count):
    names = [f"{name}_{k}" for k in COMPARISONS for name in ("input", "vs", "high", "decided")]
    names += ["t_int", "cm_fall"]
    return names + [f"{quantity}_{index}" for index in range(count) for quantity in ("gm", "id")]


def trip(figures):
    """(vs, trip) from the search: the middle of the bracket that the decided comparisons leave."""
    highs = [figures[f"input_{k}"] for k in COMPARISONS if figures[f"decided_{k}"] > 0.5 and figures[f"high_{k}"] > 0.5]
    lows = [figures[f"input_{k}"] for k in COMPARISONS if figures[f"decided_{k}"] > 0.5 and figures[f"high_{k}"] < 0.5]
    if not highs or not lows:
        raise ValueError("no trip point inside the search range")
    above, below = min(highs), max(lows)
    # the bracket is the last step when the search converged
    if not 0 < above - below < 1.6 * LAST_STEP:
        raise ValueError(f"search ended with a bracket of {(above - below) / LSB:.4g} lsb")
    return figures[f"vs_{COMPARISONS[-1]}"], (above + below) / 2


def noise(figures, temp, count):
    """Input-referred rms noise of the first stage, an estimate.

    sigma^2 = 4 k T gamma / (gm t_int) + 2 k T / (c a^2): the pair's drain noise integrated over t_int, and the reset
    noise of both drains, referred by the integration gain a = gm t_int / c. gm and id are per side where integration
    starts. The pair runs in weak inversion, so gamma = id / (2 gm U_T), its shot noise, and c comes from the drains'
    common-mode fall over t_int. The tail's noise is common mode and the latch's is divided by a^2, so both are left out.
    """
    gm = sum(figures[f"gm_{index}"] for index in range(count)) / 2
    current = sum(abs(figures[f"id_{index}"]) for index in range(count)) / 2
    t_int, fall = figures["t_int"], figures["cm_fall"]
    if min(gm, current, t_int, fall) <= 0:
        raise ValueError(f"first stage out of range: gm {gm}, id {current}, t_int {t_int}, fall {fall}")
    thermal_voltage = BOLTZMANN * kelvin(temp) / CHARGE
    gamma = current / (2 * gm * thermal_voltage)
    capacitance = current * t_int / fall
    gain = gm * t_int / capacitance
    variance = 4 * BOLTZMANN * kelvin(temp) * gamma / (gm * t_int)
    variance += 2 * BOLTZMANN * kelvin(temp) / (capacitance * gain ** 2)
    return math.sqrt(variance)


def parameters(results, temp, count):
    """cmp_p0 .. cmp_p2 from the trip points of the levels, and the worst level's noise."""
    if len(results) != len(LEVELS):
        raise ValueError(f"{len(results)} decks for {len(LEVELS)} levels")
    points = [trip(figures) for figures in results]
    fit = quadratic([vs - 0.9 for vs, _ in points], [value for _, value in points])
    found = {f"cmp_p{order}": value for order, value in enumerate(fit)}
    found["cmp_noise"] = max(noise(figures, temp, count) for figures in results)
    return found


def run(corner, folder, gain_selects=(0, 1), priority=ngspice.LATER):
    """cmp_p0 .. cmp_p2 and cmp_noise; the comparator is the same for both gain selects."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    devices = pair_devices(pathlib.Path(corner.netlist).read_text())
    decks = []
    for index, level in enumerate(LEVELS):
        path = folder / f"comparator_l{index}.sp"
        path.write_text(deck(corner, level, devices))
        decks.append(path)
    return parameters(run_decks(decks, figure_names(len(devices)), MINUTES, priority), corner.temp, len(devices))


if __name__ == "__main__":
    for name, value in run(Corner.from_environment(), pathlib.Path(os.environ["SIGNOFF_DIR"]), (0, 1),
                           ngspice.GATE).items():
        print(f"{name} = {value:.9g}")
