import math
import shutil
import subprocess
from pathlib import Path

import pytest

from fuslc.measure import MeasureError
from fuslc.measure.tank import main, read_impedance, report, resonance

CASES = Path(__file__).parent / "cases"


def parallel_rlc(resistance, inductance, capacitance, start=30e9, stop=110e9, points=801):
    lines = []
    for step in range(points):
        frequency = start + (stop - start) * step / (points - 1)
        omega = 2 * math.pi * frequency
        admittance = complex(1 / resistance, omega * capacitance - 1 / (omega * inductance))
        impedance = 1 / admittance
        lines.append(f"{frequency:.8e} {impedance.real:.8e} {impedance.imag:.8e}")
    return "\n".join(lines) + "\n"


def hand(resistance, inductance, capacitance):
    return (1 / (2 * math.pi * math.sqrt(inductance * capacitance)) / 1e9,
            resistance * math.sqrt(capacitance / inductance))


# HAND CALCULATION
@pytest.mark.parametrize("resistance", [100.0, 250.0, 1000.0])
def test_resonance_and_q_match_a_parallel_rlc(resistance):
    figures = resonance(read_impedance(parallel_rlc(resistance, 100e-12, 70e-15)))
    f0, q = hand(resistance, 100e-12, 70e-15)
    assert figures["f0_ghz"] == pytest.approx(f0, rel=1e-4, abs=0)
    assert figures["q"] == pytest.approx(q, rel=5e-3, abs=0)
    assert figures["rp_ohm"] == pytest.approx(resistance, rel=5e-3, abs=0)


def test_halving_the_capacitance_raises_the_resonance_by_root_two():
    low = resonance(read_impedance(parallel_rlc(250.0, 100e-12, 70e-15)))["f0_ghz"]
    high = resonance(read_impedance(parallel_rlc(250.0, 100e-12, 35e-15)))["f0_ghz"]
    assert high / low == pytest.approx(math.sqrt(2), rel=1e-4, abs=0)


def test_ngspice_sweep_of_a_known_tank(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "rlc_tank.sp"
    shutil.copy(CASES / "rlc_tank.sp", deck)
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    figures = resonance(read_impedance((tmp_path / "tank.dat").read_text()))
    f0, q = hand(250.0, 100e-12, 70e-15)
    assert figures["f0_ghz"] == pytest.approx(f0, rel=1e-4, abs=0)
    assert figures["q"] == pytest.approx(q, rel=5e-3, abs=0)


# LIMITS OF THE SWEEP
def test_a_sweep_that_ends_inside_the_bandwidth_fails():
    # Q = 2.5 puts the upper half-power frequency near 75 GHz, past this sweep's end
    text = parallel_rlc(94.5, 100e-12, 70e-15, start=40e9, stop=72e9, points=321)
    with pytest.raises(MeasureError, match="half-power"):
        resonance(read_impedance(text))


def test_a_sweep_that_just_holds_the_bandwidth_passes():
    text = parallel_rlc(94.5, 100e-12, 70e-15, start=40e9, stop=90e9, points=501)
    assert resonance(read_impedance(text))["q"] == pytest.approx(
        hand(94.5, 100e-12, 70e-15)[1], rel=1e-2, abs=0)


def test_a_sweep_without_the_resonance_fails():
    text = parallel_rlc(250.0, 100e-12, 70e-15, start=70e9, stop=110e9, points=101)
    with pytest.raises(MeasureError, match="0 resonances"):
        resonance(read_impedance(text))


def test_two_resonances_fail():
    first = parallel_rlc(250.0, 100e-12, 70e-15, start=30e9, stop=70e9, points=401)
    second = parallel_rlc(250.0, 100e-12, 35e-15, start=70.1e9, stop=110e9, points=400)
    with pytest.raises(MeasureError, match="2 resonances"):
        resonance(read_impedance(first + second))


def test_a_lossless_tank_fails():
    rows = [(50e9, 0.0, 10.0), (60e9, 0.0, -10.0), (70e9, 0.0, -20.0)]
    with pytest.raises(MeasureError, match="no loss"):
        resonance(rows)


# GARBLED INPUT
@pytest.mark.parametrize("text, message", [
    ("", "too few"),
    ("6e10 1 2\n6.1e10 1\n6.2e10 1 2\n", "fields"),
    ("6e10 1 2\n6.1e10 x 2\n6.2e10 1 2\n", "not a number"),
    ("6e10 1 2\n6.1e10 nan 2\n6.2e10 1 2\n", "not finite"),
    ("6e10 1 2\n5e10 1 2\n7e10 1 2\n", "do not rise"),
])
def test_garbled_data_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        read_impedance(text)


def test_missing_file_fails(tmp_path, capsys):
    from fuslc.measure.tank import main
    assert main([str(tmp_path / "tank.dat")]) == 1
    assert "was not written" in capsys.readouterr().err


# THE BENCH'S THREE COPIES
def three_copies(*capacitances):
    """One data file with a 250 Ohm, 100 pH tank of each capacitance, as the bench writes it."""
    rows = [parallel_rlc(250.0, 100e-12, c).splitlines() for c in capacitances]
    return "\n".join(" ".join([first] + [field for copy in others for field in copy.split()[1:]])
                     for first, *others in zip(*rows)) + "\n"


def test_report_names_the_figures_of_each_copy():
    figures = report(three_copies(70e-15, 35e-15, 140e-15))
    assert figures["f0_ghz"] == pytest.approx(hand(250.0, 100e-12, 70e-15)[0], rel=1e-4, abs=0)
    assert figures["open_f0_ghz"] == pytest.approx(hand(250.0, 100e-12, 35e-15)[0], rel=1e-4, abs=0)
    assert figures["cm_f0_ghz"] == pytest.approx(hand(250.0, 100e-12, 140e-15)[0], rel=1e-4, abs=0)


def test_report_names_the_copy_without_a_resonance():
    with pytest.raises(MeasureError, match="zcm: 0 resonances"):
        report(three_copies(70e-15, 70e-15, 7e-15))


def test_report_refuses_a_missing_copy():
    with pytest.raises(MeasureError, match="expected 7"):
        report(parallel_rlc(250.0, 100e-12, 70e-15))


def test_figures_print_as_computed(printed):
    text = three_copies(70e-15, 35e-15, 140e-15)
    printed(main, text, report(text))
