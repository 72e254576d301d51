# ----------------------------------------------------------------------------
# saturation.py  Vds less Vdsat of every MOS, and its record
# ----------------------------------------------------------------------------

import argparse
import csv
import os
import re
import sys
import tomllib
from pathlib import Path

from wicorr.measure import MeasureError

KIT_MOS = re.compile(r"^sky130_fd_pr__([np])fet_")
EXEMPT_FILE = Path("benches/blocks/saturation_exempt.toml")
SHOW_FILE = "saturation.txt"
MARGIN_FILE = "margins.csv"
BENCH_INSTANCE = "xdut"


# ---- ngspice show table ----------------------------------------------------

def read_show(path):
    """Parse the text of ngspice 'show m : ...' into {device: {parameter: value}}.

    ngspice cuts every column, device names included, to 21 characters, so
    the names are prefixes of the full instance names.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: simulator output is missing")

    devices = {}
    names = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("BSIM") or fields[0] == "model":
            continue
        if fields[0] == "device":
            names = [name.lower() for name in fields[1:]]
            for name in names:
                if name in devices:
                    raise MeasureError(f"{path}:{number}: device {name} appears twice")
                devices[name] = {}
            continue
        if names is None:
            raise MeasureError(f"{path}:{number}: values before any device line")
        if len(fields) != len(names) + 1:
            raise MeasureError(f"{path}:{number}: {len(fields) - 1} values for {len(names)} devices")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            devices[name][fields[0].lower()] = value

    if not devices:
        raise MeasureError(f"{path}: no devices")
    for name, parameters in devices.items():
        for parameter in ("vds", "vdsat"):
            if parameter not in parameters:
                raise MeasureError(f"{path}: {name} has no {parameter}")
    return devices


# ---- netlist ---------------------------------------------------------------

def _lines(path, seen, title):
    """Cards of a deck with continuations joined and project includes read.

    The title line of the top deck is skipped. Includes under the PDK are the
    kit's models and are not read.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: netlist is missing")
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    kit = os.environ.get("PDK_ROOT", "/nonexistent")

    cards = []
    text = path.read_text().splitlines()
    for line in text[1:] if title else text:
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasureError(f"{path}: continuation with no card before it")
            cards[-1] += " " + line[1:]
            continue
        cards.append(line)

    joined = []
    for card in cards:
        fields = card.split()
        if fields[0].lower() == ".include":
            target = fields[1].strip("'\"")
            if target.startswith(kit):
                continue
            target = Path(target) if Path(target).is_absolute() else path.parent / target
            joined += _lines(target, seen, False)
        else:
            joined.append(card)
    return joined


def mos_instances(deck):
    """Full instance paths and polarity of every kit MOS that the deck builds.

    Returns [(path, "n" or "p")], the path lowercase and dotted as in ngspice.
    """
    subcircuits = {}
    top = []
    current = None
    for card in _lines(deck, set(), True):
        fields = card.lower().split()
        if fields[0] == ".subckt":
            current = subcircuits.setdefault(fields[1], [])
        elif fields[0] == ".ends":
            current = None
        elif fields[0].startswith("m"):
            raise MeasureError(f"{deck}: bare MOS card {fields[0]} is not read, wrap it in its kit subcircuit")
        elif fields[0].startswith("x"):
            cell = [field for field in fields[1:] if "=" not in field][-1]
            (top if current is None else current).append((fields[0], cell))

    found = []

    def expand(instances, prefix, depth):
        if depth > 20:
            raise MeasureError(f"{deck}: subcircuits nest deeper than 20 levels")
        for name, cell in instances:
            path = f"{prefix}{name}"
            match = KIT_MOS.match(cell)
            if match:
                found.append((path, match.group(1)))
            elif cell in subcircuits:
                expand(subcircuits[cell], path + ".", depth + 1)

    expand(top, "", 0)
    if not found:
        raise MeasureError(f"{deck}: no MOS found")
    return found


# ---- margins ---------------------------------------------------------------

def match_devices(shown, instances):
    """Pair each netlist instance with its one column of the show table."""
    paired = {}
    for column in shown:
        owners = [path for path, _ in instances
                  if f"m.{path}.".startswith(column) or column.startswith(f"m.{path}.")]
        if len(owners) != 1:
            raise MeasureError(f"show column {column} matches {len(owners)} instances")
        if owners[0] in paired:
            raise MeasureError(f"{owners[0]} has two show columns")
        paired[owners[0]] = column
    missing = [path for path, _ in instances if path not in paired]
    if missing:
        raise MeasureError(f"no operating point for {', '.join(missing)}")
    return paired


