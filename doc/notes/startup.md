# Wicorr start-up

## 1. Design

The start-up is a weak nfet_01v8 pull-down on vbp whose gate is held high while the core carries too little current. The core's isense leg feeds a string of four res_high_po segments to vss, and the voltage on that string drives the gate of a long nfet_01v8_lvt detector. While isense is low the detector is off, a chain of ten long pfets holds the pull-down gate at vdd, and the pull-down sinks 3.5 uA to 11.5 uA from vbp. Once isense times the string resistance passes the detector's threshold, the detector sinks more than the chain supplies, the gate falls and the pull-down lets go. If isense falls back below the same point, the detector turns off and the chain charges the gate again, so the cell re-engages and never latches off.

The string is the same res_high_po as the core resistors. The core current goes as a bandgap voltage over res_high_po, so isense times the string resistance does not depend on the resistor corner, and the release point as a fraction of the operating isense is set by the detector's threshold alone. The threshold falls with temperature, so the release fraction is lower at 125 C, where the PNPs conduct at a lower voltage and the node difference takes over the loop's direction at a lower current.

The string is kept short, so that isense stays near 1.0 V at 125 C and the core's isense cascode keeps its saturation. A short string needs a detector with a low threshold, hence the lvt device. Its long channel keeps it weak. During the first pull isense overshoots to several times its final value, and a strong detector then drops the gate so fast that the core collapses before the OTA has taken over (section 6).

A 2 pF MIM capacitor sits between the pull-down gate and vdd. After the first pull has brought the core up, the gate voltage can only change at the detector's and the chain's currents over 2 pF, so the core dwells near the release point for several microseconds. The pull-down gate is also brought out as gate and drives the OTA's hold input, so the OTA's output stage stays off while the pull-down is on. As the gate falls through the dwell the OTA is let go and takes the loop over. The capacitor goes to vdd so that the gate follows a supply ramp and the pull-down is on from the start.

## 2. Ports

The cell `wicorr_startup` has the ports below.

| Port   | Direction   | Range                           | Function                                    |
|--------|-------------|---------------------------------|---------------------------------------------|
| vdd    | supply      | 1.62 V to 1.98 V                | Gate bias chain and timing capacitor        |
| vss    | ground      | 0 V                             | Sources, bodies and string return           |
| vbp    | output      | 0.3 V to vdd                    | Pull-down on the core's PMOS gate line      |
| isense | input       | 0 uA to 2.95 uA, at most 1.01 V | One cascoded core leg, sunk by the string   |
| gate   | output      | 0 V to vdd                      | Pull-down gate, drives the OTA's hold input |

## 3. Sizing

The devices are listed in the table below. The pfet chain uses w = 0.5 um, because w = 0.42 um at l = 20 um stops ngspice at the ss corner with a negative Pclm.

| Group          | Device              | Instances | W (um) | L (um) | Reason                                                  |
|----------------|---------------------|-----------|--------|--------|---------------------------------------------------------|
| Sense string   | res_high_po         | 4         | 0.35   | 92     | 370 kohm in all, 0.92 V at 2.5 uA and tt                |
| Detector       | nfet_01v8_lvt       | 1         | 0.5    | 16     | Low threshold for the short string, weak pull on the gate |
| Gate bias      | pfet_01v8           | 10        | 0.5    | 20     | 31 nA to 106 nA, gates on vss                           |
| Timing         | cap_mim_m3_1        | 1         | 32     | 32     | 2 pF from the gate to vdd                               |
| Pull-down      | nfet_01v8           | 1         | 0.42   | 4      | Over 3 uA at vbp of 0.3 V at ss and 125 C               |

## 4. Block figures

The figures of this section come from `make records` (`doc/records/startup_release.txt`), which runs the block bench `startup_release.sp` through `signoff sim` with `benches/blocks/blocks.toml` at every sign-off and crossing corner, at -40 C and 125 C. The bench takes the operating point of the whole circuit with its outputs at 0.9 V, then switches it off and sweeps isense from 0 uA to 4 uA and back into three copies of the cell, with vbp held at 0.3 V, at half the supply and at the supply. The hold point is the isense at which the pull-down has lost 10% of its strength, and the release point is the isense at which it has fallen to 0.1 uA. Both are given as fractions of the operating isense.

