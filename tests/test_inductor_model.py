import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from fuslc.inductor_model import (
    TAP_COUPLING, TM2_HEIGHT_UM, TM2_SHEET_OHM, TM2_THICKNESS_UM, Inductor, Segment,
    carrying_area, coupling_capacitance, filament_resistance, fit_coupling, fit_tap_coupling,
    greenhouse, greenhouse_halves, greenhouse_inductance, line_capacitance, main, segment_mutual,
    skin_depth, spice_text, spiral_segments)
from fuslc.kit import ParameterError

ROOT = Path(__file__).parents[1]
F = 60e9
OMEGA = 2 * math.pi * F

KIT_INDUCTOR2 = dict(device="inductor2", w=2, s=2.1, d=15.48, turns=1)
KIT_INDUCTOR3 = dict(device="inductor3", w=2, s=2.1, d=25.84, turns=2)
QVCO_HALF_COIL = dict(device="inductor2", w=5, s=2.1, d=43.35, turns=1, lead_l=20, lead_w=5)


# KIT ESTIMATES
# The PCell's lEstim matches the winding alone by Wheeler, and its rEstim the DC resistance of
# the winding and the two 30 um end leads that the PCell draws from its pins to the outer turn.
# The underpass vias are left out on both sides because the kit's figure has none.


@pytest.mark.parametrize("geometry, kit_l", [(KIT_INDUCTOR2, 33.303e-12),
                                              (KIT_INDUCTOR3, 221.5e-12)])
def test_winding_inductance_against_kit_estimate(geometry, kit_l):
    assert Inductor(**geometry).wheeler == pytest.approx(kit_l, rel=0.15)


@pytest.mark.parametrize("geometry, kit_r", [(KIT_INDUCTOR2, 0.5777), (KIT_INDUCTOR3, 1.386)])
def test_dc_resistance_against_kit_estimate(geometry, kit_r):
    inductor = Inductor(**geometry, lead_l=30, lead_w=2)
    dc = inductor.winding_resistance(frequency=0) + 2 * inductor.lead_resistance(frequency=0)
    assert dc == pytest.approx(kit_r, rel=0.15)


# WHEELER AGAINST THE SEGMENT SUM

WHEELER_CASES = [
    pytest.param(KIT_INDUCTOR2, id="small", marks=pytest.mark.xfail(
        strict=True, reason="one thick turn: the segment sum is 33 % below Wheeler")),
    pytest.param({k: v for k, v in QVCO_HALF_COIL.items() if not k.startswith("lead")},
                 id="qvco", marks=pytest.mark.xfail(
                     strict=True, reason="one thick turn: the segment sum is 16 % below Wheeler")),
    pytest.param(dict(device="inductor3", w=10, s=5, d=150, turns=4), id="large"),
]


@pytest.mark.parametrize("geometry", WHEELER_CASES)
def test_wheeler_against_segment_sum(geometry):
    inductor = Inductor(**geometry)
    assert greenhouse_inductance(inductor) == pytest.approx(inductor.wheeler, rel=0.10)


def test_segment_mutual_of_touching_filaments_against_grover():
    # two 10 um filaments meeting at 45 degrees: 2e-7 cos(e) (l atanh(m/(l+R)) + m atanh(l/(m+R)))
    first = Segment((0, 0, 0), (10, 0, 0), 2, 3, "a")
    second = Segment((10, 0, 0), (10 + 10 / math.sqrt(2), 10 / math.sqrt(2), 0), 2, 3, "a")
    far = math.dist(first.start, second.end)
    hand = 2e-7 * math.cos(math.pi / 4) * 2 * 10e-6 * math.atanh(10 / (10 + far))
    assert segment_mutual(first, second) == pytest.approx(hand, rel=1e-4)
    assert segment_mutual(second, first) == pytest.approx(hand, rel=1e-4)


