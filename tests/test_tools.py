import shutil
from pathlib import Path

import pytest

from fuslc import HbtCrossPair, ToolError
from fuslc.layout import MagicScript, Rect, magic_faults, run_magic
from fuslc.schematic import netlist, subckt_ports

CASES = Path(__file__).parent / "cases"


def copy_case(name, folder):
    shutil.copy(CASES / name, folder / name)
    return name


# MAGIC RUNNER


def test_magic_runs_a_good_script(tmp_path):
    run_magic(copy_case("good.tcl", tmp_path), tmp_path, ["good.gds"])
    assert (tmp_path / "good.gds").stat().st_size > 0


@pytest.mark.parametrize("case, says", [
    ("garbled.tcl", "invalid command name"),
    ("bad_layer.tcl", "Unrecognized layer"),
    ("no_output.tcl", "was not written"),
    ("missing_cell.tcl", "couldn't be read"),
])
def test_magic_fails_loudly(tmp_path, case, says):
    with pytest.raises(ToolError, match=says):
        run_magic(copy_case(case, tmp_path), tmp_path, [case.replace(".tcl", ".gds")])


# LISTED MISSES
# Magic keeps a label's layer even where no such metal lies under it, and it took a layer name
# that the kit does not have without a word, so the runner passes both scripts. Such a port is
# left unconnected in the extracted layout for LVS to find.
@pytest.mark.xfail(reason="listed miss: a label off its metal passes the Magic runner", strict=True,
                   raises=pytest.fail.Exception)
@pytest.mark.parametrize("case", ["label_off_metal.tcl", "label_bad_layer.tcl"])
def test_magic_catches_a_label_off_its_metal(tmp_path, case):
    with pytest.raises(ToolError):
        run_magic(copy_case(case, tmp_path), tmp_path, [case.replace(".tcl", ".gds")])


def test_magic_missing(tmp_path):
    with pytest.raises(ToolError, match="not on PATH"):
        run_magic(copy_case("good.tcl", tmp_path), tmp_path, ["good.gds"],
                  magic="no-such-magic-binary")


def test_log_lines_that_mean_a_fault():
    assert magic_faults("fuslc: layout written\nAdjusting size of label \"A\" in cell x.") == []
    assert magic_faults("Error parsing \"x.tcl\": invalid command name \"foo\"")
    assert magic_faults("Moving label \"A\" from metal7 to space in cell gc.")
    assert not magic_faults("Moving label \"C2\" from metal2 to via1 in cell x.")


def test_writer_wraps_the_body_and_marks_the_end():
    script = MagicScript("tiny")
    script.paint("metal1", Rect(0, 0, 1, 0.5))
    script.label("A", Rect(0, 0, 0.2, 0.2), "metal1")
    text = script.text("build/mag", "build/gds/tiny.gds")
    assert text.startswith("if {[catch {")
    assert "    box 0um 0um 1um 0.5um\n    paint metal1" in text
    assert "    label A c metal1" in text
    assert text.rstrip().endswith('puts "fuslc: layout written"\nquit -noprompt')


def test_rect_refuses_inverted():
    with pytest.raises(ValueError):
        Rect(1, 0, 0, 1)


# XSCHEM NETLISTER


def test_netlist_of_tiny_varactor(tiny_varactor, tmp_path):
    _, schematic = tiny_varactor.write_views(tmp_path / "xschem")
    text = netlist(schematic, tmp_path / "spice").read_text()
    assert subckt_ports(text, tiny_varactor.name) == ["G", "T", "SUB"]
    assert "XM1 T G T SUB sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1" in text


def test_netlist_of_cross_pair(tmp_path):
    cell = HbtCrossPair(nx=2, per_side=1)
    _, schematic = cell.write_views(tmp_path / "xschem")
    text = netlist(schematic, tmp_path / "spice").read_text()
    assert subckt_ports(text, cell.name) == ["C1", "C2", "E1", "E2", "SUB"]
    assert "XQ1_1 C1 C2 E1 SUB npn13G2 Nx=2" in text
    assert "XQ2_1 C2 C1 E2 SUB npn13G2 Nx=2" in text


def test_netlist_fails_on_open_pin(tmp_path):
    shutil.copy(CASES / "unconnected.sch", tmp_path)
    with pytest.raises(ToolError, match="exited"):
        netlist(tmp_path / "unconnected.sch", tmp_path / "spice")


def test_netlist_fails_on_missing_schematic(tmp_path):
    with pytest.raises(ToolError, match="no schematic"):
        netlist(tmp_path / "absent.sch", tmp_path / "spice")


def test_netlist_fails_without_xschem(tiny_varactor, tmp_path):
    _, schematic = tiny_varactor.write_views(tmp_path)
    with pytest.raises(ToolError, match="not on PATH"):
        netlist(schematic, tmp_path, xschem="no-such-xschem-binary")


def test_subckt_ports_refuses_garbled():
    with pytest.raises(ValueError):
        subckt_ports("XM1 a b c d nmos\n", "tiny")


# WHOLE CELL


def test_tiny_varactor_builds(tiny_varactor, tmp_path):
    gds = tiny_varactor.build(tmp_path)
    assert gds.stat().st_size > 0
    assert (tmp_path / "mag" / f"{tiny_varactor.name}.mag").is_file()
    assert (tmp_path / "spice" / f"{tiny_varactor.name}.spice").is_file()
    tcl = (tmp_path / "tcl" / f"{tiny_varactor.name}.tcl").read_text()
    for port in ("G", "T", "SUB"):
        assert f"label {port} c " in tcl
