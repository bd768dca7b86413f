#!/usr/bin/env python3
"""Oscillator waveform measurements."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23


class MeasureError(Exception):
    """An input or a waveform that gives no trustworthy figure."""


class NotOscillating(MeasureError):
    pass


class NotSettled(MeasureError):
    pass


def progress(message):
    print(f"measure: {message}", file=sys.stderr, flush=True)


# Waveform files

def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into named columns."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    # Drop trailing blank lines only
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Check the header
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: header has fewer than two columns")
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 2:
        raise MeasureError(f"{path} has fewer than two rows of data")

    # Check every row before converting
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(row)} values where the header names {len(names)}")
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            if not all(_is_number(token) for token in row):
                raise MeasureError(f"{path}:{number}: not a number in '{' '.join(row)}'") from None
        raise
    if not np.all(np.isfinite(values)):
        number = int(np.nonzero(~np.all(np.isfinite(values), axis=1))[0][0]) + 2
        raise MeasureError(f"{path}:{number}: value is not finite")
    if np.any(np.diff(values[:, 0]) < 0):
        number = int(np.nonzero(np.diff(values[:, 0]) < 0)[0][0]) + 3
        raise MeasureError(f"{path}:{number}: scale '{names[0]}' goes backwards")

    return {name: values[:, index] for index, name in enumerate(names)}


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def column(data, name):
    """Return a column by exact name, by name ignoring case, or as v(name)."""
    if name in data:
        return data[name]
    for candidate in (name.lower(), f"v({name.lower()})"):
        for key in data:
            if key.lower() == candidate:
                return data[key]
    raise MeasureError(f"no column '{name}' (columns: {', '.join(data)})")


def scale(data):
    return next(iter(data.values()))


# Crossings and averages

def rising_crossings(t, v, level, hysteresis=0.0):
    """Times where v rises through level, by linear interpolation.

    A crossing counts only after v has been below level - hysteresis since the last one.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if hysteresis < 0:
        raise MeasureError("hysteresis must not be negative")

    # Find every upward step through the level
    candidates = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if candidates.size == 0:
        return np.array([])

    # Keep a crossing only if the signal was armed below the band since the last one
    below = np.nonzero(v < level - hysteresis)[0]
    accepted = []
    last = -1
    for index in candidates:
        position = np.searchsorted(below, index, side="right") - 1
        if position >= 0 and below[position] > last:
            accepted.append(index)
            last = index
    accepted = np.array(accepted, dtype=int)

    # Interpolate at the level
    v0 = v[accepted]
    v1 = v[accepted + 1]
    t0 = t[accepted]
    t1 = t[accepted + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def time_mean(t, v, t_start, t_stop):
    """Time-weighted mean of v over [t_start, t_stop]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is outside the run")

    # Clip the samples to the window with interpolated ends
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))

    # Integrate by trapezoids, since the simulator's time step is not uniform
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_stop - t_start))


def frequency_hz(t, v, level, t_start, t_stop, hysteresis=0.0):
    """Mean frequency from the first to the last rising crossing inside [t_start, t_stop]."""
    crossings = rising_crossings(t, v, level, hysteresis)
    crossings = crossings[(crossings >= t_start) & (crossings <= t_stop)]
    if crossings.size < 2:
        raise MeasureError(f"fewer than two rising crossings of {level:g} V in the window")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def cycle_vpp(t, v, edges):
    """Peak-to-peak of v over each interval between successive edge times."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(edges) < 2:
        return np.array([])
    bounds = np.searchsorted(t, edges, side="right")
    if np.any(np.diff(bounds) <= 0):
        raise MeasureError("a cycle holds no sample; the waveform is undersampled")
    starts = bounds[:-1]
    stop = bounds[-1]
    highs = np.maximum.reduceat(v[:stop], starts)
    lows = np.minimum.reduceat(v[:stop], starts)
    return highs - lows


# Oscillation from enable

@dataclass
class Oscillation:
    level: float
    edges: np.ndarray
    vpp: np.ndarray
    valid: np.ndarray
    window: tuple
    settled_edges: np.ndarray
    frequency_hz: float
    vpp_final: float
    startup_s: float


def measure_oscillation(t, v, t_en, settle_cycles=32, tolerance=0.05, min_cycles=16,
                        min_vpp=0.1, hysteresis=None):
    """Start-up, settled frequency and swing of an oscillator node enabled at t_en.

    The envelope is the peak-to-peak of each cycle between rising crossings of the
    settled mean level. The last settle_cycles cycles must all lie within tolerance of
    their mean, and at least min_cycles cycles must reach min_vpp, or nothing is returned.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if settle_cycles < 2 or min_cycles < 1:
        raise MeasureError("settle_cycles must be at least 2 and min_cycles at least 1")
    if hysteresis is None:
        hysteresis = 0.25 * min_vpp

    # Keep the run from enable on
    after = t >= t_en
    if np.count_nonzero(after) < 4:
        raise MeasureError(f"the run ends before en rises at {t_en:g} s")
    t = t[after]
    v = v[after]

    # Start from the midpoint of the last quarter, then settle on the window mean
    tail = t >= t[0] + 0.75 * (t[-1] - t[0])
    level = 0.5 * (np.max(v[tail]) + np.min(v[tail]))
    for _ in range(2):
        edges, vpp, valid = _cycles(t, v, level, hysteresis, settle_cycles)
        _require_oscillation(vpp, valid, min_cycles, min_vpp)
        window = _settled_window(edges, vpp, valid, settle_cycles, tolerance, "oscillator")
        level = time_mean(t, v, *window)

    # Recheck on the final level
    edges, vpp, valid = _cycles(t, v, level, hysteresis, settle_cycles)
    _require_oscillation(vpp, valid, min_cycles, min_vpp)
    window = _settled_window(edges, vpp, valid, settle_cycles, tolerance, "oscillator")
    settled = vpp[-settle_cycles:]
    vpp_final = float(np.mean(settled))
    if vpp_final < min_vpp:
        raise NotOscillating(
            f"settled swing {vpp_final * 1e3:.1f} mV is below {min_vpp * 1e3:.1f} mV")
    frequency = settle_cycles / (window[1] - window[0])

    # Find where the envelope first reaches 90% of its final value
    middles = 0.5 * (edges[:-1] + edges[1:])[valid]
    envelope = vpp[valid]
    threshold = 0.9 * vpp_final
    first = int(np.nonzero(envelope >= threshold)[0][0])
    if first == 0:
        t_90 = middles[0]
    else:
        fraction = (threshold - envelope[first - 1]) / (envelope[first] - envelope[first - 1])
        t_90 = middles[first - 1] + fraction * (middles[first] - middles[first - 1])

    return Oscillation(level=level, edges=edges, vpp=vpp, valid=valid, window=window,
                       settled_edges=edges[-settle_cycles - 1:],
                       frequency_hz=float(frequency), vpp_final=vpp_final,
                       startup_s=float(t_90 - t_en))


def envelope_time_constants(oscillation, low=0.05, high=0.5, knee=0.7, near=0.95):
    """Growth and settling time constants of the start-up envelope, in seconds.

    The growth constant is the e-folding time of the envelope while it lies between low and
    high shares of the settled swing; the settling constant is that of its distance from the
    settled swing between the knee and near shares.
    """
    middles = 0.5 * (oscillation.edges[:-1] + oscillation.edges[1:])[oscillation.valid]
    share = oscillation.vpp[oscillation.valid] / oscillation.vpp_final

    def slope(times, values, name):
        if times.size < 3:
            raise MeasureError(f"{times.size} cycles in the {name} band of the envelope, 3 needed")
        return float(np.polyfit(times, values, 1)[0])

    # Fit the rise and the approach on log scales
    rising = (share >= low) & (share <= high)
    growth = slope(middles[rising], np.log(share[rising]), "growth")
    approach = (share >= knee) & (share <= near)
    settle = slope(middles[approach], np.log(1.0 - share[approach]), "settling")
    if growth <= 0 or settle >= 0:
        raise MeasureError("the envelope does not grow and then settle")
    return 1.0 / growth, -1.0 / settle


def _cycles(t, v, level, hysteresis, settle_cycles):
    edges = rising_crossings(t, v, level, hysteresis)
    vpp = cycle_vpp(t, v, edges)
    if vpp.size == 0:
        return edges, vpp, np.zeros(0, dtype=bool)

    # Drop cycles far from the settled period, such as one spanning a bias step
    periods = np.diff(edges)
    typical = np.median(periods[-settle_cycles:])
    valid = (periods > 0.5 * typical) & (periods < 1.5 * typical)
    return edges, vpp, valid


def _require_oscillation(vpp, valid, min_cycles, min_vpp):
    count = int(np.count_nonzero(valid & (vpp >= min_vpp)))
    if count < min_cycles:
        raise NotOscillating(
            f"{count} cycles reach {min_vpp * 1e3:.1f} mV peak to peak, {min_cycles} needed")


def _settled_window(edges, vpp, valid, settle_cycles, tolerance, name):
    if vpp.size < settle_cycles:
        raise NotSettled(f"{name} has {vpp.size} cycles, {settle_cycles} needed to judge settling")
    last = vpp[-settle_cycles:]
    if not np.all(valid[-settle_cycles:]):
        raise NotSettled(f"{name} period still jumps in the last {settle_cycles} cycles")
    mean = np.mean(last)
    deviation = float(np.max(np.abs(last - mean)) / mean)
    if deviation > tolerance:
        raise NotSettled(
            f"{name} envelope moves {deviation * 100:.1f}% over the last {settle_cycles} cycles, "
            f"limit {tolerance * 100:.1f}%")
    return float(edges[-settle_cycles - 1]), float(edges[-1])


# Buffer and divider over the settled window

def settled_vpp(t, v, oscillation, tolerance=0.05, name="buffer"):
    """Mean per-cycle peak-to-peak of v over the oscillator's settled cycles."""
    vpp = cycle_vpp(t, v, oscillation.settled_edges)
    mean = float(np.mean(vpp))
    if mean <= 0:
        raise NotSettled(f"{name} is flat in the settled window")
    deviation = float(np.max(np.abs(vpp - mean)) / mean)
    if deviation > tolerance:
        raise NotSettled(
            f"{name} swing moves {deviation * 100:.1f}% in the settled window, "
            f"limit {tolerance * 100:.1f}%")
    return mean


def divide_ratio(t, divided, oscillation, level, hysteresis=0.05, min_periods=2):
    """Oscillator cycles per divider cycle over the oscillator's settled window.

    The divider's first and last rising edges in the window are placed on the
    oscillator's interpolated cycle count, so a slow frequency drift cancels.
    """
    edges = rising_crossings(t, divided, level, hysteresis)
    start, stop = oscillation.window
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < min_periods + 1:
        raise MeasureError(
            f"divider has {edges.size} rising edges through {level:g} V in the settled window, "
            f"{min_periods + 1} needed")
    cycles = np.arange(oscillation.edges.size, dtype=float)
    counts = np.interp(edges[[0, -1]], oscillation.edges, cycles)
    return float((counts[1] - counts[0]) / (edges.size - 1))


@dataclass
class TranFigures:
    f_mhz: float
    startup_ns: float
    buf_vpp_mv: float
    div_ratio: float

    def lines(self):
        return [f"f_mhz = {self.f_mhz:.9g}", f"startup_ns = {self.startup_ns:.6g}",
                f"buf_vpp_mv = {self.buf_vpp_mv:.6g}", f"div_ratio = {self.div_ratio:.9g}"]


def measure_tran(data, osc, buf, div, t_en, div_level, settle_cycles=32, tolerance=0.05,
                 min_cycles=16, min_vpp=0.1, div_hysteresis=0.05):
    """Every figure of one enable transient, or an exception if any is untrustworthy."""
    t = scale(data)
    oscillation = measure_oscillation(t, column(data, osc), t_en, settle_cycles, tolerance,
                                      min_cycles, min_vpp)
    swing = settled_vpp(t, column(data, buf), oscillation, tolerance)
    ratio = divide_ratio(t, column(data, div), oscillation, div_level, div_hysteresis)
    return TranFigures(f_mhz=oscillation.frequency_hz / 1e6,
                       startup_ns=oscillation.startup_s * 1e9,
                       buf_vpp_mv=swing * 1e3, div_ratio=ratio), oscillation


# Phase noise estimate

def leeson_dbc(f0, fm, q_loaded, ps_w, noise_factor, temperature_k):
    """Leeson term in dBc/Hz with a linear noise factor and tank signal power in W."""
    if min(f0, fm, q_loaded, ps_w, temperature_k) <= 0 or noise_factor < 1:
        raise MeasureError("Leeson term needs positive f0, fm, Q, Ps and T, and F of at least 1")
    floor = 2 * noise_factor * BOLTZMANN * temperature_k / ps_w
    return 10 * math.log10(floor * (1 + (f0 / (2 * q_loaded * fm)) ** 2))


def fm_noise_dbc(kvco_hz_per_v, sv_v2_per_hz, fm):
    """FM term in dBc/Hz from the noise voltage density across the varactors."""
    if fm <= 0 or sv_v2_per_hz <= 0 or kvco_hz_per_v == 0:
        raise MeasureError("FM term needs positive fm and Sv, and a non-zero Kvco")
    return 10 * math.log10(kvco_hz_per_v ** 2 * sv_v2_per_hz / (2 * fm ** 2))


def power_sum_db(*levels_db):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels_db))


