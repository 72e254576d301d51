# ----------------------------------------------------------------------------
# sweep_points.py  Prints a tc sweep at chosen temperatures
# ----------------------------------------------------------------------------

import sys

import numpy as np

from wicorr.post import OUTPUTS
from wicorr.spicedata import read_table


def main(argv):
    path, temperatures = argv[0], [float(value) for value in argv[1:]]
    table = read_table(path, ("temp-sweep",) + OUTPUTS)
    sweep = table["temp-sweep"]
    for temperature in temperatures:
        index = int(np.argmin(np.abs(sweep - temperature)))
        if abs(sweep[index] - temperature) > 1e-6:
            print(f"error: {temperature:g} C is not a point of the sweep", file=sys.stderr)
            return 1
        currents = " ".join(f"{table[o][index] * 1e6:.5f}" for o in OUTPUTS)
        print(f"tc sweep at {temperature:g} C: iout_ua = {currents}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
