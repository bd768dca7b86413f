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

# The deck integrates with gear and steps of at most 8 ps. A corner that sets the parameter
# trap_step_ps runs the trapezoidal rule with steps of at most that many ps instead, whose
# frequency error falls as the square of the step: at the bottom of code 3 near 2.59 GHz, gear at
# 8 ps read 1.4 MHz below trap at 3 ps and trap at 3 ps 0.2 MHz below 1.5 ps
# (doc/notes/oscillator.md). Such a corner also reruns the end that sets
# the cover margin at half the step, beside the middle steps, to show that the margin is converged.
# A corner may set first_code, and then only the codes from it to 3 are run: where the band sits
# highest, the codes below cannot reach 2.60 GHz, and a code that covers shows the row met.
DECK_METHOD = ".option method=gear reltol=1e-4 klu"
DECK_TRAN = "tran 4p 100n 0 8p"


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


def integration_edits(step_ps):
    """Deck lines for the trapezoidal rule with steps of at most step_ps, or None for the deck's
    own gear at 8 ps."""
    if step_ps is None:
        return None
    if not 0 < step_ps <= 8:
        raise measure.MeasureError(f"trap_step_ps {step_ps} is not in (0, 8]")
    return {DECK_METHOD: DECK_METHOD.replace("method=gear", "method=trap"),
            DECK_TRAN: f"tran {min(step_ps, 4):g}p 100n 0 {step_ps:g}p"}


def transient(code, volts, vddd, step_ps=None):
    params = {"b0": code & 1, "b1": code >> 1, "vt": volts}
    name = f"tran_c{code}_v{volts}" + ("" if step_ps is None else f"_trap{step_ps:g}ps")
    # The model bench runs the same decks; whichever bench runs a deck first in a signoff run
    # leaves it for the other
    folder, _ = spice_run.run("benches/tune_tran.sp", params, name, shared=True,
                              edits=integration_edits(step_ps))
    figures = run_figures(measure.read_wrdata(folder / "tran.txt"), vddd)
    progress(f"code {code}, vtune {volts} V: " + ", ".join(
        f"{name} {value:.4g}" for name, value in figures.items()))
    return figures


def transients(points, vddd, step_ps=None):
    """Figures of several (code, vtune) transients, run side by side, keyed by point. A point may
    carry its own step as a third item, (code, vtune, step_ps)."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        figures = pool.map(lambda point: transient(point[0], point[1], vddd,
                                                   point[2] if len(point) > 2 else step_ps), points)
        return dict(zip(points, figures))


def binding_end(frequencies):
    """Index, 0 for the top or -1 for the bottom, of the end that sets the cover margin of
    frequencies in vtune order."""
    top, bottom = frequencies[0], frequencies[-1]
    return 0 if top - tank.BAND_HIGH_HZ <= tank.BAND_LOW_HZ - bottom else -1


def step_shift(frequencies, end, halved_hz):
    """Shift of the cover margin, in MHz, when the end that sets it is rerun at half the step, and
    that shift over the margin."""
    margin = tank.cover_margin_mhz(frequencies)
    rerun = list(frequencies)
    rerun[end] = halved_hz
    shift = tank.cover_margin_mhz(rerun) - margin
    if margin == 0:
        raise measure.MeasureError("a margin of 0 gives no ratio")
    return shift, abs(shift / margin)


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
    step_ps = float(os.environ["SIGNOFF_TRAP_STEP_PS"]) if "SIGNOFF_TRAP_STEP_PS" in os.environ else None
    codes = range(int(float(os.environ.get("SIGNOFF_FIRST_CODE", "0"))), 4)
    if not codes:
        raise measure.MeasureError("first_code leaves no code to run")
    top_volts, bottom_volts = tank.VTUNE_STEPS[0], tank.VTUNE_STEPS[-1]

    # Show the AC prediction beside the transient choice
    folder, _ = spice_run.run("benches/zin.sp", {}, "ac", shared=True)
    ranges = tank.code_ranges(tank.load_all(folder))
    code, margin = tank.covering_code(ranges)
    progress(f"AC predicts code {code} with {margin:.1f} MHz margin")

    # Run every code at both tuning ends, since the large-signal shift differs by code
    results = transients([(code, volts) for code in codes for volts in (top_volts, bottom_volts)],
                         vddd, step_ps)
    ends = {}
    for code in codes:
        top, bottom = (results[(code, volts)].get("f_mhz") for volts in (top_volts, bottom_volts))
        ends[code] = None if top is None or bottom is None else (top * 1e6, bottom * 1e6)
    try:
        code, margin = best_code(ends)
    except measure.MeasureError as problem:
        progress(f"{problem}; no figures printed")
        return
    progress(f"code {code} covers best in the transients, {margin:.1f} MHz margin at the ends")

    # Fill in the middle tuning steps of that code, and with a trapezoidal step rerun the end that
    # sets the margin at half the step beside them
    points = [(code, volts) for volts in tank.VTUNE_STEPS[1:-1]]
    check = None
    if step_ps is not None:
        # The ends are the first and last tuning steps, so this is also the end of the margin below
        end = binding_end(ends[code])
        check = (code, tank.VTUNE_STEPS[end], step_ps / 2)
        points.append(check)
    results.update(transients(points, vddd, step_ps))
    chosen = {volts: results[(code, volts)] for volts in tank.VTUNE_STEPS}

    # Print each run's own figures, then the band margin once every run has a frequency
    print(f"cover_code = {code}")
    for volts in tank.VTUNE_STEPS:
        for name in ("startup_ns", "buf_vpp_mv", "div_ratio"):
            if name in chosen[volts]:
                print(f"{name} = {chosen[volts][name]:.6g}")
    if not all("f_mhz" in chosen[volts] for volts in tank.VTUNE_STEPS):
        progress("no cover margin, because a run did not settle")
        return
    frequencies = [chosen[volts]["f_mhz"] * 1e6 for volts in tank.VTUNE_STEPS]
    print(f"cover_margin_mhz = {tank.cover_margin_mhz(frequencies):.3f}")
    if check is not None:
        halved = results[check].get("f_mhz")
        if halved is None:
            progress(f"no step shift: the run at {check[2]:g} ps did not settle")
            return
        shift, ratio = step_shift(frequencies, end, halved * 1e6)
        progress(f"vtune {check[1]} V at {check[2]:g} ps moves the margin by {shift:.3f} MHz")
        print(f"step_shift_mhz = {shift:.3f}")
        print(f"step_shift_ratio = {ratio:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimulationError, tank.TankError, measure.MeasureError, KeyError) as problem:
        print(f"tune: {problem}", file=sys.stderr)
        sys.exit(1)