def test_square_loop_against_partial_inductances():
    # 100 um square, 2 um by 3 um bar: 4 (L_side - M_opposite) = 4 (83.96 - 9.34) pH
    corners = [(0, 0, 0), (100, 0, 0), (100, 100, 0), (0, 100, 0), (0, 0, 0)]
    loop = [Segment(a, b, 2, 3, "a") for a, b in zip(corners, corners[1:])]
    assert sum(greenhouse(loop).values()) == pytest.approx(298.5e-12, rel=2e-3)


def test_winding_length_is_the_drawn_tm2_centre_line():
    for geometry in (KIT_INDUCTOR2, KIT_INDUCTOR3, dict(device="inductor3", w=4, s=3, d=60,
                                                          turns=4)):
        inductor = Inductor(**geometry)
        drawn = sum(segment.length for segment in spiral_segments(inductor)
                    if segment.thickness == TM2_THICKNESS_UM)
        assert inductor.winding_length == pytest.approx(drawn, rel=1e-9)


# LEADS


def test_lead_against_hand_partial_inductance():
    # Grover, long bar: 2e-7 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l)
    # 20 um by 2 um by 3 um: 2e-7 * 20e-6 * (2.0794 + 0.5 + 0.0559) = 10.54 pH
    # mutual at 4.1 um: 2e-7 * 20e-6 * (ln(4.878 + 4.980) - 1.0207 + 0.2050) = 5.89 pH
    inductor = Inductor("inductor2", 2, 2.1, 15.48, 1, lead_l=20, lead_w=2)
    assert inductor.lead_self == pytest.approx(10.54e-12, rel=3e-3)
    assert inductor.lead_mutual == pytest.approx(5.89e-12, rel=3e-3)


def test_no_lead_adds_nothing():
    inductor = Inductor(**KIT_INDUCTOR2)
    assert inductor.lead_self < 1e-18
    assert inductor.lead_resistance() == 0


# RESISTANCE AND CAPACITANCE AGAINST SECOND CALCULATIONS


@pytest.mark.parametrize("width_um", [2, 5, 10])
def test_skin_resistance_against_filament_solve(width_um):
    rho = TM2_SHEET_OHM * TM2_THICKNESS_UM * 1e-6
    width, thickness = width_um * 1e-6, TM2_THICKNESS_UM * 1e-6
    model = rho / carrying_area(width, thickness, skin_depth(rho, F))
    solved = filament_resistance(width, thickness, rho, F)
    assert rho / (width * thickness) < model < solved
    assert model == pytest.approx(solved, rel=0.25)


def test_line_capacitance_against_magic_coefficients():
    # The kit's Magic rules give TopMetal2 3.233 aF/um2 to the substrate and 31.175 aF/um on each
    # edge: a 2 um line holds 2 * 3.233 + 2 * 31.175 = 68.8 aF/um.
    per_um = line_capacitance(2e-6, 1e-6)
    assert per_um == pytest.approx(68.8e-18, rel=0.25)
    plate = 8.8541878128e-12 * 4.1 / (TM2_HEIGHT_UM * 1e-6) * 1e-12
    assert plate == pytest.approx(3.233e-18, rel=2e-3)


def test_coupling_capacitance_against_magic_sidewall():
    # Magic's TopMetal2 sidewall rule at 2.1 um: 227.323 / (2.1 + 1.893) = 56.9 aF/um
    assert coupling_capacitance(2e-6, 2.1e-6, 1e-6) == pytest.approx(56.9e-18, rel=0.25)


# TAP COUPLING FIT


def test_tap_coupling_coefficients_are_the_current_fit():
    for turns, (coefficients, worst_k, worst_half) in fit_tap_coupling().items():
        assert coefficients == pytest.approx(TAP_COUPLING[turns], abs=2e-6)
        assert worst_k < 0.02
        assert worst_half < 0.015