def tank_power_from_amplitude(current_amplitude_a, r_loss_ohm):
    return 0.5 * current_amplitude_a ** 2 * r_loss_ohm


def tank_power_from_current(t, current, r_loss_ohm, t_start, t_stop):
    """Mean of i^2 R over the whole cycles of the inductor current inside [t_start, t_stop].

    The current's mean over those cycles is removed first, because the DC part
    heats the loss resistor without adding to the carrier.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError("too few samples of the inductor current in the window")

    # Bound the window by whole cycles
    level = 0.5 * (np.max(current[inside]) + np.min(current[inside]))
    swing = np.max(current[inside]) - np.min(current[inside])
    edges = rising_crossings(t, current, level, 0.1 * swing)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < 2:
        raise MeasureError("inductor current has no whole cycle in the window")

    # Average the AC power
    mean = time_mean(t, current, edges[0], edges[-1])
    return time_mean(t, (current - mean) ** 2, edges[0], edges[-1]) * r_loss_ohm


def kvco_hz_per_v(f1_hz, v1, f2_hz, v2):
    if v1 == v2:
        raise MeasureError("Kvco needs two different tuning voltages")
    return (f2_hz - f1_hz) / (v2 - v1)


# Worst case

def pick_worst(values, labels=None, mode="max", target=None):
    """Return (worst value, its index, its label).

    mode "max" or "min" picks the largest or smallest. With target set, the value
    farthest from it is the worst.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    if labels is not None and len(labels) != values.size:
        raise MeasureError("labels and values differ in length")
    if target is not None:
        index = int(np.argmax(np.abs(values - target)))
    elif mode == "max":
        index = int(np.argmax(values))
    elif mode == "min":
        index = int(np.argmin(values))
    else:
        raise MeasureError(f"unknown mode '{mode}'")
    label = labels[index] if labels is not None else index
    return float(values[index]), index, label


