import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fuslc.library import TAIL_SERVO
from fuslc.measure import mirror
from test_mirror_loop_gain import stand_in as loop_stand_in

BENCH = Path(__file__).parents[1] / "benches" / "mirror.sp"
TAILS = (0.25, 0.30, 0.35, 0.40)

# Stand-ins of known currents for the servo and the LDO's load. OUT1 sits 3.01 % high at 0.25 V
# and rises 1 % every 50 mV; OUT2 sits 2 % low and falls 2 % every 50 mV, so a point that does
# not move both outputs reads wrong. IBIAS sees 12 kOhm and VCC feeds 0.5 mA more.
SERVO = f"""\
.subckt {TAIL_SERVO.name} IBIAS OUT1 OUT2 VCC VSS
Rbias IBIAS VSS 12k
Isupply VCC VSS 0.5m
Bout1 OUT1 VSS I = 6m * (1.0301 + 0.2 * (V(OUT1) - 0.25))
Bout2 OUT2 VSS I = 6m * (0.98 - 0.4 * (V(OUT2) - 0.25))
.ends
.subckt mirror_hvp_w5_l2_f4_r1_id_d1_p2 IN OUT1 S B
Rin S IN 50k
Bout S OUT1 I = 10.2u
.ends
"""


def expected_errors():
    errors = []
    for tail in TAILS:
        errors += [100 * (0.0301 + 0.2 * (tail - 0.25)), 100 * (-0.02 - 0.4 * (tail - 0.25))]
    return errors + [2.0]


def run_bench(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = BENCH.read_text()
    text = re.sub(r"^\.subckt tail_servo_loop .*?^\.ends$", lambda _: loop_stand_in(), text,
                  flags=re.M | re.S)
    text = text.replace("\n.control\n", "\n.param vdd=2.0\n" + SERVO + ".control\n", 1)
    (folder / "bench.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    printed = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        printed.setdefault(name, []).append(float(value))
    return printed


def test_bench_prints_each_output_at_each_tail_voltage(tmp_path):
    printed = run_bench(tmp_path)
    assert printed["tail_v"] == pytest.approx(list(TAILS), abs=1e-9)
    assert printed["ratio_error_pct"] == pytest.approx(expected_errors(), abs=1e-4)
    assert printed["tail_ibias_v"] == pytest.approx([1.2] * 4, abs=1e-6)
    assert printed["tail_added_ma"] == pytest.approx([0.5] * 4, abs=1e-6)

    # The operating points that the step is judged against
    levels = mirror.read_levels((tmp_path / "mirror_levels.dat").read_text())
    assert sorted(levels) == pytest.approx(list(TAILS), abs=1e-9)
    assert levels[0.25] == pytest.approx([6.1806e-3, 5.88e-3], rel=1e-6, abs=0)


def test_a_point_just_past_three_percent_reads_past_it(tmp_path):
    first = run_bench(tmp_path)["ratio_error_pct"][0]
    assert 3 < first < 3.02
