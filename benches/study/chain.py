#!/usr/bin/env python3
"""Schematic chain of the pulse generator"""

import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "benches"))
import pulsemeas  # noqa: E402
import ring_cost  # noqa: E402
import spectrum  # noqa: E402
from ringmeas import MeasureError, falling_crossings, ring_f0, rising_crossings  # noqa: E402

VCTRL = {"tt": 0.7406, "ss": 0.6434, "ff": 0.8426}
CORES = [3, 4, 6, 7]
F_TRIM = 5.0e9
TRIM_STEPS = 10
TRIM_RUN_S = 7e-9
TRIM_FROM_S = 1.5e-9
PERIOD_S = 10e-9
VDD = 1.2
SIGNED_OFF = ["pg_ring", "pg_glitch", "pg_bank", "pg_start"]
CELLS = ROOT / "views"
# A drawn filter's netlist in place of the ladder's, or None
FILTER = None
COLUMNS = ["out", "mid", "mon", "start", "bo", "supply", "din", "din_current"]

# Buffer sections and the supply each is counted against in a split run
SECTION_SUPPLY = {
    "first stage": "vfirst",
    "second stage": "vlast",
    "enable": "vfirst",
    "last stage": "vlast",
    "return switch": "vlast",
    "balance": "vlast",
    "mid-rail source": "vmid",
}
SPLIT_SUPPLIES = ["vring", "vlogic", "vfirst", "vlast", "vmid"]


class ChainError(Exception):
    pass


def resistor_length_um(ohms):
    length = (ohms - 70) / 260
    if length <= 0:
        raise ChainError(f"{ohms} ohm is below the rppd end resistance")
    return length


