import numpy as np

from .errors import MeasureError


def balance_swing(swings, errors):
    """Swing at which the detector's error crosses zero, by linear interpolation between the two runs that bracket it."""
    swings = np.asarray(swings, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if swings.ndim != 1 or swings.size < 2 or swings.shape != errors.shape:
        raise MeasureError("balance needs at least two swings, each with one error")
    if not (np.all(np.isfinite(swings)) and np.all(np.isfinite(errors))):
        raise MeasureError("swings and errors must be finite")
    if np.any(np.diff(swings) <= 0):
        raise MeasureError("swings must rise strictly")
    if np.any(np.diff(errors) <= 0):
        raise MeasureError("the detector error does not rise with the swing")
    if not errors[0] < 0 < errors[-1]:
        raise MeasureError(f"the error stays on one side of zero ({errors[0]:g} to {errors[-1]:g} V)")
    return float(np.interp(0.0, errors, swings))
