"""Pulse train measures"""

import bisect
import cmath
import math
import os
import sys
from operator import mul

from ringmeas import (MeasureError, falling_crossings, mean_over, print_figure, read_table, rising_crossings,
                      run_report, value_at)

PERIODS = 8
CODES = (0, 1, 2, 3)
COLUMNS = ("out", "mid", "mon", "start", "vdd", "supply", "din", "din_current", "bo")
CAL_FILE = "calmode.txt"
CAL_COLUMNS = ("out", "mon")
CAL_FROM_S = 4e-9
CAL_END_S = 12e-9
CAL_CROSSINGS = 3
END_TOLERANCE_S = 1e-12
DIN_FALL_S = 2e-9
DIN_RISE_S = 7e-9
DIN_TOLERANCE_S = 0.5e-9
TOP_LINE_HZ = 20e9
BW_DROP_DB = 10.0
FLOOR_DBM = -300.0
MASK_EDGES_HZ = (0.96e9, 1.61e9, 1.99e9, 3.1e9, 10.6e9)
MASK_DBM = (-41.3, -75.3, -53.3, -51.3, -41.3, -51.3)
BAND_HZ = (3.1e9, 10.6e9)
EDGE_TOLERANCE_HZ = 1.0


def parameter(name):
    """A positive number from the corner's SIGNOFF_ environment."""
    key = f"SIGNOFF_{name}"
    text = os.environ.get(key)
    if text is None or not text.strip():
        raise MeasureError(f"{key} is not set")
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"{key} is not a number: {text!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{key} must be a positive number, not {text!r}")
    return value


def read_run(path, prf):
    """Times and signals by name of one code's run, held to the end of the last period."""
    times, columns = read_table(path)
    if len(columns) != len(COLUMNS):
        raise MeasureError(f"{path}: expected {len(COLUMNS)} signals, found {len(columns)}")

    # Fail a run that is out of step with PERIODS, because its last period would be the wrong one
    end = PERIODS / prf
    if abs(times[-1] - end) > END_TOLERANCE_S:
        raise MeasureError(f"{path}: the run ends at {times[-1] * 1e9:.4f} ns, "
                           f"not at the {end * 1e9:.4f} ns of {PERIODS} periods")
    if times[-1] < end:
        times.append(end)
        for column in columns:
            column.append(column[-1])
    return times, dict(zip(COLUMNS, columns))


def window(times, values, first, last):
    """Samples from first to last, with the ends interpolated."""
    if not times[0] <= first < last <= times[-1]:
        raise MeasureError(f"window {first:.4g} s to {last:.4g} s is outside the waveform")
    low, high = bisect.bisect_right(times, first), bisect.bisect_left(times, last)
    inner_times, inner_values = times[low:high], values[low:high]
    ends = value_at(times, values, first), value_at(times, values, last)
    return [first] + inner_times + [last], [ends[0]] + inner_values + [ends[1]]


def resample(times, values, queries):
    """Linear interpolation of the signal at sorted query times inside it."""
    found, index = [], 1
    for when in queries:
        while index < len(times) - 1 and times[index] < when:
            index += 1
        t0, t1 = times[index - 1], times[index]
        found.append(values[index - 1] + (values[index] - values[index - 1]) * (when - t0) / (t1 - t0))
    return found


def last_period(prf):
    return (PERIODS - 1) / prf, PERIODS / prf


def check_din(times, din, vdd, prf):
    """din must fall once and rise once in the last period, at their planned times."""
    first, last = last_period(prf)
    for kind, crossings, planned in (("falling", falling_crossings(times, din, vdd / 2), DIN_FALL_S),
                                     ("rising", rising_crossings(times, din, vdd / 2), DIN_RISE_S)):
        inside = [when - first for when in crossings if first <= when < last]
        if len(inside) != 1:
            raise MeasureError(f"din has {len(inside)} {kind} edges in the last period, 1 planned")
        if abs(inside[0] - planned) > DIN_TOLERANCE_S:
            raise MeasureError(f"din has its {kind} edge at {inside[0] * 1e9:.3f} ns into the last "
                               f"period, planned at {planned * 1e9:.0f} ns")


