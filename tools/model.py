#!/usr/bin/env python3
"""Model bench: block runs, parameter fit and the SystemVerilog model beside the transistors."""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice_run  # noqa: E402
import tank  # noqa: E402
import tune  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = (ROOT / "model" / "model_bench.sv", ROOT / "model" / "dubhe_tank_model.sv")

# Fixed by the netlist: the off-core inductor and cb (100 um x 100 um of cap_cmim)
L_H = tank.L_INDUCTOR
C_BLOCK_F = 15e-12
MID_VOLTS = 0.6

# Tank parameters in fit order, with their starting values and the scale of one fit unit
TANK_START = {
    "C_GATE_F": (1.2e-12, 1e-15),
    "C_GATE_UNIT_F": (20e-15, 1e-15),
    "C_TUNE_UNIT_F": (60e-15, 1e-15),
    "C_VAR_LOW_F": (0.8e-12, 1e-15),
    "C_VAR_HIGH_F": (2.2e-12, 1e-15),
    "V_VAR_MID_V": (0.9, 1.0),
    "V_VAR_WIDTH_V": (0.45, 1.0),
}
POINT_LINE = re.compile(
    r"^point code=(\d) vtune=([-0-9.]+) f_hz=(\S+) div8_hz=(\S+) vpp_v=(\S+) startup_ns=(\S+)$",
    re.MULTILINE)


class ModelError(measure.MeasureError):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# Tank equations, as in model/dubhe_tank_model.sv

def varactor_f(params, volts):
    share = 0.5 * (1.0 + np.tanh((volts - params["V_VAR_MID_V"]) / params["V_VAR_WIDTH_V"]))
    return params["C_VAR_LOW_F"] + (params["C_VAR_HIGH_F"] - params["C_VAR_LOW_F"]) * share


def loop_f(params, code, volts):
    varactor = varactor_f(params, volts)
    path = C_BLOCK_F * varactor / (C_BLOCK_F + varactor)
    gate_side = params["C_GATE_F"] + code * params["C_GATE_UNIT_F"]
    tune_side = code * params["C_TUNE_UNIT_F"] + path
    return gate_side * tune_side / (gate_side + tune_side)


def tank_freq_hz(params, code, volts):
    return 1.0 / (2.0 * math.pi * np.sqrt(L_H * loop_f(params, code, volts)))


# Fits

def fit_tank(points, iterations=400):
    """Tank parameters that best give the points' frequencies, by Levenberg-Marquardt on log f.

    points holds dicts with code, vtune and f_hz. Returns the parameters and the largest
    relative residual.
    """
    if len(points) < len(TANK_START) + 2:
        raise ModelError(f"{len(points)} points for {len(TANK_START)} tank parameters")
    names = list(TANK_START)
    units = np.array([TANK_START[name][1] for name in names])
    codes = np.array([point["code"] for point in points], dtype=float)
    volts = np.array([point["vtune"] for point in points], dtype=float)
    measured = np.array([point["f_hz"] for point in points], dtype=float)

    def residuals(x):
        params = dict(zip(names, x * units))
        with np.errstate(invalid="ignore", divide="ignore"):
            return np.log(tank_freq_hz(params, codes, volts) / measured)

    x = np.array([TANK_START[name][0] for name in names]) / units
    r = residuals(x)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for k in range(x.size):
            step = 1e-6 * max(abs(x[k]), 1e-3)
            shifted = x.copy()
            shifted[k] += step
            jacobian[:, k] = (residuals(shifted) - r) / step
        normal = jacobian.T @ jacobian
        trial = x - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12),
                                    jacobian.T @ r)
        r_trial = residuals(trial)
        if np.all(np.isfinite(r_trial)) and np.sum(r_trial ** 2) < np.sum(r ** 2):
            x, r, damping = trial, r_trial, damping / 3
        else:
            damping *= 5
        if damping > 1e10:
            break
    if not np.all(np.isfinite(r)):
        raise ModelError("the tank fit did not converge")
    return dict(zip(names, x * units)), float(np.max(np.abs(np.expm1(r))))


def fit_line(x, y, *columns):
    """Least-squares coefficients of y on a constant, x and any further columns."""
    basis = np.column_stack([np.ones(len(x)), x, *columns])
    if len(y) < basis.shape[1] + 1:
        raise ModelError(f"{len(y)} points for {basis.shape[1]} coefficients")
    return np.linalg.lstsq(basis, np.asarray(y, dtype=float), rcond=None)[0]


def fit_amplitude(points):
    """Swing level, slope and code term; from the runs of one code the code term is 0."""
    codes = [point["code"] for point in points]
    volts = np.array([point["vtune"] for point in points]) - MID_VOLTS
    swings = [point["gate_vpp_mv"] / 1e3 for point in points]
    if len(set(codes)) == 1:
        level, slope = fit_line(volts, swings)
        per_code = 0.0
    else:
        level, slope, per_code = fit_line(volts, swings, codes)
    return {"AMP_VPP_V": level, "AMP_SLOPE_V_PER_V": slope, "AMP_CODE_V": per_code}


