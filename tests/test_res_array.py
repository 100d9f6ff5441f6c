import os

import pytest

from fuslc import HbtCrossPair, ParameterError, ResArray, ToolError
from fuslc.cells import res_array
from fuslc.library import PRIMITIVES
from fuslc.schematic import netlist

from drawn import generated_shapes, read_layer

# NAMES


def test_first_cut_names():
    assert ResArray(w=1, l=30, segments=13, dummies=1).name == "rppd_w1_l30_s13_d1"
    assert ResArray(w=1, l=30, segments=12, dummies=1).name == "rppd_w1_l30_s12_d1"
    assert ResArray(w=2, l=5, segments=4, connection="parallel").name == "rppd_w2_l5_p4_d1"


@pytest.mark.parametrize("first, second", [
    (ResArray(w=1), ResArray(w=1.5)),
    (ResArray(l=30), ResArray(l=3)),
    (ResArray(segments=4), ResArray(segments=5)),
    (ResArray(segments=4, connection="series"), ResArray(segments=4, connection="parallel")),
    (ResArray(dummies=1), ResArray(dummies=2)),
])
def test_parameters_that_change_the_drawing_change_the_name(first, second):
    assert first.name != second.name


def test_one_segment_has_one_name():
    series = ResArray(segments=1, connection="series")
    parallel = ResArray(segments=1, connection="parallel")
    assert series.name == parallel.name == "rppd_w1_l30_s1_d1"
    assert series.schematic().text() == parallel.schematic().text()


# PARAMETER LIMITS


@pytest.mark.parametrize("values", [
    {"w": 0.5}, {"w": 10.0}, {"l": 0.5}, {"l": 100.0}, {"segments": 1}, {"segments": 32},
    {"dummies": 0}, {"dummies": 2}, {"w": 0.51}, {"connection": "parallel"},
])
def test_accepts_the_edges(values):
    ResArray(**values)


# Each case lies just past the edge of an accepted range.
REFUSED = [
    pytest.param({"w": 0.49}, "Rppd.a", id="w_0p49"),
    pytest.param({"l": 0.49}, "Rppd.e", id="l_0p49"),
    pytest.param({"w": 10.01}, "sign-off cell", id="w_10p01"),
    pytest.param({"l": 100.01}, "sign-off cell", id="l_100p01"),
    pytest.param({"w": 1.005}, "0.01 um grid", id="w_1p005"),
    pytest.param({"l": 30.005}, "0.01 um grid", id="l_30p005"),
    pytest.param({"segments": 0}, "outside", id="segments_0"),
    pytest.param({"segments": 33}, "sign-off cell", id="segments_33"),
    pytest.param({"dummies": -1}, "outside", id="dummies_minus1"),
    pytest.param({"dummies": 3}, "sign-off cell", id="dummies_3"),
]


