import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from fuslc.inductor_model import (
    DIAMETER_UM, KIT_DEFAULTS, QVCO_COIL, TAP_COUPLING, TM2_HEIGHT_UM, TM2_SHEET_OHM,
    TM2_THICKNESS_UM, Inductor, Segment, carrying_area, concentric_rings, corner_strays,
    coupling_capacitance, filament_resistance, fit_coupling, fit_samples, fit_tap_coupling,
    greenhouse, greenhouse_halves, greenhouse_inductance, internal_inductance_loss,
    line_capacitance, loop_inductance, main, pcell_figures, ring_mutual, segment_mutual,
    skin_depth, smallest_diameter, spice_text, spiral_segments, worst_stray)
from fuslc.kit import ParameterError

ROOT = Path(__file__).parents[1]
F = 60e9
OMEGA = 2 * math.pi * F

KIT_INDUCTOR2 = dict(device="inductor2", w=2, s=2.1, d=15.48, turns=1)
KIT_INDUCTOR3 = dict(device="inductor3", w=2, s=2.1, d=25.84, turns=2)
QVCO_ONE_TURN = dict(device="inductor2", w=5, s=2.1, d=43.35, turns=1)
QVCO = dict(zip(("device", "w", "s", "d", "turns", "lead_l", "lead_w", "tap_l", "tap_w"),
                QVCO_COIL))
LARGE = dict(device="inductor3", w=10, s=5, d=150, turns=4)


# KIT ESTIMATES
# The PCell draws 30 um end leads of width w inside its marker, and its rEstim matches the DC
# resistance of the winding and those leads, so both figures are compared with the leads in.
# The underpass vias are left out of R because the kit's figure has none.


@pytest.mark.parametrize("row", [
    pytest.param(KIT_DEFAULTS[0], id="inductor2", marks=pytest.mark.xfail(
        strict=True, reason="39.8 pH with the PCell's leads against the kit's 33.3 pH, 19.6 % "
                            "above")),
    pytest.param(KIT_DEFAULTS[1], id="inductor3"),
])
def test_inductance_with_pcell_leads_against_kit_estimate(row):
    device, w, s, d, turns, spacing, kit_l, _ = row
    inductance, _ = pcell_figures(device, w, s, d, turns, spacing)
    assert inductance == pytest.approx(kit_l, rel=0.15)


@pytest.mark.parametrize("row", KIT_DEFAULTS, ids=["inductor2", "inductor3"])
def test_dc_resistance_with_pcell_leads_against_kit_estimate(row):
    device, w, s, d, turns, spacing, _, kit_r = row
    _, resistance = pcell_figures(device, w, s, d, turns, spacing)
    assert resistance == pytest.approx(kit_r, rel=0.15)


def test_pcell_leads_by_hand():
    # 30 um by 2 um by 3 um: 2e-7 * 30e-6 * (ln(60/5) + 0.5 + 0.2235 * 5/30) = 18.13 pH self,
    # at 8.2 um 2e-7 * (30 asinh(30/8.2) - sqrt(30^2 + 8.2^2) + 8.2) um = 7.47 pH mutual
    inductor = Inductor(**KIT_INDUCTOR3)
    inductance, _ = pcell_figures(*KIT_DEFAULTS[1][:6])
    assert inductance - inductor.coil == pytest.approx(2 * (18.13e-12 - 7.47e-12), rel=3e-3)


# ONE TURN: RING AND WHEELER AGAINST THE SEGMENT SUM
# Wheeler stays in for the two one-turn cases as the misses that moved one turn to the ring.

WHEELER_CASES = [
    pytest.param(KIT_INDUCTOR2, id="small", marks=pytest.mark.xfail(
        strict=True, reason="one thick turn: the segment sum is 33 % below Wheeler")),
    pytest.param(QVCO_ONE_TURN, id="qvco", marks=pytest.mark.xfail(
        strict=True, reason="one thick turn: the segment sum is 16 % below Wheeler")),
    pytest.param(LARGE, id="large"),
]


@pytest.mark.parametrize("geometry", WHEELER_CASES)
def test_wheeler_against_segment_sum(geometry):
    inductor = Inductor(**geometry)
    assert greenhouse_inductance(inductor) == pytest.approx(inductor.wheeler, rel=0.10)