def fit_startup(points):
    volts = np.array([point["vtune"] for point in points]) - MID_VOLTS
    level, slope = fit_line(volts, [point["startup_ns"] for point in points])
    return {"STARTUP_NS": level, "STARTUP_SLOPE_NS_PER_V": slope,
            "GROWTH_NS": float(np.mean([point["growth_ns"] for point in points])),
            "SETTLE_NS": float(np.mean([point["settle_ns"] for point in points]))}


def fit_poles(poles_hz):
    """Pole at each tuning end, from vtune_bw's lightest and heaviest codes at 0.1 and 1.1 V."""
    if len(poles_hz) != 4:
        raise ModelError(f"{len(poles_hz)} vtune poles, 4 expected")
    return {"POLE_LOW_HZ": 0.5 * (poles_hz[0] + poles_hz[2]),
            "POLE_HIGH_HZ": 0.5 * (poles_hz[1] + poles_hz[3])}


def vtune_poles_hz(output):
    """Every vtune_bw_mhz that the vtune_bw deck prints, in hertz, in its sweep order."""
    values = [float(match) * 1e6 for match in
              re.findall(r"^vtune_bw_mhz\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)]
    if len(values) != 4:
        raise ModelError(f"the vtune_bw run printed {len(values)} bandwidths, 4 expected")
    return values


# The SystemVerilog model

def parameter_module(params):
    lines = ["// Fitted parameters, written by tools/model.py", "module fitted_parameters;"]
    lines += [f"    defparam model_bench.dut.{name} = {value:.9g};"
              for name, value in sorted(params.items())]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run_model(params, points, folder):
    """Model figures at each (code, vtune) point, from Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    (folder / "fitted_parameters.sv").write_text(parameter_module(params))
    binary = folder / "model_bench.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), *map(str, MODEL_SOURCES),
         str(folder / "fitted_parameters.sv")], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise ModelError(f"iverilog failed: {compile_run.stderr.strip()}")
    figures = {}
    for code, volts in points:
        result = subprocess.run(["vvp", "-n", str(binary), f"+code={code}", f"+vtune={volts}"],
                                capture_output=True, text=True, timeout=600)
        found = POINT_LINE.findall(result.stdout)
        if result.returncode != 0 or len(found) != 1:
            raise ModelError(f"the model run at code {code}, vtune {volts} V printed no point line")
        _, _, f_hz, div8_hz, vpp_v, startup_ns = found[0]
        figures[(code, volts)] = {"f_hz": float(f_hz), "div8_hz": float(div8_hz),
                                  "vpp_v": float(vpp_v), "startup_ns": float(startup_ns)}
    return figures


def error_pct(model, transistor):
    return 100.0 * abs(model - transistor) / transistor


def training_code(ac_ranges, cover, results):
    """The other code that AC, with the shift measured at the covering code's ends, puts nearest."""
    pair = tune.end_pair(results, cover)
    if pair is None:
        raise ModelError(f"code {cover} has no settled ends")
    margins = tune.predicted_margins(ac_ranges, *tune.measured_shifts(ac_ranges, cover, pair))
    return next(code for code in tune.ranked(margins) if code != cover)


def ac_points(ac_ranges):
    """The record's AC resonances, a point for every code and tuning step."""
    return [{"code": code, "vtune": volts, "f_hz": frequencies[index]}
            for code, frequencies in sorted(ac_ranges.items())
            for index, volts in enumerate(tank.VTUNE_STEPS)]


def gather(vddd, folder):
    """Tune transients of the covering code and of one other code at the five tuning steps, the
    AC resonances of every code, and the vtune poles."""
    ac_ranges = tune.ac_ranges_here()
    cover, results = tune.cover_runs(ac_ranges, lambda points: tune.transients(points, vddd))
    other = training_code(ac_ranges, cover, results)
    progress(f"code {cover} covers; code {other} runs at every step for the fit")
    results.update(tune.transients([(other, volts) for volts in tank.VTUNE_STEPS
                                    if (other, volts) not in results], vddd))
    points = [point for point in results if len(point) == 2]
    missing = [point for point in points if "f_mhz" not in results[point]]
    if missing:
        raise ModelError(f"no settled frequency at {missing}")
    runs = [{"code": code, "vtune": volts, "f_hz": results[(code, volts)]["f_mhz"] * 1e6,
             **results[(code, volts)]} for code, volts in sorted(points)]

    # Small-signal pole from vtune to the varactor gates
    _, output = spice_run.run("benches/vtune_bw.sp", {}, "vtune_pole")
    record = {"points": runs, "ac_points": ac_points(ac_ranges),
              "vtune_poles_hz": vtune_poles_hz(output)}
    (folder / "runs.json").write_text(json.dumps(record, indent=1))
    return record


def large_signal_points(ac_points, training):
    """AC resonances of every code times the large-signal shift at each tuning step, the ratio of
    the transient to the AC frequency of the training runs there (their mean over codes)."""
    ac = {(point["code"], point["vtune"]): point["f_hz"] for point in ac_points}
    ratios = {}
    for run in training:
        ratios.setdefault(run["vtune"], []).append(run["f_hz"] / ac[(run["code"], run["vtune"])])
    return [{"code": code, "vtune": volts, "f_hz": f_hz * float(np.mean(ratios[volts]))}
            for (code, volts), f_hz in sorted(ac.items())]


def judge(record, folder):
    # Hold out the covering code; fit the tank on the AC resonances of every code with the shift of
    # another code that ran at every step, and the swing on that code's runs
    runs = record["points"]
    by_point = {(run["code"], run["vtune"]): run for run in runs}
    ends = {code: (by_point[(code, tank.VTUNE_STEPS[0])]["f_hz"],
                   by_point[(code, tank.VTUNE_STEPS[-1])]["f_hz"]) for code in range(4)
            if (code, tank.VTUNE_STEPS[0]) in by_point and (code, tank.VTUNE_STEPS[-1]) in by_point}
    if not ends:
        raise ModelError("no code ran at both tuning ends")
    cover, margin = tank.covering_code({code: list(pair) for code, pair in ends.items()})
    full = [code for code in range(4)
            if all((code, volts) in by_point for volts in tank.VTUNE_STEPS)]
    if cover not in full:
        raise ModelError(f"code {cover} covers but did not run at every tuning step")
    trained = [code for code in full if code != cover]
    if not trained:
        raise ModelError("no code besides the covering one ran at every tuning step")
    progress(f"code {cover} covers, {margin:.1f} MHz margin; it is held out of the fit, "
             f"which takes the shift of code {trained}")
    training = [run for run in runs if run["code"] in trained]
    held = [by_point[(cover, volts)] for volts in tank.VTUNE_STEPS]
    params, fit_error = fit_tank(large_signal_points(record["ac_points"], training))
    params.update(fit_amplitude(training))
    params.update(fit_startup(held))
    params.update(fit_poles(record["vtune_poles_hz"]))
    params["L_H"] = L_H
    params["C_BLOCK_F"] = C_BLOCK_F
    for name, value in sorted(params.items()):
        progress(f"{name} = {value:.6g}")

    # Run the model at the covering code's five tuning points
    model = run_model(params, [(cover, volts) for volts in tank.VTUNE_STEPS], folder)
    freq_errors, amp_errors = [], []
    for run in held:
        figures = model[(cover, run["vtune"])]
        freq_errors.append(error_pct(figures["f_hz"], run["f_hz"]))
        amp_errors.append(error_pct(figures["vpp_v"] * 1e3, run["gate_vpp_mv"]))
        progress(f"code {cover}, vtune {run['vtune']} V: f {figures['f_hz'] / 1e6:.1f} MHz "
                 f"(transistors {run['f_hz'] / 1e6:.1f}), div8 {figures['div8_hz'] / 1e6:.2f} MHz, "
                 f"swing {figures['vpp_v'] * 1e3:.0f} mV ({run['gate_vpp_mv']:.0f}), start-up "
                 f"{figures['startup_ns']:.1f} ns ({run['startup_ns']:.1f})")
        if abs(figures["div8_hz"] * 8 / figures["f_hz"] - 1) > 1e-3:
            raise ModelError(f"the model's div8 is not f/8 at vtune {run['vtune']} V")

    # Print the agreement, then the model beside the transistors, then the fit
    print(f"cover_code = {cover}")
    print(f"freq_error_pct = {max(freq_errors):.4f}")
    print(f"fit_error_pct = {100 * fit_error:.4f}")
    print(f"amp_error_pct = {max(amp_errors):.3f}")
    print(f"gate_vpp_mv = {min(model[(cover, v)]['vpp_v'] for v in tank.VTUNE_STEPS) * 1e3:.1f}")
    print(f"transistor_gate_vpp_mv = {min(run['gate_vpp_mv'] for run in held):.1f}")
    print(f"startup_ns = {max(model[(cover, v)]['startup_ns'] for v in tank.VTUNE_STEPS):.2f}")
    print(f"transistor_startup_ns = {max(run['startup_ns'] for run in held):.2f}")
    for name in ("C_GATE_F", "C_GATE_UNIT_F", "C_TUNE_UNIT_F", "C_VAR_LOW_F", "C_VAR_HIGH_F"):
        print(f"{name[:-2].lower()}_ff = {params[name] * 1e15:.2f}")
    print(f"pole_low_mhz = {params['POLE_LOW_HZ'] / 1e6:.3f}")
    print(f"pole_high_mhz = {params['POLE_HIGH_HZ'] / 1e6:.3f}")


def main(argv):
    # Refit and rerun the model from a stored record, or make the record first
    if len(argv) == 2 and argv[0] == "--runs":
        folder = Path(argv[1]).resolve().parent
        judge(json.loads(Path(argv[1]).read_text()), folder)
    elif not argv:
        folder = spice_run.run_folder()
        judge(gather(float(os.environ["SIGNOFF_VDDD"]), folder), folder)
    else:
        raise ModelError("usage: model.py [--runs RUNS.json]")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice_run.SimulationError, tank.TankError, measure.MeasureError, KeyError,
            subprocess.TimeoutExpired) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
