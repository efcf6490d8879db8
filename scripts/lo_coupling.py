#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

PAIRS = (("lo_p", "op"), ("lo_p", "on"), ("lo_n", "op"), ("lo_n", "on"))


def couplings(path):
    totals = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise ValueError(f"{path}:{number}: capacitor line not read: {line.strip()}")
        try:
            value = float(words[3])
        except ValueError:
            raise ValueError(f"{path}:{number}: capacitance {words[3]!r} is not a number") from None
        key = frozenset(words[1:3])
        totals[key] = totals.get(key, 0.0) + value
    if not totals:
        raise ValueError(f"{path} holds no capacitor")

    found = {}
    for pair in PAIRS:
        if frozenset(pair) not in totals:
            raise ValueError(f"{path} has no capacitor between {pair[0]} and {pair[1]}")
        found[pair] = totals[frozenset(pair)] * 1e15
    return found


# Charge put into op minus that put into on by a differential LO of 1 V, in fF
def differential(found):
    return (found["lo_p", "op"] + found["lo_n", "on"] - found["lo_p", "on"] - found["lo_n", "op"]) / 2


def main():
    parser = argparse.ArgumentParser(description="LO-to-IF couplings of an extracted mixer core")
    parser.add_argument("netlist", help="extracted netlist, for example build/signoff/mixer_core/netlists/mixer_core.spice")
    args = parser.parse_args()
    try:
        found = couplings(args.netlist)
    except (OSError, ValueError) as error:
        print(f"lo_coupling: {error}", file=sys.stderr)
        return 1
    for (line, output), value in found.items():
        print(f"{line}-{output} {value:.2f} fF")
    print(f"differential {differential(found):.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
