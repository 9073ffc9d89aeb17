"""Ring study sweep tests"""

import math
import tempfile
import unittest
from pathlib import Path

import sweep

CELL = """* test cell
.subckt pg_ring start vctrl mon vdd vss
xp1 n1 mon vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn1 n1 mon vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp2 n2 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2 n2 n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends pg_ring
"""


def corner(f0_first=7.0, f0_last=4.0, growth=50.0, current=0.1):
    steps = len(sweep.STEPS)
    frequencies = [f0_first + (f0_last - f0_first) * k / (steps - 1) for k in range(steps)]
    return {
        "f0_ghz": frequencies,
        "monotonic": sweep.monotonic(frequencies),
        "startup_growth": [growth] * steps,
        "startup": int(growth >= sweep.STARTUP_GROWTH),
        "stop_current_ua": current,
    }


def passing():
    return {"tt": corner(), "ss": corner(6.7, 2.5), "ff": corner(9.9, 4.0)}


def kicked(growth, offset=0.01, equilibrium=0.6, period=100e-12):
    """A ring node kicked by offset at KICK_END whose swing grows linearly to growth times."""
    times, values, step = [0.0], [equilibrium], 1e-12
    time = step
    while time <= sweep.KICK_END + sweep.STARTUP_SPAN + 50e-12:
        if time < sweep.KICK_END:
            level = equilibrium + offset * time / sweep.KICK_END
        else:
            fraction = (time - sweep.KICK_END) / sweep.STARTUP_SPAN
            amplitude = offset * (1 + (growth - 1) * min(fraction, 1.0))
            level = equilibrium + amplitude * math.cos(2 * math.pi * (time - sweep.KICK_END) / period)
        times.append(time)
        values.append(level)
        time += step
    return times, values


class Monotonic(unittest.TestCase):
    def test_falling(self):
        self.assertEqual(sweep.monotonic([7.0, 6.0, 5.0]), 1)

    def test_flat_step(self):
        self.assertEqual(sweep.monotonic([7.0, 6.0, 6.0]), 0)

    def test_rising_step_either_place(self):
        self.assertEqual(sweep.monotonic([6.0, 7.0, 5.0]), 0)
        self.assertEqual(sweep.monotonic([7.0, 5.0, 6.0]), 0)

    def test_dead_step(self):
        self.assertEqual(sweep.monotonic([7.0, 6.0, 0.0]), 0)
        self.assertEqual(sweep.monotonic([0.0, 6.0, 5.0]), 0)

    def test_empty_fails(self):
        with self.assertRaises(sweep.StudyError):
            sweep.monotonic([])


class StartupGrowth(unittest.TestCase):
    def test_just_past_tenfold(self):
        self.assertGreaterEqual(sweep.startup_growth(*kicked(10.1)), sweep.STARTUP_GROWTH)
        self.assertLess(sweep.startup_growth(*kicked(9.9)), sweep.STARTUP_GROWTH)

    def test_decaying_kick(self):
        self.assertLess(sweep.startup_growth(*kicked(0.2)), 1.0)

    def test_kick_far_from_10_mv_fails(self):
        with self.assertRaises(sweep.StudyError):
            sweep.startup_growth(*kicked(20.0, offset=0.001))
        with self.assertRaises(sweep.StudyError):
            sweep.startup_growth(*kicked(20.0, offset=0.05))

    def test_short_waveform_fails(self):
        times, values = kicked(20.0)
        with self.assertRaises(sweep.StudyError):
            sweep.startup_growth(times[:500], values[:500])


