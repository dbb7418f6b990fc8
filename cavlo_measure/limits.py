import numpy as np

from .errors import MeasureError


def worst(values, bound):
    if bound not in ("min", "max"):
        raise MeasureError(f"bound {bound!r} is neither 'min' nor 'max'")
    try:
        values = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"values are not numbers: {error}") from None
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return float(values.min() if bound == "min" else values.max())
