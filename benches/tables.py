#!/usr/bin/env python3
"""Device tables.

Sweeps nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at every length the circuits use, at tt, ss and ff,
and writes per corner the gate bias, current density, intrinsic gain and fT at fixed gm/ID, and the fan-out-of-four
delay of the design's inverter pairs. Each CSV says that this script wrote it, from which commit and with which
ngspice; the block records cite its rows.

    benches/tables.py [--out doc/tables] [--corners tt ss ff]
"""
import argparse
import csv
import io
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import corner as kit  # noqa: E402
from measure import waves  # noqa: E402

DEVICES = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__pfet_01v8_lvt"]
# gm/ID rows, per volt: strong inversion to the edge of weak
GM_ID_ROWS = [2, 3] + list(range(4, 25, 2))
# one finger of 1 um: the current density scales with W, gm/ID and fT do not
WIDTH_UM = 1.0
DRAIN_V = 0.9
SWEEP_STEP_V = 0.005
LEAKAGE_A_PER_UM = 1e-9
# Inverter pairs of the design: (name, nfet, its W, L and fingers, pfet, its W and L, where it is used)
INVERTERS = [
    ("logic", "sky130_fd_pr__nfet_01v8", 0.84, 0.15, 1, "sky130_fd_pr__pfet_01v8", 1.68, 0.15,
     "the clock buffers' first stage in the benches"),
    ("front end unit", "sky130_fd_pr__nfet_01v8", 2, 1, 2, "sky130_fd_pr__pfet_01v8_lvt", 0.9, 0.35,
     "rx_tia's core and rx_ctle's buffer"),
    ("ctle drive", "sky130_fd_pr__nfet_01v8", 2, 0.15, 1, "sky130_fd_pr__pfet_01v8_lvt", 3, 0.35,
     "rx_ctle's drive and main branch"),
]
FANOUT = 4
DELAY_STEP_S = 1e-12


class TableError(Exception):
    """A sweep that did not run, or output that cannot be read."""


def log(text):
    print(f"tables: {text}", flush=True)


# Lengths the circuits use
INSTANCE = re.compile(r"^x\S*\s.*?\b(sky130_fd_pr__[np]fet_01v8(?:_lvt)?)\b(.*)$", re.IGNORECASE)
LENGTH = re.compile(r"\bl\s*=\s*([0-9.]+(?:e-?[0-9]+)?)", re.IGNORECASE)


def netlist_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def lengths_used(paths):
    """Lengths in um of each of the four devices over the given netlists."""
    found = {device: set() for device in DEVICES}
    for path in paths:
        for line in netlist_lines(Path(path).read_text()):
            match = INSTANCE.match(line)
            if not match:
                continue
            device = match.group(1).lower()
            length = LENGTH.search(match.group(2))
            if device not in found:
                continue
            if not length:
                raise TableError(f"{path}: {device} without a length in '{line[:60]}'")
            found[device].add(round(float(length.group(1)), 4))
    return {device: sorted(values) for device, values in found.items()}


# Sweeps
def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
        raise TableError(f"ngspice failed on {name}: {output[-400:]}")
    return output


def sweep_deck(header, device, length):
    """DC sweep of the gate at a fixed drain, source and body at 0; a PMOS sweeps negative voltages, from -1.8 V up,
    so that the swept column rises as the wrdata reader requires."""
    sign = -1 if "pfet" in device else 1
    probe = f"@m.xm1.m{device}"
    quantities = ["id", "gm", "gds", "cgg"]
    return "\n".join([
        f"* {device} l={length}",
        header.rstrip(),
        f"vg g 0 0",
        f"vd d 0 {sign * DRAIN_V}",
        f"xm1 d g 0 0 {device} w={WIDTH_UM} l={length}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"{probe}[{q}]" for q in quantities),
        f"dc vg {min(0, sign * 1.8)} {max(0, sign * 1.8)} {SWEEP_STEP_V}",
        "wrdata sweep.txt " + " ".join(f"{probe}[{q}]" for q in quantities),
        ".endc",
        ".end",
    ]) + "\n"


