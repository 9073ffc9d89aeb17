"""Tests of the glitch generator measures"""

import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "glitchmeas.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import glitch_stim as stim  # noqa: E402
import glitchmeas  # noqa: E402

VDD = 1.2
PS = 1e-12
DELAY = 150 * PS
WIDTHS = {
    "steady": [270 * PS, 420 * PS, 570 * PS, 720 * PS],
    "first": [265 * PS, 415 * PS, 565 * PS, 715 * PS],
    "change": [260 * PS, 410 * PS, 560 * PS, 710 * PS],
}
FIGURES = (
    [f"width{code}_ps" for code in stim.CODES]
    + ["span_ps", "dnl_lsb", "monotonic", "energy_pj"]
    + [f"energy{code}_pj" for code in stim.CODES]
    + [f"first_width{code}_ps" for code in stim.CODES]
    + [f"change_width{code}_ps" for code in stim.CODES]
)


def case_of(offset):
    for case, fall in stim.CASE_FALLS_S.items():
        if fall == offset:
            return case
    return "steady"


def pulse_plan(widths=None):
    """(rise, width) of the start pulse after every falling din edge, by (code, fall)."""
    widths = dict(WIDTHS, **(widths or {}))
    plan = {}
    for code in stim.CODES:
        for offset in stim.DIN_FALLS_S:
            rise = stim.block_start(code) + offset + stim.EDGE_S / 2 + DELAY
            plan[(code, offset)] = (rise, widths[case_of(offset)][code])
    return plan


def start_points(pulses):
    """start as corner points, crossing VDD/2 exactly at each pulse's rise and fall."""
    points = [(0.0, 0.0)]
    for rise, width in sorted(pulses):
        fall = rise + width
        points += [(rise - 5 * PS, 0.0), (rise + 5 * PS, VDD), (fall - 5 * PS, VDD), (fall + 5 * PS, 0.0)]
    return points


def supply_points(currents):
    """Supply current held at currents[code] through each block, stepping in 1 ps."""
    points = []
    for code, current in zip(stim.CODES, currents):
        start = stim.block_start(code)
        points += [(start + PS, current), (start + stim.BLOCK_S, current)]
    return [(0.0, currents[0])] + points


def value_at(points, when):
    if when <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def scaled(signal):
    return [(when, level * VDD) for when, level in stim.waveform(signal)]


def write_run(folder, pulses, currents=(100e-6,) * 4, end=None, drop_column=False, garble=False):
    """A glitch.txt whose signals are piecewise linear between the written samples."""
    end = stim.run_end() if end is None else end
    columns = [start_points(pulses), scaled("din"), scaled("d0"), scaled("d1"),
               [(0.0, VDD)], supply_points(currents), [(0.0, 0.0)]]
    if drop_column:
        columns.pop()
    times = sorted({0.0, end} | {when for points in columns for when, _ in points if 0 <= when <= end})

    rows = []
    for when in times:
        rows.append("".join(f" {when:.12e}  {value_at(points, when):.12e} " for points in columns))
    if garble:
        rows[len(rows) // 2] = rows[len(rows) // 2][:40]
    with open(os.path.join(folder, "glitch.txt"), "w") as handle:
        handle.write("\n".join(rows) + "\n")


def run_script(*arguments):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          env=environment, cwd=ROOT, check=False)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def measure(pulses, **options):
    with tempfile.TemporaryDirectory() as folder:
        write_run(folder, pulses, **options)
        return run_script("glitch", folder)


def measure_figures(test, pulses, **options):
    result = measure(pulses, **options)
    test.assertEqual(result.returncode, 0, result.stderr)
    values = figures(result.stdout)
    test.assertEqual(sorted(values), sorted(FIGURES))
    return values, result.stderr


