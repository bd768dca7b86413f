#!/usr/bin/env python3
"""Peak terminal voltages of the tank and buffer devices."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

T_ENABLE = 2e-9
GATE = "ind_gate"
GROUND = "0"
RUNS = ("stress_c0_v0.1.txt", "stress_c0_v1.1.txt", "stress_c3_v0.1.txt", "stress_c3_v1.1.txt")

# Device terminals as saved by benches/stress.sp, whose save list must name every node here.
# The varactor's drain, source and well are all on vss, so its V_GS is the gate-to-well voltage.
DEVICES = (
    # name           drain                gate                    source
    ("m1",            "xdut.xcore.drain",  "ind_gate",             "xdut.core_source"),
    ("core_tail",     "xdut.core_source", "xdut.vtail",           GROUND),
    ("follower",      "vdd",               "xdut.xbuffer.bg",      "xdut.buf_out"),
    ("follower_tail", "xdut.buf_out",      "xdut.vbuf",            GROUND),
    ("switch0",       "xdut.xbank.drain0", "band0",                GROUND),
    ("switch1",       "xdut.xbank.drain1", "band1",                GROUND),
    ("gate_switch0",  "xdut.xbank.gdrain0", "band0",               GROUND),
    ("gate_switch1",  "xdut.xbank.gdrain1", "band1",               GROUND),
    ("varactor",      GROUND,              "xdut.xvaractor.gates", GROUND),
)
QUANTITIES = ("vgs", "vgd", "vds")


def progress(message):
    print(f"stress: {message}", file=sys.stderr, flush=True)


def table_nodes(devices=DEVICES):
    nodes = {GATE}
    for _, *terminals in devices:
        nodes.update(node for node in terminals if node != GROUND)
    return nodes


def missing_nodes(data, devices=DEVICES):
    missing = []
    for node in sorted(table_nodes(devices)):
        try:
            measure.column(data, node)
        except measure.MeasureError:
            missing.append(node)
    return missing


def node_voltage(data, node):
    if node == GROUND:
        return np.zeros_like(measure.scale(data))
    return measure.column(data, node)


def run_peaks(data, devices=DEVICES, t_enable=T_ENABLE):
    """Peak |V_GS|, |V_GD| and |V_DS| of every device over the settled cycles of ind_gate."""
    t = measure.scale(data)
    oscillation = measure.measure_oscillation(t, measure.column(data, GATE), t_enable)
    start, stop = oscillation.window
    inside = (t >= start) & (t <= stop)
    peaks = {}
    for name, drain, gate, source in devices:
        d, g, s = (node_voltage(data, node)[inside] for node in (drain, gate, source))
        for quantity, difference in zip(QUANTITIES, (g - s, g - d, d - s)):
            peaks[(name, quantity)] = float(np.max(np.abs(difference)))
    return peaks, oscillation


def worst_peaks(runs, devices=DEVICES):
    """Per device and quantity, the largest peak over the runs, with the run that set it.

    runs maps a run label to the peaks of run_peaks.
    """
    if not runs:
        raise measure.MeasureError("no runs to judge")
    labels = list(runs)
    worst = {}
    for name, *_ in devices:
        for quantity in QUANTITIES:
            values = [runs[label][(name, quantity)] for label in labels]
            value, _, label = measure.pick_worst(values, labels, "max")
            worst[(name, quantity)] = (value, label)
    return worst


def figure_lines(worst, devices=DEVICES):
    lines = []
    overall = []
    for name, *_ in devices:
        values = [worst[(name, quantity)][0] for quantity in QUANTITIES]
        for quantity, value in zip(QUANTITIES, values):
            lines.append(f"{quantity}_{name} = {value:.4f}")
        device_peak, _, _ = measure.pick_worst(values, list(QUANTITIES), "max")
        lines.append(f"peak_v_{name} = {device_peak:.4f}")
        overall.append(device_peak)
    peak, _, _ = measure.pick_worst(overall, [name for name, *_ in devices], "max")
    lines.append(f"peak_v = {peak:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stress.py", description=__doc__)
    parser.add_argument("files", nargs="*", default=list(RUNS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder of the run's files")
    args = parser.parse_args(argv)

    runs = {}
    try:
        for name in args.files:
            path = Path(args.dir) / name
            progress(f"reading {path}")
            data = measure.read_wrdata(path)
            missing = missing_nodes(data)
            if missing:
                raise measure.MeasureError(
                    f"{path} has no column for {', '.join(missing)}; "
                    "add them to the save list of benches/stress.sp")
            label = Path(name).stem.removeprefix("stress_")
            runs[label], oscillation = run_peaks(data)
            start, stop = oscillation.window
            progress(f"{label}: settled from {start * 1e9:.2f} to {stop * 1e9:.2f} ns at "
                     f"{oscillation.frequency_hz / 1e6:.1f} MHz")
        worst = worst_peaks(runs)
    except measure.MeasureError as problem:
        progress(f"{problem}; no figures printed")
        return 1

    for (name, quantity), (value, label) in worst.items():
        progress(f"{name} {quantity} {value:.4f} V in {label}")
    for line in figure_lines(worst):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