def read_columns(path, count):
    """Columns of an ngspice wrdata file (waves.read_wrdata), the swept one first; a short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} not found")
    try:
        data = waves.read_wrdata(path)
    except ValueError as error:
        raise TableError(f"{path} does not parse: {error}") from error
    columns = np.array(list(data.values()))
    if columns.shape[0] != count or columns.shape[1] < 10 or not np.all(np.isfinite(columns)):
        raise TableError(f"{path} holds {columns.shape[0]} columns of {columns.shape[1]} values, not {count} "
                         "finite columns")
    return columns


def rows_at_gm_id(gate, current, gm, gds, cgg, targets=GM_ID_ROWS):
    """Gate bias, current, gain and fT where gm/ID takes each target, on the sweep's strong side of its last peak.

    Magnitudes throughout; a target the sweep does not reach gives no row."""
    gate, current, gm, gds, cgg = (np.abs(np.asarray(x, dtype=float)) for x in (gate, current, gm, gds, cgg))
    # below about 1 nA a um, junction and drain leakage set the current and gm/ID means nothing
    conducting = current > LEAKAGE_A_PER_UM * WIDTH_UM
    ratio = np.where(conducting, gm / np.maximum(current, 1e-30), 0.0)
    # the strong side: back from the sweep's end while gm/ID keeps rising, to its last peak. A short PMOS dips
    # and rises again in weak inversion, where leakage and drain-induced lowering share the current
    peak = len(ratio) - 1
    while peak > 0 and ratio[peak - 1] >= ratio[peak]:
        peak -= 1
    if len(ratio) - peak < 3 or ratio[peak] <= 0:
        raise TableError("the sweep holds no strong-inversion side")
    side = slice(peak, len(ratio))
    falling = ratio[side][::-1]
    rows = []
    for target in targets:
        if not falling[0] <= target <= falling[-1]:
            continue
        at = lambda values: float(np.interp(target, falling, np.asarray(values)[side][::-1]))
        rows.append({"gm_id_per_v": float(target), "vgs_v": at(gate), "id_ua_per_um": at(current) * 1e6 / WIDTH_UM,
                     "gain_v_per_v": at(gm / gds), "ft_ghz": at(gm / (2 * math.pi * cgg)) / 1e9})
    return rows


def inverter_deck(header, vdd, pair):
    """An inverter driven by one of its own kind and loaded by FANOUT more, from a 20 ps input edge."""
    name, nfet, wn, ln, fingers, pfet, wp, lp, _ = pair

    def inverter(label, output, node):
        return [f"xn{label} {output} {node} 0 0 {nfet} w={wn} l={ln} nf={fingers}",
                f"xp{label} {output} {node} vdd vdd {pfet} w={wp} l={lp}"]

    lines = [f"* fan-out-of-four delay, {name}", header.rstrip(), f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 0.2n 20p 20p 1.5n 3n)"]
    lines += inverter("shape", "a", "in") + inverter("dut", "b", "a")
    for index in range(FANOUT):
        lines += inverter(f"load{index}", f"c{index}", "b")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save a b",
              f"tran {DELAY_STEP_S} 3.2n 0 {DELAY_STEP_S}", "wrdata inverter.txt v(a) v(b)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_delays(time, a, b, vdd):
    """Input-to-output delays at mid-supply: output rising (input falling) and output falling."""
    a_rise, a_fall = waves.crossings(time, a, vdd / 2, +1), waves.crossings(time, a, vdd / 2, -1)
    b_rise, b_fall = waves.crossings(time, b, vdd / 2, +1), waves.crossings(time, b, vdd / 2, -1)
    if not (len(a_rise) and len(a_fall) and len(b_rise) and len(b_fall)):
        raise TableError("the inverter did not switch both ways")
    falling = b_fall[b_fall > a_rise[0]]
    rising = b_rise[b_rise > a_fall[0]]
    if not (len(falling) and len(rising)):
        raise TableError("no output edge after an input edge")
    return float(rising[0] - a_fall[0]), float(falling[0] - a_rise[0])


# Writing
def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    return match.group(0) if match else "ngspice"


def write_csv(path, comment, fields, rows):
    text = io.StringIO()
    text.write("".join(f"# {line}\n" for line in comment))
    writer = csv.DictWriter(text, fieldnames=fields, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})
    Path(path).write_text(text.getvalue())


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", default=str(ROOT / "doc/tables"))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], choices=sorted(kit.CORNERS))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    netlists = sorted((ROOT / "circuits").glob("*.sp"))
    lengths = lengths_used(netlists)
    for device, values in lengths.items():
        if not values:
            raise TableError(f"no circuit uses {device}")
        log(f"{device}: lengths {', '.join(f'{value:g}' for value in values)} um")
    source = [f"Generated by benches/tables.py (make tables) at commit {commit()} with {ngspice_version()};"
              " do not edit."]

    delays = []
    for corner in arguments.corners:
        settings = kit.CORNERS[corner]
        header = kit.header(corner)
        rows = []
        with tempfile.TemporaryDirectory() as folder:
            for device, values in lengths.items():
                for length in values:
                    run_ngspice(sweep_deck(header, device, length), folder, "sweep")
                    columns = read_columns(Path(folder) / "sweep.txt", 5)
                    # strong inversion last, as rows_at_gm_id reads it: a PMOS sweep ends at 0 V
                    gate, current, gm, gds, cgg = columns[:, ::-1] if "pfet" in device else columns
                    found = rows_at_gm_id(gate, current, gm, gds, cgg)
                    if not found:
                        raise TableError(f"{device} l={length} at {corner}: no gm/ID row reached")
                    rows += [{"device": device.replace("sky130_fd_pr__", ""), "l_um": length, **row} for row in found]
                    log(f"{corner}: {device} l={length:g}: {len(found)} rows")
            for pair in INVERTERS:
                run_ngspice(inverter_deck(header, settings["vdd"], pair), folder, "inverter")
                time, a, b = read_columns(Path(folder) / "inverter.txt", 3)
                rising, falling = inverter_delays(time, a, b, settings["vdd"])
                delays.append({"corner": corner, "inverter": pair[0],
                               "nfet": f"{pair[1].replace('sky130_fd_pr__', '')} w={pair[2]} l={pair[3]} nf={pair[4]}",
                               "pfet": f"{pair[5].replace('sky130_fd_pr__', '')} w={pair[6]} l={pair[7]}",
                               "rising_ps": rising * 1e12, "falling_ps": falling * 1e12,
                               "mean_ps": (rising + falling) / 2 * 1e12, "used_in": pair[8]})
                log(f"{corner}: {pair[0]} inverter: {rising * 1e12:.1f} ps rising, {falling * 1e12:.1f} ps falling")
        comment = source + [f"Corner {corner}: {settings['temp']} C; drain at {DRAIN_V} V from the source, body on"
                            f" the source; W {WIDTH_UM:g} um, one finger; id per um of W; gain is gm/gds; fT is"
                            " gm / (2 pi cgg)."]
        fields = ["device", "l_um", "gm_id_per_v", "vgs_v", "id_ua_per_um", "gain_v_per_v", "ft_ghz"]
        write_csv(out / f"devices_{corner}.csv", comment, fields, rows)
        log(f"wrote {out / f'devices_{corner}.csv'} ({len(rows)} rows)")
    comment = source + [f"Fan-out-of-four delay at each corner's supply and temperature, from a {DELAY_STEP_S * 1e12:g} ps"
                        " step: an inverter driven by one of its kind and loaded by four."]
    fields = ["corner", "inverter", "nfet", "pfet", "rising_ps", "falling_ps", "mean_ps", "used_in"]
    write_csv(out / "inverter_delay.csv", comment, fields, delays)
    log(f"wrote {out / 'inverter_delay.csv'} ({len(delays)} rows)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        log(f"failed: {error}")
        sys.exit(1)
