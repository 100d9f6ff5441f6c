import pytest

from fuslc import CapArray, ParameterError
from fuslc.cells import cap_array
from fuslc.layout import Rect
from fuslc.library import PRIMITIVES
from fuslc.schematic import netlist

from drawn import generated_shapes

# NAMES


def test_first_cut_names():
    assert CapArray(w=7, l=7).name == "cmim_w7_l7_r1_c1_d0"
    assert CapArray(w=14, l=14).name == "cmim_w14_l14_r1_c1_d0"
    assert CapArray(w=2.5, l=30, rows=8, columns=2, dummies=1).name == "cmim_w2p5_l30_r8_c2_d1"


@pytest.mark.parametrize("first, second", [
    (CapArray(w=7), CapArray(w=7.5)),
    (CapArray(l=7), CapArray(l=7.5)),
    (CapArray(w=2, l=30), CapArray(w=30, l=2)),
    (CapArray(rows=2, columns=1), CapArray(rows=1, columns=2)),
    (CapArray(dummies=0), CapArray(dummies=1)),
])
def test_parameters_that_change_the_drawing_change_the_name(first, second):
    assert first.name != second.name


# PARAMETER LIMITS


@pytest.mark.parametrize("values", [
    {"w": 2.0}, {"w": 30.0}, {"l": 2.0}, {"l": 30.0}, {"w": 2.01}, {"rows": 1}, {"rows": 8},
    {"columns": 8}, {"dummies": 0}, {"dummies": 2}, {"w": 30, "l": 30, "rows": 8, "columns": 8},
])
def test_accepts_the_edges(values):
    CapArray(**values)


# Each case lies just past the edge of an accepted range.
REFUSED = [
    pytest.param({"w": 1.99}, "cap_cmim generator", id="w_1p99"),
    pytest.param({"w": 30.01}, "cap_cmim generator", id="w_30p01"),
    pytest.param({"l": 1.99}, "cap_cmim generator", id="l_1p99"),
    pytest.param({"l": 30.01}, "cap_cmim generator", id="l_30p01"),
    pytest.param({"w": 7.005}, "0.01 um grid", id="w_7p005"),
    pytest.param({"l": 7.005}, "0.01 um grid", id="l_7p005"),
    pytest.param({"rows": 0}, "outside", id="rows_0"),
    pytest.param({"rows": 9}, "sign-off cell", id="rows_9"),
    pytest.param({"columns": 0}, "outside", id="columns_0"),
    pytest.param({"columns": 9}, "sign-off cell", id="columns_9"),
    pytest.param({"dummies": -1}, "outside", id="dummies_minus1"),
    pytest.param({"dummies": 3}, "sign-off cell", id="dummies_3"),
]


@pytest.mark.parametrize("values, says", REFUSED)
def test_refused_before_any_file(values, says, tmp_path):
    with pytest.raises(ParameterError, match=says):
        CapArray(**values).build(tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("values, says", [
    ({"w": float("nan")}, "finite"), ({"l": float("inf")}, "finite"), ({"w": "7"}, "number"),
    ({"l": None}, "number"), ({"rows": 2.0}, "whole number"), ({"columns": True}, "whole number"),
    ({"dummies": "1"}, "whole number"),
])
def test_garbled_parameters_are_refused(values, says):
    with pytest.raises(ParameterError, match=says):
        CapArray(**values)


def test_wrong_kit_is_refused_before_any_file(tmp_path):
    with pytest.raises(ParameterError, match="nokit"):
        CapArray(kit="nokit").build(tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("w", [7, 7.0])
def test_equal_sizes_give_one_cell(w):
    assert CapArray(w=w).name == "cmim_w7_l7_r1_c1_d0"


# SCHEMATIC


def test_each_unit_is_its_own_instance():
    sheet = CapArray(w=2, l=3, rows=2, columns=3, dummies=2).schematic()
    active = [device for device in sheet.devices if device.name.startswith("C")
              and not device.name.startswith("CD")]
    dummies = [device for device in sheet.devices if device.name.startswith("CD")]
    assert len(active) == 6 and len(dummies) == 8
    assert all(device.nets == {"c0": "PLUS", "c1": "MINUS"} for device in active)
    assert all(device.nets == {"c0": "MINUS", "c1": "MINUS"} for device in dummies)
    assert all(device.properties["m"] == 1 for device in sheet.devices)
    assert "m=" not in CapArray().symbol()


def test_top_plate_comes_first_in_the_netlist(tmp_path):
    cell = CapArray(w=7, l=7, dummies=1)
    _, schematic = cell.write_views(tmp_path)
    text = netlist(schematic, tmp_path).read_text()
    assert "XC1 PLUS MINUS cap_cmim w=7u l=7u m=1" in text.splitlines()
    assert "XCD1 MINUS MINUS cap_cmim w=7u l=7u m=1" in text.splitlines()


# LAYOUT


def corners(rect):
    return rect.x1, rect.y1, rect.x2, rect.y2


def touches(first, second):
    return (first.x1 <= second.x2 and second.x1 <= first.x2
            and first.y1 <= second.y2 and second.y1 <= first.y2)


def test_active_columns_reach_plus_and_dummy_columns_reach_minus():
    cell = CapArray(w=2, l=3, rows=3, columns=2, dummies=2)
    script = cell.layout(None)
    bars = [rect for layer, rect in script.shapes if layer == "metal6"
            and rect.height == pytest.approx(cap_array.BAR_WIDTH_UM, abs=1e-6)]
    minus_bar, plus_bar = sorted(bars, key=lambda rect: rect.y1)
    straps = [rect for layer, rect in script.shapes if layer == "metal6" and rect not in bars]
    assert len(straps) == 6
    to_plus = [strap for strap in straps if touches(strap, plus_bar)]
    to_minus = [strap for strap in straps if touches(strap, minus_bar)]
    assert len(to_plus) == 2 and len(to_minus) == 4
    assert not set(to_plus) & set(to_minus)
    pitch = cell.w + cap_array.UNIT_GAP_UM
    assert sorted(round(strap.x1 / pitch) for strap in to_plus) == [2, 3]


def test_labels_are_on_their_bars():
    script = CapArray(w=14, l=14).layout(None)
    text = "\n".join(script.lines)
    assert "label PLUS c metal6" in text and "label MINUS c metal6" in text


@pytest.mark.parametrize("w, l", [(2, 2), (7, 7), (30, 2.5)])
def test_top_plate_matches_the_generator(w, l, tmp_path):
    shapes = generated_shapes(f"magic::gencell sg13g2::cap_cmim probe w {w} l {l} nx 1 ny 1 "
                              f"doports 0", {"metal5": [67, 0], "mim": [36, 0],
                                             "top": [126, 0]}, tmp_path)
    cell = CapArray(w=w, l=l)
    margin = cap_array.PLATE_MARGIN_UM
    mim = Rect(margin, margin, margin + w, margin + l)
    for layer, expected in (("mim", mim), ("metal5", mim.grown(margin)),
                            ("top", cell.top_plate(mim))):
        assert len(shapes[layer]) == 1, layer
        assert corners(shapes[layer][0]) == pytest.approx(corners(expected), abs=1e-4), layer


def test_sign_off_cells_hold_the_edges():
    cells = [cell for cell in PRIMITIVES if isinstance(cell, CapArray)]
    for field, low, high in (("w", 2, 30), ("l", 2, 30), ("rows", 1, 8), ("columns", 1, 8),
                             ("dummies", 0, 2)):
        values = {getattr(cell, field) for cell in cells}
        assert low in values and high in values, field
