# ----------------------------------------------------------------------------
# contrib.py  Mismatch contributions by device group
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

from wicorr.measure import MeasureError, group_of as measure_group_of

# First match wins, so the catch-all patterns of a cell come last
GROUPS = (
    ("mirror_a",     "core mirror units, a leg",          r"xcore\.xma\d+"),
    ("mirror_b",     "core mirror units, b leg",          r"xcore\.xmb\d+"),
    ("mirror_ref",   "core mirror units, ref leg",        r"xcore\.xmref\d+"),
    ("mirror_other", "core mirror units, other legs",     r"xcore\.xm[a-z]+\d+"),
    ("cascode",      "core cascodes",                     r"xcore\.xc[a-z]+\d+"),
    ("ota_pair",     "OTA input pair",                    r"xota\.xmi\d+"),
    ("ota_load",     "OTA folding sinks, cascodes, load", r"xota\.xm[fcp]\d+"),
    ("ota_other",    "OTA bias, tail and second stage",   r"xota\.\w+"),
    ("r2_body",      "R2a and R2b, bodies",               r"xcore\.xr2[ab]\d+\.body"),
    ("r2_head",      "R2a and R2b, heads",                r"xcore\.xr2[ab]\d+\.head"),
    ("r0",           "R0",                                r"xcore\.xr0_\d+\.(body|head)"),
    ("cascode_bias", "cascode bias",                      r"xcore\.x[dn]cp"),
    ("pnp",          "PNP cells",                         r"xcore\.xq\w+"),
    ("bank",         "bank",                              r"xbank\.\w+"),
    ("startup",      "start-up",                          r"xstart\.\w+(\.(body|head))?"),
)


def group_of(device):
    return measure_group_of(device, GROUPS)


def read_rows(path):
    """Rows of device, 1-sigma shift in % and 1-sigma tilt in ppm/C."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: bench output is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "nominal":
        raise MeasureError(f"{path}: the nominal line is missing")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: expected device, shift and tilt")
        try:
            shift, tilt = float(fields[1]), float(fields[2])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not (math.isfinite(shift) and math.isfinite(tilt)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append((fields[0], shift, tilt))
    if not rows:
        raise MeasureError(f"{path}: no device rows")
    return rows


def contributions(rows):
    """Root-sum-square shift and tilt of each group, and of all groups."""
    sums = {key: [0.0, 0.0, 0] for key, _, _ in GROUPS}
    seen = set()
    for device, shift, tilt in rows:
        if device in seen:
            raise MeasureError(f"device {device} appears twice")
        seen.add(device)
        entry = sums[group_of(device)]
        entry[0] += shift ** 2
        entry[1] += tilt ** 2
        entry[2] += 1

    result = {key: (math.sqrt(shift), math.sqrt(tilt), count)
              for key, (shift, tilt, count) in sums.items()}
    total_shift = math.sqrt(sum(shift for shift, _, _ in sums.values()))
    total_tilt = math.sqrt(sum(tilt for _, tilt, _ in sums.values()))
    return result, total_shift, total_tilt


def table(result, total_shift, total_tilt):
    names = {key: name for key, name, _ in GROUPS}
    lines = ["| Group | Entries | Current sigma (%) | Share of variance (%) "
             "| Tilt sigma (ppm/C) | Share of variance (%) |",
             "|---|---|---|---|---|---|"]
    for key, (shift, tilt, count) in result.items():
        if count == 0:
            continue
        lines.append(f"| {names[key]} | {count} | {shift:.3f} | {100 * shift ** 2 / total_shift ** 2:.1f} "
                     f"| {tilt:.2f} | {100 * tilt ** 2 / total_tilt ** 2:.1f} |")
    lines.append(f"| all groups | {sum(count for _, _, count in result.values())} "
                 f"| {total_shift:.3f} | 100 | {total_tilt:.2f} | 100 |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Group the contribution bench's device rows")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--table", action="store_true", help="print a Markdown table instead of figures")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    try:
        result, total_shift, total_tilt = contributions(read_rows(Path(arguments.folder) / "contrib.txt"))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if arguments.table:
        print(table(result, total_shift, total_tilt))
        return 0
    for key, (shift, tilt, count) in result.items():
        if count:
            print(f"{key}_spread_pct = {shift:.6g}")
            print(f"{key}_tilt_ppm = {tilt:.6g}")
    print(f"total_spread_pct = {total_shift:.6g}")
    print(f"total_tilt_ppm = {total_tilt:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
