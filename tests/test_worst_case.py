# ----------------------------------------------------------------------------
# test_worst_case.py  Worst-case search on analytic currents
# ----------------------------------------------------------------------------

import shutil
import sys
import types
from pathlib import Path

import numpy as np
import pytest

import wicorr
from wicorr import ngspice, worst_case
from wicorr.measure import MeasureError
from wicorr.ngspice import SimulationError
from wicorr.worst_case import Sweep, WorstCaseError

CASES = Path(__file__).parent / "cases"
SUPPLIES = worst_case.default_supplies()
TEMPS = worst_case.default_temperatures()
I0 = 10e-6


def orders(values):
    """The grid ascending, descending and shuffled with a fixed seed."""
    shuffled = np.random.default_rng(7).permutation(values)
    return [values, values[::-1], shuffled]


# ---- analytic currents -----------------------------------------------------

def bowl(temp, vdd, sign=1.0):
    """Least at 1.70 V and 25 C, greatest at 1.98 V and 125 C (sign -1 mirrors the supply)."""
    return I0 * (1 + 0.5 * (sign * (vdd - 1.8) + 0.1) ** 2 + 1e-5 * (temp - 25.0) ** 2)


def tilted(temp, vdd, sign=1.0):
    """Linear in temperature, 100 ppm/C at 1.8 V, scaled by the supply."""
    slope = 100e-6 * (1 + sign * (vdd - 1.8) / 1.8)
    return I0 * (1 + slope * (temp - 27.0))


def supply_driven(temp, vdd, sign=1.0):
    """Rises by 1 %/V at 27 C, faster when hot (sign -1: faster when cold)."""
    rate = 0.01 * (1 + sign * (temp - 27.0) / 100.0)
    return I0 * (1 + rate * (vdd - 1.62))


def linear_box_tc(slope):
    # (Imax - Imin) / (Imean * 165) of a line through 27 C, mean at 42.5 C
    return abs(slope) * 1e6 / (1 + slope * 15.5)


# ---- worst points ----------------------------------------------------------

@pytest.mark.parametrize("supplies", orders(SUPPLIES), ids=["up", "down", "shuffled"])
@pytest.mark.parametrize("temps", orders(TEMPS), ids=["up", "down", "shuffled"])
def test_current_extremes_in_any_grid_order(supplies, temps):
    result = worst_case.search(bowl, supplies, temps)
    assert result.worst["iout_min"] == worst_case.Point(pytest.approx(I0), pytest.approx(1.70),
                                                        pytest.approx(25.0))
    high = result.worst["iout_max"]
    assert (high.vdd, high.temp) == pytest.approx((1.98, 125.0))
    assert high.value == pytest.approx(I0 * (1 + 0.5 * 0.28 ** 2 + 1e-5 * 100 ** 2))


def test_current_extremes_follow_a_mirrored_supply():
    result = worst_case.search(lambda t, v: bowl(t, v, -1.0), SUPPLIES, TEMPS)
    assert result.worst["iout_min"].vdd == pytest.approx(1.90)
    assert result.worst["iout_max"].vdd == pytest.approx(1.62)


def test_runner_up_of_current_lies_on_another_supply():
    # 1.68 V and 1.72 V tie beside the least point, and the lower supply wins
    result = worst_case.search(bowl, SUPPLIES[::-1], TEMPS)
    runner = result.runner_up["iout_min"]
    assert (runner.vdd, runner.temp) == pytest.approx((1.68, 25.0))


@pytest.mark.parametrize("sign, vdd", [(1.0, 1.98), (-1.0, 1.62)])
@pytest.mark.parametrize("supplies", orders(SUPPLIES), ids=["up", "down", "shuffled"])
def test_tc_worst_supply(sign, vdd, supplies):
    result = worst_case.search(lambda t, v: tilted(t, v, sign), supplies, TEMPS)
    slope = 100e-6 * (1 + sign * (vdd - 1.8) / 1.8)
    assert result.worst["tc"].vdd == pytest.approx(vdd)
    assert result.worst["tc"].value == pytest.approx(linear_box_tc(slope), rel=1e-9)
    assert result.runner_up["tc"].vdd == pytest.approx(vdd - sign * 0.02)


