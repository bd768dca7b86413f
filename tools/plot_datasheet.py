#!/usr/bin/env python3
"""Datasheet plots and the Kvco table from a sign-off run's folders."""
import json
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
import tune  # noqa: E402
import model_records  # noqa: E402
import tank  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ss_hot_bcs", "ff_hot_wcs")
PARAMETER_LINE = re.compile(r"^model: ([A-Z_]+) = (\S+)$", re.MULTILINE)


def progress(message):
    print(f"plot_datasheet: {message}", file=sys.stderr, flush=True)


def model_run(spec, corner):
    """The model bench's record, fitted parameters and covering code at one corner."""
    folder = spec / "model" / corner
    record = json.loads((folder / "runs.json").read_text())
    log = (folder / "command.log").read_text()
    params = {name: float(value) for name, value in PARAMETER_LINE.findall(log)}
    cover = re.search(r"^model: code (\d) covers", log, re.MULTILINE)
    if not params or cover is None:
        raise SystemExit(f"plot_datasheet: no fit in {folder / 'command.log'}")
    return record, params, int(cover.group(1))


def code_curve(record, code):
    """Tuning voltages and frequencies of one code's runs, in vtune order; empty lists where the
    code did not run."""
    pairs = sorted((run["vtune"], run["f_hz"]) for run in record["points"] if run["code"] == code)
    return [volts for volts, _ in pairs], [f_hz for _, f_hz in pairs]


def tuning_plot(spec, corners, path):
    figure, panels = plt.subplots(1, len(corners), figsize=(4.2 * len(corners), 3.6), dpi=100,
                                  sharey=True)
    fine = np.linspace(0.1, 1.1, 101)
    for axes, corner in zip(panels, corners):
        record, params, cover = model_run(spec, corner)
        for code in range(4):
            volts, frequencies = code_curve(record, code)
            line, = axes.plot(fine, model.tank_freq_hz(params, code, fine) / 1e9, "-", linewidth=1,
                              label=f"code {code}" + (" (held out)" if code == cover else ""))
            axes.plot(volts, np.array(frequencies) / 1e9, "o", markersize=4, color=line.get_color())
        axes.axhspan(2.60, 2.85, color="0.9", zorder=0)
        axes.set_xlabel("vtune (V)")
        axes.set_title(f"{corner}: extracted transients (dots), model (lines)", fontsize=8)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    panels[0].set_ylabel("frequency (GHz)")
    figure.tight_layout()
    figure.savefig(path)
    progress(f"wrote {path}")


def startup_plot(spec, path):
    # The whole divider runs at the tuning ends only
    _, _, cover = model_run(spec, "tt")
    data = measure.read_wrdata(spec / "tune" / "tt" / f"tran_c{cover}_v0.1" / "tran.txt")
    startup_ns = tune.run_figures(data, 1.2)["startup_ns"]
    t = measure.scale(data) * 1e9
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.plot(t, measure.column(data, "gate"), linewidth=0.4, label="ind_gate")
    axes.plot(t, measure.column(data, "divided"), linewidth=0.8, label="div8")
    axes.axvline(2.0 + startup_ns, color="0.4", linestyle="--", linewidth=0.8,
                 label=f"90 % of the swing, {startup_ns:.1f} ns after en")
    axes.set_xlabel("time (ns), en rises at 2 ns")
    axes.set_ylabel("V")
    axes.set_title(f"tt, code {cover}, vtune 0.1 V, extracted", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    progress(f"wrote {path}")


def impedance_plot(spec, code, path):
    frequency, za, zt = tank.read_sweep(spec / "zin" / "tt" / f"zin_b{code >> 1}{code & 1}_v0.6.txt")
    point = tank.oscillation_point(frequency, za, zt)
    figure, (real, imaginary) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    ghz = frequency / 1e9
    real.plot(ghz, -za.real, label="-Re Za (core)")
    real.plot(ghz, zt.real, label="Re Zt (tank)")
    real.set_ylabel("ohm")
    imaginary.plot(ghz, -za.imag, label="-Im Za")
    imaginary.plot(ghz, zt.imag, label="Im Zt")
    for axes in (real, imaginary):
        axes.axvline(point["f_hz"] / 1e9, color="0.4", linestyle="--", linewidth=0.8)
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    real.set_title(f"tt, code {code}, vtune 0.6 V: ratio {point['ratio']:.2f} "
                   f"at {point['f_hz'] / 1e9:.3f} GHz", fontsize=8)
    imaginary.set_title("the reactances cancel at the dashed line", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    progress(f"wrote {path}")


def kvco_table(spec):
    """Markdown table of Kvco between tuning steps, in MHz/V, for every corner and each code that
    ran at all five steps there."""
    steps = tank.VTUNE_STEPS
    middles = ", ".join(f"{0.5 * (a + b):.3g}" for a, b in zip(steps[:-1], steps[1:]))
    lines = [f"| Corner | Code | Kvco at vtune {middles} V (MHz/V) |", "|---|---|---|"]
    for corner in CORNERS:
        record, _, _ = model_run(spec, corner)
        for code in range(4):
            volts, frequencies = code_curve(record, code)
            if len(volts) != len(steps):
                continue
            _, slopes = model_records.kvco_mhz_per_v(volts, frequencies)
            lines.append(f"| {corner} | {code} | " + ", ".join(f"{value:.0f}" for value in slopes)
                         + " |")
    return lines


def main(run, out):
    spec = Path(run) / "spec"
    out = Path(out)
    tuning_plot(spec, ("tt", "ff_hot_wcs"), out / "tuning_codes.png")
    startup_plot(spec, out / "startup_tt.png")
    _, _, cover = model_run(spec, "tt")
    impedance_plot(spec, cover, out / "impedance_tt.png")
    print("\n".join(kvco_table(spec)))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_datasheet.py RUN_FOLDER OUT_FOLDER")
    main(*sys.argv[1:])
