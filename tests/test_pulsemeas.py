"""Tests of the pulse train measures"""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "pulsemeas.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pulsemeas  # noqa: E402

VDD = 1.2
PRF = 100e6
RLOAD = 50.0
PERIOD = 1 / PRF
END = pulsemeas.PERIODS / PRF
LAST = END - PERIOD
STEP = 5e-12
COARSE = 100e-12
PS = 1e-12
FS = 1e-15
NS = 1e-9
GHZ = 1e9
ENVIRONMENT = {"SIGNOFF_PRF": "100e6", "SIGNOFF_RLOAD": "50", "SIGNOFF_VDD": "1.2", "SIGNOFF_F_TRIM": "5e9"}
FIGURES = (
    ["energy_pj"] + [f"energy{code}_pj" for code in pulsemeas.CODES]
    + ["psd_margin_db"] + [f"margin{code}_db" for code in pulsemeas.CODES] + ["worst_line_ghz"]
    + ["psd_peak_dbm"] + [f"peak{code}_dbm" for code in pulsemeas.CODES]
    + ["bw10_mhz"] + [f"bw{code}_mhz" for code in pulsemeas.CODES]
    + ["periodic_error", "periodic_error_out", "periodic_error_mid"]
    + ["burst_ghz", "burst_offset", "peak_line_ghz", "mid_v"]
    + ["balance_psv"] + [f"balance{code}_psv" for code in pulsemeas.CODES]
    + ["cal_margin_db", "cal_line_ghz"]
)

# Fifth derivative of a Gaussian, one pulse in the middle of every period
SIGMA = 51e-12
AMPLITUDE = 0.05
CENTRE = 5e-9


def phase(t):
    """Time into the period that holds t."""
    return t - math.floor(t / PERIOD + 1e-9) * PERIOD


def corners(points):
    """A periodic piecewise-linear signal through (time into the period, value) points."""
    def signal(t):
        u = min(max(phase(t), points[0][0]), points[-1][0])
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= u <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (u - t0) / (t1 - t0)
        return points[-1][1]
    return signal


def constant(value):
    return lambda t: value


def line_amplitude(dbm, frequency, step=STEP):
    """Peak voltage of a cosine whose line lands on dbm once sampled every step.

    The piecewise-linear curve through the samples scales the line by
    sinc^2(f step), which is undone here so that the figure is exact.
    """
    power = 1e-3 * 10 ** (dbm / 10)
    shrink = (math.sin(math.pi * frequency * step) / (math.pi * frequency * step)) ** 2
    return math.sqrt(2 * RLOAD * power) / shrink


def tones(lines):
    """out as a sum of cosines, one for each (frequency, dBm) of lines."""
    parts = [(line_amplitude(dbm, frequency), 2 * math.pi * frequency, 0.3 + index)
             for index, (frequency, dbm) in enumerate(sorted(lines.items()))]
    return lambda t: sum(a * math.cos(w * t + p) for a, w, p in parts)


def in_last_period(extra, base):
    """base everywhere, plus extra in the last period only."""
    return lambda t: base(t) + (extra(t) if t >= LAST else 0.0)


def gaussian_pulse(u):
    """-A He_5(x) exp(-x^2/2) at u into the period, x = (u - CENTRE)/sigma."""
    x = (u - CENTRE) / SIGMA
    return -AMPLITUDE * (x ** 5 - 10 * x ** 3 + 15 * x) * math.exp(-x * x / 2)


def gaussian_line(frequency):
    """|c_k| of the Gaussian train in closed form.

    The pulse is A sigma^5 times the fifth derivative of exp(-t^2/(2 sigma^2)),
    so X_5(f) = A sigma^5 sigma sqrt(2 pi) (2 pi f)^5 exp(-(2 pi f sigma)^2 / 2)
    and c_k = X_5(k/T)/T.
    """
    u = 2 * math.pi * frequency * SIGMA
    return AMPLITUDE * math.sqrt(2 * math.pi) * SIGMA * u ** 5 * math.exp(-u * u / 2) / PERIOD


def gaussian_period():
    """Times and values of one period of the Gaussian train, 1 ps apart around the pulse."""
    times = [0.0] + [CENTRE - 1e-9 + index * PS for index in range(2001)] + [PERIOD]
    return times, [float(f"{gaussian_pulse(t):.12e}") for t in times]


DEFAULTS = {
    "out": tones({6.0e9: -45.0}),
    "mid": constant(VDD / 2),
    "mon": lambda t: VDD / 2 + 0.55 * math.sin(2 * math.pi * 5e9 * t),
    "start": corners([(0, 0), (2.99 * NS, 0), (3.01 * NS, VDD), (4.49 * NS, VDD), (4.51 * NS, 0),
                      (PERIOD, 0)]),
    "vdd": constant(VDD),
    "supply": constant(400e-6),
    "din": corners([(0, VDD), (2 * NS, VDD), (2.02 * NS, 0), (7 * NS, 0), (7.02 * NS, VDD),
                    (PERIOD, VDD)]),
    "din_current": constant(0.0),
    "bo": constant(VDD / 2),
}

# The cal-mode run: mon at 5 GHz with its rising crossings midway between 5 ps samples,
# so that the window runs from 4.0525 ns to 11.8525 ns, 39 ring cycles
CAL_END = pulsemeas.CAL_END_S
CAL_RING = 5e9
CAL_SHIFT = 52.5 * PS
CAL_WINDOW = 39 / CAL_RING


def cal_line(k):
    """Frequency of line k of the cal-mode window."""
    return k / CAL_WINDOW


def ring(frequency=CAL_RING, stop=None):
    """mon at frequency, held from stop on if given."""
    def signal(t):
        held = t if stop is None else min(t, stop)
        return VDD / 2 + 0.55 * math.sin(2 * math.pi * frequency * (held - CAL_SHIFT))
    return signal


def cal_tones(lines, step=STEP):
    """out as a sum of cosines, one for each (line number, dBm) of the cal-mode window."""
    parts = [(line_amplitude(dbm, cal_line(k), step), 2 * math.pi * cal_line(k), 0.3 + index)
             for index, (k, dbm) in enumerate(sorted(lines.items()))]
    return lambda t: sum(a * math.cos(w * t + p) for a, w, p in parts)


CAL_DEFAULTS = {"out": cal_tones({39: -60.0}), "mon": ring()}


