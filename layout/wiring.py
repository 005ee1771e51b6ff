"""Extracted wiring capacitance of chosen nets, summed from the capacitors of a flat netlist.

Usage: wiring.py NETLIST NET [NET ...]

A capacitor between two of the chosen nets counts on both.
"""
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnu]?)(?:[fF])?$")


def capacitance(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"cannot read the capacitance '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def wiring(lines, nets):
    totals = dict.fromkeys(nets, 0.0)
    seen = set()
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*+.":
            continue
        seen.update(words[1:3])
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"cannot read the line '{line.strip()}'")
        value = capacitance(words[3])
        for net in set(words[1:3]) & totals.keys():
            totals[net] += value
    missing = [net for net in nets if net not in seen]
    if missing:
        raise ValueError("no such net in the netlist: " + " ".join(missing))
    return totals


def main(arguments):
    if len(arguments) < 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        totals = wiring(Path(arguments[0]).read_text().splitlines(), arguments[1:])
    except (OSError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    for net, value in totals.items():
        print(f"{net} = {value * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
