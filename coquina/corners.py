"""Model headers for runs outside sign-off: the three corners of the specification and their crossings."""

import dataclasses
import os
import pathlib


@dataclasses.dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


CORNERS = {
    "tt": Corner("tt", 1.8, 27),
    "ss_cold": Corner("ss", 1.71, -40, "high", "high"),
    "ff_hot": Corner("ff", 1.89, 125, "low", "low"),
}

RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def kit():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")


def header(corner, seed=1):
    """Lines that load the kit's models at a corner, in the order that signoff's own header uses."""
    combined = kit() / "libs.tech/combined"
    rescap = f"res_{RESCAP[corner.res]}__cap_{RESCAP[corner.cap]}"
    files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.cap}.spice",
             *(f"continuous/models_{name}.spice" for name in ("global", "fet", "bjt", "diodes", "resistors",
                                                               "capacitors")),
             f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {combined / name}" for name in files]
    lines += [f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
