"""Tests of the committed LEF views in OpenROAD"""

import glob
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from unittest import mock
from decimal import Decimal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VIEWS = os.path.join(ROOT, "views")

DUMP = r"""
set db [ord::get_db]
read_lef $::env(LEF_TECH)
set before [llength [$db getLibs]]
puts "@reading $::env(LEF_VIEW)"
read_lef $::env(LEF_VIEW)
puts "@dbu [[$db getTech] getDbUnitsPerMicron]"
foreach lib [lrange [$db getLibs] $before end] {
    foreach master [$lib getMasters] {
        set name [$master getName]
        puts "@macro $name [$master getWidth] [$master getHeight]"
        foreach term [$master getMTerms] {
            set pin [$term getName]
            puts "@pin $name $pin [$term getIoType] [$term getSigType]"
            foreach mpin [$term getMPins] {
                foreach box [$mpin getGeometry] {
                    set layer [$box getTechLayer]
                    set layer_name [expr {$layer eq "NULL" ? "none" : [$layer getName]}]
                    puts "@shape $name $pin $layer_name [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
                }
            }
        }
    }
}
"""


class LefError(Exception):
    """A LEF that can't be read, or a reading that can't be made."""


def tech_lef():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")


# Text side

def tokens(text):
    for line in text.splitlines():
        yield from line.split("#", 1)[0].split()


def statement(stream):
    """The tokens up to the next semicolon."""
    out = []
    for token in stream:
        if token == ";":
            return out
        out.append(token)
    raise LefError("statement without a semicolon at the end of the file")


def number(token):
    try:
        return Decimal(token)
    except ArithmeticError:
        raise LefError(f"'{token}' is not a number") from None


def parse_port(stream, shapes):
    layer = None
    for token in stream:
        if token == "END":
            return
        if token == "LAYER":
            words = statement(stream)
            if len(words) != 1:
                raise LefError(f"LAYER {' '.join(words)} is not one layer name")
            layer = words[0]
        elif token == "RECT":
            words = statement(stream)
            if layer is None or len(words) != 4:
                raise LefError(f"RECT {' '.join(words)} has no layer or not four numbers")
            shapes.append((layer, *map(number, words)))
        else:
            raise LefError(f"unexpected '{token}' in a PORT")
    raise LefError("PORT without END")


def parse_pin(stream, name):
    pin = {"direction": None, "use": "SIGNAL", "shapes": []}
    for token in stream:
        if token == "END":
            end = next(stream, None)
            if end != name:
                raise LefError(f"PIN {name} ends with END {end}")
            if pin["direction"] is None:
                raise LefError(f"PIN {name} has no DIRECTION")
            pin["shapes"].sort()
            return pin
        if token == "DIRECTION":
            words = statement(stream)
            if words not in (["INPUT"], ["OUTPUT"], ["OUTPUT", "TRISTATE"], ["INOUT"], ["FEEDTHRU"]):
                raise LefError(f"PIN {name} has DIRECTION {' '.join(words)}")
            pin["direction"] = words[0]
        elif token == "USE":
            pin["use"] = " ".join(statement(stream))
        elif token == "SHAPE":
            statement(stream)
        elif token == "PORT":
            parse_port(stream, pin["shapes"])
        else:
            raise LefError(f"unexpected '{token}' in PIN {name}")
    raise LefError(f"PIN {name} without END")


def skip_obstruction(stream):
    for token in stream:
        if token == "END":
            return
        if token not in ("LAYER", "RECT"):
            raise LefError(f"unexpected '{token}' in OBS")
        statement(stream)
    raise LefError("OBS without END")