class TestSchedule(unittest.TestCase):
    def test_code_at_every_measured_fall(self):
        for code in stim.CODES:
            for offset in stim.DIN_FALLS_S:
                when = stim.block_start(code) + offset
                with self.subTest(code=code, fall=offset):
                    self.assertEqual(value_at(stim.waveform("d0"), when), code & 1)
                    self.assertEqual(value_at(stim.waveform("d1"), when), code >> 1)
                    self.assertEqual(value_at(stim.waveform("din"), when), 1)

    def test_code_before_each_block(self):
        for code, before in zip(stim.CODES, (3, 0, 1, 2)):
            when = stim.block_start(code) + stim.CODE_SET_S - PS
            with self.subTest(code=code):
                self.assertEqual(value_at(stim.waveform("d0"), when), before & 1)
                self.assertEqual(value_at(stim.waveform("d1"), when), before >> 1)

    def test_bits_are_raised_while_din_is_low(self):
        for code in stim.CODES:
            start = stim.block_start(code)
            for index, raised in enumerate(stim.BIT_RAISES_S):
                level = value_at(stim.waveform(f"d{index}"), start + (raised + stim.BIT_RESTORE_S) / 2)
                with self.subTest(code=code, bit=index):
                    self.assertEqual(level, 1)
            self.assertEqual(value_at(stim.waveform("din"), start + stim.RAISE_WINDOW_S[0]), 0)
            self.assertEqual(value_at(stim.waveform("din"), start + stim.RAISE_WINDOW_S[1]), 0)


class TestDeck(unittest.TestCase):
    def test_committed_deck_is_fresh(self):
        with open(stim.DECK) as handle:
            committed = handle.read()
        self.assertEqual(committed, stim.deck_text(),
                         "benches/glitch.sp is stale, so run python3 benches/glitch_stim.py")

    def test_deck_runs_once_on_one_thread(self):
        lines = stim.deck_text().splitlines()
        self.assertIn("generated by python3 benches/glitch_stim.py", lines[0])
        self.assertIn("set num_threads=1", lines)
        self.assertEqual(len([line for line in lines if line.startswith("tran ")]), 1)
        self.assertFalse([line for line in lines if line.lower().startswith("meas")])
        self.assertIn("cstart start 0 147f", lines)


class TestWidths(unittest.TestCase):
    def test_known_widths(self):
        values, _ = measure_figures(self, pulse_plan().values())
        for case, prefix in (("steady", ""), ("first", "first_"), ("change", "change_")):
            for code in stim.CODES:
                with self.subTest(case=case, code=code):
                    expected = WIDTHS[case][code] / PS
                    self.assertAlmostEqual(values[f"{prefix}width{code}_ps"], expected, delta=0.01)
        self.assertAlmostEqual(values["span_ps"], 450.0, delta=0.01)
        self.assertEqual(values["dnl_lsb"], 0)
        self.assertEqual(values["monotonic"], 1)

    def test_pulse_after_a_rising_din_edge_is_spurious(self):
        plan = pulse_plan()
        rise_edge = stim.block_start(1) + stim.DIN_RISES_S[1] + stim.EDGE_S / 2 + DELAY
        moved = dict(plan)
        del moved[(1, stim.DIN_FALLS_S[1])]
        for pulses in (list(plan.values()) + [(rise_edge, 300 * PS)],
                       list(moved.values()) + [(rise_edge, 420 * PS)]):
            with self.subTest(count=len(pulses)):
                values, log = measure_figures(self, pulses)
                self.assertEqual(values["monotonic"], 0)
                self.assertAlmostEqual(values["width1_ps"], 420.0, delta=0.01)
                self.assertIn("after a rising din edge", log)

    def test_delay_just_within_and_past_two_ns(self):
        for delay, kept in ((1.99e-9, True), (2.01e-9, False)):
            plan = pulse_plan()
            fall = stim.block_start(2) + stim.CASE_FALLS_S["steady"] + stim.EDGE_S / 2
            plan[(2, stim.CASE_FALLS_S["steady"])] = (fall + delay, 570 * PS)
            with self.subTest(delay=delay):
                values, _ = measure_figures(self, plan.values())
                self.assertEqual(values["monotonic"], 1 if kept else 0)
                self.assertAlmostEqual(values["width2_ps"], 570.0 if kept else 0.0, delta=0.01)


