#!/usr/bin/env python3
"""Extracted netlist with identical parallel MOS fingers merged."""
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def progress(message):
    print(f"merge_parallel: {message}", file=sys.stderr, flush=True)


def logical_lines(text):
    """Lines with their SPICE continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes before any element")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_mos(line):
    """(name, nets, model, params) of a MOS instance line, or None for any other line."""
    if line[:1].upper() != "X":
        return None
    tokens = line.split()
    words = [token for token in tokens if "=" not in token]
    if len(words) < 2 or words[-1] not in MOS_MODELS:
        return None
    if len(words) != 6:
        raise NetlistError(f"{words[0]}: a MOS needs four nets, found {len(words) - 2}")
    params = OrderedDict()
    for token in tokens[len(words):]:
        if "=" not in token:
            raise NetlistError(f"{words[0]}: '{token}' after the parameters")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    return words[0], words[1:5], words[5], params


def merge_key(nets, model, params):
    """Key under which two fingers are the same device; drain and source are put in one order."""
    drain, gate, source, bulk = nets
    params = dict(params)
    count = params.pop("m", "1")
    if drain > source:
        drain, source = source, drain
        params = {SWAPPED.get(key, key): value for key, value in params.items()}
    return (model, drain, gate, source, bulk, tuple(sorted(params.items()))), count


def merge(text, source_name):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source_name} holds no .subckt")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError(f"{source_name} has no .ends")

    # Collect the fingers, keeping the first finger's place for its group
    groups = OrderedDict()
    order = []
    fingers = 0
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            order.append(line)
            continue
        name, nets, model, params = mos
        key, count = merge_key(nets, model, params)
        try:
            multiple = float(count)
        except ValueError:
            raise NetlistError(f"{name}: m={count} is not a number") from None
        if key not in groups:
            groups[key] = [name, 0.0]
            order.append(key)
        groups[key][1] += multiple
        fingers += 1
    if fingers == 0:
        raise NetlistError(f"{source_name} holds no {' or '.join(MOS_MODELS)} device")

    # Write one instance per group with its finger count as m
    out = [f"* {source_name} with identical parallel MOS fingers merged, written by tools/merge_parallel.py"]
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        model, drain, gate, source, bulk, params = item
        name, multiple = groups[item]
        words = [name, drain, gate, source, bulk, model] + [f"{key}={value}" for key, value in params]
        if multiple != 1:
            words.append(f"m={multiple:g}")
        out.append(" ".join(words))
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        text = Path(args.extracted).read_text()
        result, fingers, devices = merge(text, Path(args.extracted).name)
    except (OSError, UnicodeDecodeError, NetlistError) as problem:
        progress(f"failed: {problem}")
        return 1
    Path(args.output).write_text(result)
    progress(f"{fingers} MOS fingers merged into {devices} devices, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
