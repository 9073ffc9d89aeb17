#!/usr/bin/env python3
"""Ring study sweep"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ringmeas  # noqa: E402
from ringmeas import MeasureError, read_wrdata, rising_crossings, ring_f0  # noqa: E402

VDD = 1.2
STEPS = [f"{tenths:02d}" for tenths in range(13)]
START_RISE = 0.2e-9
WINDOW_START = START_RISE + 0.5e-9
TRAN_STOP = "6n"
CYCLES = 8
KICK_END = 13e-12
STARTUP_SPAN = 2e-9
STARTUP_GROWTH = 10.0
MAX_JOBS = 4

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs"),
}

GATES = {
    "f0_ss_min_ghz": 6.6,
    "f0_ff_max_ghz": 4.3,
    "stop_current_max_ua": 25.0,
    "f0_ss_wired_min_ghz": 6.0,
}

WIRED_NODES = ("n1", "n2", "mon")
DECK_WIRING_FF = {node: 2.0 for node in WIRED_NODES}
WIRING_FLOOR_FF = 15.0
WIRED_CORNER = "ss"
WIRED_STEPS = ["00"]

PORT_LINE = re.compile(r"^\.subckt\s+pg_ring\s+start\s+vctrl\s+mon\s+vdd\s+vss\s*$", re.I | re.M)
IDEAL_ELEMENT = re.compile(r"^\s*[rcl]\S*\s", re.I)


class StudyError(Exception):
    pass


def read_candidate(path):
    """Return the subcircuit text after checking the port list and ring nodes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from error

    if not PORT_LINE.search(text):
        raise StudyError(f"{path}: no '.subckt pg_ring start vctrl mon vdd vss' line")
    body = text[PORT_LINE.search(text).end():]
    if not re.search(r"^\.ends\b", body, re.I | re.M):
        raise StudyError(f"{path}: pg_ring has no .ends")
    body = body[:re.search(r"^\.ends\b", body, re.I | re.M).start()]

    # Wiring capacitors reach n1 and n2 by hierarchical name, so both must be nets of the cell.
    nets = set()
    for line in body.splitlines():
        if line.strip().startswith("*") or not line.strip():
            continue
        if IDEAL_ELEMENT.match(line):
            raise StudyError(f"{path}: ideal element inside pg_ring: {line.strip()}")
        nets.update(field.lower() for field in line.split()[1:])
    for net in ("n1", "n2"):
        if net not in nets:
            raise StudyError(f"{path}: ring node {net} is not a net of pg_ring")
    return text


def parse_wiring(text):
    """Wiring in fF of each ring node from 'n1=37f,n2=28f,mon=27f'."""
    wiring = {}
    for item in text.split(","):
        node, equals, value = item.strip().partition("=")
        node, value = node.strip().lower(), value.strip()
        if not equals or node not in WIRED_NODES:
            raise StudyError(f"wiring '{item.strip()}' is not n1=, n2= or mon= a value in fF")
        if node in wiring:
            raise StudyError(f"wiring of {node} is given twice")
        if value.startswith("-"):
            raise StudyError(f"wiring of {node} is negative: {value}")
        number = value[:-1] if value.lower().endswith("f") else value
        if not re.fullmatch(r"\d+(\.\d*)?|\.\d+", number):
            raise StudyError(f"wiring of {node} is not a value in fF: '{value}'")
        wiring[node] = float(number)

    missing = [node for node in WIRED_NODES if node not in wiring]
    if missing:
        raise StudyError(f"no wiring for {', '.join(missing)}")
    return wiring


def floored_wiring(wiring=None):
    """Wiring in fF of the wired run, never less than WIRING_FLOOR_FF a node."""
    wiring = wiring or {}
    return {node: max(wiring.get(node, 0.0), WIRING_FLOOR_FF) for node in WIRED_NODES}


def wiring_option(text):
    try:
        return parse_wiring(text)
    except StudyError as error:
        raise argparse.ArgumentTypeError(str(error)) from error


