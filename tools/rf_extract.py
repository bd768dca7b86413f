#!/usr/bin/env python3
"""RF-mode copy of an extracted netlist."""
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


def progress(message):
    print(f"rf_extract: {message}", file=sys.stderr, flush=True)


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


def model_of(line):
    """Model name of a subcircuit instance: the last token that is not a parameter."""
    tokens = [token for token in line.split() if "=" not in token]
    return tokens[-1] if len(tokens) > 1 else None


def convert(text, source_name):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source_name} holds no .subckt")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError(f"{source_name} has no .ends")

    # Put every LV MOS in the kit's RF mode; Magic already writes pre_layout=0
    # signoff extract carries rfmode=1 over from a schematic in RF mode, so such a device
    # is kept as it is. Any other rfmode is refused.
    converted = 0
    out = [f"* RF-mode copy of {source_name}, written by tools/rf_extract.py"]
    for line in lines:
        if line[:1].upper() == "X" and model_of(line) in MOS_MODELS:
            if not re.search(r"\bpre_layout\s*=\s*0\b", line):
                raise NetlistError(f"{source_name}: device lacks pre_layout=0: {line.split()[0]}")
            mode = re.findall(r"\brfmode\s*=\s*(\S+)", line)
            if mode and mode != ["1"]:
                raise NetlistError(f"{source_name}: device sets rfmode={','.join(mode)}: {line.split()[0]}")
            if not mode:
                line += " rfmode=1"
            converted += 1
        out.append(line)
    if converted == 0:
        raise NetlistError(f"{source_name} holds no {' or '.join(MOS_MODELS)} device")
    return "\n".join(out) + "\n", converted


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        text = Path(args.extracted).read_text()
        result, count = convert(text, Path(args.extracted).name)
    except (OSError, UnicodeDecodeError, NetlistError) as problem:
        progress(f"failed: {problem}")
        return 1
    Path(args.output).write_text(result)
    progress(f"{count} devices in RF mode, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
