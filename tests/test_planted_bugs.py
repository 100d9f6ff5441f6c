import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
BUGS = sorted((Path(__file__).parent / "faults" / "unit").glob("*.patch"))
COPIED = ("fuslc", "tests", "models", "benches", "pyproject.toml")


def caught_by(patch):
    nodes = re.findall(r"^# Caught by: (\S+)$", patch.read_text(), re.M)
    assert nodes, f"{patch.name} names no test that catches it"
    return nodes


def project_copy(folder):
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name,
                            ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
        else:
            shutil.copy(source, folder / name)
    return folder


def run(folder, *args):
    env = dict(os.environ, PYTHONPATH=str(folder), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, *args], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=900, stdin=subprocess.DEVNULL)


def run_tests(folder, nodes):
    result = run(folder, "-m", "pytest", "-q", "-p", "no:cacheprovider", *nodes)
    return result.returncode, result.stdout[-3000:] + result.stderr[-2000:]


@pytest.fixture(scope="module")
def pristine(tmp_path_factory):
    folder = project_copy(tmp_path_factory.mktemp("pristine"))
    found = run(folder, "-c", "import fuslc; print(fuslc.__file__)").stdout.strip()
    assert Path(found).parent == folder / "fuslc", f"the copy imports fuslc from {found}"
    return folder


def test_every_planted_bug_is_listed():
    assert [patch.stem for patch in BUGS] == [
        "drawn_rfmode_kept", "emitter_window_without_net", "printed_three_digits",
        "range_corner_diameter", "res_right_kohm_scale"]


def test_catching_tests_pass_without_the_bugs(pristine):
    code, output = run_tests(pristine, sorted({node for bug in BUGS for node in caught_by(bug)}))
    assert code == 0, output


@pytest.mark.parametrize("bug", BUGS, ids=[bug.stem for bug in BUGS])
def test_planted_bug_fails_its_tests(bug, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    folder = project_copy(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i",
                              str(bug)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    for node in caught_by(bug):
        code, output = run_tests(folder, [node])
        assert code == 1, f"{node} with {bug.name}:\n{output}"
