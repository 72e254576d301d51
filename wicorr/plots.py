# ----------------------------------------------------------------------------
# plots.py  Datasheet plots from bench data files
# ----------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from wicorr.measure import MeasureError, box_tc_ppm
from wicorr.post import LINE_CASES, line_change_pct, read_line_run
from wicorr.samples import TC_LIMIT_PPM, mean_currents, sample_folders, read_figures
from wicorr.spicedata import read_table
from wicorr.steps import parse_runs

OUTPUTS = ("out1", "out2", "out3", "out4")
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "wicorr.limits.toml"

# 640 by 420 pixels
SIZE_IN = (6.4, 4.2)
DPI = 100

# 800 by 560 pixels for the four panels of the line steps
LINE_SIZE_IN = (8.0, 5.6)
LINE_TITLES = {"large": "1.62 V to 1.98 V, 1 us edges", "small": "1.75 V to 1.85 V, 100 ns edges"}

COMPLIANCE_RANGE_V = (0.45, 1.5)
COMPLIANCE_REFERENCE_V = 0.9
SETTLE_BAND = 0.05


# ---- input checks ----------------------------------------------------------

def _spans(values, low, high, name, path):
    """Fail unless the sweep reaches both low and high, which catches a file cut short."""
    tolerance = 1e-6 * max(1.0, abs(high - low))
    if values.min() > low + tolerance or values.max() < high - tolerance:
        raise MeasureError(f"{path}: {name} covers {values.min():g} to {values.max():g}, "
                           f"not {low:g} to {high:g}")


def corner_supplies(limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: corner["vdd"] for corner in corners}


# ---- measurements ----------------------------------------------------------

def worst_tc_output(temperatures, table):
    """The output with the largest box TC, and that TC."""
    tcs = {output: box_tc_ppm(temperatures, table[output]) for output in OUTPUTS}
    worst = max(tcs, key=tcs.get)
    return worst, tcs[worst]


def compliance_deviation_pct(voltages, current, span=COMPLIANCE_RANGE_V,
                             reference=COMPLIANCE_REFERENCE_V):
    """Largest change over span from the current at reference, in percent."""
    voltages = np.asarray(voltages, dtype=float)
    current = np.asarray(current, dtype=float)
    tolerance = 1e-6
    inside = (voltages >= span[0] - tolerance) & (voltages <= span[1] + tolerance)
    if not inside.any():
        raise MeasureError(f"no sweep point lies in {span[0]:g} V to {span[1]:g} V")
    at_reference = np.interp(reference, voltages, current)
    if at_reference <= 0:
        raise MeasureError(f"current at {reference:g} V must be positive, got {at_reference:.4g}")
    return float(np.max(np.abs(current[inside] / at_reference - 1)) * 100)


def worst_compliance_output(voltages, table):
    deviations = {output: compliance_deviation_pct(voltages, table[output]) for output in OUTPUTS}
    worst = max(deviations, key=deviations.get)
    return worst, deviations[worst]


