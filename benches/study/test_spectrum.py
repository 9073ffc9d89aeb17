"""Spectrum study tests"""

import json
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

import chain
import filter_search
import spectrum

PERIOD = spectrum.PERIOD_S
BUFFER = """* test buffer
.subckt pg_buffer mon start bo mid vdd vss
* first stage
xi1n b1 mon vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi1p b1 mon vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* last stage, tristate
xop bo b1 sp vdd sg13_lv_pmos w=8u l=0.13u ng=2
* return switch
xrp bo en mid vdd sg13_lv_pmos w=8u l=0.13u ng=2
* mid-rail source
xrd1 vdd mid vss rppd w=0.5u l=11u b=0
.ends
"""


def flat_levels(level=-60.0):
    return np.full(spectrum.LINES, level)


def passing_levels():
    """Lines 10 dB under the mask everywhere, with a peak in band."""
    frequencies = spectrum.line_frequencies()
    levels = np.array([spectrum.mask_dbm(frequency) for frequency in frequencies]) - 10.0
    levels[49] = -45.0
    return {(corner, code): levels.copy() for corner in ("tt", "ss", "ff") for code in range(4)}


class MaskTest(unittest.TestCase):
    def test_every_edge_takes_the_stricter_limit(self):
        cases = [(0.96e9, -75.3), (1.61e9, -75.3), (1.99e9, -53.3), (3.1e9, -51.3), (10.6e9, -51.3)]
        for edge, limit in cases:
            print(f"mask: {edge / 1e9:.2f} GHz on the edge {spectrum.mask_dbm(edge)}")
            self.assertEqual(spectrum.mask_dbm(edge), limit)

    def test_just_past_each_edge(self):
        cases = [(0.95e9, -41.3), (0.97e9, -75.3), (1.6e9, -75.3), (1.62e9, -53.3), (1.98e9, -53.3),
                 (2.0e9, -51.3), (3.0e9, -51.3), (3.2e9, -41.3), (10.5e9, -41.3), (10.7e9, -51.3), (20e9, -51.3)]
        for frequency, limit in cases:
            self.assertEqual(spectrum.mask_dbm(frequency), limit, frequency)

    def test_garbled_frequency_raises(self):
        for frequency in (0.0, -1e9, float("nan")):
            with self.assertRaises(spectrum.ModelError):
                spectrum.mask_dbm(frequency)


class CoefficientTest(unittest.TestCase):
    def test_square_wave(self):
        coefficients = spectrum.line_coefficients([0, PERIOD / 2, PERIOD / 2, PERIOD], [1, 1, -1, -1], lines=9)
        expected = [2 / (1j * math.pi * k) if k % 2 else 0 for k in range(1, 10)]
        print(f"square wave: c1 {coefficients[0]:.6f}, closed form {expected[0]:.6f}")
        np.testing.assert_allclose(coefficients, expected, atol=1e-12)

    def test_triangle_wave(self):
        coefficients = spectrum.line_coefficients([0, PERIOD / 2, PERIOD], [0, 1, 0], lines=9)
        expected = [-2 / (math.pi * k) ** 2 if k % 2 else 0 for k in range(1, 10)]
        print(f"triangle wave: c3 {coefficients[2].real:.6f}, closed form {expected[2]:.6f}")
        np.testing.assert_allclose(coefficients, expected, atol=1e-12)

    def test_delay_turns_the_phase(self):
        base = spectrum.line_coefficients([0, 1e-9, 2e-9, PERIOD], [0, 1, 0, 0], lines=5)
        late = spectrum.line_coefficients([0, 3e-9, 4e-9, 5e-9, PERIOD], [0, 0, 1, 0, 0], lines=5)
        turn = np.exp(-2j * math.pi * np.arange(1, 6) * 3e-9 / PERIOD)
        np.testing.assert_allclose(late, base * turn, atol=1e-12)

    def test_line_power(self):
        # A 1 V sine into 50 ohm is 10 mW, so 10 dBm
        self.assertAlmostEqual(float(spectrum.levels_dbm([0.5])[0]), 10.0, places=9)

    def test_garbled_waves_raise(self):
        garbled = [([], []), ([0.0], [1.0]), ([0, 1e-9], [1.0]), ([0, 2e-9, 1e-9], [0, 1, 0]),
                   ([0, 1e-9, PERIOD], [0, float("nan"), 0]), ([0, 1e-9, 2 * PERIOD], [0, 1, 0]),
                   ([-1e-9, 1e-9], [0, 1])]
        print(f"garbled waves: {len(garbled)}")
        for times, volts in garbled:
            with self.assertRaises(spectrum.ModelError, msg=str(times)):
                spectrum.line_coefficients(times, volts)