@pytest.mark.parametrize("geometry", [KIT_INDUCTOR2, QVCO_ONE_TURN], ids=["small", "qvco"])
def test_ring_against_segment_sum(geometry):
    inductor = Inductor(**geometry)
    assert inductor.coil == inductor.loop
    assert greenhouse_inductance(inductor) == pytest.approx(inductor.loop, rel=0.10)


def test_ring_by_hand():
    # d_avg 17.48 um, perimeter 57.92 um, a = 9.219 um, g = 0.2235 * 5 = 1.1175 um:
    # 4e-7 pi * 9.219e-6 * (ln(66.0) - 2) = 25.37 pH
    assert Inductor(**KIT_INDUCTOR2).loop == pytest.approx(25.37e-12, rel=2e-3)
    assert loop_inductance(2 * math.pi * 1e-3, 1e-5) == pytest.approx(
        4e-7 * math.pi * 1e-3 * (math.log(800) - 2), rel=1e-12)


# MORE TURNS: CONCENTRIC RINGS AGAINST THE SEGMENT SUM


def test_ring_mutual_against_neumann_sum():
    first, second = 14.68e-6, 19.01e-6
    steps = 4000
    total = sum(math.cos(phi) / math.sqrt(first ** 2 + second ** 2
                                          - 2 * first * second * math.cos(phi))
                for phi in (2 * math.pi * (j + 0.5) / steps for j in range(steps)))
    neumann = 1e-7 * first * second * total * (2 * math.pi) ** 2 / steps
    assert ring_mutual(first, second) == pytest.approx(neumann, rel=1e-6)
    assert ring_mutual(second, first) == pytest.approx(neumann, rel=1e-12)


@pytest.mark.parametrize("geometry", [KIT_INDUCTOR3, LARGE], ids=["kit_inductor3", "large"])
def test_concentric_rings_against_segment_sum(geometry):
    inductor = Inductor(**geometry)
    assert greenhouse_inductance(inductor) == pytest.approx(concentric_rings(inductor), rel=0.10)


# RANGE CORNERS
# Every corner of w, s, lead_w and d with 100 um leads, the coil formula against the segment
# sum of the winding alone, bar 10 %.

CORNER_CASES = [
    pytest.param(1, id="1", marks=pytest.mark.xfail(
        strict=True, reason="+16.6 % at w 2, s 10, smallest d: the closed ring against the "
                            "winding with the gap between its ends open")),
    pytest.param(2, id="2", marks=pytest.mark.xfail(
        strict=True, reason="Wheeler +27.3 % at w 2, s 2, smallest d")),
    pytest.param(3, id="3", marks=pytest.mark.xfail(
        strict=True, reason="Wheeler +17.6 % at w 2, s 2, smallest d")),
    pytest.param(4, id="4", marks=pytest.mark.xfail(
        strict=True, reason="Wheeler +14.3 % at w 2, s 2, lead_w 20, smallest d")),
]


@pytest.mark.parametrize("turns", CORNER_CASES)
def test_coil_formula_at_range_corners(turns):
    strays = corner_strays(turns)
    assert len(strays) == 12
    assert abs(worst_stray(strays, 1)[1]) < 0.10


def test_worst_stray_in_either_order():
    rows = [("a", 0.02, -0.30), ("b", -0.12, 0.05), ("c", 0.08, 0.29)]
    for ordered in (rows, rows[::-1]):
        assert worst_stray(ordered, 1)[0] == "b"
        assert worst_stray(ordered, 2)[0] == "a"


def test_smallest_diameter_is_the_edge():
    d = smallest_diameter("inductor2", 1, 2, 2, 2)
    Inductor("inductor2", 2, 2, d, 1)
    with pytest.raises(ParameterError, match="bottom side"):
        Inductor("inductor2", 2, 2, d - 0.01, 1)
    assert smallest_diameter("inductor2", 1, 2, 2, 2, 100) == d
    assert smallest_diameter("inductor2", 1, 5, 5, 5) > d
    assert smallest_diameter("inductor2", 2, 2, 2, 2) > d


# SEGMENT SUM AGAINST HAND FORMULAS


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
    for geometry in (KIT_INDUCTOR2, KIT_INDUCTOR3, QVCO,
                     dict(device="inductor3", w=4, s=3, d=60, turns=4)):
        inductor = Inductor(**geometry)
        drawn = sum(segment.length for segment in spiral_segments(inductor)
                    if segment.thickness == TM2_THICKNESS_UM)
        assert inductor.winding_length == pytest.approx(drawn, rel=1e-9)


