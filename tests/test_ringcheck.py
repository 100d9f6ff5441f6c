import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pytest

from fuslc import ringcheck
from fuslc.ringcheck import (Ring, RingCheckError, RingList, check_gds, main, parse_list,
                             read_gds, read_list)

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import ring_layouts as layouts  # noqa: E402


@pytest.fixture(scope="module")
def rings():
    return read_list(CASES / "ring_list.toml")


def gds(tmp_path, build, **options):
    path = tmp_path / f"{options.get('name', build.__name__)}.gds"
    return layouts.write(path, build, **options)


def reversed_list(ring_list):
    cells = {name: tuple(dataclasses.replace(ring, encloses=ring.encloses[::-1])
                         for ring in rings[::-1])
             for name, rings in ring_list.cells.items()}
    return RingList(ring_list.max_gap_um, cells)


def one_cell(name, *rings, max_gap_um=0.3):
    return RingList(max_gap_um, {name: tuple(rings)})


# CLEAN CELLS

def test_clean_cell_passes(tmp_path, rings):
    assert check_gds(rings, gds(tmp_path, layouts.guarded)) == []


def test_composite_with_its_outer_ring_passes(tmp_path, rings):
    assert check_gds(rings, gds(tmp_path, layouts.composite)) == []


def test_pair_passes(tmp_path, rings):
    assert check_gds(rings, gds(tmp_path, layouts.pair)) == []


def test_cell_without_rings_or_devices_passes(tmp_path, rings):
    assert check_gds(rings, gds(tmp_path, layouts.plates)) == []


# MISSING AND OPEN RINGS

def test_outer_ring_removed_is_caught_by_the_list_alone(tmp_path, rings):
    path = gds(tmp_path, layouts.composite, outer=False)
    assert check_gds(rings, path) == [
        "ring_composite: ring outer is missing: no instance at that path"]


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
@pytest.mark.parametrize("gap, closed", [(0.29, True), (0.3, True), (0.31, False)])
def test_straight_break_against_max_gap(tmp_path, rings, kind, gap, closed):
    name = "ring_gap" if kind == "substrate" else "ring_nwell"
    faults = check_gds(rings, gds(tmp_path, layouts.guarded, name=name, kind=kind, gap=gap))
    if closed:
        assert faults == []
    else:
        assert faults[0] == (f"{name}: ring ring is open: its {kind} tie diffusion grown by "
                             f"0.15 um has no hole")
        assert len(faults) == 3


@pytest.mark.parametrize("corner, closed", [(0.205, True), (0.22, False)])
def test_diagonal_break_against_max_gap(tmp_path, rings, corner, closed):
    # 0.205 and 0.22 in x and y are 0.290 and 0.311 um across the corner
    faults = check_gds(rings, gds(tmp_path, layouts.guarded, name="ring_gap", corner=corner))
    assert (faults == []) is closed
    if not closed:
        assert "ring ring is open" in faults[0]


def test_nwell_ring_passes(tmp_path, rings):
    assert check_gds(rings, gds(tmp_path, layouts.guarded, name="ring_nwell", kind="nwell")) == []


@pytest.mark.parametrize("drawn, listed", [("substrate", "nwell"), ("nwell", "substrate")])
def test_ring_of_the_other_kind_is_missing(tmp_path, drawn, listed):
    path = gds(tmp_path, layouts.guarded, kind=drawn)
    faults = check_gds(one_cell("ring_clean", Ring("ring", listed, ("Q1", "M1"))), path)
    assert faults == [f"ring_clean: ring ring is missing: no {listed} tie diffusion in it"]


@pytest.mark.parametrize("psd, nwell", [(False, False), (True, True)])
@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_diffusion_of_neither_kind_is_no_ring(tmp_path, kind, psd, nwell):
    # Activ with no implant, and Activ under pSD inside the n-well (a PMOS source, not a tie)
    path = gds(tmp_path, layouts.guarded, psd=psd, nwell=nwell)
    faults = check_gds(one_cell("ring_clean", Ring("ring", kind, ("Q1", "M1"))), path)
    assert faults[0] == f"ring_clean: ring ring is missing: no {kind} tie diffusion in it"
    assert len(faults) == 3


