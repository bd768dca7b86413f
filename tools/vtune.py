#!/usr/bin/env python3
"""Oscillator swing and frequency recovery through vtune disturbances."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

T_ENABLE = 2e-9
HOLD_TOLERANCE_V = 1e-5
RETURN_TOLERANCE_V = 1e-3
MIN_HOLD_S = 5e-9
SWING_WINDOW_PERIODS = 1.5
FREQUENCY_BAND = 0.01
STAY_CYCLES = 32
HYSTERESIS_V = 0.025
MIN_SWING_V = 0.1


def progress(message):
    print(f"vtune: {message}", file=sys.stderr, flush=True)


@dataclass
class Hold:
    start: float
    stop: float
    volts: float


@dataclass
class Trip:
    """vtune leaves a hold and comes back to the same value."""
    before: Hold
    after: Hold

    @property
    def start(self):
        return self.before.stop

    @property
    def end(self):
        return self.after.start


@dataclass
class TripFigures:
    label: str
    f_static_hz: float
    vpp_before: float
    vpp_smallest: float
    smallest_at_s: float
    swing_ratio: float = None
    recovery_s: float = None


# Tuning schedule

def holds(t, vtune, tolerance=HOLD_TOLERANCE_V, min_length=MIN_HOLD_S):
    """Intervals of at least min_length where vtune stays within tolerance of its first value."""
    t = np.asarray(t, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    found = []
    first = 0
    for index in range(1, t.size + 1):
        if index < t.size and abs(vtune[index] - vtune[first]) <= tolerance:
            continue
        last = index - 1
        if t[last] - t[first] >= min_length:
            found.append(Hold(float(t[first]), float(t[last]),
                              float(np.mean(vtune[first:last + 1]))))
        first = index
    return found


def round_trips(found, tolerance=RETURN_TOLERANCE_V):
    """Pair each hold with the next hold at the same vtune."""
    if len(found) < 2:
        raise measure.MeasureError("vtune has fewer than two holds, so there is no disturbance")
    trips = []
    index = 0
    while index < len(found) - 1:
        start = found[index]
        for later in range(index + 1, len(found)):
            if abs(found[later].volts - start.volts) <= tolerance:
                break
        else:
            raise measure.MeasureError(
                f"vtune leaves {start.volts:.3f} V at {start.stop * 1e9:.1f} ns and never "
                "returns to it, so the recovery has no static frequency to meet")
        trips.append(Trip(start, found[later]))
        index = later
    return trips


# Waveform figures

def running_mean(t, v, width):
    """Mean of v over a window of the given width centred on every sample."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    low = np.clip(t - 0.5 * width, t[0], t[-1])
    high = np.clip(t + 0.5 * width, t[0], t[-1])
    return (np.interp(high, t, area) - np.interp(low, t, area)) / (high - low)


