import os

import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture
def tiny_varactor():
    from fuslc import VaractorArray
    return VaractorArray(w=2.0, l=0.13, fingers=1, dummies=1, per_row=16)
