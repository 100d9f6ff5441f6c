import pytest

from fuslc import GuardRing, GuardRingSample, HbtCrossPair, HbtDiffPair, ParameterError
from fuslc.cells.hbt_diff_pair import pair_order
from fuslc.layout import MagicScript, Rect
from fuslc.library import PRIMITIVES, cell_names

# GUARD RING


@pytest.mark.parametrize("values", [
    {"width": 2.495}, {"width": 500.005}, {"height": 2.495}, {"height": 500.005},
    {"ring_width": 0.575}, {"ring_width": 5.005}, {"width": 10.001},
    {"kind": "pwell"}, {"kind": "nokit"}, {"metal": 0}, {"metal": 3}, {"metal": True},
    {"metal": 1.0}, {"kit": "nokit"}, {"width": float("nan")}, {"ring_width": "0.62"},
])
def test_ring_refuses(values):
    with pytest.raises(ParameterError):
        GuardRing(**values)


@pytest.mark.parametrize("values", [
    {"width": 2.5, "height": 2.5, "ring_width": 0.58}, {"width": 500, "height": 500},
    {"ring_width": 5.0, "metal": 2}, {"kind": "nwell", "metal": 1},
])
def test_ring_accepts_the_edges(values):
    GuardRing(**values)


@pytest.mark.parametrize("first, second", [
    (GuardRing(kind="substrate"), GuardRing(kind="nwell")),
    (GuardRing(width=10), GuardRing(width=10.5)),
    (GuardRing(height=10), GuardRing(height=10.5)),
    (GuardRing(ring_width=0.62), GuardRing(ring_width=0.6)),
    (GuardRing(metal=1), GuardRing(metal=2)),
    (GuardRing(), GuardRingSample()),
])
def test_ring_parameters_change_the_name(first, second):
    assert first.name != second.name


def test_ring_is_closed_around_its_box():
    ring = GuardRing(width=10, height=4, ring_width=0.62)
    script = ring.layout()
    diffusion = [rect for layer, rect in script.shapes if layer == "psd"]
    outer = diffusion[0]
    for rect in diffusion[1:]:
        outer = outer.union(rect)
    assert outer == Rect(-0.62, -0.62, 10.62, 4.62)
    assert sum(rect.width * rect.height for rect in diffusion) == pytest.approx(
        2 * 11.24 * 0.62 + 2 * 5.24 * 0.62, abs=1e-6)


def test_nwell_ring_covers_its_box_with_well():
    script = GuardRing(width=10, height=4, kind="nwell").layout()
    wells = [rect for layer, rect in script.shapes if layer == "nwell"]
    assert wells == [Rect(-0.86, -0.86, 10.86, 4.86)]
    assert not [rect for layer, rect in script.shapes if layer in ("psd", "psc")]


def test_placed_ring_is_a_named_instance_with_its_label_in_the_parent():
    parent = MagicScript("top")
    ring = GuardRing(width=10, height=4)
    outer = ring.place(parent, 3.0, 2.0, "ring", "SUB")
    text = parent.text("mag", "top.gds")
    assert f"getcell {ring.name} child 0 0 parent 3um 2um" in text
    assert "identify ring" in text
    assert text.index(f"load {ring.name} -silent") < text.index("load top -silent")
    assert "label SUB c metal1" in text
    assert outer == Rect(2.38, 1.38, 13.62, 6.62)


def test_two_drawings_under_one_name_are_refused():
    parent = MagicScript("top")
    child = MagicScript("same")
    child.paint("metal1", Rect(0, 0, 1, 1))
    other = MagicScript("same")
    other.paint("metal1", Rect(0, 0, 2, 1))
    parent.add_child(child)
    with pytest.raises(ValueError):
        parent.add_child(other)


def test_sample_holds_one_device_of_the_ring_kind():
    for kind, device, net in (("substrate", "sg13_lv_nmos", "SUB"), ("nwell", "sg13_lv_pmos", "NW")):
        sheet = GuardRingSample(kind=kind).schematic()
        assert [d.symbol for d in sheet.devices] == [device]
        assert sheet.devices[0].nets["B"] == net


# DIFFERENTIAL PAIR


@pytest.mark.parametrize("per_side, pattern, order", [
    (1, "side", "AB"), (2, "side", "AABB"), (2, "cc", "ABBA"), (4, "cc", "ABBAABBA"),
])
def test_pair_order(per_side, pattern, order):
    assert pair_order(per_side, pattern) == order


@pytest.mark.parametrize("per_side", [2, 4, 8, 16, 32])
def test_common_centroid_sides_share_their_centre(per_side):
    order = pair_order(per_side, "cc")
    centre = {side: sum(i for i, s in enumerate(order) if s == side) / per_side for side in "AB"}
    assert centre["A"] == centre["B"]


