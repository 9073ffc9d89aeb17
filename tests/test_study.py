"""Tests of the dissertation's figures"""

import math
import sys
import unittest

import numpy

PS = 1e-12
NS = 1e-9
MHZ = 1e6
GHZ = 1e9

REPORTED_POWER = 478e-6
REPORTED_PRF = 100 * MHZ
TEST_PATTERN = "01"
TEST_BIT_TIME = 10 * NS
SIGMA = 51 * PS
TRAIN_PERIOD = 10 * NS
SAMPLE_STEP = 1 * PS
TOLERANCE = 50 * MHZ


def report(text):
    print(f"  {text}", file=sys.stderr, flush=True)


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return float(value)


def derivative_order(order):
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise ValueError(f"order must be a whole number of at least 1, got {order!r}")
    return order


def bit_stream(pattern, periods):
    if not pattern or set(pattern) - {"0", "1"}:
        raise ValueError(f"pattern must be a string of 0 and 1, got {pattern!r}")
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, got {periods!r}")
    return [int(bit) for bit in pattern * periods]


def edge_positions(bits, edge):
    if edge not in ("falling", "rising"):
        raise ValueError(f"edge must be falling or rising, got {edge!r}")
    if not bits:
        raise ValueError("empty bit stream")

    # Let bit 0 follow the last bit, because the stream repeats whole periods
    wanted = (1, 0) if edge == "falling" else (0, 1)
    return [index for index in range(len(bits)) if (bits[index - 1], bits[index]) == wanted]


def pulse_rate(pattern, bit_time, periods, edge="falling"):
    bit_time = positive("bit time", bit_time)
    bits = bit_stream(pattern, periods)
    edges = edge_positions(bits, edge)
    if not edges:
        raise ValueError(f"pattern {pattern!r} has no {edge} edge, so it fires no pulse")
    return len(edges) / (len(bits) * bit_time)


def energy_per_pulse(power, rate):
    return positive("power", power) / positive("pulse rate", rate)


def centre_frequency(order, sigma):
    return math.sqrt(derivative_order(order)) / (2 * math.pi * positive("sigma", sigma))


def transform_magnitude(order, sigma, frequencies):
    order = derivative_order(order)
    sigma = positive("sigma", sigma)
    omega = 2 * math.pi * numpy.asarray(frequencies, dtype=float)
    return numpy.abs(omega**order * numpy.exp(-((omega * sigma) ** 2) / 2))


def gaussian_derivative(order, sigma, times):
    order = derivative_order(order)
    sigma = positive("sigma", sigma)
    times = numpy.asarray(times, dtype=float)

    # Start from the unit-area Gaussian and its first derivative
    previous = numpy.exp(-(times**2) / (2 * sigma**2)) / (math.sqrt(2 * math.pi) * sigma)
    current = -times / sigma**2 * previous

    # Climb the Hermite recursion to the wanted order
    for index in range(2, order + 1):
        previous, current = current, -(index - 1) / sigma**2 * previous - times / sigma**2 * current
    return current


def sampled_train(order, sigma, period=TRAIN_PERIOD, step=SAMPLE_STEP):
    period = positive("period", period)
    step = positive("step", step)
    count = round(period / step)
    if count < 3 or abs(count * step - period) > 1e-6 * step:
        raise ValueError(f"period {period!r} is not a whole number of steps of {step!r}")

    # Centre the pulse in its period so that no tail wraps around
    times = numpy.arange(count) * step
    return times, gaussian_derivative(order, sigma, times - period / 2)


def line_spectrum(samples, period):
    period = positive("period", period)
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 3:
        raise ValueError(f"need at least 3 samples of one period, got {samples.size}")
    if not numpy.all(numpy.isfinite(samples)):
        raise ValueError("samples hold a value that is not finite")

    # Scale the DFT to the Fourier coefficients of the periodic train
    coefficients = numpy.fft.rfft(samples) / samples.size
    return numpy.arange(coefficients.size) / period, numpy.abs(coefficients)


