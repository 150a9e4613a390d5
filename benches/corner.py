#!/usr/bin/env python3
"""Kit header for a corner."""
import os
from pathlib import Path

CORNERS = {
    "tt": {"fet": "tt", "rescap": "nom", "rc": "typical", "vdd": 1.8, "temp": 25},
    "ss": {"fet": "ss", "rescap": "high", "rc": "high", "vdd": 1.71, "temp": 125},
    "ff": {"fet": "ff", "rescap": "low", "rc": "low", "vdd": 1.89, "temp": -40},
}


def header(corner):
    """ngspice lines that load the kit's continuous models at a corner, with its temperature and supply."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}")
    settings = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not kit.is_dir():
        raise FileNotFoundError(f"kit models not found at {kit}")
    models = kit / "continuous"
    rc = settings["rc"]
    cap = "typical" if rc == "typical" else rc
    lines = [f"* {corner}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {models}/parameters_fet_{settings['fet']}.spice",
             f".include {models}/parameters_res_{settings['rescap']}.spice",
             f".include {models}/parameters_cap_{settings['rescap']}.spice"]
    lines += [f".include {models}/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{settings['fet']}.spice",
              f".include {kit}/corners/{settings['fet']}/specialized_cells.spice",
              f".include {kit}/rescap/res_{rc}__cap_{cap}.spice",
              f".include {kit}/rescap/res_{rc}__cap_{cap}__lin.spice",
              f".temp {settings['temp']}",
              f".param vdd={settings['vdd']}"]
    return "\n".join(lines) + "\n"


def write_header(folder, corner):
    path = Path(folder) / f"{corner}.spice"
    path.write_text(header(corner))
    return path
