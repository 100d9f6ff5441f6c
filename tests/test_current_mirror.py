from collections import Counter
from pathlib import Path

import pytest

from fuslc import CurrentMirror, MosPair, ParameterError, ToolError
from fuslc.cells import current_mirror
from fuslc.cells.current_mirror import bands, interleave
from fuslc.kitcells import MosRowGeometry
from fuslc.layout import Rect
from fuslc.library import PRIMITIVES

XSCHEM = Path(__file__).parents[1] / "xschem"
TRACK_TAIL = dict(device="sg13_lv_nmos", w=10.0, l=1.0, fingers=8, ratios=(60, 60), per_row=41)
QVCO_TAIL = dict(TRACK_TAIL, straps=True)
LDO_LOAD = dict(device="sg13_hv_pmos", w=5.0, l=2.0, fingers=4, ratios=(1,), per_row=2)
L_MIN = {"sg13_lv_nmos": 0.13, "sg13_hv_nmos": 0.45, "sg13_lv_pmos": 0.13, "sg13_hv_pmos": 0.4}
MIRRORS = [cell for cell in PRIMITIVES if isinstance(cell, CurrentMirror)]


def small(**values):
    base = dict(w=1.0, l=0.13, fingers=2, ratios=(1,), dummies=0, per_row=1)
    base.update(values)
    return base


# NAMES


def test_block_mirror_names():
    assert CurrentMirror(**QVCO_TAIL).name == "mirror_lvn_w10_l1_f8_r60x60_id_d1_p41_s"
    assert CurrentMirror(**TRACK_TAIL).name == "mirror_lvn_w10_l1_f8_r60x60_id_d1_p41"
    assert CurrentMirror(**LDO_LOAD).name == "mirror_hvp_w5_l2_f4_r1_id_d1_p2"


@pytest.mark.parametrize("change", [
    {"device": "sg13_lv_pmos"}, {"w": 1.1}, {"l": 0.14}, {"fingers": 4}, {"ratios": (2,)},
    {"ratios": (1, 1)}, {"dummies": 1}, {"per_row": 2}, {"ratios": (2,), "per_row": 3},
])
def test_every_drawing_parameter_changes_the_name(change):
    first = CurrentMirror(**(small(ratios=(1, 1)) if "ratios" not in change else small()))
    second = CurrentMirror(**{**small(), **change})
    assert first.name != second.name


def test_straps_change_the_name():
    assert CurrentMirror(**small(w=3.0)).name != CurrentMirror(**small(w=3.0, straps=True)).name


def test_ratios_as_a_list_give_the_same_cell():
    assert CurrentMirror(**small(ratios=[2, 3])) == CurrentMirror(**small(ratios=(2, 3)))


# PARAMETER LIMITS


@pytest.mark.parametrize("device", sorted(L_MIN))
def test_each_device_refuses_just_below_its_length(device):
    with pytest.raises(ParameterError, match="length"):
        CurrentMirror(**small(device=device, l=round(L_MIN[device] - 0.01, 2)))
    CurrentMirror(**small(device=device, l=L_MIN[device]))


@pytest.mark.parametrize("values, says", [
    (small(w=0.14), "outside"), (small(device="sg13_hv_nmos", l=0.45, w=0.29), "outside"),
    (small(w=0.29), "Cnt.a"), (small(w=10.01), "outside"), (small(l=10.01), "outside"),
    (small(w=0.305), "0.01 um grid"), (small(l=0.135), "0.01 um grid"),
    (small(fingers=0), "outside"), (small(fingers=3), "odd"), (small(fingers=17), "outside"),
    (small(fingers=18), "outside"), (small(ratios=()), "outputs"),
    (small(ratios=(1, 1, 1, 1, 1)), "outputs"), (small(ratios=(0,)), "OUT1"),
    (small(ratios=(65,)), "OUT1"), (small(ratios=(1, 2.0)), "OUT2"),
    (small(ratios=(True,)), "OUT1"), (small(ratios="60"), "tuple"),
    (small(dummies=-1), "dummies"), (small(dummies=5), "dummies"),
    (small(per_row=0), "per row"), (small(ratios=(64,), per_row=65), "per row"),
    (small(per_row=3), "more than the 2 units"),
    (small(device="sg13_lv_nfet"), "device"), (small(pattern="random"), "pattern"),
    (small(ratios=(2, 3), pattern="common_centroid", per_row=3), "OUT2"),
    (small(ratios=(2, 2), pattern="common_centroid", per_row=2), "full rows"),
    (small(straps=1), "True or False"), (small(straps="yes"), "True or False"),
])
def test_refuses(values, says):
    with pytest.raises(ParameterError, match=says):
        CurrentMirror(**values)


