#!/usr/bin/env python3
"""Icarus runs of the counter testbenches."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Top module, sources and the figure that each testbench prints
BENCHES = {
    "bench": ("counter_bench",
              ["model/counter_bench.sv", "model/dubhe_tank_model.sv", "rtl/freq_counter.sv"],
              "failures"),
    "reset": ("reset_bench",
              ["rtl/reset_bench.sv", "rtl/freq_counter.sv"],
              "unknown_outputs"),
}

CRASH_MARKS = ("ERROR:", "FATAL:", "VVP error", "internal error", "Segmentation fault")
FINISH_MARK = "$finish called"


class LogicError(RuntimeError):
    pass


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def parse_figure(text, name):
    """The count that a testbench prints once as 'name = N'."""
    lines = [line.strip() for line in text.splitlines()
             if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise LogicError(f"no '{name} = N' line in the log")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{name}' lines in the log, one expected")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"garbled figure line: {lines[0]!r}")
    value = int(match.group(1))

    # A case marked FAIL must have counted at least one failure
    if name == "failures" and value == 0 and re.search(r"^FAIL\b", text, re.MULTILINE):
        raise LogicError("a case line says FAIL but failures = 0")
    return value


def check_run(text, returncode):
    """Raise when the simulation crashed or stopped short of $finish."""
    if returncode != 0:
        raise LogicError(f"vvp exited with code {returncode}")
    for line in text.splitlines():
        if line.lstrip().startswith(CRASH_MARKS):
            raise LogicError(f"the run crashed: {line.strip()}")
    if FINISH_MARK not in text:
        raise LogicError("the run ended without $finish")


def compile_bench(top, sources, folder):
    image = folder / f"{top}.vvp"
    if image.exists():
        image.unlink()
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(ROOT / name) for name in sources]
    progress(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        progress(f"iverilog: {line}")
    if result.returncode != 0 or not image.exists():
        raise LogicError(f"iverilog failed on {top} (exit code {result.returncode})")
    return image


def simulate(top, image, folder):
    log_path = folder / f"{top}.log"
    lines = []
    with subprocess.Popen(["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            print(f"{top}: {line.rstrip()}", file=sys.stderr, flush=True)
        returncode = process.wait()
    text = "".join(lines)
    log_path.write_text(text)
    progress(f"log written to {log_path}")
    return text, returncode


def run(kind, folder):
    top, sources, figure = BENCHES[kind]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)

    image = compile_bench(top, sources, folder)
    text, returncode = simulate(top, image, folder)
    check_run(text, returncode)
    return figure, parse_figure(text, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="logic.py")
    parser.add_argument("kind", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the image and the log (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        progress("no folder given and SIGNOFF_DIR is not set")
        return 1

    try:
        figure, value = run(args.kind, Path(args.folder).resolve())
    except (LogicError, OSError) as problem:
        progress(str(problem))
        return 1
    print(f"{figure} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
