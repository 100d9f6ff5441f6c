import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fuslc.cells.tank import TankCell
from fuslc.extract import extract_cell
from fuslc.inductor_model import Inductor
from fuslc.kit import ParameterError, pdk_root
from fuslc.library import PRIMITIVES, QVCO_COIL, TANK_VARACTOR, C2
from fuslc.measure.tank import read_impedance, resonance

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "tank.sp"
TANKS = [cell for cell in PRIMITIVES if isinstance(cell, TankCell)]
AGREE = 0.03


def test_one_tank_in_the_sign_off_and_the_bench_names_it():
    assert len(TANKS) == 1
    assert re.search(rf"^Xtank p n c 0 {TANKS[0].name}$", BENCH.read_text(), re.M)


def test_tank_refuses_an_untapped_coil():
    untapped = type(QVCO_COIL)(d=50.0, w=5.0, s=2.1, lead_l=20.0, lead_w=5.0)
    with pytest.raises(ParameterError, match="centre-tapped"):
        TankCell(untapped, TANK_VARACTOR, C2)


def test_tank_refuses_parts_of_the_wrong_kind():
    with pytest.raises(ParameterError, match="VaractorArray"):
        TankCell(QVCO_COIL, C2, C2)
    with pytest.raises(ParameterError, match="CapArray"):
        TankCell(QVCO_COIL, TANK_VARACTOR, TANK_VARACTOR)


def test_tank_schematic_joins_the_parts():
    text = TANKS[0].schematic().text()
    assert "lab=P" in text and "lab=N" in text and "lab=C" in text and "lab=VSS" in text
    assert text.count(f"{C2.name}.sym") == 2


# HAND CALCULATION OF THE RESONANCE
# The tank's resonance on our extracted netlist against 1/(2 pi sqrt(L C)), with L from the
# model's equations for the coil and its leads and C from the same netlist with the coil taken
# out, at the resonance.

def simulate(folder, netlist, cell, body):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = pdk_root() / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi '{models / 'osdi' / name}'\n"
                                         for name in ("psp103.osdi", "psp103_nqs.osdi")))
    lines = ["* tank hand compare",
             f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt",
             f".lib {models / 'models' / 'cornerCAP.lib'} cap_typ",
             f".include {ROOT / 'models' / 'inductors.spice'}",
             f".include {netlist}", ".temp 27", ".param vdd=2.0"] + body + [".end"]
    (folder / "hand.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        pytest.fail(f"ngspice: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def bench_body(cell):
    body = []
    for line in BENCH.read_text().splitlines()[1:]:
        if line.strip() == ".end":
            break
        body.append(line)
    return body


@pytest.fixture(scope="module")
def tank(tmp_path_factory):
    cell = TANKS[0]
    build = ROOT / "build"
    if not (build / "gds" / f"{cell.name}.gds").is_file():
        cell.build(build)
    folder = tmp_path_factory.mktemp("tank")
    netlist = extract_cell(cell, build, folder / f"{cell.name}.spice")
    return cell, folder, netlist


@pytest.fixture(scope="module")
def measured(tank):
    cell, folder, netlist = tank
    simulate(folder, netlist, cell.name, bench_body(cell))
    return resonance(read_impedance((folder / "tank.dat").read_text()))


def differential_inductance(model):
    """LA to LB: the winding and both end leads, less their mutual inductance."""
    return model.coil + 2 * (model.lead_self - model.lead_mutual)


def coil_model(coil):
    return Inductor("inductor3" if coil.tap else "inductor2", w=coil.w, s=coil.s, d=coil.d,
                    turns=coil.turns, lead_l=coil.lead_l, lead_w=coil.lead_w, tap_l=coil.tap_l,
                    tap_w=coil.tap_w, pre_layout=0)


def capacitance_without_coil(tank, frequency):
    cell, folder, netlist = tank
    text = netlist.read_text()
    coil_lines = [line for line in text.splitlines() if re.search(r"\binductor[23]\b", line)]
    assert len(coil_lines) == 1, coil_lines
    bare = folder / "bare.spice"
    bare.write_text(text.replace(coil_lines[0] + "\n", ""))
    stdout = simulate(folder, bare, cell.name, [
        f"Xtank p n c 0 {cell.name}", "Vtap c 0 dc 0", "Idrive n p dc 0 ac 1",
        ".control", f"ac lin 1 {frequency:g} {frequency:g}",
        "let y = 1/(v(p) - v(n))", "print imag(y)", "quit", ".endc"])
    match = re.search(r"imag\(y\)\s*=\s*(\S+)", stdout)
    if not match:
        pytest.fail(f"no admittance in {stdout[-1000:]}")
    return float(match.group(1)) / (2 * math.pi * frequency)


def test_resonance_matches_the_hand_calculation(tank, measured):
    cell = tank[0]
    frequency = measured["f0_ghz"] * 1e9
    inductance = differential_inductance(coil_model(cell.inductor))
    capacitance = capacitance_without_coil(tank, frequency)
    hand = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    print(f"f0 {measured['f0_ghz']:.3f} GHz, Q {measured['q']:.2f}, L {inductance * 1e12:.2f} pH, "
          f"C {capacitance * 1e15:.2f} fF, hand {hand / 1e9:.3f} GHz")
    assert measured["f0_ghz"] == pytest.approx(hand / 1e9, rel=AGREE)


def test_hand_calculation_sees_a_doubled_inductance(tank, measured):
    cell = tank[0]
    frequency = measured["f0_ghz"] * 1e9
    inductance = 2 * differential_inductance(coil_model(cell.inductor))
    hand = 1 / (2 * math.pi * math.sqrt(inductance * capacitance_without_coil(tank, frequency)))
    assert measured["f0_ghz"] != pytest.approx(hand / 1e9, rel=AGREE)


# LISTED MISS
# The tap is grounded as in the QVCO, and the varactor puts its junctions on N only, so the two
# halves see different capacitance to VSS and the resonance sits 1.4 % above the hand value. The
# 20 um leads move the hand value by 4.3 %, which leaves them 2.8 % from the resonance, inside the
# 3 % band.
@pytest.mark.xfail(strict=True, reason="listed miss: the 3 % band cannot see the 20 um leads")
def test_hand_calculation_sees_a_coil_without_its_leads(tank, measured):
    cell = tank[0]
    frequency = measured["f0_ghz"] * 1e9
    bare_coil = coil_model(type(cell.inductor)(
        d=cell.inductor.d, w=cell.inductor.w, s=cell.inductor.s, tap=True, lead_l=0.0,
        lead_w=cell.inductor.lead_w, tap_l=0.0, tap_w=cell.inductor.tap_w))
    capacitance = capacitance_without_coil(tank, frequency)
    hand = 1 / (2 * math.pi * math.sqrt(differential_inductance(bare_coil) * capacitance))
    assert measured["f0_ghz"] != pytest.approx(hand / 1e9, rel=AGREE)
