"""Tests of the wiring count and the ring cost tool"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
WIRING = ROOT / "scripts" / "wiring.py"
RING_COST = ROOT / "scripts" / "ring_cost.py"
SMALL = CASES / "wiring_small.spice"
sys.path.insert(0, str(ROOT / "scripts"))

import ring_cost  # noqa: E402
import wiring  # noqa: E402

FEMTO = 1e-15

# Sums of wiring_small.spice, one term for each capacitor that counts, in fF
SMALL_WIRING_FF = {
    "n1": 2 + 10,            # Cw1 to n2, Cw2 to vss, not Cw0 inside n1
    "n2": 2 + 4.5 + 3,       # Cw1 to n1, Cw3 to vss, Cw6 to mon
    "mon": 0.25 + 1.5 + 3,   # Cw4 to the anonymous net, Cw5 to vdd, Cw6, not Cw8 inside mon
    "vss": 10 + 4.5 + 100,
    "vdd": 1.5 + 100,
    "net_36_47_32_77": 0.25,
    "vctrl": 0,
}
SMALL_TOTAL_FF = 5 + 2 + 10 + 4.5 + 0.25 + 1.5 + 3 + 100 + 7 + 1


def run(script, *arguments, environment=None):
    return subprocess.run([sys.executable, str(script), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


class ValueTest(unittest.TestCase):
    def test_units(self):
        cases = [("2.5e-15", "c", 2.5e-15), ("2.5f", "c", 2.5e-15), ("2.5fF", "c", 2.5e-15),
                 ("0.0025p", "c", 2.5e-15), ("2500a", "c", 2.5e-15), ("2.5E-15", "c", 2.5e-15),
                 ("0", "c", 0.0), ("12.5", "r", 12.5), ("0.2k", "r", 200.0), ("1meg", "r", 1e6),
                 ("1MEG", "r", 1e6), ("1m", "r", 1e-3), ("1M", "r", 1e-3), ("3u", "r", 3e-6),
                 ("4.5e1", "r", 45.0), ("1kohm", "r", 1e3), (".5", "r", 0.5)]
        for text, kind, expected in cases:
            with self.subTest(text=text):
                self.assertAlmostEqual(wiring.parse_value(text, kind), expected, delta=expected * 1e-12)

    def test_refused(self):
        for text, kind in [("abc", "c"), ("1e", "c"), ("4x5f", "c"), ("nan", "c"), ("inf", "c"),
                           ("1e999", "c"), ("{cw}", "c"), ("1fff", "c"), ("1ohm", "c"),
                           ("1fF", "r"), ("", "r"), ("1.2.3", "r")]:
            with self.subTest(text=text), self.assertRaisesRegex(ValueError, "not a number"):
                wiring.parse_value(text, kind)

    def test_negative(self):
        for text in ("-4.5f", "-1e-15", "-0.1"):
            with self.subTest(text=text), self.assertRaisesRegex(ValueError, "negative"):
                wiring.parse_value(text, "c")


class NetWiringTest(unittest.TestCase):
    def test_small_sums(self):
        print("  counting wiring_small.spice", flush=True)
        netlist = wiring.read_netlist(str(SMALL))
        found = wiring.net_wiring(netlist, list(SMALL_WIRING_FF))
        for net, expected in SMALL_WIRING_FF.items():
            with self.subTest(net=net):
                self.assertAlmostEqual(found[net] / FEMTO, expected, places=9)
        self.assertAlmostEqual(wiring.total_wiring(netlist) / FEMTO, SMALL_TOTAL_FF, places=9)

    def test_same_net_not_counted(self):
        netlist = wiring.read_netlist(str(SMALL))
        inside = [card.name for card in netlist.wiring("cw")
                  if wiring.net_of(card.nodes[0]) == wiring.net_of(card.nodes[1])]
        self.assertEqual(inside, ["Cw0", "Cw8", "Cw9"])
        self.assertAlmostEqual(wiring.net_wiring(netlist, ["n1"])["n1"] / FEMTO, 12, places=9)

    def test_between_nets_counted_on_both(self):
        netlist = wiring.read_netlist(str(SMALL))
        without = [card for card in netlist.cards if card.name != "Cw1"]
        stripped = wiring.Netlist(netlist.path, netlist.lines, without, netlist.subckt, netlist.ports)
        full, less = wiring.net_wiring(netlist), wiring.net_wiring(stripped)
        self.assertAlmostEqual((full["n1"] - less["n1"]) / FEMTO, 2, places=9)
        self.assertAlmostEqual((full["n2"] - less["n2"]) / FEMTO, 2, places=9)
        self.assertAlmostEqual(full["mon"], less["mon"])

    def test_continuation(self):
        netlist = wiring.read_netlist(str(SMALL))
        cards = {card.name: card for card in netlist.cards}
        self.assertEqual(cards["Cw6"].nodes, ("mon__label1xn0", "n2__a_3_4t1"))
        self.assertAlmostEqual(cards["Cw6"].value / FEMTO, 3, places=9)
        self.assertEqual(cards["Rw3"].nodes, ("n2__a_3_4n0", "n2__a_3_4t1"))
        self.assertEqual(cards["Rw3"].value, 45.0)

    def test_net_of_pieces(self):
        self.assertEqual(wiring.net_of("mon__label1xn0"), "mon")
        self.assertEqual(wiring.net_of("n1__a_5610_9852t15"), "n1")
        self.assertEqual(wiring.net_of("net_36_47_32_77__a_7294_6954t0"), "net_36_47_32_77")
        self.assertEqual(wiring.net_of("vss"), "vss")

    def test_missing_net(self):
        netlist = wiring.read_netlist(str(SMALL))
        with self.assertRaisesRegex(wiring.WiringError, "no net n4"):
            wiring.net_wiring(netlist, ["n1", "n4"])

    def test_faulty_files(self):
        cases = [("wiring_absent.spice", "No such file"),
                 ("wiring_short_cw.spice", r":13: unparsed Cw3 line"),
                 ("wiring_bad_value.spice", r":13: Cw3 value '4x5f' is not a number"),
                 ("wiring_negative.spice", r":13: Cw3 value '-4.5f' is negative"),
                 ("wiring_long_rw.spice", r":24: unparsed Rw2 line"),
                 ("wiring_no_subckt.spice", "no .subckt line"),
                 ("wiring_no_ends.spice", "no .ends line")]
        for name, message in cases:
            with self.subTest(name=name), self.assertRaisesRegex(wiring.WiringError, message):
                wiring.read_netlist(str(CASES / name))

    def test_unknown_capacitor(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "other.spice"
            path.write_text(SMALL.read_text().replace("Cw7 vdd vss 100f", "C7 vdd vss 100f"))
            with self.assertRaisesRegex(wiring.WiringError, "C7 is neither"):
                wiring.read_netlist(str(path))


class WiringCommandTest(unittest.TestCase):
    def test_default_nets(self):
        print("  running wiring.py on wiring_small.spice", flush=True)
        done = run(WIRING, SMALL)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines(), [
            "wiring_n1_ff = 12.000",
            "wiring_n2_ff = 9.500",
            "wiring_mon_ff = 4.750",
            "wiring_total_ff = 134.250",
        ])

    def test_named_nets(self):
        done = run(WIRING, SMALL, "--nets", "vss,n1")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines()[:2], ["wiring_vss_ff = 114.500", "wiring_n1_ff = 12.000"])

    def test_failures(self):
        cases = [([CASES / "wiring_absent.spice"], "No such file"),
                 ([CASES / "wiring_short_cw.spice"], "unparsed Cw3 line"),
                 ([CASES / "wiring_negative.spice"], "negative"),
                 ([CASES / "wiring_no_subckt.spice"], "no .subckt"),
                 ([SMALL, "--nets", "n1,n4"], "no net n4"),
                 ([SMALL, "--nets", "n1,,n2"], "empty net name")]
        for arguments, message in cases:
            with self.subTest(arguments=arguments):
                done = run(WIRING, *arguments)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(done.stdout, "")
                self.assertEqual(len(done.stderr.strip().splitlines()), 1, done.stderr)
                self.assertIn(message, done.stderr)

    def test_copies_line_by_line(self):
        print("  writing both copies of wiring_small.spice", flush=True)
        source = SMALL.read_text().splitlines()
        shorted_lines = {
            "Rw0 n1 n1__a_1_2n0 12.5": "Rw0 n1 n1__a_1_2n0 1e-3",
            "Rw1 n1__a_1_2n0 n1__a_1_2t0 0.2k": "Rw1 n1__a_1_2n0 n1__a_1_2t0 1e-3",
            "Rw2 n2 n2__a_3_4n0 30": "Rw2 n2 n2__a_3_4n0 1e-3",
            "Rw3 n2__a_3_4n0": "Rw3 n2__a_3_4n0 n2__a_3_4t1 1e-3",
            "+ n2__a_3_4t1 4.5e1": None,
            "Rw4 mon mon__label1xn0 1.25": "Rw4 mon mon__label1xn0 1e-3",
            "Rw5 mon__label1xn0 mon__label1xt1 8.5": "Rw5 mon__label1xn0 mon__label1xt1 1e-3",
        }
        dropped_lines = {line for line in source if line.startswith("Cw")} | {"+ 3f"}
        self.assertEqual(len(dropped_lines), 11)

        expected_shorted = [shorted_lines.get(line, line) for line in source]
        expected_shorted = [line for line in expected_shorted if line is not None]
        expected_uncapped = [line for line in source if line not in dropped_lines]

        with tempfile.TemporaryDirectory() as folder:
            shorted, uncapped = Path(folder) / "shorted.spice", Path(folder) / "uncapped.spice"
            done = run(WIRING, SMALL, "--short-resistors", shorted, "--drop-capacitors", uncapped)
            self.assertEqual(done.returncode, 0, done.stderr)
            shorted_text, uncapped_text = shorted.read_text().splitlines(), uncapped.read_text().splitlines()

            generated = r"^\* generated by scripts/wiring\.py from .*wiring_small\.spice, "
            self.assertRegex(shorted_text[0], generated + "every Rw set to 1e-3 ohm$")
            self.assertRegex(uncapped_text[0], generated + "every Cw removed$")
            self.assertEqual(len(shorted_text) - 1, len(expected_shorted))
            for number, (written, expected) in enumerate(zip(shorted_text[1:], expected_shorted), 2):
                self.assertEqual(written, expected, f"shorted copy, line {number}")
            self.assertEqual(len(uncapped_text) - 1, len(expected_uncapped))
            for number, (written, expected) in enumerate(zip(uncapped_text[1:], expected_uncapped), 2):
                self.assertEqual(written, expected, f"uncapped copy, line {number}")

            # Read both copies back
            again = wiring.read_netlist(str(shorted))
            self.assertEqual({card.value for card in again.wiring("rw")}, {1e-3})
            self.assertAlmostEqual(wiring.total_wiring(again) / FEMTO, SMALL_TOTAL_FF, places=9)
            again = wiring.read_netlist(str(uncapped))
            self.assertEqual(again.wiring("cw"), [])
            self.assertEqual(len(again.wiring("rw")), 6)

    def test_copy_not_written_on_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "shorted.spice"
            done = run(WIRING, SMALL, "--nets", "n4", "--short-resistors", out)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse(out.exists())

    def test_copy_over_source_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "ring.spice"
            shutil.copy(SMALL, source)
            done = run(WIRING, source, "--drop-capacitors", source)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("would overwrite", done.stderr)
            self.assertEqual(source.read_text(), SMALL.read_text())


def fake_kit(folder, osdi_names=("psp103.osdi", "r3_cmc.osdi"), make_files=True):
    """A PDK_ROOT with an ngspice start-up file that names the given OSDI models."""
    ngspice = Path(folder) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (ngspice / "osdi").mkdir(parents=True)
    lines = ["* start-up file", "setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )"]
    for name in osdi_names:
        lines.append(f"osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/{name}'")
        if make_files:
            (ngspice / "osdi" / name).write_text("")
    (ngspice / ".spiceinit").write_text("\n".join(lines) + "\n")
    return Path(folder)


class DeckTest(unittest.TestCase):
    bench = (ROOT / "benches" / "tune.sp").read_text()

    def bench_circuit_lines(self):
        lines = self.bench.splitlines()
        return lines[1:lines.index(".control")]

    def test_slow_corner_deck(self):
        print("  writing the ss deck", flush=True)
        text = ring_cost.deck_text(self.bench, "/scratch/pg_ring.spice", "as_extracted", "ss", 0.0, "/kits")
        lines = text.splitlines()
        models = "/kits/ihp-sg13g2/libs.tech/ngspice/models"
        self.assertEqual(lines[0], "* pg_ring as_extracted at ss, vctrl 0 V, generated by scripts/ring_cost.py")
        self.assertEqual(lines[1:12], [
            f".lib {models}/cornerMOSlv.lib mos_ss",
            f".lib {models}/cornerMOShv.lib mos_ss",
            f".lib {models}/cornerRES.lib res_wcs",
            f".lib {models}/cornerCAP.lib cap_wcs",
            f".lib {models}/cornerHBT.lib hbt_typ",
            f".lib {models}/cornerDIO.lib dio_ss",
            f".include {models}/sg13g2_bondpad.lib",
            ".option seed=1",
            ".temp 27",
            ".param vdd=1.2",
            '.include "/scratch/pg_ring.spice"',
        ])
        circuit = self.bench_circuit_lines()
        self.assertEqual(lines[12:12 + len(circuit)], circuit)
        self.assertEqual(lines[12 + len(circuit):], [
            ".control",
            "set num_threads=1",
            "tran 5p 7.5n",
            "let supply = -i(vdd)",
            "wrdata ring.txt v(mon) v(start) v(vdd) supply",
            ".endc",
            ".end",
        ])

    def test_bench_parts_kept(self):
        text = ring_cost.deck_text(self.bench, "ring.spice", "as_extracted", "ss", 0.0, "/kits")
        for line in ("xdut start vctrl cal mon monb vdd 0 pg_ring", "vst start 0 pwl 0 0 0.2n 0 0.21n {vdd}",
                     "vcal cal 0 {vdd}", "xbn2 buf2 monb 0 0 sg13_lv_nmos w=4u l=0.13u ng=4", "vbuf vbuf 0 {vdd}"):
            with self.subTest(line=line):
                self.assertIn(line, self.bench_circuit_lines())
                self.assertIn(line, text.splitlines())

    def test_signal_order_of_tune_bench(self):
        wrdata = [line.split() for line in self.bench.splitlines() if line.strip().startswith("wrdata")]
        self.assertEqual(len(wrdata), 1)
        self.assertEqual(wrdata[0][2:], ring_cost.SIGNALS)

    def test_vctrl_level(self):
        text = ring_cost.deck_text(self.bench, "ring.spice", "capacitors_removed", "ss", 0.6, "/kits")
        self.assertIn("vc vctrl 0 0.6", text.splitlines())
        self.assertNotIn("vc vctrl 0 0", text.splitlines())

    def test_other_corners(self):
        for corner, sections in [("tt", ("mos_tt", "res_typ", "cap_typ", "dio_tt")),
                                 ("ff", ("mos_ff", "res_bcs", "cap_bcs", "dio_ff"))]:
            with self.subTest(corner=corner):
                lines = ring_cost.header_lines("/kits", corner)
                self.assertEqual([line.split()[-1] for line in lines[:6]],
                                 [sections[0], sections[0], sections[1], sections[2], "hbt_typ", sections[3]])

    def test_unknown_corner(self):
        with self.assertRaisesRegex(ring_cost.CostError, "no corner sf"):
            ring_cost.header_lines("/kits", "sf")

    def test_bench_without_vctrl_source(self):
        text = self.bench.replace("vc vctrl 0 0", "vc vctrl 0 pwl 0 0 1n 1")
        with self.assertRaisesRegex(ring_cost.CostError, "one 'vc vctrl 0 VALUE' line, found 0"):
            ring_cost.bench_circuit(text, 0.0)

    def test_bench_without_control(self):
        text = self.bench.replace(".control", "* no control")
        with self.assertRaisesRegex(ring_cost.CostError, "no .control block"):
            ring_cost.bench_circuit(text, 0.0)


class KitTest(unittest.TestCase):
    def test_spiceinit(self):
        with tempfile.TemporaryDirectory() as folder:
            root = fake_kit(folder)
            lines = ring_cost.spiceinit_text(str(root)).splitlines()
            osdi = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
            self.assertEqual(lines, ["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                                     "set numdgt=10", f"osdi {osdi}/psp103.osdi", f"osdi {osdi}/r3_cmc.osdi"])

    def test_missing_osdi_file(self):
        with tempfile.TemporaryDirectory() as folder:
            root = fake_kit(folder, make_files=False)
            with self.assertRaisesRegex(ring_cost.CostError, "psp103.osdi is missing"):
                ring_cost.spiceinit_text(str(root))

    def test_no_osdi_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            root = fake_kit(folder, osdi_names=())
            with self.assertRaisesRegex(ring_cost.CostError, "no osdi lines"):
                ring_cost.spiceinit_text(str(root))

    def test_missing_kit(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder) / "nokit"
            with self.assertRaisesRegex(ring_cost.CostError, "spiceinit"):
                ring_cost.spiceinit_text(str(root))
            with self.assertRaisesRegex(ring_cost.CostError, "cornerMOSlv.lib is missing"):
                ring_cost.check_kit(str(root), "ss")


def write_ring(path, frequency):
    """A wrdata file of mon, start, vdd and supply current, with mon flat when frequency is 0."""
    rows = []
    for index in range(1501):
        t = index * 5e-12
        mon = 0.6 + 0.55 * math.sin(2 * math.pi * frequency * t) if frequency else 1.2
        start = 0.0 if t < 0.2e-9 else min(1.2, (t - 0.2e-9) / 10e-12 * 1.2)
        rows.append(f"{t:.6e} {mon:.6e} {t:.6e} {start:.6e} {t:.6e} 1.2 {t:.6e} 1e-9")
    Path(path).write_text("\n".join(rows) + "\n")


class JudgeTest(unittest.TestCase):
    def test_gate_limit(self):
        self.assertEqual(ring_cost.verdict({"resistors_shorted": 1.15, "capacitors_removed": 1.15}), 0)
        self.assertEqual(ring_cost.verdict({"resistors_shorted": 1.1501, "capacitors_removed": 1.0}), 1)
        self.assertEqual(ring_cost.verdict({"resistors_shorted": 1.0, "capacitors_removed": 1.1501}), 1)
        self.assertEqual(ring_cost.verdict({"resistors_shorted": 1.24, "capacitors_removed": 1.33}), 1)

    def test_ratios(self):
        figures = ring_cost.ratios({"as_extracted": 4e9, "resistors_shorted": 4.6e9, "capacitors_removed": 5e9})
        self.assertAlmostEqual(figures["resistors_shorted"], 1.15)
        self.assertAlmostEqual(figures["capacitors_removed"], 1.25)
        self.assertEqual(list(figures), ["resistors_shorted", "capacitors_removed"])

    def test_dead_ring_in_any_run(self):
        for dead in ring_cost.VARIANTS:
            frequencies = dict.fromkeys(ring_cost.VARIANTS, 4e9)
            frequencies[dead] = 0.0
            with self.subTest(dead=dead), self.assertRaisesRegex(ring_cost.CostError, f"no f0 for {dead}"):
                ring_cost.ratios(frequencies)

    def test_measure(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            write_ring(folder / "ring.txt", 4.5e9)
            self.assertAlmostEqual(ring_cost.measure(folder) / 4.5e9, 1.0, places=3)

            write_ring(folder / "ring.txt", 0)
            with self.assertRaisesRegex(ring_cost.CostError, "did not run"):
                ring_cost.measure(folder)

            (folder / "ring.txt").unlink()
            with self.assertRaisesRegex(ring_cost.CostError, "ring.txt"):
                ring_cost.measure(folder)

    def test_log_errors(self):
        log = "\n".join(["Note: No compatibility mode selected!",
                         "Warning: singular matrix: check node xdut.n1",
                         "Error: unknown subckt: xdut start vctrl mon vdd 0 pg_ring",
                         "doAnalyses: TRAN:  Timestep too small; time = 1e-10"])
        self.assertEqual(ring_cost.log_errors(log), [
            "Error: unknown subckt: xdut start vctrl mon vdd 0 pg_ring",
            "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
        ])
        self.assertEqual(ring_cost.log_errors("Note: No compatibility mode selected!\n"), [])

    def test_options(self):
        self.assertEqual(ring_cost.vctrl_level("0.6"), 0.6)
        self.assertEqual(ring_cost.vctrl_level("1.2"), 1.2)
        for text in ("1.21", "-0.01", "low"):
            with self.subTest(text=text), self.assertRaises(argparse.ArgumentTypeError):
                ring_cost.vctrl_level(text)
        self.assertEqual(ring_cost.cpu_list("6,7"), "6,7")
        self.assertEqual(ring_cost.cpu_list("2-5"), "2-5")
        with self.assertRaises(argparse.ArgumentTypeError):
            ring_cost.cpu_list("six")


class RingCostCommandTest(unittest.TestCase):
    """Every case fails before ngspice would start."""

    def run_cost(self, *arguments, pdk_root="/opt/pdk"):
        environment = dict(os.environ)
        environment.pop("PDK_ROOT", None)
        if pdk_root is not None:
            environment["PDK_ROOT"] = pdk_root
        return run(RING_COST, *arguments, environment=environment)

    def assert_refused(self, done, message):
        self.assertEqual(done.returncode, 2, done.stderr)
        self.assertNotIn("scratch folder", done.stdout)
        self.assertIn(message, done.stderr)

    def test_missing_netlist(self):
        print("  ring_cost.py on a missing netlist", flush=True)
        self.assert_refused(self.run_cost(CASES / "wiring_absent.spice"), "wiring_absent.spice: No such file")

    def test_garbled_netlist(self):
        self.assert_refused(self.run_cost(CASES / "wiring_bad_value.spice"), "Cw3 value '4x5f' is not a number")

    def test_other_ports(self):
        self.assert_refused(self.run_cost(CASES / "wiring_four_ports.spice"),
                            "expected '.subckt pg_ring start vctrl cal mon monb vdd vss'")

    def test_missing_kit(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_refused(self.run_cost(SMALL, pdk_root=str(Path(folder) / "nokit")),
                                "cornerMOSlv.lib is missing")

    def test_no_pdk_root(self):
        self.assert_refused(self.run_cost(SMALL, pdk_root=None), "PDK_ROOT is not set")

    def test_bad_options(self):
        for arguments in (["--vctrl", "1.3"], ["--corner", "sf"], ["--cpus", "six"]):
            with self.subTest(arguments=arguments):
                done = self.run_cost(*arguments, SMALL)
                self.assertEqual(done.returncode, 2)
                self.assertNotIn("scratch folder", done.stdout)


if __name__ == "__main__":
    unittest.main()
