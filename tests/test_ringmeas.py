"""Tests of the ring oscillator measures"""

import bisect
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "ringmeas.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ringmeas  # noqa: E402

VDD = 1.2
STEP = 1e-12


def sine(frequency, low, high, end=5.5e-9, step=STEP, phase=0.3):
    """A sine between low and high (fractions of VDD), sampled on a fixed step."""
    middle, amplitude = (low + high) / 2 * VDD, (high - low) / 2 * VDD
    times = [index * step for index in range(int(round(end / step)) + 1)]
    values = [middle + amplitude * math.sin(2 * math.pi * frequency * t + phase) for t in times]
    return times, values


def ring_wave(edges, end=5.5e-9, step=STEP):
    """mon between 0.05 and 0.95 of VDD, rising through VDD/2 exactly at each of edges.

    mon rests high before the first edge and after the last one.
    """
    middle, amplitude = 0.5 * VDD, 0.45 * VDD
    times = [index * step for index in range(int(round(end / step)) + 1)]
    values = []
    for t in times:
        index = bisect.bisect_right(edges, t) - 1
        if index < 0:
            phase = max(-1.5 * math.pi, 2 * math.pi * (t - edges[0]) / (edges[1] - edges[0]))
        elif index == len(edges) - 1:
            phase = 2 * math.pi * index + min(
                0.5 * math.pi, 2 * math.pi * (t - edges[-1]) / (edges[-1] - edges[-2]))
        else:
            span = edges[index + 1] - edges[index]
            phase = 2 * math.pi * (index + (t - edges[index]) / span)
        values.append(middle + amplitude * math.sin(phase))
    return times, values


def start_ramp(times, rise=0.2e-9):
    """start low until rise, then up to VDD in 10 ps."""
    return [min(VDD, max(0.0, (t - rise) / 10e-12 * VDD)) for t in times]


def periods_after(first, periods, settled, end=5.5e-9):
    """Edges at first, then after each of periods, then every settled period up to end."""
    edges = [first]
    for period in periods:
        edges.append(edges[-1] + period)
    while edges[-1] + settled < end:
        edges.append(edges[-1] + settled)
    return edges


def tune_columns(frequency, stop_current=1e-9):
    """mon, start, vdd and supply current of one sweep step, as the tune deck writes them."""
    times, mon = sine(frequency, 0.05, 0.95, step=2e-12)
    if frequency == 0:
        mon = [VDD] * len(times)
    start = [0.0 if t < 0.2e-9 else min(VDD, (t - 0.2e-9) / 10e-12 * VDD) for t in times]
    current = [stop_current if t < 0.2e-9 else -250e-6 if t < 0.21e-9 else 1e-3 for t in times]
    return times, [mon, start, [VDD] * len(times), current]


def write_wrdata(path, times, columns):
    with open(path, "w") as handle:
        for index, t in enumerate(times):
            handle.write("".join(f" {t:.8e}  {column[index]:.8e} " for column in columns) + "\n")


