import hashlib
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from fuslc.extract import (EMITTER_LABEL, EXTRACT_FAULTS, GEC_LABEL, compare_counts, extract,
                           extract_cell, flat_schematic, inductor_lines, instance, mend_mos,
                           mend_npn, missing_probes, net_names, own_extractions, read_ext,
                           read_magic_netlist)
from fuslc.kit import ToolError, pdk_root
from fuslc.layout import Rect, magic_faults
from fuslc.library import PRIMITIVES
from fuslc.measure.varactor import read_table

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import coil_layouts  # noqa: E402

CELLS = {cell.name: cell for cell in PRIMITIVES}
FINGER = "varactor_w2_l013_f1_d1_r16"
ARRAY = "varactor_w1p9_l1_f8_d0_r8"
PAIRS = ["hbt_xpair_nx2_n1_s0", "hbt_xpair_nx10_n4_s0", "hbt_dpair_nx1_n1_side_d0"]
GATE_V = 1.04                   # 0.52 vdd at tt, as benches/varactor.sp biases the gates
FREQUENCY = 60e9
AGREE = 0.02


# SCHEMATIC AND NETLIST READERS

def test_schematic_is_flattened_with_underscores():
    ports, devices = flat_schematic((CASES / "tap_case.spice").read_text(), "tap_case")
    assert ports == ["LA", "LB", "SUB"]
    assert [(device.name, device.nets) for device in devices] == [
        ("x1_XL1", ["LA", "x1_C", "LB", "SUB"])]


def test_schematic_with_an_unknown_model_fails():
    text = ".subckt top A B\nXR1 A B rhigh w=1u l=1u\n.ends\n"
    with pytest.raises(ToolError, match="unknown model rhigh"):
        flat_schematic(text, "top")


def test_schematic_without_the_cell_fails():
    with pytest.raises(ToolError, match="no .subckt other"):
        flat_schematic((CASES / "loop_case.spice").read_text(), "other")


def test_magic_netlist_with_an_unknown_model_fails():
    text = ".subckt fuslc_flat\nX0 a b c sub npn13g2v le=70n we=0.9u\n.ends\n"
    with pytest.raises(ToolError, match="unknown model npn13g2v"):
        read_magic_netlist(text)


@pytest.mark.parametrize("line", [
    "R0 a b 12.5",
    "C0 a b",
    "C0 a b 1.2ff3",
    "X0 a b sg13_lv_nmos w=1u l=0.13u",
    "X0 a b c d sg13_lv_nmos w=1u l",
])
def test_magic_netlist_with_an_unparsed_line_fails(line):
    with pytest.raises(ToolError, match="unparsed"):
        read_magic_netlist(f".subckt fuslc_flat\n{line}\n.ends\n")


def test_magic_log_with_an_error_is_a_fault():
    log = 'Error while reading cell "top" (byte position 4): Unexpected record type\n'
    assert magic_faults(log, EXTRACT_FAULTS)
    assert not magic_faults("Extracting fuslc_flat into fuslc_flat.ext:\n", EXTRACT_FAULTS)


def test_ext_aliases_and_a_name_on_two_pieces():
    nodes = read_ext('node "E1" 0 0 0 0 m1\nequiv "E1" "fuslc_emitter_0"\n'
                     'substrate "sub!" 0 0 0 0 space\n')
    assert {"E1", "fuslc_emitter_0"} in nodes.groups
    assert nodes.substrate == "sub"
    with pytest.raises(ToolError, match="both named SUB"):
        read_ext('node "SUB" 0 0 0 0 m1\nnode "SUB" 0 0 5 5 m1\n')


# MENDS

finger = instance


@pytest.mark.parametrize("schematic_params, expected", [
    ("w=2u l=0.13u ng=1 m=1 rfmode=1", "1"),
    ("w=2u l=0.13u ng=1 m=1", None),
])
def test_rfmode_follows_the_schematic(schematic_params, expected):
    drawn = [finger("X0 T G T SUB sg13_lv_nmos ad=0.68p w=2u l=0.13u")]
    mend_mos(drawn, [finger(f"XM1 T G T SUB sg13_lv_nmos {schematic_params}")])
    assert drawn[0].params["pre_layout"] == "0"
    assert drawn[0].params.get("rfmode") == expected


@pytest.mark.parametrize("schematic_params, expected", [
    ("w=2u l=0.13u rfmode=1", ["rfmode=1"]),
    ("w=2u l=0.13u", []),
])
def test_drawn_rfmode_is_replaced_by_the_schematics(schematic_params, expected):
    drawn = [finger("X0 T G T SUB sg13_lv_nmos w=2u l=0.13u rfmode=1")]
    mend_mos(drawn, [finger(f"XM1 T G T SUB sg13_lv_nmos {schematic_params}")])
    assert [word for word in drawn[0].line().split() if word.startswith("rfmode")] == expected


