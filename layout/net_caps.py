#!/usr/bin/env python3
import argparse
import re
import sys

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+?)([fpnum]?)(?:F)?", text.strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


# Total capacitance on each net of an extracted netlist, in fF: every C element that
# touches the net counts in full, to ground or coupling alike
def net_caps(lines):
    totals = {}
    found = False
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"garbled capacitor: {line.strip()}")
        found = True
        value = farads(fields[3]) * 1e15
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not found:
        raise ValueError("no capacitor in the netlist")
    return totals


def main():
    parser = argparse.ArgumentParser(description="capacitance on chosen nets of an extracted cell")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args()
    with open(args.netlist) as handle:
        totals = net_caps(handle)
    missing = [net for net in args.nets if net not in totals]
    for net in args.nets:
        if net in totals:
            print(f"{net:12s} {totals[net]:8.2f} fF")
    if missing:
        print(f"no capacitor on: {' '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
