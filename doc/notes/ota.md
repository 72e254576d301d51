# OTA design notes

## 1. Design

The OTA holds the two tap voltages of the core equal by driving vbp, the common gate line of the core's PMOS legs. Its output device is a PMOS common-source stage with its source on vdd, and its Miller capacitor closes around that device, so above the loop's crossover vbp is held to vdd through the output's 1/gm and every leg keeps its Vsg through a supply edge. The first OTA had an NMOS output to vss, and its Miller capacitor held vbp to vss above the crossover, so the outputs followed a supply step by +49% and -77% at tt.

The first stage is a folded cascode behind the pfet_01v8_lvt input pair. The pair's drains sit at the folding nodes f1 and f2, near 0.2 V to 0.35 V, which gives the pair room at 125 C, where the taps fall to 0.31 V. A pfet_01v8 mirror load puts the first-stage output o1 one Vsg below vdd, so o1 is referred to vdd as well. The ports and the top cell's wiring are unchanged: inb drives inp, ina drives inn, and a rise of node B against node A raises vbp.

The second stage sinks its current through eight NMOS units whose bias comes from a reference of the OTA's own, a beta multiplier, which runs from power-up. Every other current of the OTA is a copy of iota, the core leg that biases it. The start-up's pull-down gate is brought out as hold and drives the OTA. A skewed inverter (a strong pfet_01v8_lvt over a weak nfet_01v8) turns hold into kb and, through a buffer, hb, with a threshold well above the pull-down's own, so the OTA is let go while the pull-down still pulls. While hb is high:

- the folding nodes f1 and f2 and the cascode gate vcn sit at vss, so the input pair stays in saturation with its tail at its operating level but the first stage drives nothing into o1;
- a switch ties o1 to a diode of four copies of the output unit, so o1 sits where the output units just conduct, and the OTA sources nothing into vbp against the pull-down;
- the sink runs, so the OTA pulls vbp down with the pull-down, and a switch from vdd into the reference's nr node starts the reference within the first microsecond.

When hold falls the sink is already running and o1 has only to move from the edge of conduction to its operating level. The first stage's cascode gate and its mirror load, cut off during hold, have to return to their operating points, and meanwhile the output sources more than the sink, so the core falls well below the release point before it settles (start-up design notes, section 7). The ports of the OTA and the start-up, listed below, follow from the hold pin and from the start-up's switch on the core's cascode gate.

| Cell           | Ports (in order)                            |
|----------------|---------------------------------------------|
| wicorr_ota     | vdd vss inp inn out ibias hold              |
| wicorr_startup | vdd vss vbp vcp isense gate                 |

The top cell joins the start-up's gate to the OTA's hold on the net hold, and the start-up's vcp to the core's cascode gate.

## 2. Devices

The devices are listed below. The NMOS current sources of the first stage repeat one unit (w = 3 um, l = 16 um) at a quarter of iota.