def parse_macro(stream, name):
    macro = {"size": None, "pins": {}}
    for token in stream:
        if token == "END":
            end = next(stream, None)
            if end != name:
                raise LefError(f"MACRO {name} ends with END {end}")
            if macro["size"] is None:
                raise LefError(f"MACRO {name} has no SIZE")
            return macro
        if token in ("CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "SITE"):
            statement(stream)
        elif token == "SIZE":
            words = statement(stream)
            if len(words) != 3 or words[1] != "BY":
                raise LefError(f"MACRO {name} has SIZE {' '.join(words)}")
            macro["size"] = (number(words[0]), number(words[2]))
        elif token == "PIN":
            pin = next(stream, None)
            if pin in macro["pins"]:
                raise LefError(f"MACRO {name} has PIN {pin} twice")
            macro["pins"][pin] = parse_pin(stream, pin)
        elif token == "OBS":
            skip_obstruction(stream)
        else:
            raise LefError(f"unexpected '{token}' in MACRO {name}")
    raise LefError(f"MACRO {name} without END")


def parse_lef(text):
    """Every macro of a LEF library as its text gives it, in micrometres."""
    stream = tokens(text)
    macros = {}
    for token in stream:
        if token in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            statement(stream)
        elif token == "MACRO":
            name = next(stream, None)
            macros[name] = parse_macro(stream, name)
        elif token == "END":
            if next(stream, None) != "LIBRARY":
                raise LefError("END outside a MACRO that does not end the library")
            rest = list(stream)
            if rest:
                raise LefError(f"text after END LIBRARY: {' '.join(rest[:5])}")
            if not macros:
                raise LefError("library without a MACRO")
            return macros
        else:
            raise LefError(f"unexpected '{token}' in the library")
    raise LefError("library without END LIBRARY")


# OpenROAD side

def read_in_openroad(view, tech=None, openroad="openroad"):
    """Every macro that OpenROAD reads from `view`, in database units, and its units per micrometre."""
    tech = tech or tech_lef()
    for path, what in ((tech, "tech LEF"), (view, "view")):
        if not os.path.isfile(path):
            raise LefError(f"the {what} {path} is missing")
    if shutil.which(openroad) is None:
        raise LefError(f"{openroad} is not on the PATH")

    # Run OpenROAD in a folder of its own with the paths in its environment
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "dump.tcl")
        with open(script, "w") as handle:
            handle.write(DUMP)
        environment = dict(os.environ, LEF_TECH=os.path.abspath(tech), LEF_VIEW=os.path.abspath(view))
        run = subprocess.run(
            [openroad, "-exit", "-no_init", "-no_splash", "-threads", "1", script],
            capture_output=True, text=True, env=environment, cwd=folder, check=False, timeout=300,
        )
    log = run.stdout + run.stderr

    # Refuse any warning or error and a failed run
    complaints = [line for line in log.splitlines() if re.match(r"\[(WARNING|ERROR|CRITICAL)|Error:", line)]
    if complaints or run.returncode != 0:
        raise LefError(f"OpenROAD (exit {run.returncode}) refused {view}:\n" + "\n".join(complaints or log.splitlines()[-5:]))

    macros, dbu = {}, None
    for line in log.splitlines():
        words = line.split()
        if not words or not words[0].startswith("@"):
            continue
        kind = words[0]
        if kind == "@dbu":
            dbu = int(words[1])
        elif kind == "@macro":
            macros[words[1]] = {"size": (int(words[2]), int(words[3])), "pins": {}}
        elif kind == "@pin":
            macros[words[1]]["pins"][words[2]] = {"direction": words[3], "use": words[4], "shapes": []}
        elif kind == "@shape":
            shape = (words[3], *map(int, words[4:8]))
            macros[words[1]]["pins"][words[2]]["shapes"].append(shape)
    if dbu is None or not macros:
        raise LefError(f"OpenROAD read no macro from {view}")
    for macro in macros.values():
        for pin in macro["pins"].values():
            pin["shapes"].sort()
    return macros, dbu


def to_database_units(value, dbu):
    units = Decimal(value) * dbu
    if units != units.to_integral_value():
        raise LefError(f"{value} um is not a whole number of {dbu} per um database units")
    return int(units)


