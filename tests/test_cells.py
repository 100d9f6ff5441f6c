import tomllib
from pathlib import Path

import pytest

from fuslc import HbtCrossPair, KIT, ParameterError, ToolError, VaractorArray
from fuslc.cells import varactor
from fuslc.kitcells import MosRowGeometry
from fuslc.layout import Rect
from fuslc.kit import um_token
from fuslc.library import PRIMITIVES, cell_names
from fuslc.schematic import schematic_ports, symbol_ports

SIGNOFF = Path(__file__).parent.parent / "signoff" / "primitives.toml"


def signoff_cells():
    return tomllib.loads(SIGNOFF.read_text())["library"]["cells"]


# NAMES


def test_first_cut_names():
    assert HbtCrossPair(nx=2, per_side=1).name == "hbt_xpair_nx2_n1_s0"
    assert VaractorArray(w=2, l=0.13, fingers=64).name == "varactor_w2_l013_f64_d1_r16"


@pytest.mark.parametrize("value, token", [(2.0, "2"), (0.13, "013"), (1.5, "1p5"),
                                          (0.5, "05"), (10.25, "10p25"), (0, "0")])
def test_um_token(value, token):
    assert um_token(value) == token


@pytest.mark.parametrize("first, second", [
    (HbtCrossPair(spacing=0.5), HbtCrossPair(spacing=5.0)),
    (HbtCrossPair(nx=1), HbtCrossPair(nx=2)),
    (HbtCrossPair(per_side=1), HbtCrossPair(per_side=2)),
    (VaractorArray(w=1.5), VaractorArray(w=0.3)),
    (VaractorArray(l=0.13), VaractorArray(l=1.3)),
    (VaractorArray(dummies=1), VaractorArray(dummies=2)),
    (VaractorArray(fingers=64, per_row=16), VaractorArray(fingers=64, per_row=32)),
])
def test_parameters_that_change_the_drawing_change_the_name(first, second):
    assert first.name != second.name


def test_sign_off_cells_have_unique_names():
    assert len(cell_names()) == len(PRIMITIVES)


# PARAMETER LIMITS


@pytest.mark.parametrize("values", [
    {"nx": 0}, {"nx": 11}, {"per_side": 0}, {"per_side": 9},
    {"spacing": -0.005}, {"spacing": 0.001}, {"nx": 2.0}, {"nx": True},
    {"spacing": 0.005}, {"spacing": 0.305}, {"spacing": 5.005},
])
def test_pair_refuses(values):
    with pytest.raises(ParameterError):
        HbtCrossPair(**values)


@pytest.mark.parametrize("values", [
    {"nx": 1}, {"nx": 10}, {"per_side": 8}, {"spacing": 0}, {"spacing": 0.31}, {"spacing": 5.0},
])
def test_pair_accepts_the_edges(values):
    HbtCrossPair(**values)


@pytest.mark.parametrize("values", [
    {"w": 0.145}, {"w": 10.005}, {"l": 0.125}, {"l": 10.005}, {"w": 1.001},
    {"fingers": 0}, {"fingers": 513}, {"dummies": -1}, {"dummies": 5},
    {"per_row": 0}, {"per_row": 65}, {"fingers": 24, "per_row": 16},
    {"w": 0.29}, {"w": 0.305}, {"l": 0.135},
])
def test_varactor_refuses(values):
    with pytest.raises(ParameterError):
        VaractorArray(**values)


@pytest.mark.parametrize("values", [
    {"w": 0.3}, {"w": 10.0}, {"l": 0.13}, {"l": 10.0}, {"fingers": 1},
    {"fingers": 512, "per_row": 64, "w": 0.3}, {"dummies": 0}, {"dummies": 4},
    {"fingers": 12, "per_row": 16},
    {"w": 10, "l": 0.35, "fingers": 196, "per_row": 49, "dummies": 0},
    {"w": 8.54, "l": 10, "fingers": 16, "per_row": 4, "dummies": 0},
    {"w": 0.3, "l": 10, "fingers": 47, "per_row": 47, "dummies": 0},
])
def test_varactor_accepts_the_edges(values):
    VaractorArray(**values)