@pytest.mark.parametrize("x, enclosed", [
    (-1.5, True), (-1.45, True), (-1.505, False), (-2.0, False),
])
def test_device_against_the_inner_edge(tmp_path, rings, x, enclosed):
    faults = check_gds(rings, gds(tmp_path, layouts.edge, x=x))
    if enclosed:
        assert faults == []
    else:
        assert [fault.split(":")[1].strip() for fault in faults] == [
            "ring ring does not enclose Q1", "npn13G2 Q1 at (%g, 0; %g, 2) is not enclosed by any "
            "closed ring" % (x, x + 1)]


def test_ring_placed_twice_is_reported(tmp_path, rings):
    drawing = layouts.Drawing()
    top = layouts.guarded(drawing)
    drawing.place(top, layouts.ring(drawing, (-3.0, -3.0, 7.5, 5.0)), "ring")
    faults = check_gds(rings, drawing.write(tmp_path / "twice.gds"))
    assert faults == ["ring_clean: ring ring is placed 2 times at that path, once is expected"]


def test_max_gap_zero_holds_a_closed_ring_and_no_break(tmp_path):
    listed = one_cell("ring_clean", Ring("ring", "substrate", ("Q1", "M1")), max_gap_um=0)
    assert check_gds(listed, gds(tmp_path, layouts.guarded)) == []
    broken = gds(tmp_path, layouts.guarded, name="ring_clean", gap=0.01)
    assert "ring ring is open" in check_gds(listed, broken)[0]


def test_max_gap_off_the_database_grid_fails(tmp_path):
    listed = one_cell("ring_clean", Ring("ring", "substrate", ("Q1",)), max_gap_um=0.301)
    with pytest.raises(RingCheckError, match="database units"):
        check_gds(listed, gds(tmp_path, layouts.guarded))


# DEVICES

@pytest.mark.parametrize("inside_first", [True, False])
def test_device_outside_every_ring_is_reported(tmp_path, rings, inside_first):
    faults = check_gds(rings, gds(tmp_path, layouts.stray, inside_first=inside_first))
    assert sorted(faults) == [
        "ring_stray: MOS gate M2 at (10.9, 0.4; 11.1, 1.6) is not enclosed by any closed ring",
        "ring_stray: npn13G2 Q2 at (8, 0; 9, 2) is not enclosed by any closed ring",
    ]


def test_device_outside_a_cell_with_no_listed_ring_is_reported(tmp_path):
    faults = check_gds(one_cell("ring_stray"), gds(tmp_path, layouts.stray))
    assert len(faults) == 2


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_misplaced_and_missing_devices_are_reported(tmp_path, order):
    listed = read_list(CASES / "ring_misplaced.toml")
    if order == "reversed":
        listed = reversed_list(listed)
    faults = check_gds(listed, gds(tmp_path, layouts.pair))
    assert sorted(faults) == [
        "ring_pair: ring left does not enclose QR: its box (8, 0; 9, 2) leaves the ring's hole",
        "ring_pair: ring right does not enclose Q9: no instance at that path",
    ]


@pytest.mark.parametrize("devices", [("Q1", "E1"), ("E1", "Q1")])
def test_listed_device_with_nothing_drawn_is_reported(tmp_path, devices):
    drawing = layouts.Drawing()
    top = layouts.guarded(drawing)
    drawing.place(top, drawing.cell("empty"), "E1", 1, 1)
    faults = check_gds(one_cell("ring_clean", Ring("ring", "substrate", devices)),
                       drawing.write(tmp_path / "empty.gds"))
    assert faults == ["ring_clean: ring ring does not enclose E1: it has nothing drawn"]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="an npn whose closed substrate tie frame is drawn in a cell above the "
                   "one that holds its TRANS shape counts as enclosed without a guard ring")
def test_device_inside_its_own_tie_frame_only_is_reported(tmp_path, rings):
    assert check_gds(rings, gds(tmp_path, layouts.bare)) != []


