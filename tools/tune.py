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
WORKERS = 6

# Large-signal frequency over the AC resonance at the tuning ends, over every code at the five
# corners (tune and zin on commit 610647c): 0.964 to 0.977 at the top (vtune 0.1 V) and 0.958 to
# 0.969 at the bottom (1.1 V). Between the ends the shift is taken as linear in the step.
SHIFT_TOP = 0.970
SHIFT_BOTTOM = 0.963

# Other codes whose predicted margin comes within this of the first code's measured one run too.
# At one corner the shift differs by at most 0.2 % (6 MHz) between neighbouring codes, and by at
# most 0.5 % between codes 0 and 3, whose margins lie about 100 MHz apart.
CLOSE_MHZ = 10.0

# The deck integrates with gear and steps of at most 8 ps. A corner that sets the parameter
# trap_step_ps runs the trapezoidal rule with steps of at most that many ps instead, whose
# frequency error falls as the square of the step: at the bottom of code 3 near 2.59 GHz, gear at
# 8 ps read 1.4 MHz below trap at 3 ps and trap at 3 ps 0.2 MHz below 1.5 ps
# (doc/notes/oscillator.md). Such a corner also reruns the end that sets
# the cover margin at half the step, beside the other steps, to show that the margin is converged.
DECK_METHOD = ".option method=gear reltol=1e-4 klu"
DECK_TRAN = "tran 4p 100n 0 8p"

# The deck cuts the divider after its front end, which carries the whole load on buf_out and halves
# a run. The tuning ends, which set the cover margin, the start-up, the buffer swing and the divide
# ratio, run the whole divider; the middle steps run the cut.
ENDS = (tank.VTUNE_STEPS[0], tank.VTUNE_STEPS[-1])
WHOLE_EDITS = {
    f".include $ROOT/{spice_run.FRONT_INCLUDE}": ".include $ROOT/netlist/dubhe_tank.spice",
    "Xdut vdd vddd 0 iref en band0 band1 vtune ind_gate ind_tune clk_out div8 dubhe_tank_front":
        "Xdut vdd vddd 0 iref en band0 band1 vtune ind_gate ind_tune clk_out div8 dubhe_tank",
}


def progress(message):
    print(f"tune: {message}", file=sys.stderr, flush=True)