@pytest.mark.parametrize("values", [
    small(w=0.3), small(w=10.0), small(l=10.0), small(fingers=16), small(ratios=(1, 1, 1, 1)),
    small(ratios=(64,), per_row=64), small(dummies=4), small(ratios=(2,), per_row=3),
    small(ratios=(2, 4), pattern="common_centroid", per_row=7),
])
def test_accepts_the_edges(values):
    CurrentMirror(**values)


# Each case lies just past the edge of a range narrowed for the layout.
NARROWED = [
    pytest.param(small(w=0.29), "Cnt.a", id="w_0p29"),
    pytest.param(small(w=0.305), "grid", id="w_0p305"),
    pytest.param(small(fingers=3), "odd", id="fingers_3"),
    pytest.param(dict(TRACK_TAIL, per_row=40), "LU.b", id="qvco_tail_four_rows"),
    pytest.param(dict(device="sg13_lv_nmos", w=10.0, l=8.48, fingers=2, ratios=(7,), dummies=0,
                      per_row=2), "LU.b", id="mirror_lvn_w10_l8p48_f2_r7_id_d0_p2"),
    pytest.param(dict(device="sg13_hv_pmos", w=10.0, l=8.17, fingers=2, ratios=(7,), dummies=0,
                      per_row=2), "LU.a", id="mirror_hvp_w10_l8p17_f2_r7_id_d0_p2"),
    pytest.param(dict(TRACK_TAIL, per_row=45), "box width", id="qvco_tail_rows_of_45"),
    pytest.param(dict(device="sg13_lv_pmos", w=2.23, l=0.13, fingers=2, ratios=(1,), dummies=0,
                      straps=True), "straps", id="mirror_lvp_w2p23_l013_f2_r1_id_d0_p1_s"),
    pytest.param(dict(device="sg13_hv_pmos", w=6.31, l=0.4, fingers=2, ratios=(1, 1, 1, 1),
                      per_row=5, straps=True), "6 straps",
                 id="mirror_hvp_w6p31_l04_f2_r1x1x1x1_id_d1_p5_s"),
    pytest.param(small(ratios=(2, 3), pattern="common_centroid", per_row=3), "odd",
                 id="common_centroid_odd_ratio"),
]