# LEADS AND TAP


def test_lead_against_hand_partial_inductance():
    # Grover, long bar: 2e-7 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l)
    # 20 um by 2 um by 3 um: 2e-7 * 20e-6 * (2.0794 + 0.5 + 0.0559) = 10.54 pH
    # mutual at 4.1 um: 2e-7 * 20e-6 * (ln(4.878 + 4.980) - 1.0207 + 0.2050) = 5.89 pH
    inductor = Inductor("inductor2", 2, 2.1, 15.48, 1, lead_l=20, lead_w=2)
    assert inductor.lead_self == pytest.approx(10.54e-12, rel=3e-3)
    assert inductor.lead_mutual == pytest.approx(5.89e-12, rel=3e-3)


def test_tap_lead_takes_its_own_width_and_length():
    # 10 um by 5 um by 3 um, g = 0.2235 * 8 = 1.788 um:
    # 2e-7 * (10 asinh(10/g) - sqrt(10^2 + g^2) + g) um = 3.17 pH
    inductor = Inductor(**QVCO)
    assert inductor.tap_self == pytest.approx(3.17e-12, rel=3e-3)
    wider = Inductor(**{**QVCO, "tap_w": 10})
    assert wider.tap_self < inductor.tap_self
    assert wider.tap_resistance() < inductor.tap_resistance()
    assert inductor.tap_resistance(0) == pytest.approx(0.011 * 10 / 5, rel=1e-9)


def test_leads_are_s_apart_for_both_devices():
    for device in ("inductor2", "inductor3"):
        inductor = Inductor(device, 5, 2.1, 50, 1, lead_l=20, lead_w=5)
        assert 2 * inductor.lead_offset == pytest.approx(2.1 + 5)


def test_no_lead_adds_nothing():
    inductor = Inductor(**KIT_INDUCTOR2)
    assert inductor.lead_self < 1e-18
    assert inductor.lead_resistance() == 0
    tapped = Inductor("inductor3", 2, 2, 20, 1)
    assert tapped.tap_self < 1e-18
    assert tapped.tap_resistance() < 1e-4


# RESISTANCE AND CAPACITANCE AGAINST SECOND CALCULATIONS


@pytest.mark.parametrize("width_um", [2, 5, 10, pytest.param(20, marks=pytest.mark.xfail(
    strict=True, reason="20 um: the skin formula reads 28 % below the filament solve"))])
def test_skin_resistance_against_filament_solve(width_um):
    rho = TM2_SHEET_OHM * TM2_THICKNESS_UM * 1e-6
    width, thickness = width_um * 1e-6, TM2_THICKNESS_UM * 1e-6
    model = rho / carrying_area(width, thickness, skin_depth(rho, F))
    solved = filament_resistance(width, thickness, rho, F)
    assert rho / (width * thickness) < model < solved
    assert model == pytest.approx(solved, rel=0.25)


def test_internal_inductance_loss_against_square_skin_limit():
    # A square bar with a uniform current holds (mu0 / 2 pi) ln(0.59017 / 0.44705) = 0.0555 pH/um
    # more than with all of it on its surface: its conformal radius over its GMD, both times a.
    rho = TM2_SHEET_OHM * TM2_THICKNESS_UM * 1e-6
    deep = internal_inductance_loss(3e-6, 3e-6, rho, 6e12)
    assert deep == pytest.approx(5.55e-8, rel=0.15)
    assert 0 < internal_inductance_loss(3e-6, 3e-6, rho, F) < deep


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


def test_tap_junction_moves_from_the_ends_to_lc():
    inductor = Inductor(**QVCO)
    total = 2 * inductor.end_capacitance + inductor.tap_capacitance
    assert total == pytest.approx(inductor.winding_capacitance + 2 * inductor.lead_capacitance
                                  + line_capacitance(5e-6, 10e-6), rel=1e-12)
    assert inductor.junction_capacitance == pytest.approx(line_capacitance(5e-6, 5e-6))


# TAP COUPLING FIT