def run_script(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = folder
    return subprocess.run(
        [sys.executable, SCRIPT, *arguments],
        capture_output=True, text=True, env=environment, cwd=ROOT, check=False,
    )


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


class TestRingF0(unittest.TestCase):
    def test_sine_of_known_frequency(self):
        for frequency in (5.0e9, 2.5e9):
            with self.subTest(frequency=frequency):
                times, values = sine(frequency, 0.05, 0.95)
                f0 = ringmeas.ring_f0(times, values, VDD, 0.7e-9)
                self.assertAlmostEqual(f0 / frequency, 1.0, delta=1e-3)

    def test_swing_just_past_each_limit(self):
        cases = [
            ((0.19, 0.81), True),
            ((0.21, 0.81), False),
            ((0.19, 0.79), False),
        ]
        for (low, high), runs in cases:
            with self.subTest(low=low, high=high):
                times, values = sine(5.0e9, low, high)
                f0 = ringmeas.ring_f0(times, values, VDD, 0.7e-9)
                if runs:
                    self.assertAlmostEqual(f0 / 5.0e9, 1.0, delta=1e-3)
                else:
                    self.assertEqual(f0, 0.0)

    def test_swing_that_collapses_in_the_last_cycle(self):
        times, values = sine(5.0e9, 0.05, 0.95)
        last_cycle = 0.7e-9 + 7 * 200e-12
        values = [VDD / 2 + (v - VDD / 2) * (0.3 if t > last_cycle else 1.0) for t, v in zip(times, values)]
        self.assertEqual(ringmeas.ring_f0(times, values, VDD, 0.7e-9), 0.0)

    def test_no_crossing_gives_zero(self):
        times = [index * STEP for index in range(5501)]
        for level in (0.0, 0.55, VDD):
            with self.subTest(level=level):
                self.assertEqual(ringmeas.ring_f0(times, [level] * len(times), VDD, 0.7e-9), 0.0)

    def test_too_few_cycles_gives_zero(self):
        times, values = sine(5.0e9, 0.05, 0.95, end=0.7e-9 + 7.5 * 200e-12)
        self.assertEqual(ringmeas.ring_f0(times, values, VDD, 0.7e-9), 0.0)

    def test_window_after_the_waveform_fails(self):
        times, values = sine(5.0e9, 0.05, 0.95, end=1e-9)
        with self.assertRaises(ringmeas.MeasureError):
            ringmeas.ring_f0(times, values, VDD, 2e-9)


class TestTuneFigures(unittest.TestCase):
    def test_falling_sequence(self):
        result = ringmeas.tune_figures([6.0e9, 5.0e9, 4.0e9])
        self.assertEqual(result, {"f0_min": 4.0e9, "f0_max": 6.0e9, "monotonic": 1})

    def test_rising_sequence(self):
        result = ringmeas.tune_figures([4.0e9, 5.0e9, 6.0e9])
        self.assertEqual(result, {"f0_min": 4.0e9, "f0_max": 6.0e9, "monotonic": 0})

    def test_least_and_greatest_in_both_orders(self):
        for sequence in ([6.0e9, 4.5e9], [4.5e9, 6.0e9]):
            with self.subTest(sequence=sequence):
                result = ringmeas.tune_figures(sequence)
                self.assertEqual((result["f0_min"], result["f0_max"]), (4.5e9, 6.0e9))

    def test_flat_or_rising_step(self):
        for sequence in ([6.0e9, 5.0e9, 5.0e9, 4.0e9], [6.0e9, 5.0e9, 5.1e9, 4.0e9]):
            with self.subTest(sequence=sequence):
                self.assertEqual(ringmeas.tune_figures(sequence)["monotonic"], 0)

    def test_dead_step(self):
        for sequence in ([0.0, 5.0e9, 4.0e9], [6.0e9, 0.0, 4.0e9], [6.0e9, 5.0e9, 0.0]):
            with self.subTest(sequence=sequence):
                result = ringmeas.tune_figures(sequence)
                self.assertEqual(result["monotonic"], 0)
                self.assertGreater(result["f0_min"], 0)

    def test_dead_ring(self):
        result = ringmeas.tune_figures([0.0] * 13)
        self.assertEqual(result, {"f0_min": 0.0, "f0_max": 0.0, "monotonic": 0})

    def test_negative_or_missing_f0_fails(self):
        for sequence in ([], [5.0e9, -1.0], [5.0e9, float("nan")]):
            with self.subTest(sequence=sequence), self.assertRaises(ringmeas.MeasureError):
                ringmeas.tune_figures(sequence)


class TestStartupGrowth(unittest.TestCase):
    KICK_END = 33e-12

    def folder_with_growth(self, folder, growths):
        """Startup files whose deviation grows from 10 mV to growth * 10 mV in 2 ns."""
        times = [index * STEP for index in range(2101)]
        kick = [min(1.0, max(0.0, (t - 20e-12) / 2e-12), max(0.0, (34e-12 - t) / 2e-12)) for t in times]
        for point, growth in zip(ringmeas.STARTUP_POINTS, growths):
            mon = []
            for t in times:
                elapsed = t - self.KICK_END
                if elapsed < 0:
                    deviation = 0.01 * max(0.0, t - 20e-12) / 13e-12
                else:
                    peak = 0.01 * (1 + (growth - 1) * elapsed / 2e-9)
                    deviation = peak * math.cos(2 * math.pi * 5e9 * elapsed)
                mon.append(0.6 + deviation)
            write_wrdata(os.path.join(folder, f"startup_{point}.txt"), times, [mon, kick])

    def run_startup(self, growths):
        with tempfile.TemporaryDirectory() as folder:
            self.folder_with_growth(folder, growths)
            return run_script("startup", folder)

    def test_growth_just_past_tenfold(self):
        for growths, grows in (((10.1, 10.1), 1), ((9.9, 10.1), 0), ((10.1, 9.9), 0)):
            with self.subTest(growths=growths):
                result = self.run_startup(growths)
                self.assertEqual(result.returncode, 0, result.stderr)
                values = figures(result.stdout)
                self.assertEqual(values["grows"], grows)
                self.assertAlmostEqual(values["kick_v00_mv"], 10.0, delta=0.01)
                self.assertAlmostEqual(values["growth_v00"], growths[0], delta=0.01)
                self.assertAlmostEqual(values["growth_v12"], growths[1], delta=0.01)

    def test_growth_after_the_window_does_not_count(self):
        times = [index * STEP for index in range(2200)]
        values = [0.6 if t == 0 else 0.61 if t < 2.05e-9 else 1.1 for t in times]
        kick, swing, growth = ringmeas.startup_growth(times, values, self.KICK_END)
        self.assertAlmostEqual(growth, 1.0)

    def test_short_waveform_fails(self):
        times = [index * STEP for index in range(1000)]
        with self.assertRaises(ringmeas.MeasureError):
            ringmeas.startup_growth(times, [0.6] * len(times), self.KICK_END)

    def test_missing_kick_fails(self):
        times = [index * STEP for index in range(2200)]
        with self.assertRaises(ringmeas.MeasureError):
            ringmeas.startup_growth(times, [0.6] * len(times), self.KICK_END)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.folder_with_growth(folder, (20.0, 20.0))
            os.remove(os.path.join(folder, "startup_v12.txt"))
            result = run_script("startup", folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("grows", result.stdout)


class TestTunePost(unittest.TestCase):
    FALLING = [6.0e9 - 0.1e9 * step for step in range(ringmeas.TUNE_STEPS)]

    def folder_with_sweep(self, folder, frequencies, currents=None):
        currents = currents or [1e-9] * len(frequencies)
        for step, (frequency, current) in enumerate(zip(frequencies, currents)):
            times, columns = tune_columns(frequency, current)
            write_wrdata(os.path.join(folder, f"tune_v{step:02d}.txt"), times, columns)

    def test_falling_sweep(self):
        with tempfile.TemporaryDirectory() as folder:
            self.folder_with_sweep(folder, self.FALLING, [1e-9 * (1 + step) for step in range(13)])
            result = run_script("tune", folder=folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["f0_v00_ghz"], 6.0, delta=0.005)
        self.assertAlmostEqual(values["f0_v12_ghz"], 4.8, delta=0.005)
        self.assertAlmostEqual(values["f0_min_ghz"], 4.8, delta=0.005)
        self.assertAlmostEqual(values["f0_max_ghz"], 6.0, delta=0.005)
        self.assertEqual(values["monotonic"], 1)
        self.assertAlmostEqual(values["stop_current_ua"], 0.013, delta=1e-6)

    def test_window_starts_after_settling(self):
        times, columns = tune_columns(5.0e9)
        slow_times, slow = sine(3.0e9, 0.05, 0.95, step=2e-12)
        settled = 0.205e-9 + 0.5e-9
        columns[0] = [s if t < settled else f for t, s, f in zip(times, slow, columns[0])]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "step.txt")
            write_wrdata(path, times, columns)
            f0, _ = ringmeas.tune_step(path)
        self.assertAlmostEqual(f0 / 5.0e9, 1.0, delta=1e-3)

    def test_dead_step_prints_zero(self):
        frequencies = list(self.FALLING)
        frequencies[12] = 0
        with tempfile.TemporaryDirectory() as folder:
            self.folder_with_sweep(folder, frequencies, [1e-9 * (13 - step) for step in range(13)])
            result = run_script("tune", folder=folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertEqual(values["f0_v12_ghz"], 0)
        self.assertEqual(values["monotonic"], 0)
        self.assertAlmostEqual(values["f0_min_ghz"], 4.9, delta=0.005)
        self.assertAlmostEqual(values["stop_current_ua"], 0.013, delta=1e-6)

    def test_bad_step_file_fails(self):
        for case in ("garbled.txt", "empty.txt", "nan_row.txt", None):
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                self.folder_with_sweep(folder, self.FALLING)
                target = os.path.join(folder, "tune_v05.txt")
                os.remove(target)
                if case is not None:
                    shutil.copy(os.path.join(CASES, case), target)
                result = run_script("tune", folder=folder)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(figures(result.stdout), {})

    def test_bad_file_fails_to_read(self):
        for case in ("garbled.txt", "empty.txt", "nan_row.txt", "absent.txt"):
            with self.subTest(case=case), self.assertRaises(ringmeas.MeasureError):
                ringmeas.read_table(os.path.join(CASES, case))

    def test_no_folder_fails(self):
        result = run_script("tune")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout), {})