@pytest.mark.parametrize("values, rule", NARROWED)
def test_narrowed_range_is_refused_before_any_file(values, rule, tmp_path):
    with pytest.raises(ParameterError, match=rule):
        CurrentMirror(**values).build(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_wrong_kit_is_refused_before_any_file(tmp_path):
    with pytest.raises(ParameterError, match="nokit"):
        CurrentMirror(kit="nokit").build(tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("values, says", [
    ({"w": float("nan")}, "finite"), ({"l": "1"}, "number"), ({"w": None}, "number"),
])
def test_garbled_numbers_are_refused(values, says):
    with pytest.raises(ParameterError, match=says):
        CurrentMirror(**values)


# LATCH-UP REACH


@pytest.mark.parametrize("values, reach", [
    # Three rows: 0.6 + 0.3 + 0.55 + 10 um tall each (S, OUT1 and OUT2 or IN tracks), 0.4 um
    # between rows and 0.6 um to the ring; one row carries a fourth track.
    (TRACK_TAIL, (0.6 * 2 + 3 * (0.3 + 10.55) + 2 * 0.4 + 3 * 1.4 + 0.55) / 2),
    # With straps there are no tracks, 1 um between rows and room above the last gate pad.
    (QVCO_TAIL, (0.6 * 2 + 3 * 10.55 + 2 * 1.0 + 0.2 + 0.42) / 2),
    # Two units of 2 x 8.85 um a row, 0.6 + 17.7 + 0.3 + 0.5 + 0.6 + 3 x 1.0 - 0.4 um wide
    (dict(device="sg13_lv_nmos", w=10.0, l=8.47, fingers=2, ratios=(7,), dummies=0, per_row=2),
     (0.6 + 4 * 8.85 + 0.3 + 0.5 + 3 * 1.0 - 0.4 + 0.6) / 2),
])
def test_latchup_reach_by_hand(values, reach):
    assert CurrentMirror(**values).latchup_reach() == pytest.approx(reach, abs=1e-6)


def test_latchup_reach_takes_the_nearer_side():
    plan = current_mirror.Plan(Rect(0, 0, 100, 30), (), (), {}, Rect(1, 2, 99, 28))
    assert plan.latchup_reach() == pytest.approx(15, abs=1e-6)
    turned = current_mirror.Plan(Rect(0, 0, 30, 100), (), (), {}, Rect(2, 1, 28, 99))
    assert turned.latchup_reach() == pytest.approx(15, abs=1e-6)


def test_latchup_reach_of_diffusion_off_the_middle():
    plan = current_mirror.Plan(Rect(0, 0, 100, 100), (), (), {}, Rect(1, 1, 30, 99))
    assert plan.latchup_reach() == pytest.approx(30, abs=1e-6)


def fake_row(fingers, extra):
    """A generated lv nMOS row of l = 8.47 um, `extra` um wider than estimated."""
    pitch = 8.85
    width = fingers * pitch + 0.3 + extra
    gates = tuple(Rect(0.34 + i * pitch, 0, 0.34 + i * pitch + 8.47, 10.25)
                  for i in range(fingers))
    columns = tuple(Rect(0.02 + i * pitch, 0.25, 0.28 + i * pitch, 10.11)
                    for i in range(fingers + 1))
    return MosRowGeometry(bbox=Rect(0, 0, width, 10.55), activ=Rect(0, 0.18, width, 10.18),
                          gates=gates, gate_strap=Rect(0.15, 10.255, width - 0.15, 10.545),
                          columns=columns)


@pytest.mark.parametrize("extra, fails", [(0.0, False), (0.1, True)])
def test_drawn_rows_are_held_to_latchup_reach(monkeypatch, extra, fails, tmp_path):
    # The estimate puts the middle of the 40 um wide box exactly 20 um from the ring.
    monkeypatch.setattr(current_mirror, "make_mos_row",
                        lambda device, w, l, fingers, kit_dir: fake_row(fingers, extra))
    cell = CurrentMirror(device="sg13_lv_nmos", w=10.0, l=8.47, fingers=2, ratios=(7,),
                         dummies=0, per_row=2)
    if fails:
        with pytest.raises(ToolError, match="LU.b"):
            cell.build(tmp_path)
        assert [path for path in tmp_path.rglob("*") if path.is_file()] == []
    else:
        assert cell.layout(tmp_path).shapes


# STRAPS


def test_straps_share_the_row_by_current():
    placed = bands(["S", "OUT1", "OUT2"], {"S": 4, "OUT1": 2, "OUT2": 2}, 0.0, 5.0)
    assert placed == (("S", 0.0, 2.1), ("OUT1", 2.5, 3.55), ("OUT2", 3.95, 5.0))


@pytest.mark.parametrize("order", [1, -1])
def test_a_small_share_gets_the_narrowest_strap(order):
    nets = ["S", "IN", "OUT1"][::order]
    placed = {net: top - bottom for net, bottom, top in
              bands(nets, {"S": 41, "IN": 1, "OUT1": 40}, 0.0, 10.0)}
    assert placed["IN"] == pytest.approx(0.62, abs=1e-6)
    assert placed["S"] == pytest.approx(8.58 * 41 / 81, abs=0.005)
    assert placed["OUT1"] == pytest.approx(8.58 * 40 / 81, abs=0.005)


def test_straps_that_just_fit_are_accepted():
    placed = bands(["S", "IN"], {"S": 2, "IN": 1}, 0.0, 1.64)
    assert placed == (("S", 0.0, 0.62), ("IN", 1.02, 1.64))
    with pytest.raises(ParameterError, match="2 straps"):
        bands(["S", "IN"], {"S": 2, "IN": 1}, 0.0, 1.635)


def test_tail_straps_are_wider_for_more_current():
    plan = CurrentMirror(**QVCO_TAIL).plan(CurrentMirror(**QVCO_TAIL).estimated_row)
    widths = {net: top - bottom for net, bottom, top in plan.lines[0]}
    assert widths["S"] > widths["OUT1"] >= widths["OUT2"] >= 0.62


# PATTERNS


@pytest.mark.parametrize("counts, order", [
    ((1, 3), [1, 0, 1, 1]), ((3, 1), [0, 0, 1, 0]), ((2, 2), [0, 1, 0, 1]),
    ((1, 1, 2), [2, 0, 1, 2]),
])
def test_interleave_spreads_each_net(counts, order):
    assert interleave(list(counts)) == order


def test_qvco_tail_places_the_input_in_the_middle_row():
    rows = CurrentMirror(**QVCO_TAIL).placement()
    assert [len(row) for row in rows] == [41, 41, 39]
    assert "IN" in rows[1] and abs(rows[1].index("IN") - 20) <= 1
    assert Counter(net for row in rows for net in row) == {"IN": 1, "OUT1": 60, "OUT2": 60}
    for row in rows:
        assert all(first != second for first, second in zip(row, row[1:]) if "IN" not in
                   (first, second))


def test_interdigitated_rows_snake():
    rows = CurrentMirror(**small(ratios=(3, 4), per_row=4)).placement()
    assert rows == [["OUT2", "OUT1", "IN", "OUT2"], ["OUT2", "OUT1", "OUT2", "OUT1"]]


@pytest.mark.parametrize("ratios, per_row", [((2, 4), 7), ((2, 4, 2), 3), ((4,), 5), ((2,), 1)])
def test_common_centroid_is_point_symmetric(ratios, per_row):
    cell = CurrentMirror(**small(ratios=ratios, pattern="common_centroid", per_row=per_row))
    rows = cell.placement()
    turned = [row[::-1] for row in rows[::-1]]
    assert rows == turned
    middle = rows[len(rows) // 2][per_row // 2]
    assert middle == "IN"


def test_common_centroid_order():
    cell = CurrentMirror(**small(ratios=(2, 4, 2), pattern="common_centroid", per_row=3))
    assert cell.placement() == [["OUT2", "OUT1", "OUT3"], ["OUT2", "IN", "OUT2"],
                                ["OUT3", "OUT1", "OUT2"]]


# VIEWS


def test_qvco_tail_schematic():
    cell = CurrentMirror(**QVCO_TAIL)
    devices = cell.schematic().devices
    assert len(devices) == 121
    assert Counter(device.nets["D"] for device in devices) == {"IN": 1, "OUT1": 60, "OUT2": 60}
    assert all(device.nets["G"] == "IN" and device.nets["S"] == "S" and device.nets["B"] == "B"
               for device in devices)
    assert {device.symbol for device in devices} == {"sg13_lv_nmos"}
    assert {(device.properties["w"], device.properties["l"], device.properties["ng"],
             device.properties["m"]) for device in devices} == {("80u", "1u", 8, 1)}
    text = cell.schematic().text()
    assert text.count("sg13g2_pr/sg13_lv_nmos.sym") == 121
    assert "m=1 " in text and "m=60" not in text


def test_ldo_load_schematic():
    devices = CurrentMirror(**LDO_LOAD).schematic().devices
    assert [(device.name, device.nets["D"]) for device in devices] == [("MOUT1_1", "OUT1"),
                                                                       ("MIN", "IN")]
    assert {device.symbol for device in devices} == {"sg13_hv_pmos"}


def test_ports():
    ports = [port.name for port in CurrentMirror(**small(ratios=(1, 2, 3))).ports()]
    assert ports == ["IN", "OUT1", "OUT2", "OUT3", "S", "B"]


@pytest.mark.parametrize("cell", MIRRORS, ids=lambda cell: cell.name)
def test_committed_views_equal_the_generated_ones(cell):
    assert (XSCHEM / f"{cell.name}.sym").read_text() == cell.symbol()
    assert (XSCHEM / f"{cell.name}.sch").read_text() == cell.schematic().text()


def test_views_say_they_are_generated():
    cell = CurrentMirror(**LDO_LOAD)
    assert "generated by fuslc" in cell.symbol().splitlines()[1]
    assert "ratios=(1,)" in cell.schematic().text().splitlines()[1]


def test_sign_off_holds_both_block_mirrors():
    names = [cell.name for cell in MIRRORS]
    assert CurrentMirror(**QVCO_TAIL).name in names
    assert CurrentMirror(**LDO_LOAD).name in names
    assert {cell.device for cell in MIRRORS} == set(L_MIN)


# OPEN REFERENCE

SERVO_TAIL = dict(device="sg13_lv_nmos", w=10.0, l=0.5, fingers=2, ratios=(60, 60, 4),
                  per_row=42, straps=True, diode=False)


def test_open_reference_has_its_own_port_and_name():
    cell = CurrentMirror(**SERVO_TAIL)
    assert cell.name == "mirror_lvn_w10_l05_f2_r60x60x4_id_d1_p42_s_o"
    assert [port.name for port in cell.ports()] == ["IN", "OUT1", "OUT2", "OUT3", "REF", "S",
                                                     "B"]
    assert CurrentMirror(**small()).name + "_o" == CurrentMirror(**small(diode=False)).name


def test_open_reference_schematic():
    devices = CurrentMirror(**SERVO_TAIL).schematic().devices
    assert len(devices) == 125
    assert Counter(device.nets["D"] for device in devices) == {"REF": 1, "OUT1": 60, "OUT2": 60,
                                                               "OUT3": 4}
    reference = [device for device in devices if device.name == "MIN"]
    assert len(reference) == 1 and reference[0].nets["D"] == "REF"
    assert all(device.nets["G"] == "IN" for device in devices)


def test_open_reference_keeps_the_middle_place_and_gets_a_bus():
    cell = CurrentMirror(**SERVO_TAIL)
    placement = cell.placement()
    assert placement[1][21] == "IN"
    plan = cell.plan(cell.estimated_row)
    assert list(plan.buses) == ["S", "IN", "OUT1", "OUT2", "OUT3", "REF"]
    middle = [net for net, _, _ in plan.lines[1]]
    assert "REF" in middle and "IN" not in middle


@pytest.mark.parametrize("flag", [0, 1, "no", None])
def test_open_reference_flag_must_be_boolean(flag):
    with pytest.raises(ParameterError, match="diode must be True or False"):
        CurrentMirror(**small(diode=flag))


# MOS PAIR

PAIRS = [cell for cell in PRIMITIVES if isinstance(cell, MosPair)]


def pair(**values):
    base = dict(device="sg13_lv_nmos", w=1.0, l=0.13, fingers=2, dummies=0)
    base.update(values)
    return base


def test_pair_name_ports_and_schematic():
    cell = MosPair(**pair(device="sg13_lv_pmos", w=5.0, l=0.5, dummies=1))
    assert cell.name == "mospair_lvp_w5_l05_f2_d1"
    assert [port.name for port in cell.ports()] == ["D1", "G1", "D2", "G2", "S", "B"]
    devices = cell.schematic().devices
    assert [(device.name, device.nets) for device in devices] == [
        ("M1", {"D": "D1", "G": "G1", "S": "S", "B": "B"}),
        ("M2", {"D": "D2", "G": "G2", "S": "S", "B": "B"})]
    assert {device.properties["w"] for device in devices} == {"10u"}
    assert "ratios" not in cell.note() and "per_row" not in cell.note()


def test_pair_rows_have_their_own_gate_buses():
    cell = MosPair(**pair())
    plan = cell.plan(cell.estimated_row)
    assert list(plan.buses) == ["S", "D1", "D2", "G1", "G2"]
    assert [[net for net, _, _ in lines] for lines in plan.lines] == [["S", "D1"], ["S", "D2"]]
    assert [cell.gate_net(index) for index in range(2)] == ["G1", "G2"]


@pytest.mark.parametrize("values, says", [
    (pair(ratios=(2,)), "ratios"), (pair(ratios=(1, 1)), "ratios"),
    (pair(pattern="common_centroid"), "pattern"), (pair(per_row=2), "per_row"),
    (pair(diode=False), "diode"), (pair(w=0.29), "Cnt.a"), (pair(w=10.01), "outside"),
    (pair(l=0.12), "length"), (pair(fingers=3), "odd"), (pair(fingers=18), "outside"),
    (pair(dummies=5), "dummies"), (pair(device="sg13_hv_nmos", l=0.44), "length"),
    (pair(w=2.23, straps=True), "straps"), (pair(kit="nokit"), "nokit"),
])
def test_pair_refuses(values, says, tmp_path):
    with pytest.raises(ParameterError, match=says):
        MosPair(**values).build(tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("values", [
    pair(w=0.3), pair(w=10.0), pair(l=10.0), pair(fingers=16), pair(dummies=4),
    pair(w=2.24, straps=True), pair(device="sg13_hv_pmos", l=0.4),
])
def test_pair_accepts_the_edges(values):
    MosPair(**values)


def test_sign_off_holds_the_pair_edges():
    names = {cell.name for cell in PAIRS}
    assert {"mospair_lvn_w03_l013_f2_d0", "mospair_hvp_w10_l10_f16_d4",
            "mospair_hvn_w2p24_l045_f2_d1_s"} <= names
    assert "mirror_lvn_w03_l013_f2_r1_id_d0_p1_o" in {cell.name for cell in MIRRORS}
