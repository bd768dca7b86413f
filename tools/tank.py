"""Oscillation point of the series tank against the active impedance."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, read_wrdata  # noqa: E402

BAND_LOW_HZ = 2.60e9
BAND_HIGH_HZ = 2.85e9
RATIO_LIMIT = 2.0

# The off-core inductor of netlist/dubhe_tank.spice
L_INDUCTOR = 5e-9
R_INDUCTOR = 7.2

# Port budgets are searched to this size and resolution
BUDGET_LARGEST_F = 1e-12
BUDGET_RESOLUTION_F = 0.1e-15
VTUNE_STEPS = (0.1, 0.35, 0.6, 0.85, 1.1)
SWEEP_NAME = re.compile(r"zin_b([01])([01])_v([0-9.]+)\.txt$")


class TankError(ValueError):
    pass


def oscillation_point(frequency, za, zt):
    """Frequency where Im(Za + Zt) rises through zero, with the figures there."""
    reactance = za.imag + zt.imag
    rising = np.nonzero((reactance[:-1] < 0) & (reactance[1:] >= 0))[0]
    if len(rising) == 0:
        raise TankError("the loop reactance never rises through zero in the sweep")
    i = rising[0]
    share = -reactance[i] / (reactance[i + 1] - reactance[i])
    f0 = frequency[i] + share * (frequency[i + 1] - frequency[i])

    def at(values):
        return values[i] + share * (values[i + 1] - values[i])

    slope = (zt.imag[i + 1] - zt.imag[i]) / (frequency[i + 1] - frequency[i]) * 1e9
    re_active = at(za.real)
    re_tank = at(zt.real)
    if re_tank <= 0:
        raise TankError(f"tank resistance {re_tank:.3g} ohm is not a loss")
    return {
        "f_hz": f0,
        "re_active_ohm": re_active,
        "re_tank_ohm": re_tank,
        "ratio": -re_active / re_tank,
        "slope_ohm_per_ghz": slope,
    }


def read_sweep(path):
    """Frequency, active impedance and tank impedance of one stored AC sweep."""
    try:
        table = read_wrdata(path)
        za = column(table, "za_re") + 1j * column(table, "za_im")
        zt = column(table, "zt_re") + 1j * column(table, "zt_im")
        frequency = column(table, "frequency")
    except MeasureError as problem:
        raise TankError(str(problem)) from None
    return frequency, za, zt


def load_sweep(path):
    return oscillation_point(*read_sweep(path))


def load_all(folder, reader=load_sweep):
    """Every code and tuning step's sweep, read by reader and keyed by (code, vtune)."""
    points = {}
    for path in sorted(Path(folder).glob("zin_b*_v*.txt")):
        match = SWEEP_NAME.search(path.name)
        if not match:
            raise TankError(f"{path}: unexpected name")
        code = 2 * int(match.group(1)) + int(match.group(2))
        points[(code, float(match.group(3)))] = reader(path)
    expected = {(code, volts) for code in range(4) for volts in VTUNE_STEPS}
    if set(points) != expected:
        raise TankError(f"{folder}: {len(expected - set(points))} sweeps missing")
    return points


def with_port_capacitance(frequency, za, zt, gate_f=0.0, tune_f=0.0):
    """Active and tank impedances with extra capacitance from ind_gate and ind_tune to ground.

    The tank side is measured through the inductor, so its series L and R are taken off
    before the capacitance at ind_tune is added, and put back after.
    """
    w = 2 * np.pi * frequency
    za_loaded = za / (1 + 1j * w * gate_f * za)
    inductor = R_INDUCTOR + 1j * w * L_INDUCTOR
    tune = zt - inductor
    zt_loaded = inductor + tune / (1 + 1j * w * tune_f * tune)
    return za_loaded, zt_loaded


def worst_ratio(sweeps, gate_f=0.0, tune_f=0.0):
    """Smallest negres ratio over the sweeps with the given port capacitance."""
    ratios = []
    for frequency, za, zt in sweeps:
        loaded = with_port_capacitance(frequency, za, zt, gate_f, tune_f)
        ratios.append(oscillation_point(frequency, *loaded)["ratio"])
    return min(ratios)