### 4.1 Release against the operating isense

The figures at -40 C are listed below with vbp at 0.3 V. A corner pair that differs in temperature only gives the same figures, so one row is given for it. The OTA source current is the operating current of the OTA's output stage (its four output units), which the start-up's gate holds off until release.

| Corner                      | Operating isense (uA) | isense voltage (V) | Pull-down at 0.3 V (uA) | OTA source (uA) | Hold fraction | Release fraction | Chain (nA) |
|-----------------------------|-------|-------|-------|------|-------|-------|-----|
| tt                          | 2.487 | 0.894 | 8.82  | 4.82 | 0.592 | 0.669 | 63  |
| ss_cold                     | 2.211 | 0.875 | 6.40  | 4.04 | 0.605 | 0.674 | 34  |
| ff_hot                      | 2.871 | 0.910 | 11.47 | 5.92 | 0.581 | 0.664 | 106 |
| ss_hot, ss_rlow_cold, ss_rlow_hot | 2.915 | 0.864 | 6.40 | 5.45 | 0.612 | 0.682 | 34 |
| ss_cold_198                 | 2.212 | 0.876 | 8.64  | 4.63 | 0.655 | 0.746 | 87  |
| ff_hot_162, ff_cold_162     | 2.868 | 0.910 | 8.64  | 5.15 | 0.532 | 0.595 | 40  |
| ff_rhigh_cold, ff_rhigh_hot | 2.176 | 0.922 | 11.47 | 4.46 | 0.573 | 0.657 | 106 |
| sf_cold, sf_hot             | 2.481 | 0.892 | 7.93  | 4.41 | 0.528 | 0.586 | 31  |
| fs_cold, fs_hot             | 2.488 | 0.894 | 7.04  | 4.57 | 0.605 | 0.679 | 44  |

At -40 C the release fraction spans 0.586 (sf) to 0.746 (ss at 1.98 V), so every corner and crossing releases above 0.55 of its operating isense. The spread of 1.27:1 comes mostly from the chain current, which rises with the supply. At 125 C the release fraction spans 0.467 (sf) to 0.611 (ss at 1.98 V).

The down sweep engages again at the release point in every run (engage_ua_low in the record), so the cell has no hysteresis. With the first OTA this column was the bounded current of its three load units, and the pull-down had to exceed it. The pull-down no longer has to overcome the OTA, because its gate holds the OTA's output off while it is engaged. The ratio of the two in the record (pull_over_source_low) is therefore no longer a margin, and it falls to 0.44 at ss_hot and 125 C, where 3.48 uA meets an operating output current of 7.99 uA.

### 4.2 isense headroom

`make saturation` (`doc/records/saturation.txt`) prints Vds less Vdsat of every MOS of the whole circuit at the 15 corners. The isense cascode (xcore.xcsns1) keeps at least 38.0 mV at every corner, the least at ff_hot_162 and 40.4 mV at fs_hot, with the vdd-referred cascode bias of the core (core and OTA design notes, section 2). The highest operating isense voltage in the release record is 1.006 V, at ff_rhigh and 125 C. Every device outside the named exemptions is saturated at every corner.

## 5. Whole-circuit start-up

The startup bench of the sign-off runs a 10 us supply ramp and a zero-state start of the whole circuit in one deck, at -40 C and 125 C and at 1.62 V and 1.98 V for each corner. The settling time is the last exit from a 5% band around the deck's own DC solution, counted from the end of the ramp in the ramp case and from time zero in the zero-state case, and never below 0.

### 5.1 Settling at the corners

The longest settling time of each corner over the four conditions is listed below. The sign-off corners come from `make peak` (`doc/records/startup_peak.txt`), and the crossing corners from the sign-off run of `signoff/crossings.toml` in `make check` at the six cold crossings.

