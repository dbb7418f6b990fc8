import numpy as np

from .checks import axis_and_columns
from .errors import MeasureError


# INPUT CHECKS

def _signals(t, *waves):
    return axis_and_columns(t, waves, "time", 3)


def _window(t, start, stop):
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if start >= stop:
        raise MeasureError(f"window start {start:g} s is not before its stop {stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    window = slice(np.searchsorted(t, start, "left"), np.searchsorted(t, stop, "right"))
    if window.stop - window.start < 3:
        raise MeasureError(f"fewer than 3 samples from {start:g} to {stop:g} s")
    return window


# HELPERS

def _mean(t, x):
    return np.trapezoid(x, t) / (t[-1] - t[0])


def _rms(t, x):
    return np.sqrt(_mean(t, (x - _mean(t, x)) ** 2))


def _ripple(values):
    return float(100 * (values.max() - values.min()) / values.mean())


def _rising(t, x):
    index = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))
    times = t[index] - x[index] * (t[index + 1] - t[index]) / (x[index + 1] - x[index])
    return index, times


def _peak(t, x, j):
    # Fit a parabola through the sample maximum and its neighbours, because a 10 ps step reads a 2.4 GHz peak 0.3% low.
    if j == 0 or j == x.size - 1 or x[j] < x[j - 1] or x[j] < x[j + 1]:
        return x[j]
    before, after = t[j - 1] - t[j], t[j + 1] - t[j]
    rise_before, rise_after = x[j - 1] - x[j], x[j + 1] - x[j]
    denominator = before * after * (after - before)
    curvature = (before * rise_after - after * rise_before) / denominator
    slope = (rise_before * after**2 - rise_after * before**2) / denominator
    if curvature >= 0:
        return x[j]
    return x[j] - slope**2 / (4 * curvature)


def _cycles(t, vd, level):
    x = vd - level
    index, crossings = _rising(t, x)
    values = np.empty(max(index.size - 1, 0))
    for k in range(values.size):
        first, last = index[k] + 1, index[k + 1] + 1
        high = _peak(t, x, first + np.argmax(x[first:last]))
        low = -_peak(t, -x, first + np.argmin(x[first:last]))
        values[k] = (high - low) / 2
    return crossings, values


def _settled(t, vd, start, stop, min_cycles):
    window = _window(t, start, stop)
    t, vd = t[window], vd[window]
    level = _mean(t, vd)
    crossings, values = _cycles(t, vd, level)
    if values.size < max(min_cycles, 1):
        raise MeasureError(f"{values.size} whole cycles from {t[0]:g} to {t[-1]:g} s, at least {min_cycles} needed")
    return crossings, values, level


def _differential(t, vp, vn, start, stop, min_cycles):
    t, (vp, vn) = _signals(t, vp, vn)
    crossings, values, _ = _settled(t, vp - vn, start, stop, min_cycles)
    return crossings, values


# OSCILLATION

def envelope(t, vp, vn, start=None, stop=None, min_cycles=1):
    crossings, values = _differential(t, vp, vn, start, stop, min_cycles)
    return crossings[:-1], values


def settled_frequency(t, vp, vn, start, stop=None, min_cycles=20):
    crossings, _ = _differential(t, vp, vn, start, stop, min_cycles)
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def steady_frequency(t, vp, vn, early, late, tolerance, min_cycles=20):
    # The later window's frequency, once the earlier window agrees with it within tolerance (Hz)
    if early[1] > late[0]:
        raise MeasureError(f"window {early[0]:g} to {early[1]:g} s does not end before {late[0]:g} s")
    first = settled_frequency(t, vp, vn, *early, min_cycles=min_cycles)
    second = settled_frequency(t, vp, vn, *late, min_cycles=min_cycles)
    if abs(second - first) > tolerance:
        raise MeasureError(f"frequency moves {1e-6 * (second - first):+.4f} MHz from {early[0]:g} s to {late[0]:g} s, "
                           f"more than {1e-6 * tolerance:g} MHz")
    return second


def amplitude(t, vp, vn, start, stop=None, min_cycles=20):
    _, values = _differential(t, vp, vn, start, stop, min_cycles)
    return float(values.mean())


def ripple_pct(t, vp, vn, start, stop=None, min_cycles=20):
    _, values = _differential(t, vp, vn, start, stop, min_cycles)
    return _ripple(values)


