"""Line model of the output spectrum"""

import json
import math

import numpy as np

PERIOD_S = 10e-9
LINES = 200
LOAD_OHM = 50.0
PAD_F = 150e-15
VDD = 1.2
GRID_S = 10.5e-12
BAND = (3.1e9, 10.6e9)

# FCC indoor mask, (upper edge in Hz, limit in dBm/MHz)
MASK = ((0.96e9, -41.3), (1.61e9, -75.3), (1.99e9, -53.3), (3.1e9, -51.3), (10.6e9, -41.3), (math.inf, -51.3))

# Resistor, capacitor and driver scale at each corner
CORNER_FACTORS = {
    "tt": {"res": 1.0, "cap": 1.0, "mos": 1.0},
    "ss": {"res": 286 / 260, "cap": 1.1, "mos": 1.25},
    "ff": {"res": 234 / 260, "cap": 0.9, "mos": 0.8},
}


class ModelError(Exception):
    pass


def mask_dbm(frequency):
    """Mask limit at one frequency; a line exactly on an edge takes the stricter band."""
    if not frequency > 0:
        raise ModelError(f"no mask at {frequency} Hz")
    for index, (edge, limit) in enumerate(MASK):
        if frequency < edge:
            return limit
        if frequency == edge:
            return min(limit, MASK[index + 1][1])
    return MASK[-1][1]


def line_frequencies(lines=LINES, period=PERIOD_S):
    return np.arange(1, lines + 1) / period


