import re
from pathlib import Path

import pytest

from fuslc import CurrentMirror, ParameterError
from fuslc.cells import TailServo, tail_servo
from fuslc.library import PRIMITIVES, TAIL_SERVO

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "mirror.sp"
XSCHEM = ROOT / "xschem"
ARRAY = dict(device="sg13_lv_nmos", w=10.0, l=0.5, fingers=2, ratios=(60, 60, 4), per_row=42,
             straps=True, diode=False)
# The loop bench's injection points, each between a port's net and the part that reads it
INJECTED = {("xfollower", "B1"): "xb", ("xpair", "G2"): "db"}


def test_qvco_servo_name_and_ports():
    assert TAIL_SERVO.name == "servo_mirror_lvn_w10_l05_f2_r60x60x4_id_d1_p42_s_o"
    assert [port.name for port in TAIL_SERVO.ports()] == ["IBIAS", "OUT1", "OUT2", "VCC", "VSS"]
    assert TAIL_SERVO in PRIMITIVES
    assert all(child in PRIMITIVES for child in TAIL_SERVO.children())


@pytest.mark.parametrize("change, says", [
    ({"device": "sg13_hv_nmos", "l": 0.5}, "sg13_lv_nmos"),
    ({"diode": True}, "diode=False"),
    ({"ratios": (60, 60)}, "2 outputs"),
    ({"ratios": (60, 60, 4, 1)}, "4 outputs"),
    ({"ratios": (60, 60, 8), "per_row": 43}, "4 pull-down units on OUT3, not 8"),
    ({"ratios": (60, 60, 3)}, "4 pull-down units on OUT3, not 3"),
    ({"straps": False, "per_row": 63}, "straps"),
])
def test_refuses_an_array_it_cannot_wire(change, says, tmp_path):
    with pytest.raises(ParameterError, match=says):
        TailServo(CurrentMirror(**{**ARRAY, **change})).build(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_refuses_a_wrong_kit_and_a_wrong_part(tmp_path):
    with pytest.raises(ParameterError, match="nokit"):
        TailServo(kit="nokit").build(tmp_path)
    with pytest.raises(ParameterError, match="CurrentMirror"):
        TailServo(tail_servo.PAIR)
    assert list(tmp_path.iterdir()) == []


def test_the_smallest_array_is_a_sign_off_cell():
    names = {cell.name for cell in PRIMITIVES if isinstance(cell, TailServo)}
    assert names == {TAIL_SERVO.name, "servo_mirror_lvn_w5p3_l013_f2_r1x1x4_id_d0_p7_s_o"}
    with pytest.raises(ParameterError, match="straps"):
        CurrentMirror(**{**ARRAY, "w": 5.29, "l": 0.13, "ratios": (1, 1, 4), "dummies": 0,
                         "per_row": 7})


def test_schematic_places_every_part_on_its_nets():
    devices = {device.name: device for device in TAIL_SERVO.schematic().devices}
    assert list(devices) == [name for name, _, _ in tail_servo.WIRING]
    assert devices["xarray"].nets == {"IN": "g", "OUT1": "OUT1", "OUT2": "OUT2", "OUT3": "g",
                                      "REF": "d", "S": "VSS", "B": "VSS"}
    assert devices["xfollower"].nets["B1"] == "IBIAS" and devices["xfollower"].nets["B2"] == "g"
    assert devices["xpair"].nets["B"] == "VCC"


def loop_bench_parts():
    """Part name to (cell, port to net) of the bench's servo built of parts."""
    found = re.search(r"^\.subckt tail_servo_loop (.*?)$(.*?)^\.ends$", BENCH.read_text(),
                      re.M | re.S)
    assert found, "no tail_servo_loop in the bench"
    parts = {}
    for line in found[2].splitlines():
        if line.startswith("X"):
            fields = line.split()
            parts[fields[0].lower()] = (fields[-1], fields[1:-1])
    return parts


def test_loop_bench_wires_the_servo_as_the_cell_does():
    # Every part, port and net of the cell's schematic, with the two injection points put back
    parts = loop_bench_parts()
    assert set(parts) == {name for name, _, _ in tail_servo.WIRING}
    for name, cell, nets in TAIL_SERVO.parts():
        bench_cell, bench_nets = parts[name]
        assert bench_cell == cell.name
        ports = [port.name for port in cell.ports()]
        wired = dict(zip(ports, bench_nets))
        for port, net in nets.items():
            assert wired[port] == INJECTED.get((name, port), net), (name, port)


@pytest.mark.parametrize("suffix", ["sym", "sch"])
def test_committed_views_equal_the_generated_ones(suffix):
    text = TAIL_SERVO.symbol() if suffix == "sym" else TAIL_SERVO.schematic().text()
    assert (XSCHEM / f"{TAIL_SERVO.name}.{suffix}").read_text() == text
