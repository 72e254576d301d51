# Wicorr start-up

## 1. Design

The start-up is a weak nfet_01v8 pull-down on vbp whose gate is held high while the core carries too little current. The core's isense leg feeds a string of four res_high_po segments to vss, and the voltage on that string drives the gate of an nfet_01v8_lvt detector. While isense is low the detector is off, a chain of ten long pfets holds the pull-down gate at vdd, and the pull-down sinks 3.5 uA to 11.5 uA from vbp. Once isense times the string resistance passes the detector's threshold, the detector sinks more than the chain supplies, the gate falls and the pull-down lets go. If isense falls back below the same point, the detector turns off and the chain charges the gate again, so the cell re-engages and never latches off.

The same gate drives a second switch, from the core's cascode gate vcp to vss. With no core current the core's cascode bias carries nothing, its diode takes vcp towards vdd and every cascode is off, so pulling vbp down alone would start nothing. While the gate is high the switch holds vcp at vss, so each leg conducts as soon as vbp falls; once the gate has fallen it is off and draws nothing.

The string is the same res_high_po as the core resistors. The core current goes as a bandgap voltage over res_high_po, so isense times the string resistance does not depend on the resistor corner, and the release point as a fraction of the operating isense is set by the detector's threshold alone. The threshold falls with temperature, so the release fraction is lower at 125 C, where the PNPs conduct at a lower voltage and the node difference takes over the loop's direction at a lower current. The string is kept short, so that isense stays near 1.0 V at 125 C and the core's isense cascode keeps its saturation. A short string needs a detector with a low threshold, hence the lvt device.

The release is prompt. The gate node carries 0.2 pF to vdd, and the detector (w = 0.5 um, l = 8 um) discharges it once isense passes the release point about twenty times faster than the earlier 2 pF gate and l = 16 um detector did (a tenth of the capacitance, twice the pull), so the first pull stops near the operating point. The pull-down gate is also brought out as gate and drives the OTA's hold input. The OTA turns hold into its own hold signal through an inverter whose threshold lies well above the pull-down's, so as the gate falls the OTA is let go while the pull-down still pulls, and the two together drive the core past the release point at once rather than leaving it to dwell there (OTA design notes, section 1). The capacitor goes to vdd so that the gate follows a supply ramp and the pull-down is on from the start.

## 2. Ports

The cell `wicorr_startup` has the ports below.

| Port   | Direction   | Range                           | Function                                    |
|--------|-------------|---------------------------------|---------------------------------------------|
| vdd    | supply      | 1.62 V to 1.98 V                | Gate bias chain and timing capacitor        |
| vss    | ground      | 0 V                             | Sources, bodies and string return           |
| vbp    | output      | 0.3 V to vdd                    | Pull-down on the core's PMOS gate line      |
| vcp    | output      | 0 V to vdd                      | Pull-down on the core's cascode gate        |
| isense | input       | 0 uA to 2.95 uA, at most 1.01 V | One cascoded core leg, sunk by the string   |
| gate   | output      | 0 V to vdd                      | Pull-down gate, drives the OTA's hold input |

## 3. Sizing

The devices are listed in the table below. The pfet chain uses w = 0.5 um, because w = 0.42 um at l = 20 um stops ngspice at the ss corner with a negative Pclm.

| Group          | Device              | Instances | W (um) | L (um) | Reason                                                  |
|----------------|---------------------|-----------|--------|--------|---------------------------------------------------------|
| Sense string   | res_high_po         | 4         | 0.35   | 92     | 370 kohm in all, 0.92 V at 2.5 uA and tt                |
| Detector       | nfet_01v8_lvt       | 1         | 0.5    | 8      | Low threshold for the short string, strong enough for a prompt release |
| Gate bias      | pfet_01v8           | 10        | 0.5    | 20     | 31 nA to 106 nA, gates on vss                           |
| Timing         | cap_mim_m3_1        | 1         | 10     | 10     | 0.2 pF from the gate to vdd, four times the gate's other load |
| Pull-down      | nfet_01v8           | 1         | 0.42   | 4      | Over 3 uA at vbp of 0.3 V at ss and 125 C               |
| vcp switch     | nfet_01v8           | 1         | 1      | 1      | Far above the cascode bias diode's pull with vcp at vss |