def smallest_swing(t, v, start, stop, period):
    """Smallest peak-to-peak over back-to-back windows of SWING_WINDOW_PERIODS periods.

    Each window holds at least one whole cycle while the period stays below the window,
    and a stopped oscillator reads its true residual swing instead of giving no cycle.
    """
    length = SWING_WINDOW_PERIODS * period
    count = int((stop - start) // length)
    if count < 1:
        raise measure.MeasureError(
            f"{(stop - start) * 1e9:.2f} ns from {start * 1e9:.2f} ns holds no swing window")
    edges = start + length * np.arange(count + 1)
    swings = measure.cycle_vpp(t, v, edges)
    index = int(np.argmin(swings))
    return float(swings[index]), float(0.5 * (edges[index] + edges[index + 1]))


def cycle_edges(t, v, start, stop, period, hysteresis=HYSTERESIS_V):
    """Rising crossings of v through its running mean over one period, inside [start, stop]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start - period) & (t <= stop + period)
    t = t[inside]
    v = v[inside]
    edges = measure.rising_crossings(t, v - running_mean(t, v, period), 0.0, hysteresis)

    # Drop crossings near the ends of the data, where the mean's window is cut short
    start = max(start, t[0] + 0.5 * period)
    stop = min(stop, t[-1] - 0.5 * period)
    return edges[(edges >= start) & (edges <= stop)]


def recovery_time(edges, t_end, t_stop, f_static, period, band=FREQUENCY_BAND,
                  stay_cycles=STAY_CYCLES):
    """Time from t_end until every later cycle lies within band of f_static.

    The cycles after that point must reach t_stop and number at least stay_cycles,
    or the frequency is not shown to stay and nothing is returned.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or t_stop - edges[-1] > 2 * period:
        last = "no cycle" if edges.size == 0 else f"the last cycle at {edges[-1] * 1e9:.2f} ns"
        raise measure.NotOscillating(f"{last} before the hold ends at {t_stop * 1e9:.2f} ns")
    ends = edges[1:]
    frequencies = 1.0 / np.diff(edges)
    after = ends > t_end
    ends = ends[after]
    frequencies = frequencies[after]
    outside = np.nonzero(np.abs(frequencies / f_static - 1.0) > band)[0]
    if outside.size == 0:
        recovered, staying = t_end, ends.size
    else:
        recovered, staying = ends[outside[-1]], ends.size - outside[-1] - 1
    if staying < stay_cycles:
        raise measure.NotSettled(
            f"frequency stays within {band * 100:g}% for {staying} cycles before the hold ends, "
            f"{stay_cycles} needed")
    return float(recovered - t_end)


def trip_figures(t, gate, trip, label, t_enable=T_ENABLE):
    """Swing ratio and recovery of one round trip; a figure that can't be trusted stays None."""
    start = max(trip.before.start, t_enable)
    inside = (t >= start) & (t <= trip.before.stop)
    before = measure.measure_oscillation(t[inside], gate[inside], start)
    period = 1.0 / before.frequency_hz
    progress(f"{label}: settled at {trip.before.volts:.3f} V before {trip.start * 1e9:.1f} ns, "
             f"{before.frequency_hz / 1e6:.3f} MHz, {before.vpp_final * 1e3:.1f} mV")

    # Smallest swing from the first edge of vtune to the end of the hold after the return
    smallest, at = smallest_swing(t, gate, trip.start, trip.after.stop, period)
    figures = TripFigures(label, before.frequency_hz, before.vpp_final, smallest, at)
    if smallest < MIN_SWING_V:
        progress(f"{label}: no swing ratio: the oscillator stopped, {smallest * 1e3:.1f} mV "
                 f"at {at * 1e9:.1f} ns is below {MIN_SWING_V * 1e3:.0f} mV")
    else:
        figures.swing_ratio = smallest / before.vpp_final
        progress(f"{label}: smallest swing {smallest * 1e3:.1f} mV at {at * 1e9:.1f} ns, "
                 f"ratio {figures.swing_ratio:.4f}")

    # Frequency recovery after the return to the starting vtune
    edges = cycle_edges(t, gate, trip.start, trip.after.stop, period)
    try:
        figures.recovery_s = recovery_time(edges, trip.end, trip.after.stop,
                                           before.frequency_hz, period)
        progress(f"{label}: back at {trip.after.volts:.3f} V at {trip.end * 1e9:.1f} ns, "
                 f"within {FREQUENCY_BAND * 100:g}% after {figures.recovery_s * 1e9:.2f} ns")
    except measure.MeasureError as problem:
        progress(f"{label}: no recovery time: {problem}")
    return figures


def file_figures(data, label):
    t = measure.scale(data)
    gate = measure.column(data, "gate")
    tuning = measure.column(data, "tuning")
    trips = round_trips(holds(t, tuning))
    labels = [label] if len(trips) == 1 else [f"{label}_{number}" for number in
                                              range(1, len(trips) + 1)]
    results = []
    for trip, name in zip(trips, labels):
        progress(f"{name}: vtune {trip.before.volts:.3f} V, away from {trip.start * 1e9:.1f} "
                 f"to {trip.end * 1e9:.1f} ns, held to {trip.after.stop * 1e9:.1f} ns")
        try:
            results.append(trip_figures(t, gate, trip, name))
        except measure.MeasureError as problem:
            progress(f"{name}: no figures: {problem}")
            results.append(TripFigures(name, None, None, None, None))
    return results


def worst_lines(results):
    """Figure lines for every trip, then the worst of each figure once every trip has it."""
    lines = []
    if len(results) > 1:
        for result in results:
            if result.swing_ratio is not None:
                lines.append(f"swing_ratio_{result.label} = {result.swing_ratio:.4f}")
            if result.recovery_s is not None:
                lines.append(f"recovery_ns_{result.label} = {result.recovery_s * 1e9:.3f}")
    complete = True
    ratios = [result.swing_ratio for result in results]
    if all(value is not None for value in ratios):
        value, _, label = measure.pick_worst(ratios, [r.label for r in results], "min")
        lines.append(f"swing_ratio = {value:.4f}")
        progress(f"smallest swing ratio in {label}")
    else:
        complete = False
    recoveries = [result.recovery_s for result in results]
    if all(value is not None for value in recoveries):
        value, _, label = measure.pick_worst(recoveries, [r.label for r in results], "max")
        lines.append(f"recovery_ns = {value * 1e9:.3f}")
        progress(f"slowest recovery in {label}")
    else:
        complete = False
    return lines, complete


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vtune.py", description=__doc__)
    parser.add_argument("files", nargs="+", help="wrdata files with columns gate and tuning")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder of the run's files")
    args = parser.parse_args(argv)

    results = []
    try:
        for name in args.files:
            path = Path(args.dir) / name
            progress(f"reading {path}")
            stem = Path(name).stem
            label = stem.split("_", 1)[1] if "_" in stem else stem
            results.extend(file_figures(measure.read_wrdata(path), label))
    except measure.MeasureError as problem:
        progress(f"{problem}; no figures printed")
        return 1

    # A figure left out fails its row, so a run that was read prints what it has
    lines, complete = worst_lines(results)
    for line in lines:
        print(line)
    if not complete:
        progress("a disturbance gave no figure, so its worst is not printed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