| Corner        | Longest settling (us) | Condition         |
|---------------|-----------------------|-------------------|
| tt            | 10.09                 | -40 C, 1.62 V     |
| ss_cold       | 12.52                 | -40 C, 1.62 V     |
| ff_hot        | 8.20                  | -40 C, 1.62 V     |
| ss_hot        | 10.22                 | -40 C, 1.62 V     |
| ss_cold_198   | 12.52                 | -40 C, 1.62 V     |
| ff_cold_162   | 8.20                  | -40 C, 1.62 V     |
| ss_rlow_cold  | 10.22                 | -40 C, 1.62 V     |
| ff_rhigh_cold | 10.43                 | -40 C, 1.62 V     |
| sf_cold       | 11.66                 | -40 C, 1.62 V     |
| fs_cold       | 9.45                  | -40 C, 1.62 V     |

The longest settling is 12.52 us against the limit of 20 us. At the four sign-off corners the zero-state start is the slower case under every condition. With the resistor-made cascode gate of the core the longest was 7.76 us. The vdd-referred gate lets the legs overshoot further during the first pull (section 5.2), and at -40 C and 1.62 V the outputs then fall well below their final value while the OTA's sink reference starts, before they settle.

### 5.2 Peak output current

In the zero-state case the pull-down drives vbp low before the OTA takes over, and each output overshoots for a few hundred nanoseconds. The startup post script prints the peak over the DC value as peak_ratio for each case and output. `make peak` gives 6.04 to 14.5 for the zero-state case at the four sign-off corners, the highest at 1.98 V, and 4.02 to 14.4 for the ramp case. Over the 30 mismatch seeds of section 5.4 the peak reaches 15.7 (ss_cold, -40 C, 1.98 V). With the resistor-made cascode gate of the core the cascodes held each leg back as its current rose, and the peaks were 2.06 to 4.31 and 2.11 to 3.19. The vdd-referred gate has no such limit, so the peak is now set by how far the pull-down takes vbp before it lets go, and by the kick that o1 gives vbp through the Miller capacitor when the keeper releases it. The start-up plan's goal of 2.5 is not yet a row and stands in `signoff/pending`.

### 5.3 OTA offset

`make records` runs `startup_skew.sp`, a zero-state start with a source of 5.65 mV in series with the OTA's non-inverting input, with either sign, at ss_cold and at ss_cold_198, where the release fraction is highest (`doc/records/startup_skew_ss_cold.txt`). Both signs start and end at their DC value at both corners. With +5.65 mV the output settles at 9.72 uA and stays within 5% after 9.06 us at ss_cold and 6.02 us at ss_cold_198. With -5.65 mV the output falls to 7.96 uA, the operating isense falls with it, and the outputs stay within 5% after 9.61 us at ss_cold and 6.48 us at ss_cold_198. With the resistor-made cascode gate the four cases took 3.40 us to 6.03 us.

### 5.4 Mismatch seeds

`make records` runs the startup bench on 30 fixed mismatch seeds at tt (-40 C, both supplies), and at ss_cold and ff_hot (-40 C and 125 C, both supplies). The records are `doc/records/startup_seeds_cold.txt`, `startup_seeds_ss_cold.txt` and `startup_seeds_ff_hot.txt`, all made with the present OTA and the vdd-referred cascode bias. The results are listed below.

| Corner  | Temp (C) | Supply (V) | Settling over the seeds (us) |
|---------|----------|------------|------------------------------|
| tt      | -40      | 1.62       | 7.89 to 10.52                |
| tt      | -40      | 1.98       | 4.56 to 7.59                 |
| ss_cold | -40      | 1.62       | 10.80 to 13.09               |
| ss_cold | -40      | 1.98       | 6.22 to 8.93                 |
| ss_cold | 125      | 1.62       | 7.92 to 10.08                |
| ss_cold | 125      | 1.98       | 5.57 to 8.06                 |
| ff_hot  | -40      | 1.62       | 6.08 to 8.51                 |
| ff_hot  | -40      | 1.98       | 3.36 to 17.46                |
| ff_hot  | 125      | 1.62       | 4.81 to 7.02                 |
| ff_hot  | 125      | 1.98       | 3.02 to 5.54                 |