def spectral_peak(frequencies, magnitudes):
    frequencies = numpy.asarray(frequencies, dtype=float)
    magnitudes = numpy.asarray(magnitudes, dtype=float)
    if frequencies.shape != magnitudes.shape or frequencies.ndim != 1 or frequencies.size < 3:
        raise ValueError("need at least 3 lines with one frequency each")
    if not (numpy.all(numpy.isfinite(frequencies)) and numpy.all(numpy.isfinite(magnitudes))):
        raise ValueError("spectrum holds a value that is not finite")
    if numpy.any(magnitudes < 0):
        raise ValueError("line magnitudes must not be negative")
    spacing = numpy.diff(frequencies)
    if spacing[0] <= 0 or numpy.any(numpy.abs(spacing - spacing[0]) > 1e-9 * spacing[0]):
        raise ValueError("lines must be evenly spaced and rising")

    # Find the greatest line, which must have a neighbour on each side
    index = int(numpy.argmax(magnitudes))
    if index == 0 or index == magnitudes.size - 1:
        raise ValueError(f"greatest line is at the edge of the spectrum ({frequencies[index]:.4g} Hz)")
    three = magnitudes[index - 1:index + 2]
    if numpy.any(three <= 0):
        raise ValueError("a line next to the peak is zero, so it has no level in dB")

    # Fit a parabola through the three lines in dB
    low, middle, high = 20 * numpy.log10(three)
    curvature = low - 2 * middle + high
    if curvature >= 0:
        raise ValueError("the three highest lines do not form a peak")
    return frequencies[index] + 0.5 * (low - high) / curvature * spacing[0]


def centre_matches(order, sigma, frequencies, magnitudes, tolerance=TOLERANCE):
    tolerance = positive("tolerance", tolerance)
    return abs(spectral_peak(frequencies, magnitudes) - centre_frequency(order, sigma)) <= tolerance


def train_peak(order, sigma):
    times, samples = sampled_train(order, sigma)
    frequencies, magnitudes = line_spectrum(samples, TRAIN_PERIOD)
    return frequencies, magnitudes, spectral_peak(frequencies, magnitudes)


class EnergyPerPulseTest(unittest.TestCase):
    def test_reported_arithmetic(self):
        energy = energy_per_pulse(REPORTED_POWER, REPORTED_PRF)
        report(f"478 uW at 100 MHz: {energy / PS:.3f} pJ per pulse")
        self.assertTrue(math.isclose(energy, 4.78 * PS, rel_tol=1e-9))

    def test_test_pattern_rate(self):
        rate = pulse_rate(TEST_PATTERN, TEST_BIT_TIME, periods=50)
        energy = energy_per_pulse(REPORTED_POWER, rate)
        report(f"0101 at 10 ns a bit, 50 periods: {rate / MHZ:.3f} MHz of falling edges, "
               f"{energy / PS:.3f} pJ per pulse")
        self.assertTrue(math.isclose(rate, 50 * MHZ, rel_tol=1e-12))
        self.assertTrue(math.isclose(energy, 9.56 * PS, rel_tol=1e-9))
        self.assertFalse(math.isclose(energy, 4.78 * PS, rel_tol=0.01))

    def test_rate_holds_for_any_whole_number_of_periods_and_either_edge(self):
        for periods in (1, 2, 7, 100):
            for edge in ("falling", "rising"):
                with self.subTest(periods=periods, edge=edge):
                    rate = pulse_rate(TEST_PATTERN, TEST_BIT_TIME, periods, edge)
                    self.assertTrue(math.isclose(rate, 50 * MHZ, rel_tol=1e-12))

    def test_bench_stimulus_rate(self):
        # Model din of the glitch bench as 5 ns high then 5 ns low
        rate = pulse_rate("10", 5 * NS, periods=3)
        report(f"din 5 ns high, 5 ns low: {rate / MHZ:.3f} MHz")
        self.assertTrue(math.isclose(rate, 100 * MHZ, rel_tol=1e-12))

    def test_other_patterns_give_other_rates(self):
        self.assertTrue(math.isclose(pulse_rate("0011", TEST_BIT_TIME, 5), 25 * MHZ, rel_tol=1e-12))
        self.assertTrue(math.isclose(pulse_rate("0101", TEST_BIT_TIME, 5), 50 * MHZ, rel_tol=1e-12))
        self.assertTrue(math.isclose(pulse_rate("0111", TEST_BIT_TIME, 5), 25 * MHZ, rel_tol=1e-12))
        self.assertTrue(math.isclose(pulse_rate("1110", TEST_BIT_TIME, 5), 25 * MHZ, rel_tol=1e-12))

    def test_edges_found_at_their_bits_and_across_the_wrap(self):
        bits = bit_stream(TEST_PATTERN, periods=3)
        falling = ", ".join(f"{index * TEST_BIT_TIME / NS:g}" for index in edge_positions(bits, "falling"))
        rising = ", ".join(f"{index * TEST_BIT_TIME / NS:g}" for index in edge_positions(bits, "rising"))
        report(f"0101 at 10 ns a bit, 3 periods: falling edges at {falling} ns, rising at {rising} ns")
        self.assertEqual(edge_positions(bits, "falling"), [0, 2, 4])
        self.assertEqual(edge_positions(bits, "rising"), [1, 3, 5])
        self.assertEqual(edge_positions([1, 0], "falling"), [1])
        self.assertEqual(edge_positions([1, 0], "rising"), [0])
        self.assertEqual(edge_positions([1, 1, 0, 1], "falling"), [2])

    def test_garbled_stream_raises(self):
        report("garbled patterns, bit times, powers and rates")
        cases = [
            lambda: pulse_rate("", TEST_BIT_TIME, 5),
            lambda: pulse_rate("0121", TEST_BIT_TIME, 5),
            lambda: pulse_rate(TEST_PATTERN, TEST_BIT_TIME, 0),
            lambda: pulse_rate(TEST_PATTERN, TEST_BIT_TIME, 2.5),
            lambda: pulse_rate(TEST_PATTERN, 0.0, 5),
            lambda: pulse_rate(TEST_PATTERN, -TEST_BIT_TIME, 5),
            lambda: pulse_rate(TEST_PATTERN, float("nan"), 5),
            lambda: pulse_rate("0000", TEST_BIT_TIME, 5),
            lambda: pulse_rate("1111", TEST_BIT_TIME, 5),
            lambda: pulse_rate(TEST_PATTERN, TEST_BIT_TIME, 5, edge="both"),
            lambda: edge_positions([], "falling"),
            lambda: energy_per_pulse(-REPORTED_POWER, REPORTED_PRF),
            lambda: energy_per_pulse(REPORTED_POWER, 0.0),
            lambda: energy_per_pulse(REPORTED_POWER, float("inf")),
            lambda: energy_per_pulse(None, REPORTED_PRF),
        ]
        for index, case in enumerate(cases):
            with self.subTest(case=index):
                with self.assertRaises(ValueError):
                    case()