## 4. Block figures

The figures of this section come from `make records` (`doc/records/startup_release.txt`), which runs the block bench `startup_release.sp` through `signoff sim` with `benches/blocks/blocks.toml` at every sign-off and crossing corner, at -40 C and 125 C. The bench takes the operating point of the whole circuit with its outputs at 0.9 V, then switches it off and sweeps isense from 0 uA to 4 uA and back into three copies of the cell, with vbp held at 0.3 V, at half the supply and at the supply. The hold point is the isense at which the pull-down has lost 10% of its strength, and the release point is the isense at which it has fallen to 0.1 uA. Both are given as fractions of the operating isense.

### 4.1 Release against the operating isense

The figures at -40 C are listed below with vbp at 0.3 V. A corner pair that differs in temperature only gives the same figures, so one row is given for it. The OTA source current is the operating current of the OTA's output stage (its four output units), which the OTA's clamp holds at the edge of conduction until release.

| Corner                      | Operating isense (uA) | isense voltage (V) | Pull-down at 0.3 V (uA) | OTA source (uA) | Hold fraction | Release fraction | Chain (nA) |
|-----------------------------|-------|-------|-------|------|-------|-------|-----|
| tt                          | 2.487 | 0.894 | 8.82  | 4.84 | 0.560 | 0.626 | 63  |
| ss_cold                     | 2.211 | 0.875 | 6.40  | 4.05 | 0.575 | 0.638 | 34  |
| ff_hot                      | 2.870 | 0.910 | 11.47 | 5.94 | 0.545 | 0.615 | 106 |
| ss_hot, ss_rlow_cold, ss_rlow_hot | 2.915 | 0.864 | 6.40 | 5.48 | 0.583 | 0.645 | 34 |
| ss_cold_198                 | 2.212 | 0.876 | 8.64  | 4.65 | 0.619 | 0.695 | 87  |
| ff_hot_162, ff_cold_162     | 2.868 | 0.910 | 8.64  | 5.18 | 0.503 | 0.559 | 40  |
| ff_rhigh_cold, ff_rhigh_hot | 2.176 | 0.922 | 11.47 | 4.48 | 0.538 | 0.607 | 106 |
| sf_cold, sf_hot             | 2.481 | 0.892 | 7.93  | 4.43 | 0.499 | 0.552 | 31  |
| fs_cold, fs_hot             | 2.488 | 0.894 | 7.04  | 4.59 | 0.576 | 0.641 | 44  |

At -40 C the release fraction spans 0.552 (sf) to 0.695 (ss at 1.98 V), so every corner and crossing releases above 0.55 of its operating isense. The spread of 1.26:1 comes mostly from the chain current, which rises with the supply. At 125 C the release fraction spans 0.420 (sf) to 0.550 (ss at 1.98 V). The detector of l = 8 um pulls twice as hard as the earlier l = 16 um one, so each fraction is about 0.04 lower than with it (0.586 to 0.746 at -40 C).

The down sweep engages again at the release point in every run (engage_ua_low in the record), so the cell has no hysteresis. With the first OTA the OTA source column was the bounded current of its three load units, and the pull-down had to exceed it. The pull-down no longer has to overcome the OTA, because while it is engaged the OTA's output is clamped at the edge of conduction. The ratio of the two in the record (pull_over_source_low) is therefore no longer a margin, and it falls to 0.43 at ss_hot and 125 C, where 3.48 uA meets an operating output current of 8.02 uA.

### 4.2 isense headroom

`make saturation` (`doc/records/saturation.txt`) prints Vds less Vdsat of every MOS of the whole circuit at the 15 corners. The isense cascode (xcore.xcsns1) keeps at least 38.0 mV at every corner, the least at ff_hot_162 and 40.4 mV at fs_hot, with the vdd-referred cascode bias of the core (core and OTA design notes, section 2). The highest operating isense voltage in the release record is 1.006 V, at ff_rhigh and 125 C. Every device outside the named exemptions is saturated at every corner.