def test_tc_value_catches_a_factor_of_two():
    single = worst_case.search(tilted, SUPPLIES, TEMPS).worst["tc"].value
    double = worst_case.search(lambda t, v: I0 + 2 * (tilted(t, v) - I0), SUPPLIES, TEMPS)
    assert double.worst["tc"].value / single == pytest.approx(2.0, rel=3e-3)


@pytest.mark.parametrize("sign, temp", [(1.0, 125.0), (-1.0, -40.0)])
@pytest.mark.parametrize("temps", orders(TEMPS), ids=["up", "down", "shuffled"])
def test_regulation_worst_temperature(sign, temp, temps):
    result = worst_case.search(lambda t, v: supply_driven(t, v, sign), SUPPLIES, temps)
    rate = 0.01 * (1 + sign * (temp - 27.0) / 100.0)
    assert result.worst["reg"].temp == temp
    assert result.worst["reg"].value == pytest.approx(rate * 0.36 * 100, rel=1e-9)
    assert result.runner_up["reg"].temp == temp - sign * 5.0


def test_regulation_keeps_its_sign():
    falling = worst_case.search(lambda t, v: 2 * I0 - supply_driven(t, v), SUPPLIES, TEMPS)
    rising = worst_case.search(supply_driven, SUPPLIES, TEMPS)
    assert rising.worst["reg"].value == pytest.approx(0.7128, rel=1e-9)
    assert falling.worst["reg"].value == pytest.approx(-0.7128, rel=1e-9)


# ---- ties ------------------------------------------------------------------

@pytest.mark.parametrize("supplies", orders(SUPPLIES), ids=["up", "down", "shuffled"])
@pytest.mark.parametrize("temps", orders(TEMPS), ids=["up", "down", "shuffled"])
def test_ties_go_to_the_lowest_supply_then_the_lowest_temperature(supplies, temps):
    flat = lambda t, v: I0 * (1 + 0 * t + 0 * v)
    result = worst_case.search(flat, supplies, temps)
    for name in ("iout_min", "iout_max"):
        assert (result.worst[name].vdd, result.worst[name].temp) == (1.62, -40.0)
        assert (result.runner_up[name].vdd, result.runner_up[name].temp) == (1.64, -40.0)
    assert (result.worst["tc"].vdd, result.runner_up["tc"].vdd) == (1.62, 1.64)
    assert (result.worst["reg"].temp, result.runner_up["reg"].temp) == (-40.0, -35.0)


def test_equal_regulation_of_opposite_sign_goes_to_the_lower_temperature():
    # +0.36 % at -40 C and -0.36 % at 125 C, nothing else moves with the supply
    def evaluate(temp, vdd):
        rate = np.where(temp == -40.0, 0.01, np.where(temp == 125.0, -0.01, 0.0))
        return I0 * (1 + rate * (vdd - 1.62))
    for temps in orders(TEMPS):
        worst = worst_case.search(evaluate, SUPPLIES, temps).worst["reg"]
        assert (worst.temp, worst.value) == (-40.0, pytest.approx(0.36))


# ---- candidates ------------------------------------------------------------

def test_candidates_are_the_worst_and_runner_up_of_each_figure():
    # every figure is worst at 1.98 V or 125 C, so each runner-up is the next grid point
    combined = lambda t, v: tilted(t, v) * supply_driven(t, v) / I0
    for supplies in orders(SUPPLIES):
        assert worst_case.search(combined, supplies, TEMPS).candidates() == ([1.96, 1.98], [120.0, 125.0])
    mirrored = lambda t, v: tilted(t, v, -1.0) * supply_driven(t, v, -1.0) / I0
    assert worst_case.search(mirrored, SUPPLIES, TEMPS).candidates() == ([1.62, 1.64], [-40.0, -35.0])


# ---- refused grids and currents --------------------------------------------

def test_refuses_a_grid_short_of_the_supply_range():
    with pytest.raises(MeasureError, match="supply sweep covers"):
        worst_case.search(bowl, SUPPLIES[SUPPLIES < 1.9], TEMPS)


def test_refuses_a_grid_short_of_the_temperature_range():
    with pytest.raises(MeasureError, match="temperature sweep covers"):
        worst_case.search(bowl, SUPPLIES, TEMPS[TEMPS <= 85])


