# ----------------------------------------------------------------------------
# post.py  Bench post-processing, prints sign-off figures
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

from wicorr.measure import (MeasureError, box_tc_ppm, deviation_from_mean_pct, dip_ratio, line_step,
                            peak_ratio, settle_time_us, step_change_pct, supply_edges)
from wicorr.spicedata import read_table

OUTPUTS = ("out1", "out2", "out3", "out4")

# Window of iout_corners: a DC reference outside it is taken as a stuck state
DC_REFERENCE_UA = (8.0, 12.5)
RAMP_END_S = 10e-6

# The start-up bench's cases and the time from which each is timed: the end of
# the supply ramp, time zero, and the end of the collapse pull (2 us to 3 us,
# with its 10 ns edge)
STARTUP_CASES = ("ramp", "zero", "col")
STARTUP_START_S = (RAMP_END_S, 0.0, 3.02e-6)

LINE_CASES = ("large", "small")


def figure(name, value):
    print(f"{name} = {value:.6g}")


# ---- benches ---------------------------------------------------------------

def tc(folder):
    table = read_table(folder / "tc.dat", ("temp-sweep",) + OUTPUTS)
    for output in OUTPUTS:
        figure("tc_ppm", box_tc_ppm(table["temp-sweep"], table[output]))


def mismatch(folder):
    table = read_table(folder / "mismatch.dat", OUTPUTS)
    currents = [table[output][-1] for output in OUTPUTS]
    for output, deviation in zip(OUTPUTS, deviation_from_mean_pct(currents)):
        figure(f"{output}_pct", deviation)

    # untrimmed spread of the current itself, reported beside the matching
    figure("mean_ua", sum(currents) / len(currents) * 1e6)


def startup(folder):
    """Settling and peak of the two power-up cases and of the collapse.

    settle_us is the locked row's figure and holds the power-up cases alone;
    the collapse prints its settling time as collapse_us. peak_ratio is
    printed for every case and output, and dip_ratio, the lowest current once
    an output has first reached 90% of its final value, for the power-up cases.
    """
    columns = tuple(f"{case}_{output}" for case in STARTUP_CASES for output in OUTPUTS)
    reference = read_table(folder / "startup_dc.dat", columns)
    wave = read_table(folder / "startup.dat", ("time",) + columns)

    low, high = DC_REFERENCE_UA
    settles = {case: [] for case in STARTUP_CASES}
    peaks, dips = [], []
    for case, start in zip(STARTUP_CASES, STARTUP_START_S):
        for output in OUTPUTS:
            name = f"{case}_{output}"
            final = float(reference[name][-1])
            settle = settle_time_us(wave["time"], wave[name], final, start)
            if not low <= final * 1e6 <= high:
                # the DC solver found a state outside the output range
                print(f"note: {name} DC reference {final * 1e6:.4g} uA lies outside "
                      f"{low:g} to {high:g} uA, taken as never settled")
                settle = (wave["time"][-1] - start) * 1e6
            settles[case].append(settle)
            peaks.append(peak_ratio(wave[name], final))
            if case != "col":
                dips.append(dip_ratio(wave[name], final))

    # every figure is checked before any is printed, so a bad table prints none
    for settle in settles["ramp"] + settles["zero"]:
        figure("settle_us", settle)
    for settle in settles["col"]:
        figure("collapse_us", settle)
    for peak in peaks:
        figure("peak_ratio", peak)
    for dip in dips:
        figure("dip_ratio", dip)


class LineRun(NamedTuple):
    low: dict
    high: dict
    wave: dict
    edges: dict


def read_line_run(folder):
    """DC tables, transient and supply edges of one line run."""
    folder = Path(folder)
    outputs = tuple(f"{case}_{output}" for case in LINE_CASES for output in OUTPUTS)
    levels = tuple(f"{case}_vdd" for case in LINE_CASES) + outputs
    low = read_table(folder / "line_low.dat", levels)
    high = read_table(folder / "line_high.dat", levels)
    pulldowns = tuple(f"{case}_pulldown" for case in LINE_CASES)
    wave = read_table(folder / "line.dat", ("time",) + levels + pulldowns)

    # a DC solution outside the output range is a stuck state, not a final value
    low_limit, high_limit = DC_REFERENCE_UA
    for table in (low, high):
        for name in outputs:
            final = float(table[name][-1]) * 1e6
            if not low_limit <= final <= high_limit:
                raise MeasureError(f"{name} DC solution {final:.4g} uA lies outside "
                                   f"{low_limit:g} to {high_limit:g} uA")

    edges = {}
    for case in LINE_CASES:
        pin = f"{case}_vdd"
        edges[case] = supply_edges(wave["time"], wave[pin], low[pin][-1], high[pin][-1])
    return LineRun(low, high, wave, edges)


def line_change_pct(run, case, output):
    """One output's signed change from its DC value at the supply of the moment, in %."""
    name = f"{case}_{output}"
    return step_change_pct(run.wave["time"], run.wave[name], run.edges[case],
                           run.low[name][-1], run.high[name][-1])


def line(folder):
    run = read_line_run(folder)
    changes, recoveries = {}, {}
    for case in LINE_CASES:
        changes[case], recoveries[case] = [], []
        for output in OUTPUTS:
            name = f"{case}_{output}"
            change, recovery = line_step(run.wave["time"], run.wave[name], run.edges[case],
                                         run.low[name][-1], run.high[name][-1])
            changes[case].append(change)
            recoveries[case].append(recovery)
    peaks = [float(run.wave[f"{case}_pulldown"].max()) * 1e9 for case in LINE_CASES]

    # every figure is checked before any is printed, so a bad table prints none
    for case in LINE_CASES:
        edge = run.edges[case]
        figure(f"{case}_edge_ns", (edge.rise_end - edge.rise_start) * 1e9)
        figure(f"{case}_edge_ns", (edge.fall_end - edge.fall_start) * 1e9)
    for change in changes["large"]:
        figure("step_pct", change)
    for change in changes["small"]:
        figure("small_pct", change)
    # rising edge first, then falling
    for edge in (0, 1):
        for recovery in recoveries["large"]:
            figure("recovery_us", recovery[edge])
    for peak in peaks:
        figure("pulldown_na", peak)


BENCHES = {"tc": tc, "mismatch": mismatch, "startup": startup, "line": line}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its run folder")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    try:
        BENCHES[arguments.bench](Path(arguments.folder))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