def test_tap_coupling_rows_are_the_current_fit():
    for turns, (coefficients, worst_k, worst_half, _) in fit_tap_coupling().items():
        assert coefficients == pytest.approx(TAP_COUPLING[turns], abs=2e-6)
        assert worst_k < 0.02
        assert worst_half < 0.015


def test_one_turn_coupling_is_small_and_negative():
    ks = [k for _, k in fit_samples(1)]
    assert len(ks) > 300
    assert -0.1 < min(ks) <= max(ks) < 0


def test_fit_reports_the_worst_sample_in_either_order():
    samples = fit_samples(1)[::10]
    assert len(samples) >= 30
    samples[3] = (samples[3][0], samples[3][1] + 0.05)
    forward = fit_coupling(samples)
    backward = fit_coupling(samples[::-1])
    assert forward[1] == pytest.approx(backward[1], abs=1e-9)
    assert forward[1] > 0.02
    assert forward[3] is backward[3] is samples[3][0]


@pytest.mark.parametrize("geometry", [
    dict(device="inductor3", w=3, s=2.1, d=40, turns=2),
    dict(device="inductor3", w=7, s=3, d=70, turns=1, lead_w=12),
    QVCO,
], ids=["two_turns", "one_turn", "qvco"])
def test_fitted_coupling_against_segment_sum(geometry):
    inductor = Inductor(**geometry)
    _, k = greenhouse_halves(inductor)
    assert inductor.tap_coupling == pytest.approx(k, abs=0.02)


def test_differential_inductance_is_coil_plus_leads():
    for geometry in (KIT_INDUCTOR3, QVCO):
        inductor = Inductor(**{**geometry, "lead_l": 25, "lead_w": 5, "pre_layout": 0})
        l, _, _ = inductor.figures("LA", ("LB", "B"))
        leads = 2 * (inductor.lead_self - inductor.lead_mutual)
        assert l == pytest.approx(inductor.coil + leads, rel=1e-9)


# GENERATED SPICE AGAINST THE PYTHON EQUATIONS


def test_committed_model_file_is_current():
    assert (ROOT / "models" / "inductors.spice").read_text() == spice_text()


def test_subcircuit_lines_are_the_interface():
    text = spice_text()
    assert (".subckt inductor2 LA LB SUB w=2u s=2.1u d=15.48u nr_r=1 lead_l=0 lead_w=2u "
            "pre_layout=1 frequency=60g\n") in text
    assert (".subckt inductor3 LA LC LB B w=2u s=2.1u d=25.84u nr_r=2 lead_l=0 lead_w=2u "
            "tap_l=0 tap_w=2u pre_layout=1 frequency=60g\n") in text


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
    assert "error" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr
    fields = [float(v) for v in (tmp_path / "impedance.dat").read_text().split()]
    assert len(fields) == 4 * len(instances)
    return [complex(fields[4 * n + 1], fields[4 * n + 3]) for n in range(len(instances))]


def assert_same_l_and_r(spice, python):
    assert spice.imag / OMEGA == pytest.approx(python.imag / OMEGA, rel=0.01)
    assert spice.real == pytest.approx(python.real, rel=0.01)


