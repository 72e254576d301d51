# ----------------------------------------------------------------------------
# test_model.py  Behavioural model, its fit and its comparison
# ----------------------------------------------------------------------------

import ast
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from wicorr import blockruns, model, model_bench
from wicorr.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
UNIT = 735.0
SATURATION = 1e-17


def ideal_parameters(ratio=1.0, vdd_slope=0.0, offset_slope=0.0):
    """A PNP of one saturation current, a resistor unit with no TC, and flat mirrors."""
    temps = np.linspace(-40.0, 125.0, 34)
    currents = np.geomspace(0.05e-6, 6.8e-6, 13)
    vbe = np.array([[model.thermal_voltage(temp) * np.log(current / SATURATION) for current in currents]
                    for temp in temps])
    ratio_temps = np.linspace(-40.0, 125.0, 9)
    legs = np.linspace(1e-6, 20e-6, 40)
    runs = {}
    for supply in (1.62, 1.8, 1.98):
        runs[(supply, 0.9)] = [(legs, np.full(legs.size, ratio + vdd_slope * (supply - 1.8)),
                                np.full(legs.size, offset_slope * (supply - 1.8))) for _ in ratio_temps]
    for level in (0.45, 1.5):
        runs[(1.8, level)] = [(legs, np.full(legs.size, ratio), np.zeros(legs.size)) for _ in ratio_temps]
    return model.Parameters(pnp_temps=temps, pnp_currents=currents, pnp_vbe=vbe,
                            unit_temps=temps, unit_ohm=np.full(temps.size, UNIT),
                            ratio_temps=ratio_temps, ratio_runs=runs)


def hand_solution(temp):
    """The same loop solved directly for an ideal PNP."""
    vt = model.thermal_voltage(temp)
    r2a, r2b, r0 = model.UNITS_R2A * UNIT, model.UNITS_R2B * UNIT, model.UNITS_R0 * UNIT

    def residual(leg):
        ie1 = brentq(lambda current: vt * np.log(current / SATURATION) / r2a + current - leg, 1e-15, leg)
        va = vt * np.log(ie1 / SATURATION)
        ie2 = brentq(lambda current: vt * np.log(current / model.Q2_CELLS / SATURATION) + current * r0 - va,
                     1e-15, va / r0)
        return va / r2b + ie2 - leg

    return brentq(residual, 2e-6, 20e-6, xtol=1e-16)


# ---- equations -------------------------------------------------------------

@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_core_current_solves_the_loop(temp):
    assert model.core_current(ideal_parameters(), temp) == pytest.approx(hand_solution(temp), rel=1e-6)


def test_core_current_is_ptat_plus_ctat():
    parameters = ideal_parameters()
    vt = model.thermal_voltage(27.0)
    leg = model.core_current(parameters, 27.0)
    # the PTAT part alone is about VT ln 8 over R0
    ptat = vt * np.log(model.Q2_CELLS) / (model.UNITS_R0 * UNIT)
    assert 0.3 < ptat / leg < 0.7


def test_output_is_twice_the_b_leg_times_the_ratio():
    parameters = ideal_parameters(ratio=1.01)
    leg = model.core_current(parameters, 27.0)
    assert model.output_current(parameters, 27.0) == pytest.approx(2 * leg * 1.01, rel=1e-9)


def test_supply_moves_the_output_through_the_ratio():
    parameters = ideal_parameters(vdd_slope=0.01)
    low = model.output_current(parameters, 27.0, vdd=1.62)
    high = model.output_current(parameters, 27.0, vdd=1.98)
    assert high / low == pytest.approx(1.0018 / 0.9982, rel=1e-9)


def test_systematic_offset_follows_the_supply():
    parameters = ideal_parameters(offset_slope=1e-3)
    nominal = model.core_current(ideal_parameters(), 27.0)
    high = model.core_current(parameters, 27.0, vdd=1.98)
    by_hand = model.core_current(ideal_parameters(), 27.0, model.Mismatch(offset=0.18e-3))
    assert high == pytest.approx(by_hand, rel=1e-9)
    assert high > nominal
    assert model.core_current(parameters, 27.0, vdd=1.8) == pytest.approx(nominal, rel=1e-12)


def test_output_current_broadcasts():
    parameters = ideal_parameters()
    grid = model.output_current(parameters, np.array([[-40.0], [125.0]]), np.array([1.62, 1.8, 1.98]))
    assert grid.shape == (2, 3)


def test_offset_raises_node_b_and_the_current():
    parameters = ideal_parameters()
    nominal = model.core_current(parameters, 27.0)
    shifted = model.core_current(parameters, 27.0, model.Mismatch(offset=1e-3))
    # 1 mV at the taps is 1/0.6 mV across R0 and R2b in parallel, to first order
    expected = 1e-3 / model.TAP * (1 / (model.UNITS_R0 * UNIT) + 1 / (model.UNITS_R2B * UNIT))
    assert shifted - nominal == pytest.approx(expected, rel=0.15)


def test_bank_errors_land_on_their_outputs():
    parameters = ideal_parameters()
    errors = np.array([0.01, -0.01, 0.0, 0.02])
    currents = model.output_currents(parameters, 27.0, mismatch=model.Mismatch(bank=errors))
    assert currents / currents[2] - 1 == pytest.approx(errors, abs=1e-12)


