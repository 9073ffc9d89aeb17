"""Ring study sweep tests"""

import contextlib
import io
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
        "swing_low_v": 0.05,
        "swing_high_v": 1.15,
    }


def passing():
    return {"tt": corner(), "ss": corner(6.7, 2.5), "ff": corner(9.9, 4.0)}


def wired(f0=6.2, wiring=None):
    return {"wiring_ff": wiring or {"n1": 37.0, "n2": 28.0, "mon": 27.0}, "f0_ghz": f0}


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
        gates = sweep.judge(passing(), wired())
        self.assertTrue(all(passed for _, passed in gates.values()))

    def test_ss_top_just_past(self):
        results = passing()
        results["ss"] = corner(6.59, 2.5)
        self.assertEqual(sweep.judge(results, wired())["f0_ss_vctrl0_ghz"][1], 0)
        results["ss"] = corner(6.61, 2.5)
        self.assertEqual(sweep.judge(results, wired())["f0_ss_vctrl0_ghz"][1], 1)

    def test_ff_bottom_just_past(self):
        results = passing()
        results["ff"] = corner(9.9, 4.31)
        self.assertEqual(sweep.judge(results, wired())["f0_ff_vdd_ghz"][1], 0)
        results["ff"] = corner(9.9, 4.29)
        self.assertEqual(sweep.judge(results, wired())["f0_ff_vdd_ghz"][1], 1)

    def test_dead_ff_bottom_fails(self):
        results = passing()
        results["ff"]["f0_ghz"][-1] = 0.0
        self.assertEqual(sweep.judge(results, wired())["f0_ff_vdd_ghz"][1], 0)

    def test_stop_current_worst_in_both_orders(self):
        for currents in ((0.1, 30.0), (30.0, 0.1)):
            results = passing()
            results["tt"]["stop_current_ua"], results["ff"]["stop_current_ua"] = currents
            self.assertEqual(sweep.judge(results, wired())["stop_current_ua"], (30.0, 0))

    def test_stop_current_just_past(self):
        results = passing()
        results["ff"]["stop_current_ua"] = 25.1
        self.assertEqual(sweep.judge(results, wired())["stop_current_ua"][1], 0)
        results["ff"]["stop_current_ua"] = 24.9
        self.assertEqual(sweep.judge(results, wired())["stop_current_ua"][1], 1)

    def test_startup_least_in_both_orders(self):
        for growths in ((9.0, 40.0), (40.0, 9.0)):
            results = passing()
            results["ss"] = corner(6.7, 2.5, growth=growths[0])
            results["ff"] = corner(9.9, 4.0, growth=growths[1])
            self.assertEqual(sweep.judge(results, wired())["startup_growth"], (9.0, 0))

    def test_one_corner_not_monotonic(self):
        results = passing()
        results["tt"]["monotonic"] = 0
        self.assertEqual(sweep.judge(results, wired())["monotonic"], (0, 0))

    def test_missing_corner_fails(self):
        results = passing()
        del results["tt"]
        with self.assertRaises(sweep.StudyError):
            sweep.judge(results, wired())


class WiredGate(unittest.TestCase):
    def test_just_inside_and_just_past(self):
        for f0, passed in ((6.01, 1), (6.0, 1), (5.99, 0)):
            with self.subTest(f0=f0):
                self.assertEqual(sweep.judge(passing(), wired(f0))["f0_ss_wired_ghz"], (f0, passed))

    def test_plain_and_wired_figures_in_both_orders(self):
        for plain, wired_f0 in ((6.7, 5.9), (5.9, 6.7)):
            with self.subTest(plain=plain, wired=wired_f0):
                results = passing()
                results["ss"] = corner(plain, 2.5)
                gates = sweep.judge(results, wired(wired_f0))
                self.assertEqual(gates["f0_ss_vctrl0_ghz"], (plain, int(plain >= 6.6)))
                self.assertEqual(gates["f0_ss_wired_ghz"], (wired_f0, int(wired_f0 >= 6.0)))

    def test_dead_wired_ring_fails(self):
        self.assertEqual(sweep.judge(passing(), wired(0.0))["f0_ss_wired_ghz"], (0.0, 0))

    def test_missing_wired_run_fails(self):
        for missing in (None, {}, {"wiring_ff": {"n1": 15.0, "n2": 15.0, "mon": 15.0}}):
            with self.subTest(missing=missing), self.assertRaises(sweep.StudyError):
                sweep.judge(passing(), missing)

    def test_wiring_below_the_floor_fails(self):
        for node in sweep.WIRED_NODES:
            wiring = {"n1": 15.0, "n2": 15.0, "mon": 15.0}
            wiring[node] = 14.9
            with self.subTest(node=node), self.assertRaises(sweep.StudyError):
                sweep.judge(passing(), wired(6.2, wiring))


