from fractions import Fraction

import klayout.db as db
import pytest

from fuslc import HbtCrossPair, ParameterError, SpiralInductor, ToolError
from fuslc.cells.inductor import IND_PIN, IND_TEXT, TEXT, Winding
from fuslc.library import PRIMITIVES
from fuslc.schematic import kit_symbol_pins, netlist, symbol_pins

METAL7 = (134, 0)
METAL6 = (126, 0)
VIA6 = (133, 0)
IND = (27, 0)
PWELL_BLOCK = (46, 21)
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23),
          (134, 23)]

DEFAULT = dict(d=15.48, w=2.0, s=2.1, lead_l=30.0, lead_w=2.0)
QVCO = dict(d=50.0, w=5.0, s=2.1, tap=True, lead_l=20.0, lead_w=5.0, tap_l=10.0, tap_w=5.0)
SMALLEST = dict(d=10.47, w=2.0, s=2.0, lead_l=0.0, lead_w=2.0)
THREE_TURNS = dict(d=21.31, w=2.0, s=2.0, turns=3, lead_l=100.0, lead_w=2.0)
TWO_TURNS = dict(d=106.56, w=10.0, s=10.0, turns=2, lead_l=30.0, lead_w=10.0)
TAPPED_SMALLEST = dict(d=10.47, w=2.0, s=2.0, tap=True, lead_l=0.0, lead_w=2.0, tap_l=0.0,
                       tap_w=2.0)
WIDEST_TAP = dict(d=19.28, w=2.0, s=2.0, tap=True, lead_l=100.0, lead_w=2.0, tap_l=100.0,
                  tap_w=5.99)
TAPPED = [QVCO, TAPPED_SMALLEST, WIDEST_TAP]
DRAWN = [DEFAULT, SMALLEST, THREE_TURNS, TWO_TURNS] + TAPPED


def with_values(base, **changes):
    return {**base, **changes}


# PARAMETER LIMITS
# Each case lies just past an edge of the accepted ranges.
REFUSED = [
    pytest.param(with_values(SMALLEST, w=1.99, lead_w=2.0), "w", id="w_under_2"),
    pytest.param(with_values(TWO_TURNS, w=20.01, lead_w=20.01), "w", id="w_over_20"),
    pytest.param(with_values(SMALLEST, s=1.99), "s", id="s_under_2"),
    pytest.param(with_values(DEFAULT, s=10.01), "s", id="s_over_10"),
    pytest.param(with_values(DEFAULT, d=300.01), "d", id="d_over_300"),
    pytest.param(with_values(SMALLEST, d=10.46), "leads and the gap", id="d_under_leads"),
    pytest.param(with_values(THREE_TURNS, d=21.3), "crossing", id="d_under_crossing"),
    pytest.param(with_values(TWO_TURNS, d=106.55), "crossing", id="d_under_wide_crossing"),
    pytest.param(with_values(WIDEST_TAP, d=19.27), "tap", id="d_under_tap"),
    pytest.param(with_values(DEFAULT, turns=0), "turns", id="turns_0"),
    pytest.param(with_values(THREE_TURNS, turns=4), "turns", id="turns_4"),
    pytest.param(with_values(QVCO, turns=2), "turns", id="tapped_turns_2"),
    pytest.param(with_values(DEFAULT, lead_l=-0.005), "lead_l", id="lead_l_negative"),
    pytest.param(with_values(DEFAULT, lead_l=100.005), "lead_l", id="lead_l_over_100"),
    pytest.param(with_values(QVCO, lead_w=4.99), "narrowest", id="lead_w_under_w"),
    pytest.param(with_values(DEFAULT, d=100.0, lead_w=20.01), "lead_w", id="lead_w_over_20"),
    pytest.param(with_values(QVCO, tap_l=-0.005), "tap_l", id="tap_l_negative"),
    pytest.param(with_values(QVCO, tap_l=100.005), "tap_l", id="tap_l_over_100"),
    pytest.param(with_values(QVCO, tap_w=2.09), "walls", id="tap_w_under_s"),
    pytest.param(with_values(WIDEST_TAP, tap_w=6.0), "orders the ports", id="tap_w_past_leads"),
    pytest.param(with_values(QVCO, d=100.0, lead_w=20.0, tap_w=20.01), "tap_w",
                 id="tap_w_over_20"),
    pytest.param(with_values(DEFAULT, d=300.0, s=10.0, lead_l=100.0), "GFil.i",
                 id="keepout_over_400"),
    pytest.param(with_values(DEFAULT, w=2.005), "grid", id="w_off_grid"),
    pytest.param(with_values(DEFAULT, d=15.485), "grid", id="d_off_grid"),
    pytest.param(with_values(DEFAULT, lead_l=30.001), "grid", id="lead_l_off_grid"),
    pytest.param(with_values(QVCO, tap_w=5.005), "grid", id="tap_w_off_grid"),
    pytest.param(with_values(DEFAULT, kit="nokit"), "nokit", id="wrong_kit"),
]


