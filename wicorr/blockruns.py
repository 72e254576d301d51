# ----------------------------------------------------------------------------
# blockruns.py  Block simulations that feed the behavioural model
# ----------------------------------------------------------------------------

import os
import shutil
from pathlib import Path

import numpy as np

from wicorr import model, ngspice
from wicorr.measure import MeasureError
from wicorr.spicedata import read_table

ROOT       = Path(__file__).resolve().parent.parent
DECKS      = ROOT / "benches" / "model"
SUPPLIES   = ("1.62", "1.8", "1.98")
VOUT_ENDS  = ("0.45", "1.5")
PNP_COLUMNS = [f"v(e{index:02d})" for index in range(1, 14)]
PNP_CURRENTS = np.array([0.05, 0.08, 0.12, 0.18, 0.27, 0.40, 0.60, 0.90, 1.35, 2.00, 3.00, 4.50, 6.80]) * 1e-6
LEGS_COLUMNS = ["v-sweep", "v(xcore.nb)", "v(xcore.e2)", "v(inp)", "v(ina)", "i(vo1)", "i(vo2)", "i(vo3)", "i(vo4)"]
LEGS_TEMPS = np.linspace(-40.0, 125.0, 9)
LEAST_LEG  = 1e-6      # b-leg currents below this are left out of the ratio table


# ---- folder ----------------------------------------------------------------

def prepare(run_dir):
    """Copy the sign-off header and netlist, the decks and the top cell into run_dir."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = os.environ.get(variable)
        if not source or not Path(source).is_file():
            raise MeasureError(f"{variable} does not name a file")
        if Path(source).resolve() != (run_dir / name).resolve():
            shutil.copyfile(source, run_dir / name)
    for source in list(DECKS.glob("*.sp")) + [ROOT / "circuits" / "wicorr.spice",
                                               ROOT / "benches" / "fixture.spice"]:
        shutil.copyfile(source, run_dir / source.name)
    return run_dir


# ---- tables ----------------------------------------------------------------

def read_pnp(path):
    table = read_table(path, ["temp-sweep"] + PNP_COLUMNS)
    vbe = np.column_stack([table[column] for column in PNP_COLUMNS])
    return table["temp-sweep"], PNP_CURRENTS.copy(), vbe


def read_unit(path):
    table = read_table(path, ["temp-sweep", "unit_ohm"])
    return table["temp-sweep"], table["unit_ohm"]


def read_legs(path, unit_of_temp):
    """Per temperature, b-leg currents, output over 2 Ib and OTA offset, ascending in Ib."""
    table = read_table(path, LEGS_COLUMNS)
    rows = len(table["v-sweep"])
    if rows % len(LEGS_TEMPS):
        raise MeasureError(f"{path}: {rows} rows do not split into {len(LEGS_TEMPS)} temperatures")
    points = rows // len(LEGS_TEMPS)

    runs = []
    for index, temp in enumerate(LEGS_TEMPS):
        part = slice(index * points, (index + 1) * points)
        unit = unit_of_temp(temp)
        node_b, emitter = table["v(xcore.nb)"][part], table["v(xcore.e2)"][part]
        leg_b = node_b / (model.UNITS_R2B * unit) + (node_b - emitter) / (model.UNITS_R0 * unit)
        output = -np.mean([table[f"i(vo{number})"][part] for number in range(1, 5)], axis=0)
        offset = table["v(inp)"][part] - table["v(ina)"][part]
        keep = leg_b > LEAST_LEG
        order = np.argsort(leg_b[keep])
        ratio = (output[keep] / (model.REF_OVER_B * leg_b[keep]))[order]
        leg_b, offset = leg_b[keep][order], offset[keep][order]
        if len(leg_b) < 2 or np.any(np.diff(leg_b) <= 0):
            raise MeasureError(f"{path}: b-leg current at {temp:g} C is not a rising sweep")
        runs.append((leg_b, ratio, offset))
    return runs


# ---- fit -------------------------------------------------------------------

def characterise(run_dir):
    """Write and run the block decks in run_dir, and fit the parameters."""
    run_dir = prepare(run_dir)
    for deck in ("pnp.sp", "resistor.sp", "legs.sp"):
        ngspice.run_deck(run_dir, deck)
    return fit(run_dir)


def fit(run_dir):
    """Parameters from the tables that the block decks left in run_dir."""
    run_dir = Path(run_dir)
    pnp_temps, pnp_currents, pnp_vbe = read_pnp(run_dir / "pnp.dat")
    unit_temps, unit_ohm = read_unit(run_dir / "resistor.dat")
    unit_of_temp = lambda temp: float(np.interp(temp, unit_temps, unit_ohm))

    runs = {}
    for supply in SUPPLIES:
        runs[(float(supply), 0.9)] = read_legs(run_dir / f"legs_{supply}.dat", unit_of_temp)
    for level in VOUT_ENDS:
        runs[(1.8, float(level))] = read_legs(run_dir / f"vout_{level}.dat", unit_of_temp)

    parameters = model.Parameters(
        pnp_temps=pnp_temps, pnp_currents=pnp_currents, pnp_vbe=pnp_vbe,
        unit_temps=unit_temps, unit_ohm=unit_ohm,
        ratio_temps=LEGS_TEMPS.copy(), ratio_runs=runs,
        vdd=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    check_parameters(parameters)
    return parameters


def check_parameters(parameters):
    """Refuse a fit that cannot describe the core."""
    if np.any(np.diff(parameters.pnp_vbe, axis=1) <= 0):
        raise MeasureError("PNP Vbe does not rise with current")
    if np.any(parameters.unit_ohm <= 0):
        raise MeasureError("resistor unit is not positive")
    if (1.8, 0.9) not in parameters.ratio_runs:
        raise MeasureError("legs run at 1.8 V and 0.9 V is missing")
    for condition, per_temp in parameters.ratio_runs.items():
        if len(per_temp) != len(parameters.ratio_temps):
            raise MeasureError(f"legs run {condition} does not cover every temperature")