def test_rfmode_taken_by_every_finger_of_an_array():
    drawn = [finger(f"X{i} T G T SUB sg13_lv_nmos w=2u l=0.13u") for i in range(3)]
    mend_mos(drawn, [finger(f"XM{i} T G T SUB sg13_lv_nmos w=2u l=0.13u rfmode=1")
                     for i in range(3)])
    assert [device.params.get("rfmode") for device in drawn] == ["1", "1", "1"]


def test_rfmode_mixed_in_one_size_fails():
    drawn = [finger("X0 T G T SUB sg13_lv_nmos w=2u l=0.13u")]
    schematic = [finger("XM1 T G T SUB sg13_lv_nmos w=2u l=0.13u rfmode=1"),
                 finger("XM2 A G A SUB sg13_lv_nmos w=2u l=0.13u")]
    with pytest.raises(ToolError, match="both rfmode values"):
        mend_mos(drawn, schematic)


@pytest.mark.parametrize("drawn_count, schematic_count", [(1, 2), (2, 1)])
def test_device_count_that_differs_fails(drawn_count, schematic_count):
    drawn = [finger(f"X{i} T G T SUB sg13_lv_nmos w=2u l=0.13u") for i in range(drawn_count)]
    schematic = [finger(f"XM{i} T G T SUB sg13_lv_nmos w=2u l=0.13u")
                 for i in range(schematic_count)]
    with pytest.raises(ToolError, match="counts differ"):
        compare_counts(drawn, schematic)


def test_schematic_fingers_count_one_device_each():
    drawn = [finger(f"X{i} D G S B sg13_hv_nmos w=10u l=10u") for i in range(16)]
    compare_counts(drawn, [finger("XM1 D G S B sg13_hv_nmos w=160u l=10u ng=16 m=1")])
    with pytest.raises(ToolError, match="counts differ"):
        compare_counts(drawn[:15], [finger("XM1 D G S B sg13_hv_nmos w=160u l=10u ng=16")])


def emitter_case(ext):
    """One npn13G2 over emitter window 0, and the nodes of the given .ext text."""
    device = finger(f"XQ1 C B {GEC_LABEL}0 SUB npn13g2 le=70n we=0.9u")
    return [device], [["window 0"]], read_ext(ext), {"C", "B", "E", "SUB"}


def test_npn_takes_the_metal1_net_over_its_emitter():
    devices, emitters, nodes, names = emitter_case(
        f'node "E" 0 0 0 0 m1\nequiv "E" "{EMITTER_LABEL}0"\n')
    mend_npn(devices, emitters, nodes, names)
    assert devices[0].line() == "XQ1 C B E SUB npn13g2 nx=1"


@pytest.mark.parametrize("ext", [
    'node "E" 0 0 0 0 m1\n',
    f'node "E" 0 0 0 0 m1\nnode "{EMITTER_LABEL}0" 0 0 0 0 m1\n',
])
def test_emitter_window_without_a_metal1_net_names_the_device(ext):
    with pytest.raises(ToolError, match="XQ1: no Metal1 net over emitter window 0"):
        mend_npn(*emitter_case(ext))


def test_inductor_takes_pre_layout_0_and_refuses_m():
    lines = inductor_lines([finger("XL1 LA LB SUB inductor2 w=2u pre_layout=1")])
    assert lines[0].line() == "XL1 LA LB SUB inductor2 w=2u pre_layout=0"
    with pytest.raises(ToolError, match="no m="):
        inductor_lines([finger("XL1 LA LB SUB inductor2 w=2u m=2")])


def test_required_net_names():
    nodes = read_ext('node "LA" 0 0 0 0 m7\nequiv "LA" "la_stub"\nnode "m7_1_1#" 0 0 1 1 m7\n')
    names = net_names(nodes, {"la_stub", "m7_1_1#"}, ["LA"])
    assert names == {"la_stub": "LA", "m7_1_1#": "m7_1_1#"}
    with pytest.raises(ToolError, match="net LB has no label"):
        net_names(nodes, {"la_stub"}, ["LA", "LB"])
    joined = read_ext('node "LA" 0 0 0 0 m7\nequiv "LA" "LB"\n')
    with pytest.raises(ToolError, match="LA and LB are one net"):
        net_names(joined, {"LA"}, ["LA", "LB"])