class LadderTest(unittest.TestCase):
    def test_one_capacitor_into_the_load(self):
        frequency = 5e9
        admittance, transfer = spectrum.ladder_response({"series": [1e-12], "shunt": []}, "tt", [frequency])
        omega = 2 * math.pi * frequency
        capacitor = 1 / (1j * omega * 1e-12)
        load = 1 / (1 / 50 + 1j * omega * 150e-15)
        print(f"one capacitor at 5 GHz: |H| {abs(transfer[0]):.6f}, closed form {abs(load / (load + capacitor)):.6f}")
        self.assertAlmostEqual(complex(transfer[0]), load / (load + capacitor), places=12)
        self.assertAlmostEqual(complex(admittance[0]), 1 / (load + capacitor), places=12)

    def test_one_section(self):
        frequency = 2e9
        ladder = {"series": [0.5e-12, 1e-12], "shunt": [200.0]}
        admittance, transfer = spectrum.ladder_response(ladder, "tt", [frequency])
        omega = 2 * math.pi * frequency
        load = 1 / (1 / 50 + 1j * omega * 150e-15)
        branch = 1 / (1j * omega * 1e-12) + load
        node = 1 / (1 / 200 + 1 / branch)
        first = 1 / (1j * omega * 0.5e-12)
        expected = node / (node + first) * load / branch
        print(f"one RC section at 2 GHz: |H| {abs(transfer[0]):.6f}, closed form {abs(expected):.6f}")
        self.assertAlmostEqual(complex(transfer[0]), expected, places=12)
        self.assertAlmostEqual(complex(admittance[0]), 1 / (first + node), places=12)

    def test_corner_moves_the_values(self):
        ladder = {"series": [0.5e-12, 1e-12], "shunt": [200.0]}
        slow = spectrum.ladder_response(ladder, "ss", [2e9])[1]
        moved = {"series": [0.55e-12, 1.1e-12], "shunt": [200.0 * 286 / 260]}
        self.assertAlmostEqual(complex(slow[0]), complex(spectrum.ladder_response(moved, "tt", [2e9])[1][0]), places=12)

    def test_notch(self):
        resistance, capacitance = 1000.0, 100e-15
        centre = 1 / (2 * math.pi * resistance * capacitance)
        a, b, c, d = spectrum.twin_t_abcd(resistance, capacitance, 2j * math.pi * np.array([centre / 3, centre]))
        open_load = np.abs(1 / a)
        print(f"twin-T at {centre / 1e9:.3f} GHz: |H| {open_load[1]:.2e}, a third of it {open_load[0]:.3f}")
        self.assertLess(open_load[1], 1e-6)
        self.assertGreater(open_load[0], 0.3)

    def test_retarget_keeps_its_own_ladder(self):
        ladder = {"series": [0.5e-12, 1e-12], "shunt": [200.0]}
        frequencies = spectrum.line_frequencies()
        bo = np.exp(-frequencies / 5e9) * (1 + 0.5j)
        levels = spectrum.retarget({"ladder": ladder, "bo": bo}, ladder, 300.0, "ss")
        expected = spectrum.levels_dbm(bo * spectrum.ladder_response(ladder, "ss", frequencies)[1])
        np.testing.assert_allclose(levels, expected, atol=1e-9)

    def test_stronger_source_lifts_the_output(self):
        ladder = {"series": [0.5e-12, 1e-12], "shunt": [200.0]}
        reference = {"ladder": ladder, "bo": np.ones(spectrum.LINES, dtype=complex)}
        weak = spectrum.retarget(reference, ladder, 500.0, "tt", 500.0)
        strong = spectrum.retarget(reference, ladder, 500.0, "tt", 100.0)
        self.assertTrue(np.all(strong > weak))

    def test_garbled_ladders_raise(self):
        garbled = [{"series": [], "shunt": []}, {"series": [1e-12, 1e-12], "shunt": []},
                   {"series": [1e-12], "shunt": [100.0]}, {"series": [-1e-12, 1e-12], "shunt": [100.0]},
                   {"series": [1e-12, 1e-12], "shunt": [0.0]}]
        for ladder in garbled:
            with self.assertRaises(spectrum.ModelError, msg=str(ladder)):
                spectrum.ladder_response(ladder, "tt", [1e9])
            with self.assertRaises(chain.ChainError, msg=str(ladder)):
                chain.filter_text(ladder)
        with self.assertRaises(KeyError):
            spectrum.ladder_response({"series": [1e-12], "shunt": []}, "nokit", [1e9])
        with self.assertRaises(spectrum.ModelError):
            spectrum.retarget({"ladder": garbled[2], "bo": [1.0]}, garbled[2], 100.0, "tt")