@pytest.mark.parametrize("values", [
    {"nx": 0}, {"nx": 11}, {"per_side": 0}, {"per_side": 33}, {"nx": 2, "per_side": 32, "pattern": "cc"}, {"dummies": -1}, {"dummies": 3},
    {"pattern": "abba"}, {"pattern": "cc", "per_side": 3}, {"pattern": "cc", "per_side": 1},
    {"kit": "nokit"}, {"nx": 2.0},
    {"nx": 10, "per_side": 9, "pattern": "side", "dummies": 2},
])
def test_diff_pair_refuses(values):
    with pytest.raises(ParameterError):
        HbtDiffPair(**values)


@pytest.mark.parametrize("values", [
    {"nx": 1}, {"nx": 10}, {"per_side": 32, "nx": 1, "pattern": "cc", "dummies": 2},
    {"nx": 10, "per_side": 8, "pattern": "cc", "dummies": 2}, {"per_side": 2, "pattern": "cc"},
])
def test_diff_pair_accepts_the_edges(values):
    HbtDiffPair(**values)


def test_diff_pair_row_length_edge():
    # 20 devices of Nx = 10 are 467 um, 22 would be 513.7 um with the ring gaps
    cell = HbtDiffPair(nx=10, per_side=8, pattern="cc", dummies=2)
    assert cell.row_length() == pytest.approx(467.0, abs=1e-6)


def test_diff_pair_nets():
    sheet = HbtDiffPair(nx=2, per_side=2, pattern="cc", dummies=1).schematic()
    nets = {device.name: device.nets for device in sheet.devices}
    assert [device.name for device in sheet.devices] == ["QD1", "Q1_1", "Q2_1", "Q2_2", "Q1_2", "QD2"]
    assert nets["Q1_2"] == {"C": "C1", "B": "B1", "E": "E", "S": "SUB"}
    assert nets["Q2_1"] == {"C": "C2", "B": "B2", "E": "E", "S": "SUB"}
    assert set(nets["QD2"].values()) == {"SUB"}


def test_cross_pair_dummies_are_shorted_to_the_substrate():
    plain = HbtCrossPair(nx=2, per_side=1)
    with_dummies = HbtCrossPair(nx=2, per_side=1, dummies=1)
    assert plain.name == "hbt_xpair_nx2_n1_s0"
    assert with_dummies.name == "hbt_xpair_nx2_n1_s0_d1"
    dummies = [d for d in with_dummies.schematic().devices if d.name.startswith("QD")]
    assert len(dummies) == 2 and all(set(d.nets.values()) == {"SUB"} for d in dummies)


@pytest.mark.parametrize("values", [{"dummies": 3}, {"dummies": -1},
                                    {"nx": 10, "per_side": 8, "spacing": 5.0, "dummies": 2}])
def test_cross_pair_refuses_dummies(values):
    with pytest.raises(ParameterError):
        HbtCrossPair(**values)


def test_blocks_pairs_are_sign_off_cells():
    names = cell_names()
    for name in ("hbt_dpair_nx2_n1_side_d1", "hbt_dpair_nx1_n32_cc_d1"):
        assert name in names


@pytest.mark.parametrize("cell", [cell for cell in PRIMITIVES
                                  if isinstance(cell, (HbtCrossPair, HbtDiffPair))],
                         ids=lambda cell: cell.name)
def test_every_pair_places_its_ring_as_an_instance(cell, tmp_path_factory):
    script = cell.layout(tmp_path_factory.getbasetemp() / "kit")
    assert len(script.children) == 1
    assert "identify ring" in "\n".join(script.lines)


# Ring widths that a random draw found with M1.c1 markers at the ring's corners, before the
# ring's Metal1 covered its whole diffusion
@pytest.mark.parametrize("name", ["sample_guard_ring_sub_24p73x4p045_w1p285_m2",
                                  "sample_guard_ring_sub_29p79x57p885_w2p81_m1"])
def test_once_broken_rings_are_sign_off_cells(name):
    assert name in cell_names()


def test_ring_metal_covers_its_diffusion():
    script = GuardRing(width=10, height=4, ring_width=1.285).layout()
    diffusion = [rect for layer, rect in script.shapes if layer == "psd"]
    metal = [rect for layer, rect in script.shapes if layer == "metal1"]
    assert all(rect in metal for rect in diffusion)


def test_narrowest_metal2_ring_has_room_for_its_vias():
    script = GuardRing(width=2.5, height=2.5, ring_width=0.58, metal=2).layout()
    vias = [rect for layer, rect in script.shapes if layer == "via1"]
    assert len(vias) == 4
    assert all(min(rect.width, rect.height) >= 0.19 + 2 * 0.06 - 1e-9 for rect in vias)