def sample_times(end=END, step=STEP, dense=None):
    """Coarse samples up to the last two periods, then every step, ending at end.

    dense = (first, last, step) adds finer samples in that part of each of the
    last two periods. Times are counted in whole femtoseconds, so that no two
    samples print alike.
    """
    stop, fine_from = round(END / FS), round((END - 2 * PERIOD) / FS)
    ticks = set(range(0, fine_from, round(COARSE / FS)))
    ticks |= set(range(fine_from, stop + 1, round(step / FS)))
    if dense:
        first, last, fine = (round(value / FS) for value in dense)
        for start in (fine_from, round(LAST / FS)):
            ticks |= set(range(start + first, start + last + 1, fine))
    limit = round(end / FS)
    return [tick / 1e15 for tick in sorted(tick for tick in ticks if tick < limit) + [limit]]


def write_run(path, signals=None, end=END, dense=None, names=pulsemeas.COLUMNS):
    signals = dict(DEFAULTS, **(signals or {}))
    with open(path, "w") as handle:
        for t in sample_times(end, dense=dense):
            handle.write("".join(f" {t:.12e}  {signals[name](t):.12e} " for name in names) + "\n")


def write_cal(path, signals=None, end=CAL_END, step=STEP, names=pulsemeas.CAL_COLUMNS):
    """calmode.txt with its signals over CAL_DEFAULTS, sampled every step up to end."""
    signals = dict(CAL_DEFAULTS, **(signals or {}))
    ticks = list(range(0, round(end / FS), round(step / FS))) + [round(end / FS)]
    with open(path, "w") as handle:
        for t in (tick / 1e15 for tick in ticks):
            handle.write("".join(f" {t:.12e}  {signals[name](t):.12e} " for name in names) + "\n")


def write_folder(folder, codes=None, cal=None, **options):
    """pulse0.txt .. pulse3.txt with each code's signals over DEFAULTS, and calmode.txt."""
    codes = codes or [{}] * len(pulsemeas.CODES)
    for code, signals in zip(pulsemeas.CODES, codes):
        write_run(os.path.join(folder, f"pulse{code}.txt"), signals, **options)
    write_cal(os.path.join(folder, pulsemeas.CAL_FILE), cal)


def run_script(*arguments, folder=None, environment=ENVIRONMENT):
    variables = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    variables.update(environment)
    if folder is not None:
        variables["SIGNOFF_DIR"] = folder
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          env=variables, cwd=ROOT, check=False)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def measure(codes=None, environment=ENVIRONMENT, **options):
    with tempfile.TemporaryDirectory() as folder:
        write_folder(folder, codes, **options)
        return run_script("pulse", folder=folder, environment=environment)


def measure_figures(test, codes=None, **options):
    result = measure(codes, **options)
    test.assertEqual(result.returncode, 0, result.stderr)
    values = figures(result.stdout)
    test.assertEqual(sorted(values), sorted(FIGURES))
    test.assertEqual(len(result.stderr.strip().splitlines()), len(pulsemeas.CODES) + 1, result.stderr)
    return values


def swapped(base, first, second, one=1, other=2):
    """Four codes of base with first at code one and second at code other."""
    codes = [dict(base) for _ in pulsemeas.CODES]
    codes[one] = dict(base, **first)
    codes[other] = dict(base, **second)
    return codes


def run_ngspice(folder, deck, text):
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(text)
    print(f"\nrunning ngspice on {deck}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            check=False)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?m)^Error", log):
        raise AssertionError(f"ngspice failed on {deck}:\n{log}")
    return log



def garbled_edits():
    """Edits that spoil a table: a short row, a bad number, a nan, no rows."""
    def spoil(rows, text):
        fields = rows[100].split()
        fields[3] = text
        return rows[:100] + [" ".join(fields)] + rows[101:]

    return {
        "short row": lambda rows: rows[:100] + [rows[100][:40]] + rows[101:],
        "not a number": lambda rows: spoil(rows, "0.6x"),
        "nan": lambda rows: spoil(rows, "nan"),
        "empty": lambda rows: [],
    }

class TestMask(unittest.TestCase):
    EDGES = ((0.96e9, -41.3, -75.3), (1.61e9, -75.3, -53.3), (1.99e9, -53.3, -51.3),
             (3.1e9, -51.3, -41.3), (10.6e9, -41.3, -51.3))

    def test_every_edge(self):
        for edge, below, above in self.EDGES:
            with self.subTest(edge=edge):
                self.assertEqual(pulsemeas.fcc_mask_dbm(edge - 1e6), below)
                self.assertEqual(pulsemeas.fcc_mask_dbm(edge), min(below, above))
                self.assertEqual(pulsemeas.fcc_mask_dbm(edge + 1e6), above)

    def test_inside_each_band(self):
        for frequency, limit in ((0.1e9, -41.3), (1.3e9, -75.3), (1.8e9, -53.3), (2.5e9, -51.3),
                                 (6.0e9, -41.3), (15e9, -51.3), (20e9, -51.3)):
            with self.subTest(frequency=frequency):
                self.assertEqual(pulsemeas.fcc_mask_dbm(frequency), limit)

    def test_edge_lines_of_the_bench_are_on_the_edge(self):
        for k, limit in ((10, -75.3), (30, -51.3), (31, -51.3), (32, -41.3), (105, -41.3), (106, -51.3),
                         (107, -51.3)):
            with self.subTest(k=k):
                self.assertEqual(pulsemeas.fcc_mask_dbm(k * PRF), limit)

    def test_band_excludes_its_edges(self):
        for frequency, inside in ((3.1e9 - 1e6, False), (3.1e9, False), (3.1e9 + 1e6, True),
                                  (10.6e9 - 1e6, True), (10.6e9, False), (10.6e9 + 1e6, False)):
            with self.subTest(frequency=frequency):
                self.assertEqual(pulsemeas.in_band(frequency), inside)

    def test_no_mask_at_zero_or_below(self):
        for frequency in (0.0, -1e9, float("nan")):
            with self.subTest(frequency=frequency), self.assertRaises(pulsemeas.MeasureError):
                pulsemeas.fcc_mask_dbm(frequency)