class BandwidthTest(unittest.TestCase):
    def test_known_edges(self):
        frequencies = np.arange(1, 21) * 1e9
        levels = -40.0 - 2.0 * np.abs(frequencies / 1e9 - 8)
        width = spectrum.bandwidth(frequencies, levels)
        print(f"bw10 of a 2 dB/GHz slope: {width / 1e9:.3f} GHz")
        self.assertAlmostEqual(width, 10e9, delta=1)

    def test_interpolated_edge(self):
        frequencies = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e9
        levels = np.array([-80.0, -45.0, -40.0, -46.0, -70.0])
        low = 2e9 - (5.0 / 35.0) * 1e9
        high = 4e9 + (4.0 / 24.0) * 1e9
        self.assertAlmostEqual(spectrum.bandwidth(frequencies, levels), high - low, delta=1)

    def test_garbled_spectra_raise(self):
        with self.assertRaises(spectrum.ModelError):
            spectrum.bandwidth([1e9], [-40.0])
        with self.assertRaises(spectrum.ModelError):
            spectrum.bandwidth([1e9, 2e9], [-40.0, float("nan")])
        with self.assertRaises(spectrum.ModelError):
            spectrum.bandwidth([1e9, 2e9, 3e9], [-40.0, -41.0])


class JudgeTest(unittest.TestCase):
    def test_passing_lines(self):
        figures = spectrum.judge(passing_levels())
        self.assertAlmostEqual(figures["margin_db"], 3.7, places=9)
        self.assertAlmostEqual(figures["peak_dbm"], -45.0, places=9)

    def test_worst_line_in_either_order(self):
        for first, second in (("ss", "ff"), ("ff", "ss")):
            levels = passing_levels()
            levels[(first, 1)][15] = -75.0
            levels[(second, 2)][15] = -74.0
            figures = spectrum.judge(levels)
            print(f"worst of {first} -75.0 and {second} -74.0 at 1.6 GHz: {figures['worst']}")
            self.assertEqual(figures["worst"], (second, 2, 1.6e9))
            self.assertAlmostEqual(figures["margin_db"], -1.3, places=9)

    def test_peak_is_the_least_corner(self):
        for low, high in (("tt", "ff"), ("ff", "tt")):
            levels = passing_levels()
            for code in range(4):
                levels[(low, code)][49] = -50.1
                levels[(high, code)][49] = -49.9
            figures = spectrum.judge(levels)
            self.assertLess(figures["peak_dbm"], -50.0)
            self.assertAlmostEqual(figures["peak_dbm"], -50.1, places=9)

    def test_line_just_past_the_mask(self):
        levels = passing_levels()
        levels[("tt", 0)][8] = -41.2
        self.assertAlmostEqual(spectrum.judge(levels)["margin_db"], -0.1, places=9)
        self.assertEqual(spectrum.judge(levels)["worst"], ("tt", 0, 0.9e9))

    def test_missing_or_garbled_lines_raise(self):
        levels = passing_levels()
        del levels[("ff", 3)]
        with self.assertRaises(spectrum.ModelError):
            spectrum.judge(levels)
        levels = passing_levels()
        levels[("ss", 0)][3] = float("nan")
        with self.assertRaises(spectrum.ModelError):
            spectrum.judge(levels)
        levels = passing_levels()
        levels[("ss", 0)] = levels[("ss", 0)][:10]
        with self.assertRaises(spectrum.ModelError):
            spectrum.judge(levels)