def load_exempt(path=None):
    path = path or EXEMPT_FILE
    if not Path(path).is_file():
        raise MeasureError(f"{path}: exemption list is missing")
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("exempt", [])
    exempt = {}
    for entry in entries:
        if not entry.get("device") or not entry.get("reason"):
            raise MeasureError(f"{path}: every exemption needs a device and a reason")
        exempt[entry["device"].lower()] = entry["reason"]
    return exempt


def margins(shown, instances, exempt):
    """Rows of (device, polarity, vds, vdsat, margin, status).

    ngspice folds the device type into a PMOS's vds and vdsat, so vds is the
    source-drain voltage there and the same difference holds for both kinds.
    A PMOS with its drain above its source shows a negative vds.
    """
    paired = match_devices(shown, instances)
    names = {path: path.split(".", 1)[1] if path.startswith(BENCH_INSTANCE + ".") else path
             for path, _ in instances}
    stale = sorted(set(exempt) - set(names.values()))
    if stale:
        raise MeasureError(f"exemption for a device that is not in the circuit: {', '.join(stale)}")

    rows = []
    for path, polarity in instances:
        values = shown[paired[path]]
        margin = values["vds"] - values["vdsat"]
        name = names[path]
        status = "exempt" if name in exempt else ("low" if margin < 0 else "ok")
        rows.append((name, polarity, values["vds"], values["vdsat"], margin, status))
    return rows


def write_margins(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("device", "polarity", "vds", "vdsat", "margin", "status"))
        for name, polarity, vds, vdsat, margin, status in rows:
            writer.writerow((name, polarity, f"{vds:.6g}", f"{vdsat:.6g}", f"{margin:.6g}", status))


def read_margins(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: margin table is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{path}: no devices")
    try:
        return {row["device"]: (float(row["margin"]), row["status"]) for row in rows}
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None


# ---- record ----------------------------------------------------------------

def record(folder, corners, exempt, header=None):
    """Text of the record: margins in mV, devices against corners."""
    tables = {corner: read_margins(Path(folder) / corner / MARGIN_FILE) for corner in corners}
    devices = list(tables[corners[0]])
    for corner in corners[1:]:
        if list(tables[corner]) != devices:
            raise MeasureError(f"{corner}: device list differs from {corners[0]}")

    width = max(7, *(len(corner) for corner in corners))
    lines = [header] if header else []
    lines += ["Vds less Vdsat (mV) at the operating point, outputs at 0.9 V, schematic", ""]
    lines.append(f"{'device':<16}" + "".join(f"{corner:>{width + 1}}" for corner in corners))
    low = []
    for device in devices:
        cells = []
        for corner in corners:
            margin, status = tables[corner][device]
            mark = "*" if status == "exempt" else ("!" if status == "low" else " ")
            cells.append(f"{margin * 1e3:>{width}.1f}{mark}")
            if status == "low":
                low.append((device, corner, margin))
        lines.append(f"{device:<16}" + "".join(cells))

    lines += ["", "* exempt by name, ! below zero", ""]
    for device, reason in exempt.items():
        lines.append(f"exempt {device}: {reason}")
    lines.append("")
    least = {corner: min(m for m, s in tables[corner].values() if s != "exempt") for corner in corners}
    for corner in corners:
        lines.append(f"least margin {corner}: {least[corner] * 1e3:.1f} mV")
    lines.append("")
    if low:
        for device, corner, margin in low:
            lines.append(f"LOW {device} at {corner}: {margin * 1e3:.1f} mV")
    else:
        lines.append(f"every device outside the exemptions is saturated at all {len(corners)} corners")
    return "\n".join(lines) + "\n", low


# ---- command line ----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="MOS saturation margins")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("margins", help="post script of the saturation bench")
    run.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    table = commands.add_parser("record", help="collect the corners into one record")
    table.add_argument("folder")
    table.add_argument("output")
    table.add_argument("corners", nargs="+")
    table.add_argument("--header", help="first line of the record")
    arguments = parser.parse_args(argv)

    try:
        exempt = load_exempt()
        if arguments.command == "margins":
            if not arguments.folder:
                parser.error("no run folder: give one or set SIGNOFF_DIR")
            folder = Path(arguments.folder)
            rows = margins(read_show(folder / SHOW_FILE), mos_instances(folder / "run.sp"), exempt)
            write_margins(rows, folder / MARGIN_FILE)
            judged = [row for row in rows if row[5] != "exempt"]
            print(f"least_margin_mv = {min(row[4] for row in judged) * 1e3:.6g}")
            print(f"low_devices = {sum(row[5] == 'low' for row in judged)}")
            print(f"devices = {len(rows)}")
            return 0

        text, low = record(arguments.folder, arguments.corners, exempt, arguments.header)
        Path(arguments.output).write_text(text)
        return 1 if low else 0
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
