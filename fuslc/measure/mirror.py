import cmath
import math
import sys

from . import MeasureError, numeric_rows, run

STEP_COLUMNS = ("time", "vtail", "iout1", "iout2")
LEVEL_NAMES = ("tail_v", "iout1", "iout2")    # each operating point, as the bench prints it
LOOP_COLUMNS = ("frequency", "diode_re", "diode_im", "servo_re", "servo_im")
OUTPUTS = ("iout1", "iout2")
LOOPS = ("diode", "servo")

LEVEL_BAND = 1e-3       # V, departure from a flat tail level that finds a step
ON_LEVEL = 1e-5         # V, a sample this close to its level is not yet on the edge
STEP = 0.05             # V, tail step of the bench
STEP_TOLERANCE = 2e-3   # V
SETTLE_BAND = 0.01      # of the current at its operating point
LATE = 0.75             # of the hold, past which a current has not settled in the run


# READING THE BENCH FILES


def read_table(text, columns):
    """Rows of a `wrdata` written with its vector names: the header, then at least two rows
    whose first column rises."""
    lines = text.splitlines()
    filled = [index for index, line in enumerate(lines) if line.strip()]
    if not filled:
        raise MeasureError("empty file")

    # Named header
    header = tuple(lines[filled[0]].split())
    if header != columns:
        raise MeasureError(f"header {' '.join(header)!r}, expected {' '.join(columns)!r}")

    # Blank the header rather than drop it, so that faults keep their line numbers
    lines[filled[0]] = ""
    rows = numeric_rows("\n".join(lines), len(columns))
    if len(rows) < 2:
        raise MeasureError(f"{len(rows)} rows, expected at least two")
    for (_, earlier), (number, later) in zip(rows, rows[1:]):
        if later[0] <= earlier[0]:
            raise MeasureError(f"line {number}: {columns[0]} {later[0]:g} does not rise")
    return [values for _, values in rows]


def read_step(text):
    """Each column of the step bench's `wrdata` as a list; every output current positive."""
    rows = read_table(text, STEP_COLUMNS)
    columns = {name: [row[index] for row in rows] for index, name in enumerate(STEP_COLUMNS)}
    for output in OUTPUTS:
        for time, current in zip(columns["time"], columns[output]):
            if current <= 0:
                raise MeasureError(f"{output} carries {current:g} A at {time:g} s")
    return columns


def read_loops(text):
    """(frequencies, loop gains) of each loop in the loop bench's `wrdata`."""
    rows = read_table(text, LOOP_COLUMNS)
    frequencies = [row[0] for row in rows]
    if frequencies[0] <= 0:
        raise MeasureError(f"frequency {frequencies[0]:g} Hz")
    return {loop: (frequencies, [complex(row[1 + 2 * index], row[2 + 2 * index]) for row in rows])
            for index, loop in enumerate(LOOPS)}


# TAIL STEP SETTLING


def find_steps(tail):
    """(index of the last sample on the level before the edge, size in V) of each step of the
    tail voltage."""
    starts, levels = [], [tail[0]]
    direction = 0
    for index, value in enumerate(tail):
        level = levels[-1]

        # Samples that carry on in the step's direction are still its edge, so the level a
        # step reaches is the far end of its edge
        if direction * (value - level) > 0:
            levels[-1] = value
        elif abs(value - level) > LEVEL_BAND:
            # The outputs' drain capacitance draws current from the edge's first sample on,
            # so the step starts at the last sample still on the level.
            start = index - 1
            while start > 0 and abs(tail[start] - level) > ON_LEVEL:
                start -= 1
            starts.append(start)
            levels.append(value)
            direction = 1 if value > level else -1
    return [(start, after - before) for start, before, after in zip(starts, levels, levels[1:])]


def tail_steps(tail):
    """Start index of the up step and of the down step, the only two steps in the run."""
    steps = find_steps(tail)
    if len(steps) != 2:
        raise MeasureError(f"{len(steps)} steps of the tail voltage, expected an up and a down")
    for (start, size), sign, name in zip(steps, (1, -1), ("first", "second")):
        if abs(size - sign * STEP) > STEP_TOLERANCE:
            raise MeasureError(f"{name} tail step is {size * 1e3:+.1f} mV, "
                               f"expected {sign * STEP * 1e3:+.0f} mV")
    return [start for start, _ in steps]