def compare(expected, actual, dbu):
    """Every difference between the LEF text (micrometres) and OpenROAD's reading (database units)."""
    problems = []
    for name in sorted(set(expected) ^ set(actual)):
        problems.append(f"macro {name} is only in {'the text' if name in expected else 'OpenROAD'}")
    for name in sorted(set(expected) & set(actual)):
        text, read = expected[name], actual[name]
        size = tuple(to_database_units(value, dbu) for value in text["size"])
        if size != read["size"]:
            problems.append(f"{name} size {size} in the text, {read['size']} in OpenROAD")
        for pin in sorted(set(text["pins"]) ^ set(read["pins"])):
            problems.append(f"{name} pin {pin} is only in {'the text' if pin in text['pins'] else 'OpenROAD'}")
        for pin in sorted(set(text["pins"]) & set(read["pins"])):
            want, got = text["pins"][pin], read["pins"][pin]
            for field in ("direction", "use"):
                if want[field] != got[field]:
                    problems.append(f"{name} pin {pin} {field} {want[field]} in the text, {got[field]} in OpenROAD")
            shapes = sorted((layer, *(to_database_units(v, dbu) for v in box)) for layer, *box in want["shapes"])
            if shapes != got["shapes"]:
                problems.append(f"{name} pin {pin} shapes {shapes} in the text, {got['shapes']} in OpenROAD")
    return problems


def check_view(path, **options):
    with open(path) as handle:
        expected = parse_lef(handle.read())
    actual, dbu = read_in_openroad(path, **options)
    return compare(expected, actual, dbu)


# Tests

def small_macro(**changes):
    pin = {"direction": "INPUT", "use": "SIGNAL", "shapes": [("Metal3", Decimal("0"), Decimal("0"), Decimal("0.5"), Decimal("1.25"))]}
    pin.update(changes)
    return {"m": {"size": (Decimal("2.5"), Decimal("1.25")), "pins": {"a": pin}}}


def small_reading(**changes):
    pin = {"direction": "INPUT", "use": "SIGNAL", "shapes": [("Metal3", 0, 0, 500, 1250)]}
    pin.update(changes)
    return {"m": {"size": (2500, 1250), "pins": {"a": pin}}}


class TestCommittedViews(unittest.TestCase):
    def test_every_view_reads_as_written(self):
        views = sorted(glob.glob(os.path.join(VIEWS, "*.lef")))
        self.assertTrue(views, f"no LEF view in {VIEWS}")
        for view in views:
            with self.subTest(view=os.path.basename(view)):
                print(f"reading {os.path.relpath(view, ROOT)} in OpenROAD")
                self.assertEqual(check_view(view), [])

    def test_ring_ports_have_their_directions(self):
        macros, _ = read_in_openroad(os.path.join(VIEWS, "pg_ring.lef"))
        pins = macros["pg_ring"]["pins"]
        found = {name: (pin["direction"], pin["use"]) for name, pin in pins.items()}
        self.assertEqual(found, {
            "start": ("INPUT", "SIGNAL"),
            "vctrl": ("INPUT", "SIGNAL"),
            "cal": ("INPUT", "SIGNAL"),
            "mon": ("OUTPUT", "SIGNAL"),
            "monb": ("OUTPUT", "SIGNAL"),
            "vdd": ("INOUT", "POWER"),
            "vss": ("INOUT", "GROUND"),
        })


class TestOpenroadReader(unittest.TestCase):
    def test_semicolon_after_macro_name_is_refused(self):
        with self.assertRaisesRegex(LefError, "ODB-0292"):
            read_in_openroad(os.path.join(CASES, "lef_macro_semicolon.lef"))

    def test_warning_is_refused(self):
        with self.assertRaisesRegex(LefError, r"WARNING .*VERSION"):
            read_in_openroad(os.path.join(CASES, "lef_no_version.lef"))

    def test_missing_view_fails(self):
        with self.assertRaisesRegex(LefError, "view .* is missing"):
            read_in_openroad(os.path.join(CASES, "nokit.lef"))

    def test_missing_tech_lef_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PDK_ROOT": folder}):
            with self.assertRaisesRegex(LefError, "tech LEF .* is missing"):
                read_in_openroad(os.path.join(VIEWS, "pg_ring.lef"))

    def test_missing_openroad_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(LefError, "not on the PATH"):
                read_in_openroad(os.path.join(VIEWS, "pg_ring.lef"), openroad=os.path.join(folder, "openroad"))


