#!/usr/bin/env python3
"""Parallel fingers of an extraction as one device."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
# Areas and perimeters swap with the terminals
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(RuntimeError):
    """An extraction that can't be read."""


def parse(text):
    """The one subcircuit of a flat extraction: its header, its element lines as words, and its title."""
    lines = [line for line in re.sub(r"\n\+", " ", text).splitlines() if line.strip()]
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise NetlistError(f"{len(heads)} .subckt and {len(ends)} .ends lines, where one flat subcircuit is wanted")
    body = [line.split() for line in lines[heads[0] + 1:ends[0]] if line[0] not in "*$"]
    return lines[:heads[0]], lines[heads[0]], body, lines[ends[0]]


def values(words):
    found = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                found[key.lower()] = float(value)
            except ValueError:
                raise NetlistError(f"{key}={value} is not a number") from None
    return found


def merge(text):
    """The extraction with every set of transistors of one model, size and connection written as one device with m
    (and mult, which scales the kit's mismatch); capacitors, resistors and MIMs as they were."""
    before, head, body, end = parse(text)
    groups, order, kept = defaultdict(list), [], []
    for words in body:
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "xX" and nodes and TRANSISTOR.match(nodes[-1]):
            if len(nodes) != 5:
                raise NetlistError(f"{words[0]} has {len(nodes) - 1} terminals")
            drain, gate, source, bulk, model = nodes
            sizes = values(words)
            if "w" not in sizes or "l" not in sizes or sizes.get("m", 1) != 1 or sizes.get("nf", 1) != 1:
                raise NetlistError(f"{words[0]} is not one finger with w and l")
            # source and drain swap freely, so a finger is keyed by its pair in name order
            if source < drain:
                drain, source = source, drain
                sizes = {SWAPPED.get(name, name): value for name, value in sizes.items()}
            key = (model, drain, gate, source, bulk, sizes["w"], sizes["l"])
            if key not in groups:
                order.append(key)
            groups[key].append(sizes)
        else:
            kept.append(" ".join(words))
    lines = before + [head]
    for index, key in enumerate(order):
        model, drain, gate, source, bulk, width, length = key
        fingers = groups[key]
        count = len(fingers)
        mean = {name: sum(finger.get(name, 0.0) for finger in fingers) / count for name in ("ad", "as", "pd", "ps")}
        areas = " ".join(f"{name}={mean[name]:.6g}" for name in ("ad", "as", "pd", "ps"))
        lines.append(f"Xmerged{index} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} {areas} "
                     f"m={count} mult={count}")
    return "\n".join(lines + kept + [end]) + "\n", sum(len(fingers) for fingers in groups.values()), len(order)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", help="flat netlist from signoff extract")
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        text = Path(args.extraction).read_text()
        merged, fingers, devices = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {args.extraction}: {error}")
    title = (f"* Written by layout/merge_fingers.py from {args.extraction}: {fingers} fingers as {devices} devices, "
             "every capacitor kept; do not edit\n")
    Path(args.out).write_text(title + merged)
    print(f"merge_fingers: {fingers} fingers as {devices} devices in {args.out}")


if __name__ == "__main__":
    main()
