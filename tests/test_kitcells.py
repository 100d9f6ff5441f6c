import pytest

from fuslc import ParameterError, ToolError
from fuslc.kitcells import MosRowGeometry, NpnGeometry, make_mos_row, make_npn13g2


def test_npn_geometry_from_the_kit_pcell(tmp_path):
    gds, device = make_npn13g2(2, tmp_path)
    assert gds.stat().st_size > 0
    assert device.collector.y1 > device.emitter.y2 > device.emitter.y1 > device.base.y2
    assert device.bbox.width == pytest.approx(8.55)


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
    assert row.activ.height == pytest.approx(2.0)
    assert row.gate_strap.y1 > row.activ.y2


def test_mos_row_geometry_refuses_a_second_diffusion():
    data = {"bbox": [0, 0, 3, 3], "activ": [[0, 0, 1, 1], [2, 0, 3, 1]], "poly": [], "metal2": []}
    with pytest.raises(ToolError, match="2 diffusions"):
        MosRowGeometry.from_json(data)
