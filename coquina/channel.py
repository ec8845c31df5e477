"""Single conversions of the whole channel in ngspice, with the logic cosimulated through d_cosim."""

import dataclasses
import os
import pathlib

from . import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ("cells/pga.spice", "cells/coquina.spice")
LEAVES = ("cells/opamp.spice", "cells/pga_net.spice", "cells/core.spice", "cells/dac.spice", "cells/phase.spice")
COSIM = ROOT / "build/cosim/sar_cosim.so"

PERIOD = 2.5e-6
FIRST_EDGE = 0.25e-6
# rst_n is held over two rising edges, so that range has passed its synchroniser before g8 stops
# following it; the counter then runs from 10.25 us and the first frame is published at 47.75 us
RESET_RELEASE = 3e-6
PUBLISH = 47.75e-6
READ = PUBLISH + 0.75e-6
STOP = PUBLISH + 1.0e-6
FULL_SCALE = {0: 0.5, 1: 0.0625}

# strike: double exponential of 20.74 fC, 5 ps rise and 100 ps fall
STRIKE_CHARGE = 20.74e-15
STRIKE_RISE = 5e-12
STRIKE_FALL = 100e-12

EDGES = {
    "t_sample": "v(xdut.ph1)='vdd/2' fall=1",
    "t_clkc_first": "v(xdut.clkc)='vdd/2' rise=1",
    "t_clkc_fifth_fall": "v(xdut.clkc)='vdd/2' fall=5",
    "t_clkc_last": "v(xdut.clkc)='vdd/2' rise=10",
}


@dataclasses.dataclass(frozen=True)
class Strike:
    node: str
    time: float
    charge: float = STRIKE_CHARGE

    def lines(self):
        peak = self.charge / (STRIKE_FALL - STRIKE_RISE)
        return [f"istrike 0 {self.node} exp(0 {peak:.6g} {self.time:.9g} {STRIKE_RISE:g} {self.time:.9g} {STRIKE_FALL:g})"]


@dataclasses.dataclass(frozen=True)
class Conversion:
    level: float
    range: int
    ibias: float = 1e-6
    strike: Strike = None
    edges: bool = False


def bench(conversion):
    """The bench around one instance of the channel: bridge, clock, references, bias and reset."""
    half = conversion.level / 2
    lines = [
        f".model sar_logic d_cosim simulation=\"./{COSIM.name}\"",
        "vdd vdd 0 {vdd}",
        "vcm vcm 0 0.9",
        "vrefp vrefp 0 1.4",
        "vrefn vrefn 0 0.4",
        f"ibias vdd ibias {conversion.ibias:g}",
        "* 2 kohm bridge at balance: 1 kohm from each output",
        f"vbridgep bridgep 0 {0.9 + half:.9g}",
        f"vbridgen bridgen 0 {0.9 - half:.9g}",
        "rbridgep bridgep inp 1k",
        "rbridgen bridgen inn 1k",
        "* clock through a kit inverter",
        f"vclock clock_n 0 pulse({{vdd}} 0 {FIRST_EDGE:g} 2n 2n {PERIOD / 2 - 2e-9:g} {PERIOD:g})",
        "xclock clock_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1",
        f"vreset rst_n 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 2e-9:g} {{vdd}})",
        f"vrange range 0 {{{conversion.range}*vdd}}",
        "xdut inp inn range clk rst_n vcm vrefp vrefn ibias",
        "+ " + " ".join(f"code{bit}" for bit in range(9, -1, -1)) + " code_range valid vdd 0 coquina",
    ]
    if conversion.strike:
        lines += conversion.strike.lines()
    return lines


def measures(conversion):
    lines = [f".meas tran code{bit} find v(code{bit}) at={READ:g}" for bit in range(10)]
    lines += [f".meas tran valid find v(valid) at={READ:g}", f".meas tran code_range find v(code_range) at={READ:g}"]
    if conversion.edges:
        lines += [f".meas tran {name} when {where}" for name, where in EDGES.items()]
    saved = ["v(valid)", "v(code_range)", *(f"v(code{bit})" for bit in range(10))]
    if conversion.edges:
        saved += ["v(xdut.ph1)", "v(xdut.clkc)"]
    return [".save " + " ".join(saved), *lines]


def deck(conversion, header, netlist, step="5n"):
    text = ["* coquina single conversion", f".include \"{header}\"", f".include \"{netlist}\""]
    text += [f".include \"{ROOT / level}\"" for level in LEVELS]
    text += bench(conversion) + measures(conversion)
    text += [f".tran {step} {STOP:g}", ".end"]
    return "\n".join(text) + "\n"


def bits_to_code(figures, vdd):
    """The published code, after checking that every output sits near a rail and valid is high."""
    levels = [figures[f"code{bit}"] for bit in range(10)] + [figures["valid"], figures["code_range"]]
    if any(0.2 * vdd < level < 0.8 * vdd for level in levels):
        raise ngspice.SimulationFailed(f"an output is between the rails at the read time: {levels}")
    if figures["valid"] < 0.5 * vdd:
        raise ngspice.SimulationFailed("valid is low when the first code should be published")
    return sum(1 << bit for bit in range(10) if figures[f"code{bit}"] > 0.5 * vdd), int(figures["code_range"] > 0.5 * vdd)


def convert(conversion, folder, name, header, netlist, vdd):
    """Run one conversion in folder and return (code, code_range, figures)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / COSIM.name
    if not COSIM.is_file():
        raise ngspice.SimulationFailed(f"{COSIM} is missing: run make first")
    if not link.exists():
        os.symlink(COSIM, link)
    path = folder / f"{name}.sp"
    path.write_text(deck(conversion, header, netlist))
    names = [f"code{bit}" for bit in range(10)] + ["valid", "code_range"] + (list(EDGES) if conversion.edges else [])
    figures = ngspice.run(path, names)
    code, code_range = bits_to_code(figures, vdd)
    return code, code_range, figures