class TestFourierLines(unittest.TestCase):
    def test_sawtooth(self):
        lines = pulsemeas.fourier_lines([0.0, PERIOD], [0.0, 1.0], 5)
        for k, line in enumerate(lines, 1):
            with self.subTest(k=k):
                self.assertAlmostEqual(abs(line - 1j / (2 * math.pi * k)), 0.0, delta=1e-12)

    def test_offset_window_and_uneven_samples(self):
        # Take a triangle on uneven samples in a window that starts at 70 ns
        points = [(0.0, 0.0), (1.3 * NS, 0.0), (2 * NS, 0.4), (2.1 * NS, 0.0), (5 * NS, 0.0), (PERIOD, 0.0)]
        triangle = corners(points)
        lines = pulsemeas.fourier_lines([LAST + t for t, _ in points], [v for _, v in points], 3)

        # Compare with a midpoint sum on a 0.5 ps grid
        count = 20000
        for k, line in enumerate(lines, 1):
            direct = sum(triangle((index + 0.5) * PERIOD / count)
                         * cmath.exp(-2j * math.pi * k * (index + 0.5) / count) for index in range(count)) / count
            with self.subTest(k=k):
                self.assertAlmostEqual(abs(line - direct) / abs(direct), 0.0, delta=1e-4)

    def test_cosine_line_power(self):
        times = [LAST + index * STEP for index in range(2001)]
        times[-1] = END
        amplitude = line_amplitude(-45.0, 6e9)
        values = [amplitude * math.cos(2 * math.pi * 6e9 * t + 0.3) for t in times]
        lines = pulsemeas.spectrum(times, values, PRF, RLOAD)
        self.assertEqual(len(lines), 200)
        self.assertEqual(lines[-1][0], 20e9)
        self.assertAlmostEqual(lines[59][1], -45.0, delta=1e-4)
        self.assertLess(max(power for frequency, power in lines if frequency != 6e9), -150)


