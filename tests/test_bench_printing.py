import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).parents[1] / "benches"


def echoed_vectors(text):
    """Lines of a deck that print a vector's value through echo, which rounds it to six
    significant digits; `print` gives seven."""
    return [line for line in text.splitlines() if re.match(r"\s*echo\b.*\$&", line, re.I)]


def test_no_bench_echoes_a_figure():
    decks = sorted(BENCHES.glob("*.sp"))
    assert len(decks) >= 6
    assert {deck.name: echoed_vectors(deck.read_text()) for deck in decks} == \
        {deck.name: [] for deck in decks}


@pytest.mark.parametrize("line, echoed", [
    ('echo "ft_ghz = $&ft_ghz"', True),
    ('  ECHO $&x', True),
    ("print ft_ghz", False),
    ('echo "done"', False),
])
def test_echoed_vector_lines(line, echoed):
    assert bool(echoed_vectors(f"* deck\n{line}\n")) == echoed


def test_print_keeps_a_figure_within_1e6_and_echo_does_not(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "deck.sp").write_text("* printed digits\n.control\nlet x = 123.456789\n"
                                      "print x\necho \"y = $&x\"\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60, stdin=subprocess.DEVNULL)
    values = dict(re.findall(r"^([xy]) = (\S+)$", result.stdout, re.M))
    assert set(values) == {"x", "y"}, result.stdout + result.stderr
    assert float(values["x"]) == pytest.approx(123.456789, rel=1e-6, abs=0)
    assert float(values["y"]) != pytest.approx(123.456789, rel=1e-6, abs=0)