class TestFirstPeriods(unittest.TestCase):
    UNEQUAL = periods_after(0.3e-9, [150e-12, 200e-12], 250e-12)

    def test_unequal_first_periods(self):
        times, mon = ring_wave(self.UNEQUAL)
        first = ringmeas.first_periods(times, mon, start_ramp(times), VDD)
        self.assertAlmostEqual(first / (2 / 350e-12), 1.0, delta=1e-4)

    def test_count_of_one_and_three(self):
        times, mon = ring_wave(self.UNEQUAL)
        start = start_ramp(times)
        for count, span in ((1, 150e-12), (3, 600e-12)):
            with self.subTest(count=count):
                first = ringmeas.first_periods(times, mon, start, VDD, count)
                self.assertAlmostEqual(first / (count / span), 1.0, delta=1e-4)

    def test_edges_before_start_do_not_count(self):
        edges = [0.1e-9, 0.2e-9, 0.3e-9, 0.4e-9] + periods_after(0.6e-9, [150e-12, 200e-12], 250e-12)
        times, mon = ring_wave(edges)
        first = ringmeas.first_periods(times, mon, start_ramp(times, rise=0.4e-9), VDD)
        self.assertAlmostEqual(first / (2 / 350e-12), 1.0, delta=1e-4)

    def test_three_edges_just_suffice(self):
        times, mon = ring_wave([0.3e-9, 0.45e-9, 0.65e-9])
        first = ringmeas.first_periods(times, mon, start_ramp(times), VDD)
        self.assertAlmostEqual(first / (2 / 350e-12), 1.0, delta=1e-4)

    def test_fewer_than_three_edges_fails(self):
        for edges in ([0.3e-9, 0.45e-9], [0.05e-9, 0.1e-9, 0.3e-9, 0.45e-9]):
            with self.subTest(edges=edges):
                times, mon = ring_wave(edges)
                with self.assertRaises(ringmeas.MeasureError):
                    ringmeas.first_periods(times, mon, start_ramp(times), VDD)

    def test_flat_mon_fails(self):
        times = [index * STEP for index in range(5501)]
        with self.assertRaises(ringmeas.MeasureError):
            ringmeas.first_periods(times, [VDD] * len(times), start_ramp(times), VDD)

    def test_start_that_never_rises_fails(self):
        times, mon = ring_wave(self.UNEQUAL)
        for level in (0.0, VDD):
            with self.subTest(level=level), self.assertRaises(ringmeas.MeasureError):
                ringmeas.first_periods(times, mon, [level] * len(times), VDD)

    def test_bad_count_or_vdd_fails(self):
        times, mon = ring_wave(self.UNEQUAL)
        start = start_ramp(times)
        with self.assertRaises(ringmeas.MeasureError):
            ringmeas.first_periods(times, mon, start, VDD, 0)
        with self.assertRaises(ringmeas.MeasureError):
            ringmeas.first_periods(times, mon, start, 0.0)

    def test_constant_frequency_by_hand(self):
        for frequency in (5.0e9, 2.5e9):
            with self.subTest(frequency=frequency):
                times, mon = sine(frequency, 0.05, 0.95)
                first = ringmeas.first_periods(times, mon, start_ramp(times), VDD)
                self.assertAlmostEqual(first / frequency, 1.0, delta=1e-3)

    def test_first_period_half_the_settled_one(self):
        times, mon = ring_wave(periods_after(0.3e-9, [125e-12], 250e-12))
        start = start_ramp(times)
        edge = ringmeas.first_edge(times, start, VDD / 2)
        settled = ringmeas.ring_f0(times, mon, VDD, edge + ringmeas.SETTLE_S)
        self.assertAlmostEqual(settled / 4.0e9, 1.0, delta=1e-4)

        # Two periods of 125 ps and 250 ps against 250 ps, and one of 125 ps
        for count, ratio in ((2, 4 / 3), (1, 2.0)):
            with self.subTest(count=count):
                first = ringmeas.first_periods(times, mon, start, VDD, count)
                self.assertAlmostEqual(first / settled, ratio, delta=1e-3)
                self.assertGreater(abs(first / settled - 1), 0.3)


