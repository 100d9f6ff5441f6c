import math
from pathlib import Path

import pytest

from fuslc.measure import MeasureError, load, mirror

I0 = 6e-3               # A, each output's current
LEVEL = 0.25            # V, tail voltage before the up step
DT = 1e-12              # s, sample spacing of the synthetic step runs
DT_NS = DT * 1e9
EDGE = 20               # samples, 20 ps edge of each tail step
UP, DOWN, END = 1000, 6000, 11000     # sample of each step's start, and the last sample
TAU = 0.2e-9            # s
AMPLITUDE = 0.1         # of I0, each output's first excursion after a step

# At 100 points a decade the linear steps in log f read within 0.002 degrees and 0.01 MHz
# of the closed forms here. The tolerances leave five times that and still split 44.89
# from 45.16 degrees.
POINTS_PER_DECADE = 100
PM_ABS = 0.01           # degrees
FU_ABS = 0.1            # MHz


def table(columns, rows):
    lines = [" ".join(f"{name:<15}" for name in columns)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def hand_settling(tau, amplitude=AMPLITUDE):
    """ns until I0 * amplitude * exp(-t / tau) falls to 1 % of I0."""
    return tau * math.log(amplitude / 0.01) * 1e9


# STEP RUNS


def edge(sample, start, size):
    return size * min(max((sample - start) / EDGE, 0.0), 1.0)


def tail_voltage(sample):
    return LEVEL + edge(sample, UP, 0.05) + edge(sample, DOWN, -0.05)


def settling_current(tau, sign):
    def current(elapsed):
        return I0 * (1 + sign * AMPLITUDE * math.exp(-elapsed / tau))
    return current


def step_rows(up=(None, None), down=(None, None), tail=tail_voltage):
    """Rows of a step run: each output follows its (up, down) current of the time since the
    step started, first-order settling by default."""
    outputs = []
    for index in range(2):
        up_current = up[index] or settling_current(TAU, 1)
        down_current = down[index] or settling_current(TAU, -1)
        outputs.append((up_current, down_current))

    # Samples of the run
    rows = []
    for sample in range(END + 1):
        time = sample * DT
        currents = []
        for up_current, down_current in outputs:
            if sample > DOWN:
                currents.append(down_current((sample - DOWN) * DT))
            elif sample > UP:
                currents.append(up_current((sample - UP) * DT))
            else:
                currents.append(I0)
        rows.append([time, tail(sample), *currents])
    return rows


def step_text(**cases):
    return table(mirror.STEP_COLUMNS, step_rows(**cases))


def levels_text(points=((LEVEL, I0, I0), (LEVEL + 0.05, I0, I0))):
    """The operating points as the bench prints them, after its comment line."""
    lines = ["* tail servo operating points"]
    for tail, first, second in points:
        lines += [f"tail_v = {tail:.10g}", f"iout1 = {first:.10g}", f"iout2 = {second:.10g}"]
    return "\n".join(lines) + "\n"


def settled(text, levels=None):
    return mirror.settling(mirror.read_step(text), mirror.read_levels(levels or levels_text()))


def test_first_order_settling_by_hand():
    values = settled(step_text())

    # Hand value
    assert hand_settling(TAU) == pytest.approx(0.4605, abs=1e-4)

    # The interpolated crossing lies in the same sample step as the true one
    for name in ("settle_ns", "settle_up_ns", "settle_down_ns"):
        assert values[name] == pytest.approx(hand_settling(TAU), abs=DT_NS), name


def test_steps_start_at_the_first_sample_off_the_level():
    assert mirror.find_steps([tail_voltage(sample) for sample in range(END + 1)]) == [
        (UP, pytest.approx(0.05, abs=1e-12)), (DOWN, pytest.approx(-0.05, abs=1e-12))]


@pytest.mark.parametrize("hand, outside", [(1.02, True), (0.98, False)])
def test_settling_near_one_nanosecond_reads_on_its_side(hand, outside):
    slow = settling_current(hand * 1e-9 / math.log(10), 1)
    values = settled(step_text(up=(slow, None)))
    assert values["settle_ns"] == pytest.approx(hand, abs=DT_NS)
    assert (values["settle_ns"] > 1) == outside


@pytest.mark.parametrize("output, step", [(0, "up"), (1, "up"), (0, "down"), (1, "down")])
def test_worst_output_and_step_is_reported(output, step):
    slow_tau = 0.5e-9
    sign = 1 if step == "up" else -1
    currents = [None, None]
    currents[output] = settling_current(slow_tau, sign)
    values = settled(step_text(**{step: tuple(currents)}))
    other = "down" if step == "up" else "up"
    assert values["settle_ns"] == pytest.approx(hand_settling(slow_tau), abs=DT_NS)
    assert values[f"settle_{step}_ns"] == pytest.approx(hand_settling(slow_tau), abs=DT_NS)
    assert values[f"settle_{other}_ns"] == pytest.approx(hand_settling(TAU), abs=DT_NS)


def test_current_inside_the_band_settles_at_once():
    def flat(elapsed):
        return I0 * 1.005
    values = settled(step_text(up=(flat, flat), down=(flat, flat)))
    assert values == {"settle_ns": 0, "settle_up_ns": 0, "settle_down_ns": 0}


def test_ringing_to_the_end_has_not_settled():
    def ringing(elapsed):
        return I0 * (1 + 0.05 * math.sin(2 * math.pi * elapsed / 0.5e-9))
    with pytest.raises(MeasureError, match="iout2 after the down step"):
        settled(step_text(down=(None, ringing)))


def test_drift_through_the_hold_has_not_settled():
    def drifting(elapsed):
        return I0 * (1 + 0.05 * elapsed / ((DOWN - UP) * DT))
    with pytest.raises(MeasureError, match="iout1 after the up step"):
        settled(step_text(up=(drifting, None)))


def shifted(shape):
    def voltage(sample):
        return LEVEL + shape(sample)
    return voltage


@pytest.mark.parametrize("shape, says", [
    (lambda sample: 0.0, "0 steps"),
    (lambda sample: edge(sample, UP, 0.05), "1 steps"),
    (lambda sample: edge(sample, UP, 0.05) + edge(sample, DOWN, 0.05), "1 steps"),
    (lambda sample: edge(sample, UP, -0.05) + edge(sample, DOWN, 0.05), "first tail step"),
    (lambda sample: edge(sample, UP, 0.05) + edge(sample, DOWN, -0.03), "second tail step"),
    (lambda sample: edge(sample, UP, 0.047) + edge(sample, DOWN, -0.047), "first tail step"),
    (lambda sample: (edge(sample, UP, 0.05) + edge(sample, DOWN, -0.05)
                     + edge(sample, 9000, 0.005)), "3 steps"),
])
def test_steps_not_as_expected_fail(shape, says):
    with pytest.raises(MeasureError, match=says):
        settled(step_text(tail=shifted(shape)))


def test_step_sizes_within_two_millivolts_pass():
    shape = shifted(lambda sample: edge(sample, UP, 0.0519) + edge(sample, DOWN, -0.0481))
    points = ((LEVEL + 0.0519, I0, I0), (LEVEL + 0.0038, I0, I0))
    assert settled(step_text(tail=shape), levels_text(points))["settle_ns"] == pytest.approx(
        hand_settling(TAU), abs=DT_NS)


def test_step_at_the_last_sample_leaves_no_hold():
    rows = step_rows(tail=shifted(lambda sample: edge(sample, UP, 0.05)))
    rows[-1][1] = LEVEL
    with pytest.raises(MeasureError, match="no hold"):
        settled(table(mirror.STEP_COLUMNS, rows))


# LOOP GAINS


def frequencies(low=1e3, high=1e11):
    decades = math.log10(high / low)
    count = round(decades * POINTS_PER_DECADE)
    return [low * 10 ** (index / POINTS_PER_DECADE) for index in range(count + 1)]


def two_poles(gain, first, second):
    def loop_gain(frequency):
        return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return loop_gain


def two_pole_margin(gain, first, second):
    """fu in MHz and PM in degrees where (1 + f^2/p1^2)(1 + f^2/p2^2) = A^2, a quadratic
    in f^2."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return unity / 1e6, margin


def loop_text(diode, servo, sweep=None):
    rows = []
    for frequency in sweep or frequencies():
        row = [frequency]
        for loop_gain in (diode, servo):
            value = loop_gain(frequency)
            row += [value.real, value.imag]
        rows.append(row)
    return table(mirror.LOOP_COLUMNS, rows)


def margins(text):
    return mirror.loop_margins(mirror.read_loops(text))


BELOW_45 = (1000, 1e6, 700e6)
ABOVE_45 = (1000, 1e6, 710e6)
WIDE = (1000, 1e6, 3e9)


@pytest.mark.parametrize("poles, under", [(BELOW_45, True), (ABOVE_45, False), (WIDE, False)])
def test_two_pole_margin_by_hand(poles, under):
    unity, margin = two_pole_margin(*poles)
    values = margins(loop_text(two_poles(*poles), two_poles(*WIDE)))
    assert values["diode_loop_fu_mhz"] == pytest.approx(unity, abs=FU_ABS)
    assert values["diode_loop_pm_deg"] == pytest.approx(margin, abs=PM_ABS)
    assert (values["diode_loop_pm_deg"] < 45) == under


def test_hand_values_of_the_two_pole_cases():
    assert two_pole_margin(*BELOW_45) == (pytest.approx(704.72, abs=0.01),
                                          pytest.approx(44.889, abs=0.001))
    assert two_pole_margin(*ABOVE_45) == (pytest.approx(708.07, abs=0.01),
                                          pytest.approx(45.159, abs=0.001))


def test_phase_past_minus_180_is_unwrapped():
    # Three poles at 100 MHz and A = 27 cross where (1 + x^2)^1.5 = 27, so x = sqrt(8)
    def three_poles(frequency):
        return 27 / (1 + 1j * frequency / 100e6) ** 3
    values = margins(loop_text(three_poles, two_poles(*WIDE)))
    assert values["diode_loop_fu_mhz"] == pytest.approx(100 * math.sqrt(8), abs=FU_ABS)
    assert values["diode_loop_pm_deg"] == pytest.approx(
        180 - 3 * math.degrees(math.atan(math.sqrt(8))), abs=PM_ABS)
    assert values["diode_loop_pm_deg"] < 0


@pytest.mark.parametrize("diode, servo", [(BELOW_45, ABOVE_45), (ABOVE_45, BELOW_45)])
def test_least_margin_of_the_two_loops(diode, servo):
    values = margins(loop_text(two_poles(*diode), two_poles(*servo)))
    least = two_pole_margin(*BELOW_45)[1]
    assert values["loop_pm_deg"] == pytest.approx(least, abs=PM_ABS)
    assert values["loop_pm_deg"] == min(values["diode_loop_pm_deg"], values["servo_loop_pm_deg"])
    assert values["servo_loop_fu_mhz"] == pytest.approx(two_pole_margin(*servo)[0], abs=FU_ABS)


@pytest.mark.parametrize("diode, says", [
    (lambda frequency: -two_poles(*WIDE)(frequency), "not a negative-feedback"),
    (lambda frequency: 0.5 * two_poles(1, 1e6, 1e9)(frequency), "not a negative-feedback"),
    (lambda frequency: complex(10, 0), "diode loop: .*stays above 1"),
])
def test_loop_gain_without_a_crossing_fails(diode, says):
    with pytest.raises(MeasureError, match=says):
        margins(loop_text(diode, two_poles(*WIDE)))


def test_sweep_ending_before_the_crossing_fails():
    with pytest.raises(MeasureError, match="servo loop: .*stays above 1"):
        margins(loop_text(two_poles(10, 1e6, 1e9), two_poles(*WIDE),
                          sweep=frequencies(1e3, 1e8)))


# GARBLED FILES


STEP_ROW = "0.0 0.25 6e-3 6e-3\n"
STEP_HEADER = " time vtail iout1 iout2\n"
LOOP_HEADER = " frequency diode_re diode_im servo_re servo_im\n"
LOOP_ROW = "1e3 10 0 10 0\n"


@pytest.mark.parametrize("text, says", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    (" time vtail iout2 iout1\n" + STEP_ROW * 2, "header"),
    (" time vtail iout1\n" + STEP_ROW * 2, "header"),
    (STEP_ROW * 2, "header"),
    (STEP_HEADER, "0 rows"),
    (STEP_HEADER + STEP_ROW, "1 rows"),
    (STEP_HEADER + STEP_ROW + "1e-12 0.25 6e-3\n", "line 3: 3 fields"),
    (STEP_HEADER + STEP_ROW + "1e-12 0.25 6e-3 6e-3 0\n", "line 3: 5 fields"),
    (STEP_HEADER + STEP_ROW + "1e-12 0.25 6e-3 x\n", "not a number"),
    (STEP_HEADER + STEP_ROW + "1e-12 nan 6e-3 6e-3\n", "not finite"),
    (STEP_HEADER + STEP_ROW + "1e-12 0.25 inf 6e-3\n", "not finite"),
    (STEP_HEADER + STEP_ROW + "0.0 0.25 6e-3 6e-3\n", "line 3: time 0 does not rise"),
    (STEP_HEADER + "1e-12 0.25 6e-3 6e-3\n" + STEP_ROW, "line 3: time 0 does not rise"),
    (STEP_HEADER + STEP_ROW + "1e-12 0.25 0 6e-3\n", "iout1 carries 0 A"),
    (STEP_HEADER + STEP_ROW + "1e-12 0.25 6e-3 -1e-9\n", "iout2 carries -1e-09 A"),
])
def test_garbled_step_file_fails(text, says):
    with pytest.raises(MeasureError, match=says):
        mirror.read_step(text)


@pytest.mark.parametrize("text, says", [
    ("", "empty file"),
    (" frequency servo_re servo_im diode_re diode_im\n" + LOOP_ROW * 2, "header"),
    (LOOP_HEADER + LOOP_ROW, "1 rows"),
    (LOOP_HEADER + LOOP_ROW + "1e4 10 0 10\n", "4 fields"),
    (LOOP_HEADER + LOOP_ROW + "1e4 10 0 -inf 0\n", "not finite"),
    (LOOP_HEADER + LOOP_ROW + "1e4 10 0 10 1e-3j\n", "not a number"),
    (LOOP_HEADER + LOOP_ROW + LOOP_ROW, "frequency 1000 does not rise"),
    (LOOP_HEADER + "0 10 0 10 0\n" + LOOP_ROW, "frequency 0 Hz"),
    (LOOP_HEADER + "-1e3 10 0 10 0\n" + LOOP_ROW, "frequency -1000 Hz"),
])
def test_garbled_loop_file_fails(text, says):
    with pytest.raises(MeasureError, match=says):
        mirror.read_loops(text)


# COMMAND LINE


@pytest.fixture
def bench_files(tmp_path):
    def write(step, loop, levels=levels_text()):
        paths = [tmp_path / "mirror_levels.dat", tmp_path / "mirror_step.dat",
                 tmp_path / "mirror_loop.dat"]
        for path, text in zip(paths, (levels, step, loop)):
            if text is not None:
                path.write_text(text)
        return [str(path) for path in paths]
    return write


def test_printed_figures_read_back_as_reported(printed):
    step = step_text(up=(settling_current(0.3456789e-9, 1), None))
    loop = loop_text(two_poles(1234.5, 1.2345e6, 0.987654e9), two_poles(*ABOVE_45))
    expected = mirror.report(mirror.read_levels(levels_text()), mirror.read_step(step),
                             mirror.read_loops(loop))
    assert list(expected) == ["settle_ns", "settle_up_ns", "settle_down_ns",
                              "diode_loop_fu_mhz", "diode_loop_pm_deg",
                              "servo_loop_fu_mhz", "servo_loop_pm_deg", "loop_pm_deg"]
    printed(mirror.main, (levels_text(), step, loop), expected)


@pytest.mark.parametrize("missing", [0, 1, 2])
def test_missing_file_fails(bench_files, capsys, missing):
    texts = [levels_text(), step_text(), loop_text(two_poles(*WIDE), two_poles(*WIDE))]
    texts[missing] = None
    paths = bench_files(texts[1], texts[2], texts[0])
    with pytest.raises(MeasureError, match="was not written"):
        load(Path(paths[missing]), mirror.read_step)
    assert mirror.main(paths) == 1
    assert f"{paths[missing]} was not written" in capsys.readouterr().err


def test_garbled_file_fails_in_main(bench_files, capsys):
    loop = loop_text(two_poles(*WIDE), two_poles(*WIDE))
    assert mirror.main(bench_files("time vtail\n1 x\n", loop)) == 1
    error = capsys.readouterr().err
    assert error.startswith("mirror: ") and "mirror_step.dat: header" in error


def test_binary_file_fails_in_main(bench_files, tmp_path, capsys):
    paths = bench_files(None, None, None)
    (tmp_path / "mirror_levels.dat").write_text(levels_text())
    (tmp_path / "mirror_step.dat").write_bytes(b"\xff\xfe\x00garbage")
    assert mirror.main(paths) == 1
    assert "mirror_step.dat" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["levels.dat", "step.dat"],
                                  ["levels.dat", "step.dat", "loop.dat", "extra.dat"]])
def test_wrong_argument_count_prints_usage(argv, capsys):
    assert mirror.main(argv) == 2
    assert capsys.readouterr().err.startswith("usage: python -m fuslc.measure.mirror")


# OPERATING POINTS


def slow_tail(elapsed):
    # A current 1.5 % low that creeps back with 29 ns, the time constant of the first cut's
    # gate bus: settled against the end of its own hold it would read at once.
    return I0 * (1 - 0.015 * math.exp(-elapsed / 29e-9))


def test_a_slow_tail_has_not_settled_against_its_operating_point():
    with pytest.raises(MeasureError, match="iout1 after the up step: still -1.26 % off at 5 ns"):
        settled(step_text(up=(slow_tail, None)))


def test_settling_is_read_against_the_operating_point():
    # Each output ends its hold 0.5 % above its operating point, so against the end of the hold
    # both would read 0.4605 ns; against the operating point they read longer.
    points = ((LEVEL, I0 / 1.005, I0 / 1.005), (LEVEL + 0.05, I0 / 1.005, I0 / 1.005))
    values = settled(step_text(), levels_text(points))
    amplitude = (1 + AMPLITUDE) * 1.005 - 1
    # Excursion above 1 % of the lower point: 1.005 (1 + 0.1 exp(-t / tau)) = 1.01
    by_hand = TAU * math.log(AMPLITUDE * 1.005 / (1.01 - 1.005)) * 1e9
    assert amplitude > AMPLITUDE
    assert values["settle_up_ns"] == pytest.approx(by_hand, abs=DT_NS)
    assert values["settle_up_ns"] > hand_settling(TAU) + 0.1


@pytest.mark.parametrize("text, says", [
    ("", "comment"),
    ("tail_v = 0.25\niout1 = 0.006\niout2 = 0.006\n", "comment"),
    ("* points\ntail_v = 0.25\niout1 = 0.006\n", "whole operating points"),
    ("* points\ntail_v = 0.25\niout2 = 0.006\niout1 = 0.006\n", "expected iout1"),
    ("* points\ntail_v = 0.25\niout1 = x\niout2 = 0.006\n", "not a number"),
    ("* points\ntail_v = 0.25\niout1 = nan\niout2 = 0.006\n", "not finite"),
    ("* points\ntail_v = 0.25\niout1 = 0\niout2 = 0.006\n", "carries"),
    ("* points\n", "0 values"),
])
def test_garbled_operating_points_fail(text, says):
    with pytest.raises(MeasureError, match=says):
        mirror.read_levels(text)


@pytest.mark.parametrize("points", [
    ((LEVEL, I0, I0),),
    ((LEVEL, I0, I0), (LEVEL + 0.05, I0, I0), (LEVEL + 0.0505, I0, I0)),
])
def test_a_step_needs_exactly_one_operating_point(points):
    with pytest.raises(MeasureError, match="operating points at"):
        settled(step_text(), levels_text(points))
