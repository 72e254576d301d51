# ----------------------------------------------------------------------------
# model.py  Behavioural model of the Wicorr output current
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline
from scipy.optimize import brentq

from wicorr.measure import MeasureError

# ---- design values ---------------------------------------------------------
UNITS_R2A      = 390
UNITS_R2B      = 380
UNITS_R0       = 30
Q2_CELLS       = 8
TAP            = 0.6      # share of the node voltage at ina and inb
REF_OVER_B     = 2        # four ref units over two b units
BOLTZMANN_Q    = 8.617333262e-5
ZERO_C         = 273.15


@dataclass
class Parameters:
    """What the block runs give the model at one corner."""

    pnp_temps:     np.ndarray     # C
    pnp_currents:  np.ndarray     # A, one cell
    pnp_vbe:       np.ndarray     # V, temps by currents
    unit_temps:    np.ndarray     # C
    unit_ohm:      np.ndarray     # ohm, one res_high_po unit
    ratio_temps:   np.ndarray     # C
    ratio_runs:    dict           # (vdd, vout): per temperature, (b-leg currents, output over 2 Ib,
                                  #   OTA systematic offset)
    vdd:           float = 1.8

    def __post_init__(self):
        self._vbe = RectBivariateSpline(self.pnp_temps, np.log(self.pnp_currents), self.pnp_vbe)
        self._unit = CubicSpline(self.unit_temps, self.unit_ohm)


@dataclass
class Mismatch:
    """One sample's errors, all zero for the nominal part.

    Each error is a number or a function of temperature in C.
    """

    offset:   object = 0.0   # OTA input offset, V(inb) - V(ina) at balance (V)
    dvbe:     object = 0.0   # Q2 array Vbe error against Q1 (V)
    r2a:      object = 0.0   # relative errors of the strings
    r2b:      object = 0.0
    r0:       object = 0.0
    tap_a:    object = 0.0   # relative errors of the tap shares
    tap_b:    object = 0.0
    leg_ab:   object = 0.0   # a leg over b leg, relative
    leg_ref:  object = 0.0   # ref leg over twice the b leg, relative
    bank:     object = field(default_factory=lambda: np.zeros(4))   # each output over ref

    def at(self, name, temp_c):
        value = getattr(self, name)
        return value(temp_c) if callable(value) else value


# ---- devices ---------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN_Q * (np.asarray(temp_c) + ZERO_C)


def unit_resistance(parameters, temp_c):
    return float(parameters._unit(temp_c))


def vbe(parameters, temp_c, current):
    """Vbe of one PNP cell at its emitter current.

    Outside the simulated currents the last value is carried on with a slope of
    VT per e-fold, which only matters while a root search brackets.
    """
    log_current = np.log(max(current, 1e-15))
    low, high = np.log(parameters.pnp_currents[0]), np.log(parameters.pnp_currents[-1])
    inside = min(max(log_current, low), high)
    value = float(parameters._vbe(temp_c, inside)[0, 0])
    return value + thermal_voltage(temp_c) * (log_current - inside)


# ---- core ------------------------------------------------------------------
# With the OTA holding the taps together, node A sits at Vbe1 and node B where
# its tap meets node A's tap plus the offset. The b leg carries
#     Ib = VB / R2b + (VB - Vbe2) / R0
# and the a leg, equal to it but for its mirror error, feeds Q1 and R2a.

def core_current(parameters, temp_c, mismatch=None, vdd=None):
    """b-leg current (A) at temp_c."""
    mismatch = mismatch or Mismatch()
    legs, systematic = systematic_offset(parameters, temp_c, parameters.vdd if vdd is None else vdd)
    unit = unit_resistance(parameters, temp_c)
    r2a = UNITS_R2A * unit * (1 + mismatch.at("r2a", temp_c))
    r2b = UNITS_R2B * unit * (1 + mismatch.at("r2b", temp_c))
    r0 = UNITS_R0 * unit * (1 + mismatch.at("r0", temp_c))
    offset, dvbe, leg_ab, tap_a, tap_b = (mismatch.at(name, temp_c)
                                          for name in ("offset", "dvbe", "leg_ab", "tap_a", "tap_b"))

    def node_a(leg_a):
        emitter = brentq(lambda ie1: vbe(parameters, temp_c, ie1) / r2a + ie1 - leg_a, 1e-15, leg_a)
        return vbe(parameters, temp_c, emitter)

    def residual(leg_b):
        va = node_a(leg_b * (1 + leg_ab))
        total = offset + np.interp(leg_b, legs, systematic)
        vb = (TAP * (1 + tap_a) * va + total) / (TAP * (1 + tap_b))
        ie2 = brentq(lambda current: vbe(parameters, temp_c, current / Q2_CELLS) + dvbe
                     + current * r0 - vb, 1e-12, vb / r0)
        return vb / r2b + ie2 - leg_b

    # Below this the a leg cannot feed R2a and leave Q1 a nanoamp. With a
    # mismatched a leg the core can have a second, degenerate root near there,
    # so the operating point is taken as the highest root on a scan.
    lowest = (vbe(parameters, temp_c, 1e-9) / r2a + 1e-9) / (1 + leg_ab)
    scan = np.geomspace(lowest, 40e-6, 40)
    signs = np.sign([residual(leg) for leg in scan])
    falls = np.nonzero((signs[:-1] > 0) & (signs[1:] < 0))[0]
    if not falls.size:
        raise MeasureError(f"the core has no operating point at {temp_c:g} C")
    last = falls[-1]
    return brentq(residual, scan[last], scan[last + 1], xtol=1e-15)