def read_levels(text):
    """Tail voltage to (iout1, iout2) of each operating point that the bench printed as
    `name = value` lines, after one comment line."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not lines[0].startswith("*"):
        raise MeasureError("no comment line at the top of the operating points")
    values = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        expected = LEVEL_NAMES[len(values) % len(LEVEL_NAMES)]
        if len(fields) != 3 or fields[0] != expected or fields[1] != "=":
            raise MeasureError(f"line {number}: expected {expected} = value: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"line {number}: not a number: {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"line {number}: not finite: {line!r}")
        values.append(value)
    if not values or len(values) % len(LEVEL_NAMES):
        raise MeasureError(f"{len(values)} values, not whole operating points")
    levels = {}
    for index in range(0, len(values), len(LEVEL_NAMES)):
        tail, *currents = values[index:index + len(LEVEL_NAMES)]
        if min(currents) <= 0:
            raise MeasureError(f"an output carries {min(currents):g} A at {tail:g} V")
        levels[tail] = currents
    return levels


def level_at(levels, tail):
    """The operating point at a tail voltage that a step reached."""
    found = [voltage for voltage in levels if abs(voltage - tail) <= STEP_TOLERANCE]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} operating points at {tail:.4g} V, expected one")
    return levels[found[0]]


def settling_time(time, current, start, stop, final):
    """Seconds from time[start] until the current stays within 1 % of final, its operating
    point at the tail voltage after the step."""
    # The window holds the last sample on the level, the edge and the hold
    if stop - start < 3:
        raise MeasureError(f"no hold after the step at {time[start]:g} s")
    outside = [index for index in range(start, stop)
               if abs(current[index] / final - 1) > SETTLE_BAND]
    if not outside:
        return 0.0

    # Late last excursion
    last = outside[-1]
    hold = time[stop - 1] - time[start]
    if time[last] - time[start] > LATE * hold:
        raise MeasureError(f"still {100 * (current[last] / final - 1):+.2f} % off at "
                           f"{(time[last] - time[start]) * 1e9:.4g} ns of a "
                           f"{hold * 1e9:.4g} ns hold")

    # Band edge crossing, linear between samples
    error = current[last] / final - 1
    following = current[last + 1] / final - 1
    edge = math.copysign(SETTLE_BAND, error)
    crossing = time[last] + (time[last + 1] - time[last]) * (error - edge) / (error - following)
    return crossing - time[start]


def settling(columns, levels):
    """Worst settling time of both outputs after each step, against the operating points."""
    time = columns["time"]
    starts = tail_steps(columns["vtail"])
    bounds = zip(starts, [*(start + 1 for start in starts[1:]), len(time)])
    worst = {}
    for (start, stop), step in zip(bounds, ("up", "down")):
        finals = level_at(levels, columns["vtail"][stop - 1])
        times = []
        for output, final in zip(OUTPUTS, finals):
            try:
                times.append(settling_time(time, columns[output], start, stop, final))
            except MeasureError as error:
                raise MeasureError(f"{output} after the {step} step: {error}") from None
        worst[step] = max(times) * 1e9
    return {
        "settle_ns": max(worst.values()),
        "settle_up_ns": worst["up"],
        "settle_down_ns": worst["down"],
    }


# LOOP GAIN MARGINS


def unity_gain(frequencies, gains):
    """Unity-gain frequency in Hz and phase margin in degrees of a loop gain T, taken in the
    negative-feedback sense: PM = 180 + phase(T) where |T| first falls through 1."""
    first = gains[0]
    if abs(first) <= 1 or first.real <= 0:
        raise MeasureError(f"T = {first:.4g} at {frequencies[0]:g} Hz is not a "
                           "negative-feedback loop gain")

    # First fall through unity
    magnitudes = [abs(gain) for gain in gains]
    below = next((index for index in range(len(gains) - 1)
                  if magnitudes[index] >= 1 > magnitudes[index + 1]), None)
    if below is None:
        raise MeasureError(f"|T| stays above 1 up to {frequencies[-1]:g} Hz")
    if magnitudes[below + 1] == 0:
        raise MeasureError(f"T is zero at {frequencies[below + 1]:g} Hz")

    # Phase unwrapped from the first point
    phases = [math.degrees(cmath.phase(first))]
    for earlier, later in zip(gains[:below + 1], gains[1:below + 2]):
        phases.append(phases[-1] + math.degrees(cmath.phase(later / earlier)))

    # Both linear in log f
    high, low = math.log(magnitudes[below]), math.log(magnitudes[below + 1])
    share = high / (high - low)
    log_unity = (math.log(frequencies[below])
                 + share * math.log(frequencies[below + 1] / frequencies[below]))
    phase = phases[below] + share * (phases[below + 1] - phases[below])
    return math.exp(log_unity), 180 + phase


def loop_margins(loops):
    figures = {}
    for loop in LOOPS:
        try:
            unity, margin = unity_gain(*loops[loop])
        except MeasureError as error:
            raise MeasureError(f"{loop} loop: {error}") from None
        figures[f"{loop}_loop_fu_mhz"] = unity / 1e6
        figures[f"{loop}_loop_pm_deg"] = margin
    figures["loop_pm_deg"] = min(figures[f"{loop}_loop_pm_deg"] for loop in LOOPS)
    return figures


# REPORT


def report(levels, columns, loops):
    return {**settling(columns, levels), **loop_margins(loops)}


def main(argv=None):
    # The operating points come first, for the settling of the step file that follows them
    levels = {}

    def read_points(text):
        levels.update(read_levels(text))
        return {}

    return run("mirror", argv, read_points, lambda text: settling(read_step(text), levels),
               lambda text: loop_margins(read_loops(text)),
               files=("LEVELFILE", "STEPFILE", "LOOPFILE"))


if __name__ == "__main__":
    sys.exit(main())
