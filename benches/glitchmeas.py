"""Glitch generator measures"""

import os
import sys

import glitch_stim as stim
from ringmeas import (MeasureError, falling_crossings, mean_over, print_figure, read_table,
                      rising_crossings, run_report)

COLUMNS = ("start", "din", "d0", "d1", "vdd", "supply", "din_current")
PULSE_DELAY_S = 2e-9
EDGE_TOLERANCE_S = 0.1e-9
END_TOLERANCE_S = 1e-12
FAILED_DNL = 9.99


def read_run(path):
    """Times, signals by name and VDD of one glitch bench run.

    VDD is the first sample of the v(vdd) column.
    """
    times, columns = read_table(path)
    if len(columns) != len(COLUMNS):
        raise MeasureError(f"{path}: expected {len(COLUMNS)} signals, found {len(columns)}")
    signals = dict(zip(COLUMNS, columns))
    vdd = signals["vdd"][0]
    if vdd <= 0:
        raise MeasureError(f"{path}: vdd must be positive")
    if times[-1] < stim.run_end() - END_TOLERANCE_S:
        raise MeasureError(f"{path}: the run ends at {times[-1] * 1e9:.3f} ns, "
                           f"before the schedule's {stim.run_end() * 1e9:.0f} ns")
    return times, signals, vdd


def din_edges(times, din, vdd):
    """Falling and rising VDD/2 crossings of din, which must follow the schedule."""
    found = {0: falling_crossings(times, din, vdd / 2), 1: rising_crossings(times, din, vdd / 2)}
    for level, crossings in found.items():
        kind = "rising" if level else "falling"
        planned = [when + stim.EDGE_S / 2 for when, new in stim.din_changes() if new == level]
        if len(crossings) != len(planned):
            raise MeasureError(f"din has {len(crossings)} {kind} edges, the schedule {len(planned)}")
        for seen, wanted in zip(crossings, planned):
            if abs(seen - wanted) > EDGE_TOLERANCE_S:
                raise MeasureError(f"din has a {kind} edge at {seen * 1e9:.3f} ns, "
                                   f"the schedule at {wanted * 1e9:.3f} ns")
    return found[0], found[1]


def start_pulses(times, start, vdd):
    """(rise, fall) of every start pulse at VDD/2, with None for an edge that is missing."""
    rises = rising_crossings(times, start, vdd / 2)
    falls = falling_crossings(times, start, vdd / 2)
    pulses = []
    for when, rising in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        if rising:
            pulses.append([when, None])
        elif pulses and pulses[-1][1] is None:
            pulses[-1][1] = when
        else:
            pulses.append([None, when])
    return [tuple(pulse) for pulse in pulses]


def in_raise_window(when):
    for code in stim.CODES:
        first, last = (stim.block_start(code) + edge for edge in stim.RAISE_WINDOW_S)
        if first <= when <= last:
            return True
    return False


def assign_pulses(pulses, din_falls, din_rises):
    """Widths of the pulses after each falling din edge, and every spurious pulse.

    A pulse belongs to a falling din edge when that edge is the last din edge
    before the pulse rises, at most 2 ns before it. Spurious pulses come back
    as (time, reason).
    """
    widths = {fall: [] for fall in din_falls}
    spurious = []
    edges = sorted([(t, False) for t in din_falls] + [(t, True) for t in din_rises])
    for rise, fall in pulses:
        if rise is None or fall is None:
            spurious.append((fall if rise is None else rise, "with an unpaired edge"))
            continue

        # Find the last din edge before the pulse
        before = [edge for edge in edges if edge[0] <= rise]
        last_edge, din_rose = before[-1] if before else (None, None)
        if din_rose is False and rise - last_edge <= PULSE_DELAY_S:
            widths[last_edge].append(fall - rise)
        elif in_raise_window(rise):
            spurious.append((rise, "in a code-raise window"))
        elif din_rose:
            spurious.append((rise, "after a rising din edge"))
        else:
            spurious.append((rise, "away from every falling din edge"))
    return widths, spurious


def case_dnl(widths):
    """Largest step error in LSB of one case's widths, code 0 first."""
    lsb = (widths[-1] - widths[0]) / (len(widths) - 1)
    if lsb <= 0 or min(widths) <= 0:
        return FAILED_DNL
    return max(abs((upper - lower) / lsb - 1) for lower, upper in zip(widths, widths[1:]))