def monotonic(frequencies):
    """1 when every step oscillates and f0 falls at every step, else 0."""
    try:
        return ringmeas.tune_figures(frequencies)["monotonic"]
    except MeasureError as error:
        raise StudyError(str(error)) from error


def window_swing(times, values, start, cycles=CYCLES):
    """Lowest and highest level over the measured window (all of it when the ring is dead)."""
    window = [(t, v) for t, v in zip(times, values) if t >= start]
    if not window:
        raise StudyError("the waveform ends before the window starts")
    crossings = rising_crossings([t for t, _ in window], [v for _, v in window], VDD / 2)
    if len(crossings) > cycles:
        window = [(t, v) for t, v in window if crossings[0] <= t <= crossings[cycles]]
    levels = [v for _, v in window]
    return min(levels), max(levels)


def startup_growth(times, values, kick_end=KICK_END, span=STARTUP_SPAN):
    """Largest excursion from the equilibrium within span after the kick, over the kick."""
    if times[0] != 0:
        raise StudyError("the start-up waveform does not begin at the operating point")
    try:
        kick, _, growth = ringmeas.startup_growth(times, values, kick_end, span)
    except MeasureError as error:
        raise StudyError(str(error)) from error
    if not 5e-3 <= kick <= 20e-3:
        raise StudyError(f"the kick moved mon by {kick * 1e3:.2f} mV, not about 10 mV")
    return growth


def parse_log(text, steps=STEPS):
    """Stop-state currents by vctrl step from the deck's echo lines."""
    currents = {}
    for line in text.splitlines():
        if line.lower().startswith("error"):
            raise StudyError(f"ngspice: {line.strip()}")
        fields = line.split()
        if len(fields) == 4 and fields[:2] == ["study", "stop_current"]:
            try:
                currents[fields[2]] = float(fields[3])
            except ValueError as error:
                raise StudyError(f"garbled line: {line}") from error
    if "study done" not in text:
        raise StudyError("ngspice did not finish the deck")
    missing = [step for step in steps if step not in currents]
    if missing:
        raise StudyError(f"no stop-state current for vctrl {', '.join(missing)}")
    return currents


def measure_corner(folder, log_text):
    currents = parse_log(log_text)
    frequencies, lows, highs, growths = [], [], [], []
    for step in STEPS:
        try:
            times, values = read_wrdata(folder / f"sweep_{step}")
            frequencies.append(ring_f0(times, values, VDD, WINDOW_START, CYCLES))
            low, high = window_swing(times, values, WINDOW_START)
            times, values = read_wrdata(folder / f"startup_{step}")
            growths.append(startup_growth(times, values))
        except MeasureError as error:
            raise StudyError(str(error)) from error
        lows.append(low)
        highs.append(high)

    return {
        "f0_ghz": [f0 / 1e9 for f0 in frequencies],
        "swing_low_v": max(lows),
        "swing_high_v": min(highs),
        "monotonic": monotonic(frequencies),
        "startup_growth": growths,
        "startup": int(all(growth >= STARTUP_GROWTH for growth in growths)),
        "stop_current_ua": max(abs(current) for current in currents.values()) * 1e6,
    }


def measure_wired(folder, log_text, wiring):
    """f0 in GHz at vctrl = 0 of the wired run, with the wiring it used."""
    parse_log(log_text, WIRED_STEPS)
    try:
        times, values = read_wrdata(folder / f"sweep_{WIRED_STEPS[0]}")
        f0 = ring_f0(times, values, VDD, WINDOW_START, CYCLES)
    except MeasureError as error:
        raise StudyError(str(error)) from error
    return {"wiring_ff": dict(wiring), "f0_ghz": f0 / 1e9}


def ratio(figures):
    low = figures["f0_ghz"][-1]
    return figures["f0_ghz"][0] / low if low > 0 else 0.0


