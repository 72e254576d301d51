# ----------------------------------------------------------------------------
# measure.py  Box TC, settling time and output mismatch
# ----------------------------------------------------------------------------

import re

import numpy as np


class MeasureError(ValueError):
    pass


# ---- input checks ----------------------------------------------------------

def _finite_array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: expected a non-empty 1-D series")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    return array


def _sink_currents(values, name):
    array = _finite_array(values, name)
    if np.any(array <= 0):
        raise MeasureError(f"{name}: a sink current must be positive, got {array.min():.4g}")
    return array


# ---- box-method TC ---------------------------------------------------------

def box_tc_ppm(temperatures, currents, span=(-40.0, 125.0)):
    """Box TC in ppm/C: (Imax - Imin) / (Imean * (Tmax - Tmin)) * 1e6.

    The sweep must reach both ends of span, in either order.
    """
    temps = _finite_array(temperatures, "temperature")
    current = _sink_currents(currents, "current")
    if temps.size != current.size:
        raise MeasureError("temperature and current differ in length")
    if temps.size < 3:
        raise MeasureError("a TC needs at least three temperatures")

    low, high = span
    tolerance = 1e-6 * max(1.0, abs(high - low))
    if temps.min() > low + tolerance or temps.max() < high - tolerance:
        raise MeasureError(
            f"sweep covers {temps.min():g} C to {temps.max():g} C, not {low:g} C to {high:g} C")

    inside = (temps >= low - tolerance) & (temps <= high + tolerance)
    current = current[inside]
    return (current.max() - current.min()) / (current.mean() * (high - low)) * 1e6


# ---- start-up settling -----------------------------------------------------

def settle_time_us(times, current, final, start, band=0.05, end_error=0.02,
                   min_span=40e-6):
    """Settling time in us after start (the ramp end or the release).

    The figure is the last time the current lies outside final * (1 +- band),
    less start, and never below 0. An output whose last sample lies more than
    end_error from final, or that never enters the band, gets the whole span
    simulated after start, so a stuck or slow start fails its row.
    """
    t = _finite_array(times, "time")
    y = _finite_array(current, "current")
    if t.size != y.size:
        raise MeasureError("time and current differ in length")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    if not np.isfinite(final) or final <= 0:
        raise MeasureError(f"final value must be a positive current, got {final!r}")
    span = t[-1] - start
    if span < min_span:
        raise MeasureError(
            f"only {span * 1e6:.3g} us simulated after the start, at least {min_span * 1e6:.3g} us needed")

    span_us = span * 1e6
    if abs(y[-1] - final) > end_error * final:
        return span_us

    outside = np.abs(y - final) > band * final
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == t.size - 1:
        return span_us

    # interpolate the band crossing between the last outside sample and the next
    edge = final * (1 + band) if y[last] > final else final * (1 - band)
    t0, t1, y0, y1 = t[last], t[last + 1], y[last], y[last + 1]
    exit_time = t0 if y1 == y0 else t0 + (edge - y0) * (t1 - t0) / (y1 - y0)
    return max(0.0, (exit_time - start) * 1e6)


# ---- start-up peak ---------------------------------------------------------

def peak_ratio(current, final):
    """Highest current of a start-up over its final (DC) value."""
    y = _finite_array(current, "current")
    if not np.isfinite(final) or final <= 0:
        raise MeasureError(f"final value must be a positive current, got {final!r}")
    return float(y.max() / final)


# ---- output mismatch -------------------------------------------------------

def deviation_from_mean_pct(currents):
    """Each output against the mean of all outputs, in %."""
    current = _sink_currents(currents, "output currents")
    if current.size < 2:
        raise MeasureError("mismatch needs at least two outputs")
    mean = current.mean()
    return (current - mean) / mean * 100.0


# ---- device groups ---------------------------------------------------------

def group_of(name, groups):
    """Key of the first (key, label, pattern) group whose pattern matches name whole."""
    for key, _, pattern in groups:
        if re.fullmatch(pattern, name):
            return key
    raise MeasureError(f"device {name} belongs to no group")
