import numpy as np
import pytest

from pllsim import loop
from pllsim.measure import MeasureError


def test_errors_pair_each_reference_with_its_own_fb_edge():
    ref = np.arange(5) * loop.PERIOD
    late = ref + 3e-12
    assert loop.pair_errors(ref, late) == pytest.approx(np.full(5, 3e-12))
    early = ref - 7e-12
    assert loop.pair_errors(ref, early) == pytest.approx(np.full(5, -7e-12))


def test_a_lost_edge_fails():
    ref = np.arange(5) * loop.PERIOD
    with pytest.raises(MeasureError):
        loop.pair_errors(ref, ref[:1] + 0.6 * loop.PERIOD)
    with pytest.raises(MeasureError):
        loop.pair_errors(ref, [])


def test_remainder_of_an_exponential_tail():
    tau = 300e-9
    cycles = np.arange(400)
    errors = 1.5e-12 + 8e-12 * np.exp(-cycles * loop.PERIOD / tau)
    last, remainder = loop.settled_remainder(errors, tau)
    still = 8e-12 * np.exp(-(cycles[-1] - 4.5) * loop.PERIOD / tau)
    assert last == pytest.approx(errors[-10:].mean())
    assert remainder == pytest.approx(still, rel=0.08)
    # the same movement with twice the time constant leaves about twice the tail
    assert loop.settled_remainder(errors, 2 * tau)[1] == pytest.approx(2 * remainder, rel=0.08)


def test_remainder_needs_two_windows():
    with pytest.raises(MeasureError):
        loop.settled_remainder(np.zeros(15), 300e-9)


def test_pwl_clock_edges_sit_at_their_half_swing_point():
    text = loop.pwl_clock([1e-9], 2e-9, rise=20e-12)
    times = [float(word) for word in text.split()[0::2]]
    assert times == pytest.approx([0.0, 0.99e-9, 1.01e-9, 2.99e-9, 3.01e-9])


def test_bits_are_most_significant_first():
    assert loop.bits(0b100110, 6) == [1, 0, 0, 1, 1, 0]
    assert loop.bits(2, 2) == [1, 0]


def step_case(sign=1.0, falling=True):
    cycles = np.arange(31)
    response = np.where(cycles >= loop.STEP_CYCLE, sign * loop.STEP * (0.8 ** (cycles - loop.STEP_CYCLE) if falling else 1.0), 0.0)
    vint = np.where(cycles > loop.STEP_CYCLE, sign * 1e-4 * (cycles - loop.STEP_CYCLE), 0.0)
    vprop = np.where(cycles >= loop.STEP_CYCLE, sign * 5e-3, 0.0)
    return response, vint, vprop


def test_correction_of_the_right_sign_is_recognised():
    assert loop.correction_right(*step_case())


def test_a_swapped_sign_or_no_correction_fails():
    assert not loop.correction_right(*step_case(sign=-1.0))
    assert not loop.correction_right(*step_case(falling=False))
    response, vint, vprop = step_case()
    assert not loop.correction_right(response, -vint, vprop)
    assert not loop.correction_right(response, vint, -vprop)
