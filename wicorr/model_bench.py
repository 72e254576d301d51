# ----------------------------------------------------------------------------
# model_bench.py  Model against transistors at five temperatures
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from wicorr import blockruns, model, ngspice
from wicorr.measure import MeasureError, box_tc_ppm
from wicorr.post import figure
from wicorr.spicedata import read_table

OUTPUTS = ["out1", "out2", "out3", "out4"]


def agreement(temps, transistor, predicted):
    """Worst error of the model in percent of the transistor current.

    transistor holds one row of sink currents a temperature; predicted one value each.
    """
    transistor = np.asarray(transistor, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if transistor.ndim != 2 or transistor.shape[0] != len(temps) or predicted.shape != (len(temps),):
        raise MeasureError("model and transistor tables differ in shape")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(predicted)):
        raise MeasureError("a current is not finite")
    if np.any(transistor <= 0):
        raise MeasureError("a transistor sink current is not positive")
    return float(np.max(np.abs(predicted[:, None] - transistor) / transistor) * 100)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    parameters = blockruns.characterise(run_dir)
    ngspice.run_deck(run_dir, "top.sp")
    table = read_table(run_dir / "top.dat", ["temp-sweep"] + OUTPUTS)
    temps = table["temp-sweep"]
    if len(temps) != 5:
        raise MeasureError(f"top.dat holds {len(temps)} temperatures, not five")
    transistor = np.column_stack([table[name] for name in OUTPUTS])
    predicted = np.array([model.output_current(parameters, temp) for temp in temps])
    error = agreement(temps, transistor, predicted)

    lines = ["temp_c  model_ua  transistor_ua (out1..out4)  error_pct"]
    for temp, value, row in zip(temps, predicted, transistor):
        worst = np.max(np.abs(value - row) / row) * 100
        lines.append(f"{temp:7.2f} {value * 1e6:9.4f}  " + " ".join(f"{x * 1e6:9.4f}" for x in row)
                     + f"  {worst:7.3f}")
    (run_dir / "model.txt").write_text("\n".join(lines) + "\n")

    figure("error_pct", error)
    figure("model_iout_ua", float(model.output_current(parameters, 27.0)) * 1e6)
    sweep = np.linspace(-40.0, 125.0, 34)
    figure("model_tc_ppm", box_tc_ppm(sweep, model.output_current(parameters, sweep)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
