#!/usr/bin/env python3
"""Trim a model bench record to the runs that the bench makes now, with the AC resonances."""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import model  # noqa: E402
import tank  # noqa: E402
import tune  # noqa: E402

ABOUT = ("tt record of the model bench (gear, 8 ps, extracted) on the working tree of the change "
         "that enlarged the gate-side band units (XG0 5.1 um, XG1 7.25 um), with the AC resonances "
         "of the zin sweeps of the same run; of its 20 transients it keeps the ones that the bench "
         "runs now")


def main(runs_path, ac_folder, out_path):
    # Replay the bench's choice of runs on the stored transients
    full = json.loads(Path(runs_path).read_text())
    ac_ranges = tank.code_ranges(tank.load_all(ac_folder))
    stored = {(point["code"], point["vtune"]): point for point in full["points"]}
    asked = []

    def run_points(points):
        asked.extend(points)
        return {point: {"f_mhz": stored[point]["f_hz"] / 1e6} for point in points}

    cover, results = tune.cover_runs(ac_ranges, run_points)
    other = model.training_code(ac_ranges, cover, results)
    asked.extend((other, volts) for volts in tank.VTUNE_STEPS)

    # Write the kept runs beside every code's AC resonances
    record = {"about": ABOUT, "points": [stored[point] for point in sorted(set(asked))],
              "ac_points": model.ac_points(ac_ranges), "vtune_poles_hz": full["vtune_poles_hz"]}
    Path(out_path).write_text(json.dumps(record, indent=1))
    print(f"model_record: code {cover} and code {other}, {len(record['points'])} runs, "
          f"written to {out_path}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: model_record.py RUNS.json AC_FOLDER OUT.json")
    main(*sys.argv[1:])