class TestLefText(unittest.TestCase):
    def test_pin_fields_are_read(self):
        text = (
            "VERSION 5.8 ;\nMACRO m\n  CLASS BLOCK ;\n  SIZE 2.5 BY 1.25 ;\n"
            "  PIN a\n    DIRECTION OUTPUT TRISTATE ;\n    USE POWER ;\n"
            "    PORT\n      LAYER Metal3 ;\n        RECT 0 0 0.5 1.25 ;\n    END\n  END a\n"
            "  OBS\n    LAYER Metal1 ;\n      RECT 0 0 1 1 ;\n  END\nEND m\nEND LIBRARY\n"
        )
        macro = parse_lef(text)["m"]
        self.assertEqual(macro["size"], (Decimal("2.5"), Decimal("1.25")))
        self.assertEqual(macro["pins"]["a"]["direction"], "OUTPUT")
        self.assertEqual(macro["pins"]["a"]["use"], "POWER")
        self.assertEqual(macro["pins"]["a"]["shapes"], [("Metal3", 0, 0, Decimal("0.5"), Decimal("1.25"))])

    def test_garbled_text_fails(self):
        cases = {
            "macro semicolon": "MACRO m ;\n  SIZE 1 BY 1 ;\nEND m\nEND LIBRARY\n",
            "no direction": "MACRO m\n  SIZE 1 BY 1 ;\n  PIN a\n  END a\nEND m\nEND LIBRARY\n",
            "no size": "MACRO m\nEND m\nEND LIBRARY\n",
            "bad number": "MACRO m\n  SIZE 1 BY x ;\nEND m\nEND LIBRARY\n",
            "unknown statement": "MACRO m\n  SIZE 1 BY 1 ;\n  DENSITY 1 ;\nEND m\nEND LIBRARY\n",
            "no end": "MACRO m\n  SIZE 1 BY 1 ;\nEND m\n",
            "empty": "",
            "cut off": "MACRO m\n  SIZE 1 BY",
        }
        for name, text in cases.items():
            with self.subTest(case=name), self.assertRaises(LefError):
                parse_lef(text)

    def test_coordinate_just_off_the_database_grid_fails(self):
        on_grid = [("Metal3", Decimal("0"), Decimal("0"), Decimal("0.501"), Decimal("1.25"))]
        self.assertEqual(len(compare(small_macro(shapes=on_grid), small_reading(), 1000)), 1)
        off_grid = [("Metal3", Decimal("0"), Decimal("0"), Decimal("0.5005"), Decimal("1.25"))]
        with self.assertRaisesRegex(LefError, "0.5005 um"):
            compare(small_macro(shapes=off_grid), small_reading(), 1000)


class TestCompare(unittest.TestCase):
    def test_same_macro_has_no_difference(self):
        self.assertEqual(compare(small_macro(), small_reading(), 1000), [])

    def test_each_difference_is_reported(self):
        cases = {
            "direction": (small_macro(direction="INOUT"), small_reading()),
            "use": (small_macro(), small_reading(use="GROUND")),
            "layer": (small_macro(), small_reading(shapes=[("Metal2", 0, 0, 500, 1250)])),
            "shape one unit off": (small_macro(), small_reading(shapes=[("Metal3", 0, 0, 500, 1251)])),
            "extra shape": (small_macro(), small_reading(shapes=[("Metal3", 0, 0, 500, 1250), ("Metal4", 0, 0, 5, 5)])),
        }
        for name, (text, read) in cases.items():
            with self.subTest(case=name):
                self.assertEqual(len(compare(text, read, 1000)), 1, name)

    def test_size_one_unit_off_in_either_direction(self):
        for width in (2499, 2501):
            with self.subTest(width=width):
                read = small_reading()
                read["m"]["size"] = (width, 1250)
                self.assertEqual(len(compare(small_macro(), read, 1000)), 1)

    def test_pins_and_macros_on_one_side_only(self):
        text, read = small_macro(), small_reading()
        read["m"]["pins"]["b"] = dict(read["m"]["pins"]["a"])
        self.assertEqual(compare(text, read, 1000), ["m pin b is only in OpenROAD"])
        self.assertEqual(compare(small_macro(), {}, 1000), ["macro m is only in the text"])
        self.assertEqual(compare({}, small_reading(), 1000), ["macro m is only in OpenROAD"])


if __name__ == "__main__":
    unittest.main()
