import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"

# Keyword of each call, and the positional index at which it may be given instead
ABSOLUTE = {"approx": ("abs", 2), "allclose": ("atol", 3), "isclose": ("atol", 3)}


def called(node):
    function = node.func
    if isinstance(function, ast.Attribute):
        return function.attr
    return function.id if isinstance(function, ast.Name) else None


def faults(path):
    """(line, fault) of each comparison that keeps a default absolute tolerance, and each
    xfail that is not strict or does not name the exception of its miss."""
    tree = ast.parse(path.read_text(), filename=str(path))
    found = []
    for node in ast.walk(tree):
        if not isinstance(node, ast.Call):
            continue
        name = called(node)
        keywords = {keyword.arg: keyword.value for keyword in node.keywords}
        if name not in ABSOLUTE and name != "xfail":
            continue
        if None in keywords:
            found.append((node.lineno, f"{name} with ** keywords"))
        elif name in ABSOLUTE:
            keyword, index = ABSOLUTE[name]
            if keyword not in keywords and len(node.args) <= index:
                found.append((node.lineno, f"{name} without {keyword}"))
        elif name == "xfail":
            strict = keywords.get("strict")
            if not (isinstance(strict, ast.Constant) and strict.value is True):
                found.append((node.lineno, "xfail not strict"))
            elif "raises" not in keywords:
                found.append((node.lineno, "xfail without raises"))
    return sorted(found)


def marked(path):
    return sorted((number, match[1]) for number, line in enumerate(path.read_text().splitlines(), 1)
                  if (match := re.search(r"# fault: (.+)$", line)))


def sources():
    files = sorted([*(ROOT / "tests").rglob("*.py"), *(ROOT / "fuslc").rglob("*.py")])
    return [path for path in files if path.parent != CASES or path.name != "tolerance_faults.py"]


def test_every_marked_case_is_found_and_no_other():
    case = CASES / "tolerance_faults.py"
    assert len(marked(case)) == 9
    assert faults(case) == marked(case)


def test_no_test_or_product_file_keeps_a_default_tolerance():
    files = sources()
    assert len([path for path in files if path.name.startswith("test_")]) >= 20
    assert {str(path.relative_to(ROOT)): faults(path) for path in files if faults(path)} == {}


def test_keywords_passed_by_mapping_cannot_be_read(tmp_path):
    case = tmp_path / "case.py"
    case.write_text("import pytest\nassert 1 == pytest.approx(1, **{'abs': 0})\n")
    assert faults(case) == [(2, "approx with ** keywords")]


def test_garbled_file_fails(tmp_path):
    case = tmp_path / "case.py"
    case.write_text("assert 1 == pytest.approx(1, abs=0\n")
    with pytest.raises(SyntaxError):
        faults(case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        faults(tmp_path / "case.py")
