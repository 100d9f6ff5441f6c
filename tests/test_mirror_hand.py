import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fuslc import CurrentMirror, library
from fuslc.kit import pdk_root
from fuslc.library import PRIMITIVES
from fuslc.schematic import netlist

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "mirror.sp"
XSCHEM = ROOT / "xschem"
IBIAS = 100e-6
TAIL_VOLTAGE = 0.25
SERVO = library.TAIL_SERVO
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

REFERENCE = "@n.xtail.xarray.xmin.nsg13_lv_nmos"
OUTPUT = "@n.xtail.xarray.xmout1_1.nsg13_lv_nmos"


def printed_values(deck, keys):
    """Run a deck in its own folder and read back the values that it printed under keys."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                            text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.M))
    missing = [key for key in keys if key not in values]
    assert result.returncode == 0 and not missing, f"{missing}: {result.stdout}{result.stderr}"
    return [float(values[key]) for key in keys]


def operating_point(folder):
    """The bench's servo at tt with its outputs at 0.25 V, from the committed schematics."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = pdk_root() / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text("".join(f"osdi '{models / 'osdi' / name}'\n"
                                               for name in OSDI))
    servo = netlist(XSCHEM / f"{SERVO.name}.sch", folder, search_path=[XSCHEM])
    libraries = "".join(f".lib {models / 'models' / name} {section}\n" for name, section in (
        ("cornerMOSlv.lib", "mos_tt"), ("cornerHBT.lib", "hbt_typ"),
        ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")))
    probes = [f"{REFERENCE}[gds]", f"{OUTPUT}[gds]", f"{REFERENCE}[ids]"]
    deck = folder / "hand.sp"
    deck.write_text(f"""* servo mirror at its operating point
{libraries}.temp 27
.include {servo}
Xtail ibias tout1 tout2 vcc 0 {SERVO.name}
Vcc vcc 0 dc 2.0
Ibias vcc ibias dc {IBIAS}
Vtout1 tout1 0 dc {TAIL_VOLTAGE}
Vtout2 tout2 0 dc {TAIL_VOLTAGE}
.control
op
let error_pct = 100 * (-i(vtout1) / (60 * {IBIAS}) - 1)
let reference_v = v(xtail.d)
print error_pct reference_v {' '.join(probes)}
quit
.endc
.end
""")
    return printed_values(deck, ["error_pct", "reference_v"] + probes)


def test_servo_error_by_hand(tmp_path):
    # The reference unit carries IBIAS less the follower's base current, and an output unit
    # carries the reference's current plus gds times the drain voltage that the servo leaves
    # between them.
    error, reference, gds_reference, gds_output, ids = operating_point(tmp_path)
    base = IBIAS - ids
    by_hand = 100 * ((TAIL_VOLTAGE - reference) * (gds_reference + gds_output) / 2 / ids
                     - base / IBIAS)
    assert 0 < base < 0.02 * IBIAS and TAIL_VOLTAGE > reference
    assert error == pytest.approx(by_hand, rel=1 / 3, abs=0)


# FIRST CUT
# The plain mirror of 80/1 units that the servo replaced, still a sign-off cell


def first_cut_tail():
    for cell in PRIMITIVES:
        if (isinstance(cell, CurrentMirror) and cell.ratios == (60, 60) and cell.l == 1.0
                and cell.straps):
            return cell
    raise AssertionError("no first-cut tail mirror in the sign-off cells")


def unit_operating_point(cell, process, temp, folder):
    """One input unit at IBIAS and one output unit at the tail voltage, with the kit's models."""
    models = pdk_root() / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text("".join(f"osdi '{models / 'osdi' / name}'\n"
                                               for name in OSDI))
    unit = (f"{cell.device} w={cell.fingers * cell.w:g}u l={cell.l:g}u ng={cell.fingers}")
    probe = f"@n.x{{}}.n{cell.device}"
    deck = folder / "hand.sp"
    deck.write_text(f"""* one unit of the first-cut tail mirror
.lib {models / 'models' / 'cornerMOSlv.lib'} mos_{process}
.temp {temp}
Iin 0 in {IBIAS}
Xin in in 0 0 {unit}
Xout out in 0 0 {unit}
Vout out 0 {TAIL_VOLTAGE}
.control
op
let iout = -i(vout)
print v(in) iout {probe.format('in')}[gds] {probe.format('out')}[gds] {probe.format('in')}[ids]
quit
.endc
.end
""")
    return printed_values(deck, ["v(in)", "iout", f"{probe.format('in')}[gds]",
                                 f"{probe.format('out')}[gds]", f"{probe.format('in')}[ids]"])


@pytest.mark.parametrize("process, temp", [("tt", 27), ("ss", -40)])
def test_first_cut_error_follows_the_output_conductance(process, temp, tmp_path):
    # The first cut's plain mirror: the output sits lower than the diode's VGS, so it carries
    # less current by gds times the difference. gds is the mean of the input's and the output's.
    vgs, iout, gds_in, gds_out, ids = unit_operating_point(first_cut_tail(), process, temp,
                                                          tmp_path)
    simulated = 100 * (iout / IBIAS - 1)
    by_hand = 100 * (TAIL_VOLTAGE - vgs) * (gds_in + gds_out) / 2 / ids
    assert ids == pytest.approx(IBIAS, rel=1e-3, abs=0)
    assert simulated < 0 and by_hand < 0
    assert simulated == pytest.approx(by_hand, rel=0.1, abs=0)
