#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_core.py  Types out the core netlist from its sizes
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

# ---- sizes -----------------------------------------------------------------
UNITS_R2A     = 390     # R2/R0 from the tc sweep at tt
UNITS_R2B     = 380     # 2.6% below R2a, so node A leads node B with the PNPs off
UNITS_R0      = 30
TAP_BELOW     = (3, 5)  # k = 0.6, both strings tapped at exactly the same fraction
UNIT_WIDTH    = 1.41    # heads carry most of the string mismatch, and they shrink with width
UNIT_LENGTH   = 1.98    # 0.735 kohm at tt
MIRROR_W, MIRROR_L   = 5.0, 4.0
CASCODE_W, CASCODE_L = 40.0, 1.0
DIODE_W, DIODE_L     = 0.5, 4.5
SINK_W, SINK_L       = 3.0, 16.0

# unit legs of 2.5 uA: name, drain node, count
LEGS = [("a", "na", 2), ("b", "nb", 2), ("ref", "iref", 4), ("cas", "icas", 1),
        ("ota", "iota", 1), ("sns", "isense", 1)]


def junctions(width):
    return (f"ad={width * 0.29:.3f} as={width * 0.29:.3f} "
            f"pd={2 * (width + 0.29):.2f} ps={2 * (width + 0.29):.2f}")


def mos(name, drain, gate, source, body, width, length, note, device="pfet_01v8"):
    return (f"{name:<9} {drain:<6} {gate:<6} {source:<6} {body:<5} {'sky130_fd_pr__' + device:<28} "
            f"w={width:<5g} l={length:<4g} nf=1 {junctions(width)}  $ {note}")


def resistor(name, top, bottom, width, length, note):
    return f"{name:<9} {top:<6} {bottom:<6} vss   sky130_fd_pr__res_high_po w={width:g} l={length:g}  $ {note}"


def title(text):
    return "* ---- " + text + " " + "-" * max(4, 70 - len(text))


def string(prefix, top, bottom, count, tap=None, note=""):
    nodes = [top] + [f"{prefix}{index:03d}" for index in range(1, count)] + [bottom]
    if tap:
        numerator, denominator = TAP_BELOW
        if count * numerator % denominator:
            raise ValueError(f"{count} units cannot be tapped at {numerator}/{denominator}")
        nodes[count - count * numerator // denominator] = tap
    return [resistor(f"x{prefix}{index + 1:03d}", nodes[index], nodes[index + 1], UNIT_WIDTH, UNIT_LENGTH, note)
            for index in range(count)]


def netlist():
    rule = "* " + "-" * 76
    lines = [rule, "* wicorr_core.spice  Banba bandgap core with cascoded PMOS legs", rule,
             "* Typed out by gen_core.py beside this file. Edit the sizes there and rerun it.", "",
             ".subckt wicorr_core vdd vss vbp vcp ina inb iref icas iota isense", ""]

    # PNP array
    lines += [title("PNP array"),
              "* 3x3 common-centroid array with Q1 in the centre and the eight Q2 cells around it",
              "*   q2_1 q2_2 q2_3", "*   q2_8  q1  q2_4", "*   q2_7 q2_6 q2_5",
              f"{'xq1':<9} vss    vss    na     sky130_fd_pr__pnp_05v5_W3p40L3p40  $ unit emitter, centre cell"]
    lines += [f"{'xq2_' + str(index):<9} vss    vss    e2     sky130_fd_pr__pnp_05v5_W3p40L3p40"
              "  $ one of eight, N = 8 sets the dVbe" for index in range(1, 9)]
    lines.append("")

    # resistor strings
    unit = f"unit segment w={UNIT_WIDTH:g} l={UNIT_LENGTH:g}"
    numerator, denominator = TAP_BELOW
    tap = f"tapped at {numerator}/{denominator} of its height"
    lines += [title("R2a, node A to vss"), f"* {UNITS_R2A} units of the {unit}, {tap} (ina)"]
    lines += string("r2a", "na", "vss", UNITS_R2A, "ina", "unit, R2/R0 steps by five")
    lines += ["", title("R2b, node B to vss"),
              f"* {UNITS_R2B} units, {tap} (inb), 2.6% below R2a so that node A leads node B",
              "* with the PNPs off"]
    lines += string("r2b", "nb", "vss", UNITS_R2B, "inb", "unit, R2/R0 steps by five")
    lines += ["", title("R0, node B to the Q2 emitters")]
    lines += string("r0_", "nb", "e2", UNITS_R0, None, "unit, same as R2 so the ratio holds over T")
    lines.append("")

    # PMOS legs
    lines += [title("PMOS legs"),
              "* Unit leg of 2.5 uA: pfet_01v8 mirror device on vbp, pfet_01v8_lvt cascode on vcp,",
              "* both in the vdd well"]
    for tag, node, count in LEGS:
        for unit_index in range(1, count + 1):
            source = f"s{tag}{unit_index}"
            lines.append(mos(f"xm{tag}{unit_index}", source, "vbp", "vdd", "vdd", MIRROR_W, MIRROR_L,
                             "W/L 1.25 for a low gm/Id, 20 um2 for matching"))
            lines.append(mos(f"xc{tag}{unit_index}", node, "vcp", source, "vdd", CASCODE_W, CASCODE_L,
                             "lvt and wide for a low Vdsat, so isense keeps room at 125 C", "pfet_01v8_lvt"))
        lines.append("")

    # cascode gate bias
    lines += [title("cascode gate bias"),
              "* vcp sits one Vsg of a narrow lvt diode below vdd, so it follows the supply and the",
              "* cascodes' threshold. The diode's current is a quarter of iota, taken from the OTA's",
              "* bias diode on the iota net.",
              mos("xdcp", "vcp", "vcp", "vdd", "vdd", DIODE_W, DIODE_L,
                  "W/L 1/9 at a quarter of the legs' current, mirrors keep 100 mV over Vdsat", "pfet_01v8_lvt"),
              mos("xncp", "vcp", "iota", "vss", "vss", SINK_W, SINK_L,
                  "one unit of the OTA's iota diode, a quarter of iota", "nfet_01v8"),
              "* With no core current the sink is off and the diode takes vcp to vdd, where every",
              "* cascode is off. The start-up pulls vcp to vss while its pull-down is engaged.", ""]

    lines.append(".ends wicorr_core")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the Wicorr core netlist")
    parser.add_argument("output", nargs="?", default=Path(__file__).with_name("wicorr_core.spice"))
    arguments = parser.parse_args()
    Path(arguments.output).write_text(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