@pytest.mark.parametrize("bad, match", [(np.nan, "finite"), (-1.0, "positive")])
def test_refuses_a_bad_current(bad, match):
    def evaluate(temp, vdd):
        current = np.array(bowl(temp, vdd))
        current[3, 4] = bad * I0
        return current
    with pytest.raises(MeasureError, match=match):
        worst_case.search(evaluate, SUPPLIES, TEMPS)


def test_refuses_a_current_of_the_wrong_shape():
    with pytest.raises(MeasureError, match="shape"):
        worst_case.search(lambda t, v: np.full(5, I0), SUPPLIES, TEMPS)


# ---- transistor tables -----------------------------------------------------

def test_temperature_table_gives_the_worst_output_tc():
    currents = worst_case.read_sweep(CASES / "worst_temp_sweep.dat", "temp-sweep", TEMPS)
    figures = worst_case.transistor_figures([Sweep("temp", 1.62, TEMPS, currents)])
    assert figures["tc"].value == pytest.approx(linear_box_tc(-100e-6), rel=1e-6)
    assert figures["iout_min"] == worst_case.Point(pytest.approx(I0 * (1 - 100e-6 * 98)), 1.62, 125.0)
    assert figures["iout_max"].temp == 125.0


def test_supply_table_gives_the_signed_worst_output_change():
    currents = worst_case.read_sweep(CASES / "worst_supply_sweep.dat", "v-sweep", SUPPLIES)
    figures = worst_case.transistor_figures([Sweep("supply", 85.0, SUPPLIES, currents)])
    assert figures["reg"] == worst_case.Point(pytest.approx(-1.08), pytest.approx(np.nan, nan_ok=True), 85.0)


def test_transistor_worst_in_both_orders_of_sweeps_and_outputs():
    base = worst_case.read_sweep(CASES / "worst_temp_sweep.dat", "temp-sweep", TEMPS)
    steeper = I0 + 2 * (base - I0)
    sweeps = [Sweep("temp", 1.62, TEMPS, base), Sweep("temp", 1.98, TEMPS, steeper[:, ::-1])]
    for ordered in (sweeps, sweeps[::-1]):
        tc = worst_case.transistor_figures(ordered)["tc"]
        assert tc.vdd == 1.98
        assert tc.value == pytest.approx(linear_box_tc(-200e-6), rel=1e-6)


def test_transistor_ties_go_to_the_lowest_supply():
    base = worst_case.read_sweep(CASES / "worst_temp_sweep.dat", "temp-sweep", TEMPS)
    sweeps = [Sweep("temp", 1.98, TEMPS, base), Sweep("temp", 1.62, TEMPS, base.copy())]
    for ordered in (sweeps, sweeps[::-1]):
        figures = worst_case.transistor_figures(ordered)
        assert (figures["tc"].vdd, figures["iout_min"].vdd, figures["iout_max"].vdd) == (1.62, 1.62, 1.62)


@pytest.mark.parametrize("case", ["worst_temp_short.dat", "worst_temp_garbled.dat", "no_such_table.dat"])
def test_bad_temperature_table_fails(case):
    with pytest.raises(MeasureError):
        worst_case.read_sweep(CASES / case, "temp-sweep", TEMPS)


def test_supply_table_read_as_a_temperature_sweep_fails():
    with pytest.raises(MeasureError, match="column temp-sweep is missing"):
        worst_case.read_sweep(CASES / "worst_supply_sweep.dat", "temp-sweep", TEMPS)


def test_error_in_an_ngspice_log_fails():
    with pytest.raises(SimulationError, match="no such vector|invalid"):
        ngspice.check_log(CASES / "worst_error.log")


# ---- ngspice runs ----------------------------------------------------------

def test_ngspice_run_and_table(tmp_path):
    data = worst_case.run_ngspice(tmp_path, "worst_divider", (CASES / "worst_divider.sp").read_text())
    currents = worst_case.read_sweep(data, "v-sweep", SUPPLIES)
    figures = worst_case.transistor_figures([Sweep("supply", 27.0, SUPPLIES, currents)])
    assert figures["reg"].value == pytest.approx((1.98 / 1.62 - 1) * 100, rel=1e-6)
    assert figures["iout_max"].value == pytest.approx(1.98 / 160e3, rel=1e-6)


