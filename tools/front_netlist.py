#!/usr/bin/env python3
"""Macro netlist with the divider cut after its front end."""
import argparse
import re
import sys
from pathlib import Path

# The front end ends at the inverter that drives the enable gate. Everything after it (the enable
# gate, the clock buffers, the stop detector and the three TSPC stages) switches rail to rail on
# vddd and reaches buf_out only back through these five stages.
FRONT = ("XCC", "Xinput", "Xboost", "XCC2", "Xoffset", "Xrestore", "Xsharpen")
MACRO = "dubhe_tank"
FRONT_MACRO = "dubhe_tank_front"
FRONT_DIVIDER = "divider_front"


class NetlistError(ValueError):
    pass


def progress(message):
    print(f"front_netlist: {message}", file=sys.stderr, flush=True)


def subcircuits(text):
    """Body lines and ports of every .subckt, by name, with comments and blank lines dropped."""
    found, name = {}, None
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f".subckt {words[1]} opens inside {name}")
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(".ends outside any .subckt")
            name = None
        elif name is not None:
            found[name]["lines"].append(line)
    if name is not None:
        raise NetlistError(f".subckt {name} has no .ends")
    return found


def split_instance(line):
    """Name, nets, model and parameter words of an X line."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3 or not plain[0].upper().startswith("X"):
        raise NetlistError(f"'{line}' is not a subcircuit instance")
    return plain[0], plain[1:-1], plain[-1], [word for word in words if "=" in word]


def expand(line, cells, prefix=""):
    """Device lines of one instance, with local subcircuits flattened and renamed under it."""
    name, nets, model, params = split_instance(line)
    if model not in cells:
        return [" ".join([prefix + name, *nets, model, *params])]
    cell = cells[model]
    if len(nets) != len(cell["ports"]):
        raise NetlistError(f"{name} gives {len(nets)} nets to {model}, which has {len(cell['ports'])} ports")
    mapping = dict(zip(cell["ports"], nets))
    devices = []
    for inner in cell["lines"]:
        inner_name, inner_nets, inner_model, inner_params = split_instance(inner)
        renamed = [mapping.get(net, f"{name}.{net}") for net in inner_nets]
        devices += expand(" ".join([inner_name, *renamed, inner_model, *inner_params]), cells,
                          f"{prefix}{name}_")
    return devices


def front_divider(divider_text):
    """The divider's front end as one flat subcircuit with the divider's ports."""
    cells = subcircuits(divider_text)
    if "divider" not in cells:
        raise NetlistError("no .subckt divider")
    divider = cells.pop("divider")
    instances = {split_instance(line)[0]: line for line in divider["lines"]}
    missing = [name for name in FRONT if name not in instances]
    if missing:
        raise NetlistError(f"the divider has no {', '.join(missing)}")
    devices = [device for name in FRONT for device in expand(instances[name], cells)]
    ports = " ".join(divider["ports"])
    if not {"clk_out", "div8", "vss"} <= set(divider["ports"]):
        raise NetlistError(f"the divider's ports {ports} lack clk_out, div8 or vss")
    return "\n".join([
        f".subckt {FRONT_DIVIDER} {ports}",
        *devices,
        "* outputs held low in place of their drivers",
        "Rclk_out clk_out vss 1meg",
        "Rdiv8 div8 vss 1meg",
        f".ends {FRONT_DIVIDER}",
    ])


def front_macro(macro_text, divider_text, macro_name="netlist/dubhe_tank.spice",
                divider_name="cells/divider.spice"):
    """The macro netlist with its subcircuit renamed and its divider's instance on the front end."""
    opening = re.compile(rf"^\.subckt\s+{MACRO}\s", re.IGNORECASE | re.MULTILINE)
    closing = re.compile(rf"^\.ends\s+{MACRO}[ \t]*$", re.IGNORECASE | re.MULTILINE)
    if len(opening.findall(macro_text)) != 1 or len(closing.findall(macro_text)) != 1:
        raise NetlistError(f"{macro_name} needs exactly one .subckt {MACRO} and one .ends {MACRO}")
    divider_line = re.compile(r"^(Xdivider\s.*\s)divider([ \t]*)$", re.MULTILINE)
    if len(divider_line.findall(macro_text)) != 1:
        raise NetlistError(f"{macro_name} needs exactly one Xdivider instance of divider")
    text = opening.sub(f".subckt {FRONT_MACRO} ", macro_text)
    text = closing.sub(f".ends {FRONT_MACRO}", text)
    text = divider_line.sub(rf"\1{FRONT_DIVIDER}\2", text)
    header = (f"* Written by tools/front_netlist.py from {macro_name} and {divider_name}: the macro\n"
              f"* with its divider cut after the front end, for the benches that judge the tank.\n")
    return header + text.rstrip("\n") + "\n\n" + front_divider(divider_text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("macro")
    parser.add_argument("divider")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        text = front_macro(Path(args.macro).read_text(), Path(args.divider).read_text(),
                           args.macro, args.divider)
    except (OSError, UnicodeDecodeError, NetlistError) as problem:
        progress(f"failed: {problem}")
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    progress(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