@pytest.mark.parametrize("values, says", REFUSED)
def test_refused_before_any_file(values, says, tmp_path):
    with pytest.raises(ParameterError, match=says):
        ResArray(**values).build(tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("values, says", [
    ({"w": float("nan")}, "finite"), ({"l": float("inf")}, "finite"), ({"w": "1"}, "number"),
    ({"segments": 2.0}, "whole number"), ({"dummies": True}, "whole number"),
    ({"connection": "Series"}, "series or parallel"), ({"connection": None}, "series or parallel"),
])
def test_garbled_parameters_are_refused(values, says):
    with pytest.raises(ParameterError, match=says):
        ResArray(**values)


def test_wrong_kit_is_refused_before_any_file(tmp_path):
    with pytest.raises(ParameterError, match="nokit"):
        ResArray(kit="nokit").build(tmp_path)
    assert list(tmp_path.iterdir()) == []


# SCHEMATIC


@pytest.mark.parametrize("segments", [1, 2, 5, 12, 13])
def test_series_chain_runs_from_plus_to_minus(segments):
    nets = ResArray(segments=segments).segment_nets()
    assert nets[0][1] == "PLUS"
    assert nets[-1][segments % 2 == 0] == "MINUS"
    for index in range(1, segments):
        shared = set(nets[index - 1]) & set(nets[index])
        assert shared == {f"n{index}"}
        side = 0 if index % 2 else 1
        assert nets[index - 1][side] == nets[index][side] == f"n{index}"


def test_parallel_segments_share_both_ends():
    assert ResArray(segments=4, connection="parallel").segment_nets() == [("PLUS", "MINUS")] * 4


def test_netlist_carries_the_body_and_the_dummies(tmp_path):
    cell = ResArray(w=1, l=30, segments=2, dummies=1)
    _, schematic = cell.write_views(tmp_path)
    lines = netlist(schematic, tmp_path).read_text().splitlines()
    assert "XR1 n1 PLUS SUB rppd w=1e-6 l=30e-6 m=1 b=0" in lines
    assert "XR2 n1 MINUS SUB rppd w=1e-6 l=30e-6 m=1 b=0" in lines
    assert lines.count("XRD1 SUB SUB SUB rppd w=1e-6 l=30e-6 m=1 b=0") == 1
    assert any(line.startswith("XRD2 SUB SUB SUB") for line in lines)


# LAYOUT


@pytest.mark.parametrize("w, l", [(0.5, 0.5), (1, 30), (10, 2.5)])
def test_segment_matches_the_generator(w, l, tmp_path):
    cell = ResArray(w=w, l=l, segments=1, dummies=0)
    command = (f"magic::gencell sg13g2::rppd probe w {w} l {l} m 1 nx 1 guard 0 bar 0 snake 0 "
               f"vias 0 doports 0")
    shapes = generated_shapes(command, {"poly": [5, 0], "body": [128, 0], "metal1": [8, 0]},
                              tmp_path)
    poly = cell.poly(0)
    heads = sorted(shapes["poly"], key=lambda rect: rect.y1)
    assert len(heads) == 2
    assert (heads[0].y1, heads[1].y2) == pytest.approx((poly.y1, poly.y2), abs=1e-6)
    assert (heads[0].x1, heads[0].x2) == pytest.approx((poly.x1, poly.x2), abs=1e-6)
    assert shapes["body"][0].height == pytest.approx(l, abs=1e-6)
    strips = sorted(shapes["metal1"], key=lambda rect: rect.y1)
    for drawn, expected in zip(strips, cell.strips(0)):
        assert (drawn.x1, drawn.y1, drawn.x2, drawn.y2) == pytest.approx(
            (expected.x1, expected.y1, expected.x2, expected.y2), abs=1e-4)


def test_build_adds_extblock_over_the_segments(tmp_path):
    cell = ResArray(w=0.5, l=0.5, segments=2, dummies=1)
    gds = cell.build(tmp_path)
    box = cell.extblock()
    drawn = read_layer(gds, *res_array.EXTBLOCK, tmp_path)
    assert len(drawn) == 1
    assert (drawn[0].x1, drawn[0].y1, drawn[0].x2, drawn[0].y2) == pytest.approx(
        (box.x1, box.y1, box.x2, box.y2), abs=1e-4)
    assert (box.x1, box.x2) == pytest.approx((-0.18, 4 * 0.5 + 3 * 0.48 + 0.18), abs=1e-6)


def test_extblock_without_klayout_fails_loudly(tmp_path, monkeypatch):
    gds = tmp_path / "gds" / "cell.gds"
    gds.parent.mkdir()
    gds.write_bytes(b"")
    (tmp_path / "log").mkdir()
    monkeypatch.setenv("PATH", os.pathsep.join(
        folder for folder in os.environ["PATH"].split(os.pathsep)
        if not os.path.exists(os.path.join(folder, "klayout"))))
    with pytest.raises(ToolError, match="not on PATH"):
        ResArray().finish_gds(gds, tmp_path)


def test_other_cells_leave_magic_gds_alone(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"gds")
    assert HbtCrossPair().finish_gds(gds, tmp_path) is None
    assert gds.read_bytes() == b"gds" and list(tmp_path.iterdir()) == [gds]


def test_dummies_reach_the_ring_and_the_actives_do_not():
    cell = ResArray(w=1, l=3, segments=3, dummies=2)
    script = cell.layout(None)
    metal = [rect for layer, rect in script.shapes if layer == "metal1"]
    low_y = -res_array.LINK_REACH_UM
    reaching = {round(rect.x1, 3) for rect in metal if rect.y1 < low_y < rect.y2}
    dummies = [0, 1, cell.count - 2, cell.count - 1]
    assert reaching == {round(cell.strips(index)[0].x1, 3) for index in dummies}


def test_sign_off_cells_hold_the_edges():
    cells = [cell for cell in PRIMITIVES if isinstance(cell, ResArray)]
    for field, low, high in (("w", 0.5, 10), ("l", 0.5, 100), ("segments", 1, 32),
                             ("dummies", 0, 2)):
        values = {getattr(cell, field) for cell in cells}
        assert low in values and high in values, field
    assert {cell.connection for cell in cells} == {"series", "parallel"}