Every seed starts and settles within 20 us. The slowest is 17.46 us at ff_hot, -40 C and 1.98 V, where the spread is widest. With the resistor-made cascode gate of the core the slowest seeds at -40 C and 1.98 V took 20.66 us at tt and 23.35 us at ss_cold, against 4.52 us and 4.33 us without mismatch. At -40 C and 1.98 V the start-up's release point is highest, so a seed whose OTA offset favours less current dwells near it. A weaker hold inverter, which releases the OTA closer to the pull-down's own threshold, cut those two cases only to 18.5 us and 20.7 us on the same seeds, and was not kept. The kit draws mismatch per device in netlist order, so the samples of the two designs are different parts, and only the 30-seed figures carry over. The seed rows of the start-up plan are not built yet and stand in `signoff/pending`. A seed whose DC value of any output lay outside the 8.0 uA to 12.5 uA window would be printed as the whole span of 50 us, so no seed puts an output outside it. A settling time of 0 means that the output of the ramp copy was already within 5% at the end of the ramp. The startup row has no mismatch samples, so these runs gate nothing.

## 6. Design-failure notes

**Sharp release oscillated.** The first cut had a 1/2 detector, no capacitor on the gate and a 352 kohm string. In the zero-state case it never settled at tt or ss_cold, and at ss_cold it also failed the ramp. Every fast pull on vbp drives the OTA's first-stage output down through the Miller capacitor, and node B lags node A while the current falls, so the second stage never turns on and the pull-down and the OTA load alone set vbp. The weak detector and the gate capacitor fixed it, because they make the core dwell near the release point long enough for the OTA to take over.

**Gate capacitor to vss held the pull-down off during the ramp.** With the capacitor from the gate to vss, the chain could not charge it while the supply rose, so the gate stayed near 0 V through the ramp and the outputs stayed near zero long after it. The capacitor was moved to vdd, and the gate now follows the ramp.

**Release too close to the operating point.** With a 352 kohm string the release was 0.78 of the operating isense at ss_cold, and against an OTA offset in the direction of less current the pull-down stayed engaged and held isense at the release point. The string was lengthened, and the release is now kept below 0.75 at every corner at -40 C.

**Trapezoidal ringing in the output currents.** With the default trapezoidal integration, the zero-state output currents alternated by about 10% on successive steps at the DC point while every node voltage sat at its DC value. The start-up decks use Gear integration.

**isense cascode out of saturation at 125 C.** A 424 kohm string and an nfet_01v8 detector held isense near 1.1 V at 125 C, and the core's isense cascode was 78 mV short of saturation at ff_hot_162 and 90 mV short at fs_hot (saturation bench). The string was shortened to 370 kohm and the detector changed to nfet_01v8_lvt, so isense stays at 1.01 V or less at 125 C (section 4.1).

**Short lvt detector collapsed the core.** With the short string, an nfet_01v8_lvt detector of l = 8 um let the core collapse after the first pull, because during the overshoot of isense it dropped the gate by 1 V in about 0.3 us. The chain then had to recharge the gate, and the zero-state start at ff_rhigh_cold, -40 C and 1.62 V settled in 16.4 us (startup bench). Widening it to w = 0.8 um made this worse, 33.6 us at the same condition. Lengthening the channel to 16 um halved its pull, and the longest settling over the corners and crossings then came to 10.84 us.

## 7. Open items

Re-engagement after a collapse of the core is set by the chain's 31 nA to 106 nA into 2 pF, so the gate takes tens of microseconds to rise again. A faster re-engagement needs either more chain current, which the quiescent budget does not allow, or a second charge path that turns off once the core runs. No committed bench times a re-engagement.

The release fraction at ss and 1.98 V is 0.746 at -40 C. With the OTA offset skewed by -5.65 mV the output and the operating isense fall by about 10% from the 8.85 uA of the dc bench, and the release then lies at about 0.83 of the operating isense. The skew bench still starts there, in 3.40 us, but the margin is thin, and the chain current's rise with the supply is its cause.