# HAND-MADE COIL

def loop_cuts(tap=False):
    boxes = coil_layouts.TAP_CUTS if tap else coil_layouts.CUT
    return [("coil_tap" if tap else "coil_loop", [Rect(*box) for box in boxes])]


@pytest.fixture(scope="module")
def tap_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tap")
    gds = coil_layouts.write(folder / "tap_case.gds", "tap_case", tap=True)
    out = extract("tap_case", gds, CASES / "tap_case.spice", folder / "tap_case.spice",
                  cuts=loop_cuts(tap=True))
    return out.read_text()


def elements(text):
    return [line.split() for line in text.splitlines() if line[:1] in "XxCcRr"]


def extract_loop(gds, out, **options):
    return extract("loop_case", gds, CASES / "loop_case.spice", out, **options)


def test_cut_splits_the_loop(tmp_path):
    gds = coil_layouts.write(tmp_path / "loop_case.gds", "loop_case")
    before = hashlib.sha256(gds.read_bytes()).hexdigest()
    out = extract_loop(gds, tmp_path / "loop_case.spice", cuts=loop_cuts())
    lines = elements(out.read_text())
    assert lines[0] == ("XL1 LA LB SUB inductor2 w=3u s=3u d=24u nr_r=1 lead_l=15u lead_w=3u "
                        "pre_layout=0").split()
    to_substrate = {tuple(sorted(line[1:3])) for line in lines if line[0].startswith("C")}
    assert {("LA", "SUB"), ("LB", "SUB")} <= to_substrate
    assert hashlib.sha256(gds.read_bytes()).hexdigest() == before


def substrate_capacitance(text, net):
    return sum(float(line[3].rstrip("f")) for line in elements(text)
               if line[0].startswith("C") and sorted(line[1:3]) == sorted([net, "SUB"]))


def test_nofill_under_the_coil_leaves_its_capacitance(tmp_path):
    # Magic reads nofill as an obstruction that shields the winding, so the step drops it.
    found = {}
    for nofill in (False, True):
        gds = coil_layouts.write(tmp_path / f"loop_{nofill}.gds", "loop_case", nofill=nofill)
        out = extract_loop(gds, tmp_path / f"loop_{nofill}.spice", cuts=loop_cuts())
        found[nofill] = substrate_capacitance(out.read_text(), "LA")
    assert found[False] > 1.0
    assert found[True] == pytest.approx(found[False], rel=0.01, abs=0)


def test_coil_capacitance_against_the_model(tmp_path):
    # Magic's capacitance of the QVCO coil's LA half and lead against the model's oxide
    # capacitance at LA, which pre_layout = 0 hands over to Magic.
    from fuslc.inductor_model import Inductor
    from fuslc.library import QVCO_COIL as coil

    build = ROOT / "build"
    coil.built_gds(build)
    out = extract_cell(coil, build, tmp_path / f"{coil.name}.spice")
    magic = substrate_capacitance(out.read_text(), "LA") * 1e-15
    model = Inductor("inductor3", w=coil.w, s=coil.s, d=coil.d, turns=coil.turns,
                     lead_l=coil.lead_l, lead_w=coil.lead_w, tap_l=coil.tap_l,
                     tap_w=coil.tap_w).end_capacitance
    print(f"LA to SUB: Magic {magic * 1e15:.2f} fF, model {model * 1e15:.2f} fF")
    assert magic == pytest.approx(model, rel=0.2, abs=0)


def test_tap_cuts_give_three_nets(tap_netlist):
    lines = elements(tap_netlist)
    assert lines[0][:6] == ["x1_XL1", "LA", "x1_C", "LB", "SUB", "inductor3"]
    assert lines[0][-1] == "pre_layout=0"
    nets = {net for line in lines if line[0].startswith("C") for net in line[1:3]}
    assert nets == {"LA", "LB", "x1_C", "SUB"}


def test_uncut_loop_fails(tmp_path):
    gds = coil_layouts.write(tmp_path / "loop_case.gds", "loop_case")
    with pytest.raises(ToolError, match="LA and LB are one net"):
        extract_loop(gds, tmp_path / "loop_case.spice")


def test_missing_label_fails(tmp_path):
    gds = coil_layouts.write(tmp_path / "loop_case.gds", "loop_case", labels=["LA", "SUB"])
    with pytest.raises(ToolError, match="net LB has no label"):
        extract_loop(gds, tmp_path / "loop_case.spice", cuts=loop_cuts())