def period_energy(times, signals, prf):
    """Energy in J that vdd and din deliver over the last period."""
    first, last = last_period(prf)
    energy = 0.0
    for voltage, current in (("vdd", "supply"), ("din", "din_current")):
        moments, volts = window(times, signals[voltage], first, last)
        _, amps = window(times, signals[current], first, last)

        # Integrate the product of two piecewise-linear signals exactly
        for index in range(1, len(moments)):
            v0, v1, i0, i1 = volts[index - 1], volts[index], amps[index - 1], amps[index]
            span = moments[index] - moments[index - 1]
            energy += span * (2 * v0 * i0 + v0 * i1 + v1 * i0 + 2 * v1 * i1) / 6
    return energy


def line_count(prf):
    count = int(TOP_LINE_HZ / prf * (1 + 1e-12))
    if count < 1:
        raise MeasureError(f"no spectral line at or below {TOP_LINE_HZ / 1e9:.0f} GHz")
    return count


def fourier_lines(times, values, count):
    """c_1 .. c_count of one period of the piecewise-linear signal through the samples.

    The period runs from times[0] to times[-1].
    """
    start, period = times[0], times[-1] - times[0]
    moments = [t - start for t in times]
    slopes = [(v1 - v0) / (t1 - t0) for t0, t1, v0, v1 in zip(moments, moments[1:], values, values[1:])]

    # Sum by parts, so that each corner contributes its change of slope
    bends = [slopes[0]] + [after - before for before, after in zip(slopes, slopes[1:])] + [-slopes[-1]]
    jump = values[0] - values[-1]

    # Turn each corner's phasor by one line's step at a time, which is cheaper than an exp per line
    steps = [cmath.exp(-2j * math.pi * t / period) for t in moments]
    phasors = list(steps)
    lines = []
    for k in range(1, count + 1):
        omega = 2 * math.pi * k / period
        corners = sum(map(mul, bends, phasors))
        lines.append(jump / (1j * omega * period) - corners / (omega * omega * period))
        phasors = list(map(mul, phasors, steps))
    return lines


def line_dbm(coefficient, rload):
    """Power in dBm of the line with Fourier coefficient c into rload."""
    power = 2 * abs(coefficient) ** 2 / rload

    # Floor silent lines, so that a dead output prints a number and not -inf
    return max(FLOOR_DBM, 10 * math.log10(power / 1e-3)) if power > 0 else FLOOR_DBM


def spectrum(times, out, prf, rload):
    """(frequency in Hz, power in dBm) of every line up to TOP_LINE_HZ, from the last period."""
    first, last = last_period(prf)
    moments, volts = window(times, out, first, last)
    count = line_count(prf)
    lines = fourier_lines(moments, volts, count)
    return [(k * prf, line_dbm(c, rload)) for k, c in zip(range(1, count + 1), lines)]


def on_edge(frequency, edge):
    # Allow 1 Hz, because k * prf can miss an edge by rounding
    return abs(frequency - edge) <= EDGE_TOLERANCE_HZ


def fcc_mask_dbm(frequency):
    """FCC indoor limit in dBm/MHz at frequency in Hz, the lower one on a band edge."""
    if not frequency > 0:
        raise MeasureError(f"no mask at {frequency} Hz")
    for index, edge in enumerate(MASK_EDGES_HZ):
        if on_edge(frequency, edge):
            return min(MASK_DBM[index], MASK_DBM[index + 1])
    return MASK_DBM[bisect.bisect_left(MASK_EDGES_HZ, frequency)]


def in_band(frequency):
    low, high = BAND_HZ
    return low < frequency < high and not on_edge(frequency, low) and not on_edge(frequency, high)


def mask_margin(lines):
    """Least margin in dB under the mask and the frequency of that line."""
    return min((fcc_mask_dbm(frequency) - power, frequency) for frequency, power in lines)


def band_peak(lines):
    inside = [power for frequency, power in lines if in_band(frequency)]
    if not inside:
        raise MeasureError("no spectral line inside the band")
    return max(inside)


def bandwidth(lines):
    """Width in Hz of the run of lines within BW_DROP_DB of the highest line.

    Each edge is interpolated in dB between the last line inside and the first
    line outside. A run that reaches the first or last line ends at that line.
    """
    powers = [power for _, power in lines]
    top = max(range(len(lines)), key=powers.__getitem__)
    floor = powers[top] - BW_DROP_DB

    def edge(direction):
        inside = top
        while 0 <= inside + direction < len(lines) and powers[inside + direction] >= floor:
            inside += direction
        outside = inside + direction
        if not 0 <= outside < len(lines):
            return lines[inside][0]
        (f_in, p_in), (f_out, p_out) = lines[inside], lines[outside]
        return f_in + (f_out - f_in) * (p_in - floor) / (p_in - p_out)

    return edge(1) - edge(-1)