class Wiring(unittest.TestCase):
    def test_good_values(self):
        expected = {"n1": 37.0, "n2": 28.0, "mon": 27.0}
        for text in ("n1=37f,n2=28f,mon=27f", "n1=37,n2=28,mon=27", "mon=27F, n2 = 28 ,n1=37.0f"):
            with self.subTest(text=text):
                self.assertEqual(sweep.parse_wiring(text), expected)
        self.assertEqual(sweep.parse_wiring("n1=0.5,n2=.5f,mon=0")["n2"], 0.5)

    def test_missing_node_fails(self):
        for text in ("n1=37f,n2=28f", "n1=37f", "n2=28,mon=27"):
            with self.subTest(text=text), self.assertRaises(sweep.StudyError):
                sweep.parse_wiring(text)

    def test_garbled_value_fails(self):
        for text in ("n1=37f,n2=abc,mon=27f", "n1=37ff,n2=28,mon=27", "n1=1e3,n2=28,mon=27",
                     "n1=,n2=28,mon=27", "n1:37,n2=28,mon=27", "n1=37,n2=28,mon=27,",
                     "n1=37,n3=28,mon=27", "n1=37,n1=38,n2=28,mon=27", "n1=nan,n2=28,mon=27",
                     "n1=inf,n2=28,mon=27", "n1=37 f,n2=28,mon=27", ""):
            with self.subTest(text=text), self.assertRaises(sweep.StudyError):
                sweep.parse_wiring(text)

    def test_negative_value_fails(self):
        for text in ("n1=-37f,n2=28,mon=27", "n1=37,n2=28,mon=-0.1"):
            with self.subTest(text=text), self.assertRaisesRegex(sweep.StudyError, "negative"):
                sweep.parse_wiring(text)

    def test_bad_option_stops_before_any_run(self):
        for text in ("n1=-37f,n2=28,mon=27", "n1=37,n2=28"):
            with self.subTest(text=text), contextlib.redirect_stderr(io.StringIO()) as errors:
                with self.assertRaises(SystemExit) as stop:
                    sweep.main(["absent.spice", "--wiring", text])
                self.assertEqual(stop.exception.code, 2)
                self.assertIn("--wiring", errors.getvalue())

    def test_floor(self):
        floored = sweep.floored_wiring({"n1": 37.0, "n2": 14.9, "mon": 15.1})
        self.assertEqual(floored, {"n1": 37.0, "n2": 15.0, "mon": 15.1})
        self.assertEqual(sweep.floored_wiring({"n1": 0.0, "n2": 15.0, "mon": 2.0}),
                         {"n1": 15.0, "n2": 15.0, "mon": 15.0})

    def test_floor_without_option(self):
        self.assertEqual(sweep.floored_wiring(None), {node: 15.0 for node in sweep.WIRED_NODES})


class Deck(unittest.TestCase):
    TEMPLATE = (Path(sweep.__file__).resolve().parent / "deck.sp").read_text()
    CANDIDATE = Path("cell.spice")

    def test_default_wiring(self):
        text = sweep.deck_text(self.TEMPLATE, self.CANDIDATE, "tt")
        for line in ("cw1 xdut.n1 0 2f", "cw2 xdut.n2 0 2f", "cw3 mon 0 2f"):
            self.assertIn(line + "\n", text)
        self.assertNotIn("@", text.replace("@vst[", "").replace("@ikick[", ""))

    def test_wired_run(self):
        wiring = sweep.floored_wiring({"n1": 37.0, "n2": 28.5, "mon": 10.0})
        text = sweep.deck_text(self.TEMPLATE, self.CANDIDATE, "ss", wiring, sweep.WIRED_STEPS)
        for line in ("cw1 xdut.n1 0 37f", "cw2 xdut.n2 0 28.5f", "cw3 mon 0 15f",
                     ".lib cornerMOSlv.lib mos_ss", "foreach step 00"):
            self.assertIn(line + "\n", text)

    def test_written_deck(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        folder = Path(scratch.name) / "ss_wired"
        sweep.write_deck(self.TEMPLATE, self.CANDIDATE, "ss", folder, sweep.floored_wiring(None))
        self.assertIn("cw3 mon 0 15f\n", (folder / "deck.sp").read_text())

    def test_unfilled_parameter_fails(self):
        template = self.TEMPLATE.replace("cw3 mon 0 @CW_MON@", "cw3 mon 0 @CW_MON@\ncw4 vv 0 @CW_VV@")
        with self.assertRaises(sweep.StudyError):
            sweep.deck_text(template, self.CANDIDATE, "ss")


class WiredRun(unittest.TestCase):
    LOG = "study stop_current 00 1.5e-9\nstudy done\n"

    def folder_with_sine(self, frequency):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        folder = Path(scratch.name)
        lines = []
        for index in range(6001):
            time = index * 1e-12
            level = 0.6 + 0.55 * math.sin(2 * math.pi * frequency * time)
            lines.append(f" {time:.8e}  {level:.8e} ")
        (folder / "sweep_00").write_text("\n".join(lines) + "\n")
        return folder

    def test_measures_f0(self):
        folder = self.folder_with_sine(6.2e9)
        result = sweep.measure_wired(folder, self.LOG, {"n1": 37.0, "n2": 28.0, "mon": 27.0})
        self.assertAlmostEqual(result["f0_ghz"], 6.2, delta=0.01)
        self.assertEqual(result["wiring_ff"], {"n1": 37.0, "n2": 28.0, "mon": 27.0})

    def test_unfinished_log_or_missing_wave_fails(self):
        folder = self.folder_with_sine(6.2e9)
        with self.assertRaises(sweep.StudyError):
            sweep.measure_wired(folder, "study stop_current 00 1.5e-9\n", sweep.floored_wiring())
        (folder / "sweep_00").unlink()
        with self.assertRaises(sweep.StudyError):
            sweep.measure_wired(folder, self.LOG, sweep.floored_wiring())

    def test_report_prints_the_wiring(self):
        results = passing()
        run = wired(5.95)
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            sweep.report("cell", results, run, sweep.judge(results, run))
        text = output.getvalue()
        self.assertIn("ss wired (n1 37 fF, n2 28 fF, mon 27 fF) f0 GHz at vctrl 0: 5.950", text)
        self.assertIn("gate f0_ss_wired_ghz = 5.95 FAIL", text)
        self.assertIn("gate f0_ss_vctrl0_ghz = 6.7 pass", text)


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
