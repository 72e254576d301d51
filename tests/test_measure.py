# ----------------------------------------------------------------------------
# test_measure.py  Extractor tests on synthetic curves
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import numpy as np
import pytest

from wicorr.measure import (MeasureError, box_tc_ppm, deviation_from_mean_pct, edge_extremes_pct,
                            line_step, peak_ratio, settle_time_us, step_change_pct, supply_edges, dip_ratio)

CASES = Path(__file__).parent / "cases"
TEMPS = np.arange(-40.0, 125.0 + 1e-9, 5.0)


def load(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)["case"]


# ---- box TC ----------------------------------------------------------------

def tc_curve(case):
    if case["shape"] == "linear":
        return 10e-6 * (1 + case["slope"] * (TEMPS - 27.0))
    return 10e-6 * (1 - case["curvature"] * (TEMPS - 42.5) ** 2)


@pytest.mark.parametrize("case", load("tc.toml"), ids=lambda case: case["name"])
def test_tc_known_answer(case):
    assert box_tc_ppm(TEMPS, tc_curve(case)) == pytest.approx(case["expected"], rel=2e-4, abs=1e-9)


@pytest.mark.parametrize("case", load("tc.toml"), ids=lambda case: case["name"])
def test_tc_sweep_order_does_not_matter(case):
    current = tc_curve(case)
    forward = box_tc_ppm(TEMPS, current)
    assert box_tc_ppm(TEMPS[::-1], current[::-1]) == pytest.approx(forward, rel=1e-12, abs=1e-12)


def test_tc_rising_and_falling_curves_differ_only_by_their_mean():
    rising = 10e-6 * (1 + 100e-6 * (TEMPS - 27.0))
    falling = 10e-6 * (1 - 100e-6 * (TEMPS - 27.0))
    assert box_tc_ppm(TEMPS, rising) < box_tc_ppm(TEMPS, falling)


def test_tc_catches_a_factor_of_two():
    single = box_tc_ppm(TEMPS, 10e-6 * (1 + 50e-6 * (TEMPS - 27.0)))
    double = box_tc_ppm(TEMPS, 10e-6 * (1 + 100e-6 * (TEMPS - 27.0)))
    assert double / single == pytest.approx(2.0, rel=2e-3)


def test_tc_refuses_a_sweep_that_misses_an_end():
    cut = TEMPS[TEMPS <= 85.0]
    with pytest.raises(MeasureError, match="sweep covers"):
        box_tc_ppm(cut, np.full(cut.size, 10e-6))


def test_tc_refuses_an_unnegated_sink_current():
    with pytest.raises(MeasureError, match="positive"):
        box_tc_ppm(TEMPS, -tc_curve(load("tc.toml")[0]))


def test_tc_refuses_nan():
    current = tc_curve(load("tc.toml")[0])
    current[5] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        box_tc_ppm(TEMPS, current)


# ---- settling --------------------------------------------------------------

def settle_curve(case):
    points = np.array(case["points"], dtype=float)
    times_us = np.round(np.arange(0.0, points[-1, 0] + 0.05, 0.1), 6)
    current_ua = np.interp(times_us, points[:, 0], points[:, 1])
    return times_us * 1e-6, current_ua * 1e-6


@pytest.mark.parametrize("case", load("settle.toml"), ids=lambda case: case["name"])
def test_settle_known_answer(case):
    times, current = settle_curve(case)
    settle = settle_time_us(times, current, 10e-6, case["start"] * 1e-6)
    assert settle == pytest.approx(case["expected"], abs=0.02)


def test_settle_held_at_53_percent_fails_the_row():
    case = {c["name"]: c for c in load("settle.toml")}["held_at_53_percent"]
    times, current = settle_curve(case)
    assert settle_time_us(times, current, 10e-6, 10e-6) > 20.0


def test_settle_is_never_negative():
    case = {c["name"]: c for c in load("settle.toml")}["settles_before_ramp_end"]
    times, current = settle_curve(case)
    assert settle_time_us(times, current, 10e-6, 10e-6) == 0.0


def test_settle_catches_a_factor_of_two_in_time():
    case = {c["name"]: c for c in load("settle.toml")}["slow_rise_from_zero_state"]
    times, current = settle_curve(case)
    assert settle_time_us(times, current, 10e-6, 0.0) == pytest.approx(18.0, abs=0.02)
    assert settle_time_us(times * 2, current, 10e-6, 0.0) == pytest.approx(36.0, abs=0.04)


def test_settle_refuses_a_short_simulation():
    times = np.linspace(0, 30e-6, 301)
    with pytest.raises(MeasureError, match="at least 40"):
        settle_time_us(times, np.full(times.size, 10e-6), 10e-6, 10e-6)


def test_settle_refuses_time_running_backwards():
    times = np.linspace(0, 60e-6, 601)[::-1]
    with pytest.raises(MeasureError, match="does not increase"):
        settle_time_us(times, np.full(times.size, 10e-6), 10e-6, 10e-6)