def check_ladder(ladder):
    try:
        series = [float(value) for value in ladder["series"]]
        shunt = [float(value) for value in ladder["shunt"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ChainError(f"ladder needs series and shunt lists: {error}")
    if not 1 <= len(series) <= 8 or len(shunt) != len(series) - 1:
        raise ChainError(f"ladder of {len(series)} capacitors needs {len(series) - 1} resistors, got {len(shunt)}")
    shunt_f = [float(value) for value in ladder.get("shunt_f", [0.0] * len(shunt))]
    if len(shunt_f) != len(shunt):
        raise ChainError("shunt_f needs one capacitance a resistor")
    if min(series) <= 0 or min(shunt, default=1) <= 0 or min(shunt_f, default=0) < 0:
        raise ChainError("ladder values must be positive")
    return series, shunt, shunt_f


def filter_text(ladder):
    series, shunt, shunt_f = check_ladder(ladder)
    lines = [".subckt pg_filter in out vss"]
    node = "in"
    if "notch" in ladder:
        lines += notch_lines(ladder["notch"])
        node = "t0"
    for index, capacitance in enumerate(series):
        following = "out" if index == len(series) - 1 else f"n{index + 1}"
        lines.append(mim_line(f"xc{index + 1}", node, following, capacitance))
        if index < len(shunt):
            lines.append(rppd_line(f"xr{index + 1}", following, "vss", shunt[index]))
            if shunt_f[index] > 0:
                lines.append(mim_line(f"xs{index + 1}", following, "vss", shunt_f[index]))
        node = following
    lines.append(".ends")
    return "\n".join(lines)


def mim_line(name, plus, minus, capacitance):
    side = (capacitance / 1.5e-15) ** 0.5
    return f"{name} {plus} {minus} cap_cmim w={side:.3f}u l={side:.3f}u"


def rppd_line(name, plus, minus, ohms):
    return f"{name} {plus} {minus} vss rppd w=1u l={resistor_length_um(ohms):.3f}u b=0"


def notch_lines(notch):
    """Twin-T from in to t0: R, 2C, R in parallel with C, R/2, C."""
    try:
        resistance, capacitance = float(notch["r"]), float(notch["c"])
    except (KeyError, TypeError, ValueError) as error:
        raise ChainError(f"a notch needs r and c: {error}")
    if resistance <= 0 or capacitance <= 0:
        raise ChainError("notch values must be positive")
    return [rppd_line("xtr1", "in", "ta", resistance), rppd_line("xtr2", "ta", "t0", resistance),
            mim_line("xtc3", "ta", "vss", 2 * capacitance), mim_line("xtc1", "in", "tb", capacitance),
            mim_line("xtc2", "tb", "t0", capacitance), rppd_line("xtr3", "tb", "vss", resistance / 2)]


def filter_netlist(path):
    """A drawn filter's netlist for the chain, which must hold .subckt pg_filter bo out vss."""
    file = Path(path)
    if not file.is_file():
        raise ChainError(f"no filter netlist {path}")
    text = file.read_text()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "pg_filter":
            if words[2:] != ["bo", "out", "vss"]:
                raise ChainError(f"pg_filter in {path} has ports {' '.join(words[2:])}, not bo out vss")
            return f".include {file.resolve()}"
    raise ChainError(f"no .subckt pg_filter in {path}")


def buffer_ports(text):
    """Port names of the buffer's subcircuit, in order."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "pg_buffer":
            return words[2:]
    raise ChainError("no .subckt pg_buffer in the buffer netlist")


# Top-level net of each buffer port; run is the ring's own start when the buffer holds the ring
BUFFER_NETS = {"mon": "mon", "monb": "monb", "start": "start", "cal": "cal", "run": "run", "bo": "bo",
               "mid": "mid", "vdd": "vdd", "vss": "0"}


def ring_call(ring_text, start, supply):
    """The ring's instance, its ports joined by name; the ring now holds the buffer's first stage."""
    nets = {"start": start, "vctrl": "vctrl", "cal": "cal", "mon": "mon", "monb": "monb", "vdd": supply, "vss": "0"}
    for line in ring_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "pg_ring":
            unknown = [port for port in words[2:] if port not in nets]
            if unknown:
                raise ChainError(f"the chain has no net for ring port {unknown[0]}")
            return "xring " + " ".join(nets[port] for port in words[2:]) + " pg_ring"
    raise ChainError("no .subckt pg_ring in the ring netlist")


def buffer_call(ports, split):
    nets = []
    for port in ports:
        if port in SPLIT_SUPPLIES[2:] and split:
            nets.append(port)
        elif port in BUFFER_NETS:
            nets.append(BUFFER_NETS[port])
        else:
            raise ChainError(f"the chain has no net for buffer port {port}")
    return "xbuf " + " ".join(nets) + " pg_buffer"


def split_buffer(text):
    """The buffer with one supply port a section and a probe on the return switch's mid terminal."""
    out = []
    section = None
    for line in text.splitlines():
        stripped = line.strip()
        words = stripped.split()
        if stripped.lower().startswith(".subckt"):
            if words[1] != "pg_buffer" or "vdd" not in words[2:] or "mid" not in words[2:]:
                raise ChainError(f"unexpected buffer ports: {stripped}")
            out.append(" ".join(words) + " " + " ".join(SPLIT_SUPPLIES[2:]))
            continue
        if stripped.startswith("*"):
            label = stripped[1:].strip().split(",")[0].strip().lower()
            if label in SECTION_SUPPLY:
                section = label
            out.append(line)
            continue
        if not stripped or stripped.lower().startswith(".ends"):
            out.append(line)
            continue
        if section is None:
            raise ChainError(f"device outside a known section: {stripped}")
        supply = SECTION_SUPPLY[section]
        words = [supply if word == "vdd" else word for word in words]
        if section == "return switch":
            words = ["midret" if word == "mid" else word for word in words]
        out.append(" ".join(words))
    out.insert(-1, "vret midret mid 0")
    return "\n".join(out)


def deck(corner, code, buffer_path, ladder, periods, split=False, vctrl=None, trim=False, cal_run=False):
    """One code's run, or with trim a cal-mode run of the ring at vctrl."""
    vctrl = VCTRL[corner] if vctrl is None else vctrl
    lines = [f"* chain at {corner}, code {code}, generated by benches/study/chain.py"]
    lines += ring_cost.header_lines(os.environ.get("PDK_ROOT", "/opt/pdk"), corner)
    lines += [f".include {CELLS / cell}.spice" for cell in SIGNED_OFF]
    buffer_text = Path(buffer_path).read_text()
    lines.append(split_buffer(buffer_text) if split else f".include {Path(buffer_path).resolve()}")
    lines.append(filter_netlist(FILTER) if FILTER else filter_text(ladder))
    rails = {name: ("vdd" if not split else name) for name in SPLIT_SUPPLIES}
    d0 = "{vdd}" if code & 1 else "0"
    d1 = "{vdd}" if code & 2 else "0"
    ports = buffer_ports(buffer_text) + (SPLIT_SUPPLIES[2:] if split else [])
    ring_start = "run" if "run" in ports else "start"
    lines += [
        f"xglitch din d0 d1 x b0 b1 pulse {rails['vlogic']} 0 pg_glitch",
        "xbank x b0 b1 0 pg_bank",
        f"xstart pulse cal start {rails['vlogic']} 0 pg_start",
        ring_call((CELLS / "pg_ring.spice").read_text(), ring_start, rails["vring"]),
        buffer_call(ports, split),
        "xfilt bo out 0 pg_filter",
        "rload out 0 50",
        "cpad out 0 150f",
        "vdd vdd 0 {vdd}",
        "vcal cal 0 pwl(0 0 0.5n 0 0.52n {vdd})" if trim else "vcal cal 0 0",
        f"vctrl vctrl 0 {vctrl}",
        f"vd0 d0 0 {d0}",
        f"vd1 d1 0 {d1}",
        "vdin din 0 {vdd}" if trim else "vdin din 0 pulse({vdd} 0 2n 20p 20p 4.98n 10n)",
    ]
    if split:
        lines += [f"{name} {name} 0 {{vdd}}" for name in SPLIT_SUPPLIES]
    probes = "v(out) v(mid) v(mon) v(start) v(bo) supply v(din) dinc"
    if trim:
        control = [".control", "set num_threads=1", f"tran 2p {TRIM_RUN_S * 1e9:g}n 0 2p",
                   "wrdata trim.txt v(mon)", ".endc", ".end"]
        if cal_run:
            control[2:4] = [f"tran 1p {pulsemeas.CAL_END_S * 1e9:g}n 0 2p", f"wrdata {pulsemeas.CAL_FILE} v(out) v(mon)"]
        return "\n".join(lines + control) + "\n"
    control = [".control", "set num_threads=1", f"tran 2p {periods * 10}n 0 2p",
               "let supply = -i(vdd)", "let dinc = -i(vdin)"]
    if split:
        control += [f"let s_{name} = -i({name})" for name in SPLIT_SUPPLIES]
        control += ["let s_ret = i(v.xbuf.vret)"]
        probes += " " + " ".join(f"s_{name}" for name in SPLIT_SUPPLIES) + " s_ret"
    control += [f"wrdata out.txt {probes}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def last_period(times, periods):
    start = (periods - 1) * PERIOD_S
    grid = np.linspace(start, start + PERIOD_S, 20001)
    return start, grid


def measure(times, columns, periods, split=False):
    """Figures of one run from its wrdata columns."""
    if periods < 2:
        raise ChainError("at least two periods are needed")
    if times[-1] < periods * PERIOD_S * 0.999:
        raise ChainError(f"the run ended at {times[-1] * 1e9:.2f} ns")
    start, grid = last_period(times, periods)
    wave = {name: columns[:, index] for index, name in enumerate(COLUMNS)}
    out = np.interp(grid, times, wave["out"])
    mid = np.interp(grid, times, wave["mid"])
    coefficients = spectrum.line_coefficients(grid - start, out)
    levels = spectrum.levels_dbm(coefficients)
    power = np.interp(grid, times, wave["supply"] * VDD + wave["din"] * wave["din_current"])
    previous_out = np.interp(grid - PERIOD_S, times, wave["out"])
    previous_mid = np.interp(grid - PERIOD_S, times, wave["mid"])
    peak_out = np.max(np.abs(out))
    if peak_out <= 0:
        raise ChainError("the output never moves")
    bo = np.interp(grid, times, wave["bo"])
    bo_lines = spectrum.line_coefficients(grid - start, bo)
    try:
        area = pulsemeas.balance(times.tolist(), wave["bo"].tolist(), wave["mid"].tolist(), start, start + PERIOD_S)
    except MeasureError as error:
        raise ChainError(f"balance: {error}") from error
    rises = [t for t in rising_crossings(times.tolist(), wave["start"].tolist(), VDD / 2) if t >= start]
    falls = [t for t in falling_crossings(times.tolist(), wave["start"].tolist(), VDD / 2) if rises and t > rises[0]]
    if not (rises and falls):
        raise ChainError("start gives no whole pulse in the last period")
    result = {
        "levels": levels.tolist(),
        "energy_pj": float(np.trapezoid(power, grid) * 1e12),
        "mid": float(mid.mean()),
        "err_out": float(np.max(np.abs(out - previous_out)) / peak_out),
        "err_mid": float(np.max(np.abs(mid - previous_mid)) / np.max(np.abs(mid))),
        "bo_swing": float(bo.max() - bo.min()),
        "balance_psv": area * 1e12,
        "start_ps": (falls[0] - rises[0]) * 1e12,
        "out_peak_mv": float(peak_out * 1e3),
        "bo_re": bo_lines.real.tolist(),
        "bo_im": bo_lines.imag.tolist(),
    }
    if split:
        energies = {}
        for index, name in enumerate(SPLIT_SUPPLIES):
            current = np.interp(grid, times, columns[:, len(COLUMNS) + index])
            energies[name] = float(np.trapezoid(current * VDD, grid) * 1e12)
        din_power = np.interp(grid, times, wave["din"] * wave["din_current"])
        energies["din"] = float(np.trapezoid(din_power, grid) * 1e12)
        returned = np.interp(grid, times, columns[:, len(COLUMNS) + len(SPLIT_SUPPLIES)])
        result["split_pj"] = energies
        result["energy_pj"] = float(sum(energies.values()))
        result["return_ua"] = float(np.trapezoid(returned, grid) / PERIOD_S * 1e6)
    return result


def one(job):
    corner, code, buffer_path, ladder, periods, folder, core, split, reuse, vctrl = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(corner, code, buffer_path, ladder, periods, split, vctrl)

    # Measure a finished run again only if its deck is unchanged
    if not (reuse and (folder / "out.txt").exists() and (folder / "deck.sp").read_text() == text):
        run_ngspice(folder, text, core, "out.txt")
    data = np.loadtxt(folder / "out.txt")
    times = data[:, 0]
    columns = data[:, 1::2]
    return corner, code, measure(times, columns, periods, split)


def run_ngspice(folder, text, core, output):
    """Run one deck in its folder on one core; fail unless it writes its output file."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ring_cost.spiceinit_text(os.environ.get("PDK_ROOT", "/opt/pdk")))
    (folder / "deck.sp").write_text(text)
    (folder / output).unlink(missing_ok=True)
    run = subprocess.run(["taskset", "-c", str(core), "ngspice", "-b", "deck.sp"], cwd=folder,
                         capture_output=True, text=True)
    if run.returncode or not (folder / output).exists():
        raise ChainError(f"{folder}: ngspice failed: {run.stdout[-300:]}{run.stderr[-300:]}")


def cal_f0(folder):
    """f0 of mon in cal mode, 0 when it does not swing rail to rail."""
    data = np.loadtxt(folder / "trim.txt")
    times, mon = data[:, 0], data[:, 1]
    late = times >= TRIM_FROM_S
    if mon[late].min() > 0.2 * VDD or mon[late].max() < 0.8 * VDD:
        return 0.0
    try:
        return ring_f0(times.tolist(), mon.tolist(), VDD, TRIM_FROM_S, 4)
    except MeasureError:
        return 0.0


def trim(job):
    """vctrl that puts the cal-mode f0 nearest F_TRIM, by bisection over TRIM_STEPS runs."""
    corner, buffer_path, ladder, folder, core = job
    low, high = 0.0, VDD
    best = (math.inf, None, 0.0)
    for step in range(TRIM_STEPS):
        vctrl = (low + high) / 2
        where = Path(folder) / f"step{step}"
        run_ngspice(where, deck(corner, 0, buffer_path, ladder, 3, vctrl=vctrl, trim=True), core, "trim.txt")
        f0 = cal_f0(where)
        print(f"trim {corner} step {step}: vctrl {vctrl:.4f} V, f0 {f0 / 1e9:.4f} GHz", flush=True)
        if f0 > 0 and abs(f0 - F_TRIM) < best[0]:
            best = (abs(f0 - F_TRIM), vctrl, f0)
        if f0 > F_TRIM:
            low = vctrl
        else:
            high = vctrl
    if best[1] is None:
        raise ChainError(f"trim at {corner}: the ring never ran rail to rail")
    return corner, best[1], best[2]


def cal_mode(job):
    """Least line margin of out with cal held high at the trimmed vctrl."""
    corner, buffer_path, ladder, folder, core, vctrl = job
    where = Path(folder)
    run_ngspice(where, deck(corner, 0, buffer_path, ladder, 3, vctrl=vctrl, trim=True, cal_run=True), core,
                pulsemeas.CAL_FILE)
    try:
        margin, line, _, _ = pulsemeas.cal_margin(str(where / pulsemeas.CAL_FILE), spectrum.LOAD_OHM, VDD)
    except MeasureError as error:
        raise ChainError(f"cal mode at {corner}: {error}") from error
    return corner, margin, line


def judge(results, corners):
    """Rows over codes and corners, with the worst line of each."""
    frequencies = spectrum.line_frequencies()
    limits = np.array([spectrum.mask_dbm(frequency) for frequency in frequencies])
    band = (frequencies > spectrum.BAND[0]) & (frequencies < spectrum.BAND[1])
    rows = []
    for corner in corners:
        for code in range(4):
            figures = results[(corner, code)]
            levels = np.array(figures["levels"])
            spare = limits - levels
            index = int(np.argmin(spare))
            rows.append((corner, code, float(levels[band].max()), float(spare[index]), frequencies[index],
                         spectrum.bandwidth(frequencies, levels), figures))
    lines = spectrum.judge({key: figures["levels"] for key, figures in results.items()}, corners)
    corner, code, frequency = lines["worst"]
    summary = {"margin": lines["margin_db"], "peak": lines["peak_dbm"], "bw": lines["bw10_mhz"] * 1e6,
               "energy": max(figures["energy_pj"] for figures in results.values()),
               "balance": max((figures["balance_psv"] for figures in results.values()), key=abs),
               "err": max(max(figures["err_out"], figures["err_mid"]) for figures in results.values()),
               "worst": f"{corner} code {code} at {frequency / 1e9:.1f} GHz"}
    return summary, rows


def evaluate(name, buffer_path, ladder, periods=3, corners=("tt", "ss", "ff"), split=False, work="build/study/chain",
             reuse=False, vctrl=None):
    check_ladder(ladder)
    if not Path(buffer_path).is_file():
        raise ChainError(f"no buffer netlist {buffer_path}")
    vctrl = vctrl or VCTRL
    jobs = []
    for corner in corners:
        for code in range(4):
            core = CORES[len(jobs) % len(CORES)]
            jobs.append((corner, code, buffer_path, ladder, periods, f"{work}/{name}/{corner}{code}", core, split, reuse,
                         vctrl[corner]))
    with ThreadPoolExecutor(len(CORES)) as pool:
        results = {(corner, code): figures for corner, code, figures in pool.map(one, jobs)}
    summary, rows = judge(results, corners)
    for corner, code, peak, margin, frequency, width, figures in rows:
        print(f"{name} {corner} code {code}: peak {peak:6.2f} dBm, margin {margin:6.2f} dB at {frequency / 1e9:.1f} GHz, "
              f"bw10 {width / 1e6:5.0f} MHz, energy {figures['energy_pj']:.2f} pJ, mid {figures['mid']:.3f} V, "
              f"start {figures['start_ps']:.1f} ps, bo swing {figures['bo_swing']:.3f} V, balance {figures['balance_psv']:+.1f} ps V, error {figures['err_out'] * 100:.2f}/{figures['err_mid'] * 100:.2f} %")
        if split:
            parts = ", ".join(f"{key} {value:.3f}" for key, value in figures["split_pj"].items())
            print(f"{name} {corner} code {code}: split pJ {parts}, return {figures['return_ua']:.2f} uA")
    for corner in corners:
        inside = [row for row in rows if row[0] == corner]
        margin = min(row[3] for row in inside)
        peak = max(row[2] for row in inside)
        print(f"{name} {corner}: margin {margin:.2f} dB, peak {peak:.2f} dBm, window {margin + peak + 50:.2f} dB, "
              f"balance {max((row[6]['balance_psv'] for row in inside), key=abs):+.1f} ps V")
    print(f"{name} SUMMARY margin {summary['margin']:.2f} dB ({summary['worst']}), peak {summary['peak']:.2f} dBm, "
          f"bw10 {summary['bw'] / 1e6:.0f} MHz, energy {summary['energy']:.2f} pJ, balance {summary['balance']:+.1f} ps V, "
          f"error {summary['err'] * 100:.2f} %")
    record = {"name": name, "ladder": ladder, "buffer": str(buffer_path), "periods": periods, "summary": summary,
              "cells": str(CELLS), "vctrl": {corner: vctrl[corner] for corner in corners},
              "results": [[corner, code, figures] for (corner, code), figures in results.items()]}
    Path(work).mkdir(parents=True, exist_ok=True)
    (Path(work) / f"{name}.json").write_text(json.dumps(record))
    return summary


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name")
    parser.add_argument("buffer", help="SPICE netlist of pg_buffer")
    parser.add_argument("ladder", help='JSON, {"series": [F...], "shunt": [ohm...]}')
    parser.add_argument("periods", nargs="?", type=int, default=3)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--cells", help="folder of the ring, glitch, bank and start netlists (default views/)")
    parser.add_argument("--filter", help="netlist of pg_filter in place of the ladder's (the ladder still names the run)")
    parser.add_argument("--split", action="store_true", help="one supply a sub-block")
    parser.add_argument("--reuse", action="store_true", help="measure finished runs of the same deck again")
    parser.add_argument("--cores", help="comma-separated CPUs, one ngspice run each (default 3,4,6,7)")
    parser.add_argument("--vctrl", help="tt=V,ss=V,ff=V in place of the recorded trims")
    parser.add_argument("--trim", action="store_true", help="trim vctrl in cal mode on these cells first")
    parser.add_argument("--cal", action="store_true", help="also judge out's lines in cal mode at the trim")
    options = parser.parse_args(arguments)
    global CELLS, CORES, FILTER
    if options.cells:
        CELLS = Path(options.cells).resolve()
    FILTER = options.filter
    try:
        if options.cores:
            CORES = [int(core) for core in options.cores.split(",")]
        ladder = json.loads(options.ladder)
        corners = tuple(options.corners.split(","))
        vctrl = dict(VCTRL)
        if options.vctrl:
            for item in options.vctrl.split(","):
                corner, _, level = item.partition("=")
                vctrl[corner] = float(level)
        if options.trim:
            jobs = [(corner, options.buffer, ladder, f"build/study/chain/{options.name}/trim_{corner}",
                     CORES[index % len(CORES)]) for index, corner in enumerate(corners)]
            with ThreadPoolExecutor(len(CORES)) as pool:
                for corner, level, f0 in pool.map(trim, jobs):
                    print(f"{options.name} trim {corner}: vctrl {level:.4f} V for {f0 / 1e9:.4f} GHz")
                    vctrl[corner] = level
        for corner in corners:
            if corner not in vctrl:
                raise ChainError(f"no trimmed vctrl at {corner}")
        if options.cal:
            jobs = [(corner, options.buffer, ladder, f"build/study/chain/{options.name}/cal_{corner}",
                     CORES[index % len(CORES)], vctrl[corner]) for index, corner in enumerate(corners)]
            with ThreadPoolExecutor(len(CORES)) as pool:
                for corner, margin, line in pool.map(cal_mode, jobs):
                    print(f"{options.name} cal mode {corner}: margin {margin:.2f} dB at {line / 1e9:.3f} GHz")
        evaluate(options.name, options.buffer, ladder, options.periods, corners, options.split, reuse=options.reuse,
                 vctrl=vctrl)
    except (ChainError, ValueError, json.JSONDecodeError, spectrum.ModelError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