class TestRingPost(unittest.TestCase):
    def run_ring(self, edges):
        times, mon = ring_wave(edges, step=5e-12)
        columns = [mon, start_ramp(times), [VDD] * len(times), [1e-9] * len(times)]
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "ring.txt"), times, columns)
            return run_script("ring", folder)

    def test_prints_both_figures(self):
        result = self.run_ring(TestFirstPeriods.UNEQUAL)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertEqual(set(values), {"f0_ghz", "first2_ghz", "first_ratio"})
        self.assertAlmostEqual(values["f0_ghz"], 4.0, delta=0.005)
        self.assertAlmostEqual(values["first2_ghz"], 2 / 0.35, delta=0.005)
        self.assertAlmostEqual(values["first_ratio"], 2 / 0.35 / 4.0, delta=0.002)

    def test_ring_that_dies_before_settling_fails(self):
        result = self.run_ring(periods_after(0.3e-9, [150e-12, 200e-12], 250e-12, end=1.5e-9))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("first_ratio", result.stderr)
        self.assertEqual(figures(result.stdout), {})

    def test_dead_ring_fails(self):
        result = self.run_ring([5.8e-9, 5.9e-9])
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout), {})


class TestSecondMethod(unittest.TestCase):
    def test_ring_f0_agrees_with_the_fft_peak(self):
        pdk_root = os.environ.get("PDK_ROOT")
        self.assertTrue(pdk_root, "PDK_ROOT must name the folder that holds ihp-sg13g2")
        spiceinit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        self.assertTrue(os.path.isfile(spiceinit), f"no kit at {spiceinit}")

        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(spiceinit, folder)
            shutil.copy(os.path.join(CASES, "ring_fft.sp"), folder)
            print("\nrunning ngspice on tests/cases/ring_fft.sp", file=sys.stderr)
            result = subprocess.run(
                ["ngspice", "-b", "ring_fft.sp"], cwd=folder, capture_output=True, text=True,
                env=dict(os.environ, PDK="ihp-sg13g2"), check=False,
            )
            log = result.stdout + result.stderr
            self.assertEqual(result.returncode, 0, log)
            self.assertNotRegex(log, r"(?m)^Error", log)

            peak = re.search(r"^fft_peak_hz\s*=\s*(\S+)", log, re.M)
            self.assertIsNotNone(peak, log)
            times, values = ringmeas.read_wrdata(os.path.join(folder, "ring_fft_wave.txt"))

        fft_f0 = float(peak.group(1))
        f0 = ringmeas.ring_f0(times, values, VDD, 2.5e-9)
        print(f"ring_f0 {f0 / 1e9:.4f} GHz, fft peak {fft_f0 / 1e9:.4f} GHz", file=sys.stderr)
        self.assertGreater(f0, 1e9)
        self.assertLess(abs(f0 - fft_f0) / fft_f0, 0.05)


if __name__ == "__main__":
    unittest.main()