def line_coefficients(times, volts, lines=LINES, period=PERIOD_S):
    """Fourier coefficients c_1..c_lines of a periodic piecewise-linear wave, exactly."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != volts.shape or len(times) < 2:
        raise ModelError("a wave needs matching time and voltage lists of two points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))):
        raise ModelError("a wave holds a value that is not finite")
    if np.any(np.diff(times) < 0):
        raise ModelError("wave times must not fall")
    if times[0] < -1e-15 or times[-1] > period * (1 + 1e-9):
        raise ModelError("a wave must lie within one period")
    keep = np.diff(times) > 0
    t0, t1 = times[:-1][keep], times[1:][keep]
    v0, v1 = volts[:-1][keep], volts[1:][keep]
    slope = (v1 - v0) / (t1 - t0)
    omega = 2 * np.pi * np.arange(1, lines + 1) / period
    total = np.zeros(lines, dtype=complex)

    # Sum the segments in blocks to bound the memory
    for first in range(0, len(t0), 4096):
        block = slice(first, first + 4096)
        e0 = np.exp(-1j * np.outer(t0[block], omega))
        e1 = np.exp(-1j * np.outer(t1[block], omega))
        total += ((v0[block, None] * e0 - v1[block, None] * e1) / (1j * omega)
                  + slope[block, None] * (e1 - e0) / omega ** 2).sum(axis=0)
    return total / period


def levels_dbm(coefficients, load=LOAD_OHM):
    """Line power 2|c|^2/R in dBm."""
    power = 2 * np.abs(np.asarray(coefficients)) ** 2 / load
    return 10 * np.log10(np.maximum(power, 1e-30) / 1e-3)


def bandwidth(frequencies, levels):
    """Width of the contiguous band within 10 dB of the peak line, interpolated between lines."""
    frequencies = np.asarray(frequencies, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 2 or levels.shape != frequencies.shape or not np.all(np.isfinite(levels)):
        raise ModelError("bandwidth needs matching, finite lines")
    peak = int(np.argmax(levels))
    floor = levels[peak] - 10
    low = peak
    while low > 0 and levels[low - 1] >= floor:
        low -= 1
    high = peak
    while high < len(levels) - 1 and levels[high + 1] >= floor:
        high += 1

    def edge(inside, outside):
        if outside < 0 or outside >= len(levels):
            return frequencies[inside]
        share = (levels[inside] - floor) / (levels[inside] - levels[outside])
        return frequencies[inside] + share * (frequencies[outside] - frequencies[inside])

    return edge(high, high + 1) - edge(low, low - 1)


def judge(levels, corners=("tt", "ss", "ff"), codes=range(4)):
    """psd_mask, psd_peak and bw10 over codes and corners from lines in dBm keyed by (corner, code)."""
    frequencies = line_frequencies()
    limits = np.array([mask_dbm(frequency) for frequency in frequencies])
    band = (frequencies > BAND[0]) & (frequencies < BAND[1])
    figures = {"margin_db": math.inf, "peak_dbm": math.inf, "bw10_mhz": math.inf, "worst": None}
    for corner in corners:
        corner_peak = -math.inf
        for code in codes:
            if (corner, code) not in levels:
                raise ModelError(f"no lines at {corner} code {code}")
            lines = np.asarray(levels[(corner, code)], dtype=float)
            if lines.shape != frequencies.shape or not np.all(np.isfinite(lines)):
                raise ModelError(f"{corner} code {code}: expected {LINES} finite lines")
            spare = limits - lines
            index = int(np.argmin(spare))
            if spare[index] < figures["margin_db"]:
                figures["margin_db"] = float(spare[index])
                figures["worst"] = (corner, code, float(frequencies[index]))
            corner_peak = max(corner_peak, float(lines[band].max()))
            figures["bw10_mhz"] = min(figures["bw10_mhz"], bandwidth(frequencies, lines) / 1e6)
        figures["peak_dbm"] = min(figures["peak_dbm"], corner_peak)
    return figures


def ladder_abcd(ladder, corner, frequencies):
    """ABCD matrix of the RC ladder alone, values moved to the corner."""
    factors = CORNER_FACTORS[corner]
    series = [float(value) * factors["cap"] for value in ladder["series"]]
    shunt = [float(value) * factors["res"] for value in ladder["shunt"]]
    shunt_f = [float(value) * factors["cap"] for value in ladder.get("shunt_f", [0.0] * len(shunt))]
    if not series or len(shunt) != len(series) - 1 or len(shunt_f) != len(shunt):
        raise ModelError("a ladder of n capacitors needs n - 1 resistors")
    if min(series) <= 0 or (shunt and min(shunt) <= 0) or (shunt_f and min(shunt_f) < 0):
        raise ModelError("ladder values must be positive")
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    a, b, c, d = np.ones_like(s), np.zeros_like(s), np.zeros_like(s), np.ones_like(s)
    if "notch" in ladder:
        a, b, c, d = twin_t_abcd(ladder["notch"]["r"] * factors["res"], ladder["notch"]["c"] * factors["cap"], s)
    for index, capacitance in enumerate(series):
        z = 1 / (s * capacitance)
        a, b, c, d = a, a * z + b, c, c * z + d
        if index < len(shunt):
            y = 1 / shunt[index] + s * shunt_f[index]
            a, b, c, d = a + b * y, b, c + d * y, d
    return a, b, c, d


def twin_t_abcd(resistance, capacitance, s):
    """ABCD matrix of a twin-T notch at 1/(2 pi R C): R-2C-R in parallel with C-R/2-C."""
    if not (resistance > 0 and capacitance > 0):
        raise ModelError("a notch needs a positive R and C")

    def tee(first, shunt, second):
        z11, z12, z22 = first + shunt, shunt, second + shunt
        determinant = z11 * z22 - z12 * z12
        return z22 / determinant, -z12 / determinant, z11 / determinant

    zr = np.full_like(s, resistance)
    zc = 1 / (s * capacitance)
    y11a, y12a, y22a = tee(zr, 1 / (s * 2 * capacitance), zr)
    y11b, y12b, y22b = tee(zc, np.full_like(s, resistance / 2), zc)
    y11, y12, y22 = y11a + y11b, y12a + y12b, y22a + y22b

    # Keep a line that falls exactly on the notch finite
    tiny = 1e-9 * np.abs(y11)
    y12 = np.where(np.abs(y12) < tiny, -tiny, y12)
    determinant = y11 * y22 - y12 * y12
    return -y22 / y12, -1 / y12, -determinant / y12, -y11 / y12


def ladder_response(ladder, corner, frequencies):
    """Input admittance at bo and out over bo, with the pad and the load on out."""
    a, b, c, d = ladder_abcd(ladder, corner, frequencies)
    load = 1 / LOAD_OHM + 2j * np.pi * np.asarray(frequencies) * PAD_F
    admittance = (c + d * load) / (a + b * load)
    transfer = 1 / (a + b * load)
    return admittance, transfer


def retarget(reference, ladder, source_ohm, corner, new_source_ohm=None):
    """Lines of out for a new ladder from the bo lines of a chain run on a reference ladder.

    The buffer is taken as the recorded bo wave behind a linear source resistance, so
    the open-circuit wave is bo (1 + R Y_ref) and the new bo is that over (1 + R' Y_new).
    """
    frequencies = line_frequencies()
    bo = np.asarray(reference["bo"], dtype=complex)
    if bo.shape != frequencies.shape:
        raise ModelError(f"a reference needs {LINES} bo coefficients")
    new_source_ohm = source_ohm if new_source_ohm is None else new_source_ohm
    if not (source_ohm > 0 and new_source_ohm > 0):
        raise ModelError("the source resistance must be positive")
    old_admittance, _ = ladder_response(reference["ladder"], corner, frequencies)
    new_admittance, new_transfer = ladder_response(ladder, corner, frequencies)
    scale = CORNER_FACTORS[corner]["mos"]
    open_circuit = bo * (1 + source_ohm * scale * old_admittance)
    return levels_dbm(open_circuit / (1 + new_source_ohm * scale * new_admittance) * new_transfer)


def random_ladder(generator, order, capacitance_range, resistance_range):
    """One ladder with log-uniform values."""
    series = np.exp(generator.uniform(*np.log(capacitance_range), order))
    shunt = np.exp(generator.uniform(*np.log(resistance_range), order - 1))
    return {"series": [float(value) for value in series], "shunt": [float(value) for value in shunt]}


def window(figures):
    """Mask margin plus the peak's excess over -50 dBm/MHz, which a change of drive only shares out."""
    return figures["margin_db"] + figures["peak_dbm"] + 50.0


def search(references, source_ohm, new_source_ohm, count, seed, orders=(3, 4, 5, 6),
           capacitance_range=(0.03e-12, 2.0e-12), resistance_range=(10.0, 3000.0), total_limit_f=6.4e-12):
    """Random ladders ranked by their window on retargeted lines; every point with its figures, best first."""
    if count < 1:
        raise ModelError("a search needs at least one point")
    generator = np.random.default_rng(seed)
    points = []
    while len(points) < count:
        ladder = random_ladder(generator, int(generator.choice(orders)), capacitance_range, resistance_range)
        if sum(ladder["series"]) > total_limit_f:
            continue
        levels = {key: retarget(reference, ladder, source_ohm, key[0], new_source_ohm)
                  for key, reference in references.items()}
        figures = judge(levels)
        points.append({"ladder": ladder, **figures, "window_db": window(figures)})
    points.sort(key=lambda point: -score(point))
    return points


def score(figures):
    """The smaller of the mask margin and the peak's excess over -50 dBm/MHz."""
    return min(figures["margin_db"], figures["peak_dbm"] + 50.0)


def load_reference(path):
    """bo coefficients of every corner and code from a chain record."""
    with open(path) as handle:
        record = json.load(handle)
    found = {}
    for corner, code, figures in record.get("results", []):
        if "bo_re" not in figures:
            raise ModelError(f"{path}: {corner} code {code} has no bo coefficients")
        found[(corner, code)] = {"ladder": record["ladder"],
                                 "bo": np.array(figures["bo_re"]) + 1j * np.array(figures["bo_im"])}
    if not found:
        raise ModelError(f"{path}: no results")
    return found


def load_bursts(paths):
    """Open-circuit bursts by corner, as bursts.py writes them."""
    found = {}
    for path in paths:
        with open(path) as handle:
            data = json.load(handle)
        if not data.get("bursts") or data.get("corner") not in CORNER_FACTORS:
            raise ModelError(f"{path}: no bursts or no corner")
        found[data["corner"]] = data
    return found


def source_wave(bursts, corner, width):
    """The burst of the nearest width on the grid, as one period of a piecewise-linear wave."""
    if corner not in bursts:
        raise ModelError(f"no bursts at {corner}")
    if not width > 0:
        raise ModelError("width must be positive")
    shapes = bursts[corner]["bursts"]
    shape = min(shapes, key=lambda item: abs(item["width_s"] - width))
    if abs(shape["width_s"] - width) > GRID_S:
        raise ModelError(f"{corner}: no burst within {GRID_S * 1e12:.0f} ps of {width * 1e12:.0f} ps")
    times = np.asarray(shape["times"], dtype=float)
    volts = np.asarray(shape["bo"], dtype=float)

    # Hold the first and last levels out to the edges of the period
    if times[0] > 0:
        times = np.insert(times, 0, 0.0)
        volts = np.insert(volts, 0, volts[0])
    times = np.append(times, PERIOD_S)
    volts = np.append(volts, volts[-1])
    return times, volts


def burst_levels(bursts, corner, width, ladder, source_ohm):
    """Lines of out for an open-circuit burst behind a source resistance."""
    times, volts = source_wave(bursts, corner, width)
    frequencies = line_frequencies()
    admittance, transfer = ladder_response(ladder, corner, frequencies)
    resistance = source_ohm * CORNER_FACTORS[corner]["mos"]
    return levels_dbm(line_coefficients(times, volts) / (1 + resistance * admittance) * transfer)


def ladder_figures(references, ladder, source_ohm, new_source_ohm=None):
    levels = {key: retarget(reference, ladder, source_ohm, key[0], new_source_ohm)
              for key, reference in references.items()}
    return judge(levels)


def peak_with_margin(figures, floor_db=0.5):
    """The peak while the mask holds with a floor of margin, else the shortfall pulled far down."""
    if figures["margin_db"] >= floor_db:
        return figures["peak_dbm"]
    return figures["peak_dbm"] - 100.0 + 10.0 * (figures["margin_db"] - floor_db)


def refine(references, ladder, source_ohm, count, seed, step=0.15, total_limit_f=6.4e-12, objective=score):
    """Hill-climb from one ladder by log-normal steps of every value; every tried point, in order."""
    if count < 1:
        raise ModelError("a refinement needs at least one point")
    generator = np.random.default_rng(seed)
    best = {"ladder": ladder, **ladder_figures(references, ladder, source_ohm)}
    tried = [best]
    while len(tried) < count:
        trial = {"series": [value * float(np.exp(generator.normal(0, step))) for value in best["ladder"]["series"]],
                 "shunt": [value * float(np.exp(generator.normal(0, step))) for value in best["ladder"]["shunt"]]}
        if "notch" in best["ladder"]:
            trial["notch"] = {key: value * float(np.exp(generator.normal(0, step)))
                              for key, value in best["ladder"]["notch"].items()}
        if sum(trial["series"]) > total_limit_f or min(trial["shunt"], default=100.0) < 20.0:
            continue
        point = {"ladder": trial, **ladder_figures(references, trial, source_ohm)}
        tried.append(point)
        if objective(point) > objective(best):
            best = point
    return best, tried
