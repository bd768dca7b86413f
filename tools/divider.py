#!/usr/bin/env python3
"""Divider and self-biased inverter measurements."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (MeasureError, NotOscillating, NotSettled, column,  # noqa: E402
                     read_wrdata, rising_crossings, scale)

SETTLE_BAND_V = 0.01


def progress(message):
    print(f"divider: {message}", file=sys.stderr, flush=True)


def _supply_level(t, supply, t_start, t_stop):
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples from {t_start * 1e9:g} to {t_stop * 1e9:g} ns")
    level = float(np.median(supply[inside]))
    if level <= 0:
        raise MeasureError("the supply column is not positive in the window")
    return level


# Divide ratio

def divide_ratio(t, source, divided, supply, t_settle, tolerance=0.01, min_periods=3):
    """Source cycles for each divided cycle after t_settle.

    Every divided period in the window must lie within tolerance of their mean,
    or the run has not settled and nothing is returned.
    """
    t = np.asarray(t, dtype=float)
    if t[-1] <= t_settle:
        raise MeasureError(f"the run ends before {t_settle * 1e9:g} ns")
    vdd = _supply_level(t, np.asarray(supply, dtype=float), t_settle, t[-1])

    # Find the divided edges at mid-supply
    edges = rising_crossings(t, divided, 0.5 * vdd, 0.2 * vdd)
    edges = edges[edges >= t_settle]
    if edges.size < min_periods + 1:
        raise NotSettled(f"divider has {edges.size} rising edges after "
                         f"{t_settle * 1e9:g} ns, {min_periods + 1} needed")
    periods = np.diff(edges)
    deviation = float(np.max(np.abs(periods - periods.mean())) / periods.mean())
    if deviation > tolerance:
        raise NotSettled(f"divided period moves {deviation * 100:.2f}%, "
                         f"limit {tolerance * 100:.2f}%")

    # Place the first and last divided edges on the source's cycle count
    inside = (t >= t_settle)
    low, high = float(np.min(source[inside])), float(np.max(source[inside]))
    if high - low <= 0:
        raise NotOscillating("the source is flat")
    source_edges = rising_crossings(t, source, 0.5 * (low + high), 0.1 * (high - low))
    if source_edges.size < 2:
        raise NotOscillating("the source has fewer than two rising edges")
    edges = edges[(edges >= source_edges[0]) & (edges <= source_edges[-1])]
    if edges.size < min_periods + 1:
        raise NotSettled("too few divided edges inside the source's edges")
    counts = np.interp(edges[[0, -1]], source_edges, np.arange(source_edges.size, dtype=float))
    return float((counts[1] - counts[0]) / (edges.size - 1))


# Dead input

def rest_distance(t, level, supply, rest_window=100e-9):
    """Largest distance of level from the nearer rail over the last rest_window of the run."""
    t = np.asarray(t, dtype=float)
    level = np.asarray(level, dtype=float)
    supply = np.asarray(supply, dtype=float)
    rest = t >= t[-1] - rest_window
    distance = np.minimum(np.abs(level[rest]), np.abs(supply[rest] - level[rest]))
    return float(np.max(distance))


def dead_figures(t, clock, divided, supply, t_count=50e-9, rest_window=100e-9):
    """Divided rising edges after t_count, and the clock's largest distance from a rail.

    The distance is taken at every sample of the last rest_window of the run.
    """
    t = np.asarray(t, dtype=float)
    if t[-1] < t_count + rest_window:
        raise MeasureError(f"the run ends at {t[-1] * 1e9:g} ns, "
                           f"{(t_count + rest_window) * 1e9:g} ns needed")
    vdd = _supply_level(t, np.asarray(supply, dtype=float), t_count, t[-1])

    # Count divided edges once the supply is up
    edges = rising_crossings(t, divided, 0.5 * vdd, 0.2 * vdd)
    count = int(np.count_nonzero(edges >= t_count))
    return count, rest_distance(t, clock, supply, rest_window)


# Self-bias start-up and loop

def settle_time(t, bias, t_start, band=SETTLE_BAND_V, steady_window=20e-9, steady_band=0.002):
    """Time from t_start until bias stays within band of its final value.

    The final value is the last sample. The last steady_window of the run must stay
    within steady_band of it, or the bias is still moving and nothing is returned.
    """
    t = np.asarray(t, dtype=float)
    bias = np.asarray(bias, dtype=float)
    if t[-1] - steady_window <= t_start:
        raise MeasureError("the run is too short to judge settling")
    final = bias[-1]
    tail = t >= t[-1] - steady_window
    drift = float(np.max(np.abs(bias[tail] - final)))
    if drift > steady_band:
        raise NotSettled(f"bias still moves {drift * 1e3:.1f} mV in the last "
                         f"{steady_window * 1e9:g} ns")
    outside = np.nonzero(np.abs(bias - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise NotSettled("bias leaves the band at the last sample")

    # Interpolate where it enters the band for the last time
    v0, v1 = bias[last] - final, bias[last + 1] - final
    edge = band if v0 > 0 else -band
    fraction = (v0 - edge) / (v0 - v1) if v0 != v1 else 0.0
    t_enter = t[last] + fraction * (t[last + 1] - t[last])
    return float(max(t_enter - t_start, 0.0))


def phase_margins(frequency, gain_db, phase_deg):
    """Phase margin at every downward unity-gain crossing of a negative-feedback loop.

    The loop gain is taken with its inversion removed, so its phase starts near 0.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    phase = np.unwrap(np.radians(np.asarray(phase_deg, dtype=float)))
    phase = np.degrees(phase)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency column must rise")
    if gain_db[0] <= 0:
        raise MeasureError(f"loop gain starts at {gain_db[0]:.2f} dB, below unity")

    # Refer the phase to the low-frequency end
    phase = phase - 360.0 * np.round(phase[0] / 360.0)

    crossings = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if crossings.size == 0:
        raise NotSettled("loop gain never falls through unity")
    margins = []
    for index in crossings:
        g0, g1 = gain_db[index], gain_db[index + 1]
        fraction = g0 / (g0 - g1)
        phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180.0 + phase_at)
    return np.array(margins)


