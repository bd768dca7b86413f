#!/usr/bin/env python3
"""Wiring capacitance of chosen nets in an extracted netlist, to each other net."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


class NetlistError(ValueError):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"unreadable capacitance {text!r}")
    prefix = match.group(2).lower()
    if len(prefix) > 1 and prefix.endswith("f"):
        prefix = prefix[:-1]
    if prefix not in SCALE:
        raise NetlistError(f"unknown prefix in capacitance {text!r}")
    return float(match.group(1)) * SCALE[prefix]


def couplings(text):
    """Capacitance in fF between each pair of nets, from the C lines."""
    pairs = defaultdict(float)
    found = False
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "Cc":
            continue
        if len(tokens) < 4:
            raise NetlistError(f"line {number}: capacitor without two nets and a value")
        first, second = tokens[1], tokens[2]
        if first == second:
            continue
        pairs[tuple(sorted((first, second)))] += farads(tokens[3]) * 1e15
        found = True
    if not found:
        raise NetlistError("no capacitor lines")
    return pairs


def of_net(pairs, net, groups):
    """Capacitance of one net to each other net, inner resistor nets summed under one name."""
    result = defaultdict(float)
    for (first, second), value in pairs.items():
        if net not in (first, second):
            continue
        other = second if first == net else first
        for pattern, name in groups:
            if re.fullmatch(pattern, other):
                other = name
                break
        result[other] += value
    return dict(sorted(result.items(), key=lambda item: -item[1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--group", action="append", default=[], metavar="REGEX=NAME",
                        help="sum the nets that match REGEX under NAME")
    args = parser.parse_args(argv)
    try:
        groups = []
        for item in args.group:
            pattern, separator, name = item.partition("=")
            if not separator or not pattern or not name:
                raise NetlistError(f"--group {item!r} is not REGEX=NAME")
            groups.append((pattern, name))
        pairs = couplings(Path(args.netlist).read_text())
        for net in args.nets:
            values = of_net(pairs, net, groups)
            if not values:
                raise NetlistError(f"net {net} has no capacitance")
            total = sum(values.values())
            parts = ", ".join(f"{other} {value:.3f}" for other, value in values.items())
            print(f"{net}: {total:.3f} fF in all; {parts}", flush=True)
    except (OSError, UnicodeDecodeError, NetlistError) as problem:
        print(f"net_caps: failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
