"""Ring oscillator measures"""

import math
import os
import sys

TUNE_STEPS = 13
CYCLES = 8
SETTLE_S = 0.5e-9
LOW_SWING = 0.2
HIGH_SWING = 0.8
STARTUP_WINDOW_S = 2e-9
STARTUP_GROWTH = 10.0
STARTUP_POINTS = ("v00", "v12")


class MeasureError(Exception):
    pass


def read_table(path):
    """Return (times, columns) of every signal in an ngspice wrdata file."""
    times, columns = [], None
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error

    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: not a number row") from error
            if any(math.isnan(x) or math.isinf(x) for x in row):
                raise MeasureError(f"{path}:{number}: nan or inf in row")
            if len(row) % 2 or (columns is not None and len(row) != 2 * len(columns)):
                raise MeasureError(f"{path}:{number}: short or odd row")
            if columns is None:
                columns = [[] for _ in range(len(row) // 2)]
            times.append(row[0])
            for index, column in enumerate(columns):
                column.append(row[2 * index + 1])

    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not rise")
    return times, columns


def read_wrdata(path, column=1):
    """Return (times, values) of one signal from an ngspice wrdata file."""
    times, columns = read_table(path)
    if column > len(columns):
        raise MeasureError(f"{path}: no column {column}")
    return times, columns[column - 1]


def rising_crossings(times, values, level):
    """Interpolated times at which the signal rises through level."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def falling_crossings(times, values, level):
    """Interpolated times at which the signal falls through level."""
    return rising_crossings(times, [-value for value in values], -level)


def value_at(times, values, when):
    """Linearly interpolated value at time when."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"no sample at {when:.4g} s")
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            fraction = (when - times[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def mean_over(times, values, first, last):
    """Time average of the signal from first to last, by the trapezoid rule."""
    if not times[0] <= first < last <= times[-1]:
        raise MeasureError(f"window {first:.4g} s to {last:.4g} s is outside the waveform")
    points = [(first, value_at(times, values, first))]
    points += [(t, v) for t, v in zip(times, values) if first < t < last]
    points.append((last, value_at(times, values, last)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (last - first)


def ring_f0(times, values, vdd, start, cycles=CYCLES):
    """Oscillation frequency in Hz over `cycles` periods after `start`, or 0.

    A result of 0 means the ring did not run: fewer than cycles + 1 rising
    crossings of vdd/2, or a cycle whose swing stays above 0.2 vdd or below
    0.8 vdd.
    """
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    if times[-1] <= start:
        raise MeasureError("the waveform ends before the window starts")

    window = [(t, v) for t, v in zip(times, values) if t >= start]
    crossings = rising_crossings([t for t, _ in window], [v for _, v in window], vdd / 2)
    if len(crossings) < cycles + 1:
        return 0.0

    # Judge the swing cycle by cycle, so that a ring that dies out is not counted
    edges = crossings[: cycles + 1]
    for first, last in zip(edges, edges[1:]):
        inside = [v for t, v in window if first <= t <= last]
        if not inside or min(inside) >= LOW_SWING * vdd or max(inside) <= HIGH_SWING * vdd:
            return 0.0
    return cycles / (edges[-1] - edges[0])


def tune_figures(frequencies):
    """Least and greatest f0 of the running steps, and whether f0 falls at every step."""
    if not frequencies:
        raise MeasureError("no sweep steps")
    if any(f < 0 or math.isnan(f) for f in frequencies):
        raise MeasureError("f0 must be a number of at least 0")

    running = [f for f in frequencies if f > 0]
    falling = all(later < earlier for earlier, later in zip(frequencies, frequencies[1:]))
    return {
        "f0_min": min(running) if running else 0.0,
        "f0_max": max(running) if running else 0.0,
        "monotonic": 1 if len(running) == len(frequencies) and falling else 0,
    }


def startup_growth(times, values, kick_end, window=STARTUP_WINDOW_S):
    """Kick, largest later deviation from the equilibrium, and their ratio.

    The equilibrium is the first sample, which is the operating point that the
    transient starts from. The kick is the deviation at kick_end.
    """
    if times[-1] < kick_end + window:
        raise MeasureError("the waveform ends before the growth window does")
    equilibrium = values[0]
    kick = abs(value_at(times, values, kick_end) - equilibrium)
    if kick == 0:
        raise MeasureError("the kick did not move the node")

    later = [abs(v - equilibrium) for t, v in zip(times, values) if kick_end < t <= kick_end + window]
    swing = max(later)
    return kick, swing, swing / kick


def first_edge(times, values, level):
    """Time of the first rising crossing of level, which must exist."""
    crossings = rising_crossings(times, values, level)
    if not crossings:
        raise MeasureError(f"no rising edge through {level:.4g}")
    return crossings[0]


def first_periods(times, mon, start, vdd, count=2):
    """Frequency in Hz of the first `count` whole periods of mon after start rises.

    The periods run between the rising vdd/2 crossings of mon that follow the
    rising vdd/2 crossing of start. Crossings before that edge do not count.
    """
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    if count < 1:
        raise MeasureError("count must be at least 1")

    starts = rising_crossings(times, start, vdd / 2)
    if not starts:
        raise MeasureError("start never rises through vdd/2")
    edges = [t for t in rising_crossings(times, mon, vdd / 2) if t > starts[0]]
    if len(edges) < count + 1:
        raise MeasureError(f"{len(edges)} rising edges of mon after start, {count + 1} needed")
    return count / (edges[count] - edges[0])


def read_step(path):
    """Times, mon, start, vdd and supply current of one bench run.

    Columns: mon, start, vdd, supply current.
    """
    times, columns = read_table(path)
    if len(columns) != 4:
        raise MeasureError(f"{path}: expected 4 signals, found {len(columns)}")
    mon, start, supply, current = columns
    vdd = supply[0]
    if vdd <= 0:
        raise MeasureError(f"{path}: vdd must be positive")
    return times, mon, start, vdd, current


def step_figures(times, mon, start, vdd, current):
    """f0 in Hz and stop-state supply current in A of one bench run."""
    # Average the stop current over the first half of the time before start
    # rises, because the gate charge of the start edge would swamp a leakage.
    edge = first_edge(times, start, vdd / 2)
    stop_current = mean_over(times, current, times[0], (times[0] + edge) / 2)
    return ring_f0(times, mon, vdd, edge + SETTLE_S), stop_current


def tune_step(path):
    """f0 in Hz and stop-state supply current in A of one sweep step."""
    return step_figures(*read_step(path))


def run_report(tool, command, report, usage, arguments):
    """Run report(FOLDER) for the arguments `COMMAND [FOLDER]`, FOLDER defaulting to $SIGNOFF_DIR.

    Returns 2 on wrong usage and 1 when a measure fails, after printing why.
    """
    if not arguments or arguments[0] != command or len(arguments) > 2:
        print(usage, file=sys.stderr)
        return 2

    try:
        folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no folder given and SIGNOFF_DIR is not set")
        report(folder)
    except (MeasureError, ValueError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    return 0


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


def report_tune(folder):
    frequencies, currents = [], []
    for step in range(TUNE_STEPS):
        name = f"tune_v{step:02d}.txt"
        f0, current = tune_step(os.path.join(folder, name))
        print(f"ringmeas: {name} f0 {f0 / 1e9:.4f} GHz", file=sys.stderr)
        frequencies.append(f0)
        currents.append(current)

    figures = tune_figures(frequencies)
    for step, f0 in enumerate(frequencies):
        print_figure(f"f0_v{step:02d}_ghz", f0 / 1e9)
    print_figure("f0_min_ghz", figures["f0_min"] / 1e9)
    print_figure("f0_max_ghz", figures["f0_max"] / 1e9)
    print(f"monotonic = {figures['monotonic']}")
    print_figure("stop_current_ua", max(currents) * 1e6, 6)


def report_ring(folder):
    path = os.path.join(folder, "ring.txt")
    times, mon, start, vdd, current = read_step(path)
    f0, _ = step_figures(times, mon, start, vdd, current)
    first = first_periods(times, mon, start, vdd)

    # Fail a ring that does not settle, because it must not pass as a ratio of 0 or inf
    if f0 == 0:
        raise MeasureError(f"{path}: no settled f0, so first_ratio can't be formed")
    print(f"ringmeas: ring.txt f0 {f0 / 1e9:.4f} GHz, first two periods {first / 1e9:.4f} GHz",
          file=sys.stderr)

    print_figure("f0_ghz", f0 / 1e9)
    print_figure("first2_ghz", first / 1e9)
    print_figure("first_ratio", first / f0)


def report_startup(folder):
    results = []
    for point in STARTUP_POINTS:
        name = f"startup_{point}.txt"
        times, columns = read_table(os.path.join(folder, name))
        if len(columns) != 2:
            raise MeasureError(f"{name}: expected 2 signals, found {len(columns)}")
        mon, kick_drive = columns
        kick_ends = falling_crossings(times, kick_drive, max(kick_drive) / 2)
        if not kick_ends:
            raise MeasureError(f"{name}: no kick")

        kick, swing, growth = startup_growth(times, mon, kick_ends[-1])
        print(f"ringmeas: {name} growth {growth:.2f}", file=sys.stderr)
        results.append((point, kick, swing, growth))

    for point, kick, swing, growth in results:
        print_figure(f"kick_{point}_mv", kick * 1e3, 3)
        print_figure(f"swing_{point}_mv", swing * 1e3, 3)
        print_figure(f"growth_{point}", growth, 3)
    grows = all(growth >= STARTUP_GROWTH for _, _, _, growth in results)
    print(f"grows = {int(grows)}")


REPORTS = {"tune": report_tune, "ring": report_ring, "startup": report_startup}

USAGE = """usage: ringmeas.py tune|ring|startup [FOLDER]
       ringmeas.py f0 FILE VDD START_S [CYCLES]
FOLDER defaults to $SIGNOFF_DIR."""


def main(arguments):
    if not arguments:
        print(USAGE, file=sys.stderr)
        return 2
    command, rest = arguments[0], arguments[1:]

    try:
        if command == "f0" and len(rest) in (3, 4):
            times, values = read_wrdata(rest[0])
            cycles = int(rest[3]) if len(rest) == 4 else CYCLES
            f0 = ring_f0(times, values, float(rest[1]), float(rest[2]), cycles)
            print_figure("f0_ghz", f0 / 1e9)
        elif command in REPORTS and len(rest) <= 1:
            folder = rest[0] if rest else os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("no folder given and SIGNOFF_DIR is not set")
            REPORTS[command](folder)
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (MeasureError, ValueError) as error:
        print(f"ringmeas: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
