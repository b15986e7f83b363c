# pytest.approx without its default absolute tolerance of 1e-12
import pytest

_approx = pytest.approx


def relative_approx(expected, rel=None, abs=None, nan_ok=False):
    """Most figures here are seconds, farads or amperes well under 1e-12, which the default absolute
    tolerance would accept whatever their value. A comparison is therefore relative (1e-6 unless
    given) and takes an absolute tolerance only where the test gives one."""
    if abs is None:
        abs = 0.0
        rel = 1e-6 if rel is None else rel
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = relative_approx