# NARROWED RANGES
# Each case lies just past the edge of an accepted range.
NARROWED = [
    pytest.param(HbtCrossPair, {"nx": 1, "per_side": 4, "spacing": 0.25}, "pSD.b",
                 id="hbt_xpair_nx1_n4_s025"),
    pytest.param(HbtCrossPair, {"nx": 9, "per_side": 4, "spacing": 0.25}, "pSD.b",
                 id="hbt_xpair_nx9_n4_s025"),
    pytest.param(HbtCrossPair, {"spacing": 0.305}, "pSD.b", id="pair_spacing_0p305"),
    pytest.param(HbtCrossPair, {"spacing": 0.005}, "pSD.b", id="pair_spacing_0p005"),
    pytest.param(HbtCrossPair, {"spacing": 5.005}, "outside", id="pair_spacing_5p005"),
    pytest.param(VaractorArray, {"w": 0.29}, "Cnt.a", id="varactor_w_0p29"),
    pytest.param(VaractorArray, {"w": 0.305}, "0.01 um grid", id="varactor_w_0p305"),
    pytest.param(VaractorArray, {"l": 0.415}, "0.01 um grid", id="varactor_l_0p415"),
    pytest.param(VaractorArray, {"w": 10, "l": 0.35, "fingers": 200, "per_row": 50,
                                 "dummies": 0}, "LU.b", id="varactor_w10_l035_f200_d0_r50"),
    pytest.param(VaractorArray, {"w": 10, "l": 0.35, "fingers": 196, "per_row": 49,
                                 "dummies": 1}, "LU.b", id="varactor_w10_l035_f196_d1_r49"),
    pytest.param(VaractorArray, {"w": 8.56, "l": 10, "fingers": 16, "per_row": 4, "dummies": 0},
                 "LU.b", id="varactor_w8p56_l10_f16_d0_r4"),
    pytest.param(VaractorArray, {"w": 0.3, "l": 10, "fingers": 48, "per_row": 48, "dummies": 0},
                 "guard ring box", id="varactor_w03_l10_f48_d0_r48"),
]


@pytest.mark.parametrize("cell, values, rule", NARROWED)
def test_narrowed_range_is_refused_before_any_file(cell, values, rule, tmp_path):
    with pytest.raises(ParameterError, match=rule):
        cell(**values).build(tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cell, values, says", [
    (HbtCrossPair, {"spacing": float("nan")}, "finite"),
    (VaractorArray, {"w": float("inf")}, "finite"),
    (VaractorArray, {"l": "0.13"}, "number"),
    (VaractorArray, {"w": None}, "number"),
])
def test_garbled_numbers_are_refused(cell, values, says):
    with pytest.raises(ParameterError, match=says):
        cell(**values)


# Parameter sets that were drawn with DRC or LVS errors before the repair, now sign-off cells.
ONCE_BROKEN = ["varactor_w05_l035_f12_d1_r4", "varactor_w1p9_l1_f8_d0_r8",
               "varactor_w3p2_l1_f32_d1_r16", "varactor_w5p8_l05_f10_d1_r5",
               "varactor_w9p7_l1_f1_d1_r1"]


@pytest.mark.parametrize("name", ONCE_BROKEN)
def test_once_broken_sets_are_sign_off_cells(name):
    assert name in cell_names()
    assert name in signoff_cells()


def test_sign_off_runs_every_library_cell():
    assert signoff_cells() == cell_names()


# LATCH-UP REACH


@pytest.mark.parametrize("values", [
    {"w": 10, "l": 3.25, "fingers": 40, "per_row": 10, "dummies": 0},
    {"w": 10, "l": 0.17, "fingers": 232, "per_row": 58, "dummies": 4},
    {"w": 8.55, "l": 10, "fingers": 16, "per_row": 4, "dummies": 0},
])
def test_latchup_reach_of_exactly_20_um_is_accepted(values):
    assert VaractorArray(**values).latchup_reach() == pytest.approx(20.0, abs=1e-6)


def test_latchup_reach_by_hand():
    # 49 fingers of l = 0.35 um: 49 x 0.73 + 0.30 = 36.07 um of diffusion, whose middle lies
    # 0.6 + 0.5 + 18.035 um from the ring's inner edge beyond the 0.6 um ring gap. Four rows of
    # 10.55 um with 0.6 um between them put the middle 22.3 um up, so the reach is across.
    cell = VaractorArray(w=10, l=0.35, fingers=196, dummies=0, per_row=49)
    assert cell.latchup_reach() == pytest.approx(0.6 + 1.1 + 36.07 / 2, abs=1e-6)