def periodic_error(times, values, prf, name="the signal"):
    """Largest change from the period before, over the last period, relative to its peak."""
    first, last = last_period(prf)
    period = last - first
    recent, _ = window(times, values, first, last)
    earlier, _ = window(times, values, first - period, first)
    moments = sorted(set(recent) | {t + period for t in earlier})
    now = resample(times, values, moments)
    before = resample(times, values, [t - period for t in moments])

    peak = max(abs(v) for v in now)
    if peak == 0:
        raise MeasureError(f"{name} is 0 over the whole last period")
    return max(abs(a - b) for a, b in zip(now, before)) / peak


def balance(times, bo, mid, first, last):
    """Area of bo - mid from first to last, in V s."""
    moments, high = window(times, bo, first, last)
    _, low = window(times, mid, first, last)
    area = 0.0
    for index in range(1, len(moments)):
        span = moments[index] - moments[index - 1]
        area += span * (high[index - 1] - low[index - 1] + high[index] - low[index]) / 2
    return area


def cal_margin(path, rload, vdd):
    """Least mask margin in dB of out in cal mode, the frequency of that line, its cycles and window.

    The window runs from the first rising vdd/2 crossing of mon after CAL_FROM_S
    to the last one before the end, so that it holds a whole number of ring
    cycles, and is taken as one period of out.
    """
    times, columns = read_table(path)
    if len(columns) != len(CAL_COLUMNS):
        raise MeasureError(f"{path}: expected {len(CAL_COLUMNS)} signals, found {len(columns)}")
    if times[-1] < CAL_END_S - END_TOLERANCE_S:
        raise MeasureError(f"{path}: the run ends at {times[-1] * 1e9:.4f} ns, "
                           f"before the {CAL_END_S * 1e9:g} ns planned")
    signals = dict(zip(CAL_COLUMNS, columns))
    edges = [t for t in rising_crossings(times, signals["mon"], vdd / 2) if CAL_FROM_S < t < times[-1]]
    if len(edges) < CAL_CROSSINGS:
        raise MeasureError(f"{path}: {len(edges)} rising edges of mon after {CAL_FROM_S * 1e9:g} ns, "
                           f"{CAL_CROSSINGS} needed: the ring must run in cal mode")
    first, last = edges[0], edges[-1]
    moments, volts = window(times, signals["out"], first, last)

    # Remove the straight line through out at the window's ends, because a slow settling
    # drift is no emission and, left in, would leak into the low lines as a false line
    slope = (volts[-1] - volts[0]) / (last - first)
    volts = [v - volts[0] - slope * (t - first) for t, v in zip(moments, volts)]

    period = last - first
    count = line_count(1 / period)
    coefficients = fourier_lines(moments, volts, count)
    lines = [(k / period, line_dbm(c, rload)) for k, c in zip(range(1, count + 1), coefficients)]
    margin, worst = mask_margin(lines)
    return margin, worst, len(edges) - 1, period


def burst_frequency(times, mon, start, vdd, prf):
    """Frequency in Hz of mon while start is high in the last period, or 0.

    The count runs over the rising vdd/2 crossings of mon between the first
    rise of start in the last period and its next fall (or the period's end).
    """
    first, last = last_period(prf)
    rises = [t for t in rising_crossings(times, start, vdd / 2) if first <= t < last]
    if not rises:
        return 0.0
    falls = [t for t in falling_crossings(times, start, vdd / 2) if rises[0] < t < last]
    close = falls[0] if falls else last

    edges = [t for t in rising_crossings(times, mon, vdd / 2) if rises[0] < t < close]
    if len(edges) < 2:
        return 0.0
    return (len(edges) - 1) / (edges[-1] - edges[0])


def burst_offset(burst, target):
    """Relative distance of the burst's own frequency from the trim target; 1 when no burst ran."""
    if burst <= 0:
        return 1.0
    return abs(burst - target) / target


