import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fuslc.measure import mirror

BENCH = Path(__file__).parents[1] / "benches" / "mirror.sp"

# Two loops of known gain in place of the servo: each is a transconductance into an RC, then a
# second transconductance into the driver's own RC, which the next stage loads with a resistor.
# The loads are as low as the drivers' impedance, so a voltage injection alone reads wrong.
LOOPS = {
    "diode": dict(driver="IBIAS", load="xb", gm1=10e-3, r1=1e3, c1=1e-12, gm2=10e-3, rs=2e3,
                  cs=0.5e-12, rl=2e3),
    "servo": dict(driver="d", load="db", gm1=3e-3, r1=2e3, c1=2e-12, gm2=6e-3, rs=5e3,
                  cs=0.2e-12, rl=1e3),
}


def loop_gain(loop, frequency):
    """The loop gain by hand: gm1 R1 / (1 + s R1 C1) times gm2 (Rs || RL || 1 / s Cs)."""
    s = 2j * math.pi * frequency
    first = loop["gm1"] * loop["r1"] / (1 + s * loop["r1"] * loop["c1"])
    second = loop["gm2"] / (1 / loop["rs"] + 1 / loop["rl"] + s * loop["cs"])
    return first * second


def by_hand(loop):
    """Unity-gain frequency (MHz) and phase margin (degrees), by bisection on |T| = 1."""
    low, high = 1e3, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(loop, middle)) > 1 else (low, middle)
    frequency = math.sqrt(low * high)
    return frequency / 1e6, 180 + math.degrees(cmath.phase(loop_gain(loop, frequency)))


def stand_in():
    """The bench's injection points with the two known loops behind them."""
    found = re.search(r"^\.subckt tail_servo_loop .*?^\.ends$", BENCH.read_text(), re.M | re.S)
    assert found, "no tail_servo_loop in the bench"
    injections = [line for line in found[0].splitlines() if re.match(r"[VI](diode|servo) ", line)]
    assert len(injections) == 4
    lines = [".subckt tail_servo_loop IBIAS OUT1 OUT2 VCC VSS", *injections]
    for name, loop in LOOPS.items():
        lines += [
            f"G{name}1 VSS {name}n {loop['load']} VSS {-loop['gm1']}",
            f"R{name}1 {name}n VSS {loop['r1']}",
            f"C{name}1 {name}n VSS {loop['c1']}",
            f"G{name}2 VSS {loop['driver']} {name}n VSS {loop['gm2']}",
            f"R{name}s {loop['driver']} VSS {loop['rs']}",
            f"C{name}s {loop['driver']} VSS {loop['cs']}",
            f"R{name}l {loop['load']} VSS {loop['rl']}",
        ]
    return "\n".join(lines + [".ends"])


def loop_runs():
    """The bench's own loop-gain commands, from its LOOP GAINS label to the file they write."""
    found = re.search(r"^\* LOOP GAINS$.*?^wrdata mirror_loop\.dat .*?$", BENCH.read_text(),
                      re.M | re.S)
    assert found, "no LOOP GAINS block in the bench"
    return found[0]


def test_bench_loop_gain_reads_known_loops(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "loop.sp").write_text(f"""* known loops behind the bench's injection points
{stand_in()}
Xloop libias ltout ltout lvcc 0 tail_servo_loop
Rcc lvcc 0 1k
Rout ltout 0 1k
.control
set wr_singlescale
set wr_vecnames
{loop_runs()}
quit
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    data = tmp_path / "mirror_loop.dat"
    assert result.returncode == 0 and data.is_file(), result.stdout + result.stderr
    figures = mirror.loop_margins(mirror.read_loops(data.read_text()))

    # 40 points a decade, read between points on log scales, hold the closed forms within
    # 1 % in frequency and half a degree
    for name, loop in LOOPS.items():
        frequency, margin = by_hand(loop)
        assert figures[f"{name}_loop_fu_mhz"] == pytest.approx(frequency, rel=0.01, abs=0)
        assert figures[f"{name}_loop_pm_deg"] == pytest.approx(margin, abs=0.5)


def test_known_loops_differ_enough_to_tell_apart():
    # The cases must not share a margin, nor sit where a voltage injection alone reads right
    diode, servo = (by_hand(loop) for loop in LOOPS.values())
    assert abs(diode[1] - servo[1]) > 5 and abs(diode[0] - servo[0]) > 20
    for loop in LOOPS.values():
        assert loop["rl"] <= loop["rs"]
