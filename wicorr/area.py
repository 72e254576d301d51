# ----------------------------------------------------------------------------
# area.py  Area by block, from netlists and drawn layouts
# ----------------------------------------------------------------------------

import argparse
import struct
import sys
from pathlib import Path

from wicorr.measure import MeasureError

# ---- footprints ------------------------------------------------------------
# MOS gate area times the drawn bank's outline over its gate area (2,814 over
# 1,430 um2), which holds its routing, guard ring and dummies.
MOS_FACTOR = 2.0

# Footprints of the kit's Magic generators (sky130::*_draw), one device drawn
# alone. A res_high_po unit carries 2.91 um of head and contact at each end,
# and array columns step by w + 0.48 um. A cap_mim_m3_1 adds 1.86 um to its
# width and 0.40 um to its length. PNP cells step by 6.44 um in an array.
RESISTOR_HEADS  = 5.82
RESISTOR_SPACE  = 0.48
MIM_WIDTH_ADD   = 1.86
MIM_LENGTH_ADD  = 0.40
PNP_PITCH       = 6.44

MOS_MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
              "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}
RESISTOR_MODELS = {"sky130_fd_pr__res_high_po"}
MIM_MODELS = {"sky130_fd_pr__cap_mim_m3_1"}
PNP_MODELS = {"sky130_fd_pr__pnp_05v5_W3p40L3p40"}

KINDS = ("mos", "resistor", "capacitor", "pnp")

# Leaf cells in the order of the table; the top cell only joins them
BLOCKS = (("wicorr_core", "Core"), ("wicorr_ota", "OTA"),
          ("wicorr_startup", "Start-up"), ("wicorr_bank", "Output bank"))


# ---- netlists --------------------------------------------------------------

def _logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            continue
        lines.append((number, text))
    return lines


def _parameters(path, number, tokens):
    values = {}
    for token in tokens:
        key, _, value = token.partition("=")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {token!r} is not a number") from None
    return values


def _need(path, number, values, *keys):
    for key in keys:
        if key not in values:
            raise MeasureError(f"{path}:{number}: {key}= is missing")
        if values[key] <= 0:
            raise MeasureError(f"{path}:{number}: {key}= must be positive")
    return [values[key] for key in keys]


def device_area(path, number, model, values):
    """Kind and estimated footprint in um2 of one kit device."""
    count = values.get("m", 1.0)
    if model in MOS_MODELS:
        width, length = _need(path, number, values, "w", "l")
        return "mos", count * width * length * MOS_FACTOR
    if model in RESISTOR_MODELS:
        width, length = _need(path, number, values, "w", "l")
        return "resistor", count * (width + RESISTOR_SPACE) * (length + RESISTOR_HEADS)
    if model in MIM_MODELS:
        width, length = _need(path, number, values, "w", "l")
        return "capacitor", count * (width + MIM_WIDTH_ADD) * (length + MIM_LENGTH_ADD)
    if model in PNP_MODELS:
        return "pnp", count * PNP_PITCH ** 2
    raise MeasureError(f"{path}:{number}: unknown device {model}")


