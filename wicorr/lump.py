# ----------------------------------------------------------------------------
# lump.py  Couplings between inner string nets moved to vss
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from wicorr.measure import MeasureError

# The extraction names a net that the schematic does not name, such as a head
# inside a merged resistor string, with this prefix.
INNER = "net_"
GROUND = "vss"


def lump(text):
    """The netlist with every capacitor between two inner nets split into one to vss from each.

    Each net keeps its whole capacitance, and the matrix loses the couplings
    between neighbouring heads of the resistor array, which fill in its factors.
    Returns the new text and the number of capacitors moved."""
    lines = text.splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise MeasureError("no .subckt in the extracted netlist")
    if not any(line.startswith(".ends") for line in lines):
        raise MeasureError("no .ends in the extracted netlist")
    out = []
    moved = 0
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            out.append(line)
            continue
        if len(fields) != 4:
            raise MeasureError(f"line {number}: not a two-terminal capacitor: {line}")
        name, first, second, value = fields
        try:
            farads = float(value)
        except ValueError:
            raise MeasureError(f"line {number}: {value!r} is not a capacitance") from None
        if farads < 0:
            raise MeasureError(f"line {number}: negative capacitance {value}")
        if first.startswith(INNER) and second.startswith(INNER):
            out.append(f"{name}a {first} {GROUND} {value}")
            out.append(f"{name}b {second} {GROUND} {value}")
            moved += 1
        else:
            out.append(line)
    return "\n".join(out) + "\n", moved


def main(argv=None):
    parser = argparse.ArgumentParser(description="Move couplings between inner nets to vss")
    parser.add_argument("extracted")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        path = Path(arguments.extracted)
        if not path.is_file():
            raise MeasureError(f"{path}: extracted netlist is missing")
        text, moved = lump(path.read_text())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    header = f"* {arguments.output}: made by python3 -m wicorr.lump from {arguments.extracted}, {moved} couplings moved to vss\n"
    Path(arguments.output).write_text(header + text)
    print(f"lumped_couplings = {moved}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
