import math
import os
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from fuslc import CapArray, ResArray
from fuslc.kit import pdk_root
from fuslc.measure import cap_array, res_array
from fuslc.measure.varactor import MeasureError
from fuslc.schematic import netlist

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
F = 60e9
OMEGA = 2 * math.pi * F

# KIT MODEL VALUES (ngspice models of the kit, typical corner)
CAREA = 1.5e-15         # F/um2, cap_carea in cornerCAP.lib
CPERI = 40e-18          # F/um, CJSW of cmim_core in capacitors_mod.lib
CMIM_R = 0.055          # ohm, R1 of the cap_cmim subcircuit
RSH = 260.0             # ohm/sq, rsh_rppd in cornerRES.lib
RZ = 35.0               # ohm um at each end, rzspec of the rppd subcircuit
DW = 0.012              # um, the subcircuit's weff offset plus the model's xw
SMM_RSH = 1.5e-2        # um, relative sheet mismatch times sqrt(area)
SMM_W = 0.01            # um^1.5
SMM_L = 0.01            # um^1.5


def run_deck(folder, bench, head, spiceinit=""):
    """Run a bench with `head` put after its title line, as the sign-off does with its models."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    (folder / "deck.sp").write_text("\n".join([lines[0], *head, *lines[1:]]) + "\n")
    (folder / ".spiceinit").write_text(spiceinit)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), text=True,
                            stdin=subprocess.DEVNULL, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def models(name):
    return pdk_root() / "libs.tech" / "ngspice" / "models" / name


# CAP_ARRAY MEASUREMENT


def cap_row(*admittances, frequency=F):
    fields = [frequency]
    for conductance, susceptance in admittances:
        fields += [conductance, susceptance]
    return " ".join(f"{value:.8e}" for value in fields) + "\n"


def test_cap_figures_from_one_row():
    values = cap_array.report(cap_array.read_admittances(cap_row((1e-4, 2e-2), (1e-3, 1e-2))))
    assert values["c2_ff"] == pytest.approx(2e-2 / OMEGA * 1e15, rel=1e-6, abs=0)
    assert values["c2_q"] == pytest.approx(200, rel=1e-6, abs=0)
    assert values["couple_q"] == pytest.approx(10, rel=1e-6, abs=0)
    assert values["q_60ghz"] == pytest.approx(10, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_cap_worst_q_in_either_order(order):
    pairs = [(1e-4, 2e-2), (1e-3, 1e-2)][::order]
    values = cap_array.report(dict(zip(cap_array.COLUMNS, pairs)))
    assert values["q_60ghz"] == pytest.approx(10, rel=1e-6, abs=0)
    assert values["q_60ghz"] == min(values["c2_q"], values["couple_q"])


@pytest.mark.parametrize("admittance, says", [
    ((1e-3, 0.0), "not capacitive"), ((1e-3, -1e-9), "not capacitive"),
    ((0.0, 1e-3), "no loss"), ((-1e-12, 1e-3), "no loss"),
])
def test_cap_non_physical_admittance_fails(admittance, says):
    with pytest.raises(MeasureError, match=says):
        cap_array.report(cap_array.read_admittances(cap_row((1e-4, 2e-2), admittance)))


def test_cap_smallest_positive_values_pass():
    cap_array.report(cap_array.read_admittances(cap_row((1e-15, 1e-15), (1e-15, 1e-15))))


@pytest.mark.parametrize("text, says", [
    ("", "0 rows"),
    ("garbage\n", "fields"),
    (cap_row((1e-4, 2e-2)), "fields"),
    (cap_row((1e-4, 2e-2), (1e-3, 1e-2)) * 2, "2 rows"),
    (cap_row((1e-4, 2e-2), (1e-3, float("nan"))), "not finite"),
    ("6e10 1e-4 2e-2 1e-3 x\n", "not a number"),
    (cap_row((1e-4, 2e-2), (1e-3, 1e-2), frequency=59.9e9), "frequency"),
    (cap_row((1e-4, 2e-2), (1e-3, 1e-2), frequency=0), "frequency"),
])
def test_cap_garbled_table_fails(text, says):
    with pytest.raises(MeasureError, match=says):
        cap_array.read_admittances(text)


def test_cap_main_fails_on_missing_file(tmp_path, capsys):
    assert cap_array.main([str(tmp_path / "cap_array.dat")]) == 1
    assert "was not written" in capsys.readouterr().err
    assert cap_array.main([]) == 2


def test_cap_main_prints_the_judged_figure_once(tmp_path, capsys):
    data = tmp_path / "cap_array.dat"
    data.write_text(cap_row((1e-4, 2e-2), (1e-3, 1e-2)))
    assert cap_array.main([str(data)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names.count("q_60ghz") == 1


# RES_ARRAY MEASUREMENT


def res_row(voltage, *currents):
    return " ".join(f"{value:.8e}" for value in (voltage, *currents)) + "\n"


def test_res_figures_from_one_row():
    values = res_array.report(*res_array.read_currents(res_row(1.0, 1e-5, 1e-5)))
    assert values["r_kohm"] == pytest.approx(100, rel=1e-6, abs=0)
    assert values["mismatch_pct"] == 0


def test_each_side_by_hand():
    # 1.5 V across 150 kOhm and 50 kOhm
    values = res_array.report(*res_array.read_currents(res_row(1.5, 1e-5, 3e-5)))
    assert values["left_kohm"] == pytest.approx(150, rel=1e-9, abs=0)
    assert values["right_kohm"] == pytest.approx(50, rel=1e-9, abs=0)
    assert values["r_kohm"] == pytest.approx(100, rel=1e-9, abs=0)
    assert values["mismatch_pct"] == pytest.approx(100, rel=1e-9, abs=0)


def test_res_figures_print_as_computed(printed):
    text = res_row(1.04, 1.0269602969e-05, 1.0282758728e-05)
    printed(res_array.main, text, res_array.report(*res_array.read_currents(text)))


def test_cap_figures_print_as_computed(printed):
    text = cap_row((1.2345671e-4, 2.3456789e-2), (1.3579024e-3, 1.2345678e-2))
    printed(cap_array.main, text, cap_array.report(cap_array.read_admittances(text)))


@pytest.mark.parametrize("left, right, sign", [(1.01e-5, 0.99e-5, -1), (0.99e-5, 1.01e-5, 1)])
def test_res_mismatch_sign_follows_the_order(left, right, sign):
    values = res_array.report(1.0, {"left": left, "right": right})
    expected = 100 * (1 / left - 1 / right) / ((1 / left + 1 / right) / 2)
    assert values["mismatch_pct"] == pytest.approx(expected, rel=1e-6, abs=0)
    assert math.copysign(1, values["mismatch_pct"]) == sign
    assert values["mismatch_pct"] == pytest.approx(sign * 2.0, rel=1e-3, abs=0)


@pytest.mark.parametrize("text, says", [
    (res_row(1.0, 1e-5, 0.0), "carries"), (res_row(1.0, -1e-5, 1e-5), "carries"),
    (res_row(0.0, 1e-5, 1e-5), "voltage"), (res_row(-1.0, 1e-5, 1e-5), "voltage"),
])
def test_res_non_physical_operating_point_fails(text, says):
    with pytest.raises(MeasureError, match=says):
        res_array.read_currents(text)


def test_res_smallest_positive_values_pass():
    res_array.report(*res_array.read_currents(res_row(1e-12, 1e-18, 1e-18)))


@pytest.mark.parametrize("text, says", [
    ("", "0 rows"), ("garbage\n", "fields"), (res_row(1.0, 1e-5), "fields"),
    (res_row(1.0, 1e-5, 1e-5) * 2, "2 rows"), (res_row(1.0, 1e-5, float("inf")), "not finite"),
    ("1.0 1e-5 x\n", "not a number"),
])
def test_res_garbled_table_fails(text, says):
    with pytest.raises(MeasureError, match=says):
        res_array.read_currents(text)


def test_res_main_fails_on_missing_file(tmp_path, capsys):
    assert res_array.main([str(tmp_path / "res_array.dat")]) == 1
    assert "was not written" in capsys.readouterr().err
    assert res_array.main([]) == 2


# HAND CALCULATIONS


def test_cap_bench_on_series_rc_matches_hand_calculation(tmp_path):
    run_deck(tmp_path, "cap_array.sp", [(CASES / "cap_duts.spice").read_text()])
    values = cap_array.report(cap_array.read_admittances(
        (tmp_path / "cap_array.dat").read_text()))
    for column, resistance, capacitance in (("c2", 2, 100e-15), ("couple", 1, 400e-15)):
        x = OMEGA * resistance * capacitance
        assert values[f"{column}_ff"] == pytest.approx(capacitance / (1 + x * x) * 1e15,
                                                       rel=1e-4, abs=0)
        assert values[f"{column}_q"] == pytest.approx(1 / x, rel=1e-4, abs=0)
    assert values["q_60ghz"] == pytest.approx(1 / (OMEGA * 400e-15), rel=1e-4, abs=0)


def cell_netlists(cells, folder):
    lines = []
    for cell in cells:
        _, schematic = cell.write_views(folder / "xschem")
        lines.append(f".include {netlist(schematic, folder / 'spice')}")
    return lines


def test_cap_bench_on_the_kit_model_matches_the_area_and_perimeter(tmp_path):
    cells = [CapArray(w=7, l=7), CapArray(w=14, l=14)]
    head = [f".lib {models('cornerCAP.lib')} cap_typ", ".param vdd = 2.0",
            *cell_netlists(cells, tmp_path)]
    run_deck(tmp_path, "cap_array.sp", head)
    values = cap_array.report(cap_array.read_admittances(
        (tmp_path / "cap_array.dat").read_text()))
    for column, side in (("c2", 7), ("couple", 14)):
        capacitance = CAREA * side * side + CPERI * 4 * side
        assert values[f"{column}_ff"] == pytest.approx(capacitance * 1e15, rel=1e-3, abs=0)
        assert values[f"{column}_q"] == pytest.approx(1 / (OMEGA * CMIM_R * capacitance),
                                                      rel=1e-3, abs=0)
    assert values["c2_ff"] == pytest.approx(74.62, abs=0.01)


def rppd_spiceinit():
    return f"osdi {pdk_root() / 'libs.tech' / 'ngspice' / 'osdi' / 'r3_cmc.osdi'}\n"


def divider_leg():
    return ResArray(w=1, l=30, segments=13, dummies=1)


def segment_r(w, l):
    return RSH * l / (w + DW) + 2 * RZ / w


def test_res_bench_on_the_kit_model_matches_sheet_and_end_resistance(tmp_path):
    cell = divider_leg()
    head = [f".lib {models('cornerRES.lib')} res_typ", ".param vdd = 2.0",
            *cell_netlists([cell], tmp_path)]
    run_deck(tmp_path, "res_array.sp", head, rppd_spiceinit())
    values = res_array.report(*res_array.read_currents((tmp_path / "res_array.dat").read_text()))
    hand = 13 * segment_r(1, 30)
    assert hand == pytest.approx(101_108, abs=1)
    assert values["r_kohm"] * 1e3 == pytest.approx(hand, rel=2e-3, abs=0)
    assert values["mismatch_pct"] == 0


def test_res_mismatch_spread_matches_the_kit_mismatch_coefficients(tmp_path):
    cell = divider_leg()
    netlists = cell_netlists([cell], tmp_path)
    spread = []
    for seed in range(1, 13):
        head = [f".options seed={seed}", f".lib {models('cornerRES.lib')} res_typ_mismatch",
                ".param vdd = 2.0", *netlists]
        run_deck(tmp_path, "res_array.sp", head, rppd_spiceinit())
        values = res_array.report(*res_array.read_currents(
            (tmp_path / "res_array.dat").read_text()))
        spread.append(values["mismatch_pct"])

    w, l = 1 + DW / 2, 30
    body = RSH * l / (1 + DW)
    relative = math.sqrt((SMM_RSH ** 2) / (w * l) + (SMM_W / math.sqrt(l) / (1 + DW)) ** 2
                         + (SMM_L / math.sqrt(w) / l) ** 2)
    segment = relative * body / segment_r(1, 30)
    hand = 100 * math.sqrt(2) * segment / math.sqrt(13)
    assert hand == pytest.approx(0.128, abs=0.002)
    assert 0.6 * hand < statistics.stdev(spread) < 1.5 * hand
    assert len(set(spread)) == 12
