# ----------------------------------------------------------------------------
# measure.py  Box TC, settling, line steps and output mismatch
# ----------------------------------------------------------------------------

import re
from typing import NamedTuple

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


def _check_final(final):
    """A start-up's final (DC) value, which every start-up figure divides by."""
    if not np.isfinite(final) or final <= 0:
        raise MeasureError(f"final value must be a positive current, got {final!r}")


def _waveform(times, values, name, increasing=False):
    """Time and values of one waveform, checked to be finite and of one length."""
    t = _finite_array(times, "time")
    y = _finite_array(values, name)
    if t.size != y.size:
        raise MeasureError(f"time and {name} differ in length")
    if increasing and np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    return t, y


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
    t, y = _waveform(times, current, "current", increasing=True)
    _check_final(final)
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
    _check_final(final)
    return float(y.max() / final)


def dip_ratio(current, final, reach=0.9):
    """Lowest current over its final value once a start has first reached reach of it.

    A start that comes up and stays up gives a figure near 1; one whose core
    falls back after the start-up lets go gives the depth of that fall. A
    current that never reaches reach of its final value gives 0.
    """
    y = _finite_array(current, "current")
    _check_final(final)
    reached = np.nonzero(y >= reach * final)[0]
    if reached.size == 0:
        return 0.0
    return float(y[reached[0]:].min() / final)


# ---- supply steps ----------------------------------------------------------

class SupplyEdges(NamedTuple):
    """Times in s of the 10% and 90% crossings of one rising and one falling edge."""
    rise_start: float
    rise_end: float
    fall_start: float
    fall_end: float

    @property
    def fall_onset(self):
        """Where a straight edge through the falling crossings would leave the high level."""
        return self.fall_start - (self.fall_end - self.fall_start) / 8


def _crossing(t, y, level, index):
    t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
    return t0 if y1 == y0 else t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def supply_edges(times, pin, low, high):
    """The rising and then falling edge of a supply step, seen at the pin.

    low and high are the pin's levels before and during the step. The pin
    must start and end below its 10% level and cross its 50% level exactly
    once each way.
    """
    t, v = _waveform(times, pin, "pin voltage", increasing=True)
    if not (np.isfinite(low) and np.isfinite(high)) or high - low < 1e-3:
        raise MeasureError(f"supply levels {low!r} V and {high!r} V make no step")

    step = high - low
    level10, level50, level90 = low + 0.1 * step, low + 0.5 * step, low + 0.9 * step
    if v[0] >= level10 or v[-1] >= level10:
        raise MeasureError("pin does not start and end at the low supply")
    above = v > level50
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 2:
        raise MeasureError(f"pin crosses its 50% level {changes.size} times, expected one rising and one falling edge")
    up, down = changes

    below10 = np.nonzero(v[:up + 1] <= level10)[0][-1]
    reach90 = np.nonzero(v[up + 1:down + 1] >= level90)[0]
    if reach90.size == 0:
        raise MeasureError("pin does not reach 90% of the step between the edges")
    first90 = up + 1 + reach90[0]
    last90 = up + 1 + reach90[-1]
    after10 = np.nonzero(v[down + 1:] <= level10)[0][0] + down + 1

    return SupplyEdges(rise_start=_crossing(t, v, level10, below10),
                       rise_end=_crossing(t, v, level90, first90 - 1),
                       fall_start=_crossing(t, v, level90, last90),
                       fall_end=_crossing(t, v, level10, after10 - 1))


def step_change_pct(times, current, edges, low_final, high_final):
    """Signed change in % from the DC value at the supply of the moment.

    That value is high_final from the rising edge's start to the falling
    edge's end and low_final elsewhere.
    """
    t, y = _waveform(times, current, "current")
    for final in (low_final, high_final):
        if not np.isfinite(final) or final <= 0:
            raise MeasureError(f"final value must be a positive current, got {final!r}")

    stepped = (t >= edges.rise_start) & (t < edges.fall_end)
    final = np.where(stepped, high_final, low_final)
    return (y - final) / final * 100.0


def edge_extremes_pct(times, change, edges):
    """Signed change of largest size through the rising edge, then through the falling one.

    The rising edge's span runs from its start to the falling edge's onset,
    and the falling edge's span from there to the end of the run.
    """
    t, change = _waveform(times, change, "change")
    extremes = []
    for span in ((t >= edges.rise_start) & (t < edges.fall_onset), t >= edges.fall_onset):
        if not span.any():
            raise MeasureError("no sample lies in an edge's span")
        values = change[span]
        extremes.append(float(values[np.argmax(np.abs(values))]))
    return tuple(extremes)


def line_step(times, current, edges, low_final, high_final, band=0.01, end_error=0.01,
              min_span=20e-6):
    """Largest change in % and the recovery after each edge in us.

    The change is the largest size of step_change_pct. Each recovery is
    settle_time_us from the end of its edge, over the span up to the next
    edge or the end of the run, so an output that never returns gets that
    whole span.
    """
    change_pct = float(np.max(np.abs(step_change_pct(times, current, edges,
                                                      low_final, high_final))))
    t = np.asarray(times, dtype=float)
    y = np.asarray(current, dtype=float)

    # The rising edge's span ends where the falling edge leaves the high level,
    # not at its 90% crossing, because an output can leave its band within the
    # first tenth of that edge.
    between = (t >= edges.rise_end) & (t <= edges.fall_onset)
    after = t >= edges.fall_end
    rise = settle_time_us(t[between], y[between], high_final, edges.rise_end,
                          band=band, end_error=end_error, min_span=min_span)
    fall = settle_time_us(t[after], y[after], low_final, edges.fall_end,
                          band=band, end_error=end_error, min_span=min_span)
    return change_pct, (rise, fall)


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