def test_settle_refuses_a_missing_final_value():
    times = np.linspace(0, 60e-6, 601)
    with pytest.raises(MeasureError, match="final value"):
        settle_time_us(times, np.full(times.size, 10e-6), float("nan"), 10e-6)


# ---- start-up peak ---------------------------------------------------------

def test_peak_ratio_known_answer():
    times_us = np.arange(0.0, 60.0, 0.1)
    current = np.interp(times_us, [0, 0.4, 0.9, 60], [0, 42, 10, 10]) * 1e-6
    assert peak_ratio(current, 10e-6) == pytest.approx(4.2, abs=1e-9)
    assert peak_ratio(current, 5e-6) == pytest.approx(8.4, abs=1e-9)


def test_peak_ratio_refuses_a_missing_final_value():
    with pytest.raises(MeasureError, match="final value"):
        peak_ratio(np.full(10, 10e-6), float("nan"))


def test_peak_ratio_refuses_nan():
    current = np.full(10, 10e-6)
    current[3] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        peak_ratio(current, 10e-6)


# ---- supply steps ----------------------------------------------------------

STEP_TIMES_US = np.round(np.arange(0.0, 56.0 + 1e-9, 0.01), 6)


def supply_pin(rise_us=1.25, fall_us=1.25, end_us=56.0):
    times = STEP_TIMES_US[STEP_TIMES_US <= end_us + 1e-9]
    pin = np.interp(times, [0, 5, 5 + rise_us, 30, 30 + fall_us, 56], [1.62, 1.62, 1.98, 1.98, 1.62, 1.62])
    return times * 1e-6, pin


def step_response(times, rise_pct, rise_tau_us, fall_pct, fall_tau_us, low=10e-6, high=10.5e-6):
    # jumps at 6.2 us and 31.2 us, 0.075 us after each edge's end, and decays back
    t = times * 1e6
    current = np.full(t.size, low)
    up = (t > 6.2 - 1e-6) & (t < 31.2 - 1e-6)
    down = t > 31.2 - 1e-6
    current[up] = high * (1 + rise_pct / 100 * np.exp(-(t[up] - 6.2) / rise_tau_us))
    current[down] = low * (1 + fall_pct / 100 * np.exp(-(t[down] - 31.2) / fall_tau_us))
    return current


def test_supply_edges_known_answer():
    times, pin = supply_pin(rise_us=1.25, fall_us=2.5)
    edges = supply_edges(times, pin, 1.62, 1.98)
    assert np.array(edges) * 1e6 == pytest.approx([5.125, 6.125, 30.25, 32.25], abs=1e-9)
    assert edges.fall_onset * 1e6 == pytest.approx(30.0, abs=1e-9)


@pytest.mark.parametrize("corners, reason", [
    ([(0, 1.62), (56, 1.62)], "0 times"),
    ([(0, 1.62), (5, 1.62), (6.25, 1.98), (56, 1.98)], "start and end"),
    ([(0, 1.62), (5, 1.62), (6, 1.98), (10, 1.98), (11, 1.62), (20, 1.62), (21, 1.98), (30, 1.98),
      (31, 1.62), (56, 1.62)], "4 times"),
    ([(0, 1.62), (5, 1.62), (6.25, 1.9), (30, 1.9), (31.25, 1.62), (56, 1.62)], "does not reach 90%"),
], ids=["flat", "no_return", "two_pulses", "short_of_90"])
def test_supply_edges_refuses_a_pin_without_two_edges(corners, reason):
    times_us, volts = zip(*corners)
    pin = np.interp(STEP_TIMES_US, times_us, volts)
    with pytest.raises(MeasureError, match=reason):
        supply_edges(STEP_TIMES_US * 1e-6, pin, 1.62, 1.98)


def test_supply_edges_refuses_levels_that_make_no_step():
    times, pin = supply_pin()
    with pytest.raises(MeasureError, match="no step"):
        supply_edges(times, pin, 1.98, 1.62)


def test_line_step_known_answer():
    times, pin = supply_pin()
    edges = supply_edges(times, pin, 1.62, 1.98)
    current = step_response(times, 30.0, 1.0, -60.0, 2.0)
    change, (rise, fall) = line_step(times, current, edges, 10e-6, 10.5e-6)
    assert change == pytest.approx(60.0, abs=1e-6)
    assert rise == pytest.approx(0.075 + np.log(30.0), abs=0.01)
    assert fall == pytest.approx(0.075 + 2.0 * np.log(60.0), abs=0.01)


def test_edge_extremes_keep_their_sign():
    times, pin = supply_pin()
    edges = supply_edges(times, pin, 1.62, 1.98)
    current = step_response(times, 30.0, 1.0, -60.0, 2.0)
    change = step_change_pct(times, current, edges, 10e-6, 10.5e-6)
    assert edge_extremes_pct(times, change, edges) == pytest.approx((30.0, -60.0), abs=1e-6)
    assert edge_extremes_pct(times, -change, edges) == pytest.approx((-30.0, 60.0), abs=1e-6)


