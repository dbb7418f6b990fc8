import numpy as np
import pytest

from cavlo_measure import MeasureError, balance_swing


def test_balance_of_a_straight_detector():
    # An error of 0.4 (A - 0.5) crosses zero at exactly 0.5 V
    swings = [0.35, 0.45, 0.55, 0.65]
    errors = [0.4 * (s - 0.5) for s in swings]
    assert balance_swing(swings, errors) == pytest.approx(0.5, abs=1e-12)


def test_balance_uses_the_bracketing_runs():
    # A kinked detector: only the two runs around zero decide the answer
    assert balance_swing([0.3, 0.4, 0.6], [-0.2, -0.01, 0.03]) == pytest.approx(0.45)


@pytest.mark.parametrize("swings, errors", [
    ([0.55, 0.45], [0.01, -0.01]),            # swings out of order
    ([0.45, 0.55], [0.01, -0.01]),            # error falling with the swing, a swapped sign
    ([0.45, 0.55], [0.01, 0.02]),             # never crosses zero
    ([0.45, 0.55], [-0.01, np.nan]),          # garbled value
    ([0.45], [0.0]),                          # one run only
    ([0.45, 0.55, 0.65], [-0.01, 0.01]),      # lengths differ
])
def test_bad_runs_fail(swings, errors):
    with pytest.raises(MeasureError):
        balance_swing(swings, errors)