class TestGaussianTrain(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.times, cls.values = gaussian_period()
        cls.lines = pulsemeas.fourier_lines(cls.times, cls.values, 200)
        cls.peak = max(abs(line) for line in cls.lines)

    def test_lines_agree_with_the_closed_form(self):
        compared = 0
        for k, line in enumerate(self.lines, 1):
            below_peak = 20 * math.log10(abs(line) / self.peak)
            if below_peak < -120:
                continue
            error = 20 * math.log10(abs(line) / gaussian_line(k * PRF))
            with self.subTest(k=k, below_peak=below_peak):
                self.assertLess(abs(error), 0.1)
            compared += 1
        print(f"\n{compared} Gaussian lines agree with X_5 within 0.1 dB", file=sys.stderr)
        self.assertGreater(compared, 150)

        # Check the peak sits at sqrt(5)/(2 pi sigma), 6.98 GHz, not at a factor of 2 or sqrt(2) off
        top = max(range(len(self.lines)), key=lambda index: abs(self.lines[index])) + 1
        self.assertEqual(top, 70)

    def test_lines_agree_with_ngspice_fourier(self):
        body = "\n".join(f"+ {t:.12e} {v:.12e}" for t, v in zip(self.times, self.values))
        deck = "\n".join([
            "fifth-derivative Gaussian pulses, one every 10 ns",
            "vout out 0 pwl(", body, "+ ) r=0",
            f"rload out 0 {RLOAD}",
            ".control", "set num_threads=1", "set nfreqs=201", "set fourgridsize=20000",
            "set polydegree=1", "tran 0.5p 20n 0 0.5p", "fourier 100e6 v(out)", ".endc", ".end",
        ]) + "\n"
        with tempfile.TemporaryDirectory() as folder:
            log = run_ngspice(folder, "gaussian.sp", deck)

        # Read the harmonic table, whose magnitude is the cosine amplitude 2|c_k|
        table = log[log.index("Fourier analysis for v(out)"):]
        rows = re.findall(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s*$", table, re.M)
        magnitudes = {int(k): float(magnitude) for k, _, magnitude in rows}
        self.assertEqual(sorted(magnitudes), list(range(201)))

        compared = 0
        for k, line in enumerate(self.lines, 1):
            if 20 * math.log10(abs(line) / self.peak) < -100:
                continue
            ours = pulsemeas.line_dbm(line, RLOAD)
            theirs = 10 * math.log10(magnitudes[k] ** 2 / (2 * RLOAD) / 1e-3)
            with self.subTest(k=k):
                self.assertAlmostEqual(ours, theirs, delta=0.1)
            compared += 1
        print(f"{compared} Gaussian lines agree with ngspice's fourier within 0.1 dB", file=sys.stderr)
        self.assertGreater(compared, 150)

    def test_printed_figures_agree_with_the_closed_form(self):
        def out(t):
            return gaussian_pulse(phase(t))

        values = measure_figures(self, [{"out": out}] * 4, dense=(CENTRE - 1e-9, CENTRE + 1e-9, PS))
        closed = [(k * PRF, pulsemeas.line_dbm(gaussian_line(k * PRF), RLOAD)) for k in range(1, 201)]
        margin, worst = pulsemeas.mask_margin(closed)
        peak = max(power for frequency, power in closed if pulsemeas.in_band(frequency))
        for code in pulsemeas.CODES:
            with self.subTest(code=code):
                self.assertAlmostEqual(values[f"margin{code}_db"], margin, delta=0.02)
                self.assertAlmostEqual(values[f"peak{code}_dbm"], peak, delta=0.02)
        self.assertAlmostEqual(values["worst_line_ghz"], worst / GHZ, delta=1e-6)
        self.assertAlmostEqual(values["bw10_mhz"], pulsemeas.bandwidth(closed) / 1e6, delta=1.0)
        self.assertAlmostEqual(values["peak_line_ghz"], 7.0, delta=1e-6)
        self.assertEqual(values["periodic_error"], 0)


class TestBandwidth(unittest.TestCase):
    @staticmethod
    def triangle(peak_k, slope, count=200, top=-40.0):
        return [(k * PRF, top - slope * abs(k - peak_k)) for k in range(1, count + 1)]

    def test_both_edges_inside(self):
        for slope in (3.0, 4.0, 7.0):
            with self.subTest(slope=slope):
                width = pulsemeas.bandwidth(self.triangle(70, slope))
                self.assertAlmostEqual(width, 2 * 10 / slope * PRF, delta=1.0)

    def test_run_reaches_both_ends(self):
        lines = self.triangle(100, 0.02)
        self.assertAlmostEqual(pulsemeas.bandwidth(lines), 19.9e9, delta=1.0)

    def test_run_reaches_one_end(self):
        # Expect 0.1 to 0.45 GHz and 19.65 to 20 GHz, 2.5 lines past the peak on the open side
        for peak_k in (2, 199):
            with self.subTest(peak_k=peak_k):
                self.assertAlmostEqual(pulsemeas.bandwidth(self.triangle(peak_k, 4.0)), 350e6, delta=1.0)

    def test_peak_on_the_first_or_last_line(self):
        self.assertAlmostEqual(pulsemeas.bandwidth(self.triangle(1, 4.0)), 2.5 * PRF, delta=1.0)
        self.assertAlmostEqual(pulsemeas.bandwidth(self.triangle(200, 4.0)), 2.5 * PRF, delta=1.0)

    def test_second_hump_past_a_gap_does_not_count(self):
        lines = self.triangle(70, 4.0)
        lines = [(f, max(p, -42.0) if 90 <= f / PRF <= 110 else p) for f, p in lines]
        self.assertAlmostEqual(pulsemeas.bandwidth(lines), 5 * PRF, delta=1.0)

    def test_line_exactly_ten_down_is_the_edge(self):
        lines = self.triangle(70, 5.0)
        self.assertAlmostEqual(pulsemeas.bandwidth(lines), 4 * PRF, delta=1.0)

    def test_just_past_and_within_500_mhz(self):
        for width in (499e6, 501e6):
            slope = 2 * 10 / (width / PRF)
            lines = {(70 + j) * PRF: -45.0 - slope * abs(j) for j in range(-3, 4)}
            with self.subTest(width=width):
                values = measure_figures(self, [{"out": tones(lines)}] * 4)
                self.assertAlmostEqual(values["bw10_mhz"], width / 1e6, delta=0.05)

    def test_least_code_in_both_orders(self):
        def triangle(slope, reach):
            return {"out": tones({(70 + j) * PRF: -45.0 - slope * abs(j) for j in range(-reach, reach + 1)})}

        for one, other in ((1, 2), (2, 1)):
            with self.subTest(narrow_code=one):
                values = measure_figures(self, swapped(triangle(3.0, 4), triangle(4.0, 3), triangle(2.0, 6),
                                                       one, other))
                self.assertAlmostEqual(values["bw10_mhz"], 500.0, delta=0.05)
                self.assertAlmostEqual(values[f"bw{one}_mhz"], 500.0, delta=0.05)
                self.assertAlmostEqual(values[f"bw{other}_mhz"], 1000.0, delta=0.05)
                self.assertAlmostEqual(values["bw0_mhz"], 2000 / 3, delta=0.05)


class TestMargin(unittest.TestCase):
    def test_just_past_and_within_the_mask(self):
        for margin in (-0.01, 0.01):
            out = tones({6.0e9: -45.0, 1.3e9: -75.3 - margin})
            with self.subTest(margin=margin):
                values = measure_figures(self, [{"out": out}] * 4)
                self.assertAlmostEqual(values["psd_margin_db"], margin, delta=1e-3)
                self.assertAlmostEqual(values["worst_line_ghz"], 1.3, delta=1e-6)

    def test_lines_on_the_band_edges_take_the_lower_limit(self):
        for edge in (3.1e9, 10.6e9):
            out = tones({6.0e9: -45.0, edge: -51.29})
            with self.subTest(edge=edge):
                values = measure_figures(self, [{"out": out}] * 4)
                self.assertAlmostEqual(values["psd_margin_db"], -0.01, delta=1e-3)
                self.assertAlmostEqual(values["worst_line_ghz"], edge / GHZ, delta=1e-6)
                self.assertAlmostEqual(values["psd_peak_dbm"], -45.0, delta=1e-3)

    def test_least_code_in_both_orders(self):
        base = {"out": tones({6.0e9: -45.0})}
        low = {"out": tones({6.0e9: -45.0, 1.3e9: -74.8})}
        high = {"out": tones({6.0e9: -45.0, 12.0e9: -51.1})}
        for one, other in ((1, 2), (2, 1)):
            with self.subTest(lowest_code=one):
                values = measure_figures(self, swapped(base, low, high, one, other))
                self.assertAlmostEqual(values["psd_margin_db"], -0.5, delta=1e-3)
                self.assertAlmostEqual(values["worst_line_ghz"], 1.3, delta=1e-6)
                self.assertAlmostEqual(values[f"margin{one}_db"], -0.5, delta=1e-3)
                self.assertAlmostEqual(values[f"margin{other}_db"], -0.2, delta=1e-3)
                self.assertAlmostEqual(values["margin0_db"], 3.7, delta=1e-3)


class TestPeak(unittest.TestCase):
    def test_just_past_and_within_the_limit(self):
        for peak in (-50.01, -49.99):
            with self.subTest(peak=peak):
                values = measure_figures(self, [{"out": tones({6.0e9: peak})}] * 4)
                self.assertAlmostEqual(values["psd_peak_dbm"], peak, delta=1e-3)

    def test_edge_lines_are_not_in_band(self):
        out = tones({3.1e9: -52.0, 10.6e9: -52.0, 3.2e9: -60.0, 10.5e9: -58.0})
        values = measure_figures(self, [{"out": out}] * 4)
        self.assertAlmostEqual(values["psd_peak_dbm"], -58.0, delta=1e-3)

    def test_greatest_code_in_both_orders(self):
        base = {"out": tones({6.0e9: -55.0})}
        for one, other in ((1, 2), (2, 1)):
            with self.subTest(higher_code=one):
                codes = swapped(base, {"out": tones({5.0e9: -48.0})}, {"out": tones({7.0e9: -52.0})},
                                one, other)
                values = measure_figures(self, codes)
                self.assertAlmostEqual(values["psd_peak_dbm"], -48.0, delta=1e-3)
                self.assertAlmostEqual(values[f"peak{one}_dbm"], -48.0, delta=1e-3)
                self.assertAlmostEqual(values[f"peak{other}_dbm"], -52.0, delta=1e-3)


def supply_for(energy):
    """Constant vdd current that delivers energy in one period."""
    return constant(energy / (VDD * PERIOD))


class TestEnergy(unittest.TestCase):
    def test_just_past_and_within_ten_pj(self):
        for energy in (9.99e-12, 10.01e-12):
            with self.subTest(energy=energy):
                values = measure_figures(self, [{"supply": supply_for(energy)}] * 4)
                self.assertAlmostEqual(values["energy_pj"], energy * 1e12, delta=1e-4)

    def test_din_source_counts(self):
        # Add 1 mA from din while it is high, 5 ns of every period with its ramps
        values = measure_figures(self, [{"supply": supply_for(4e-12), "din_current": constant(1e-3)}] * 4)
        self.assertAlmostEqual(values["energy_pj"], 4.0 + VDD * 5e-9 * 1e-3 * 1e12, delta=1e-4)

    def test_only_the_last_period_counts(self):
        supply = in_last_period(constant(200e-6), constant(400e-6))
        values = measure_figures(self, [{"supply": supply}] * 4)
        self.assertAlmostEqual(values["energy_pj"], VDD * 600e-6 * PERIOD * 1e12, delta=1e-4)

    def test_largest_code_in_both_orders(self):
        base = {"supply": supply_for(3e-12)}
        for one, other in ((1, 2), (2, 1)):
            with self.subTest(largest_code=one):
                codes = swapped(base, {"supply": supply_for(8e-12)}, {"supply": supply_for(5e-12)}, one, other)
                values = measure_figures(self, codes)
                self.assertAlmostEqual(values["energy_pj"], 8.0, delta=1e-4)
                self.assertAlmostEqual(values[f"energy{one}_pj"], 8.0, delta=1e-4)
                self.assertAlmostEqual(values[f"energy{other}_pj"], 5.0, delta=1e-4)
                self.assertAlmostEqual(values["energy0_pj"], 3.0, delta=1e-4)

    def test_agrees_with_ideal_capacitors_in_ngspice(self):
        capacitances = (2e-12, 4e-12, 1e-12, 3e-12)
        lines = ["ideal capacitors charged each period from a square-wave vdd, one for each code",
                 f".param vdd={VDD}",
                 "vdin din 0 pulse({vdd} 0 2n 20p 20p 4.98n 10n)",
                 "vmid mid 0 {vdd/2}", "vmon mon 0 0", "vstart start 0 0"]
        for code, capacitance in zip(pulsemeas.CODES, capacitances):
            lines += [f"vvdd{code} vdd{code} 0 pulse(0 {{vdd}} 1n 1p 1p 5n 10n)",
                      f"r{code} vdd{code} top{code} 100",
                      f"c{code} top{code} 0 {capacitance}"]
        lines += [".control", "set num_threads=1", f"tran 5p {END:.6g} 0 5p", "let din_current = -i(vdin)"]
        for code in pulsemeas.CODES:
            lines += [f"let supply{code} = -i(vvdd{code})",
                      f"wrdata pulse{code}.txt v(top{code}) v(mid) v(mon) v(start) v(vdd{code}) "
                      f"supply{code} v(din) din_current v(mid)"]
        lines += [".endc", ".end"]

        with tempfile.TemporaryDirectory() as folder:
            run_ngspice(folder, "energy.sp", "\n".join(lines) + "\n")
            write_cal(os.path.join(folder, pulsemeas.CAL_FILE))
            result = run_script("pulse", folder=folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)

        for code, capacitance in zip(pulsemeas.CODES, capacitances):
            expected = capacitance * VDD ** 2
            print(f"code {code}: {values[f'energy{code}_pj']:.4f} pJ, C*VDD^2 {expected * 1e12:.4f} pJ",
                  file=sys.stderr)
            with self.subTest(code=code):
                self.assertAlmostEqual(values[f"energy{code}_pj"] * 1e-12 / expected, 1.0, delta=0.01)
        self.assertAlmostEqual(values["energy_pj"] * 1e-12 / (4e-12 * VDD ** 2), 1.0, delta=0.01)
        self.assertAlmostEqual(values["mid_v"], VDD / 2, delta=1e-6)
        self.assertEqual(values["burst_ghz"], 0)
        self.assertEqual(values["balance_psv"], 0)


def bump(height, centre):
    """A triangle of height in the period, 100 ps wide at its base."""
    return corners([(0, 0), (centre - 50 * PS, 0), (centre, height), (centre + 50 * PS, 0), (PERIOD, 0)])


PULSE = bump(0.2, 5 * NS)


class TestPeriodicError(unittest.TestCase):
    def test_just_past_and_within_one_percent(self):
        for error in (0.0099, 0.0101):
            mid_height = error * VDD / 2 / (1 - error)
            for signal, changed in (("out", in_last_period(bump(0.2 * error, 8 * NS), PULSE)),
                                    ("mid", in_last_period(bump(mid_height, 8 * NS), constant(VDD / 2)))):
                with self.subTest(error=error, signal=signal):
                    values = measure_figures(self, [{"out": PULSE, signal: changed}] * 4)
                    self.assertAlmostEqual(values["periodic_error"], error, delta=2e-6)
                    self.assertAlmostEqual(values[f"periodic_error_{signal}"], error, delta=2e-6)

    def test_start_up_does_not_count(self):
        def start_up(t):
            return PULSE(t) + (0.8 if t < 3 * PERIOD else 0.0)

        values = measure_figures(self, [{"out": in_last_period(bump(0.2 * 0.0101, 8 * NS), start_up)}] * 4)
        self.assertAlmostEqual(values["periodic_error_out"], 0.0101, delta=2e-6)

    def test_steady_run_has_no_error(self):
        values = measure_figures(self, [{"out": PULSE}] * 4)
        self.assertEqual(values["periodic_error"], 0)

    def test_worst_signal_and_code_in_both_orders(self):
        def out_error(height):
            return {"out": in_last_period(bump(height, 8 * NS), PULSE)}

        def mid_error(height):
            return {"mid": in_last_period(bump(height, 8 * NS), constant(VDD / 2))}

        # Put a 2 % step of out in one code and a step of mid in another, larger or smaller
        for mid_height in (0.018, 0.006):
            mid_figure = mid_height / (VDD / 2 + mid_height)
            for one, other in ((1, 2), (2, 1)):
                with self.subTest(mid_height=mid_height, out_code=one):
                    values = measure_figures(self, swapped({"out": PULSE}, out_error(0.004),
                                                           mid_error(mid_height), one, other))
                    self.assertAlmostEqual(values["periodic_error_out"], 0.02, delta=1e-5)
                    self.assertAlmostEqual(values["periodic_error_mid"], mid_figure, delta=1e-5)
                    self.assertAlmostEqual(values["periodic_error"], max(0.02, mid_figure), delta=1e-5)

        # Put unequal steps of out in two codes
        for one, other in ((1, 2), (2, 1)):
            with self.subTest(larger_code=one):
                values = measure_figures(self, swapped({"out": PULSE}, out_error(0.004), out_error(0.002),
                                                       one, other))
                self.assertAlmostEqual(values["periodic_error"], 0.02, delta=1e-5)
                self.assertAlmostEqual(values["periodic_error_mid"], 0.0, delta=1e-9)


def burst(frequency, window=(2.9 * NS, 4.6 * NS), outside=3e9):
    """mon at frequency from window[0] to window[1] of every period, at outside elsewhere."""
    def signal(t):
        u = phase(t)
        rate = frequency if window[0] <= u <= window[1] else outside
        return VDD / 2 + 0.55 * math.sin(2 * math.pi * rate * (u - window[0]) - 1.0)
    return signal


def start_window(rise, fall):
    return corners([(0, 0), (rise - 10 * PS, 0), (rise + 10 * PS, VDD), (fall - 10 * PS, VDD),
                    (fall + 10 * PS, 0), (PERIOD, 0)])


class TestBurst(unittest.TestCase):
    def test_sine_of_known_frequency(self):
        for frequency in (5.3e9, 6.1e9):
            with self.subTest(frequency=frequency):
                values = measure_figures(self, [{}] * 3 + [{"mon": burst(frequency)}])
                self.assertAlmostEqual(values["burst_ghz"] / (frequency / GHZ), 1.0, delta=1e-3)

    def test_only_code_3_and_its_last_period_count(self):
        def mon(t):
            return burst(5.3e9)(t) if t >= LAST else burst(4.4e9)(t)

        values = measure_figures(self, [{"mon": burst(6.5e9)}] * 3 + [{"mon": mon}])
        self.assertAlmostEqual(values["burst_ghz"] / 5.3, 1.0, delta=1e-3)

    def test_crossings_outside_the_window_do_not_count(self):
        # Run mon at 5.3 GHz exactly while start is high and at 2 GHz before and after
        values = measure_figures(self, [{}] * 3 + [{"mon": burst(5.3e9, (3.0 * NS, 4.5 * NS), 2e9)}])
        self.assertAlmostEqual(values["burst_ghz"] / 5.3, 1.0, delta=1e-3)

    def test_fewer_than_two_crossings_give_zero(self):
        for case, start in (("short", start_window(3.0 * NS, 3.15 * NS)), ("low", constant(0.0)),
                            ("high", constant(VDD))):
            with self.subTest(start=case):
                values = measure_figures(self, [{}] * 3 + [{"mon": burst(5.3e9), "start": start}])
                self.assertEqual(values["burst_ghz"], 0)

    def test_two_crossings_just_suffice(self):
        values = measure_figures(self, [{}] * 3 + [{"mon": burst(5.3e9),
                                                    "start": start_window(3.0 * NS, 3.35 * NS)}])
        self.assertAlmostEqual(values["burst_ghz"] / 5.3, 1.0, delta=1e-3)

    def test_offset_just_either_side_of_two_percent(self):
        # Bursts at 5.0995 and 5.1005 GHz lie 1.99 % and 2.01 % above the 5 GHz target, and
        # 4.9005 and 4.8995 GHz as far below it
        for frequency, offset in ((5.0995e9, 0.0199), (5.1005e9, 0.0201), (4.9005e9, 0.0199), (4.8995e9, 0.0201)):
            with self.subTest(frequency=frequency):
                values = measure_figures(self, [{}] * 3 + [{"mon": burst(frequency)}])
                print(f"burst at {frequency / GHZ:.4f} GHz: offset {values['burst_offset']:.6f}")
                self.assertAlmostEqual(values["burst_offset"], offset, delta=2e-4)

    def test_offset_without_a_burst_fails(self):
        values = measure_figures(self, [{}] * 3 + [{"mon": burst(5.0e9), "start": constant(0.0)}])
        self.assertEqual(values["burst_offset"], 1.0)

    def test_peak_line_and_mid_of_code_3(self):
        codes = [{"out": tones({6.0e9: -45.0}), "mid": constant(0.58)}] * 3
        codes.append({"out": tones({7.5e9: -47.0, 6.0e9: -49.0}),
                      "mid": lambda t: 0.62 + 0.05 * math.sin(2 * math.pi * PRF * t)})
        values = measure_figures(self, codes)
        self.assertAlmostEqual(values["peak_line_ghz"], 7.5, delta=1e-6)
        self.assertAlmostEqual(values["mid_v"], 0.62, delta=1e-4)


def square(duty, cycles=4, first=3 * NS, cycle=200 * PS, edge=20 * PS, swing=0.3, mid=VDD / 2):
    """bo as a square wave of cycles about mid from first into every period, high for duty of each cycle.

    Every edge takes edge and is centred on its crossing of mid. The wave leaves mid
    on its first rising crossing and comes back to it on its last, by half edges.
    """
    half = edge / 2
    points = [(0, mid), (first, mid), (first + half, mid + swing)]
    for index in range(cycles):
        fall, again = first + (index + duty) * cycle, first + (index + 1) * cycle
        points += [(fall - half, mid + swing), (fall + half, mid - swing), (again - half, mid - swing)]
        points.append((again + half, mid + swing) if index < cycles - 1 else (again, mid))
    points.append((PERIOD, mid))
    return corners(points)


# Sample the bursts of bo every 1 ps, so that every corner of the square wave is a sample
SQUARE_SAMPLES = (2.9 * NS, 3.9 * NS, PS)


class TestBalance(unittest.TestCase):
    def test_square_wave_against_its_closed_form(self):
        # 0.3 V x 800 ps x (2 x 0.56 - 1) = 28.8 ps V above mid, and as much below it at 44 %
        for duty, area in ((0.56, 28.8), (0.44, -28.8)):
            with self.subTest(duty=duty):
                values = measure_figures(self, [{"bo": square(duty)}] * 4, dense=SQUARE_SAMPLES)
                for code in pulsemeas.CODES:
                    self.assertAlmostEqual(values[f"balance{code}_psv"], area, delta=1e-3)
                self.assertAlmostEqual(values["balance_psv"], 28.8, delta=1e-3)

    def test_function_in_volt_seconds(self):
        times = [LAST + index * PS for index in range(10001)]
        times[-1] = END
        bo = square(0.56)
        area = pulsemeas.balance(times, [bo(t) for t in times], [VDD / 2] * len(times), LAST, END)
        self.assertAlmostEqual(area / 28.8e-12, 1.0, delta=1e-6)

    def test_bo_on_a_moving_mid_is_balanced(self):
        def mid(t):
            return VDD / 2 + 0.05 * math.sin(2 * math.pi * PRF * t)

        values = measure_figures(self, [{"mid": mid, "bo": mid}] * 4)
        self.assertAlmostEqual(values["balance_psv"], 0.0, delta=1e-3)

    def test_largest_magnitude_in_both_orders(self):
        # 53 % gives 0.3 V x 800 ps x 0.06 = 14.4 ps V
        for larger in (0.56, 0.44):
            for one, other in ((1, 3), (3, 1)):
                with self.subTest(larger=larger, larger_code=one):
                    codes = swapped({}, {"bo": square(larger)}, {"bo": square(0.53)}, one, other)
                    values = measure_figures(self, codes, dense=SQUARE_SAMPLES)
                    signed = 28.8 if larger > 0.5 else -28.8
                    self.assertAlmostEqual(values["balance_psv"], 28.8, delta=1e-3)
                    self.assertAlmostEqual(values[f"balance{one}_psv"], signed, delta=1e-3)
                    self.assertAlmostEqual(values[f"balance{other}_psv"], 14.4, delta=1e-3)
                    self.assertAlmostEqual(values["balance0_psv"], 0.0, delta=1e-3)


def cal_run(cal, step=STEP, end=CAL_END):
    """Margin, line, ring cycles and window of a calmode.txt with cal's signals over CAL_DEFAULTS."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, pulsemeas.CAL_FILE)
        write_cal(path, cal, end=end, step=step)
        return pulsemeas.cal_margin(path, RLOAD, VDD)


def cal_figures(test, cal, step=STEP):
    """Margin and line of a cal-mode run over the default ring, whose window is 39 cycles."""
    margin, line, cycles, span = cal_run(cal, step)
    test.assertEqual(cycles, 39)
    test.assertAlmostEqual(span / CAL_WINDOW, 1.0, delta=1e-9)
    return margin, line


def cosine(amplitude, frequency, phase=0.3):
    return lambda t: amplitude * math.cos(2 * math.pi * frequency * t + phase)


class TestCalMargin(unittest.TestCase):
    def test_tone_of_known_amplitude(self):
        # A 50 mV cosine into 50 ohm carries A^2/(2R) = 25 uW, -16.02 dBm, so the margin is -25.28 dB;
        # 1 ps samples keep the sinc^2 of the piecewise-linear curve below 0.002 dB
        amplitude = 0.05
        dbm = 10 * math.log10(amplitude ** 2 / (2 * RLOAD) / 1e-3)
        margin, line = cal_figures(self, {"out": cosine(amplitude, CAL_RING)}, step=PS)
        self.assertAlmostEqual(margin, -41.3 - dbm, delta=0.05)
        self.assertAlmostEqual(line, CAL_RING, delta=1e3)

    def test_report_prints_the_tone(self):
        values = measure_figures(self, cal={"out": cal_tones({39: -50.0})})
        self.assertAlmostEqual(values["cal_margin_db"], 8.7, delta=1e-3)
        self.assertAlmostEqual(values["cal_line_ghz"], 5.0, delta=1e-6)

    def test_tone_in_the_gps_band(self):
        # Line 10 of the 7.8 ns window, 1.282 GHz, lies under the -75.3 dBm limit of 0.96 to 1.61 GHz
        self.assertEqual(pulsemeas.fcc_mask_dbm(cal_line(10)), -75.3)
        values = measure_figures(self, cal={"out": cal_tones({10: -80.0, 39: -60.0})})
        self.assertAlmostEqual(values["cal_margin_db"], 4.7, delta=1e-3)
        self.assertAlmostEqual(values["cal_line_ghz"], cal_line(10) / GHZ, delta=1e-4)

    def test_least_of_two_tones_in_both_orders(self):
        # Line 117 is 15 GHz, under -51.3 dBm; line 39 is 5 GHz, under -41.3 dBm
        for lines, least, k in (({39: -45.0, 117: -52.3}, 1.0, 117), ({39: -42.3, 117: -55.0}, 1.0, 39),
                                ({39: -44.3, 117: -52.8}, 1.5, 117), ({39: -42.8, 117: -54.3}, 1.5, 39)):
            with self.subTest(lines=lines):
                margin, line = cal_figures(self, {"out": cal_tones(lines)})
                self.assertAlmostEqual(margin, least, delta=1e-3)
                self.assertAlmostEqual(line, cal_line(k), delta=1e3)

    def test_ramp_is_not_an_emission(self):
        # Left in, a 0.2 V drift over the run would read -17.7 dBm on the first line
        tone = cal_tones({39: -45.0, 10: -80.0})
        alone = cal_figures(self, {"out": tone})
        for slope in (0.2 / CAL_END, -0.2 / CAL_END):
            with self.subTest(slope=slope):
                margin, line = cal_figures(self, {"out": lambda t: tone(t) + 0.1 + slope * t})
                self.assertAlmostEqual(margin, alone[0], delta=0.1)
                self.assertAlmostEqual(line, alone[1], delta=1e3)

    def test_just_past_and_within_the_limit(self):
        for margin in (-0.05, 0.05):
            with self.subTest(margin=margin):
                values = measure_figures(self, cal={"out": cal_tones({39: -41.3 - margin})})
                self.assertAlmostEqual(values["cal_margin_db"], margin, delta=2e-3)
                self.assertAlmostEqual(values["cal_line_ghz"], 5.0, delta=1e-6)

    def test_ring_that_stops_fails(self):
        # mon's rising crossings after 4 ns fall at 4.0525, 4.2525 and 4.4525 ns
        for stop in (3.9 * NS, 4.1 * NS, 4.35 * NS):
            with self.subTest(stop=stop), self.assertRaises(pulsemeas.MeasureError) as caught:
                cal_run({"mon": ring(stop=stop)})
            self.assertIn("ring must run in cal mode", str(caught.exception))
        with self.assertRaises(pulsemeas.MeasureError):
            cal_run({"mon": constant(0.0)})

    def test_three_crossings_just_suffice(self):
        margin, line, cycles, span = cal_run({"mon": ring(stop=4.5 * NS), "out": cal_tones({39: -50.0})})
        self.assertEqual(cycles, 2)
        self.assertAlmostEqual(span, 0.4 * NS, delta=1e-16)
        self.assertAlmostEqual(margin, 8.7, delta=1e-3)
        self.assertAlmostEqual(line, 5e9, delta=1e3)

    def test_crossings_before_four_ns_do_not_count(self):
        # A faster ring before 4 ns adds crossings there but does not move the window
        def mon(t):
            return ring(7e9)(t) if t < 3.9 * NS else ring()(t)

        margin, line = cal_figures(self, {"mon": mon, "out": cal_tones({10: -80.0})})
        self.assertAlmostEqual(margin, 4.7, delta=1e-3)

    def test_agrees_with_a_tone_and_a_ramp_in_ngspice(self):
        amplitude = 0.05
        deck = "\n".join([
            "a 5 GHz tone on a 0.2 V drift, and a 5 GHz monitor",
            "vtone out drift sin(0 {amplitude} 5e9)".format(amplitude=amplitude),
            "vdrift drift 0 pwl(0 0 12n 0.2)",
            f"vmon mon 0 sin({VDD / 2} 0.55 5e9 {CAL_SHIFT:.6g})",
            f"rload out 0 {RLOAD}", "rmon mon 0 1k",
            ".control", "set num_threads=1", "tran 1p 12n 0 1p",
            f"wrdata {pulsemeas.CAL_FILE} v(out) v(mon)", ".endc", ".end",
        ]) + "\n"
        with tempfile.TemporaryDirectory() as folder:
            run_ngspice(folder, "calmode.sp", deck)
            margin, line, cycles, _ = pulsemeas.cal_margin(os.path.join(folder, pulsemeas.CAL_FILE), RLOAD, VDD)
        dbm = 10 * math.log10(amplitude ** 2 / (2 * RLOAD) / 1e-3)
        print(f"ngspice tone: margin {margin:.4f} dB, A^2/(2R) gives {-41.3 - dbm:.4f} dB", file=sys.stderr)
        self.assertEqual(cycles, 39)
        self.assertAlmostEqual(margin, -41.3 - dbm, delta=0.05)
        self.assertAlmostEqual(line, 5e9, delta=1e3)


class TestBadInput(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.good = tempfile.TemporaryDirectory()
        write_folder(cls.good.name)

    @classmethod
    def tearDownClass(cls):
        cls.good.cleanup()

    def assert_fails(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout), {})
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        return result.stderr

    def edited_folder(self, folder, edit):
        shutil.copytree(self.good.name, folder, dirs_exist_ok=True)
        path = os.path.join(folder, "pulse2.txt")
        with open(path) as handle:
            rows = handle.read().splitlines()
        with open(path, "w") as handle:
            handle.write("\n".join(edit(rows)) + "\n")

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(self.good.name, folder, dirs_exist_ok=True)
            os.remove(os.path.join(folder, "pulse3.txt"))
            self.assertIn("pulse3.txt", self.assert_fails(run_script("pulse", folder=folder)))

    def test_garbled_nan_and_empty_files(self):
        edits = garbled_edits()
        for case, edit in edits.items():
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                self.edited_folder(folder, edit)
                self.assertIn("pulse2.txt", self.assert_fails(run_script("pulse", folder=folder)))

    def test_run_ending_early_or_late(self):
        for end, passes in ((END - 0.5 * PS, True), (END - 2 * PS, False), (END - 5 * NS, False),
                            (END + 2 * PS, False)):
            with self.subTest(end=end):
                result = measure(end=end)
                if passes:
                    self.assertEqual(result.returncode, 0, result.stderr)
                else:
                    self.assertIn("the run ends at", self.assert_fails(result))

    def test_missing_or_extra_column(self):
        expected = f"expected {len(pulsemeas.COLUMNS)} signals"
        for names in (pulsemeas.COLUMNS[:-1], pulsemeas.COLUMNS + ("din",)):
            with self.subTest(count=len(names)):
                self.assertIn(expected, self.assert_fails(measure(names=names)))

    def test_missing_parameter(self):
        self.assertEqual(run_script("pulse", folder=self.good.name).returncode, 0)
        for key in ENVIRONMENT:
            environment = {name: value for name, value in ENVIRONMENT.items() if name != key}
            with self.subTest(key=key):
                result = run_script("pulse", folder=self.good.name, environment=environment)
                self.assertIn(f"{key} is not set", self.assert_fails(result))

    def test_garbled_parameter(self):
        for key in ENVIRONMENT:
            for text in ("", "100MHz", "nan", "inf", "-50", "0"):
                with self.subTest(key=key, text=text):
                    environment = dict(ENVIRONMENT, **{key: text})
                    self.assert_fails(run_script("pulse", folder=self.good.name, environment=environment))

    def test_din_off_its_schedule(self):
        late = corners([(0, VDD), (3 * NS, VDD), (3.02 * NS, 0), (7 * NS, 0), (7.02 * NS, VDD), (PERIOD, VDD)])
        for case, din in (("late", late), ("high", constant(VDD)), ("low", constant(0.0))):
            with self.subTest(case=case):
                self.assertIn("din has", self.assert_fails(measure([{}, {"din": din}, {}, {}])))

    def test_dead_output(self):
        self.assertIn("out is 0", self.assert_fails(measure([{}, {}, {"out": constant(0.0)}, {}])))

    def test_file_without_bo(self):
        old = ("out", "mid", "mon", "start", "vdd", "supply", "din", "din_current")
        self.assertIn(f"expected {len(pulsemeas.COLUMNS)} signals", self.assert_fails(measure(names=old)))

    def test_missing_cal_file(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(self.good.name, folder, dirs_exist_ok=True)
            os.remove(os.path.join(folder, pulsemeas.CAL_FILE))
            self.assertIn(pulsemeas.CAL_FILE, self.assert_fails(run_script("pulse", folder=folder)))

    def test_garbled_cal_file(self):
        edits = {
            **garbled_edits(),
            "extra column": lambda rows: [row + " " + " ".join(row.split()[:2]) for row in rows],
            "ends early": lambda rows: rows[:len(rows) // 2],
        }
        for case, edit in edits.items():
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                shutil.copytree(self.good.name, folder, dirs_exist_ok=True)
                path = os.path.join(folder, pulsemeas.CAL_FILE)
                with open(path) as handle:
                    rows = handle.read().splitlines()
                with open(path, "w") as handle:
                    handle.write("\n".join(edit(rows)) + "\n")
                self.assertIn(pulsemeas.CAL_FILE, self.assert_fails(run_script("pulse", folder=folder)))

    def test_cal_ring_that_stops(self):
        result = measure(cal={"mon": ring(stop=4.35 * NS)})
        self.assertIn("ring must run in cal mode", self.assert_fails(result))

    def test_no_folder_or_command(self):
        self.assert_fails(run_script("pulse"))
        self.assertEqual(run_script().returncode, 2)
        self.assertEqual(run_script("glitch", "/nonexistent").returncode, 2)


if __name__ == "__main__":
    unittest.main()
