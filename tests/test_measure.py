# ----------------------------------------------------------------------------
# test_measure.py  Extractor tests on synthetic curves
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import numpy as np
import pytest

from wicorr.measure import (MeasureError, box_tc_ppm, deviation_from_mean_pct,
                            peak_ratio, settle_time_us)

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