class SearchTest(unittest.TestCase):
    def references(self):
        ladder = {"series": [0.5e-12, 1e-12], "shunt": [200.0]}
        frequencies = spectrum.line_frequencies()
        bo = 0.05 * np.exp(-((frequencies - 5e9) / 2e9) ** 2) + 0.002
        return {(corner, code): {"ladder": ladder, "bo": bo.astype(complex)}
                for corner in ("tt", "ss", "ff") for code in range(4)}

    def test_filter_mim_counts_the_notch(self):
        ladder = {"series": [0.5e-12, 1e-12], "shunt": [200.0], "notch": {"r": 1000.0, "c": 0.1e-12}}
        self.assertAlmostEqual(filter_search.filter_mim_f(ladder), 1.9e-12, delta=1e-18)

    def test_climb_holds_the_mim_bound(self):
        start = {"series": [0.5e-12, 1e-12], "shunt": [200.0]}
        objective = filter_search.aim(1.0, -49.0)
        best = filter_search.climb(self.references(), start, 300.0, 30, 5, 1.6e-12, objective)
        print(f"climb under 1.6 pF: {best['mim_f'] * 1e12:.3f} pF")
        self.assertLessEqual(best["mim_f"], 1.6e-12)
        self.assertGreaterEqual(objective(best), objective({**spectrum.ladder_figures(self.references(), start, 300.0)}))
        with self.assertRaises(spectrum.ModelError):
            filter_search.climb(self.references(), start, 300.0, 30, 5, 1.4e-12, objective)

    def test_aim_takes_the_further_of_the_two(self):
        objective = filter_search.aim(1.0, -49.0)
        self.assertEqual(objective({"margin_db": 3.0, "peak_dbm": -50.0}), -1.0)
        self.assertEqual(objective({"margin_db": 0.5, "peak_dbm": -47.0}), -0.5)

    def test_fixed_seed_repeats(self):
        first = spectrum.search(self.references(), 300.0, 300.0, 20, 7)
        second = spectrum.search(self.references(), 300.0, 300.0, 20, 7)
        print(f"search of 20 points: best score {spectrum.score(first[0]):.2f} dB")
        self.assertEqual([point["ladder"] for point in first], [point["ladder"] for point in second])
        self.assertEqual(len(first), 20)
        scores = [spectrum.score(point) for point in first]
        self.assertEqual(scores, sorted(scores, reverse=True))

    def test_refine_never_loses(self):
        start = {"series": [0.5e-12, 1e-12], "shunt": [200.0]}
        best, tried = spectrum.refine(self.references(), start, 300.0, 15, 3)
        self.assertEqual(len(tried), 15)
        self.assertGreaterEqual(spectrum.score(best), spectrum.score(tried[0]))

    def test_zero_count_raises(self):
        with self.assertRaises(spectrum.ModelError):
            spectrum.search(self.references(), 300.0, 300.0, 0, 1)


