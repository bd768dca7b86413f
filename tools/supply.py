#!/usr/bin/env python3
"""Supply current and pushing from enable transients."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

T_ENABLE = 2e-9
PUSH_STEP_V = 0.05


def progress(message):
    print(f"supply: {message}", file=sys.stderr, flush=True)


def settled_current_ma(data):
    """Mean vdd current over the oscillator's settled cycles, in mA."""
    t = measure.scale(data)
    oscillation = measure.measure_oscillation(t, measure.column(data, "gate"), T_ENABLE)
    start, stop = oscillation.window
    progress(f"settled from {start * 1e9:.2f} to {stop * 1e9:.2f} ns at "
             f"{oscillation.frequency_hz / 1e9:.4f} GHz")
    return 1e3 * measure.time_mean(t, measure.column(data, "idd"), start, stop)


def pushing_mhz_per_v(data, step_v=PUSH_STEP_V):
    """Size of the frequency change per volt of vdd, from the corner's supply and one 50 mV from it."""
    t = measure.scale(data)
    corner = measure.measure_oscillation(t, measure.column(data, "corner"), T_ENABLE)
    moved = measure.measure_oscillation(t, measure.column(data, "moved"), T_ENABLE)
    progress(f"{corner.frequency_hz / 1e6:.3f} MHz at the corner's vdd, "
             f"{moved.frequency_hz / 1e6:.3f} MHz at {step_v * 1e3:.0f} mV from it")
    return abs(moved.frequency_hz - corner.frequency_hz) / step_v / 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=("current", "push"))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder or set SIGNOFF_DIR")
    folder = Path(args.folder)
    try:
        if args.figure == "current":
            value = settled_current_ma(measure.read_wrdata(folder / "current.txt"))
            print(f"idd_ma = {value:.4f}")
        else:
            value = pushing_mhz_per_v(measure.read_wrdata(folder / "push.txt"))
            print(f"pushing_mhz_per_v = {value:.3f}")
    except measure.MeasureError as problem:
        progress(f"no figure: {problem}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
