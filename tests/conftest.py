import os
import re

import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture
def tiny_varactor():
    from fuslc import VaractorArray
    return VaractorArray(w=2.0, l=0.13, fingers=1, dummies=1, per_row=16)


@pytest.fixture
def printed(tmp_path, capsys):
    """Run a measure module's main on its data files (one text, or a tuple of texts) and hold
    each printed figure, read back, to the figure that its report computes, within 1e-6 of it."""
    def check(main, texts, expected):
        paths = []
        for index, text in enumerate((texts,) if isinstance(texts, str) else texts):
            paths.append(tmp_path / f"bench{index + 1}.dat")
            paths[-1].write_text(text)
        assert main([str(path) for path in paths]) == 0
        figures = {}
        for line in capsys.readouterr().out.splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line)
            assert match, f"unparsed line: {line!r}"
            figures[match[1]] = float(match[2])
        assert list(figures) == list(expected)
        for name, value in expected.items():
            assert figures[name] == pytest.approx(value, rel=1e-6, abs=0), name
    return check
