# ----------------------------------------------------------------------------
# worst_case.py  Worst-case search over supply and temperature
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wicorr import ngspice
from wicorr.measure import MeasureError, box_tc_ppm
from wicorr.spicedata import read_table

ROOT = Path(__file__).resolve().parents[1]

OUTPUTS = ("out1", "out2", "out3", "out4")

SUPPLY_RANGE = (1.62, 1.98)
TEMPERATURE_RANGE = (-40.0, 125.0)
SUPPLY_STEP = 0.02
TEMPERATURE_STEP = 5.0
OUTPUT_VOLTAGE = 0.9

# Grid points closer than this are taken as the same point
MATCH = 1e-6


class WorstCaseError(RuntimeError):
    pass


def default_supplies():
    count = int(round((SUPPLY_RANGE[1] - SUPPLY_RANGE[0]) / SUPPLY_STEP)) + 1
    return np.round(np.linspace(SUPPLY_RANGE[0], SUPPLY_RANGE[1], count), 6)


def default_temperatures():
    count = int(round((TEMPERATURE_RANGE[1] - TEMPERATURE_RANGE[0]) / TEMPERATURE_STEP)) + 1
    return np.round(np.linspace(TEMPERATURE_RANGE[0], TEMPERATURE_RANGE[1], count), 6)


# ----------------------------------------------------------------------------
# Figures of a current table
# ----------------------------------------------------------------------------