def test_cut_in_a_missing_coil_cell_fails(tmp_path):
    gds = coil_layouts.write(tmp_path / "loop_case.gds", "loop_case")
    with pytest.raises(ToolError, match="no coil cell coil_other"):
        extract_loop(gds, tmp_path / "loop_case.spice",
                     cuts=[("coil_other", [Rect(14, 26, 16, 31)])])


# MISSING OR GARBLED INPUT

def test_missing_gds_fails(tmp_path):
    with pytest.raises(ToolError, match="no layout"):
        extract_loop(tmp_path / "none.gds", tmp_path / "out.spice")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "loop_case.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(ToolError, match="could not be read"):
        extract_loop(gds, tmp_path / "out.spice")


def test_layout_without_the_schematic_cell_fails_in_magic(tmp_path):
    gds = coil_layouts.write(tmp_path / "other.gds", "other_case")
    with pytest.raises(ToolError, match="no cell loop_case in the layout"):
        extract_loop(gds, tmp_path / "out.spice", cuts=loop_cuts())


def test_magic_missing_fails(tmp_path):
    gds = coil_layouts.write(tmp_path / "loop_case.gds", "loop_case")
    with pytest.raises(ToolError, match="not on PATH"):
        extract_loop(gds, tmp_path / "out.spice", cuts=loop_cuts(), magic="no-such-magic-binary")


def test_magic_that_writes_nothing_fails(tmp_path):
    gds = coil_layouts.write(tmp_path / "loop_case.gds", "loop_case")
    stub = tmp_path / "magic"
    stub.write_text('#!/bin/sh\necho "fuslc: extraction written"\n')
    stub.chmod(0o755)
    with pytest.raises(ToolError, match="magic.spice was not written"):
        extract_loop(gds, tmp_path / "out.spice", cuts=loop_cuts(), magic=str(stub))
    assert not (tmp_path / "out.spice").exists()


# BENCH PROBES

def bench_pairs(build):
    """Each bench deck with the netlists of ours that it instantiates, from signoff/*.toml."""
    pairs = []
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        data = tomllib.loads(config.read_text())
        ours = {entry["name"]: entry["extracted"].replace("{cell}", entry["name"])
                for entry in data.get("cell", []) if "extracted" in entry}
        netlists = {}
        for name, path in ours.items():
            if path in own_extractions(config).values():
                CELLS[name].build(build)
                path = extract_cell(CELLS[name], build, build / "own" / f"{name}.spice")
            netlists[name] = (ROOT / path).read_text()
        for bench in data.get("bench", []):
            if "deck" in bench and netlists:
                pairs.append((bench["deck"], (ROOT / bench["deck"]).read_text(), netlists))
    return pairs


def test_probes_of_every_bench_exist_in_our_netlists(tap_netlist, tmp_path):
    pairs = bench_pairs(tmp_path)
    pairs.append(("coil_bench.sp", (CASES / "coil_bench.sp").read_text(),
                  {"tap_case": tap_netlist}))
    for deck, text, netlists in pairs:
        assert missing_probes(text, netlists) == [], deck


def test_cell_placeholder_in_an_extracted_path_is_expanded(tmp_path):
    config = tmp_path / "one.toml"
    config.write_text('[[cell]]\nname = "coil_a"\nextracted = "build/own/{cell}.spice"\n\n'
                      '[[cell]]\nname = "coil_b"\nextracted = "elsewhere/{cell}.spice"\n')
    assert own_extractions(config) == {"coil_a": "build/own/coil_a.spice"}


def test_missing_probe_is_reported(tap_netlist):
    deck = (CASES / "coil_bench.sp").read_text().replace("v(xdut.x1.c)", "v(xdut.x1.nosuch)")
    deck = deck.replace("i(vdrive)", "i(xdut.x1_xl9)")
    assert missing_probes(deck, {"tap_case": tap_netlist}) == ["v(xdut.x1.nosuch)",
                                                               "i(xdut.x1_xl9)"]