def code_figures(path, prf, rload, vdd):
    times, signals = read_run(path, prf)
    first, last = last_period(prf)
    try:
        check_din(times, signals["din"], vdd, prf)
        lines = spectrum(times, signals["out"], prf, rload)
        margin, worst = mask_margin(lines)
        return {
            "energy": period_energy(times, signals, prf),
            "margin": margin,
            "worst": worst,
            "peak": band_peak(lines),
            "top_line": max(lines, key=lambda line: line[1])[0],
            "bandwidth": bandwidth(lines),
            "error_out": periodic_error(times, signals["out"], prf, "out"),
            "error_mid": periodic_error(times, signals["mid"], prf, "mid"),
            "burst": burst_frequency(times, signals["mon"], signals["start"], vdd, prf),
            "mid": mean_over(times, signals["mid"], first, last),
            "balance": balance(times, signals["bo"], signals["mid"], first, last),
        }
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from error


def report_pulse(folder):
    prf, rload, vdd = parameter("PRF"), parameter("RLOAD"), parameter("VDD")
    target = parameter("F_TRIM")
    results = [code_figures(os.path.join(folder, f"pulse{code}.txt"), prf, rload, vdd) for code in CODES]
    cal, cal_line, cycles, span = cal_margin(os.path.join(folder, CAL_FILE), rload, vdd)

    # Report progress on stderr
    for code, found in zip(CODES, results):
        print(f"pulsemeas: code {code} energy {found['energy'] * 1e12:.4f} pJ, "
              f"margin {found['margin']:.3f} dB at {found['worst'] / 1e9:.2f} GHz, "
              f"peak {found['peak']:.3f} dBm, bw10 {found['bandwidth'] / 1e6:.1f} MHz, "
              f"periodic error {found['error_out']:.2e} (out) {found['error_mid']:.2e} (mid), "
              f"balance {found['balance'] * 1e12:+.3f} ps V",
              file=sys.stderr)
    print(f"pulsemeas: cal mode margin {cal:.3f} dB at {cal_line / 1e9:.3f} GHz, "
          f"over {cycles} ring cycles in {span * 1e9:.4f} ns", file=sys.stderr)

    worst = min(results, key=lambda found: found["margin"])
    error_out = max(found["error_out"] for found in results)
    error_mid = max(found["error_mid"] for found in results)
    widest = results[CODES.index(3)]

    print_figure("energy_pj", max(found["energy"] for found in results) * 1e12)
    for code, found in zip(CODES, results):
        print_figure(f"energy{code}_pj", found["energy"] * 1e12)
    print_figure("psd_margin_db", worst["margin"], 3)
    for code, found in zip(CODES, results):
        print_figure(f"margin{code}_db", found["margin"], 3)
    print_figure("worst_line_ghz", worst["worst"] / 1e9)
    print_figure("psd_peak_dbm", max(found["peak"] for found in results), 3)
    for code, found in zip(CODES, results):
        print_figure(f"peak{code}_dbm", found["peak"], 3)
    print_figure("bw10_mhz", min(found["bandwidth"] for found in results) / 1e6, 2)
    for code, found in zip(CODES, results):
        print_figure(f"bw{code}_mhz", found["bandwidth"] / 1e6, 2)
    print_figure("periodic_error", max(error_out, error_mid), 6)
    print_figure("periodic_error_out", error_out, 6)
    print_figure("periodic_error_mid", error_mid, 6)
    print_figure("burst_ghz", widest["burst"] / 1e9)
    print_figure("burst_offset", burst_offset(widest["burst"], target), 6)
    print_figure("peak_line_ghz", widest["top_line"] / 1e9)
    print_figure("mid_v", widest["mid"])
    print_figure("balance_psv", max(abs(found["balance"]) for found in results) * 1e12, 3)
    for code, found in zip(CODES, results):
        print_figure(f"balance{code}_psv", found["balance"] * 1e12, 3)
    print_figure("cal_margin_db", cal, 3)
    print_figure("cal_line_ghz", cal_line / 1e9)


USAGE = """usage: pulsemeas.py pulse [FOLDER]
FOLDER holds pulse0.txt .. pulse3.txt and calmode.txt, and defaults to $SIGNOFF_DIR.
SIGNOFF_PRF, SIGNOFF_RLOAD, SIGNOFF_VDD and SIGNOFF_F_TRIM must be set."""


def main(arguments):
    return run_report("pulsemeas", "pulse", report_pulse, USAGE, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