@pytest.mark.parametrize("values, across, height", [
    ({"w": 0.3, "fingers": 64, "per_row": 64, "dummies": 0}, 1.1 + (64 * 0.51 + 0.3) / 2,
     0.4 + 0.85 + 0.2),
    ({"w": 10, "fingers": 1, "per_row": 1, "dummies": 0}, 1.1 + 0.81 / 2, 0.4 + 10.55 + 0.2),
])
def test_latchup_reach_takes_the_nearer_side(values, across, height):
    reach = VaractorArray(**values).latchup_reach()
    assert reach == pytest.approx(0.6 + min(across, height / 2), abs=1e-6)


@pytest.mark.parametrize("cell", [HbtCrossPair, VaractorArray])
def test_wrong_kit_is_refused_before_any_file(cell, tmp_path):
    with pytest.raises(ParameterError, match="nokit"):
        cell(kit="nokit").build(tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("spacing", [0, -0.0])
def test_zero_spacing_gives_one_cell(spacing):
    cell = HbtCrossPair(spacing=spacing)
    assert cell.name == "hbt_xpair_nx2_n1_s0"
    assert cell.schematic().text() == HbtCrossPair(spacing=0.0).schematic().text()


def test_kit_name():
    assert HbtCrossPair().kit == KIT == "ihp-sg13g2"


# VIEWS


@pytest.mark.parametrize("cell", PRIMITIVES, ids=lambda cell: cell.name)
def test_symbol_pins_equal_schematic_ports(cell):
    ports = [port.name for port in cell.ports()]
    assert symbol_ports(cell.symbol()) == ports
    assert schematic_ports(cell.schematic().text()) == ports


def test_views_say_they_are_generated(tiny_varactor):
    assert "generated by fuslc" in tiny_varactor.symbol().splitlines()[1]
    assert "generated by fuslc" in tiny_varactor.schematic().text().splitlines()[1]


def test_tiny_varactor_schematic(tiny_varactor):
    text = tiny_varactor.schematic().text()
    devices = [line for line in text.splitlines() if "sg13_lv_nmos.sym" in line]
    assert len(devices) == 1
    assert "rfmode=1" in devices[0] and "ng=1" in devices[0] and "w=2u" in devices[0]


def test_varactor_writes_one_device_a_finger():
    text = VaractorArray(fingers=48, per_row=16).schematic().text()
    assert text.count("sg13g2_pr/sg13_lv_nmos.sym") == 48


def test_pair_cross_connection():
    sheet = HbtCrossPair(per_side=2).schematic()
    nets = {device.name: device.nets for device in sheet.devices}
    assert sorted(nets) == ["Q1_1", "Q1_2", "Q2_1", "Q2_2"]
    for name, pins in nets.items():
        if name.startswith("Q1"):
            assert (pins["C"], pins["B"], pins["E"]) == ("C1", "C2", "E1")
        else:
            assert (pins["C"], pins["B"], pins["E"]) == ("C2", "C1", "E2")


def fake_row(extra):
    """A generated row of 49 fingers of l = 0.35 um whose diffusion is `extra` um wider."""
    width = 49 * 0.73 + 0.30 + extra
    column = Rect(0.02, 0.25, 0.32, 10.11)
    return MosRowGeometry(bbox=Rect(0, 0, width, 10.55), activ=Rect(0, 0.18, width, 10.18),
                          gates=(Rect(0.34, 0, 0.69, 10.3), Rect(1.07, 0, 1.42, 10.3)),
                          gate_strap=Rect(0.15, 10.3, width - 0.15, 10.5),
                          columns=(column, column.moved(0.73, 0), column.moved(1.46, 0)))


@pytest.mark.parametrize("extra, fails", [(0.5, False), (0.6, True)])
def test_drawn_row_is_held_to_latchup_reach(monkeypatch, extra, fails, tmp_path):
    # The estimate gives 19.735 um, so 0.53 um more diffusion (half of it across) reaches 20 um.
    monkeypatch.setattr(varactor, "make_mos_row", lambda *args: fake_row(extra))
    cell = VaractorArray(w=10, l=0.35, fingers=196, dummies=0, per_row=49)
    if fails:
        with pytest.raises(ToolError, match="LU.b"):
            cell.build(tmp_path)
        assert [path for path in tmp_path.rglob("*") if path.is_file()] == []
    else:
        assert cell.layout(tmp_path).shapes