def test_kit_like_npn_without_a_ring_is_reported(tmp_path):
    listed = one_cell("ring_bare_framed")
    faults = check_gds(listed, gds(tmp_path, layouts.bare_framed))
    assert len(faults) == 1 and "npn13G2 Q1" in faults[0]


def test_kit_like_npn_inside_its_ring_passes(tmp_path):
    listed = one_cell("ring_guarded_framed", Ring("ring", "substrate", ("Q1",)))
    assert check_gds(listed, gds(tmp_path, layouts.guarded_framed)) == []


# RING LIST

GOOD = """max_gap_um = 0.3
[[cell]]
name = "a"
[[cell.ring]]
name = "ring"
kind = "substrate"
encloses = ["Q1"]
"""


def test_good_list_reads():
    assert parse_list(GOOD) == RingList(0.3, {"a": (Ring("ring", "substrate", ("Q1",)),)})


@pytest.mark.parametrize("text, says", [
    ("max_gap_um = 0.3\n[[cell]\n", "not TOML"),
    (GOOD.replace("max_gap_um = 0.3\n", ""), "no max_gap_um"),
    ("max_gap_um = 0.3\n", "no cell"),
    ("gap = 1\n" + GOOD, "unknown key gap"),
    (GOOD.replace('name = "a"\n', ""), "no name"),
    (GOOD.replace('name = "a"\n', 'name = "a"\nrings = 1\n'), "unknown key rings"),
    (GOOD.replace('kind = "substrate"\n', ""), "no kind"),
    (GOOD.replace('encloses = ["Q1"]\n', ""), "no encloses"),
    (GOOD + 'width = 0.6\n', "unknown key width"),
    (GOOD.replace('"substrate"', '"pwell"'), "kind 'pwell'"),
    (GOOD.replace('"substrate"', '"Substrate"'), "kind 'Substrate'"),
    (GOOD.replace('["Q1"]', "[]"), "non-empty list"),
    (GOOD.replace('["Q1"]', '"Q1"'), "non-empty list"),
    (GOOD.replace('["Q1"]', '["Q1", ""]'), "non-empty string"),
    (GOOD.replace('["Q1"]', '["left//Q1"]'), "empty level"),
    (GOOD.replace('name = "ring"', 'name = "/ring"'), "empty level"),
    (GOOD.replace('name = "a"', 'name = "a/b"'), "is a path"),
    (GOOD.replace('name = "a"', "name = 3"), "non-empty string"),
    (GOOD.replace("0.3", "-0.005"), "negative"),
    (GOOD.replace("0.3", '"0.3"'), "must be a number"),
    (GOOD.replace("0.3", "true"), "must be a number"),
    (GOOD.replace("0.3", "nan"), "must be a number"),
    ("max_gap_um = 0.3\ncell = 1\n", "array of tables"),
    ("max_gap_um = 0.3\ncell = []\n", "names no cell"),
    (GOOD + GOOD.replace("max_gap_um = 0.3\n", ""), "listed twice"),
    (GOOD + GOOD[GOOD.index("[[cell.ring]]"):], "lists a ring twice"),
])
def test_garbled_list_fails(text, says):
    with pytest.raises(RingCheckError, match=says):
        parse_list(text)


def test_max_gap_zero_is_accepted():
    assert parse_list(GOOD.replace("0.3", "0")).max_gap_um == 0


def test_cell_without_rings_is_accepted():
    assert parse_list('max_gap_um = 0.3\n[[cell]]\nname = "caps"\n').cells == {"caps": ()}


def test_missing_list_fails(tmp_path):
    with pytest.raises(RingCheckError, match="does not exist"):
        read_list(tmp_path / "rings.toml")


def test_undecodable_list_fails(tmp_path):
    path = tmp_path / "rings.toml"
    path.write_bytes(b"max_gap_um = 0.3\n\xff\xfe\n")
    with pytest.raises(RingCheckError):
        read_list(path)


