# ----------------------------------------------------------------------------
# noise.py  Integrated output noise by device group
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

from wicorr.measure import MeasureError, group_of as measure_group_of

TOTAL = "onoise_total"

# Instance paths with the device type and model name taken off.
# First match wins, so the catch-all patterns of a cell come last.
GROUPS = (
    ("ota_load",     "OTA folding sinks, cascodes, load", r"xdut\.xota\.xm[fcp]\d+"),
    ("ota_pair",     "OTA input pair",                   r"xdut\.xota\.xmi\d+"),
    ("ota_other",    "OTA bias, tail, second stage, Rz", r"xdut\.xota\..+"),
    ("core_mirror",  "core mirror units",                r"xdut\.xcore\.xm[a-z]+\d+"),
    ("core_cascode", "core cascodes",                    r"xdut\.xcore\.xc[a-z]+\d+"),
    ("r2",           "R2a and R2b",                      r"xdut\.xcore\.xr2[ab]\d+\.r(body|head)"),
    ("r0",           "R0",                               r"xdut\.xcore\.xr0_\d+\.r(body|head)"),
    ("cascode_bias", "cascode bias",                     r"xdut\.xcore\.x[dn]cp"),
    ("pnp",          "PNP cells",                        r"xdut\.xcore\.xq\w+"),
    ("bank",         "output bank",                      r"xdut\.xbank\..+"),
    ("startup",      "start-up",                         r"xdut\.xstart\..+"),
    ("fixture",      "bench source resistors",           r"r[a-z0-9]+"),
)

# Stays well above the rounding of ten printed digits over a few thousand generators
SUM_TOLERANCE = 1e-3


def read_totals(path):
    """Integrated noise of every generator the deck printed, in V rms."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: noise totals are missing")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, separator, value = line.partition(" = ")
        name = name.strip()
        if not separator or not name.startswith(("onoise_total", "inoise_total")):
            raise MeasureError(f"{path}:{number}: not a noise total: {line.strip()}")
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {value.strip()!r} is not a number") from None
        if not math.isfinite(number_value) or number_value < 0:
            raise MeasureError(f"{path}:{number}: {number_value} is not a noise total")
        if name.startswith("onoise_total"):
            totals[name] = number_value
    if TOTAL not in totals:
        raise MeasureError(f"{path}: {TOTAL} is missing")
    return totals


def device_totals(totals):
    """Device entries only: a name that extends another entry's name is one of its generators."""
    return {name: value for name, value in totals.items()
            if name != TOTAL and not any(prefix in totals for prefix in _prefixes(name) if prefix != TOTAL)}


def _prefixes(name):
    for match in re.finditer(r"[._]", name):
        yield name[:match.start()]


def instance_path(name):
    """xdut.xota.xmn2 from onoise_total.m.xdut.xota.xmn2.msky130_fd_pr__nfet_01v8."""
    device = name[len(TOTAL) + 1:]
    kind = re.match(r"([mq])\.(.+)\.[mq]sky130\w+$", device)
    if kind:
        return kind.group(2)
    resistor = re.match(r"r\.(.+)$", device)
    if resistor:
        return resistor.group(1)
    return device


def group_of(path):
    return measure_group_of(path, GROUPS)


def shares(totals):
    """Integrated noise of each group in V rms, and its share of the total power in %."""
    total = totals[TOTAL]
    if total <= 0:
        raise MeasureError(f"{TOTAL} is {total}, no noise to share")
    power = {key: 0.0 for key, _, _ in GROUPS}
    for name, value in device_totals(totals).items():
        power[group_of(instance_path(name))] += value ** 2
    summed = sum(power.values())
    if abs(summed / total ** 2 - 1) > SUM_TOLERANCE:
        raise MeasureError(f"device totals add up to {math.sqrt(summed):.6g} V against "
                           f"{TOTAL} {total:.6g} V, a generator is missing or counted twice")
    return {key: (math.sqrt(value), 100 * value / total ** 2) for key, value in power.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Group the noise bench's integrated noise by device")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    try:
        result = shares(read_totals(Path(arguments.folder) / "noise_totals.txt"))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for key, (_, share) in sorted(result.items(), key=lambda item: -item[1][1]):
        print(f"share_{key}_pct = {share:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
