import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fuslc import library
from fuslc.kit import pdk_root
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
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.M))
    keys = ["error_pct", "reference_v"] + probes
    missing = [key for key in keys if key not in values]
    assert result.returncode == 0 and not missing, f"{missing}: {result.stdout}{result.stderr}"
    return [float(values[key]) for key in keys]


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