# ---- mirrors ---------------------------------------------------------------

def _run_ratio(parameters, condition, temp_c, leg_b):
    at_temps = [np.interp(leg_b, currents, ratios) for currents, ratios, _ in parameters.ratio_runs[condition]]
    return float(CubicSpline(parameters.ratio_temps, at_temps)(temp_c))


def systematic_offset(parameters, temp_c, vdd):
    """OTA systematic offset (V) against b-leg current, from the legs-and-bank run.

    It follows the OTA's gain and headroom, so it is what gives the output its
    supply dependence. Returned on a grid of b-leg currents.
    """
    legs = np.geomspace(1e-6, 20e-6, 80)
    per_supply = []
    for (level, out), per_temp in parameters.ratio_runs.items():
        if out != 0.9:
            continue
        rows = [np.interp(legs, currents, offsets) for currents, _, offsets in per_temp]
        per_supply.append((level, CubicSpline(parameters.ratio_temps, rows, axis=0)(temp_c)))
    per_supply.sort(key=lambda item: item[0])
    supplies = [level for level, _ in per_supply]
    values = np.array([row for _, row in per_supply])
    coefficients = np.polyfit(supplies, values, min(2, len(supplies) - 1))
    return legs, np.array([np.polyval(coefficients[:, index], vdd) for index in range(legs.size)])


def _through(points, x):
    """Value at x of the parabola (or line) through the given (x, y) points."""
    xs, ys = zip(*sorted(points))
    return float(np.polyval(np.polyfit(xs, ys, min(2, len(xs) - 1)), x))


def chain_ratio(parameters, temp_c, leg_b, vdd, vout=0.9):
    """Output current over 2 Ib, from the legs-and-bank block run.

    The supply is taken from the 0.9 V runs, and the output voltage as a factor
    on the 1.8 V run.
    """
    runs = parameters.ratio_runs
    supply = _through([(level, _run_ratio(parameters, (level, out), temp_c, leg_b))
                       for level, out in runs if out == 0.9], vdd)
    middle = _run_ratio(parameters, (1.8, 0.9), temp_c, leg_b)
    factor = _through([(out, _run_ratio(parameters, (level, out), temp_c, leg_b) / middle)
                       for level, out in runs if level == 1.8], vout)
    return supply * factor


# ---- output ----------------------------------------------------------------

def output_currents(parameters, temp_c, vdd=None, vout=0.9, mismatch=None):
    """The four sink currents (A) at one temperature."""
    mismatch = mismatch or Mismatch()
    vdd = parameters.vdd if vdd is None else vdd
    leg_b = core_current(parameters, temp_c, mismatch, vdd)
    ref = REF_OVER_B * leg_b * chain_ratio(parameters, temp_c, leg_b, vdd, vout)
    ref *= 1 + mismatch.at("leg_ref", temp_c)
    return ref * (1 + np.asarray(mismatch.at("bank", temp_c)))


def output_current(parameters, temp_c, vdd=None, vout=0.9, mismatch=None):
    """Mean sink current (A), broadcast over temp_c and vdd."""
    temps, supplies = np.broadcast_arrays(np.asarray(temp_c, dtype=float),
                                          np.asarray(parameters.vdd if vdd is None else vdd, dtype=float))
    result = np.empty(temps.shape)
    for index in np.ndindex(temps.shape):
        result[index] = np.mean(output_currents(parameters, float(temps[index]), float(supplies[index]),
                                                vout, mismatch))
    return result if result.shape else float(result)