class TestDnl(unittest.TestCase):
    def test_worst_step_in_both_orders(self):
        for widths in ([300, 400, 550, 600], [300, 350, 500, 600]):
            with self.subTest(widths=widths):
                self.assertAlmostEqual(glitchmeas.case_dnl([w * PS for w in widths]), 0.5)

    def test_flat_or_falling_codes_fail(self):
        for widths in ([300, 400, 500, 300], [600, 500, 400, 300]):
            with self.subTest(widths=widths):
                self.assertEqual(glitchmeas.case_dnl([w * PS for w in widths]), glitchmeas.FAILED_DNL)

    def test_just_past_and_within_half_an_lsb(self):
        for third, dnl in ((551, 0.51), (549, 0.49)):
            widths = {"steady": [300 * PS, 400 * PS, third * PS, 600 * PS]}
            with self.subTest(third=third):
                values, _ = measure_figures(self, pulse_plan(widths).values())
                self.assertAlmostEqual(values["dnl_lsb"], dnl, delta=1e-3)
                self.assertEqual(values["monotonic"], 1)

    def test_worst_case_in_both_orders(self):
        bad = [300 * PS, 400 * PS, 551 * PS, 600 * PS]
        good = [300 * PS, 410 * PS, 500 * PS, 600 * PS]
        for case in ("steady", "first", "change"):
            widths = {other: good for other in WIDTHS}
            widths[case] = bad
            with self.subTest(case=case):
                values, _ = measure_figures(self, pulse_plan(widths).values())
                self.assertAlmostEqual(values["dnl_lsb"], 0.51, delta=1e-3)


class TestMonotonic(unittest.TestCase):
    def test_just_failing_and_just_passing(self):
        for third, monotonic in ((400, 0), (399, 0), (401, 1)):
            for case in ("steady", "first", "change"):
                widths = {case: [300 * PS, 400 * PS, third * PS, 600 * PS]}
                with self.subTest(third=third, case=case):
                    values, _ = measure_figures(self, pulse_plan(widths).values())
                    self.assertEqual(values["monotonic"], monotonic)

    def test_pulse_in_a_code_raise_window(self):
        for offset in (89.5e-9, 91.5e-9):
            pulses = list(pulse_plan().values()) + [(stim.block_start(1) + offset, 200 * PS)]
            with self.subTest(offset=offset):
                values, log = measure_figures(self, pulses)
                self.assertEqual(values["monotonic"], 0)
                self.assertEqual(values["dnl_lsb"], 0)
                self.assertAlmostEqual(values["width1_ps"], 420.0, delta=0.01)
                self.assertIn("in a code-raise window", log)

    def test_two_pulses_after_one_fall(self):
        fall = stim.block_start(3) + stim.DIN_FALLS_S[1] + stim.EDGE_S / 2
        pulses = list(pulse_plan().values()) + [(fall + 1.5e-9, 100 * PS)]
        values, log = measure_figures(self, pulses)
        self.assertEqual(values["monotonic"], 0)
        self.assertIn("2 start pulses after din falls", log)


class TestMissingPulse(unittest.TestCase):
    def test_missing_pulse_prints_failing_figures(self):
        for key, width in (((2, stim.CASE_FALLS_S["steady"]), "width2_ps"),
                           ((0, stim.CASE_FALLS_S["change"]), "change_width0_ps"),
                           ((1, stim.DIN_FALLS_S[1]), None)):
            plan = pulse_plan()
            del plan[key]
            with self.subTest(missing=key):
                values, log = measure_figures(self, plan.values())
                self.assertEqual(values["monotonic"], 0)
                self.assertEqual(values["dnl_lsb"], 9.99)
                self.assertIn("0 start pulses after din falls", log)
                if width:
                    self.assertEqual(values[width], 0)

    def test_no_pulse_at_all(self):
        values, _ = measure_figures(self, [])
        self.assertEqual(values["monotonic"], 0)
        self.assertEqual(values["dnl_lsb"], 9.99)
        self.assertEqual(values["span_ps"], 0)
        self.assertGreater(values["energy_pj"], 0)


