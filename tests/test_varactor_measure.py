import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from fuslc.measure.varactor import MeasureError, figures, main, read_table, report, Point

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
F = 60e9
OMEGA = 2 * math.pi * F


def row(vgc, *admittances):
    fields = [F, vgc, 0.0]
    for conductance, susceptance in admittances:
        fields += [conductance, susceptance]
    return " ".join(f"{value:.8e}" for value in fields)


def table(rows):
    return "\n".join(rows) + "\n"


def test_figures_from_two_points():
    text = table([row(0.1, (1e-3, 2e-3), (1e-4, 1e-4)), row(1.9, (1e-4, 1e-3), (1e-5, 5e-5))])
    values = report(read_table(text))
    assert values["cv_ratio"] == pytest.approx(2.0, rel=1e-6, abs=0)
    assert values["c_max_ff"] == pytest.approx(2e-3 / OMEGA * 1e15, rel=1e-6, abs=0)
    assert values["q_min"] == pytest.approx(2.0, rel=1e-6, abs=0)
    assert values["q_min_vgc"] == 0.1
    assert values["unit_cv_ratio"] == pytest.approx(2.0, rel=1e-6, abs=0)
    assert values["unit_q_min"] == pytest.approx(1.0, rel=1e-6, abs=0)


def test_figures_print_as_computed(printed):
    text = table([row(0.1, (1.2345671e-3, 2.3456789e-3), (1.3579024e-4, 1.1111113e-4)),
                  row(1.9, (1.0987654e-4, 1.2345678e-3), (1.2121213e-5, 5.4321987e-5))])
    printed(main, text, report(read_table(text)))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_found_in_either_order(order):
    points = [Point(0.1, F, 3e-15, 9.0), Point(1.0, F, 1e-15, 4.0), Point(1.9, F, 2e-15, 6.0)]
    values = figures(points[::order])
    assert values["cv_ratio"] == pytest.approx(3.0, rel=1e-6, abs=0)
    assert values["q_min"] == 4.0
    assert values["q_min_vgc"] == 1.0


def test_one_point_is_refused_two_are_enough():
    with pytest.raises(MeasureError, match="at least two"):
        read_table(table([row(0.1, (1e-3, 2e-3), (1e-3, 2e-3))]))
    read_table(table([row(0.1, (1e-3, 2e-3), (1e-3, 2e-3)), row(0.2, (1e-3, 2e-3), (1e-3, 2e-3))]))


@pytest.mark.parametrize("admittance, says", [
    ((1e-3, 0.0), "not capacitive"), ((1e-3, -1e-6), "not capacitive"),
    ((0.0, 1e-3), "no loss"), ((-1e-9, 1e-3), "no loss"),
])
def test_non_physical_admittance_fails(admittance, says):
    good = (1e-3, 2e-3)
    with pytest.raises(MeasureError, match=says):
        read_table(table([row(0.1, good, good), row(0.2, admittance, good)]))


def test_smallest_positive_values_pass():
    tiny = (1e-15, 1e-15)
    read_table(table([row(0.1, tiny, tiny), row(0.2, tiny, tiny)]))


@pytest.mark.parametrize("text", [
    "", "garbage\n", "6e10 0.1 0 1e-3 2e-3\n",
    "6e10 0.1 0 1e-3 2e-3 1e-3 nan\n6e10 0.2 0 1e-3 2e-3 1e-3 2e-3\n",
    "6e10 0.1 0 1e-3 2e-3 1e-3 x\n6e10 0.2 0 1e-3 2e-3 1e-3 2e-3\n",
    "0 0.1 0 1e-3 2e-3 1e-3 2e-3\n0 0.2 0 1e-3 2e-3 1e-3 2e-3\n",
])
def test_garbled_table_fails(text):
    with pytest.raises(MeasureError):
        read_table(text)


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "varactor.dat")]) == 1
    assert "was not written" in capsys.readouterr().err


def test_main_fails_without_arguments():
    assert main([]) == 2


# HAND CALCULATION


def hand(resistance, capacitance):
    """Parallel-equivalent C and Q of a series RC at 60 GHz."""
    x = OMEGA * resistance * capacitance
    return capacitance / (1 + x * x), 1 / x


def test_bench_on_series_rc_matches_hand_calculation(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    bench = (ROOT / "benches" / "varactor.sp").read_text().splitlines()
    duts = (CASES / "rc_duts.spice").read_text()
    (tmp_path / "deck.sp").write_text("\n".join([bench[0], duts] + bench[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"),
                            text=True, stdin=subprocess.DEVNULL, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = report(read_table((tmp_path / "varactor.dat").read_text()))

    c_array, q_array = hand(100, 10e-15)
    c_unit, q_unit = hand(50, 2e-15)
    assert values["c_max_ff"] == pytest.approx(c_array * 1e15, rel=1e-3, abs=0)
    assert values["q_min"] == pytest.approx(q_array, rel=1e-3, abs=0)
    assert values["unit_c_min_ff"] == pytest.approx(c_unit * 1e15, rel=1e-3, abs=0)
    assert values["unit_q_min"] == pytest.approx(q_unit, rel=1e-3, abs=0)
    assert values["cv_ratio"] == pytest.approx(1.0, rel=1e-6, abs=0)
    assert len(read_table((tmp_path / "varactor.dat").read_text())["array"]) == 19