@pytest.mark.parametrize("pre_layout", [1, 0])
def test_spice_matches_python(tmp_path, pre_layout):
    one = Inductor("inductor2", 4, 2.1, 30, 1, lead_l=15, lead_w=6, pre_layout=pre_layout)
    two = Inductor("inductor2", 4, 2.1, 30, 2, lead_l=15, lead_w=3, pre_layout=pre_layout)
    three = Inductor("inductor3", 3, 2.5, 40, 2, lead_l=25, lead_w=4, tap_l=12, tap_w=6,
                     pre_layout=pre_layout)
    tapped = Inductor(**QVCO, pre_layout=pre_layout)
    bare = Inductor("inductor3", 6, 2, 60, 1, pre_layout=pre_layout)
    size1 = f"w=4u s=2.1u d=30u nr_r=1 lead_l=15u lead_w=6u pre_layout={pre_layout}"
    size2 = f"w=4u s=2.1u d=30u nr_r=2 lead_l=15u lead_w=3u pre_layout={pre_layout}"
    size3 = (f"w=3u s=2.5u d=40u nr_r=2 lead_l=25u lead_w=4u tap_l=12u tap_w=6u "
             f"pre_layout={pre_layout}")
    qvco = (f"w=5u s=2.1u d=50u nr_r=1 lead_l=20u lead_w=5u tap_l=10u tap_w=5u "
            f"pre_layout={pre_layout}")
    spice = ngspice_impedances(tmp_path, [
        f"X0 DRIVE 0 0 inductor2 {size1}",
        f"X1 DRIVE 0 0 inductor2 {size2}",
        f"X2 DRIVE open2 0 0 inductor3 {size3}",
        f"X3 DRIVE 0 open3 0 inductor3 {size3}",
        f"X4 DRIVE open4 0 0 inductor3 {qvco}",
        f"X5 DRIVE 0 open5 0 inductor3 {qvco}",
        f"X6 DRIVE 0 open6 0 inductor3 w=6u s=2u d=60u nr_r=1 pre_layout={pre_layout}",
    ])
    python = [one.impedance("LA", ("LB", "SUB")), two.impedance("LA", ("LB", "SUB")),
              three.impedance("LA", ("LB", "B")), three.impedance("LA", ("LC", "B")),
              tapped.impedance("LA", ("LB", "B")), tapped.impedance("LA", ("LC", "B")),
              bare.impedance("LA", ("LC", "B"))]
    for measured, expected in zip(spice, python):
        assert_same_l_and_r(measured, expected)
    if pre_layout == 0:
        for measured, model in ((spice[0], one), (spice[2], three), (spice[4], tapped)):
            assert measured.imag / OMEGA == pytest.approx(
                model.coil + 2 * (model.lead_self - model.lead_mutual), rel=1e-4)


def test_spice_follows_temperature(tmp_path):
    three = Inductor("inductor3", 3, 2.5, 40, 4, lead_l=25, lead_w=4, tap_l=8, tap_w=3)
    size3 = "w=3u s=2.5u d=40u nr_r=4 lead_l=25u lead_w=4u tap_l=8u tap_w=3u"
    spice = ngspice_impedances(tmp_path, [f"X0 DRIVE 0 open0 0 inductor3 {size3}"], 125)
    hot = three.impedance("LA", ("LC", "B"), temperature=125)
    assert_same_l_and_r(spice[0], hot)
    # 98 K over TC1RSTM2: 1.37 times at DC, about 1.17 once the skin depth rules
    bare = Inductor("inductor3", 3, 2.5, 40, 4, lead_l=25, lead_w=4, tap_l=8, tap_w=3,
                    pre_layout=0)
    ratio = (bare.impedance("LA", ("LC", "B"), temperature=125).real
             / bare.impedance("LA", ("LC", "B")).real)
    assert 1.1 < ratio < 1.37


def test_qvco_coil_q(tmp_path, capsys):
    size = "w=5u s=2.1u d=50u nr_r=1 lead_l=20u lead_w=5u tap_l=10u tap_w=5u"
    spice = ngspice_impedances(tmp_path, [f"X0 DRIVE open0 0 0 inductor3 {size}",
                                          f"X1 DRIVE open1 0 0 inductor3 {size} pre_layout=0"])
    with capsys.disabled():
        for pre_layout, measured in ((1, spice[0]), (0, spice[1])):
            l, r, q = Inductor(**QVCO, pre_layout=pre_layout).figures("LA", ("LB", "B"))
            print(f"\nqvco coil pre_layout={pre_layout}, LA to LB: L {l * 1e12:.2f} pH, "
                  f"R {r:.3f} Ohm, Q {q:.2f} (ngspice Q {measured.imag / measured.real:.2f})")
            assert measured.imag / measured.real == pytest.approx(q, rel=0.01)


# RANGES AND GARBLED INPUT