| Group              | Device          | Instances | W (um) | L (um) | Reason                                                              |
|--------------------|-----------------|-----------|--------|--------|---------------------------------------------------------------------|
| Bias diode         | nfet_01v8       | 4         | 3      | 16     | Takes iota, long for a low gm/Id, wide for the sinks' Vdsat         |
| Tail               | pfet_01v8       | 4         | 2      | 4      | 2.5 uA at tt, twice the first cut's, for the pair's gm              |
| Input pair         | pfet_01v8_lvt   | 2         | 40     | 10     | 400 um² each for offset, body on vdd                                |
| Folding sinks      | nfet_01v8       | 6         | 3      | 16     | Half the tail plus the folded current, 0.625 uA, on each side        |
| Cascodes           | nfet_01v8       | 2         | 4      | 1      | Weak inversion, gate vcn from a W/L 1/16 diode                      |
| Mirror load        | pfet_01v8       | 2         | 10     | 16     | W/L 0.6 leaves the diode-side cascode 50 mV at sf, 1.62 V, -40 C     |
| Output             | pfet_01v8       | 4         | 10     | 1      | Weak inversion for the most gm at its current                       |
| Sink               | nfet_01v8       | 8         | 3      | 16     | Eight times the reference, about 4 uA to 5 uA                       |
| Sink reference     | nfet_01v8, pfet_01v8, res_high_po | 1 + 8, 3, 2 | 4, 2, 0.35 | 4, 4, 60 | Beta multiplier, 8:1 with 120 kohm, about 0.6 uA     |
| Reference start    | pfet_01v8       | 4 + 1     | 0.5    | 20     | A chain of four always on, and one switched on by kb during hold      |
| Hold inverter      | pfet_01v8_lvt, nfet_01v8 | 1, 1 | 2, 0.5 | 0.5, 4 | Threshold well above the pull-down's                              |
| Hold buffer        | pfet_01v8, nfet_01v8 | 1, 1  | 0.5    | 1      | hb for the nfet switches                                            |
| First-stage holds  | nfet_01v8       | 3         | 0.5    | 1      | f1, f2 and vcn to vss while hb is high                              |
| o1 clamp switch    | pfet_01v8_lvt, nfet_01v8 | 1, 1 | 2  | 0.5    | Ties o1 to the clamp diode while hold is high, both polarities so o1 passes at any level |
| o1 clamp diode     | pfet_01v8       | 4         | 10     | 1      | Copies of the output unit, so its threshold matches the output's    |
| Miller capacitor   | cap_mim_m3_1    | 1         | 40     | 40     | 3.2 pF, top plate on cz                                             |
| Nulling resistor   | res_high_po     | 1         | 0.69   | 80     | 38 kohm at tt                                                       |
| vbp capacitor      | cap_mim_m3_1    | 1         | 32     | 32     | 2 pF from vbp to vdd, bottom plate on vdd                           |
| Sink gate capacitor | cap_mim_m3_1   | 1         | 32     | 32     | 2 pF from sb to vss, top plate on sb, holds the sink's gate above the crossover |

The output units are not sized at the mirror load's current density, so o1 and g1 differ by a few hundred mV and the load's two sides see different Vsd. With l = 16 this leaves a systematic input offset of -0.19 mV at ss_cold (`make records`, `doc/records/ota_headroom_ss_cold.txt`), against -0.01 mV for the first OTA. The output's gm, not its match to the load, sets how well vbp follows vdd.

## 3. Supply steps

The figures below are from the line bench (`benches/line.sp`) in the sign-off runs of `signoff/wicorr.toml` and `signoff/crossings.toml` (`make check`). The supply is fed through 1 ohm with 10 nF at the vdd pin, each edge is timed 10% to 90% at the pin, and each output is held at 0.9 V through 100 ohm.

| Figure                                                      | Goal          | Worst, four corners | Worst, crossings |
|-------------------------------------------------------------|---------------|---------------------|------------------|
| Change through 1.62 V to 1.98 V and back, 1 us edges (%)    | at most 20    | 1.23                | 1.41             |
| Recovery to within 1% after each 1 us edge (us)             | at most 5     | 0.41                | 0.37             |
| Change through 1.75 V to 1.85 V and back, 100 ns edges (%)  | at most 10    | 2.03                | 1.98             |
| Pull-down current through both steps (nA)                   | at most 50    | 0.32                | 0.36             |

The before-and-after record and the 30-seed record at ss_cold are made by `make line-records` (`doc/records/line_before_after.txt`, `doc/records/line_seeds_ss_cold.txt`), and the tracking of vbp at every corner by the same target (`doc/records/vbp_tracking_corners.txt`).

## 4. Supply rejection

The supply rejection, (Δi/i)/(Δvdd/vdd), is worst just above the loop's crossover, between 0.5 MHz and 2.5 MHz. With the core's cascode gate made from a leg current into a resistor to vss it missed the goal of 0 dB at ss_cold (+1.43 dB) and at the cold crossings with slow PMOS at 1.62 V, sf_cold (+4.83 dB), ss_rlow_cold (+3.94 dB) and ff_cold_162 (+1.60 dB), because a supply ripple landed on the Vsd of mirror units that kept only 26 mV to 66 mV of margin. Three attempts inside the OTA, each run with the psrr bench at ss_cold, are listed below.