def unity_gain(frequency, gain_db, phase_deg):
    """Frequency and phase margin at the first falling 0 dB crossing, by log interpolation."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    falling = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if falling.size == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    index = falling[0]
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_frequency = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
    phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    return 10 ** log_frequency, 180.0 + phase


# ---- figure helpers --------------------------------------------------------

def _figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=rows > 1, squeeze=False)
    return figure, [row[0] for row in axes]


def _save(figure, png):
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return png


# ---- plots -----------------------------------------------------------------

def plot_tc(folders, png, limits=LIMITS):
    """Worst output against temperature, one curve a corner.

    folders maps each corner's name to the run folder holding its tc.dat.
    """
    supplies = corner_supplies(limits)
    figure, (axis,) = _figure()
    for corner, folder in folders.items():
        if corner not in supplies:
            raise MeasureError(f"{corner}: no such corner in {limits}")
        path = Path(folder) / "tc.dat"
        table = read_table(path, ("temp-sweep",) + OUTPUTS)
        _spans(table["temp-sweep"], -40.0, 125.0, "temperature", path)
        worst, tc = worst_tc_output(table["temp-sweep"], table)
        axis.plot(table["temp-sweep"], table[worst] * 1e6, marker=".",
                  label=f"{corner}, {supplies[corner]:g} V, {worst}: {tc:.1f} ppm/C")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Output current (uA)")
    axis.set_xlim(-40, 125)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="center", bbox_to_anchor=(0.5, 0.58))
    return _save(figure, png)


def plot_compliance(folders, png):
    """Worst output against output voltage, one curve a corner, specified range shaded."""
    figure, (axis,) = _figure()
    low, high = COMPLIANCE_RANGE_V
    axis.axvspan(low, high, color="0.9", label=f"{low:g} V to {high:g} V")
    for corner, folder in folders.items():
        path = Path(folder) / "compliance.dat"
        table = read_table(path, ("v-sweep",) + OUTPUTS)
        _spans(table["v-sweep"], 0.0, 1.8, "output voltage", path)
        worst, deviation = worst_compliance_output(table["v-sweep"], table)
        axis.plot(table["v-sweep"], table[worst] * 1e6,
                  label=f"{corner}, {worst}: {deviation:.3f}% in range")
    axis.set_xlabel("Output voltage (V)")
    axis.set_ylabel("Output current (uA)")
    axis.set_xlim(0, 1.8)
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    return _save(figure, png)


def plot_startup(folder, png, span_us=20.0, simulated_us=40.0):
    """Output currents and vbp of the zero-state start, with the 5% band about the DC solution.

    The first span_us is drawn. The transient must reach simulated_us, as the settling extractor asks.
    """
    folder = Path(folder)
    columns = OUTPUTS + ("vbp",)
    final = read_table(folder / "startup_zero_dc.dat", columns)
    wave = read_table(folder / "startup_zero.dat", ("time",) + columns)
    _spans(wave["time"], 0.0, simulated_us * 1e-6, "time", folder / "startup_zero.dat")

    time_us = wave["time"] * 1e6
    figure, (currents, gate) = _figure(rows=2)
    for output in OUTPUTS:
        currents.plot(time_us, wave[output] * 1e6, linewidth=1, label=output)
    settled = float(np.mean([final[output][-1] for output in OUTPUTS])) * 1e6
    currents.axhspan(settled * (1 - SETTLE_BAND), settled * (1 + SETTLE_BAND), color="0.85",
                     label="DC value, 5% band")
    currents.set_ylabel("Output current (uA)")
    currents.grid(True, alpha=0.3)
    currents.legend(fontsize=8, ncol=5, loc="upper right")

    gate.plot(time_us, wave["vbp"], color="black", linewidth=1)
    gate.axhline(float(final["vbp"][-1]), color="0.5", linestyle="--", linewidth=1)
    gate.set_ylabel("vbp (V)")
    gate.set_xlabel("Time (us)")
    gate.set_xlim(0, span_us)
    gate.grid(True, alpha=0.3)
    return _save(figure, png)


def plot_loop(folder, png):
    """Loop gain magnitude and phase, with the unity-gain frequency and phase margin marked."""
    path = Path(folder) / "loop_bode.dat"
    table = read_table(path, ("frequency", "gain_db", "phase_deg"))
    _spans(table["frequency"], 10.0, 1e9, "frequency", path)
    ugf_hz, margin_deg = unity_gain(table["frequency"], table["gain_db"], table["phase_deg"])

    figure, (magnitude, phase) = _figure(rows=2)
    magnitude.semilogx(table["frequency"], table["gain_db"], color="black", linewidth=1)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    magnitude.axvline(ugf_hz, color="tab:red", linestyle="--", linewidth=0.8)
    magnitude.set_ylabel("Loop gain (dB)")
    magnitude.set_title(f"Unity gain {ugf_hz / 1e3:.0f} kHz, phase margin {margin_deg:.1f} deg",
                        fontsize=9)
    magnitude.grid(True, which="both", alpha=0.3)

    phase.semilogx(table["frequency"], table["phase_deg"], color="black", linewidth=1)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    phase.axvline(ugf_hz, color="tab:red", linestyle="--", linewidth=0.8)
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_xlim(10, 1e9)
    phase.grid(True, which="both", alpha=0.3)
    return _save(figure, png)


def sample_tcs(folder):
    """Worst output's TC in each sample of the tcyield bench."""
    return [read_figures(path / "post.log", "tc_worst_ppm", 1)[0] for path in sample_folders(folder)]


def plot_mismatch(tc_folder, current_folder, png, bins=12):
    """Histograms of the worst output's TC and of the untrimmed current over the samples."""
    tcs = np.array(sample_tcs(tc_folder))
    currents = np.array(mean_currents(current_folder))
    for name, values in (("TC", tcs), ("current", currents)):
        if values.size < 2:
            raise MeasureError(f"{name}: at least two samples are needed, got {values.size}")

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI)
    figure.suptitle(f"{tcs.size} fixed-seed samples", fontsize=10)
    left.hist(tcs, bins=bins, color="0.6", edgecolor="black")
    left.axvline(TC_LIMIT_PPM, color="tab:red", linestyle="--", linewidth=1, label="limit")
    left.set_xlabel("Worst output's TC (ppm/C)")
    left.set_ylabel("Samples")
    left.set_title(f"mean {tcs.mean():.1f}, worst {tcs.max():.1f} ppm/C", fontsize=9)
    left.legend(fontsize=8)

    spread = currents.std(ddof=1) / currents.mean() * 100
    right.hist(currents, bins=bins, color="0.6", edgecolor="black")
    right.set_xlabel("Untrimmed current (uA)")
    right.set_title(f"mean {currents.mean():.3f} uA, sigma {spread:.2f}%", fontsize=9)
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
    return _save(figure, png)


