#!/usr/bin/env python3
"""Tuning range, start-up, buffer swing and divide ratio of the covering code."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice_run  # noqa: E402
import tank  # noqa: E402

T_ENABLE = 2e-9

# ngspice runs at once, each on one thread in its own folder
WORKERS = 4


def progress(message):
    print(f"tune: {message}", file=sys.stderr, flush=True)


def run_figures(data, vddd):
    """Figures of one enable transient; a figure that can't be trusted is left out."""
    figures = {}
    t = measure.scale(data)
    try:
        oscillation = measure.measure_oscillation(t, measure.column(data, "gate"), T_ENABLE)
    except (measure.NotOscillating, measure.NotSettled) as problem:
        progress(f"no figures: {problem}")
        return figures
    figures["f_mhz"] = oscillation.frequency_hz / 1e6
    figures["startup_ns"] = oscillation.startup_s * 1e9
    figures["gate_vpp_mv"] = oscillation.vpp_final * 1e3
    try:
        growth_s, settle_s = measure.envelope_time_constants(oscillation)
        figures["growth_ns"] = growth_s * 1e9
        figures["settle_ns"] = settle_s * 1e9
    except measure.MeasureError as problem:
        progress(f"no envelope constants: {problem}")

    # Buffer and divider over the settled cycles only
    try:
        figures["buf_vpp_mv"] = 1e3 * measure.settled_vpp(t, measure.column(data, "buf_out"),
                                                          oscillation)
    except measure.NotSettled as problem:
        progress(f"no buffer swing: {problem}")
    try:
        figures["div_ratio"] = measure.divide_ratio(t, measure.column(data, "divided"),
                                                    oscillation, level=0.5 * vddd)
    except measure.MeasureError as problem:
        progress(f"no divide ratio: {problem}")
    return figures


def transient(code, volts, vddd):
    params = {"b0": code & 1, "b1": code >> 1, "vt": volts}
    # The model bench runs the same decks; whichever bench runs a deck first in a signoff run
    # leaves it for the other
    folder, _ = spice_run.run("benches/tune_tran.sp", params, f"tran_c{code}_v{volts}",
                              shared=True)
    figures = run_figures(measure.read_wrdata(folder / "tran.txt"), vddd)
    progress(f"code {code}, vtune {volts} V: " + ", ".join(
        f"{name} {value:.4g}" for name, value in figures.items()))
    return figures


def transients(points, vddd):
    """Figures of several (code, vtune) transients, run side by side, keyed by point."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        figures = pool.map(lambda point: transient(point[0], point[1], vddd), points)
        return dict(zip(points, figures))


def best_code(ends):
    """Code whose transient ends cover the band with the largest margin.

    ends maps code to (top, bottom) frequency in Hz, or to None where a run did not
    settle. The margin is tank.cover_margin_mhz of the two ends. Ties go to the lower code.
    """
    settled = {code: list(pair) for code, pair in sorted(ends.items()) if pair is not None}
    if not settled:
        raise measure.MeasureError("no code settled at both tuning ends")
    return tank.covering_code(settled)


def main():
    vddd = float(os.environ["SIGNOFF_VDDD"])
    top_volts, bottom_volts = tank.VTUNE_STEPS[0], tank.VTUNE_STEPS[-1]

    # Show the AC prediction beside the transient choice
    folder, _ = spice_run.run("benches/zin.sp", {}, "ac", shared=True)
    ranges = tank.code_ranges(tank.load_all(folder))
    code, margin = tank.covering_code(ranges)
    progress(f"AC predicts code {code} with {margin:.1f} MHz margin")

    # Run every code at both tuning ends, since the large-signal shift differs by code
    results = transients([(code, volts) for code in range(4) for volts in (top_volts, bottom_volts)],
                         vddd)
    ends = {}
    for code in range(4):
        top, bottom = (results[(code, volts)].get("f_mhz") for volts in (top_volts, bottom_volts))
        ends[code] = None if top is None or bottom is None else (top * 1e6, bottom * 1e6)
    try:
        code, margin = best_code(ends)
    except measure.MeasureError as problem:
        progress(f"{problem}; no figures printed")
        return
    progress(f"code {code} covers best in the transients, {margin:.1f} MHz margin at the ends")

    # Fill in the middle tuning steps of that code
    results.update(transients([(code, volts) for volts in tank.VTUNE_STEPS[1:-1]], vddd))
    chosen = {volts: results[(code, volts)] for volts in tank.VTUNE_STEPS}

    # Print each run's own figures, then the band margin once every run has a frequency
    print(f"cover_code = {code}")
    for volts in tank.VTUNE_STEPS:
        for name in ("startup_ns", "buf_vpp_mv", "div_ratio"):
            if name in chosen[volts]:
                print(f"{name} = {chosen[volts][name]:.6g}")
    if all("f_mhz" in chosen[volts] for volts in tank.VTUNE_STEPS):
        frequencies = [chosen[volts]["f_mhz"] * 1e6 for volts in tank.VTUNE_STEPS]
        print(f"cover_margin_mhz = {tank.cover_margin_mhz(frequencies):.3f}")
    else:
        progress("no cover margin, because a run did not settle")


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimulationError, tank.TankError, measure.MeasureError, KeyError) as problem:
        print(f"tune: {problem}", file=sys.stderr)
        sys.exit(1)
