#!/usr/bin/env python3
"""Phase-noise estimate at 1 MHz from 2.75 GHz."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice_run  # noqa: E402
import tank  # noqa: E402

TARGET_HZ = 2.75e9
OFFSET_HZ = 1e6
KVCO_STEP_V = 0.05
AC_TOLERANCE_HZ = 5e6
TRAN_TOLERANCE_HZ = 10e6
MAX_AC_RUNS = 4
MAX_TRAN_RUNS = 3
# Transient over AC frequency near 2.75 GHz: 0.959 to 0.967 at the sign-off corners in the CI run
# of commit 361936d. The first AC search aims off the target by it, and a miss aims by the shift
# that the miss measured.
SHIFT_START = 0.963
T_ENABLE = 2e-9
THERMAL_RANGE = (0.8, 1.25)


class EstimateError(measure.MeasureError):
    pass


def progress(message):
    print(f"pnoise: {message}", file=sys.stderr, flush=True)


# Code and tuning voltage for the target

def choose_code(ranges, target=TARGET_HZ):
    """Code that covers the band best among those whose range holds target; ranges maps
    code to frequencies in vtune order."""
    margins = {code: tank.cover_margin_mhz(frequencies)
               for code, frequencies in sorted(ranges.items())
               if min(frequencies) <= target <= max(frequencies)}
    if not margins:
        raise EstimateError(f"no code reaches {target / 1e9:.4f} GHz")
    return max(margins, key=lambda code: margins[code])


def interpolate_vtune(volts, frequencies, target=TARGET_HZ):
    """Tuning voltage where the frequency passes target, linear between the nearest
    points on either side of it."""
    if len(volts) != len(frequencies) or len(volts) < 2:
        raise EstimateError("interpolation needs two or more points")
    order = np.argsort(volts)
    volts = np.asarray(volts, dtype=float)[order]
    offsets = np.asarray(frequencies, dtype=float)[order] - target
    exact = np.nonzero(offsets == 0)[0]
    if exact.size:
        return float(volts[exact[0]])
    brackets = np.nonzero(offsets[:-1] * offsets[1:] < 0)[0]
    if brackets.size == 0:
        raise EstimateError(f"the frequency never passes {target / 1e9:.4f} GHz "
                            f"between {volts[0]:g} and {volts[-1]:g} V")
    i = brackets[0]
    share = offsets[i] / (offsets[i] - offsets[i + 1])
    return float(volts[i] + share * (volts[i + 1] - volts[i]))


def find_vtune(frequency_at, known, target=TARGET_HZ, tolerance=AC_TOLERANCE_HZ,
               max_runs=MAX_AC_RUNS):
    """Tuning voltage and frequency within tolerance of target.

    known maps tuning voltage to frequency and gains every run. frequency_at(volts)
    runs one point, and each guess is interpolated between the nearest known points
    on either side of target.
    """
    for _ in range(max_runs):
        volts = sorted(known)
        guess = round(interpolate_vtune(volts, [known[v] for v in volts], target), 4)
        if guess in known:
            raise EstimateError(f"the search repeats {guess:g} V at "
                                f"{known[guess] / 1e9:.4f} GHz")
        known[guess] = frequency_at(guess)
        if abs(known[guess] - target) <= tolerance:
            return guess, known[guess]
    raise EstimateError(f"no tuning voltage within {tolerance / 1e6:g} MHz of "
                        f"{target / 1e9:.4f} GHz after {max_runs} runs")


# Loop figures

def loaded_q(frequency, za, zt):
    """Oscillation point with Q = f0 / (2 R) d(Xa + Xt)/df, R = Re Zt at f0."""
    point = tank.oscillation_point(frequency, za, zt)
    slope = np.gradient(za.imag + zt.imag, frequency)
    slope_at = float(np.interp(point["f_hz"], frequency, slope))
    if slope_at <= 0:
        raise EstimateError("the loop reactance does not rise at the oscillation point")
    point["q_loaded"] = point["f_hz"] / (2 * point["re_tank_ohm"]) * slope_at
    return point


def noise_factor(s_active, s_tank):
    """(S_a + S_t) / S_t from the open-circuit densities of the two sides, in V^2/Hz."""
    if not s_tank > 0 or not s_active >= 0:
        raise EstimateError(
            f"noise densities must be positive (active {s_active:g}, tank {s_tank:g} V^2/Hz)")
    return (s_active + s_tank) / s_tank


def thermal_ratio(density, resistance, temperature_k, name="tank", limits=THERMAL_RANGE):
    """Open-circuit density over 4kTR, which must be near 1 for a passive part.

    A ratio well below 1 means that a loss has no noise model, so every figure
    after it would read low.
    """
    if not resistance > 0 or not temperature_k > 0:
        raise EstimateError(f"the {name} thermal check needs a positive resistance "
                            "and temperature")
    if not density >= 0:
        raise EstimateError(f"the {name} noise density is {density:g}")
    ratio = density / (4 * measure.BOLTZMANN * temperature_k * resistance)
    if not limits[0] <= ratio <= limits[1]:
        raise EstimateError(f"{name} noise is {ratio:.3f} times 4kTR, outside "
                            f"{limits[0]:g} to {limits[1]:g}")
    return ratio


def printed_figures(output, names):
    """Values of the 'name = number' lines of a simulator log; every name must appear once."""
    figures = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].lower() in names:
            if words[0].lower() in figures:
                raise EstimateError(f"{words[0]} is printed twice")
            try:
                figures[words[0].lower()] = float(words[2])
            except ValueError:
                raise EstimateError(f"{words[0]} is '{words[2]}', not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise EstimateError(f"the log prints no {', '.join(missing)}")
    return figures


def estimate(f0, q_loaded, ps_w, factor, kvco_hz_per_v, s_varactor, temperature_k,
             offset=OFFSET_HZ):
    """Leeson term, FM term and their power sum, in dBc/Hz."""
    leeson = measure.leeson_dbc(f0, offset, q_loaded, ps_w, factor, temperature_k)
    fm_term = measure.fm_noise_dbc(kvco_hz_per_v, s_varactor, offset)
    return leeson, fm_term, measure.power_sum_db(leeson, fm_term)


# Noise files

def density_at(path, name, frequency):
    """One column of a .noise wrdata file, interpolated at frequency."""
    data = measure.read_wrdata(path)
    scale = measure.scale(data)
    values = measure.column(data, name)
    if not scale[0] <= frequency <= scale[-1]:
        raise EstimateError(f"{path}: {frequency:g} Hz is outside the sweep "
                            f"{scale[0]:g} to {scale[-1]:g} Hz")
    value = float(np.interp(frequency, scale, values))
    if not value > 0:
        raise EstimateError(f"{path}: {name} is {value:g} at {frequency:g} Hz")
    return value


NAME_PREFIXES = ("frequency", "inoise_", "onoise_")


def parse_header(words):
    """Vector names of a wrdata header.

    The kit's OSDI models put spaces in some noise names ("nr1_body thermal noise"),
    so a word starts a new name only when it begins with a known vector prefix.
    """
    names = []
    for word in words:
        if word.lower().startswith(NAME_PREFIXES):
            names.append(word)
        elif names:
            names[-1] += " " + word
        else:
            raise EstimateError(f"the header begins with '{word}', not a noise vector")
    return names


def read_parts(path):
    """Columns of a wrdata file of every noise vector, keyed by lower-case name.

    A repeated frequency column must match the first. Other repeated names are
    separate sources of one device, so their densities are added in power.
    """
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise EstimateError(f"cannot read {path}: {error}") from error
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise EstimateError(f"{path} has no header and two rows of data")

    # Check the header against every row
    names = parse_header(rows[0])
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise EstimateError(f"{path}:{number}: {len(row)} values where the header "
                                f"names {len(names)} vectors")
    try:
        values = np.array(rows[1:], dtype=float)
    except ValueError:
        raise EstimateError(f"{path}: a row holds something that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise EstimateError(f"{path}: a value is not finite")

    # Merge repeated names
    data = {}
    for index, name in enumerate(names):
        key = name.lower()
        column = values[:, index]
        if key not in data:
            data[key] = column
        elif key == "frequency":
            if not np.allclose(data[key], column, rtol=1e-9, atol=0):
                raise EstimateError(f"{path}: two frequency columns differ")
        else:
            data[key] = np.sqrt(data[key] ** 2 + column ** 2)
    if "frequency" not in data or np.any(np.diff(data["frequency"]) <= 0):
        raise EstimateError(f"{path}: no rising frequency column")
    return data


def device_totals(data, tolerance=0.01):
    """Names of the onoise vectors that are whole devices.

    A vector whose name begins with another's name and an underscore may be a part
    of that device (rtune_thermal) or another device (rtune_a), so the parts are
    taken only when their powers add up to the device's own vector. Longer names
    go first, so that rtune_a has claimed its own parts before rtune is judged.
    """
    names = sorted((name for name in data
                    if name.startswith("onoise_") and name != "onoise_spectrum"),
                   key=lambda name: (-len(name), name))
    floor = 1e-9 * float(np.max(data["onoise_spectrum"] ** 2))
    parts, owners = set(), set()
    for name in names:
        candidates = [other for other in names if other.startswith(name + "_")
                      and other not in parts and other not in owners]
        if not candidates:
            continue
        power = sum(data[other] ** 2 for other in candidates)
        if np.allclose(power, data[name] ** 2, rtol=tolerance, atol=floor):
            parts.update(candidates)
            owners.add(name)
    return sorted(name for name in names if name not in parts)


def contributions(data, frequency):
    """Power share of each device at frequency, largest first.

    The device totals must add up to onoise_spectrum, or the file was misread.
    """
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise EstimateError("noise parts need frequency and onoise_spectrum")
    scale = data["frequency"]
    if not scale[0] <= frequency <= scale[-1]:
        raise EstimateError(f"{frequency:g} Hz is outside the sweep "
                            f"{scale[0]:g} to {scale[-1]:g} Hz")
    shares = {name[len("onoise_"):]: float(np.interp(frequency, scale, data[name])) ** 2
              for name in device_totals(data)}
    total = sum(shares.values())
    spectrum = float(np.interp(frequency, scale, data["onoise_spectrum"])) ** 2
    if not spectrum > 0 or abs(total / spectrum - 1) > 0.01:
        raise EstimateError(f"device noise adds up to {total:g}, the total is {spectrum:g}")
    return sorted(((name, value / total) for name, value in shares.items()),
                  key=lambda item: (-item[1], item[0]))


def device_label(name):
    """Short name of a noise source.

    OSDI elements (n.) sit one level down in the kit's wrapper, so the wrapper's
    instance path names them. Elements inside subcircuits keep their own name.
    """
    if name.startswith("n.") and name.count(".") >= 2:
        return name[2:].rsplit(".", 1)[0]
    if len(name) > 2 and name[1] == ".":
        return name[2:]
    return name


def tank_power(data, r_tank, t_enable=T_ENABLE):
    """Settled frequency of the gate and the carrier power in the tank loss."""
    t = measure.scale(data)
    oscillation = measure.measure_oscillation(t, measure.column(data, "gate"), t_enable)
    power = measure.tank_power_from_current(t, measure.column(data, "inductor"), r_tank,
                                            *oscillation.window)
    return oscillation.frequency_hz, power


# Runs

def code_params(code, volts):
    return {"b0": code & 1, "b1": code >> 1, "vt": f"{volts:.4f}"}


def ac_point(code, volts):
    folder, _ = spice_run.run("benches/pnoise_ac.sp", code_params(code, volts),
                              f"ac_c{code}_v{volts:.4f}")
    data = measure.read_wrdata(folder / "ac.txt")
    frequency = measure.scale(data)
    za = measure.column(data, "za_re") + 1j * measure.column(data, "za_im")
    zt = measure.column(data, "zt_re") + 1j * measure.column(data, "zt_im")
    return loaded_q(frequency, za, zt)


def transient(code, volts, r_tank):
    folder, _ = spice_run.run("benches/pnoise_tran.sp", code_params(code, volts),
                              f"tran_c{code}_v{volts:.4f}")
    return tank_power(measure.read_wrdata(folder / "tran.txt"), r_tank)


def resistor_check(temperature_k):
    """Thermal ratio of one rppd and one rhigh resistor in .noise."""
    _, output = spice_run.run("benches/pnoise_rcheck.sp", {}, "rcheck")
    figures = printed_figures(output, ("rppd_ohm", "rppd_v2_per_hz",
                                       "rhigh_ohm", "rhigh_v2_per_hz"))
    return {kind: thermal_ratio(figures[f"{kind}_v2_per_hz"], figures[f"{kind}_ohm"],
                                temperature_k, kind)
            for kind in ("rppd", "rhigh")}


def show_parts(label, path, frequency, count=4):
    shares = contributions(read_parts(path), frequency)
    progress(f"{label}: " + ", ".join(f"{device_label(name)} {share * 100:.1f}%"
                                      for name, share in shares[:count]))


def main():
    temperature_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    progress("estimate from .noise, tank Q and transients, not a periodic noise analysis")

    # Check that the kit's poly resistors make thermal noise before trusting any density
    resistor_ratios = resistor_check(temperature_k)
    progress("poly resistors give " + ", ".join(
        f"{kind} {ratio:.4f}" for kind, ratio in resistor_ratios.items()) + " times 4kTR")

    # Take every code's AC range from the zin sweep, the same deck as the tune bench's AC run
    folder, _ = spice_run.run("benches/zin.sp", {}, "zin", shared=True)
    zin_ranges = tank.code_ranges(tank.load_all(folder))
    known = {code: dict(zip(tank.VTUNE_STEPS, frequencies))
             for code, frequencies in zin_ranges.items()}
    points = {}

    # Aim the AC search off the target by the large-signal shift until the transient lands on it.
    # The code is the one that covers the band once the AC ranges are scaled by that shift. The
    # two Kvco transients, 50 mV either side, run beside each aimed transient, and are used once
    # it lands.
    shift = SHIFT_START
    for attempt in range(MAX_TRAN_RUNS):
        ac_target = TARGET_HZ / shift
        code = choose_code({code: [shift * f for f in frequencies]
                            for code, frequencies in zin_ranges.items()})

        def frequency_at(volts):
            points[(code, volts)] = ac_point(code, volts)
            progress(f"code {code}, vtune {volts:.4f} V: AC gives "
                     f"{points[(code, volts)]['f_hz'] / 1e9:.4f} GHz")
            return points[(code, volts)]["f_hz"]

        volts, f_ac = find_vtune(frequency_at, known[code], ac_target)
        if (code, volts) not in points:
            frequency_at(volts)
        point = points[(code, volts)]
        low, high = volts - KVCO_STEP_V, volts + KVCO_STEP_V
        with ThreadPoolExecutor(max_workers=3) as pool:
            runs = [pool.submit(transient, code, v, point["re_tank_ohm"])
                    for v in (volts, low, high)]
            f_tran, power = runs[0].result()
            progress(f"code {code}, vtune {volts:.4f} V: transient settles at "
                     f"{f_tran / 1e9:.4f} GHz with {power * 1e6:.1f} uW in the tank")
            landed = abs(f_tran - TARGET_HZ) <= TRAN_TOLERANCE_HZ
            if landed:
                (f_low, _), (f_high, _) = runs[1].result(), runs[2].result()
        if landed:
            break
        shift = f_tran / f_ac
    else:
        raise EstimateError(f"no transient within {TRAN_TOLERANCE_HZ / 1e6:g} MHz of "
                            f"{TARGET_HZ / 1e9:.4f} GHz after {MAX_TRAN_RUNS} runs")

    # Kvco from the transients on either side, since the PLL sees the large-signal slope
    kvco = measure.kvco_hz_per_v(f_low, low, f_high, high)
    kvco_ac = measure.kvco_hz_per_v(ac_point(code, low)["f_hz"], low,
                                    ac_point(code, high)["f_hz"], high)
    if kvco >= 0:
        raise EstimateError(f"Kvco is {kvco / 1e6:.1f} MHz/V, and the varactor must make "
                            "it negative")
    progress(f"code {code}, vtune {volts:.4f} V: AC f0 {f_ac / 1e9:.4f} GHz, "
             f"Re Zt {point['re_tank_ohm']:.3f} ohm, Re Za {point['re_active_ohm']:.3f} ohm, "
             f"Q {point['q_loaded']:.3f}, Kvco {kvco / 1e6:.1f} MHz/V "
             f"({kvco_ac / 1e6:.1f} MHz/V small-signal)")

    # Noise of the two sides at the AC f0 and across the varactors at the offset
    params = dict(code_params(code, volts), f0=f"{f_ac:.6e}", fm=f"{OFFSET_HZ:.6e}")
    folder, _ = spice_run.run("benches/pnoise_noise.sp", params, "noise")
    s_active = density_at(folder / "active.txt", "s_active", f_ac)
    s_tank = density_at(folder / "tank.txt", "s_tank", f_ac)
    s_varactor = density_at(folder / "varactor.txt", "s_varactor", OFFSET_HZ)
    factor = noise_factor(s_active, s_tank)
    ratio = thermal_ratio(s_tank, point["re_tank_ohm"], temperature_k)
    progress(f"S_a {s_active:.4g}, S_t {s_tank:.4g} V^2/Hz at f0 "
             f"(S_t is {ratio:.3f} times 4kT Re Zt), "
             f"S_v {s_varactor:.4g} V^2/Hz at {OFFSET_HZ / 1e6:g} MHz")
    show_parts("active noise at f0", folder / "active_parts.txt", f_ac)
    show_parts("varactor noise at the offset", folder / "varactor_parts.txt", OFFSET_HZ)

    # Sum the Leeson and FM terms
    leeson, fm_term, total = estimate(f_tran, point["q_loaded"], power, factor, kvco,
                                      s_varactor, temperature_k)
    print(f"pn_leeson_dbc = {leeson:.3f}")
    print(f"pn_fm_dbc = {fm_term:.3f}")
    print(f"pn_1mhz_dbc = {total:.3f}")
    print(f"f0_ghz = {f_tran / 1e9:.5f}")
    print(f"f0_ac_ghz = {f_ac / 1e9:.5f}")
    print(f"band_code = {code}")
    print(f"vtune_v = {volts:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"q_loaded = {point['q_loaded']:.4f}")
    print(f"noise_factor_db = {10 * math.log10(factor):.3f}")
    print(f"ps_uw = {power * 1e6:.3f}")
    print(f"tank_thermal_ratio = {ratio:.4f}")
    for kind, resistor_ratio in resistor_ratios.items():
        print(f"{kind}_thermal_ratio = {resistor_ratio:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimulationError, measure.MeasureError, tank.TankError,
            KeyError, ValueError, OSError) as problem:
        print(f"pnoise: {problem}; no figures printed", file=sys.stderr)
        sys.exit(1)