| Attempt                                                            | ss_cold (dB)          |
|--------------------------------------------------------------------|-----------------------|
| Sink biased from a resistor to vdd, Cc 3.2 pF, Rz 72 kohm           | +3.13                 |
| Sink reference of its own (vdd-independent), 2 pF from vbp to vdd  | +1.17                 |
| Rz from 19 kohm to 72 kohm and Cc from 1.6 pF to 4.8 pF             | +0.49 best, at 4.8 pF |
| Drawn design before the hold input: Cc 3.2 pF, Rz 38 kohm           | +0.92                 |
| Drawn design with the hold input                                    | +1.43                 |

The cascode gate is now referred to vdd in the core, and a 2 pF capacitor holds the sink's gate sb to vss above the crossover. The row is met at every corner and crossing, with -1.10 dB at sf_cold the worst, and the design target of -3 dB is missed at four cold corners. The figures, the remaining path through the OTA and three further attempts are given in the core and OTA design notes, section 8.

## 5. Loop

The phase margin is 85.5 degrees or more at the four corners and the crossings (loop bench in `make check`), with a unity-gain frequency of 314 kHz to 391 kHz at the four corners (`make datasheet-records`). The Miller capacitor was raised from 0.81 pF to 3.2 pF for the start-up (section 8), and the nulling resistor was set at 38 kohm for gain margin, which is 15.8 dB to 16.8 dB.

## 6. Mismatch

The contribution bench (`make mismatch-records`, `doc/records/mismatch_contributions_tt.txt`) gives the OTA's share of the current sigma as 1.19% for the pair and 0.95% for the folding sinks, cascodes and load, against 1.20% and 0.98% for the first OTA's pair and load, and 2.21% for the whole IP. The tail is twice the first OTA's, so the pair's gm doubles and every other device's share at the input halves.

## 7. Open items

Two items of the OTA stand in `signoff/pending`. The supply rejection meets its row but misses its design target of -3 dB at four cold corners (section 4). The hand-over at release meets the start-up rows but not the rule that the core never falls below the release point (startup_handover; start-up design notes, section 7).

## 8. Design-failure notes

**Three-mirror first stage.** The first plan took a three-mirror stage with the sink biased from iota. Its review (design review, O1 to O3) showed a negative phase margin, a start-up that the PMOS output could hold off, and a current sigma near 3.9%. The first stage became a folded cascode with one mirror load, and the sink got a reference of its own.

**Output limiter ringing.** A PMOS cascode under the output, meant to bound its current at 2.5 times the sink, put about 0.7 pF on its source node inside the Miller loop, and the loop bench showed a peak of +8 dB near 3 MHz. A short limiter removed the peak. The limiter was later dropped (next note).

**Floating limiter gate.** With iota at zero the limiter's gate diode carried no current, and the operating point at ff_hot failed through gmin and source stepping and came to rest with the start-up engaged. A trickle into the diode cured the operating point but also set a floor under the output's current with the core off, which held vbp up through the start. The limiter was dropped in favour of the keeper.

**Stacked sinks.** Folding sinks made of two l = 16 halves in series, for a lower gm/Id, cost about 30 degrees of phase margin, because the sinks and the tail no longer followed iota together. The sinks are single units, made wider (w = 3) so their Vdsat leaves the folding nodes room.

**Run-away in the dead zone.** With the sink biased from iota, the startup bench settled only after 27 us to 60 us at several corners. Near half current at -40 C the loop has no direction, the output's current is held by o1 on the Miller capacitor, and the sink falls with iota, so vbp rises and the core collapses. The sink got a bias of its own. A resistor from vdd served first, but it followed the supply and cost 2 dB to 3 dB of supply rejection, so it became a beta multiplier.

**Keeper.** A keeper driven from a chain of long pfets could not lift its flag during a supply ramp, so the output sourced against the pull-down until 9 us. A capacitor from the flag to vdd lifted it with the ramp. A short lvt keeper leaked enough at ff and 125 C to move the DC output to 13.1 uA, so it is 0.5/4. A switch in the output's source in place of the keeper kicked vbp through the Miller capacitor as it closed.

