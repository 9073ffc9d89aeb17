"""Tests of the cal-mode frequency on the extracted top"""

import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import top_f0  # noqa: E402


def printed(f0="5.0e+00", low="1.0e-03", high="1.199e+00"):
    return f"f0_ghz = {f0}\nlow = {low}\nhigh = {high}\n"


class Reading(unittest.TestCase):
    def test_full_swing_gives_f0(self):
        print("reading a rail-to-rail run")
        self.assertAlmostEqual(top_f0.f0_from(printed()), 5.0)

    def test_swing_just_inside_and_just_past_each_limit(self):
        print("reading swings at the 0.2 and 0.8 VDD limits")
        self.assertAlmostEqual(top_f0.f0_from(printed(low="0.2399", high="0.9601")), 5.0)
        with self.assertRaises(ValueError):
            top_f0.f0_from(printed(low="0.2401"))
        with self.assertRaises(ValueError):
            top_f0.f0_from(printed(high="0.9599"))

    def test_missing_or_garbled_print_fails(self):
        print("reading runs that printed too little or nonsense")
        for text in ("", printed().replace("f0_ghz", "fo_ghz"), printed(f0="abc"), "f0_ghz = \n"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                top_f0.f0_from(text)


@unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
class Simulation(unittest.TestCase):
    """A sine of known frequency in place of the ring, through the whole script."""

    def run_case(self, case, extra):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        arguments = [str(CASES / case), "--corner", "tt", "--folder", folder] + extra
        from io import StringIO
        from contextlib import redirect_stdout
        output = StringIO()
        with redirect_stdout(output):
            status = top_f0.main(arguments)
        return status, output.getvalue()

    def test_sine_on_the_top_reads_its_frequency(self):
        print("running a 5 GHz sine on the top's mon")
        status, text = self.run_case("top_f0_sine.spice", [])
        self.assertEqual(status, 0, text)
        value = float(text.split("f0_uwb_pg_tt_ghz = ")[1].split()[0])
        self.assertAlmostEqual(value, 5.0, delta=0.005)

    def test_sine_on_the_ring_reads_its_frequency(self):
        print("running a 3 GHz sine on the ring's mon port")
        status, text = self.run_case("top_f0_ring_sine.spice", ["--ring", "--window", "2e-9", "--cycles", "6"])
        self.assertEqual(status, 0, text)
        value = float(text.split("f0_pg_ring_tt_ghz = ")[1].split()[0])
        self.assertAlmostEqual(value, 3.0, delta=0.003)

    def test_missing_netlist_fails(self):
        print("running on a netlist that is not there")
        status, _ = self.run_case("no_such_top.spice", [])
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
