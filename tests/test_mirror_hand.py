import os
import re
import subprocess
from pathlib import Path

import pytest

from fuslc import CurrentMirror
from fuslc.kit import pdk_root
from fuslc.library import PRIMITIVES

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "mirror.sp"
TAIL_VOLTAGE = 0.25
IBIAS = 100e-6
OSDI = ("psp103.osdi", "psp103_nqs.osdi")


def qvco_tail():
    for cell in PRIMITIVES:
        if isinstance(cell, CurrentMirror) and cell.ratios == (60, 60):
            return cell
    raise AssertionError("no QVCO tail mirror in the sign-off cells")


def test_bench_runs_the_qvco_tail_of_the_library():
    assert re.search(rf"^Xtail .* {qvco_tail().name}$", BENCH.read_text(), re.M)


def operating_point(cell, process, temp, folder):
    """One input unit at IBIAS and one output unit at the tail voltage, with the kit's models."""
    models = pdk_root() / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text("".join(f"osdi '{models / 'osdi' / name}'\n"
                                               for name in OSDI))
    unit = (f"{cell.device} w={cell.fingers * cell.w:g}u l={cell.l:g}u ng={cell.fingers}")
    probe = f"@n.x{{}}.n{cell.device}"
    deck = folder / "hand.sp"
    deck.write_text(f"""* one unit of the QVCO tail mirror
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
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.M))
    keys = ["v(in)", "iout", f"{probe.format('in')}[gds]", f"{probe.format('out')}[gds]",
            f"{probe.format('in')}[ids]"]
    missing = [key for key in keys if key not in values]
    assert result.returncode == 0 and not missing, f"{missing}: {result.stdout}{result.stderr}"
    return [float(values[key]) for key in keys]


@pytest.mark.parametrize("process, temp", [("tt", 27), ("ss", -40)])
def test_ratio_error_follows_the_output_conductance(process, temp, tmp_path):
    # The output sits lower than the diode's VGS, so it carries less current by gds times the
    # difference. gds is taken as the mean of the input's and the output's.
    vgs, iout, gds_in, gds_out, ids = operating_point(qvco_tail(), process, temp, tmp_path)
    simulated = 100 * (iout / IBIAS - 1)
    by_hand = 100 * (TAIL_VOLTAGE - vgs) * (gds_in + gds_out) / 2 / ids
    assert ids == pytest.approx(IBIAS, rel=1e-3, abs=0)
    assert simulated < 0 and by_hand < 0
    assert simulated == pytest.approx(by_hand, rel=0.1, abs=0)
