#!/usr/bin/env python3
"""Model records over the whole tuning range."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "record_bench.sv", ROOT / "model" / "dubhe_tank_model.sv")
RECORD_LINE = re.compile(
    r"^record code=(\d) vtune=([-0-9.]+) f_hz=(\S+) vpp_v=(\S+) startup_ns=(\S+)$", re.MULTILINE)


class RecordError(ValueError):
    pass


def progress(message):
    print(f"model_records: {message}", file=sys.stderr, flush=True)


def parse_records(text):
    """Records by code, each a list of (vtune, f_hz, vpp_v, startup_ns) in vtune order."""
    records = {}
    for match in RECORD_LINE.finditer(text):
        code, *values = match.groups()
        try:
            row = tuple(float(value) for value in values)
        except ValueError:
            raise RecordError(f"garbled record: {match.group(0)}") from None
        if not all(np.isfinite(row)):
            raise RecordError(f"record is not finite: {match.group(0)}")
        records.setdefault(int(code), []).append(row)
    if sorted(records) != [0, 1, 2, 3]:
        raise RecordError(f"records for codes {sorted(records)}, 0 to 3 expected")
    for code, rows in records.items():
        volts = [row[0] for row in rows]
        if len(rows) < 3 or volts != sorted(volts):
            raise RecordError(f"code {code} has {len(rows)} records, or they are out of order")
    return records


def kvco_mhz_per_v(volts, frequencies_hz):
    """Kvco between neighbouring tuning steps, at the steps' midpoints."""
    volts = [float(value) for value in volts]
    steps = list(zip(volts[:-1], frequencies_hz[:-1], volts[1:], frequencies_hz[1:]))
    middles = np.array([0.5 * (low + high) for low, _, high, _ in steps])
    kvco = np.array([measure.kvco_hz_per_v(f_low, low, f_high, high) / 1e6
                     for low, f_low, high, f_high in steps])
    return middles, kvco


def summary(records):
    lines = []
    for code, rows in sorted(records.items()):
        volts, frequencies, swings, startups = (np.array(column) for column in zip(*rows))
        _, kvco = kvco_mhz_per_v(volts, frequencies)
        steepest = kvco[np.argmax(np.abs(kvco))]
        flattest = kvco[np.argmin(np.abs(kvco))]
        lines.append(
            f"code {code}: {frequencies.max() / 1e9:.4f} to {frequencies.min() / 1e9:.4f} GHz, "
            f"Kvco {flattest:.0f} to {steepest:.0f} MHz/V (steepest over flattest "
            f"{abs(steepest / flattest):.2f}), swing {swings.min() * 1e3:.0f} to "
            f"{swings.max() * 1e3:.0f} mV, start-up {startups.min():.1f} to {startups.max():.1f} ns")
    return lines


def main():
    build = ROOT / "build" / "model"
    build.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RecordError(f"{tool} is not installed")

    # Sweep the model with its typical-corner parameters
    progress("compiling the record bench")
    binary = build / "record_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], check=True)
    progress("sweeping every code over 0.1 to 1.1 V")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            check=True)
    (build / "records.txt").write_text(result.stdout)
    for line in summary(parse_records(result.stdout)):
        print(line)
    progress(f"records written to {build / 'records.txt'}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, subprocess.CalledProcessError) as problem:
        print(f"model_records: {problem}", file=sys.stderr)
        sys.exit(1)