# Edge cells of the drawn primitive, as its own tests hold them
PRIMITIVE_EDGES = [
    dict(device="inductor2", d=15.48, w=2.0, s=2.1, turns=1, lead_l=30.0, lead_w=2.0),
    dict(device="inductor2", d=10.47, w=2.0, s=2.0, turns=1, lead_l=0.0, lead_w=2.0),
    dict(device="inductor2", d=21.31, w=2.0, s=2.0, turns=3, lead_l=100.0, lead_w=2.0),
    dict(device="inductor2", d=106.56, w=10.0, s=10.0, turns=2, lead_l=30.0, lead_w=10.0),
    dict(device="inductor2", d=89.37, w=2.0, s=2.0, turns=2, lead_l=100.0, lead_w=20.0),
    dict(device="inductor2", d=61.39, w=20.0, s=2.0, turns=1, lead_l=100.0, lead_w=20.0),
    dict(device="inductor2", d=133.67, w=20.0, s=2.0, turns=3, lead_l=0.0, lead_w=20.0),
    dict(device="inductor2", d=300.0, w=2.0, s=2.0, turns=1, lead_l=0.0, lead_w=20.0),
    dict(device="inductor3", d=50.0, w=5.0, s=2.1, turns=1, lead_l=20.0, lead_w=5.0, tap_l=10.0,
         tap_w=5.0),
    dict(device="inductor3", d=10.47, w=2.0, s=2.0, turns=1, lead_l=0.0, lead_w=2.0, tap_l=0.0,
         tap_w=2.0),
    dict(device="inductor3", d=19.28, w=2.0, s=2.0, turns=1, lead_l=100.0, lead_w=2.0,
         tap_l=100.0, tap_w=5.99),
    dict(device="inductor3", d=100.0, w=20.0, s=10.0, turns=1, lead_l=100.0, lead_w=20.0,
         tap_l=100.0, tap_w=20.0),
]


@pytest.mark.parametrize("geometry", PRIMITIVE_EDGES)
def test_every_drawn_edge_is_accepted(geometry):
    Inductor(**geometry)


@pytest.mark.parametrize("change, says", [
    (dict(turns=0), "turns"),
    (dict(turns=5), "turns"),
    (dict(turns=1.0), "whole number"),
    (dict(lead_l=-0.1), "lead_l"),
    (dict(lead_l=500.1), "lead_l"),
    (dict(w=1.99), "w = 1.99"),
    (dict(w=20.01, d=150), "w = 20.01"),
    (dict(s=1.99), "s = 1.99"),
    (dict(s=10.01), "s = 10.01"),
    (dict(d=9.99), "d = 9.99"),
    (dict(d=300.01), "d = 300.01"),
    (dict(lead_w=1.99), "lead_w"),
    (dict(lead_w=20), "bottom side"),
    (dict(lead_w=20.01, d=150), "lead_w"),
    (dict(pre_layout=2), "pre_layout"),
    (dict(device="inductor4"), "neither"),
    (dict(tap_l=10), "no tap"),
    (dict(w="2u"), "finite number"),
    (dict(d=float("nan")), "finite number"),
    (dict(s=None), "finite number"),
    (dict(lead_l=True), "finite number"),
    (dict(tap_w="5u"), "finite number"),
])
def test_outside_the_model_fails(change, says):
    geometry = dict(device="inductor2", w=2, s=2.1, d=40, turns=1, lead_l=10, lead_w=2)
    geometry.update(change)
    with pytest.raises(ParameterError, match=says):
        Inductor(**geometry)


@pytest.mark.parametrize("change, says", [
    (dict(tap_l=-0.1), "tap_l"),
    (dict(tap_l=500.1), "tap_l"),
    (dict(tap_w=1.99), "tap_w"),
    (dict(tap_w=20.01, d=200), "tap_w"),
    (dict(tap_w=19, d=40), "top side"),
])
def test_tap_outside_the_model_fails(change, says):
    geometry = dict(device="inductor3", w=2, s=2.1, d=60, turns=1, lead_l=10, lead_w=2)
    geometry.update(change)
    with pytest.raises(ParameterError, match=says):
        Inductor(**geometry)


def test_edges_of_the_ranges_pass():
    Inductor("inductor2", 2, 2.0, 40, 1, lead_l=0, lead_w=2)
    Inductor("inductor2", 20, 10, DIAMETER_UM[1], 4, lead_l=500, lead_w=20)
    Inductor("inductor3", 2, 2.1, 25.84, 2)
    Inductor("inductor3", 20, 10, 300, 1, lead_l=500, lead_w=20, tap_l=500, tap_w=20)


@pytest.mark.parametrize("turns", [3, 5])
def test_inductor3_needs_one_two_or_four_turns(turns):
    with pytest.raises(ParameterError, match="turns"):
        Inductor("inductor3", 2, 2.1, 60, turns)


def test_crossing_needs_room_in_the_inner_turn():
    with pytest.raises(ParameterError, match="crossing"):
        Inductor("inductor2", 10, 5, 40, 2)