def port_budget_f(sweeps, port, limit=RATIO_LIMIT, largest=BUDGET_LARGEST_F,
                  resolution=BUDGET_RESOLUTION_F):
    """Largest extra capacitance at one port ("gate" or "tune") that keeps every ratio at the limit.

    Returns 0 where the ratio is already below the limit, and largest where even that holds.
    A load that moves an oscillation point out of the sweep counts as a miss.
    """
    if port not in ("gate", "tune"):
        raise TankError(f"unknown port {port}")

    def holds(capacitance):
        keyword = {"gate_f": capacitance} if port == "gate" else {"tune_f": capacitance}
        try:
            return worst_ratio(sweeps, **keyword) >= limit
        except TankError:
            return False

    if not holds(0.0):
        return 0.0
    if holds(largest):
        return largest
    low, high = 0.0, largest
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if holds(middle):
            low = middle
        else:
            high = middle
    return low


def worst(points, key):
    """Smallest value of one figure over all points, with the point it came from."""
    place = min(points, key=lambda where: points[where][key])
    return points[place][key], place


def cover_margin_mhz(frequencies):
    """Margin of one code to the band, from frequencies in vtune order (Kvco negative).

    A code whose frequency does not fall at every tuning step has no margin: the
    smallest step is returned negative.
    """
    steps = np.diff(np.asarray(frequencies))
    if np.any(steps >= 0):
        return -abs(float(np.max(steps))) / 1e6 - 1e-3
    top, bottom = frequencies[0], frequencies[-1]
    return min(top - BAND_HIGH_HZ, BAND_LOW_HZ - bottom) / 1e6


def covering_code(ranges):
    """Code with the largest band margin; ranges maps code to frequencies in vtune order."""
    margins = {code: cover_margin_mhz(frequencies) for code, frequencies in ranges.items()}
    code = max(margins, key=lambda key: margins[key])
    return code, margins[code]


def band_overlap_ratio(ranges):
    """Smallest ratio of the next code's top to this code's bottom."""
    codes = sorted(ranges)
    ratios = [ranges[higher][0] / ranges[lower][-1]
              for lower, higher in zip(codes, codes[1:])]
    return min(ratios)


def code_ranges(points):
    return {code: [points[(code, volts)]["f_hz"] for volts in VTUNE_STEPS] for code in range(4)}


def main(folder):
    points = load_all(folder)
    for (code, volts), point in sorted(points.items()):
        print(f"code {code} vtune {volts:.2f} V: f {point['f_hz'] / 1e9:.4f} GHz, "
              f"Re Za {point['re_active_ohm']:.2f} ohm, loss {point['re_tank_ohm']:.2f} ohm, "
              f"ratio {point['ratio']:.2f}", file=sys.stderr)
    ratio, place = worst(points, "ratio")
    slope, slope_place = worst(points, "slope_ohm_per_ghz")
    ranges = code_ranges(points)
    code, margin = covering_code(ranges)
    print(f"worst ratio at code {place[0]}, vtune {place[1]} V; worst slope at code "
          f"{slope_place[0]}, vtune {slope_place[1]} V", file=sys.stderr)
    print(f"negres_ratio = {ratio:.4f}")
    print(f"tank_xslope_ohm_per_ghz = {slope:.4f}")
    print(f"band_overlap_ratio = {band_overlap_ratio(ranges):.4f}")
    print(f"ac_cover_code = {code}")
    print(f"ac_cover_margin_mhz = {margin:.2f}")

    # Budget of extra capacitance at each tank port, from the same stored sweeps
    sweeps = list(load_all(folder, read_sweep).values())
    for port in ("gate", "tune"):
        print(f"port_budget_{port}_ff = {port_budget_f(sweeps, port) * 1e15:.1f}")


if __name__ == "__main__":
    import os
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (TankError, KeyError) as problem:
        print(f"zin: {problem}", file=sys.stderr)
        sys.exit(1)