def judge(results, wired):
    """Each gate with its figure and 1 or 0, from the figures of every corner and the wired run."""
    for corner in CORNERS:
        if corner not in results:
            raise StudyError(f"no results for corner {corner}")
    if not wired or "f0_ghz" not in wired:
        raise StudyError("no results for the wired run")
    thin = [node for node in WIRED_NODES
            if wired.get("wiring_ff", {}).get(node, 0.0) < WIRING_FLOOR_FF]
    if thin:
        raise StudyError(f"the wired run has less than {WIRING_FLOOR_FF:g} fF on {', '.join(thin)}")
    gates = {
        "f0_ss_vctrl0_ghz": (results["ss"]["f0_ghz"][0],
                             results["ss"]["f0_ghz"][0] >= GATES["f0_ss_min_ghz"]),
        "f0_ff_vdd_ghz": (results["ff"]["f0_ghz"][-1],
                          0 < results["ff"]["f0_ghz"][-1] <= GATES["f0_ff_max_ghz"]),
        "monotonic": (min(results[c]["monotonic"] for c in CORNERS),
                      all(results[c]["monotonic"] == 1 for c in CORNERS)),
        "startup_growth": (min(min(results[c]["startup_growth"]) for c in CORNERS),
                           all(results[c]["startup"] == 1 for c in CORNERS)),
        "stop_current_ua": (max(results[c]["stop_current_ua"] for c in CORNERS),
                            all(results[c]["stop_current_ua"] <= GATES["stop_current_max_ua"]
                                for c in CORNERS)),
        "f0_ss_wired_ghz": (wired["f0_ghz"], wired["f0_ghz"] >= GATES["f0_ss_wired_min_ghz"]),
    }
    return {name: (figure, int(passed)) for name, (figure, passed) in gates.items()}


def femtofarads(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "f"


def deck_text(template, candidate, corner, wiring=DECK_WIRING_FF, steps=STEPS):
    mos, res, cap = CORNERS[corner]
    text = (template.replace("@CANDIDATE@", candidate.name)
            .replace("@CORNER@", corner)
            .replace("@MOS@", mos).replace("@RES@", res).replace("@CAP@", cap)
            .replace("@CELL@", str(candidate.resolve()))
            .replace("@STEPS@", " ".join(steps))
            .replace("@TSTOP@", TRAN_STOP)
            .replace("@CW_N1@", femtofarads(wiring["n1"]))
            .replace("@CW_N2@", femtofarads(wiring["n2"]))
            .replace("@CW_MON@", femtofarads(wiring["mon"])))

    # Refuse a template parameter that nothing filled in
    left = re.search(r"@\w+@", text)
    if left:
        raise StudyError(f"deck template parameter {left.group(0)} is not filled in")
    return text


def write_deck(template, candidate, corner, folder, wiring=DECK_WIRING_FF, steps=STEPS):
    text = deck_text(template, candidate, corner, wiring, steps)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)


def run_jobs(jobs, cpus, environment):
    """Run (folder) jobs with at most MAX_JOBS ngspice processes at once."""
    pending, running, failed = list(jobs), [], []
    while pending or running:
        while pending and len(running) < MAX_JOBS:
            folder = pending.pop(0)
            log = open(folder / "ngspice.log", "w")
            command = ["taskset", "-c", cpus, "ngspice", "-b", "deck.sp"]
            running.append((folder, log, subprocess.Popen(
                command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)))
        folder, log, process = running.pop(0)
        process.wait()
        log.close()
        print(f"  {folder.parent.name} {folder.name}: ngspice exit {process.returncode}", flush=True)
        if process.returncode != 0:
            failed.append(folder)
    return failed