# Command line

def _tran_command(args):
    progress(f"reading {args.file}")
    data = read_wrdata(args.file)
    t = scale(data)
    progress(f"{t.size} rows from {t[0] * 1e9:g} to {t[-1] * 1e9:g} ns, columns {', '.join(data)}")
    figures, oscillation = measure_tran(
        data, args.osc, args.buf, args.div, args.t_en, args.div_level,
        settle_cycles=args.settle_cycles, tolerance=args.tolerance,
        min_cycles=args.min_cycles, min_vpp=args.min_vpp, div_hysteresis=args.div_hysteresis)
    start, stop = oscillation.window
    progress(f"settled from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
             f"{args.settle_cycles} cycles around {oscillation.level:.4f} V")
    for line in figures.lines():
        print(line)


def _leeson_command(args):
    if args.temp_c is not None:
        temperature_c = args.temp_c
    elif "SIGNOFF_TEMP" in os.environ:
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
    else:
        temperature_c = 27.0
    progress(f"phase noise estimate from the Leeson and FM terms at {temperature_c:g} C, "
             "not a periodic noise analysis")
    noise_factor = 10 ** (args.noise_factor_db / 10)
    leeson = leeson_dbc(args.f0, args.fm, args.q, args.ps, noise_factor, temperature_c + 273.15)
    fm_term = fm_noise_dbc(args.kvco, args.sv, args.fm)
    total = power_sum_db(leeson, fm_term)
    total_name = "pn_1mhz_dbc" if args.fm == 1e6 else "pn_total_dbc"
    print(f"pn_leeson_dbc = {leeson:.4f}")
    print(f"pn_fm_dbc = {fm_term:.4f}")
    print(f"{total_name} = {total:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.py")
    commands = parser.add_subparsers(dest="command", required=True)

    tran = commands.add_parser("tran", help="start-up, frequency, swing and divide ratio")
    tran.add_argument("file")
    tran.add_argument("--osc", required=True)
    tran.add_argument("--buf", required=True)
    tran.add_argument("--div", required=True)
    tran.add_argument("--t-en", type=float, required=True, help="enable time in s")
    tran.add_argument("--div-level", type=float, required=True, help="divider threshold in V")
    tran.add_argument("--settle-cycles", type=int, default=32)
    tran.add_argument("--tolerance", type=float, default=0.05)
    tran.add_argument("--min-cycles", type=int, default=16)
    tran.add_argument("--min-vpp", type=float, default=0.1, help="in V")
    tran.add_argument("--div-hysteresis", type=float, default=0.05, help="in V")
    tran.set_defaults(handler=_tran_command)

    leeson = commands.add_parser("leeson", help="phase noise estimate")
    leeson.add_argument("--f0", type=float, required=True)
    leeson.add_argument("--fm", type=float, default=1e6)
    leeson.add_argument("--q", type=float, required=True, help="loaded Q")
    leeson.add_argument("--ps", type=float, required=True, help="tank signal power in W")
    leeson.add_argument("--noise-factor-db", type=float, required=True)
    leeson.add_argument("--kvco", type=float, required=True, help="in Hz/V")
    leeson.add_argument("--sv", type=float, required=True, help="in V^2/Hz at fm")
    leeson.add_argument("--temp-c", type=float, default=None,
                        help="default $SIGNOFF_TEMP, else 27")
    leeson.set_defaults(handler=_leeson_command)

    # Join an option to a negative value, since argparse reads -5e8 as an option
    argv = list(sys.argv[1:] if argv is None else argv)
    joined = []
    for token in argv:
        if joined and joined[-1].startswith("--") and "=" not in joined[-1] \
                and token.startswith("-") and _is_number(token):
            joined[-1] = f"{joined[-1]}={token}"
        else:
            joined.append(token)

    args = parser.parse_args(joined)
    try:
        args.handler(args)
    except MeasureError as error:
        print(f"measure: error: {error}; no figures printed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