# ---- design values ---------------------------------------------------------

def test_design_values_follow_the_core_generator():
    spec = importlib.util.spec_from_file_location("gen_core", ROOT / "circuits" / "gen_core.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (generator.UNITS_R2A, generator.UNITS_R2B, generator.UNITS_R0) == \
        (model.UNITS_R2A, model.UNITS_R2B, model.UNITS_R0)
    numerator, denominator = generator.TAP_BELOW
    assert numerator / denominator == model.TAP
    legs = {name: count for name, _, count in generator.LEGS}
    assert legs["ref"] / legs["b"] == model.REF_OVER_B
    netlist = (ROOT / "circuits" / "wicorr_core.spice").read_text()
    assert netlist.count(" e2     sky130_fd_pr__pnp") == model.Q2_CELLS


# ---- imports ---------------------------------------------------------------

def test_model_loads_without_the_block_runs():
    script = "import sys, wicorr.model; print('wicorr.blockruns' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "False"


def test_model_source_names_no_block_runs():
    tree = ast.parse((ROOT / "wicorr" / "model.py").read_text())
    imported = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            imported.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            imported.update(f"{node.module}.{alias.name}" for alias in node.names)
            imported.add(node.module or "")
    assert not [name for name in imported if "blockruns" in name]


# ---- comparison ------------------------------------------------------------

def test_agreement_is_the_worst_error_in_either_direction():
    temps = [-40.0, 27.0, 125.0]
    transistor = np.full((3, 4), 10e-6)
    above = model_bench.agreement(temps, transistor, np.array([10e-6, 10.2e-6, 10e-6]))
    below = model_bench.agreement(temps, transistor, np.array([10e-6, 9.8e-6, 10e-6]))
    assert above == pytest.approx(2.0)
    assert below == pytest.approx(2.0)


def test_agreement_picks_the_worst_output():
    temps = [27.0, 125.0]
    transistor = np.array([[10e-6, 10.1e-6, 10e-6, 10e-6], [10e-6, 10e-6, 10e-6, 9.5e-6]])
    assert model_bench.agreement(temps, transistor, np.array([10e-6, 10e-6])) == \
        pytest.approx(0.5e-6 / 9.5e-6 * 100)


@pytest.mark.parametrize("transistor, predicted", [
    (np.full((2, 4), 10e-6), np.array([10e-6])),
    (np.full((2, 4), -10e-6), np.array([10e-6, 10e-6])),
    (np.full((2, 4), 10e-6), np.array([np.nan, 10e-6])),
])
def test_agreement_refuses_bad_tables(transistor, predicted):
    with pytest.raises(MeasureError):
        model_bench.agreement([27.0, 125.0], transistor, predicted)


# ---- block tables ----------------------------------------------------------

def test_legs_table_gives_the_known_ratio():
    temp = lambda _: UNIT
    runs = blockruns.read_legs(CASES / "model_legs.dat", temp)
    assert len(runs) == len(blockruns.LEGS_TEMPS)
    legs, ratios, offsets = runs[0]
    assert np.all(np.diff(legs) > 0)
    assert ratios == pytest.approx(1.002, rel=1e-6)
    assert offsets == pytest.approx(-0.2e-3, abs=1e-12)


@pytest.mark.parametrize("case", ["model_legs_short.dat", "model_legs_garbled.dat", "no_such_file.dat"])
def test_legs_table_refuses_bad_files(case):
    with pytest.raises(MeasureError):
        blockruns.read_legs(CASES / case, lambda _: UNIT)


def test_pnp_table_refuses_a_missing_column(tmp_path):
    path = tmp_path / "pnp.dat"
    path.write_text(" temp-sweep v(e01)\n 2.7e1 6.0e-1\n")
    with pytest.raises(MeasureError):
        blockruns.read_pnp(path)


def test_fit_refuses_a_folder_without_tables(tmp_path):
    with pytest.raises(MeasureError):
        blockruns.fit(tmp_path)


def test_prepare_needs_the_signoff_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        blockruns.prepare(tmp_path)


def test_tap_error_acts_as_an_offset():
    parameters = ideal_parameters()
    nominal_a = model.core_current(parameters, 27.0)
    va = model.vbe(parameters, 27.0, nominal_a - 0.7 / (model.UNITS_R2A * UNIT))
    by_tap = model.core_current(parameters, 27.0, model.Mismatch(tap_a=1e-3))
    by_offset = model.core_current(parameters, 27.0, model.Mismatch(offset=model.TAP * 1e-3 * va))
    assert by_tap == pytest.approx(by_offset, rel=2e-4)
    assert by_tap > nominal_a


def test_errors_may_follow_temperature():
    parameters = ideal_parameters()
    growing = model.Mismatch(leg_ref=lambda temp: 1e-4 * (temp - 27.0))
    assert model.output_current(parameters, 27.0, mismatch=growing) == \
        pytest.approx(model.output_current(parameters, 27.0))
    assert model.output_current(parameters, 127.0, mismatch=growing) == \
        pytest.approx(model.output_current(parameters, 127.0) * 1.01)