def test_top_cell_missing_from_the_list_fails(tmp_path):
    with pytest.raises(RingCheckError, match="no entry for top cell ring_clean"):
        check_gds(one_cell("ring_other"), gds(tmp_path, layouts.guarded))


# GDS

def test_missing_gds_fails(tmp_path, rings):
    with pytest.raises(RingCheckError, match="does not exist"):
        check_gds(rings, tmp_path / "ring_clean.gds")


@pytest.mark.parametrize("content", [b"", b"garbage, not a stream\n", bytes(range(256))])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(RingCheckError, match="not a GDS file"):
        read_gds(path)


def test_truncated_gds_fails(tmp_path):
    whole = gds(tmp_path, layouts.guarded).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(RingCheckError, match="cannot be read"):
        read_gds(path)


def test_two_top_cells_fail(tmp_path):
    drawing = layouts.Drawing()
    layouts.guarded(drawing)
    layouts.plates(drawing)
    with pytest.raises(RingCheckError, match="2 top cells"):
        read_gds(drawing.write(tmp_path / "two.gds"))


# COMMAND LINE

def run(argv, capsys):
    status = main([str(item) for item in argv])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err.splitlines()


def test_each_gds_is_checked_against_its_own_entry(tmp_path, capsys):
    paths = [gds(tmp_path, layouts.guarded), gds(tmp_path, layouts.pair),
             gds(tmp_path, layouts.stray)]
    status, out, err = run([CASES / "ring_list.toml", *paths], capsys)
    assert status == 1 and err == []
    assert len(out) == 3
    assert all(line.startswith("ring_stray: ") for line in out[:2])
    assert out[-1] == "ringcheck: FAIL, 2 faults in 3 GDS"


def test_one_fault_is_counted(tmp_path, capsys):
    path = gds(tmp_path, layouts.composite, outer=False)
    status, out, err = run([CASES / "ring_list.toml", path], capsys)
    assert status == 1
    assert out[-1] == "ringcheck: FAIL, 1 fault in 1 GDS"


def test_clean_files_pass(tmp_path, capsys):
    paths = [gds(tmp_path, layouts.guarded), gds(tmp_path, layouts.composite)]
    status, out, err = run([CASES / "ring_list.toml", *paths], capsys)
    assert (status, out, err) == (0, ["ringcheck: PASS, 2 GDS"], [])


@pytest.mark.parametrize("case", ["missing list", "garbled list", "missing gds", "garbled gds",
                                  "unlisted top cell"])
def test_unusable_input_fails_with_one_line(tmp_path, capsys, case):
    listed = CASES / "ring_list.toml"
    path = gds(tmp_path, layouts.guarded)
    if case == "missing list":
        listed = tmp_path / "none.toml"
    elif case == "garbled list":
        listed = tmp_path / "garbled.toml"
        listed.write_text("max_gap_um = = 0.3\n")
    elif case == "missing gds":
        path = tmp_path / "none.gds"
    elif case == "garbled gds":
        path = tmp_path / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x00")
    else:
        path = gds(tmp_path, layouts.guarded, name="ring_other")
    status, out, err = run([listed, path], capsys)
    assert status == 2 and out == []
    assert len(err) == 1 and err[0].startswith("ringcheck: ERROR ")


def test_exception_inside_the_check_fails(tmp_path, capsys, monkeypatch):
    def broken(*_):
        raise KeyError("layer")
    monkeypatch.setattr(ringcheck, "check_layout", broken)
    status, out, err = run([CASES / "ring_list.toml", gds(tmp_path, layouts.guarded)], capsys)
    assert status == 2 and out == [] and len(err) == 1


def test_too_few_arguments_fail(capsys):
    assert run([CASES / "ring_list.toml"], capsys)[0] == 2


def test_module_runs_from_the_shell(tmp_path):
    path = gds(tmp_path, layouts.stray)
    result = subprocess.run([sys.executable, "-m", "fuslc.ringcheck",
                             str(CASES / "ring_list.toml"), str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines()[-1] == "ringcheck: FAIL, 2 faults in 1 GDS"