def regulation_pct(supplies, currents):
    """Change from the lowest to the highest supply, in % of the value at the lowest."""
    supplies = np.asarray(supplies, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if supplies.size != currents.size or supplies.size < 2:
        raise MeasureError("regulation needs at least two supplies, one current each")
    if np.any(currents <= 0) or not np.all(np.isfinite(currents)):
        raise MeasureError("regulation: a sink current must be positive and finite")
    _covers(supplies, SUPPLY_RANGE, "supply", "V")
    low, high = np.argmin(supplies), np.argmax(supplies)
    return float((currents[high] - currents[low]) / currents[low] * 100.0)


def _covers(values, span, name, unit):
    low, high = span
    if values.min() > low + MATCH or values.max() < high - MATCH:
        raise MeasureError(f"{name} sweep covers {values.min():g} {unit} to {values.max():g} {unit}, "
                           f"not {low:g} {unit} to {high:g} {unit}")


# ----------------------------------------------------------------------------
# Grid search
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    value: float
    vdd: float
    temp: float


@dataclass
class Search:
    supplies: np.ndarray
    temperatures: np.ndarray
    current: np.ndarray          # amps, one row per temperature, one column per supply
    tc_ppm: np.ndarray           # one per supply
    regulation_pct: np.ndarray   # one per temperature
    worst: dict
    runner_up: dict

    def candidates(self):
        """Supplies that get a temperature sweep and temperatures that get a supply sweep."""
        supplies = {float(point.vdd) for name in ("iout_min", "iout_max", "tc")
                    for point in (self.worst[name], self.runner_up[name])}
        temperatures = {float(point.temp) for point in (self.worst["reg"], self.runner_up["reg"])}
        return sorted(supplies), sorted(temperatures)


def _axis(values, name, least):
    array = np.asarray(values, dtype=float).ravel()
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: expected finite values")
    array = np.unique(array)
    if array.size < least:
        raise MeasureError(f"{name}: at least {least} distinct values are needed, got {array.size}")
    return array


def _ranked(values, highest):
    """Indices from worst to best. A stable sort keeps ties in grid order."""
    keys = -values if highest else values
    return np.argsort(keys, kind="stable")


def search(evaluate, supplies, temperatures):
    """Worst point of each figure over the grid, and the runner-up.

    evaluate(temp_c, vdd) returns the output current in amps with numpy
    broadcasting. The grid may be given in any order. Equal values are
    broken by the lowest supply, then the lowest temperature.
    """
    supplies = _axis(supplies, "supply", 2)
    temperatures = _axis(temperatures, "temperature", 3)
    _covers(supplies, SUPPLY_RANGE, "supply", "V")
    _covers(temperatures, TEMPERATURE_RANGE, "temperature", "C")

    shape = (temperatures.size, supplies.size)
    current = np.asarray(evaluate(temperatures[:, None], supplies[None, :]), dtype=float)
    try:
        current = np.array(np.broadcast_to(current, shape))
    except ValueError:
        raise MeasureError(f"evaluator returned shape {current.shape}, expected {shape}") from None
    if not np.all(np.isfinite(current)):
        raise MeasureError("evaluator returned a value that is not finite")
    if np.any(current <= 0):
        raise MeasureError(f"a sink current must be positive, got {current.min():.4g}")

    tc = np.array([box_tc_ppm(temperatures, current[:, column], TEMPERATURE_RANGE)
                   for column in range(supplies.size)])
    regulation = np.array([regulation_pct(supplies, current[row, :])
                           for row in range(temperatures.size)])

    # flattened supply first, so grid order is lowest supply, then lowest temperature
    flat = current.T.ravel()
    vdd_of = np.repeat(supplies, temperatures.size)
    temp_of = np.tile(temperatures, supplies.size)

    worst, runner_up = {}, {}
    for name, highest in (("iout_min", False), ("iout_max", True)):
        order = _ranked(flat, highest)
        first = order[0]
        other = next(index for index in order if vdd_of[index] != vdd_of[first])
        worst[name] = Point(flat[first], vdd_of[first], temp_of[first])
        runner_up[name] = Point(flat[other], vdd_of[other], temp_of[other])

    order = _ranked(tc, True)
    worst["tc"], runner_up["tc"] = (Point(tc[index], supplies[index], np.nan) for index in order[:2])

    order = _ranked(np.abs(regulation), True)
    worst["reg"], runner_up["reg"] = (
        Point(regulation[index], np.nan, temperatures[index]) for index in order[:2])

    return Search(supplies, temperatures, current, tc, regulation, worst, runner_up)


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

def _name(value):
    return f"{value:g}".replace("-", "m").replace(".", "p")


def deck_text(title, analysis, data_name, header, netlist):
    lines = [
        f"Wicorr worst case, {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'wicorr.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *analysis,
        *(f"let {output} = -i(vo{number})" for number, output in enumerate(OUTPUTS, start=1)),
        f"wrdata {data_name} {' '.join(OUTPUTS)}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def temperature_sweep(supply, header, netlist):
    low, high = TEMPERATURE_RANGE
    analysis = [f"alter vsup dc = {supply:.6g}", f"dc temp {low:g} {high:g} {TEMPERATURE_STEP:g}"]
    stem = f"temp_at_{_name(supply)}v"
    return stem, deck_text(f"temperature sweep at {supply:.6g} V", analysis, stem + ".dat",
                           header, netlist)


def supply_sweep(temperature, header, netlist):
    low, high = SUPPLY_RANGE
    analysis = [f"option temp = {temperature:.6g}", f"dc vsup {low:g} {high:g} {SUPPLY_STEP:g}"]
    stem = f"supply_at_{_name(temperature)}c"
    return stem, deck_text(f"supply sweep at {temperature:.6g} C", analysis, stem + ".dat",
                           header, netlist)


def run_ngspice(folder, stem, text):
    folder = Path(folder)
    (folder / f"{stem}.sp").write_text(text)
    (folder / f"{stem}.dat").unlink(missing_ok=True)
    ngspice.run_deck(folder, f"{stem}.sp")
    return folder / f"{stem}.dat"


def read_sweep(path, sweep, expected):
    """Read a wrdata table and check that its sweep column is exactly the expected grid."""
    table = read_table(path, (sweep,) + OUTPUTS)
    values = table[sweep]
    if values.size != expected.size or np.any(np.abs(values - expected) > MATCH):
        raise MeasureError(f"{path}: sweep holds {values.size} points from {values[0]:g} to "
                           f"{values[-1]:g}, expected {expected.size} from {expected[0]:g} "
                           f"to {expected[-1]:g}")
    return np.column_stack([table[output] for output in OUTPUTS])


@dataclass
class Sweep:
    kind: str                    # "temp" or "supply"
    fixed: float                 # supply of a temperature sweep, temperature of a supply sweep
    axis: np.ndarray
    currents: np.ndarray         # one row per sweep point, one column per output


def transistor_sweeps(folder, supplies, temperatures, header, netlist):
    sweeps = []
    temperature_axis = default_temperatures()
    supply_axis = default_supplies()
    for supply in supplies:
        stem, text = temperature_sweep(supply, header, netlist)
        data = run_ngspice(folder, stem, text)
        sweeps.append(Sweep("temp", supply, temperature_axis,
                            read_sweep(data, "temp-sweep", temperature_axis)))
    for temperature in temperatures:
        stem, text = supply_sweep(temperature, header, netlist)
        data = run_ngspice(folder, stem, text)
        sweeps.append(Sweep("supply", temperature, supply_axis,
                            read_sweep(data, "v-sweep", supply_axis)))
    return sweeps


# ----------------------------------------------------------------------------
# Figures of the transistor sweeps
# ----------------------------------------------------------------------------

def sweep_points(sweep):
    """(vdd, temp) of each row of a sweep."""
    if sweep.kind == "temp":
        return [(sweep.fixed, temp) for temp in sweep.axis]
    return [(vdd, sweep.fixed) for vdd in sweep.axis]


def transistor_figures(sweeps):
    """Worst of the four outputs over every swept point.

    Equal values go to the lowest supply, then the lowest temperature, as in search().
    """
    points = [(vdd, temp, row) for sweep in sweeps
              for (vdd, temp), row in zip(sweep_points(sweep), sweep.currents)]
    if not points:
        raise WorstCaseError("no transistor sweep was run")
    if any(np.any(row <= 0) for _, _, row in points):
        raise MeasureError("a transistor sink current is not positive")

    lowest = min(points, key=lambda point: (point[2].min(), point[0], point[1]))
    highest = min(points, key=lambda point: (-point[2].max(), point[0], point[1]))
    figures = {
        "iout_min": Point(float(lowest[2].min()), lowest[0], lowest[1]),
        "iout_max": Point(float(highest[2].max()), highest[0], highest[1]),
    }

    tc = [(max(box_tc_ppm(sweep.axis, sweep.currents[:, column], TEMPERATURE_RANGE)
               for column in range(len(OUTPUTS))), sweep.fixed)
          for sweep in sweeps if sweep.kind == "temp"]
    if tc:
        value, vdd = min(tc, key=lambda item: (-item[0], item[1]))
        figures["tc"] = Point(value, vdd, np.nan)

    regulation = []
    for sweep in sweeps:
        if sweep.kind == "supply":
            changes = [regulation_pct(sweep.axis, sweep.currents[:, column])
                       for column in range(len(OUTPUTS))]
            regulation.append((max(changes, key=abs), sweep.fixed))
    if regulation:
        value, temp = min(regulation, key=lambda item: (-abs(item[0]), item[1]))
        figures["reg"] = Point(value, np.nan, temp)
    return figures


def model_differences(evaluate, sweeps):
    """Largest model-against-transistor difference at the swept points.

    The transistor side is the mean of the four outputs, because the model
    has no mismatch. Each difference is the model less the transistors.
    """
    current, tc, regulation = [], [], []
    for sweep in sweeps:
        mean = sweep.currents.mean(axis=1)
        vdd = np.array([point[0] for point in sweep_points(sweep)])
        temp = np.array([point[1] for point in sweep_points(sweep)])
        model = np.broadcast_to(np.asarray(evaluate(temp, vdd), dtype=float), mean.shape)
        current.extend((model - mean) / mean * 100.0)
        if sweep.kind == "temp":
            tc.append(box_tc_ppm(sweep.axis, model, TEMPERATURE_RANGE)
                      - box_tc_ppm(sweep.axis, mean, TEMPERATURE_RANGE))
        else:
            regulation.append(regulation_pct(sweep.axis, model) - regulation_pct(sweep.axis, mean))

    largest = lambda values: float(max(values, key=abs)) if values else np.nan
    return {"model_iout_diff_pct": largest(current),
            "model_tc_diff_ppm": largest(tc),
            "model_reg_diff_pct": largest(regulation)}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def figure(name, value):
    print(f"{name} = {value:.6g}")


def print_point(prefix, name, point):
    if name == "iout_min" or name == "iout_max":
        figure(f"{prefix}{name}_ua", point.value * 1e6)
        figure(f"{prefix}{name}_vdd", point.vdd)
        figure(f"{prefix}{name}_temp", point.temp)
    elif name == "tc":
        figure(f"{prefix}tc_worst_ppm", point.value)
        figure(f"{prefix}tc_worst_vdd", point.vdd)
    else:
        figure(f"{prefix}reg_worst_pct", point.value)
        figure(f"{prefix}reg_worst_temp", point.temp)


def write_table(path, corner, result, sweeps, transistors):
    lines = [f"# worst case at corner {corner}, outputs at {OUTPUT_VOLTAGE:g} V",
             "", "# model output current (uA), one row per temperature (C), one column per supply (V)"]
    lines.append(f"{'temp':>8}" + "".join(f"{vdd:>9.3f}" for vdd in result.supplies))
    for temp, row in zip(result.temperatures, result.current):
        lines.append(f"{temp:>8g}" + "".join(f"{value * 1e6:>9.4f}" for value in row))
    lines.append(f"{'tc_ppm':>8}" + "".join(f"{value:>9.2f}" for value in result.tc_ppm))
    lines += ["", "# model regulation (%), 1.62 V to 1.98 V, one per temperature (C)"]
    lines += [f"{temp:>8g} {value:>9.4f}" for temp, value in
              zip(result.temperatures, result.regulation_pct)]
    lines += ["", "# model worst and runner-up of each figure (value, vdd, temp)"]
    for name in ("iout_min", "iout_max", "tc", "reg"):
        for rank, point in (("worst", result.worst[name]), ("runner-up", result.runner_up[name])):
            lines.append(f"{name:<9} {rank:<10} {_point_text(point)}")
    lines += _sweep_lines(sweeps, transistors)
    Path(path).write_text("\n".join(lines) + "\n")


def _sweep_lines(sweeps, transistors):
    lines = ["", "# transistor sweeps at the candidates, output current (uA) of out1 to out4"]
    for sweep in sweeps:
        fixed = f"{sweep.fixed:g} V" if sweep.kind == "temp" else f"{sweep.fixed:g} C"
        lines.append(f"{sweep.kind} sweep at {fixed}")
        for value, row in zip(sweep.axis, sweep.currents):
            lines.append(f"{value:>8g}" + "".join(f"{current * 1e6:>11.5f}" for current in row))
    lines += ["", "# transistor worst (value, vdd, temp)"]
    for name, point in transistors.items():
        lines.append(f"{name:<9} {_point_text(point)}")
    return lines


def _point_text(point):
    vdd = "-" if np.isnan(point.vdd) else f"{point.vdd:.3f}"
    temp = "-" if np.isnan(point.temp) else f"{point.temp:g}"
    return f"{point.value:>12.6g} {vdd:>7} {temp:>7}"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise WorstCaseError(f"{name} is not set, so this must run under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst case over supply and temperature at one corner")
    parser.add_argument("--no-model", action="store_true",
                        help="skip the model and sweep the transistors at the range edges only")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(_environment("SIGNOFF_DIR"))
        header = _environment("SIGNOFF_HEADER")
        netlist = _environment("SIGNOFF_NETLIST")
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        folder.mkdir(parents=True, exist_ok=True)

        if arguments.no_model:
            supplies, temperatures = list(SUPPLY_RANGE), list(TEMPERATURE_RANGE)
            sweeps = transistor_sweeps(folder, supplies, temperatures, header, netlist)
            transistors = transistor_figures(sweeps)
            lines = [f"# worst case at corner {corner}, transistors at the range edges only"]
            (folder / "worst_case.txt").write_text("\n".join(lines + _sweep_lines(sweeps, transistors)) + "\n")
            for name, point in transistors.items():
                print_point("", name, point)
            return 0

        from wicorr import blockruns, model
        (folder / "model").mkdir(exist_ok=True)
        parameters = blockruns.characterise(folder / "model")
        evaluate = lambda temp, vdd: model.output_current(parameters, temp, vdd, vout=OUTPUT_VOLTAGE)
        result = search(evaluate, default_supplies(), default_temperatures())
        supplies, temperatures = result.candidates()

        # The range edges are swept as well, so that a worst point which the
        # model places away from an edge is still checked at the edge
        supplies = sorted(set(supplies) | set(SUPPLY_RANGE))
        temperatures = sorted(set(temperatures) | set(TEMPERATURE_RANGE))
        sweeps = transistor_sweeps(folder, supplies, temperatures, header, netlist)
        transistors = transistor_figures(sweeps)
        differences = model_differences(evaluate, sweeps)
        write_table(folder / "worst_case.txt", corner, result, sweeps, transistors)
    except (MeasureError, WorstCaseError, RuntimeError, ImportError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("iout_min", "iout_max", "tc", "reg"):
        print_point("", name, transistors[name])
    for name in ("iout_min", "iout_max", "tc", "reg"):
        print_point("model_", name, result.worst[name])
    for name, value in differences.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
