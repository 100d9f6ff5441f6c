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
from fuslc.measure.tank import report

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

def simulate(folder, netlist, body):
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


def bench_body():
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
    simulate(folder, netlist, bench_body())
    return report((folder / "tank.dat").read_text())


def differential_inductance(model):
    """LA to LB with the tap open, as the model holds it at its 60 GHz frequency parameter."""
    return model.differential()[0]


def coil_model(coil):
    return Inductor("inductor3" if coil.tap else "inductor2", w=coil.w, s=coil.s, d=coil.d,
                    turns=coil.turns, lead_l=coil.lead_l, lead_w=coil.lead_w, tap_l=coil.tap_l,
                    tap_w=coil.tap_w, pre_layout=0)


def coil_free_admittance(tank, frequency):
    """P to N admittance of our netlist with the coil line taken out, tap open."""
    cell, folder, netlist = tank
    text = netlist.read_text()
    coil_lines = [line for line in text.splitlines() if re.search(r"\binductor[23]\b", line)]
    assert len(coil_lines) == 1, coil_lines
    bare = folder / "bare.spice"
    bare.write_text(text.replace(coil_lines[0] + "\n", ""))
    stdout = simulate(folder, bare, [
        f"Xtank p n c 0 {cell.name}", "Rtap c 0 1e9", "Rp p 0 1e9", "Idrive n p dc 0 ac 1",
        ".control", f"ac lin 1 {frequency:g} {frequency:g}",
        "let y = 1/(v(p) - v(n))", "print real(y) imag(y)", "quit", ".endc"])
    real = re.search(r"real\(y\)\s*=\s*(\S+)", stdout)
    imaginary = re.search(r"imag\(y\)\s*=\s*(\S+)", stdout)
    if not real or not imaginary:
        pytest.fail(f"no admittance in {stdout[-1000:]}")
    return complex(float(real.group(1)), float(imaginary.group(1)))


def hand_resonance(tank, model, frequency):
    capacitance = coil_free_admittance(tank, frequency).imag / (2 * math.pi * frequency)
    return 1 / (2 * math.pi * math.sqrt(differential_inductance(model) * capacitance)) / 1e9


def without_leads(coil):
    return coil_model(type(coil)(d=coil.d, w=coil.w, s=coil.s, tap=True, lead_l=0.0,
                                 lead_w=coil.lead_w, tap_l=0.0, tap_w=coil.tap_w))


# The open-tap copy is the plain differential tank of the formula.
def test_resonance_matches_the_hand_calculation(tank, measured):
    cell = tank[0]
    model = coil_model(cell.inductor)
    hand = hand_resonance(tank, model, measured["open_f0_ghz"] * 1e9)
    print(f"open tap: f0 {measured['open_f0_ghz']:.3f} GHz, hand {hand:.3f} GHz, "
          f"L {differential_inductance(model) * 1e12:.2f} pH")
    assert measured["open_f0_ghz"] == pytest.approx(hand, rel=AGREE, abs=0)


def test_hand_calculation_sees_a_doubled_inductance(tank, measured):
    cell = tank[0]
    frequency = measured["open_f0_ghz"] * 1e9
    capacitance = coil_free_admittance(tank, frequency).imag / (2 * math.pi * frequency)
    inductance = 2 * differential_inductance(coil_model(cell.inductor))
    hand = 1 / (2 * math.pi * math.sqrt(inductance * capacitance)) / 1e9
    assert measured["open_f0_ghz"] != pytest.approx(hand, rel=AGREE, abs=0)


def test_hand_calculation_sees_a_coil_without_its_leads(tank, measured):
    hand = hand_resonance(tank, without_leads(tank[0].inductor), measured["open_f0_ghz"] * 1e9)
    assert measured["open_f0_ghz"] != pytest.approx(hand, rel=AGREE, abs=0)


def test_q_matches_the_coil_and_the_rest_in_parallel(tank, measured):
    # 1/Q = 1/Q_C + 1/Q_L, with Q_C from the netlist without the coil and Q_L = w0 L / R of the
    # model's figures at its 60 GHz frequency parameter
    cell = tank[0]
    frequency = measured["open_f0_ghz"] * 1e9
    admittance = coil_free_admittance(tank, frequency)
    inductance, resistance = coil_model(cell.inductor).differential()
    coil_q = 2 * math.pi * frequency * inductance / resistance
    hand = 1 / (admittance.real / admittance.imag + 1 / coil_q)
    print(f"open tap: Q {measured['open_q']:.2f}, Q_C {admittance.imag / admittance.real:.2f}, "
          f"Q_L {coil_q:.2f}, hand {hand:.2f}")
    assert measured["open_q"] == pytest.approx(hand, rel=0.05, abs=0)


def test_q_compare_sees_a_lossless_coil(tank, measured):
    cell = tank[0]
    frequency = measured["open_f0_ghz"] * 1e9
    admittance = coil_free_admittance(tank, frequency)
    assert measured["open_q"] != pytest.approx(admittance.imag / admittance.real, rel=0.05, abs=0)


def test_grounded_tap_resonance_within_the_band(tank, measured):
    hand = hand_resonance(tank, coil_model(tank[0].inductor), measured["f0_ghz"] * 1e9)
    print(f"grounded tap: f0 {measured['f0_ghz']:.3f} GHz, hand {hand:.3f} GHz, "
          f"common mode {measured['cm_f0_ghz']:.3f} GHz")
    assert measured["f0_ghz"] == pytest.approx(hand, rel=AGREE, abs=0)


def test_grounded_tap_compare_sees_a_coil_without_its_leads(tank, measured):
    hand = hand_resonance(tank, without_leads(tank[0].inductor), measured["f0_ghz"] * 1e9)
    assert measured["f0_ghz"] != pytest.approx(hand, rel=AGREE, abs=0)


# The coil's common-mode inductance with the lead and tap mutuals puts the common mode well below
# the differential resonance, so the two no longer couple through the varactor's junctions on N.
def test_common_mode_lies_below_the_differential_resonance(measured):
    assert measured["cm_f0_ghz"] < 0.9 * measured["f0_ghz"]