## 5. Whole-circuit start-up

The startup bench of the sign-off runs three cases of the whole circuit in one deck, at -40 C and 125 C and at 1.62 V and 1.98 V for each corner: a 10 us supply ramp, a zero-state start, and a collapse, in which a pfet_01v8 in the bench pulls vbp to vdd for 1 us from the operating point. The settling time is the last exit from a 5% band around the deck's own DC solution, counted from the end of the ramp, from time zero, or from the end of the collapse pull, and never below 0. The locked startup row judges the two power-up cases (settle_us), the project's row startup_collapse the collapse (collapse_us), and startup_peak the peak over final of every case and output (peak_ratio).

### 5.1 Settling and peak at the corners

The worst of each corner over the four conditions is listed below. The sign-off corners come from `make peak` (`doc/records/startup_peak.txt`), and the crossing corners from the sign-off run of `signoff/crossings.toml` in `make check`.

| Corner        | Power-up settling (us) | Condition     | Collapse (us) | Peak over final | Condition of the peak |
|---------------|------------------------|---------------|---------------|-----------------|-----------------------|
| tt            | 7.64                   | -40 C, 1.62 V | 3.79          | 1.61            | zero state, -40 C, 1.98 V |
| ss_cold       | 7.71                   | -40 C, 1.62 V | 4.14          | 1.77            | zero state, -40 C, 1.98 V |
| ff_hot        | 9.90                   | 125 C, 1.62 V | 3.44          | 1.46            | zero state, -40 C, 1.98 V |
| ss_hot        | 7.06                   | -40 C, 1.62 V | 3.27          | 1.85            | zero state, -40 C, 1.98 V |
| crossings     | 11.95 (ff_rhigh_cold)  | 125 C, 1.62 V | 4.35 (ff_rhigh_cold, 125 C, 1.62 V) | 2.10 (fs_cold) | zero state, -40 C, 1.98 V |

The figures are on the extracted core and bank. Every case settles within 12 us against the limit of 20 us, every collapse recovers within 4.4 us, and no output rises above 2.10 times its final value against the goal of 2.5. The zero-state start carries the highest peak, most at 1.98 V, where the pull-down and the sink pull vbp down fastest before the release. After a supply ramp the peak is at most 1.15. Both power-up cases fall well below final after the release before they settle, the zero-state start at every condition and the ramp start at -40 C (dip_ratio in the same record, section 7). In the collapse the outputs fall to zero during the pull and come back without overshoot (peak 1.01 at most), because the OTA's sink, which keeps running, pulls vbp down again as soon as the bench lets go. Before the redesign the peaks were 4.02 to 14.5 times final and the slowest start took 12.52 us (`make peak` on that design).

### 5.2 Mismatch seeds

The rows startup_seeds and startup_seeds_peak of `signoff/wicorr.toml` run the startup bench on 30 fixed seeds at ss_cold, -40 C and 1.98 V in every sign-off run. `make check` gives a slowest start of 6.88 us (limit 20 us) and a highest peak of 1.93 (goal 2.5) over the 30 samples on the extracted core and bank. `make seeds` runs the same bench on 30 seeds at tt and ff_hot at both temperature and supply ends (`doc/records/startup_seeds_tt.txt` and `startup_seeds_ff_hot.txt`), with the results below. Those records were made before the core was drawn, on its schematic, and were not made again.