def report(name, results, wired, gates):
    print(f"\n{name}")
    print("corner  f0(0) GHz  f0(1.2) GHz  ratio  low V  high V  monotonic  startup x  stop uA")
    for corner in CORNERS:
        figures = results[corner]
        print(f"{corner:6}  {figures['f0_ghz'][0]:9.3f}  {figures['f0_ghz'][-1]:11.3f}"
              f"  {ratio(figures):5.2f}  {figures['swing_low_v']:5.3f}  {figures['swing_high_v']:6.3f}"
              f"  {figures['monotonic']:9d}  {min(figures['startup_growth']):9.1f}"
              f"  {figures['stop_current_ua']:7.3f}")
    for corner in CORNERS:
        steps = " ".join(f"{f0:.3f}" for f0 in results[corner]["f0_ghz"])
        print(f"{corner} f0 GHz by vctrl step: {steps}")
    wiring = ", ".join(f"{node} {wired['wiring_ff'][node]:g} fF" for node in WIRED_NODES)
    print(f"{WIRED_CORNER} wired ({wiring}) f0 GHz at vctrl 0: {wired['f0_ghz']:.3f}")
    for gate, (figure, passed) in gates.items():
        print(f"gate {gate} = {figure:.4g} {'pass' if passed else 'FAIL'}")


def main(arguments):
    parser = argparse.ArgumentParser(description="Sweep pg_ring candidates over vctrl at tt, ss and ff.")
    parser.add_argument("candidates", nargs="+", type=Path)
    parser.add_argument("--cpus", default="2-5", help="cores for taskset (default 2-5)")
    parser.add_argument("--wiring", type=wiring_option, metavar="n1=C,n2=C,mon=C",
                        help=f"measured wiring of each ring node in fF for the extra {WIRED_CORNER} run"
                             f" (never less than {WIRING_FLOOR_FF:g} fF, the default)")
    options = parser.parse_args(arguments)
    wiring = floored_wiring(options.wiring)

    try:
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError:
        print("sweep: PDK_ROOT is not set", file=sys.stderr)
        return 2
    # Force the kit name because a shell may carry another PDK setting.
    environment = dict(os.environ, PDK="ihp-sg13g2")
    spiceinit = Path(pdk_root) / environment["PDK"] / "libs.tech/ngspice/.spiceinit"
    template = (Path(__file__).resolve().parent / "deck.sp").read_text()

    # Check every candidate before any run
    try:
        for candidate in options.candidates:
            read_candidate(candidate)
    except StudyError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    # Write one deck per candidate and corner in a scratch folder
    scratch = Path(tempfile.mkdtemp(prefix="ring_study_"))
    print(f"scratch folder {scratch}", flush=True)
    jobs = []
    try:
        for candidate in options.candidates:
            for corner in CORNERS:
                folder = scratch / candidate.stem / corner
                write_deck(template, candidate, corner, folder)
                shutil.copy(spiceinit, folder / ".spiceinit")
                jobs.append(folder)

            # Run the slow corner once more at vctrl = 0 with the wiring of the layout
            folder = scratch / candidate.stem / f"{WIRED_CORNER}_wired"
            write_deck(template, candidate, WIRED_CORNER, folder, wiring, WIRED_STEPS)
            shutil.copy(spiceinit, folder / ".spiceinit")
            jobs.append(folder)
    except StudyError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    # Run ngspice
    failed = run_jobs(jobs, options.cpus, environment)
    if failed:
        for folder in failed:
            print(f"sweep: ngspice failed in {folder}", file=sys.stderr)
        return 2

    # Measure and judge
    status = 0
    summary = {}
    for candidate in options.candidates:
        results = {}
        try:
            for corner in CORNERS:
                folder = scratch / candidate.stem / corner
                results[corner] = measure_corner(folder, (folder / "ngspice.log").read_text())
            folder = scratch / candidate.stem / f"{WIRED_CORNER}_wired"
            wired = measure_wired(folder, (folder / "ngspice.log").read_text(), wiring)
            gates = judge(results, wired)
        except StudyError as error:
            print(f"sweep: {candidate}: {error}", file=sys.stderr)
            return 2
        report(candidate.stem, results, wired, gates)
        summary[candidate.stem] = {"corners": results, "wired": wired, "gates": gates}
        if not all(passed for _, passed in gates.values()):
            status = 1

    (scratch / "results.json").write_text(json.dumps(summary, indent=1))
    print(f"\nresults in {scratch / 'results.json'}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