def test_fit_reports_the_worst_sample_in_either_order():
    good = Inductor("inductor3", 2, 2.1, 60, 2)
    other = Inductor("inductor3", 4, 3, 80, 2)
    third = Inductor("inductor3", 6, 5, 120, 2)
    samples = [(good, 0.50), (other, 0.47), (third, 0.40)]
    forward = fit_coupling(samples)
    backward = fit_coupling(samples[::-1])
    assert forward[1] == pytest.approx(backward[1], abs=1e-9)
    assert forward[1] > 0


def test_fitted_coupling_against_segment_sum():
    inductor = Inductor("inductor3", 3, 2.1, 40, 2)
    _, k = greenhouse_halves(inductor)
    assert inductor.tap_coupling == pytest.approx(k, abs=0.02)


def test_differential_inductance_is_wheeler_plus_leads():
    inductor = Inductor(**KIT_INDUCTOR3, lead_l=25, lead_w=3, pre_layout=0)
    l, _, _ = inductor.figures("LA", ("LB", "B"))
    leads = 2 * (inductor.lead_self - inductor.lead_mutual)
    assert l == pytest.approx(inductor.wheeler + leads, rel=1e-9)


# GENERATED SPICE AGAINST THE PYTHON EQUATIONS


def test_committed_model_file_is_current():
    assert (ROOT / "models" / "inductors.spice").read_text() == spice_text()


def test_writer_needs_an_output(tmp_path):
    assert main([]) == 2
    assert main(["--figures"]) == 2
    assert main([str(tmp_path / "inductors.spice")]) == 0
    assert (tmp_path / "inductors.spice").read_text() == spice_text()


