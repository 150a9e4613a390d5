#!/usr/bin/env python3
"""Wire slice LEF for the receive top.

Writes a run-time copy of the slice's abstract LEF with antenna values on its inputs. OpenROAD's abstract
(write_abstract_lef) carries none, so without them the top's antenna check passes nets into the slices that break
the rule. Each input pin gets ANTENNAGATEAREA 0.06, and the diffusion area of the diode that the slice's run put
on that input's net beside its pin (port_diode_PIN, flow/armorlane_rx_wire/port_diodes.tcl), read from the slice's
final DEF and the cell library's LEF; the clock inputs named with --no-diode have none. An input without its diode,
a diode on another net or on a clock input, a missing or garbled file or a LEF that already holds antenna values
fails.

    flow/slice_lef.py --lef SLICE.lef --def SLICE.def --cell-lef CELLS.lef --out COPY.lef [--no-diode PIN ...]
"""

import argparse
import re
import sys
from pathlib import Path

GATE_AREA_UM2 = 0.06
DIODE_CELL = "sky130_fd_sc_hd__diode_2"
DIODE_PREFIX = "port_diode_"

PIN_START = re.compile(r"^\s*PIN\s+(\S+)\s*$")
DIRECTION = re.compile(r"^\s*DIRECTION\s+(\S+)\s*;")


class SliceLefError(Exception):
    """An input that the copy cannot be made from."""


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise SliceLefError(f"{what} {path} not found")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SliceLefError(f"{what} {path} is empty")
    return text


def diode_name(pin):
    return DIODE_PREFIX + re.sub(r"[^A-Za-z0-9_]", "_", pin)


def diode_area(cell_lef):
    """ANTENNADIFFAREA of the diode cell's pin, in um2."""
    macro = re.search(rf"^MACRO\s+{DIODE_CELL}\s*$(.*?)^END\s+{DIODE_CELL}\s*$", cell_lef, re.M | re.S)
    if not macro:
        raise SliceLefError(f"no MACRO {DIODE_CELL} in the cell LEF")
    areas = re.findall(r"ANTENNADIFFAREA\s+([0-9.eE+-]+)\s*;", macro.group(1))
    if len(areas) != 1:
        raise SliceLefError(f"{DIODE_CELL} gives {len(areas)} ANTENNADIFFAREA values, not one")
    area = float(areas[0])
    if not area > 0:
        raise SliceLefError(f"{DIODE_CELL} ANTENNADIFFAREA {area} is not above 0")
    return area


def def_section(text, name):
    section = re.search(rf"^\s*{name}\s+[0-9]+\s*;(.*?)^\s*END\s+{name}\s*$", text, re.M | re.S)
    if not section:
        raise SliceLefError(f"the DEF has no {name} section")
    return section.group(1)


def port_diodes(def_text):
    """The port diodes that the DEF places, each a diode cell."""
    diodes = set()
    for name, master in re.findall(r"^\s*-\s+(\S+)\s+(\S+)", def_section(def_text, "COMPONENTS"), re.M):
        if name.startswith(DIODE_PREFIX):
            if master != DIODE_CELL:
                raise SliceLefError(f"{name} is a {master}, not a {DIODE_CELL}")
            diodes.add(name)
    return diodes


def net_of(def_text):
    """The net of each port, as ('PIN', name), and of each instance's pin, as (instance, pin)."""
    nets = {}
    for statement in def_section(def_text, "NETS").split(";"):
        head = re.match(r"\s*-\s+(\S+)", statement)
        if not head:
            continue
        for member in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", statement):
            nets[member] = head.group(1)
    return nets


def copy_lef(lef_text, def_text, area, no_diode=()):
    """The LEF text with the antenna values on each input; the count of inputs."""
    if "ANTENNA" in lef_text:
        raise SliceLefError("the slice's LEF already holds antenna values")
    diodes = port_diodes(def_text)
    nets = net_of(def_text)
    lines = lef_text.splitlines(keepends=True)
    out, pin, inputs = [], None, []
    for line in lines:
        out.append(line)
        start = PIN_START.match(line)
        if start:
            pin = start.group(1)
            continue
        direction = DIRECTION.match(line)
        if not (direction and pin):
            continue
        if direction.group(1) == "INPUT":
            indent = re.match(r"\s*", line).group(0)
            out.append(f"{indent}ANTENNAGATEAREA {GATE_AREA_UM2:.6f} ;\n")
            diode = diode_name(pin)
            if pin in no_diode:
                if diode in diodes:
                    raise SliceLefError(f"clock input {pin} has a {diode}")
            elif diode not in diodes:
                raise SliceLefError(f"input {pin} has no {diode} in the DEF")
            elif ("PIN", pin) not in nets or nets.get((diode, "DIODE")) != nets[("PIN", pin)]:
                raise SliceLefError(f"{diode} is not on input {pin}'s net")
            else:
                out.append(f"{indent}ANTENNADIFFAREA {area:.6f} ;\n")
            inputs.append(pin)
        pin = None
    if not inputs:
        raise SliceLefError("the slice's LEF has no input pin")
    unknown = sorted(set(no_diode) - set(inputs))
    if unknown:
        raise SliceLefError(f"--no-diode names {', '.join(unknown)}, not inputs of the slice")
    return "".join(out), len(inputs)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--lef", required=True, help="the slice's abstract LEF")
    parser.add_argument("--def", dest="def_file", required=True, help="the slice's final DEF")
    parser.add_argument("--cell-lef", required=True, help="the cell library's LEF, with the diode cell")
    parser.add_argument("--out", required=True, help="the copy to write")
    parser.add_argument("--no-diode", nargs="*", default=[], help="clock inputs that carry no diode")
    arguments = parser.parse_args()
    try:
        area = diode_area(read_text(arguments.cell_lef, "cell LEF"))
        text, inputs = copy_lef(read_text(arguments.lef, "slice LEF"), read_text(arguments.def_file, "slice DEF"),
                                area, set(arguments.no_diode))
    except SliceLefError as error:
        print(f"slice_lef: failed: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"slice_lef: {inputs} inputs with gate area {GATE_AREA_UM2} and diode area {area} um2 in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