| Corner | Temp (C) | Supply (V) | Settling, power-up (us) | Collapse (us) | Peak over final |
|--------|----------|------------|-------------------------|---------------|-----------------|
| tt     | -40      | 1.62       | 5.15 to 12.02           | 3.00 to 8.22  | 1.52            |
| tt     | -40      | 1.98       | 2.83 to 6.88            | 2.79 to 4.54  | 1.67            |
| tt     | 125      | 1.62       | 5.10 to 9.05            | 3.61 to 4.32  | 1.25            |
| tt     | 125      | 1.98       | 4.42 to 7.32            | 3.56 to 4.23  | 1.58            |
| ff_hot | -40      | 1.62       | 5.65 to 14.32           | 2.82 to 7.54  | 1.51            |
| ff_hot | -40      | 1.98       | 2.89 to 6.60            | 2.51 to 4.12  | 1.47            |
| ff_hot | 125      | 1.62       | 4.59 to 10.42           | 3.29 to 3.91  | 1.22            |
| ff_hot | 125      | 1.98       | 4.19 to 7.53            | 3.22 to 3.80  | 1.48            |

Every seed starts, settles within 14.4 us and recovers from the collapse within 8.3 us, and no seed's output rises above 1.67 times its final value. The slowest seeds start at -40 C and 1.62 V at both corners.

The kit draws mismatch per device in netlist order, so a changed netlist draws other parts under the same seed numbers, and only the 30-seed figures carry over between designs. With the resistor-made cascode gate the slowest seeds at -40 C and 1.98 V took 20.66 us at tt and 23.35 us at ss_cold, and with the vdd-referred gate before the redesign 17.46 us at ff_hot, with peaks up to 15.7.

### 5.3 OTA offset

`make records` runs `startup_skew.sp`, a zero-state start with a source of 5.65 mV in series with the OTA's non-inverting input, with either sign, at ss_cold and at ss_cold_198, where the release fraction is highest (`doc/records/startup_skew_ss_cold.txt`). Both signs start and end at their DC value at both corners. With +5.65 mV the output settles at 9.72 uA and stays within 5% after 5.50 us at ss_cold and 6.02 us at ss_cold_198. With -5.65 mV the output falls to 7.96 uA, the operating isense falls with it, and the outputs stay within 5% after 10.34 us at ss_cold and 7.14 us at ss_cold_198. Before the hand-over was redesigned the four cases took 6.02 us to 9.61 us.

## 6. Design-failure notes

**Sharp release oscillated.** The first cut had a 1/2 detector, no capacitor on the gate and a 352 kohm string. In the zero-state case it never settled at tt or ss_cold, and at ss_cold it also failed the ramp. Every fast pull on vbp drives the OTA's first-stage output down through the Miller capacitor, and node B lags node A while the current falls, so the second stage never turns on and the pull-down and the OTA load alone set vbp. The weak detector and the gate capacitor fixed it, because they make the core dwell near the release point long enough for the OTA to take over.

**Gate capacitor to vss held the pull-down off during the ramp.** With the capacitor from the gate to vss, the chain could not charge it while the supply rose, so the gate stayed near 0 V through the ramp and the outputs stayed near zero long after it. The capacitor was moved to vdd, and the gate now follows the ramp.

**Release too close to the operating point.** With a 352 kohm string the release was 0.78 of the operating isense at ss_cold, and against an OTA offset in the direction of less current the pull-down stayed engaged and held isense at the release point. The string was lengthened, and the release is now kept below 0.75 at every corner at -40 C.

**Trapezoidal ringing in the output currents.** With the default trapezoidal integration, the zero-state output currents alternated by about 10% on successive steps at the DC point while every node voltage sat at its DC value. The start-up decks use Gear integration.

**isense cascode out of saturation at 125 C.** A 424 kohm string and an nfet_01v8 detector held isense near 1.1 V at 125 C, and the core's isense cascode was 78 mV short of saturation at ff_hot_162 and 90 mV short at fs_hot (saturation bench). The string was shortened to 370 kohm and the detector changed to nfet_01v8_lvt, so isense stays at 1.01 V or less at 125 C (section 4.1).

**Short lvt detector collapsed the core.** With the short string, an nfet_01v8_lvt detector of l = 8 um let the core collapse after the first pull, because during the overshoot of isense it dropped the gate by 1 V in about 0.3 us. The chain then had to recharge the gate, and the zero-state start at ff_rhigh_cold, -40 C and 1.62 V settled in 16.4 us (startup bench). Widening it to w = 0.8 um made this worse, 33.6 us at the same condition. Lengthening the channel to 16 um halved its pull, and the longest settling over the corners and crossings then came to 10.84 us.