def ngspice_impedances(tmp_path, instances, temperature=27):
    """Impedance at 60 GHz into each instance's first pin from its own 1 A source."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = ["inductor model against its python equations",
            f".include {ROOT / 'models' / 'inductors.spice'}"]
    for number, line in enumerate(instances):
        deck += [line.replace("DRIVE", f"p{number}"), f"I{number} 0 p{number} dc 0 ac 1"]
    probes = " ".join(f"real(v(p{n})) imag(v(p{n}))" for n in range(len(instances)))
    deck += [f".temp {temperature}", ".control", "set num_threads=1", f"ac lin 1 {F:g} {F:g}",
             f"wrdata impedance.dat {probes}", "quit", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=120,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr
    fields = [float(v) for v in (tmp_path / "impedance.dat").read_text().split()]
    assert len(fields) == 4 * len(instances)
    return [complex(fields[4 * n + 1], fields[4 * n + 3]) for n in range(len(instances))]


def assert_same_l_and_r(spice, python):
    assert spice.imag / OMEGA == pytest.approx(python.imag / OMEGA, rel=0.01)
    assert spice.real == pytest.approx(python.real, rel=0.01)


@pytest.mark.parametrize("pre_layout", [1, 0])
def test_spice_matches_python(tmp_path, pre_layout):
    two = Inductor("inductor2", 4, 2.1, 30, 2, lead_l=15, lead_w=3, pre_layout=pre_layout)
    three = Inductor("inductor3", 3, 2.5, 40, 2, lead_l=25, lead_w=4, pre_layout=pre_layout)
    size2 = f"w=4u s=2.1u d=30u nr_r=2 lead_l=15u lead_w=3u pre_layout={pre_layout}"
    size3 = f"w=3u s=2.5u d=40u nr_r=2 lead_l=25u lead_w=4u pre_layout={pre_layout}"
    spice = ngspice_impedances(tmp_path, [
        f"X0 DRIVE 0 0 inductor2 {size2}",
        f"X1 DRIVE open1 0 0 inductor3 {size3}",
        f"X2 DRIVE 0 open2 0 inductor3 {size3}",
    ])
    python = [two.impedance("LA", ("LB", "SUB")), three.impedance("LA", ("LB", "B")),
              three.impedance("LA", ("LC", "B"))]
    for measured, expected in zip(spice, python):
        assert_same_l_and_r(measured, expected)
    if pre_layout == 0:
        assert spice[1].imag / OMEGA == pytest.approx(
            three.wheeler + 2 * (three.lead_self - three.lead_mutual), rel=1e-4)


def test_spice_follows_temperature(tmp_path):
    three = Inductor("inductor3", 3, 2.5, 40, 4, lead_l=25, lead_w=4)
    size3 = "w=3u s=2.5u d=40u nr_r=4 lead_l=25u lead_w=4u"
    spice = ngspice_impedances(tmp_path, [f"X0 DRIVE 0 open0 0 inductor3 {size3}"], 125)
    hot = three.impedance("LA", ("LC", "B"), temperature=125)
    assert_same_l_and_r(spice[0], hot)
    # 98 K over TC1RSTM2: 1.37 times at DC, about 1.17 once the skin depth rules
    bare = Inductor("inductor3", 3, 2.5, 40, 4, lead_l=25, lead_w=4, pre_layout=0)
    ratio = (bare.impedance("LA", ("LC", "B"), temperature=125).real
             / bare.impedance("LA", ("LC", "B")).real)
    assert 1.1 < ratio < 1.37


def test_qvco_half_coil_q(tmp_path, capsys):
    schematic = Inductor(**QVCO_HALF_COIL)
    extracted = Inductor(**QVCO_HALF_COIL, pre_layout=0)
    size = "w=5u s=2.1u d=43.35u nr_r=1 lead_l=20u lead_w=5u"
    spice = ngspice_impedances(tmp_path, [f"X0 DRIVE 0 0 inductor2 {size}",
                                          f"X1 DRIVE 0 0 inductor2 {size} pre_layout=0"])
    with capsys.disabled():
        for name, model, measured in (("pre_layout=1", schematic, spice[0]),
                                      ("pre_layout=0", extracted, spice[1])):
            l, r, q = model.figures("LA", ("LB", "SUB"))
            print(f"\nqvco half coil {name}: L {l * 1e12:.2f} pH, R {r:.3f} Ohm, Q {q:.2f} "
                  f"(ngspice Q {measured.imag / measured.real:.2f})")
            assert measured.imag / measured.real == pytest.approx(q, rel=0.01)


# RANGES AND GARBLED INPUT


@pytest.mark.parametrize("change, says", [
    (dict(turns=0), "turns"),
    (dict(turns=5), "turns"),
    (dict(turns=1.0), "whole number"),
    (dict(lead_l=-0.1), "lead_l"),
    (dict(lead_l=500.1), "lead_l"),
    (dict(w=1.99), "w = 1.99"),
    (dict(w=10.01), "w = 10.01"),
    (dict(s=2.09), "s = 2.09"),
    (dict(d=9.99), "d = 9.99"),
    (dict(d=150.01), "d = 150.01"),
    (dict(lead_w=1.99), "lead_w"),
    (dict(lead_w=20), "bottom side"),
    (dict(pre_layout=2), "pre_layout"),
    (dict(device="inductor4"), "neither"),
    (dict(w="2u"), "finite number"),
    (dict(d=float("nan")), "finite number"),
    (dict(s=None), "finite number"),
    (dict(lead_l=True), "finite number"),
])
def test_outside_the_model_fails(change, says):
    geometry = dict(device="inductor2", w=2, s=2.1, d=40, turns=1, lead_l=10, lead_w=2)
    geometry.update(change)
    with pytest.raises(ParameterError, match=says):
        Inductor(**geometry)


def test_edges_of_the_ranges_pass():
    Inductor("inductor2", 2, 2.1, 40, 1, lead_l=0, lead_w=2)
    Inductor("inductor2", 10, 5, 150, 4, lead_l=500, lead_w=20)
    Inductor("inductor3", 2, 2.1, 25.84, 2)


@pytest.mark.parametrize("turns", [1, 3])
def test_inductor3_needs_two_or_four_turns(turns):
    with pytest.raises(ParameterError, match="turns"):
        Inductor("inductor3", 2, 2.1, 60, turns)


def test_crossing_needs_room_in_the_inner_turn():
    with pytest.raises(ParameterError, match="crossing"):
        Inductor("inductor2", 10, 5, 40, 2)