def pulse_energy(times, supply, din_power, vdd, code):
    """Energy per pulse over the steady periods of one code."""
    first, last = (stim.block_start(code) + edge for edge in stim.ENERGY_WINDOW_S)
    span = last - first
    energy = vdd * mean_over(times, supply, first, last) * span
    energy += mean_over(times, din_power, first, last) * span
    return energy / stim.ENERGY_PULSES


def glitch_figures(times, signals, vdd):
    """Widths per case and code, their figures, the energy per code and the notes to print."""
    # Find the pulses and their din edges
    din_falls, din_rises = din_edges(times, signals["din"], vdd)
    pulses = start_pulses(times, signals["start"], vdd)
    widths_after, spurious = assign_pulses(pulses, din_falls, din_rises)

    # Name the falls by code and time in block
    planned = sorted((stim.block_start(code) + offset, code, offset)
                     for code in stim.CODES for offset in stim.DIN_FALLS_S)
    fall_at = {(code, offset): fall for (_, code, offset), fall in zip(planned, din_falls)}

    # Note every fall without exactly one pulse
    notes = []
    for fall in din_falls:
        count = len(widths_after[fall])
        if count != 1:
            notes.append(f"{count} start pulses after din falls at {fall * 1e9:.3f} ns")
    notes += [f"spurious start pulse at {when * 1e9:.3f} ns, {reason}" for when, reason in spurious]

    # Take the first pulse of each case
    widths = {}
    for case, offset in stim.CASE_FALLS_S.items():
        found = [widths_after[fall_at[(code, offset)]] for code in stim.CODES]
        widths[case] = [pulse[0] if pulse else 0.0 for pulse in found]

    # Judge the codes
    missing = any(not widths_after[fall] for fall in din_falls)
    rising = all(all(upper > lower for lower, upper in zip(row, row[1:])) for row in widths.values())
    single = all(len(found) == 1 for found in widths_after.values())
    steady = widths["steady"]

    # Sum the energy of each code
    din_power = [v * i for v, i in zip(signals["din"], signals["din_current"])]
    energies = [pulse_energy(times, signals["supply"], din_power, vdd, code) for code in stim.CODES]

    return {
        "widths": widths,
        "span": steady[-1] - steady[0] if min(steady[0], steady[-1]) > 0 else 0.0,
        "dnl": FAILED_DNL if missing else max(case_dnl(row) for row in widths.values()),
        "monotonic": 1 if rising and single and not spurious else 0,
        "energies": energies,
        "notes": notes,
    }


def report_glitch(folder):
    times, signals, vdd = read_run(os.path.join(folder, "glitch.txt"))
    figures = glitch_figures(times, signals, vdd)
    widths = figures["widths"]

    # Report progress on stderr
    for index, code in enumerate(stim.CODES):
        print(f"glitchmeas: code {code} steady {widths['steady'][index] * 1e12:.2f} ps, "
              f"first {widths['first'][index] * 1e12:.2f} ps, "
              f"change {widths['change'][index] * 1e12:.2f} ps, "
              f"{figures['energies'][index] * 1e12:.4f} pJ a pulse", file=sys.stderr)
    for note in figures["notes"]:
        print(f"glitchmeas: {note}", file=sys.stderr)

    for code, width in zip(stim.CODES, widths["steady"]):
        print_figure(f"width{code}_ps", width * 1e12, 2)
    print_figure("span_ps", figures["span"] * 1e12, 2)
    print_figure("dnl_lsb", figures["dnl"], 3)
    print(f"monotonic = {figures['monotonic']}")
    print_figure("energy_pj", max(figures["energies"]) * 1e12)
    for code, energy in zip(stim.CODES, figures["energies"]):
        print_figure(f"energy{code}_pj", energy * 1e12)
    for case in ("first", "change"):
        for code, width in zip(stim.CODES, widths[case]):
            print_figure(f"{case}_width{code}_ps", width * 1e12, 2)


USAGE = """usage: glitchmeas.py glitch [FOLDER]
FOLDER defaults to $SIGNOFF_DIR."""


def main(arguments):
    return run_report("glitchmeas", "glitch", report_glitch, USAGE, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
