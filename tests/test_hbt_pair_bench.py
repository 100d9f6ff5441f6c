import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).parent.parent / "benches" / "hbt_pair.sp"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BOLTZMANN_OVER_Q = 8.617333e-5


def kit_deck(text, rf_devices, dc_devices, extra=""):
    """The bench with its two pair cells swapped for kit devices, and the kit's HBT models."""
    lines = []
    for line in text.splitlines():
        if line.startswith("Xrf "):
            lines += rf_devices
        elif line.startswith("Xdc "):
            lines += dc_devices
        elif line.strip() == ".control":
            lines += [f".lib {MODELS / 'models' / 'cornerHBT.lib'} hbt_typ", ".temp 27",
                      ".param vdd=2.0", line, extra]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "bench.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300, stdin=subprocess.DEVNULL)


def run(deck, folder):
    result = ngspice(deck, folder)
    values = {}
    for name, number in re.findall(r"^(\S+)\s*=\s*(\S+)", result.stdout, re.M):
        try:
            values[name] = float(number)
        except ValueError:
            continue
    if result.returncode != 0 or "ft_ghz" not in values or "offset_mv" not in values:
        pytest.fail(f"ngspice: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return values


PAIR_RF = ["Xrf1 crf1 brf1 erf 0 npn13G2 Nx=2", "Xrf2 crf2 brf2 erf 0 npn13G2 Nx=2"]


def test_offset_of_a_two_to_one_area_pair_by_hand(tmp_path):
    # Side 1 has twice the emitter of side 2 and the model's IS is linear in Nx, so the pair
    # balances at NF VT ln 2 less drive on side 1 (NF = 1.018 in the kit's npn13G2 card).
    deck = kit_deck(BENCH.read_text(), PAIR_RF,
                    ["Xdc1 cdc1 bdc1 edc 0 npn13G2 Nx=2", "Xdc2 cdc2 bdc2 edc 0 npn13G2 Nx=1"])
    values = run(deck, tmp_path)
    expected = -1000 * 1.018 * BOLTZMANN_OVER_Q * 300.15 * math.log(2)
    assert values["offset_mv"] == pytest.approx(expected, abs=0.3)


def test_ft_against_the_operating_point(tmp_path):
    probe = "op\nprint " + " ".join(f"@q.xrf1.qnpn13g2[{name}]"
                                     for name in ("gm", "cbe", "cbc", "cbep", "cbcp"))
    deck = kit_deck(BENCH.read_text(), PAIR_RF,
                    ["Xdc1 cdc1 bdc1 edc 0 npn13G2 Nx=1", "Xdc2 cdc2 bdc2 edc 0 npn13G2 Nx=1"],
                    probe)
    values = run(deck, tmp_path)
    op = {name: values[f"@q.xrf1.qnpn13g2[{name}]"] for name in ("gm", "cbe", "cbc", "cbep", "cbcp")}
    hand = op["gm"] / (2 * math.pi * (op["cbe"] + op["cbc"] + op["cbep"] + op["cbcp"])) / 1e9

    # gm / (2 pi C) leaves out the emitter and collector resistances and the excess phase, so it
    # reads about 40 % high at this bias. A bench off by a factor of 2 either way falls outside.
    assert 1.0 < hand / values["ft_ghz"] < 2.0
    assert values["offset_mv"] == pytest.approx(0.0, abs=0.05)


def test_offset_beyond_the_sweep_gives_no_figure(tmp_path):
    # Ten emitters against one need about 60 mV, beyond the bench's 20 mV sweep.
    deck = kit_deck(BENCH.read_text(), PAIR_RF,
                    ["Xdc1 cdc1 bdc1 edc 0 npn13G2 Nx=10", "Xdc2 cdc2 bdc2 edc 0 npn13G2 Nx=1"])
    result = ngspice(deck, tmp_path)
    printed = re.findall(r"^offset_mv\s*=\s*(\S+)", result.stdout, re.M)
    assert not any(re.fullmatch(r"[-+0-9.eE]+", value) for value in printed)
    assert "failed" in (result.stdout + result.stderr).lower()


def test_printed_figures_read_back(tmp_path):
    # Each of the bench's print lines, then the same vector again at 12 digits
    deck = kit_deck(BENCH.read_text(), PAIR_RF,
                    ["Xdc1 cdc1 bdc1 edc 0 npn13G2 Nx=1", "Xdc2 cdc2 bdc2 edc 0 npn13G2 Nx=1"])
    names = ("ft_ghz", "offset_mv", "ic_dc_ua")
    for name in names:
        deck = deck.replace(f"\nprint {name}\n",
                            f"\nprint {name}\nset numdgt=12\nprint {name}\nunset numdgt\n")
    result = ngspice(deck, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)$", result.stdout, re.M)
        assert len(found) == 2, f"{name}: {found}"
        bench, full = (float(value) for value in found)
        assert bench == pytest.approx(full, rel=1e-6, abs=0), name
        assert full != 0