class CentreFrequencyTest(unittest.TestCase):
    def test_formula(self):
        centre = centre_frequency(5, SIGMA)
        report(f"sqrt(5) / (2 pi 51 ps) = {centre / GHZ:.4f} GHz")
        self.assertAlmostEqual(centre / GHZ, 6.978, places=3)

        # Check that the log slope of X_5 vanishes there
        slope = 5 / centre - (2 * math.pi * SIGMA) ** 2 * centre
        self.assertLess(abs(slope) * centre, 1e-12)
        step = 1 * MHZ
        below, at, above = transform_magnitude(5, SIGMA, [centre - step, centre, centre + step])
        self.assertGreater(at, below)
        self.assertGreater(at, above)

    def test_fifth_derivative_train(self):
        frequencies, magnitudes, peak = train_peak(5, SIGMA)
        greatest = frequencies[int(numpy.argmax(magnitudes))]
        centre = centre_frequency(5, SIGMA)
        report(f"n = 5, sigma = 51 ps: greatest line {greatest / GHZ:.1f} GHz, refined peak "
               f"{peak / GHZ:.4f} GHz, formula {centre / GHZ:.4f} GHz, "
               f"difference {(peak - centre) / MHZ:+.2f} MHz")
        self.assertTrue(centre_matches(5, SIGMA, frequencies, magnitudes))
        self.assertLess(abs(peak - 6.98 * GHZ), TOLERANCE)

    def test_lines_follow_closed_form(self):
        for order in (1, 2, 5):
            with self.subTest(order=order):
                frequencies, magnitudes, peak = train_peak(order, SIGMA)
                expected = transform_magnitude(order, SIGMA, frequencies)
                strong = expected > 1e-6 * expected.max()
                error = numpy.max(numpy.abs(magnitudes[strong] * TRAIN_PERIOD / expected[strong] - 1))
                report(f"n = {order}: {int(strong.sum())} lines, |c_k| T against |X_n| "
                       f"within {error:.1e}")
                self.assertLess(error, 1e-6)

    def test_orders_one_two_five(self):
        for order in (1, 2, 5):
            with self.subTest(order=order):
                frequencies, magnitudes, peak = train_peak(order, SIGMA)
                centre = centre_frequency(order, SIGMA)
                report(f"n = {order}: peak {peak / GHZ:.4f} GHz, formula {centre / GHZ:.4f} GHz, "
                       f"difference {(peak - centre) / MHZ:+.2f} MHz")
                self.assertTrue(centre_matches(order, SIGMA, frequencies, magnitudes))

    def test_power_spectrum_peaks_at_the_same_frequency(self):
        frequencies, magnitudes, peak = train_peak(5, SIGMA)
        self.assertAlmostEqual(spectral_peak(frequencies, magnitudes**2) / peak, 1.0, places=12)

    def test_sigma_off_is_caught_both_ways(self):
        frequencies, magnitudes, peak = train_peak(5, 56 * PS)
        report(f"train at 56 ps peaks at {peak / GHZ:.4f} GHz, "
               f"{(peak - centre_frequency(5, SIGMA)) / MHZ:+.1f} MHz from the 51 ps formula")
        self.assertFalse(centre_matches(5, SIGMA, frequencies, magnitudes))

        frequencies, magnitudes, peak = train_peak(5, SIGMA)
        self.assertFalse(centre_matches(5, 56 * PS, frequencies, magnitudes))

    def test_tolerance_edges(self):
        cases = [(50.55 * PS, False), (50.7 * PS, True), (51.3 * PS, True), (51.45 * PS, False)]
        for sigma, inside in cases:
            with self.subTest(sigma=sigma):
                frequencies, magnitudes, peak = train_peak(5, sigma)
                offset = peak - centre_frequency(5, SIGMA)
                report(f"train at {sigma / PS:.2f} ps peaks at {peak / GHZ:.4f} GHz, "
                       f"{offset / MHZ:+.1f} MHz from the 51 ps formula")
                self.assertEqual(centre_matches(5, SIGMA, frequencies, magnitudes), inside)

    def test_other_gaussian_forms_are_caught(self):
        # Write the Gaussian as exp(-t^2 / sigma^2), whose own sigma is smaller by sqrt(2)
        frequencies, magnitudes, peak = train_peak(5, SIGMA / math.sqrt(2))
        report(f"exp(-t^2 / sigma^2) at 51 ps peaks at {peak / GHZ:.4f} GHz")
        self.assertFalse(centre_matches(5, SIGMA, frequencies, magnitudes))

        # Keep the tolerance inside every slip of a factor 2 or sqrt(2)
        frequencies, magnitudes, peak = train_peak(5, SIGMA)
        centre = centre_frequency(5, SIGMA)
        for factor in (2, 0.5, math.sqrt(2), 1 / math.sqrt(2)):
            with self.subTest(factor=factor):
                self.assertGreater(abs(peak - factor * centre), TOLERANCE)

    def test_peak_finder_picks_the_greatest_in_either_order(self):
        lines = numpy.arange(9) * 100 * MHZ
        first = numpy.array([1.0, 2.0, 9.0, 2.0, 1.0, 2.0, 5.0, 2.0, 1.0])
        second = first[::-1].copy()
        self.assertAlmostEqual(spectral_peak(lines, first) / MHZ, 200.0, places=6)
        self.assertAlmostEqual(spectral_peak(lines, second) / MHZ, 600.0, places=6)

    def test_garbled_input_raises(self):
        report("garbled orders, sigmas, samples and spectra")
        frequencies, magnitudes, peak = train_peak(5, SIGMA)
        cases = [
            lambda: centre_frequency(5, -SIGMA),
            lambda: centre_frequency(5, 0.0),
            lambda: centre_frequency(5, float("nan")),
            lambda: centre_frequency(0, SIGMA),
            lambda: centre_frequency(-5, SIGMA),
            lambda: centre_frequency(2.5, SIGMA),
            lambda: sampled_train(0, SIGMA),
            lambda: sampled_train(5, -SIGMA),
            lambda: sampled_train(5, SIGMA, step=0.0),
            lambda: sampled_train(5, SIGMA, step=3 * PS),
            lambda: line_spectrum([], TRAIN_PERIOD),
            lambda: line_spectrum([0.0, float("nan"), 1.0, 0.0], TRAIN_PERIOD),
            lambda: line_spectrum(numpy.ones(10), 0.0),
            lambda: spectral_peak([], []),
            lambda: spectral_peak(frequencies, magnitudes[:-1]),
            lambda: spectral_peak(frequencies[::-1], magnitudes),
            lambda: spectral_peak([0.0, 1.0, 2.0, 3.0], [5.0, 1.0, 1.0, 1.0]),
            lambda: spectral_peak([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 1.0, 5.0]),
            lambda: spectral_peak([0.0, 1.0, 2.0, 3.0], [0.0, 5.0, 1.0, 1.0]),
            lambda: spectral_peak([0.0, 1.0, 2.0, 3.0], [1.0, -5.0, 1.0, 1.0]),
            lambda: centre_matches(5, SIGMA, frequencies, magnitudes, tolerance=-TOLERANCE),
            lambda: centre_matches(0, SIGMA, frequencies, magnitudes),
        ]
        for index, case in enumerate(cases):
            with self.subTest(case=index):
                with self.assertRaises(ValueError):
                    case()


if __name__ == "__main__":
    unittest.main()