**Slow detector behind a 2 pF gate.** With the vdd-referred cascode gate, the 2 pF gate capacitor and the l = 16 um detector let the pull-down keep pulling well after the core had passed the release point, and the legs, whose cascodes now had no resistor-made limit, reached 4 to 14.5 times their final current (`make peak` on that design). The gate capacitor became 0.2 pF. With the OTA's hold still driven at the pull-down's own threshold, 0.1 pF left the ramp case at -40 C and 1.62 V unsettled at ss_cold and ss_hot (startup bench, 50 us, the whole span) and took 27.8 us at tt, so 0.2 pF was kept.

**Strong detector before the OTA's skewed hold.** A detector of l = 8 um cut the peaks to 1.62 or less at the sign-off corners, but while the OTA's holds still let go at the pull-down's threshold, the zero-state start at ff_hot, 125 C and 1.98 V stuck at 3.4 times final (startup bench, 50 us). With the skewed hold inverter of the OTA the same detector starts every case; with l = 16 um and the skewed hold the zero-state peaks were 2.4 to 2.7 at -40 C and 1.98 V.

**Slow pull on the cascode gate.** The core's own start device pulled vcp down only through its 58 nA or so, so during a start vbp had fallen most of the way to vss before any leg conducted, and the first pull then overshot by the most. The start-up's switch on vcp holds it at vss from the start, the legs conduct as soon as vbp falls, and with it the core's start device changed no figure of the startup bench and was removed.

**Pull-down no longer the only start path.** Once the OTA's sink ran from power-up, the planted fault `startup_pulldown_off`, the pull-down's gate on vss, stopped failing row startup: the sink pulls vbp down during hold, and the core starts at every corner, at worst in 15.5 us (ss_cold, -40 C, 1.62 V) in the fault run of `signoff/wicorr.toml`. Removing the redundancy to catch the fault would weaken the design, so the fault stays as a listed miss in `signoff/pending`.

## 7. Open items

**Hand-over rule.** The start-up plan asks that after a release the core never falls below the release point. The startup bench prints dip_ratio, the lowest output current over its final value once the output has first reached 90% of it, for both power-up cases. `make peak` gives 0.05 to 0.24 in the zero-state start at the four corners, and 0.07 to 0.60 in the ramp start at -40 C (0.90 at 125 C), on the extracted core and bank, so the rule is not met, and it stands in `signoff/pending` as startup_handover. The outputs come back within the settling times of section 5, through the OTA or through the start-up's re-arming. After the release the OTA's output sources more than its sink until the held first stage, its cascode gate and its mirror load's gate have returned to their operating points, and meanwhile vbp rises above its final level. Three attempts are recorded:

1. The keeper to vdd of the earlier hand-over (OTA design notes, section 8): o1 fell by a whole Vsg after the release, and the outputs fell far below final before they settled.
2. The present clamp and first-stage holds: dips of 0.06 to 0.26 in the zero-state start (`make peak`).
3. Trials on the present design, each with the startup bench at the four corners and stopped once the zero-state start at ff_hot had shown its dip: a clamp diode of pfet_01v8_lvt units, a clamp diode four times wider, and cascodes left on during hold with weaker folding-node holds. The zero-state start at ff_hot still fell to 0.06 to 0.11 of final, and the lvt clamp raised the peak to 3.6.

A hand-over that meets the rule likely needs the first stage to keep its operating point through hold, with its output absorbed rather than its cascodes cut off, and o1 held stiffly at a level derived from the sink's current.

**Planted fault.** The planted fault `startup_pulldown_off` is no longer caught (section 6) and stands in `signoff/pending`.

**Drawing.** The start-up and its switch on vcp are schematics with wire-load estimates; they are drawn with the OTA and the top cell.