def netlist_area(path):
    """Estimated area of each device kind in um2, and the device count, of one cell file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: netlist is missing")
    areas = dict.fromkeys(KINDS, 0.0)
    devices = 0
    for number, text in _logical_lines(path):
        tokens = text.split()
        name = tokens[0].lower()
        if name.startswith("."):
            continue
        if name.startswith("c"):
            continue  # wire-load estimates have no footprint
        if not name.startswith("x"):
            raise MeasureError(f"{path}:{number}: {tokens[0]} is not a kit device or a cell")
        plain = [token for token in tokens[1:] if "=" not in token]
        if not plain:
            raise MeasureError(f"{path}:{number}: {tokens[0]} names no model")
        model = plain[-1]
        if model.startswith("wicorr"):
            continue  # counted in its own cell file
        kind, area = device_area(path, number, model,
                                 _parameters(path, number, [token for token in tokens[1:] if "=" in token]))
        areas[kind] += area
        devices += 1
    if devices == 0:
        raise MeasureError(f"{path}: no devices")
    return areas, devices


# ---- layout ----------------------------------------------------------------

def _gds_real(data):
    sign = -1 if data[0] & 0x80 else 1
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big") / 2 ** 56
    return sign * mantissa * 16.0 ** exponent


def gds_bbox(path, cell):
    """Width and height in um of every shape of one flat cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: layout is missing")
    data = path.read_bytes()
    unit_um = None
    structure = None
    element = None
    xs, ys = [], []
    offset = 0
    while offset < len(data):
        if offset + 4 > len(data):
            raise MeasureError(f"{path}: record cut short at byte {offset}")
        length, record = struct.unpack(">HB", data[offset:offset + 3])
        if length < 4 or offset + length > len(data):
            raise MeasureError(f"{path}: bad record length {length} at byte {offset}")
        body = data[offset + 4:offset + length]
        offset += length
        if record == 0x03:
            unit_um = _gds_real(body[8:16]) * 1e6
        elif record == 0x06:
            structure = body.rstrip(b"\0").decode("ascii", "replace")
        elif record == 0x07:
            structure = None
        elif record in (0x08, 0x2D):
            element = "shape"
        elif record == 0x0C:
            element = "text"
        elif record in (0x09, 0x0A, 0x0B):
            if structure == cell:
                raise MeasureError(f"{path}: {cell} holds paths or cell references, flatten it first")
            element = "other"
        elif record == 0x11:
            element = None
        elif record == 0x10 and structure == cell and element == "shape":
            points = struct.unpack(f">{len(body) // 4}i", body)
            xs.extend(points[0::2])
            ys.extend(points[1::2])
        elif record == 0x04:
            break
    if unit_um is None:
        raise MeasureError(f"{path}: no UNITS record")
    if not xs:
        raise MeasureError(f"{path}: cell {cell} has no shapes")
    return (max(xs) - min(xs)) * unit_um, (max(ys) - min(ys)) * unit_um


# ---- table -----------------------------------------------------------------

def block_rows(circuits, layouts):
    """One row a block: name, areas by kind (estimate only), area, source."""
    rows = []
    for cell, title in BLOCKS:
        if cell in layouts:
            width, height = gds_bbox(layouts[cell], cell)
            rows.append((title, None, width * height, f"layout ({width:.1f} um by {height:.1f} um)"))
        else:
            areas, _ = netlist_area(Path(circuits) / f"{cell}.spice")
            rows.append((title, areas, sum(areas.values()), "estimate"))
    return rows


def table(rows, check=None):
    lines = ["| Block | MOS (um²) | Resistors (um²) | Capacitors (um²) | PNPs (um²) | Area (um²) | Source |",
             "|---|---|---|---|---|---|---|"]
    for title, areas, area, source in rows:
        if areas is None:
            kinds = ["-"] * len(KINDS)
        else:
            kinds = [f"{areas[kind]:,.0f}" for kind in KINDS]
        lines.append(f"| {title} | " + " | ".join(kinds) + f" | {area:,.0f} | {source} |")
    total = sum(row[2] for row in rows)
    mixed = "layout and estimate" if any(row[1] is None for row in rows) else "estimate"
    lines.append(f"| Total | | | | | {total:,.0f} | {mixed} |")
    if check:
        lines += ["", check]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Area of each Wicorr block")
    parser.add_argument("--circuits", default="circuits")
    parser.add_argument("--layout", action="append", default=[], metavar="CELL=GDS",
                        help="take this cell's area from its drawn layout")
    arguments = parser.parse_args(argv)

    layouts = {}
    for entry in arguments.layout:
        cell, separator, gds = entry.partition("=")
        if not separator or not gds:
            parser.error(f"--layout {entry}: expected CELL=GDS")
        layouts[cell] = gds
    try:
        rows = block_rows(arguments.circuits, layouts)
        checks = []
        for cell, title in BLOCKS:
            if cell in layouts:
                areas, _ = netlist_area(Path(arguments.circuits) / f"{cell}.spice")
                checks.append(f"{title} by the same estimate from its netlist: "
                              f"{sum(areas.values()):,.0f} um², against its layout.")
        check = "\n".join(checks) or None
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(rows, check))
    return 0


if __name__ == "__main__":
    sys.exit(main())