def t90(t, vp, vn, en, final_window, min_cycles=20, ripple_limit_pct=5.0, fraction=0.9):
    t, (vp, vn, en) = _signals(t, vp, vn, en)
    vd = vp - vn

    # ENABLE EDGE
    _, edges = _rising(t, en - (en.min() + en.max()) / 2)
    if edges.size == 0:
        raise MeasureError("enable never rises")
    edge = edges[0]

    # FINAL AMPLITUDE
    final_start = t[-1] - final_window
    if final_start <= edge:
        raise MeasureError(f"final window of {final_window:g} s reaches back to the enable edge at {edge:g} s")
    _, values, level = _settled(t, vd, final_start, None, min_cycles)
    final_amplitude = values.mean()
    ripple = _ripple(values)
    if ripple > ripple_limit_pct:
        raise MeasureError(f"record does not settle, final ripple {ripple:.2f}% over {ripple_limit_pct}%")

    # FIRST CYCLE THAT STAYS ABOVE
    after = _window(t, edge, None)
    crossings, values = _cycles(t[after], vd[after], level)
    low = np.flatnonzero(values < fraction * final_amplitude)
    first = low[-1] + 1 if low.size else 0
    if first >= values.size:
        raise MeasureError(f"envelope ends below {100 * fraction:g}% of its final amplitude")
    return float(crossings[first] - edge)


# SIGN AND PHASE

def check_antiphase(t, vp, vn, start=None, stop=None, max_ratio=0.5):
    t, (vp, vn) = _signals(t, vp, vn)
    window = _window(t, start, stop)
    t, vp, vn = t[window], vp[window], vn[window]
    differential = _rms(t, vp - vn)
    if differential == 0:
        raise MeasureError("no differential signal")
    ratio = _rms(t, vp + vn) / differential
    if ratio > max_ratio:
        raise MeasureError(f"common-mode to differential ratio {ratio:.3f} over {max_ratio}, tank nodes not in antiphase")
    return float(ratio)


def check_phase(t, vp, vn, reference, start=None, stop=None, min_correlation=0.5):
    t, (vp, vn, reference) = _signals(t, vp, vn, reference)
    window = _window(t, start, stop)
    t, vd, reference = t[window], vp[window] - vn[window], reference[window]
    scale = _rms(t, vd) * _rms(t, reference)
    if scale == 0:
        raise MeasureError("differential signal or reference is flat")
    correlation = _mean(t, (vd - _mean(t, vd)) * (reference - _mean(t, reference))) / scale
    if correlation < min_correlation:
        raise MeasureError(f"differential signal correlates {correlation:.3f} with the reference, sign swapped or phase wrong")
    return float(correlation)


# WINDOWED MEAN

def window_mean(t, x, start, stop):
    t, (x,) = _signals(t, x)
    window = _window(t, start, stop)
    return float(_mean(t[window], x[window]))


def drift_pct(t, x, start, stop):
    # Change of the mean from the first half of the window to the second, against the whole mean
    t, (x,) = _signals(t, x)
    middle = (start + stop) / 2
    whole = window_mean(t, x, start, stop)
    if whole == 0:
        raise MeasureError("signal has zero mean in the window")
    return 100 * (window_mean(t, x, middle, stop) - window_mean(t, x, start, middle)) / whole


# BIAS SETTLING

def rising_edge(t, x):
    t, (x,) = _signals(t, x)
    _, edges = _rising(t, x - (x.min() + x.max()) / 2)
    if edges.size == 0:
        raise MeasureError("signal never rises through its middle")
    return float(edges[0])


def moving_average(t, x, window, step):
    t, (x,) = _signals(t, x)
    points = int(round(window / step))
    if points < 2 or t[-1] - t[0] < 2 * window:
        raise MeasureError(f"averaging window of {window:g} s does not fit the record")
    uniform = np.arange(t[0], t[-1], step)
    smooth = np.convolve(np.interp(uniform, t, x), np.ones(points) / points, mode="valid")
    return uniform[points - 1:], smooth


def settle_time(t, x, edge, final, fraction=0.9):
    t, (x,) = _signals(t, x)
    window = _window(t, *final)
    if final[0] <= edge:
        raise MeasureError("final window starts before the edge")
    target = _mean(t[window], x[window])
    start = float(np.interp(edge, t, x))
    band = (1 - fraction) * abs(target - start)
    if band == 0:
        raise MeasureError("signal does not move after the edge")
    after = t >= edge
    outside = np.flatnonzero(after & (np.abs(x - target) > band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if t[last] >= final[0]:
        raise MeasureError(f"signal still outside {100 * (1 - fraction):g}% of its step in the final window")
    return float(t[last + 1] - edge)