def test_line_step_catches_a_factor_of_two_and_a_swapped_edge():
    times, pin = supply_pin()
    edges = supply_edges(times, pin, 1.62, 1.98)
    _, (rise, fall) = line_step(times, step_response(times, 30.0, 2.0, -30.0, 0.5), edges, 10e-6, 10.5e-6)
    assert rise == pytest.approx(0.075 + 2.0 * np.log(30.0), abs=0.01)
    assert fall == pytest.approx(0.075 + 0.5 * np.log(30.0), abs=0.01)


def test_line_step_uses_the_final_of_each_supply():
    # an output that sits exactly on each DC solution never leaves its band
    times, pin = supply_pin()
    edges = supply_edges(times, pin, 1.62, 1.98)
    current = np.where((times >= edges.rise_start) & (times < edges.fall_end), 10.5e-6, 10e-6)
    change, recovery = line_step(times, current, edges, 10e-6, 10.5e-6)
    assert change == pytest.approx(0.0, abs=1e-9)
    assert recovery == pytest.approx((0.0, 0.0), abs=1e-9)
    swapped, _ = line_step(times, current, edges, 10.5e-6, 10e-6)
    assert swapped == pytest.approx(5.0, abs=1e-6)


def test_line_step_never_returning_gets_the_span():
    times, pin = supply_pin()
    edges = supply_edges(times, pin, 1.62, 1.98)
    current = step_response(times, 30.0, 1.0, -60.0, 2.0)
    current[times >= edges.fall_end] = 9.5e-6
    _, (rise, fall) = line_step(times, current, edges, 10e-6, 10.5e-6)
    assert rise == pytest.approx(0.075 + np.log(30.0), abs=0.01)
    assert fall == pytest.approx(56.0 - edges.fall_end * 1e6, abs=1e-6)


@pytest.mark.parametrize("after_us, accepted", [(15.0, False), (19.9, False), (20.1, True)])
def test_line_step_needs_20_us_after_the_last_edge(after_us, accepted):
    times, pin = supply_pin(end_us=31.125 + after_us)
    edges = supply_edges(times, pin, 1.62, 1.98)
    current = step_response(times, 30.0, 1.0, -60.0, 2.0)
    if accepted:
        line_step(times, current, edges, 10e-6, 10.5e-6)
    else:
        with pytest.raises(MeasureError, match="at least 20"):
            line_step(times, current, edges, 10e-6, 10.5e-6)


def test_line_step_refuses_a_missing_final_value():
    times, pin = supply_pin()
    edges = supply_edges(times, pin, 1.62, 1.98)
    with pytest.raises(MeasureError, match="final value"):
        line_step(times, np.full(times.size, 10e-6), edges, float("nan"), 10e-6)


# ---- mismatch --------------------------------------------------------------

@pytest.mark.parametrize("case", load("mismatch.toml"), ids=lambda case: case["name"])
def test_mismatch_known_answer(case):
    deviation = deviation_from_mean_pct(np.array(case["currents"]) * 1e-6)
    assert deviation == pytest.approx(case["expected"], abs=1e-5)


def test_mismatch_catches_a_factor_of_two():
    deviation = deviation_from_mean_pct([10e-6, 10.2e-6, 9.8e-6, 10e-6])
    assert deviation[1] == pytest.approx(2.0, abs=1e-9)


def test_mismatch_refuses_an_unnegated_sink_current():
    with pytest.raises(MeasureError, match="positive"):
        deviation_from_mean_pct([-10e-6, -10.1e-6, -9.9e-6, -10e-6])


# ---- start-up dip ----------------------------------------------------------

def test_dip_ratio_finds_the_fall_after_the_first_rise():
    # up to 12 uA, down to 3 uA, back to 10 uA: the fall counts, the rise before 9 uA does not
    current = np.array([0.0, 5.0, 12.0, 3.0, 6.0, 10.0, 10.0]) * 1e-6
    assert dip_ratio(current, 10e-6) == pytest.approx(0.3, abs=1e-9)


def test_dip_ratio_of_a_clean_start_is_near_one():
    current = np.array([0.0, 4.0, 9.2, 9.8, 10.1, 10.0]) * 1e-6
    assert dip_ratio(current, 10e-6) == pytest.approx(0.92, abs=1e-9)


def test_dip_ratio_never_reaching_the_band_is_zero():
    assert dip_ratio(np.array([0.0, 2.0, 5.0]) * 1e-6, 10e-6) == 0.0


def test_dip_ratio_refuses_nan():
    with pytest.raises(MeasureError):
        dip_ratio(np.array([0.0, np.nan, 10e-6]), 10e-6)

