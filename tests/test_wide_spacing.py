import pytest

from fuslc.layout import Rect
from fuslc.library import PRIMITIVES
from fuslc.wide_spacing import SpacingInputError, gap_and_run, wide_spacing_faults


def straps(gap, width=0.5, run=2.0, layer="metal3"):
    return [(layer, Rect(0, 0, run, width)), (layer, Rect(0, width + gap, run, 2 * width + gap))]


def test_gap_just_under_the_rule_fails_and_at_the_rule_passes():
    assert wide_spacing_faults(straps(0.235))
    assert not wide_spacing_faults(straps(0.24))


def test_width_just_past_the_rule():
    assert not wide_spacing_faults(straps(0.21, width=0.39))
    assert wide_spacing_faults(straps(0.21, width=0.395))


def test_run_just_past_the_rule():
    assert not wide_spacing_faults(straps(0.21, run=1.0))
    assert wide_spacing_faults(straps(0.21, run=1.005))


def test_one_narrow_line_is_left_to_the_kit_deck():
    shapes = [("metal3", Rect(0, 0, 2, 0.5)), ("metal3", Rect(0, 0.71, 2, 0.9))]
    assert not wide_spacing_faults(shapes)


def test_vias_count_on_both_metals_and_metal1_is_not_held():
    assert wide_spacing_faults(straps(0.21, layer="via2"))
    assert not wide_spacing_faults(straps(0.21, layer="metal1"))


@pytest.mark.parametrize("order", [1, -1])
def test_either_order(order):
    assert len(wide_spacing_faults(straps(0.21)[::order])) == 1


def test_touching_shapes_are_one_line():
    assert gap_and_run(Rect(0, 0, 1, 1), Rect(1, 0, 2, 1)) is None
    assert gap_and_run(Rect(0, 0, 1, 1), Rect(2, 2, 3, 3)) == (1, 0.0)


def test_nothing_to_check_fails():
    with pytest.raises(SpacingInputError):
        wide_spacing_faults([])
    with pytest.raises(SpacingInputError):
        wide_spacing_faults([("poly", Rect(0, 0, 1, 1))])


@pytest.mark.parametrize("cell", PRIMITIVES, ids=lambda cell: cell.name)
def test_sign_off_cells_keep_wide_spacing(cell, tmp_path_factory):
    kit = tmp_path_factory.getbasetemp() / "kit"
    script = cell.layout(kit)
    assert wide_spacing_faults(script.shapes) == []