# AGAINST THE SIGN-OFF'S EXTRACTION

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Our netlist and the sign-off's of each cell compared here, built in the project's build."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    names = [FINGER, ARRAY] + PAIRS
    build = ROOT / "build"
    for name in names:
        if not all((build / folder / f"{name}.{kind}").is_file()
                   for folder, kind in (("gds", "gds"), ("spice", "spice"))):
            CELLS[name].build(build)
    result = subprocess.run(["signoff", "extract", "signoff/primitives.toml", *names], cwd=ROOT,
                            capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        pytest.fail(f"signoff extract: {result.stdout}{result.stderr}")
    folder = tmp_path_factory.mktemp("own")
    ours = {name: extract_cell(CELLS[name], build, folder / f"{name}.spice") for name in names}
    return {name: (ours[name], build / "extracted" / f"{name}.spice") for name in names}


def npn_lines(path):
    lines = []
    for text in path.read_text().splitlines():
        if text[:1] not in "Xx":
            continue
        device = instance(text)
        assert device.model == "npn13g2", text
        lines.append((device.model, tuple(net.lower() for net in device.nets),
                      device.params.get("nx"), device.params.get("le"), device.params.get("we")))
    return sorted(lines)


@pytest.mark.parametrize("cell", PAIRS)
def test_npn_lines_equal_the_signoff_extraction(extracted, cell):
    ours, theirs = extracted[cell]
    assert npn_lines(ours) == npn_lines(theirs)
    assert {line[2] for line in npn_lines(ours)} == {str(CELLS[cell].nx)}


def admittances(netlists, folder):
    """C and Q at 60 GHz of each netlist's G at gate-to-channel voltages of +0.9 V and -0.9 V."""
    models = pdk_root() / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi '{models / 'osdi' / name}'\n"
                                         for name in ("psp103.osdi", "psp103_nqs.osdi")))
    lines = ["* varactor netlists side by side",
             f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt", ".temp 27"]
    for label, (path, cell) in netlists.items():
        text = path.read_text().replace(f".subckt {cell} ", f".subckt {cell}_{label} ")
        text = text.replace(f".ends {cell}\n", f".ends {cell}_{label}\n")
        (folder / f"{label}.spice").write_text(text)
        lines += [f".include {label}.spice", f"X{label} g{label} t 0 {cell}_{label}",
                  f"V{label} g{label} 0 dc {GATE_V} ac 1"]
    lines += ["Vt t 0 dc 0", ".control", "set wr_singlescale", "set appendwrite",
              "foreach vgc 0.9 -0.9", f"  alter vt dc = {GATE_V} - $vgc",
              f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "  let vgc = 0*frequency + $vgc"]
    lines += [f"  let {label} = -i(v{label})" for label in netlists]
    lines += [f"  wrdata compare.dat vgc {' '.join(netlists)}", "end", "quit", ".endc", ".end"]
    (folder / "compare.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "compare.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    data = folder / "compare.dat"
    if result.returncode != 0 or not data.is_file():
        pytest.fail(f"ngspice: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return read_table(data.read_text(), tuple(netlists))


def report(table):
    for label, points in table.items():
        for point in points:
            print(f"{label} vgc={point.vgc:+.1f} C={point.capacitance * 1e15:.3f} fF "
                  f"Q={point.q:.2f}")


def assert_agree(table, first, second, tolerance):
    for a, b in zip(table[first], table[second]):
        assert a.vgc == b.vgc
        assert a.capacitance == pytest.approx(b.capacitance, rel=tolerance, abs=0), f"C at {a.vgc}"
        assert a.q == pytest.approx(b.q, rel=tolerance, abs=0), f"Q at {a.vgc}"


@pytest.mark.parametrize("cell", [FINGER, ARRAY])
def test_varactor_equals_the_signoff_extraction(extracted, cell, tmp_path):
    ours, theirs = extracted[cell]
    table = admittances({"own": (ours, cell), "signoff": (theirs, cell)}, tmp_path)
    report(table)
    assert_agree(table, "own", "signoff", AGREE)


def test_compare_sees_a_missing_rfmode(extracted, tmp_path):
    # Without rfmode the finger has no gate resistance, and its Q must leave the 2 % band.
    ours, _ = extracted[FINGER]
    plain = tmp_path / "plain.spice"
    plain.write_text(ours.read_text().replace(" rfmode=1", ""))
    table = admittances({"own": (ours, FINGER), "plain": (plain, FINGER)}, tmp_path)
    with pytest.raises(AssertionError):
        assert_agree(table, "own", "plain", AGREE)


# LISTED MISSES
# pre_layout = 0 moves the overlap and fringe capacitance out of the model and into Magic's
# lossless wiring, so it no longer flows through the gate resistance. The extracted finger is
# about 12 % low at Cmax and its Q about 75 % high against its schematic.
@pytest.mark.xfail(reason="listed miss: extracted finger against its schematic, 5 % asked",
                   strict=True, raises=AssertionError)
def test_extracted_finger_matches_its_schematic(extracted, tmp_path):
    ours, _ = extracted[FINGER]
    schematic = ROOT / "build" / "spice" / f"{FINGER}.spice"
    table = admittances({"own": (ours, FINGER), "schematic": (schematic, FINGER)}, tmp_path)
    report(table)
    assert_agree(table, "own", "schematic", 0.05)