class Gates(unittest.TestCase):
    def test_all_pass(self):
        gates = sweep.judge(passing())
        self.assertTrue(all(passed for _, passed in gates.values()))

    def test_ss_top_just_past(self):
        results = passing()
        results["ss"] = corner(6.59, 2.5)
        self.assertEqual(sweep.judge(results)["f0_ss_vctrl0_ghz"][1], 0)
        results["ss"] = corner(6.61, 2.5)
        self.assertEqual(sweep.judge(results)["f0_ss_vctrl0_ghz"][1], 1)

    def test_ff_bottom_just_past(self):
        results = passing()
        results["ff"] = corner(9.9, 4.31)
        self.assertEqual(sweep.judge(results)["f0_ff_vdd_ghz"][1], 0)
        results["ff"] = corner(9.9, 4.29)
        self.assertEqual(sweep.judge(results)["f0_ff_vdd_ghz"][1], 1)

    def test_dead_ff_bottom_fails(self):
        results = passing()
        results["ff"]["f0_ghz"][-1] = 0.0
        self.assertEqual(sweep.judge(results)["f0_ff_vdd_ghz"][1], 0)

    def test_stop_current_worst_in_both_orders(self):
        for currents in ((0.1, 30.0), (30.0, 0.1)):
            results = passing()
            results["tt"]["stop_current_ua"], results["ff"]["stop_current_ua"] = currents
            self.assertEqual(sweep.judge(results)["stop_current_ua"], (30.0, 0))

    def test_stop_current_just_past(self):
        results = passing()
        results["ff"]["stop_current_ua"] = 25.1
        self.assertEqual(sweep.judge(results)["stop_current_ua"][1], 0)
        results["ff"]["stop_current_ua"] = 24.9
        self.assertEqual(sweep.judge(results)["stop_current_ua"][1], 1)

    def test_startup_least_in_both_orders(self):
        for growths in ((9.0, 40.0), (40.0, 9.0)):
            results = passing()
            results["ss"] = corner(6.7, 2.5, growth=growths[0])
            results["ff"] = corner(9.9, 4.0, growth=growths[1])
            self.assertEqual(sweep.judge(results)["startup_growth"], (9.0, 0))

    def test_one_corner_not_monotonic(self):
        results = passing()
        results["tt"]["monotonic"] = 0
        self.assertEqual(sweep.judge(results)["monotonic"], (0, 0))

    def test_missing_corner_fails(self):
        results = passing()
        del results["tt"]
        with self.assertRaises(sweep.StudyError):
            sweep.judge(results)


class Inputs(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        path = folder / "cell.spice"
        path.write_text(text)
        return path

    def test_good_cell(self):
        self.assertIn("pg_ring", sweep.read_candidate(self.write(CELL)))

    def test_missing_cell_fails(self):
        with self.assertRaises(sweep.StudyError):
            sweep.read_candidate(Path(tempfile.mkdtemp()) / "absent.spice")

    def test_wrong_port_list_fails(self):
        with self.assertRaises(sweep.StudyError):
            sweep.read_candidate(self.write(CELL.replace("start vctrl mon", "start mon vctrl")))

    def test_missing_ring_node_fails(self):
        with self.assertRaises(sweep.StudyError):
            sweep.read_candidate(self.write(CELL.replace("n2", "x2")))

    def test_ideal_element_fails(self):
        with self.assertRaises(sweep.StudyError):
            sweep.read_candidate(self.write(CELL.replace(".ends", "c1 n1 vss 2f\n.ends")))

    def test_log(self):
        lines = [f"study stop_current {step} 1.5e-9" for step in sweep.STEPS] + ["study done"]
        currents = sweep.parse_log("\n".join(lines))
        self.assertEqual(len(currents), len(sweep.STEPS))

    def test_log_missing_step_fails(self):
        lines = [f"study stop_current {step} 1.5e-9" for step in sweep.STEPS[1:]] + ["study done"]
        with self.assertRaises(sweep.StudyError):
            sweep.parse_log("\n".join(lines))

    def test_log_garbled_fails(self):
        lines = [f"study stop_current {step} 1.5e-9" for step in sweep.STEPS] + ["study done"]
        lines[3] = "study stop_current 03 one"
        with self.assertRaises(sweep.StudyError):
            sweep.parse_log("\n".join(lines))

    def test_log_unfinished_or_error_fails(self):
        lines = [f"study stop_current {step} 1.5e-9" for step in sweep.STEPS]
        with self.assertRaises(sweep.StudyError):
            sweep.parse_log("\n".join(lines))
        with self.assertRaises(sweep.StudyError):
            sweep.parse_log("\n".join(lines + ["Error: no such vector", "study done"]))


if __name__ == "__main__":
    unittest.main()