**Second operating point.** The keeper first took its flag from a chain of long pfets against a quarter of iota, so it let go near a fifth of the operating current. The 200-sample tc run then gave 15 samples with a box TC near 5,000 ppm/C, because a `.dc temp` point settled at about 1.6 uA. That is a second operating point: in a sample whose OTA offset favours less current, the loop has the wrong direction well below half current, and the output, with the keeper half on, sourced exactly what the start-up's pull-down sank. The first OTA could not do this, because its sourcing device was a current source bounded at 0.75 of iota. The keeper then took the start-up's own pull-down gate as hold, so the output was off whenever the pull-down was on, and the 30-sample rows of `make check` held every sample again. The keeper has since given way to the o1 clamp of section 1, which keeps the same rule: the output sources nothing while the pull-down is on.

**Bench name.** The sign-off supply-rejection bench and the datasheet's bench had the same name, and signoff refuses two benches of one name in one configuration. The datasheet bench is `psrr_points`.

**Tracking worst missed its end point.** The vbp tracking bench took its worst with a `meas ... max` from 10 kHz to 10 MHz, which left out the 10 MHz point, so at 13 of the 15 corners the worst read below the 10 MHz figure of the same run. The bench now takes the worst with `vecmax` over a sweep that ends at 10 MHz, and `doc/records/vbp_tracking_corners.txt` was made again.

**First OTA without the hold pin.** After the start-up's gate became the OTA's hold input, the before runs of `make line-records` stopped, because the first OTA kept for the comparison had six pins against the top cell's seven. The reference netlist takes the hold pin and leaves it unconnected, as the first OTA had no such input.

The notes below come from the hand-over redesign. Each figure is from the startup bench (`benches/startup.sp`, through `signoff sim`) on the trial netlist named, at the four sign-off corners at both temperature and supply ends.

**Keeper to vdd at release.** The keeper held o1 at vdd and hold kept the sink reference off. At release o1 fell by a whole Vsg and dragged vbp down through the Miller capacitor, the output then raised vbp with no sink to pull it back, and the core fell far below the release point before it settled. The clamp, the held first stage and the always-running reference of section 1 replace it.

**Clamp through a pfet switch alone.** The first clamp tied o1 to its diode through a pfet_01v8_lvt switch with its gate on kb. The Miller capacitor pulls o1 down as vbp falls, to 0.44 V at ss_cold, -40 C and 1.62 V, where a pfet with its gate at 0 V no longer conducts, so the output sourced against the pull-down and the zero-state start took 21.6 us. An nfet switch on hb in parallel passes o1 at any level.

**Sink reference still starting at the release.** With the reference started by its chain alone, it ran only near the end of a 10 us ramp, and in the zero state about 3 us after the core. Until then the OTA could only raise vbp, so the core dwelt at the release point through the ramp, and the zero-state starts at 125 C settled in 10 us to 11.7 us. The reference now has no switch and a second start path from vdd into nr while hold is high. Three more copies of the reference into the sink's gate during hold, which charged its 2 pF faster, raised the ramp case's peak at 125 C from about 1.0 to 2.2 to 2.65, and were not kept.

**First stage waking from the zero state.** From the zero state the tail and the folding nodes sat near vdd with the input pair in triode, and the pair's 800 um² of channel took about 3 us to discharge once iota had started. The first stage then drove nothing while the sink's reference came up, and the core overshot a second time, to 2.58 times final at ss_hot, 125 C and 1.98 V. The folding nodes are now held at vss during hold.

**Folding nodes held with the cascodes on.** Holding f1 and f2 at vss alone left the cascodes strongly on, and they drew the mirror load's current out of o1, so the clamp sat below the operating level and the output sourced. The ramp case at -40 C and 1.62 V then stuck at about 0.9 of final with the pull-down half on (50 us, the whole span, at tt, ss_cold and ss_hot). The cascode gate vcn is held at vss too.

**OTA let go at the pull-down's threshold.** With the first-stage holds and the clamp switch driven by hold itself, they let go at an nfet threshold, about where the pull-down stops. At ss_cold, -40 C and 1.62 V the ramp case then dwelt for several microseconds with the gate near 0.8 V, the OTA half held and the pull-down half on, and took 17.5 us. The skewed inverter and buffer let the OTA go while the pull-down still pulls.