class TestEnergy(unittest.TestCase):
    def test_largest_code_in_both_orders(self):
        for currents in ((100e-6, 300e-6, 200e-6, 150e-6), (150e-6, 200e-6, 100e-6, 300e-6)):
            with self.subTest(currents=currents):
                values, _ = measure_figures(self, pulse_plan().values(), currents=currents)
                window = stim.ENERGY_WINDOW_S[1] - stim.ENERGY_WINDOW_S[0]
                for code, current in zip(stim.CODES, currents):
                    expected = VDD * current * window / stim.ENERGY_PULSES / 1e-12
                    self.assertAlmostEqual(values[f"energy{code}_pj"], expected, delta=1e-4)
                self.assertAlmostEqual(values["energy_pj"], VDD * 300e-6 * window / 2 / 1e-12, delta=1e-4)

    def test_agrees_with_an_ideal_capacitor_in_ngspice(self):
        capacitance, resistance = 1e-12, 10e3
        lines = ["ideal capacitor charged from vdd while din is low", ".param vdd=1.2",
                 "vdd vdd 0 {vdd}", "vstart start 0 0"]
        for signal in ("din", "d0", "d1"):
            lines += stim.pwl_lines(f"v{signal}", signal, stim.waveform(signal))
        lines += [
            f"rdin din 0 {resistance}",
            "scharge vdd top 0 din charge",
            "sdischarge top 0 din 0 discharge",
            ".model charge sw vt=-0.6 vh=0 ron=100 roff=1e12",
            ".model discharge sw vt=0.6 vh=0 ron=100 roff=1e12",
            f"cload top 0 {capacitance}",
            ".control", "set num_threads=1", "tran 10p 372n 0 10p",
            "let supply = -i(vdd)", "let din_current = -i(vdin)",
            "wrdata glitch.txt v(start) v(din) v(d0) v(d1) v(vdd) supply din_current",
            ".endc", ".end",
        ]

        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "energy.sp"), "w") as handle:
                handle.write("\n".join(lines) + "\n")
            print("\nrunning ngspice on the ideal capacitor", file=sys.stderr)
            run = subprocess.run(["ngspice", "-b", "energy.sp"], cwd=folder, capture_output=True,
                                 text=True, check=False)
            self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
            result = run_script("glitch", folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)

        # Add the din resistor's energy, v^2/R over each linear piece of din
        first, last = stim.ENERGY_WINDOW_S
        din = [(t, v * VDD) for t, v in stim.waveform("din")]
        din_energy = 0.0
        for (t0, v0), (t1, v1) in zip(din, din[1:]):
            start, stop = max(t0, first), min(t1, last)
            if stop > start:
                a, b = value_at(din, start), value_at(din, stop)
                din_energy += (stop - start) * (a * a + a * b + b * b) / 3 / resistance
        expected = capacitance * VDD ** 2 + din_energy / stim.ENERGY_PULSES
        print(f"energy {values['energy_pj']:.4f} pJ, C*VDD^2 and din {expected / 1e-12:.4f} pJ",
              file=sys.stderr)
        for code in stim.CODES:
            self.assertAlmostEqual(values[f"energy{code}_pj"] * 1e-12 / expected, 1.0, delta=2e-3)


class TestBadInput(unittest.TestCase):
    def assert_fails(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout), {})
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        return result.stderr

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails(run_script("glitch", folder))

    def test_garbled_row(self):
        self.assert_fails(measure(pulse_plan().values(), garble=True))

    def test_missing_column(self):
        self.assertIn("expected 7 signals", self.assert_fails(measure(pulse_plan().values(), drop_column=True)))

    def test_short_run(self):
        for end in (stim.run_end() - 0.5e-9, stim.run_end() - 20e-9):
            with self.subTest(end=end):
                self.assertIn("ends at", self.assert_fails(measure(pulse_plan().values(), end=end)))

    def test_din_off_the_schedule(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, pulse_plan().values())
            path = os.path.join(folder, "glitch.txt")
            with open(path) as handle:
                rows = handle.read().splitlines()
            shifted = []
            for row in rows:
                fields = row.split()
                if 2e-9 <= float(fields[0]) <= 3e-9:
                    fields[3] = f"{VDD:.12e}"
                shifted.append(" ".join(fields))
            with open(path, "w") as handle:
                handle.write("\n".join(shifted) + "\n")
            self.assertIn("din has", self.assert_fails(run_script("glitch", folder)))

    def test_no_folder(self):
        self.assert_fails(run_script("glitch"))


if __name__ == "__main__":
    unittest.main()
