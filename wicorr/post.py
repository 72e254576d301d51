# ----------------------------------------------------------------------------
# post.py  Bench post-processing, prints sign-off figures
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from wicorr.measure import (MeasureError, box_tc_ppm, deviation_from_mean_pct,
                            peak_ratio, settle_time_us)
from wicorr.spicedata import read_table

OUTPUTS = ("out1", "out2", "out3", "out4")

# Window of iout_corners: a DC reference outside it is taken as a stuck state
DC_REFERENCE_UA = (8.0, 12.5)
RAMP_END_S = 10e-6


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
    columns = tuple(f"{case}_{output}" for case in ("ramp", "zero") for output in OUTPUTS)
    reference = read_table(folder / "startup_dc.dat", columns)
    wave = read_table(folder / "startup.dat", ("time",) + columns)

    low, high = DC_REFERENCE_UA
    settles, peaks = [], []
    for case, start in (("ramp", RAMP_END_S), ("zero", 0.0)):
        for output in OUTPUTS:
            name = f"{case}_{output}"
            final = float(reference[name][-1])
            settle = settle_time_us(wave["time"], wave[name], final, start)
            if not low <= final * 1e6 <= high:
                # the DC solver found a state outside the output range
                print(f"note: {name} DC reference {final * 1e6:.4g} uA lies outside "
                      f"{low:g} to {high:g} uA, taken as never settled")
                settle = (wave["time"][-1] - start) * 1e6
            settles.append(settle)
            peaks.append(peak_ratio(wave[name], final))

    # every figure is checked before any is printed, so a bad table prints none
    for settle in settles:
        figure("settle_us", settle)
    for peak in peaks:
        figure("peak_ratio", peak)


BENCHES = {"tc": tc, "mismatch": mismatch, "startup": startup}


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