@pytest.mark.parametrize("values, says", REFUSED)
def test_refused_before_any_file(values, says, tmp_path):
    with pytest.raises(ParameterError, match=says):
        SpiralInductor(**values).build(tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("values, says", [
    (with_values(DEFAULT, d=None), "number"),
    (with_values(DEFAULT, w="2"), "number"),
    (with_values(DEFAULT, s=float("nan")), "finite"),
    (with_values(DEFAULT, lead_l=float("inf")), "finite"),
    (with_values(DEFAULT, turns=1.0), "whole number"),
    (with_values(DEFAULT, turns=True), "whole number"),
    (with_values(DEFAULT, tap="yes"), "True or False"),
    (with_values(DEFAULT, tap=1), "True or False"),
])
def test_garbled_values_are_refused(values, says):
    with pytest.raises(ParameterError, match=says):
        SpiralInductor(**values)


@pytest.mark.parametrize("values", DRAWN + [
    with_values(DEFAULT, s=10.0, d=29.78), with_values(DEFAULT, d=300.0, lead_l=0.0),
    with_values(TWO_TURNS, w=20.0, s=2.0, lead_w=20.0, d=133.67),
    with_values(QVCO, tap_w=2.1), with_values(QVCO, tap_l=100.0, lead_l=100.0),
])
def test_edges_are_accepted(values):
    SpiralInductor(**values)


def test_smallest_d_is_named(tmp_path):
    with pytest.raises(ParameterError, match="at least 21.31 um fits"):
        SpiralInductor(**with_values(THREE_TURNS, d=15.0))


# NAMES AND VIEWS


def test_names():
    assert SpiralInductor(**DEFAULT).name == "ind2_d15p48_w2_s2p1_n1_l30_lw2"
    assert SpiralInductor(**QVCO).name == "ind3_d50_w5_s2p1_n1_l20_lw5_t10_tw5"
    assert SpiralInductor(**QVCO).coil_name == "coil_ind3_d50_w5_s2p1_n1_l20_lw5_t10_tw5"


@pytest.mark.parametrize("field, value", [
    ("d", 50.01), ("w", 4.99), ("s", 2.2), ("lead_l", 20.005), ("lead_w", 5.01),
    ("tap_l", 10.005), ("tap_w", 5.01)])
def test_every_field_changes_the_name(field, value):
    assert SpiralInductor(**with_values(QVCO, **{field: value})).name != \
        SpiralInductor(**QVCO).name


def test_untapped_coils_ignore_the_tap_fields():
    assert SpiralInductor(**DEFAULT, tap_l=10.0, tap_w=4.0).name == SpiralInductor(**DEFAULT).name


def test_library_has_the_qvco_candidate_and_the_kit_default():
    names = [cell.name for cell in PRIMITIVES]
    assert SpiralInductor(**QVCO).name in names
    assert SpiralInductor(**DEFAULT).name in names


@pytest.mark.parametrize("values, line", [
    (DEFAULT, "XL1 LA LB SUB inductor2 w=2u s=2.1u d=15.48u nr_r=1 lead_l=30u lead_w=2u"),
    (SMALLEST, "XL1 LA LB SUB inductor2 w=2u s=2u d=10.47u nr_r=1 lead_l=0u lead_w=2u"),
    (QVCO, "XL1 LA LC LB SUB inductor3 w=5u s=2.1u d=50u nr_r=1 lead_l=20u lead_w=5u "
           "tap_l=10u tap_w=5u"),
])
def test_netlist_line(values, line, tmp_path):
    cell = SpiralInductor(**values)
    _, schematic = cell.write_views(tmp_path / "xschem")
    text = netlist(schematic, tmp_path / "spice").read_text()
    devices = [row for row in text.splitlines() if row.startswith("XL")]
    assert devices == [line]
    assert " m=" not in text


def test_kit_inductor_symbols_have_their_substrate_pins():
    assert list(kit_symbol_pins("inductor")) == ["p", "m", "XXX"]
    assert list(kit_symbol_pins("inductor3")) == ["LA", "LC", "LB", "B"]


def test_pin_records_over_several_lines():
    text = ("B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}\n"
            "B 5 27.5 27.5 32.5 32.5 {sim_pinnumber=3\nname=XXX\ndir=inout}\n"
            "L 4 0 0 10 0 {}\n")
    assert symbol_pins(text) == {"p": (0.0, -30.0), "XXX": (30.0, 30.0)}


def test_pin_record_without_a_name_fails():
    with pytest.raises(ToolError, match="no name"):
        symbol_pins("B 5 0 0 5 5 {dir=inout\npropag=1}\n")


def test_cells_without_inductors_have_no_cuts():
    assert HbtCrossPair().coil_cuts() == []


# DRAWN COIL


def cell_id(values):
    return SpiralInductor(**values).name


def draw(values, factory):
    cell = SpiralInductor(**values)
    gds = cell.make_coil(factory.mktemp("coil"))
    layout = db.Layout()
    layout.read(str(gds))
    return cell, layout, layout.cell(cell.coil_name)


@pytest.fixture(scope="module", params=DRAWN, ids=cell_id)
def drawn(request, tmp_path_factory):
    return draw(request.param, tmp_path_factory)


@pytest.fixture(scope="module", params=TAPPED, ids=cell_id)
def tapped(request, tmp_path_factory):
    return draw(request.param, tmp_path_factory)


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    found = {}
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = shape.text.trans.disp
    return found


def corners(polygon):
    points = list(polygon.each_point_hull())
    for number in range(polygon.holes()):
        yield list(polygon.each_point_hole(number))
    yield points


def test_magic_draws_exactly_the_planned_shapes(drawn):
    cell, layout, coil = drawn
    planned = Winding.of(cell).layers
    assert (region(layout, coil, METAL7) ^ planned["metal7"]).is_empty()
    assert (region(layout, coil, METAL6) ^ planned["metal6"]).is_empty()
    for spec in [IND, PWELL_BLOCK] + NOFILL:
        assert (region(layout, coil, spec) ^ planned["keepout"]).is_empty(), spec


def test_vertices_on_grid_and_diagonals_at_45_degrees(drawn):
    _, layout, coil = drawn
    step = round(0.005 / layout.dbu)
    for spec in (METAL7, METAL6, VIA6, IND):
        for polygon in region(layout, coil, spec).each():
            for ring in corners(polygon):
                for point, following in zip(ring, ring[1:] + ring[:1]):
                    assert point.x % step == 0 and point.y % step == 0, (spec, point)
                    dx, dy = abs(following.x - point.x), abs(following.y - point.y)
                    assert dx == 0 or dy == 0 or dx == dy, (spec, point, following)


def test_no_acute_corners(drawn):
    _, layout, coil = drawn
    for spec in (METAL7, METAL6):
        for polygon in region(layout, coil, spec).each():
            for ring in corners(polygon):
                for before, point, after in zip(ring[-1:] + ring[:-1], ring, ring[1:] + ring[:1]):
                    first = (before.x - point.x, before.y - point.y)
                    second = (after.x - point.x, after.y - point.y)
                    assert first[0] * second[0] + first[1] * second[1] <= 0, (spec, point)


def test_outer_diameter_and_least_width_and_space(drawn):
    cell, layout, coil = drawn
    metal = region(layout, coil, METAL7) & region(layout, coil, IND)
    outer = cell.d + 2 * cell.turns * cell.w + 2 * (cell.turns - 1) * cell.s
    assert metal.bbox().width() * layout.dbu == pytest.approx(outer, abs=1e-6)
    least = round(cell.w / layout.dbu)
    assert region(layout, coil, METAL7).width_check(least, metrics=db.Metrics.Euclidian).is_empty()
    space = round(cell.s / layout.dbu)
    assert metal.space_check(space, metrics=db.Metrics.Euclidian).is_empty()


def test_turns_are_topmetal2_pieces(drawn):
    cell, layout, coil = drawn
    metal = region(layout, coil, METAL7) & region(layout, coil, IND)
    assert metal.count() == cell.turns


def test_pins_lie_on_the_marker_edge(drawn):
    cell, layout, coil = drawn
    marker = region(layout, coil, IND)
    metal = region(layout, coil, METAL7) + region(layout, coil, METAL6)
    pins = region(layout, coil, IND_PIN)
    names = texts(layout, coil, IND_TEXT)
    expected = ["LA", "LB", "LC"] if cell.tap else ["LA", "LB"]
    assert sorted(names) == expected and pins.count() == len(expected)
    for pin in pins.each():
        inside = db.Region(pin) & marker & metal
        assert not inside.is_empty()
        assert not (db.Region(pin) - marker).is_empty()
        assert not inside.interacting(marker.edges()).is_empty()
    for name, point in names.items():
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (spot & pins & marker & metal).is_empty(), name
    assert texts(layout, coil, TEXT) == {cell.device: db.Vector(0, 0)}


def test_tapped_ports_on_the_metals_the_deck_wants(tapped):
    cell, layout, coil = tapped
    marker = region(layout, coil, IND)
    names = texts(layout, coil, IND_TEXT)
    for pin in region(layout, coil, IND_PIN).each():
        port = db.Region(pin) & marker
        name = [key for key, point in names.items()
                if pin.bbox().contains(db.Point(point.x, point.y))][0]
        spec = METAL7 if name == "LC" else METAL6
        assert not (port & region(layout, coil, spec)).is_empty(), name


def test_tap_port_stays_below_the_top_of_the_marked_metal(tapped):
    cell, layout, coil = tapped
    marker = region(layout, coil, IND)
    core = (region(layout, coil, METAL7) + region(layout, coil, METAL6)) & marker
    pins = region(layout, coil, IND_PIN) & core
    top = core.bbox().top
    assert all(pin.bbox().top < top for pin in pins.each())


def test_cuts_split_the_winding(drawn):
    cell, layout, coil = drawn
    ((name, cuts),) = cell.coil_cuts()
    assert name == cell.coil_name
    scale = 1 / layout.dbu
    boxes = db.Region()
    for cut in cuts:
        boxes.insert(db.Box(round(cut.x1 * scale), round(cut.y1 * scale), round(cut.x2 * scale),
                            round(cut.y2 * scale)))
    metal7 = region(layout, coil, METAL7)
    assert (boxes - metal7).is_empty()
    split = metal7 - boxes
    assert split.count() == (3 if cell.tap else cell.turns + 1)
    assert connected_parts(split, region(layout, coil, METAL6), region(layout, coil, VIA6)) == \
        (3 if cell.tap else 2)


def connected_parts(upper, lower, vias):
    """Pieces of two metals joined only where a via touches both."""
    pieces = list(upper.each()) + list(lower.each())
    owner = list(range(len(pieces)))

    def root(index):
        while owner[index] != index:
            index = owner[index]
        return index

    for via in vias.each():
        touched = [index for index, piece in enumerate(pieces)
                   if not db.Region(piece).interacting(db.Region(via)).is_empty()]
        for index in touched[1:]:
            owner[root(index)] = root(touched[0])
    return len({root(index) for index in range(len(pieces))})


def test_via_pads_hold_vias(drawn):
    cell, layout, coil = drawn
    pads = Winding.of(cell).layers["via6"]
    vias = region(layout, coil, VIA6)
    for pad in pads.each():
        assert not vias.interacting(db.Region(pad)).is_empty()
    assert (vias - pads).is_empty()


def test_diagonals_keep_width_and_space():
    winding = Winding.of(SpiralInductor(**THREE_TURNS))
    root2 = Fraction(14142136, 10000000)
    for inner, outer in winding.diagonals:
        assert Fraction(outer - inner) / root2 >= winding.w
    for (_, outer), (inner, _) in zip(winding.diagonals, winding.diagonals[1:]):
        assert Fraction(inner - outer) / root2 >= winding.s


# THE MODEL TAKES WHAT THE PRIMITIVE DRAWS

def model_of(cell):
    from fuslc.inductor_model import Inductor
    device = "inductor3" if cell.tap else "inductor2"
    taps = {"tap_l": cell.tap_l, "tap_w": cell.tap_w} if cell.tap else {}
    return Inductor(device, w=cell.w, s=cell.s, d=cell.d, turns=cell.turns, lead_l=cell.lead_l,
                    lead_w=cell.lead_w, **taps)


@pytest.mark.parametrize("cell", [cell for cell in PRIMITIVES if isinstance(cell, SpiralInductor)],
                         ids=lambda cell: cell.name)
def test_model_accepts_every_sign_off_coil(cell):
    assert model_of(cell).coil > 0


def test_model_ranges_hold_the_primitive_ranges():
    from fuslc import inductor_model as model
    from fuslc.cells import inductor as drawn
    assert model.WIDTH_UM[0] <= drawn.W_UM[0] and drawn.W_UM[1] <= model.WIDTH_UM[1]
    assert model.SPACE_UM[0] <= drawn.S_UM[0] and drawn.S_UM[1] <= model.SPACE_UM[1]
    assert drawn.D_MAX_UM <= model.DIAMETER_UM[1]
    assert drawn.LEAD_L_UM[1] <= model.LEAD_LENGTH_UM[1]
    assert drawn.WIDE_MAX_UM <= model.LEAD_WIDTH_UM[1]
    assert set(range(drawn.TURNS[0], drawn.TURNS[1] + 1)) <= set(model.TURNS["inductor2"])
    assert 1 in model.TURNS["inductor3"]