def plot_line(runs, png, title=None, simulated_us=56.0):
    """Output 1 through both supply steps, a column for each version and a curve for each corner.

    runs maps (version, corner) to the line bench's run folder. The change is
    taken from output 1's DC value at the supply of the moment. Every
    transient must reach simulated_us, the end of the bench's run.
    """
    versions = list(dict.fromkeys(version for version, _ in runs))
    corners = list(dict.fromkeys(corner for _, corner in runs))
    colours = {corner: f"C{index}" for index, corner in enumerate(corners)}
    lines = {}
    for key, folder in runs.items():
        lines[key] = read_line_run(folder)
        _spans(lines[key].wave["time"], 0.0, simulated_us * 1e-6, "time", Path(folder) / "line.dat")

    figure, axes = plt.subplots(len(LINE_CASES), len(versions), figsize=LINE_SIZE_IN, dpi=DPI,
                                sharex=True, squeeze=False)
    for column, version in enumerate(versions):
        column_runs = {corner: run for (name, corner), run in lines.items() if name == version}
        for row, case in enumerate(LINE_CASES):
            axis = axes[row][column]
            for corner, run in column_runs.items():
                change = line_change_pct(run, case, "out1")
                axis.plot(run.wave["time"] * 1e6, change, color=colours[corner], linewidth=1,
                          label=f"{corner}, {np.abs(change).max():.2f}% at most")

            # the deck sets the edges, so any run's will do
            edges = next(iter(column_runs.values())).edges[case]
            for start, end in ((edges.rise_start, edges.rise_end), (edges.fall_start, edges.fall_end)):
                axis.axvspan(start * 1e6, end * 1e6, color="0.85", linewidth=0)
            axis.axhline(0, color="0.5", linewidth=0.8)
            axis.set_title(f"{version}, {LINE_TITLES[case]}", fontsize=9)
            axis.grid(True, alpha=0.3)
            axis.legend(fontsize=7, loc="upper right")
        axes[-1][column].set_xlabel("Time (us)")
    for row in axes:
        row[0].set_ylabel("Output 1 change (%)")
    axes[0][0].set_xlim(0, simulated_us)
    if title:
        figure.suptitle(title, fontsize=10)
    return _save(figure, png)


# ---- command line ----------------------------------------------------------

def _corner_folders(pairs):
    folders = {}
    for pair in pairs:
        corner, separator, folder = pair.partition("=")
        if not separator or not corner or not folder:
            raise MeasureError(f"expected CORNER=FOLDER, got {pair!r}")
        folders[corner] = folder
    return folders


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a datasheet plot from bench data files")
    commands = parser.add_subparsers(dest="plot", required=True)

    for name in ("tc", "compliance"):
        command = commands.add_parser(name)
        command.add_argument("png")
        command.add_argument("runs", nargs="+", metavar="CORNER=FOLDER")
    for name in ("startup", "loop"):
        command = commands.add_parser(name)
        command.add_argument("png")
        command.add_argument("folder")
    command = commands.add_parser("line")
    command.add_argument("png")
    command.add_argument("runs", nargs="+", metavar="VERSION:CORNER=FOLDER")
    command.add_argument("--title")
    command = commands.add_parser("mismatch")
    command.add_argument("png")
    command.add_argument("tc_folder", help="run folder of the tcyield bench's samples")
    command.add_argument("current_folder", help="run folder of the mismatch bench's samples")

    arguments = parser.parse_args(argv)
    try:
        if arguments.plot == "tc":
            png = plot_tc(_corner_folders(arguments.runs), arguments.png)
        elif arguments.plot == "compliance":
            png = plot_compliance(_corner_folders(arguments.runs), arguments.png)
        elif arguments.plot == "startup":
            png = plot_startup(arguments.folder, arguments.png)
        elif arguments.plot == "loop":
            png = plot_loop(arguments.folder, arguments.png)
        elif arguments.plot == "line":
            png = plot_line(parse_runs(arguments.runs), arguments.png, arguments.title)
        else:
            png = plot_mismatch(arguments.tc_folder, arguments.current_folder, arguments.png)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{png}: {png.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