class ChainPiecesTest(unittest.TestCase):
    def test_filter_netlist(self):
        text = chain.filter_text({"series": [0.6e-12, 1.5e-12], "shunt": [330.0]})
        print(text.splitlines()[1])
        self.assertIn("xc1 in n1 cap_cmim w=20.000u l=20.000u", text)
        self.assertIn("xr1 n1 vss vss rppd w=1u l=1.000u b=0", text)
        self.assertIn("xc2 n1 out cap_cmim w=31.623u l=31.623u", text)

    def test_drawn_filter_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            good = Path(folder) / "pg_filter.spice"
            good.write_text("* drawn\n.subckt pg_filter bo out vss\nc1 bo out 1p\n.ends pg_filter\n")
            line = chain.filter_netlist(good)
            print("drawn filter: " + line)
            self.assertEqual(line, f".include {good.resolve()}")

            # A missing file, another subcircuit and ports in another order are refused
            swapped = Path(folder) / "swapped.spice"
            swapped.write_text(".subckt pg_filter out bo vss\n.ends\n")
            other = Path(folder) / "other.spice"
            other.write_text(".subckt pg_buffer monb start cal bo mid vdd vss\n.ends\n")
            for path in [Path(folder) / "missing.spice", swapped, other]:
                with self.assertRaises(chain.ChainError):
                    chain.filter_netlist(path)

    def test_resistor_below_the_end_resistance_raises(self):
        with self.assertRaises(chain.ChainError):
            chain.filter_text({"series": [0.6e-12, 1.5e-12], "shunt": [60.0]})

    def test_split_supplies(self):
        text = chain.split_buffer(BUFFER)
        print("split buffer: " + text.splitlines()[1])
        self.assertIn(".subckt pg_buffer mon start bo mid vdd vss vfirst vlast vmid", text)
        self.assertIn("xi1p b1 mon vfirst vfirst", text)
        self.assertIn("xop bo b1 sp vlast", text)
        self.assertIn("xrp bo en midret vlast", text)
        self.assertIn("xrd1 vmid mid vss", text)
        self.assertIn("vret midret mid 0", text)

    def test_garbled_buffers_raise(self):
        with self.assertRaises(chain.ChainError):
            chain.split_buffer(BUFFER.replace("* first stage", "* mystery"))
        with self.assertRaises(chain.ChainError):
            chain.split_buffer(BUFFER.replace("mon start bo mid vdd vss", "mon start bo vdd vss"))

    def columns(self, periods, out_scale=(1.0, 1.0, 1.0)):
        times = np.linspace(0, periods * PERIOD, periods * 2000 + 1)
        phase = (times % PERIOD) / PERIOD
        scale = np.repeat(out_scale, 2000)
        scale = np.append(scale, scale[-1])
        out = 0.01 * np.sin(2 * math.pi * 50 * phase) * (phase < 0.1) * scale
        columns = np.zeros((len(times), len(chain.COLUMNS)))
        columns[:, 0] = out
        columns[:, 1] = 0.6
        columns[:, 3] = 1.2 * ((phase > 0.02) & (phase < 0.08))
        columns[:, 4] = 0.6 + out
        columns[:, 5] = 1e-3
        return times, columns

    def test_start_width_and_balance(self):
        times, columns = self.columns(3)
        columns[:, 4] += 0.1 * ((times % PERIOD) / PERIOD < 0.05)
        figures = chain.measure(times, columns, 3)
        print(f"start 600 ps planned: {figures['start_ps']:.2f} ps, balance {figures['balance_psv']:.2f} ps V")
        self.assertAlmostEqual(figures["start_ps"], 600.0, delta=5.0)
        self.assertAlmostEqual(figures["balance_psv"], 0.1 * 0.05 * PERIOD * 1e12, delta=1.0)

    def buffer_file(self):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "buffer.spice"
        path.write_text(BUFFER)
        return str(path)

    def test_ring_ports_map_by_name(self):
        print("ring instance from its port list, old and new rings, and refusals")
        ring = ".subckt pg_ring start vctrl cal mon monb vdd vss\n.ends pg_ring\n"
        self.assertEqual(chain.ring_call(ring, "run", "vring"), "xring run vctrl cal mon monb vring 0 pg_ring")
        old = ".subckt pg_ring start vctrl mon vdd vss\n.ends pg_ring\n"
        self.assertEqual(chain.ring_call(old, "start", "vdd"), "xring start vctrl mon vdd 0 pg_ring")
        with self.assertRaises(chain.ChainError):
            chain.ring_call(ring.replace(" monb ", " mystery "), "start", "vdd")
        with self.assertRaises(chain.ChainError):
            chain.ring_call(".subckt pg_other a b\n.ends\n", "start", "vdd")

    def test_buffer_ports_map_by_name(self):
        text = BUFFER.replace("mon start bo mid vdd vss", "mon start cal run bo mid vdd vss")
        ports = chain.buffer_ports(text)
        self.assertEqual(chain.buffer_call(ports, False), "xbuf mon start cal run bo mid vdd 0 pg_buffer")
        self.assertEqual(chain.buffer_call(ports + chain.SPLIT_SUPPLIES[2:], True),
                         "xbuf mon start cal run bo mid vdd 0 vfirst vlast vmid pg_buffer")
        deck = chain.deck("tt", 0, self.buffer_file(), {"series": [1e-12], "shunt": []}, 3, split=True)
        self.assertIn("xbuf mon start bo mid vdd 0 vfirst vlast vmid pg_buffer", deck.splitlines())
        with self.assertRaises(chain.ChainError):
            chain.buffer_call(ports + ["mystery"], False)
        with self.assertRaises(chain.ChainError):
            chain.buffer_ports(".subckt other a b\n.ends")

    def test_cal_frequency_of_a_running_and_a_dead_ring(self):
        times = np.arange(0, chain.TRIM_RUN_S, 1e-12)
        running = 0.6 + 0.6 * np.sin(2 * math.pi * 5e9 * times)
        with tempfile.TemporaryDirectory() as folder:
            np.savetxt(Path(folder) / "trim.txt", np.column_stack([times, running]))
            f0 = chain.cal_f0(Path(folder))
            np.savetxt(Path(folder) / "trim.txt", np.column_stack([times, 0.6 + 0.3 * (running - 0.6)]))
            dead = chain.cal_f0(Path(folder))
        print(f"5 GHz sine: {f0 / 1e9:.4f} GHz, half swing: {dead}")
        self.assertAlmostEqual(f0 / 1e9, 5.0, places=3)
        self.assertEqual(dead, 0.0)

    def test_run_without_a_start_pulse_raises(self):
        times, columns = self.columns(3)
        columns[:, 3] = 0.0
        with self.assertRaises(chain.ChainError):
            chain.measure(times, columns, 3)

    def test_measure_energy_and_error(self):
        times, columns = self.columns(3)
        figures = chain.measure(times, columns, 3)
        print(f"1 mA for 10 ns at 1.2 V: {figures['energy_pj']:.3f} pJ, error {figures['err_out'] * 100:.3f} %")
        self.assertAlmostEqual(figures["energy_pj"], 12.0, places=6)
        self.assertLess(figures["err_out"], 1e-6)

    def test_unsettled_output_shows_its_error(self):
        times, columns = self.columns(3, (1.0, 1.0, 1.02))
        self.assertAlmostEqual(chain.measure(times, columns, 3)["err_out"], 0.02 / 1.02, places=3)

    def test_short_or_flat_runs_raise(self):
        times, columns = self.columns(3)
        with self.assertRaises(chain.ChainError):
            chain.measure(times[: len(times) // 2], columns[: len(times) // 2], 3)
        with self.assertRaises(chain.ChainError):
            chain.measure(times, columns, 1)
        columns[:, 0] = 0
        with self.assertRaises(chain.ChainError):
            chain.measure(times, columns, 3)


class FileTest(unittest.TestCase):
    def test_reference_without_bo_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "point.json"
            path.write_text(json.dumps({"ladder": {"series": [1e-12], "shunt": []},
                                        "results": [["tt", 0, {"levels": [0.0]}]]}))
            with self.assertRaises(spectrum.ModelError):
                spectrum.load_reference(path)
            path.write_text(json.dumps({"ladder": {}, "results": []}))
            with self.assertRaises(spectrum.ModelError):
                spectrum.load_reference(path)
            path.write_text("{")
            with self.assertRaises(json.JSONDecodeError):
                spectrum.load_reference(path)

    def test_bursts_without_a_corner_raise(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "bursts.json"
            path.write_text(json.dumps({"corner": "nokit", "bursts": [{"width_s": 1e-10}]}))
            with self.assertRaises(spectrum.ModelError):
                spectrum.load_bursts([path])
            path.write_text(json.dumps({"corner": "tt", "bursts": []}))
            with self.assertRaises(spectrum.ModelError):
                spectrum.load_bursts([path])

    def test_width_off_the_grid_raises(self):
        bursts = {"tt": {"bursts": [{"width_s": 100e-12, "times": [0.0, 1e-9], "bo": [0.6, 0.6]}]}}
        times, volts = spectrum.source_wave(bursts, "tt", 105e-12)
        self.assertEqual(times[-1], PERIOD)
        with self.assertRaises(spectrum.ModelError):
            spectrum.source_wave(bursts, "tt", 120e-12)
        with self.assertRaises(spectrum.ModelError):
            spectrum.source_wave(bursts, "ss", 100e-12)


if __name__ == "__main__":
    unittest.main()
