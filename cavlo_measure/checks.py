import numpy as np

from .errors import MeasureError


def axis_and_columns(axis, columns, name, min_points, dtype=float):
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or axis.size < min_points:
        raise MeasureError(f"{name} must be a vector of at least {min_points} points")
    if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{name} must be finite and strictly increasing")
    checked = []
    for column in columns:
        column = np.asarray(column, dtype=dtype)
        if column.shape != axis.shape:
            raise MeasureError(f"data of shape {column.shape} against {name} of shape {axis.shape}")
        if not np.all(np.isfinite(column)):
            raise MeasureError(f"data against {name} holds a non-finite value")
        checked.append(column)
    return axis, checked