# Command line

def _speed_command(args):
    progress(f"reading {args.file}")
    data = read_wrdata(args.file)
    t = scale(data)
    ratio = divide_ratio(t, column(data, args.source), column(data, args.divided),
                         column(data, args.supply), args.t_settle)
    progress(f"divided edges after {args.t_settle * 1e9:g} ns are steady")
    print(f"{args.name} = {ratio:.6f}")


def _dead_command(args):
    worst_edges, worst_offset, worst_front = None, None, None
    for path in args.files:
        progress(f"reading {path}")
        data = read_wrdata(path)
        t, supply = scale(data), column(data, args.supply)
        edges, offset = dead_figures(t, column(data, args.clock), column(data, args.divided),
                                     supply, args.t_count, args.rest_window)
        front = rest_distance(t, column(data, args.front), supply, args.rest_window)
        progress(f"{path}: {edges} divided edges, clock {offset * 1e3:.2f} mV and "
                 f"front end {front * 1e3:.2f} mV from a rail")
        worst_edges = edges if worst_edges is None else max(worst_edges, edges)
        worst_offset = offset if worst_offset is None else max(worst_offset, offset)
        worst_front = front if worst_front is None else max(worst_front, front)
    print(f"div8_edges = {worst_edges}")
    print(f"clk_rest_offset_mv = {worst_offset * 1e3:.4f}")
    print(f"front_rest_offset_mv = {worst_front * 1e3:.3f}")


def _selfbias_command(args):
    progress(f"reading {args.settle}")
    data = read_wrdata(args.settle)
    t = scale(data)
    settles = []
    for name in args.bias:
        value = settle_time(t, column(data, name), args.t_start)
        progress(f"{name} settles {value * 1e9:.3f} ns after the supply ramp starts")
        settles.append(value)

    progress(f"reading {args.loop}")
    loop = read_wrdata(args.loop)
    frequency = scale(loop)
    margins = []
    for name in args.loops:
        values = phase_margins(frequency, column(loop, f"gain_{name}"),
                               column(loop, f"phase_{name}"))
        progress(f"loop {name}: phase margin {', '.join(f'{m:.2f}' for m in values)} deg")
        margins.append(float(np.min(values)))
    print(f"settle_ns = {max(settles) * 1e9:.4f}")
    print(f"phase_margin_deg = {min(margins):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="divider.py")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder of the run's files")
    commands = parser.add_subparsers(dest="command", required=True)

    speed = commands.add_parser("speed", help="divide ratio after settling")
    speed.add_argument("file", nargs="?", default="speed.txt")
    speed.add_argument("--source", default="drive")
    speed.add_argument("--divided", default="div8")
    speed.add_argument("--supply", default="supply")
    speed.add_argument("--t-settle", type=float, default=10e-9, help="in s")
    speed.add_argument("--name", default="div_ratio_3g3")
    speed.set_defaults(handler=_speed_command)

    dead = commands.add_parser("dead", help="divided edges and clock rest with no input")
    dead.add_argument("files", nargs="*", default=["dead_low.txt", "dead_high.txt"])
    dead.add_argument("--clock", default="clk_out")
    dead.add_argument("--divided", default="div8")
    dead.add_argument("--supply", default="supply")
    dead.add_argument("--front", default="front", help="output of the offset pair")
    dead.add_argument("--t-count", type=float, default=50e-9, help="in s")
    dead.add_argument("--rest-window", type=float, default=100e-9, help="in s")
    dead.set_defaults(handler=_dead_command)

    selfbias = commands.add_parser("selfbias", help="bias settling and loop phase margin")
    selfbias.add_argument("--settle", default="settle.txt")
    selfbias.add_argument("--loop", default="loop.txt")
    selfbias.add_argument("--bias", nargs="+", default=["input", "coupled"])
    selfbias.add_argument("--loops", nargs="+", default=["input", "offset"])
    selfbias.add_argument("--t-start", type=float, default=1e-9, help="supply ramp start in s")
    selfbias.set_defaults(handler=_selfbias_command)

    args = parser.parse_args(argv)
    for name in ("file", "settle", "loop"):
        if hasattr(args, name):
            setattr(args, name, str(Path(args.dir) / getattr(args, name)))
    if hasattr(args, "files"):
        args.files = [str(Path(args.dir) / name) for name in args.files]
    try:
        args.handler(args)
    except MeasureError as error:
        print(f"divider: error: {error}; no figures printed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
