#!/usr/bin/env python3
"""Deskew figures from the code ramp."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import deskew, waves  # noqa: E402

NAMES = {"time": "time", "ck_tree": "ck_tree", "ckb_tree": "ckb_tree", "ck_d": "ck_d", "ckb_d": "ckb_d",
         "code": "code", "supply": "supply_wave"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", type=int, required=True, help="the ramp's highest code")
    top = parser.parse_args().top
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "deskew_waves.txt"
    print(f"deskew: reading {path}")
    raw = waves.read_wrdata(path)
    data = {}
    for key, name in NAMES.items():
        if name not in raw:
            raise ValueError(f"{path}: no vector {name}")
        data[key] = raw[name]
    print(f"deskew: {len(data['time'])} time points to {data['time'][-1] * 1e9:.1f} ns")

    result = deskew.figures(data, top=top)
    print(f"deskew: clock period {result['period'] * 1e12:.2f} ps")
    for phase in ("ck", "ckb"):
        print(f"deskew: {phase} {result[f'input_edges_{phase}']} input edges, "
              f"{result[f'lost_edges_{phase}']} lost, {result[f'added_edges_{phase}']} added")
    for code in sorted(set(range(0, top + 1, max(1, (top + 1) // 8))) | {top}):
        print(f"deskew: code {code} ck_d {result['delay_ck_up'][code] * 1e12:.2f} ps "
              f"ckb_d {result['delay_ckb_up'][code] * 1e12:.2f} ps")

    print(f"range_ps = {result['range'] * 1e12:.3f}")
    print(f"max_step_ps = {result['max_step'] * 1e12:.3f}")
    print(f"min_step_ps = {result['min_step'] * 1e12:.3f}")
    print(f"ramp_lost_edges = {result['lost_edges_ck'] + result['lost_edges_ckb']}")
    print(f"ramp_added_edges = {result['added_edges_ck'] + result['added_edges_ckb']}")
    print(f"return_difference_ps = {result['return_difference'] * 1e12:.3f}")
    print(f"settled_spread_ps = {result['settled_spread'] * 1e12:.3f}")
    print(f"duty_min_pct = {result['duty_min'] * 100:.3f}")
    print(f"duty_max_pct = {result['duty_max'] * 100:.3f}")
    print(f"skew_max_ps = {result['skew_max'] * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"deskew: {error}")
        sys.exit(1)