def test_ngspice_error_with_a_zero_exit_fails(tmp_path):
    with pytest.raises(SimulationError, match="ngspice reports"):
        worst_case.run_ngspice(tmp_path, "worst_error", (CASES / "worst_error.sp").read_text())


def test_deck_holds_its_includes_and_sweeps():
    stem, text = worst_case.temperature_sweep(1.62, "/run/header.spice", "/run/cells.spice")
    assert stem == "temp_at_1p62v"
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert "alter vsup dc = 1.62" in text and "dc temp -40 125 5" in text
    stem, text = worst_case.supply_sweep(-40.0, "/run/header.spice", "/run/cells.spice")
    assert stem == "supply_at_m40c"
    assert "option temp = -40" in text and "dc vsup 1.62 1.98 0.02" in text
    assert "set num_threads=1" in text


# ---- command ---------------------------------------------------------------

@pytest.fixture
def stub_model(monkeypatch):
    """A model of tilted() standing in for wicorr.model and its block runs, and simulated sweeps of it."""
    calls = []
    blockruns = types.ModuleType("wicorr.blockruns")
    blockruns.characterise = lambda folder: calls.append(Path(folder)) or {"scale": 1.0}
    model = types.ModuleType("wicorr.model")
    model.output_current = lambda parameters, temp, vdd, vout=0.9: tilted(temp, vdd) * parameters["scale"]
    for name, stub in (("blockruns", blockruns), ("model", model)):
        monkeypatch.setitem(sys.modules, f"wicorr.{name}", stub)
        monkeypatch.setattr(wicorr, name, stub, raising=False)

    def sweeps(folder, supplies, temps, header, netlist):
        calls.append((supplies, temps))
        made = []
        for supply in supplies:
            made.append(Sweep("temp", supply, TEMPS, np.repeat(
                1.01 * tilted(TEMPS, supply)[:, None], 4, axis=1)))
        for temp in temps:
            made.append(Sweep("supply", temp, SUPPLIES, np.repeat(
                1.01 * tilted(temp, SUPPLIES)[:, None], 4, axis=1)))
        return made
    monkeypatch.setattr(worst_case, "transistor_sweeps", sweeps)
    return calls


def signoff_environment(monkeypatch, folder, header="header.spice"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def printed(capsys):
    out = capsys.readouterr().out
    return {key: float(value) for key, _, value in
            (line.partition(" = ") for line in out.splitlines()) if value}


def test_command_prints_transistor_and_model_figures(tmp_path, monkeypatch, capsys, stub_model):
    signoff_environment(monkeypatch, tmp_path)
    assert worst_case.main([]) == 0
    values = printed(capsys)
    # tilted() is worst at 1.98 V and 125 C, and the low edges join the candidates
    assert stub_model == [tmp_path / "model", ([1.62, 1.96, 1.98], [-40.0, 120.0, 125.0])]
    assert values["tc_worst_vdd"] == 1.98 and values["model_tc_worst_vdd"] == 1.98
    assert values["tc_worst_ppm"] == pytest.approx(linear_box_tc(110e-6), rel=1e-5)
    assert values["model_iout_diff_pct"] == pytest.approx(1 / 1.01 * 100 - 100, rel=1e-5)
    assert values["model_tc_diff_ppm"] == pytest.approx(0.0, abs=1e-6)
    assert (tmp_path / "worst_case.txt").is_file()


def test_command_fails_when_the_model_fails(tmp_path, monkeypatch, capsys, stub_model):
    def broken(folder):
        raise RuntimeError("block deck failed")
    monkeypatch.setattr(sys.modules["wicorr.blockruns"], "characterise", broken)
    signoff_environment(monkeypatch, tmp_path)
    assert worst_case.main([]) == 1
    assert "block deck failed" in capsys.readouterr().err


def test_command_fails_when_ngspice_stops(tmp_path, monkeypatch, capsys):
    # the header is missing, so ngspice stops at the first include
    signoff_environment(monkeypatch, tmp_path, header="no_such_header.spice")
    (tmp_path / "cells.spice").write_text("* empty\n")
    assert worst_case.main(["--no-model"]) == 1
    captured = capsys.readouterr()
    assert "ngspice exited" in captured.err
    assert captured.out == ""


def test_command_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert worst_case.main(["--no-model"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
