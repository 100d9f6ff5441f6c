import json

import pytest

from fuslc import ParameterError, ToolError
from fuslc.cells.varactor import ROW_MARGIN_UM
from fuslc.layout import Rect
from fuslc.kitcells import (GATE_SPACE_UM, ROW_ENDS_UM, MosRowGeometry, NpnGeometry, make_mos_row,
                            make_npn13g2)


def test_npn_geometry_from_the_kit_pcell(tmp_path):
    gds, device = make_npn13g2(2, tmp_path)
    assert gds.stat().st_size > 0
    assert device.collector.y1 > device.emitter.y2 > device.emitter.y1 > device.base.y2
    assert device.bbox.width == pytest.approx(8.55, abs=1e-6)


@pytest.mark.parametrize("nx", [0, 11])
def test_npn_outside_the_pcell_range(nx, tmp_path):
    with pytest.raises(ParameterError):
        make_npn13g2(nx, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_npn_without_klayout(tmp_path):
    with pytest.raises(ToolError, match="not on PATH"):
        make_npn13g2(1, tmp_path, klayout="no-such-klayout-binary")


@pytest.mark.parametrize("data", [
    {"bbox": [0, 0, 1, 1], "metal1_pins": [], "metal2": [[0, 0, 1, 1]], "texts": {}},
    {"bbox": [0, 0, 1, 1], "metal1_pins": [[0, 2, 1, 3], [0, -3, 1, -2]], "metal2": [],
     "texts": {"C": [0, 2.5], "B": [0, -2.5]}},
    {"bbox": [0, 0, 1, 1], "metal1_pins": [[0, 2, 1, 3], [0, -3, 1, -2]],
     "metal2": [[0, 0, 1, 1]], "texts": {"C": [0, -2.5], "B": [0, 2.5]}},
])
def test_npn_geometry_refuses_what_it_does_not_know(data):
    with pytest.raises(ToolError):
        NpnGeometry.from_json(data)


def test_mos_row_geometry(tmp_path):
    row = make_mos_row("sg13_lv_nmos", 2, 0.13, 4, tmp_path)
    assert len(row.gates) == 4 and len(row.columns) == 5
    assert row.activ.height == pytest.approx(2.0, abs=1e-6)
    assert row.gate_strap.y1 > row.activ.y2
    assert all(column.y1 < row.activ.y2 < row.gate_strap.y1 for column in row.columns)


@pytest.mark.parametrize("w, l, nf", [(0.3, 0.13, 64), (10, 0.35, 49), (1.9, 1, 8), (0.5, 10, 1),
                                      (8.54, 10, 4), (10, 3.25, 10)])
def test_generated_row_matches_the_latchup_estimate(w, l, nf, tmp_path):
    row = make_mos_row("sg13_lv_nmos", w, l, nf, tmp_path)
    if nf > 1:
        assert row.gates[1].x1 - row.gates[0].x1 == pytest.approx(l + GATE_SPACE_UM, abs=1e-6)
    assert row.activ.width == pytest.approx(nf * (l + GATE_SPACE_UM) + ROW_ENDS_UM, abs=1e-6)
    assert row.bbox.height == pytest.approx(w + ROW_MARGIN_UM, abs=1e-6)


def test_mos_row_drawn_again_for_other_options(tmp_path):
    make_mos_row("sg13_lv_nmos", 1, 0.13, 2, tmp_path)
    geometry = tmp_path / "sg13_lv_nmos_row_w1_l0p13_nf2.json"
    data = json.loads(geometry.read_text())
    data["command"] = data["command"].replace("viasrc 0 viadrn 0", "")
    data["activ"] = []
    geometry.write_text(json.dumps(data))
    row = make_mos_row("sg13_lv_nmos", 1, 0.13, 2, tmp_path)
    assert len(row.columns) == 3
    assert "viasrc 0" in json.loads(geometry.read_text())["command"]


ROW = {"bbox": [0, 0, 3, 3], "activ": [[0, 0.2, 1.5, 2]], "poly": [[0.5, 0, 0.7, 2.5]],
       "metal1": [[0.1, 0.3, 0.4, 1.9], [0.8, 0.3, 1.1, 1.9], [0.2, 2.2, 1, 2.4]],
       "metal2": [[0.2, 2.2, 1, 2.4]]}


def test_mos_row_geometry_reads_a_plain_row():
    row = MosRowGeometry.from_json(ROW)
    assert len(row.gates) == 1 and len(row.columns) == 2
    assert row.gate_strap == Rect(0.2, 2.2, 1, 2.4)


@pytest.mark.parametrize("change, says", [
    ({"activ": [[0, 0, 1, 1], [2, 0, 3, 1]]}, "2 diffusions"),
    ({"metal2": [[0.2, 2.2, 1, 2.4], [0.1, 0.3, 0.4, 1.9]]}, "Metal2 over its diffusion"),
    ({"metal1": [[0.1, 0.3, 0.4, 1.9], [0.2, 2.2, 1, 2.4]]}, "1 columns"),
    ({"metal2": []}, "0 gate shapes"),
    ({"poly": []}, "0 gates"),
])
def test_mos_row_geometry_refuses_what_it_does_not_know(change, says):
    with pytest.raises(ToolError, match=says):
        MosRowGeometry.from_json(dict(ROW, **change))


def test_mos_row_geometry_refuses_a_missing_layer():
    data = dict(ROW)
    del data["metal1"]
    with pytest.raises(KeyError):
        MosRowGeometry.from_json(data)