def run_figures(data, vddd, whole=True):
    """Figures of one enable transient; a figure that can't be trusted is left out. Without the
    whole divider there is neither a buffer swing into it nor a divide ratio."""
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
    if not whole:
        return figures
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
    whole = volts in ENDS
    edits = dict(integration_edits(step_ps) or {}, **(WHOLE_EDITS if whole else {}))
    # The model bench runs the same decks; whichever bench runs a deck first in a signoff run
    # leaves it for the other
    folder, _ = spice_run.run("benches/tune_tran.sp", params, name, shared=True, edits=edits or None)
    figures = run_figures(measure.read_wrdata(folder / "tran.txt"), vddd, whole)
    progress(f"code {code}, vtune {volts} V{'' if whole else ', divider cut'}: " + ", ".join(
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


def shifted(frequencies, top_shift, bottom_shift):
    """AC resonances in vtune order times a shift that runs linearly from the top to the bottom."""
    last = len(frequencies) - 1
    return [value * (top_shift + (bottom_shift - top_shift) * index / last)
            for index, value in enumerate(frequencies)]


def predicted_margins(ac_ranges, top_shift=SHIFT_TOP, bottom_shift=SHIFT_BOTTOM):
    """Cover margin of every code in MHz from its AC resonances and a large-signal shift."""
    return {code: tank.cover_margin_mhz(shifted(frequencies, top_shift, bottom_shift))
            for code, frequencies in ac_ranges.items()}


def ranked(margins):
    """Codes from the largest margin down; ties go to the lower code."""
    return sorted(margins, key=lambda code: (-margins[code], code))


def end_pair(results, code):
    """Top and bottom frequency of one code in Hz, or None where either end did not settle."""
    values = [results.get((code, volts), {}).get("f_mhz") for volts in ENDS]
    return None if None in values else (values[0] * 1e6, values[1] * 1e6)


def measured_shifts(ac_ranges, code, pair):
    """Large-signal shift at the top and the bottom of one code from its transient ends."""
    return pair[0] / ac_ranges[code][0], pair[1] / ac_ranges[code][-1]


def cover_runs(ac_ranges, run_points, halved_step_ps=None, steps=tank.VTUNE_STEPS):
    """Covering code, and the figures of every run made to find it, keyed by point.

    run_points runs (code, vtune) points, or (code, vtune, step_ps), side by side and returns
    their figures keyed by point. The code that AC predicts best runs at the tuning steps. Its ends
    give this corner's shift, and every other code predicted within CLOSE_MHZ of its margin, or
    above it, runs at both ends. Where the first code does not settle at both ends, every other
    code runs at both ends. The covering code is the best of the codes run. With halved_step_ps,
    the end that the prediction says sets the first code's margin is rerun at that step as well.
    """
    first = ranked(predicted_margins(ac_ranges))[0]
    points = [(first, volts) for volts in steps]
    if halved_step_ps is not None:
        end = binding_end(shifted(ac_ranges[first], SHIFT_TOP, SHIFT_BOTTOM))
        points.append((first, tank.VTUNE_STEPS[end], halved_step_ps))
    results = run_points(points)
    ends = {first: end_pair(results, first)}

    # Other codes near the first, predicted with the shift measured at this corner
    if ends[first] is None:
        others = [code for code in sorted(ac_ranges) if code != first]
    else:
        margins = predicted_margins(ac_ranges, *measured_shifts(ac_ranges, first, ends[first]))
        frequencies = [results[(first, volts)].get("f_mhz") for volts in steps]
        if None in frequencies:
            margin = tank.cover_margin_mhz(list(ends[first]))
        else:
            margin = tank.cover_margin_mhz([value * 1e6 for value in frequencies])
        others = [code for code in ranked(margins)
                  if code != first and margins[code] >= margin - CLOSE_MHZ]
    if others:
        progress(f"codes {others} run at the ends beside code {first}")
        results.update(run_points([(code, volts) for code in others for volts in ENDS]))
        ends.update({code: end_pair(results, code) for code in others})

    # Fill in the middle steps where another code covers better
    code, _ = best_code(ends)
    if code != first and len(steps) > 2:
        results.update(run_points([(code, volts) for volts in steps[1:-1]]))
    return code, results


def ac_ranges_here():
    """AC resonances of every code in vtune order, from the zin sweeps of this corner."""
    folder, _ = spice_run.run("benches/zin.sp", {}, "ac", shared=True)
    return tank.code_ranges(tank.load_all(folder))


def main():
    vddd = float(os.environ["SIGNOFF_VDDD"])
    step_ps = float(os.environ["SIGNOFF_TRAP_STEP_PS"]) if "SIGNOFF_TRAP_STEP_PS" in os.environ else None

    # Choose the codes to run from the AC prediction
    ac_ranges = ac_ranges_here()
    margins = predicted_margins(ac_ranges)
    progress("AC with the large-signal shift predicts margins " + ", ".join(
        f"code {code} {margins[code]:.1f} MHz" for code in sorted(margins)))
    halved = None if step_ps is None else step_ps / 2

    # A mismatch sample feeds only the cover and start-up rows, which read the tuning ends
    steps = tank.VTUNE_STEPS
    if os.environ.get("SIGNOFF_SEED"):
        steps = ENDS
        progress("a mismatch sample: the tuning ends alone")

    try:
        code, results = cover_runs(ac_ranges, lambda points: transients(points, vddd, step_ps),
                                   halved, steps)
    except measure.MeasureError as problem:
        progress(f"{problem}; no figures printed")
        return
    progress(f"code {code} covers best of the codes run")

    chosen = {volts: results[(code, volts)] for volts in steps}

    # Print each run's own figures, then the band margin once every run has a frequency
    print(f"cover_code = {code}")
    for volts in steps:
        for name in ("startup_ns", "buf_vpp_mv", "div_ratio"):
            if name in chosen[volts]:
                print(f"{name} = {chosen[volts][name]:.6g}")
    if not all("f_mhz" in chosen[volts] for volts in steps):
        progress("no cover margin, because a run did not settle")
        return
    frequencies = [chosen[volts]["f_mhz"] * 1e6 for volts in steps]
    print(f"cover_margin_mhz = {tank.cover_margin_mhz(frequencies):.3f}")

    # With a trapezoidal step, the end that sets the margin also runs at half the step
    if step_ps is None:
        return
    end = binding_end(frequencies)
    check = (code, steps[end], halved)
    if check not in results:
        results.update(transients([check], vddd, step_ps))
    halved_f = results[check].get("f_mhz")
    if halved_f is None:
        progress(f"no step shift: the run at {halved:g} ps did not settle")
        return
    shift, ratio = step_shift(frequencies, end, halved_f * 1e6)
    progress(f"vtune {check[1]} V at {halved:g} ps moves the margin by {shift:.3f} MHz")
    print(f"step_shift_mhz = {shift:.3f}")
    print(f"step_shift_ratio = {ratio:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimulationError, tank.TankError, measure.MeasureError, KeyError) as problem:
        print(f"tune: {problem}", file=sys.stderr)
        sys.exit(1)
