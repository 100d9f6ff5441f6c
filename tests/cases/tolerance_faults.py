# Test input for tests/test_suite_rules.py: each line marked `fault:` must be found, and no
# other. It is never collected, since its name does not start with test_.
import numpy
import pytest

value = 6.88e-17

assert value == pytest.approx(6.88e-17, rel=0.01)                  # fault: approx without abs
assert value == pytest.approx(6.88e-17)                            # fault: approx without abs
assert value == pytest.approx(6.88e-17, rel=0.01, abs=0)
assert value == pytest.approx(6.88e-17, 0.01, 0)
assert value == pytest.approx(6.88, abs=1e-6)
assert numpy.allclose([value], [6.88e-17])                          # fault: allclose without atol
assert numpy.isclose(value, 6.88e-17, rtol=1e-3)                    # fault: isclose without atol
assert numpy.isclose(value, 6.88e-17, rtol=1e-3, atol=0)
assert numpy.allclose([value], [6.88e-17], 1e-3, 0)


@pytest.mark.xfail(strict=True)                                     # fault: xfail without raises
def miss_without_raises():
    assert False


@pytest.mark.xfail(raises=AssertionError)                           # fault: xfail not strict
def miss_not_strict():
    assert False


@pytest.mark.xfail(strict=False, raises=AssertionError)             # fault: xfail not strict
def miss_strict_false():
    assert False


@pytest.mark.xfail(strict=True, raises=AssertionError)
def listed_miss():
    assert False


CASES = [pytest.param(1, marks=pytest.mark.xfail(strict=True))]    # fault: xfail without raises


def imperative():
    pytest.xfail("left")                                            # fault: xfail not strict
