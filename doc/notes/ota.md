# OTA design notes

## 1. Design

The OTA holds the two tap voltages of the core equal by driving vbp, the common gate line of the core's PMOS legs. Its output device is a PMOS common-source stage with its source on vdd, and its Miller capacitor closes around that device, so above the loop's crossover vbp is held to vdd through the output's 1/gm and every leg keeps its Vsg through a supply edge. The first OTA had an NMOS output to vss, and its Miller capacitor held vbp to vss above the crossover, so the outputs followed a supply step by +49% and -77% at tt.

The first stage is a folded cascode behind the pfet_01v8_lvt input pair. The pair's drains sit at the folding nodes f1 and f2, near 0.2 V to 0.35 V, which gives the pair room at 125 C, where the taps fall to 0.31 V. A pfet_01v8 mirror load puts the first-stage output o1 one Vsg below vdd, so o1 is referred to vdd as well. The ports and the top cell's wiring are unchanged: inb drives inp, ina drives inn, and a rise of node B against node A raises vbp.

The second stage sinks its current through eight NMOS units whose bias comes from a reference of the OTA's own, a beta multiplier. Every other current of the OTA is a copy of iota, the core leg that biases it. The start-up's pull-down gate is brought out as hold and drives the OTA. While hold is high a keeper holds o1 at vdd and the sink reference is off, so the OTA neither sources into vbp against the pull-down nor pulls vbp down, and the start-up alone starts the core up to its release point, where the loop has its direction. The ports of the OTA and the start-up each gain this one pin, listed below.

| Cell           | Ports (in order)                            |
|----------------|---------------------------------------------|
| wicorr_ota     | vdd vss inp inn out ibias hold              |
| wicorr_startup | vdd vss vbp isense gate                     |

The top cell joins the start-up's gate to the OTA's hold on the net hold.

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
| Keeper             | pfet_01v8_lvt   | 1         | 0.5    | 4      | Holds o1 at vdd while hold is high, long for little leakage at 125 C |
| Miller capacitor   | cap_mim_m3_1    | 1         | 40     | 40     | 3.2 pF, top plate on cz                                             |
| Nulling resistor   | res_high_po     | 1         | 0.69   | 80     | 38 kohm at tt                                                       |
| vbp capacitor      | cap_mim_m3_1    | 1         | 32     | 32     | 2 pF from vbp to vdd, bottom plate on vdd                           |
| Sink gate capacitor | cap_mim_m3_1   | 1         | 32     | 32     | 2 pF from sb to vss, top plate on sb, holds the sink's gate above the crossover |

The output units are not sized at the mirror load's current density, so o1 and g1 differ by a few hundred mV and the load's two sides see different Vsd. With l = 16 this leaves a systematic input offset of -0.19 mV at ss_cold (`make records`, `doc/records/ota_headroom_ss_cold.txt`), against -0.01 mV for the first OTA. The output's gm, not its match to the load, sets how well vbp follows vdd.

## 3. Supply steps

The figures below are from the line bench (`benches/line.sp`) in the sign-off runs of `signoff/wicorr.toml` and `signoff/crossings.toml` (`make check`). The supply is fed through 1 ohm with 10 nF at the vdd pin, each edge is timed 10% to 90% at the pin, and each output is held at 0.9 V through 100 ohm.

| Figure                                                      | Goal          | Worst, four corners | Worst, crossings |
|-------------------------------------------------------------|---------------|---------------------|------------------|
| Change through 1.62 V to 1.98 V and back, 1 us edges (%)    | at most 20    | 1.25                | 1.42             |
| Recovery to within 1% after each 1 us edge (us)             | at most 5     | 0.40                | 0.37             |
| Change through 1.75 V to 1.85 V and back, 100 ns edges (%)  | at most 10    | 2.07                | 2.01             |
| Pull-down current through both steps (nA)                   | at most 50    | 0.41                | 0.62             |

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

The cascode gate is now referred to vdd in the core, and a 2 pF capacitor holds the sink's gate sb to vss above the crossover. The row is met at every corner and crossing, with -1.06 dB at sf_cold the worst, and the design target of -3 dB is missed at five cold corners. The figures, the remaining path through the OTA and three further attempts are given in the core and OTA design notes, section 8.

## 5. Loop

The phase margin is 85.5 degrees or more at the four corners and the crossings (loop bench in `make check`), with a unity-gain frequency of 314 kHz to 391 kHz at the four corners (`make datasheet-records`). The Miller capacitor was raised from 0.81 pF to 3.2 pF for the start-up (section 8), and the nulling resistor was set at 38 kohm for gain margin, which is 15.9 dB to 16.9 dB.

## 6. Mismatch

The contribution bench (`make mismatch-records`, `doc/records/mismatch_contributions_tt.txt`) gives the OTA's share of the current sigma as 1.19% for the pair and 0.95% for the folding sinks, cascodes and load, against 1.20% and 0.98% for the first OTA's pair and load, and 2.21% for the whole IP. The tail is twice the first OTA's, so the pair's gm doubles and every other device's share at the input halves.

## 7. Open items

Three items stand in `signoff/pending`. The supply rejection meets its row but misses its design target of -3 dB at five cold corners (section 4). The start-up's peak over final reaches 4.0 to 14.5 at the four corners (`make peak`) against the start-up plan's 2.5, and its seed rows are not built yet. On 30 mismatch seeds the slowest start now settles in 17.46 us (ff_hot, -40 C, 1.98 V) and every seed within 20 us (`make records`). With the resistor-made cascode gate the slowest seeds took 20.66 us at tt and 23.35 us at ss_cold, and a weaker hold inverter, which releases the OTA closer to the pull-down's own threshold, cut them only to 18.5 us and 20.7 us and was not kept. At release the keeper lets o1 fall from vdd while the OTA's sink reference is still off, and o1 drags vbp down through the Miller capacitor. That hand-over is the start-up's open item.

## 8. Design-failure notes

**Three-mirror first stage.** The first plan took a three-mirror stage with the sink biased from iota. Its review (design review, O1 to O3) showed a negative phase margin, a start-up that the PMOS output could hold off, and a current sigma near 3.9%. The first stage became a folded cascode with one mirror load, and the sink got a reference of its own.

**Output limiter ringing.** A PMOS cascode under the output, meant to bound its current at 2.5 times the sink, put about 0.7 pF on its source node inside the Miller loop, and the loop bench showed a peak of +8 dB near 3 MHz. A short limiter removed the peak. The limiter was later dropped (next note).

**Floating limiter gate.** With iota at zero the limiter's gate diode carried no current, and the operating point at ff_hot failed through gmin and source stepping and came to rest with the start-up engaged. A trickle into the diode cured the operating point but also set a floor under the output's current with the core off, which held vbp up through the start. The limiter was dropped in favour of the keeper.

**Stacked sinks.** Folding sinks made of two l = 16 halves in series, for a lower gm/Id, cost about 30 degrees of phase margin, because the sinks and the tail no longer followed iota together. The sinks are single units, made wider (w = 3) so their Vdsat leaves the folding nodes room.

**Run-away in the dead zone.** With the sink biased from iota, the startup bench settled only after 27 us to 60 us at several corners. Near half current at -40 C the loop has no direction, the output's current is held by o1 on the Miller capacitor, and the sink falls with iota, so vbp rises and the core collapses. The sink got a bias of its own. A resistor from vdd served first, but it followed the supply and cost 2 dB to 3 dB of supply rejection, so it became a beta multiplier.

**Keeper.** A keeper driven from a chain of long pfets could not lift its flag during a supply ramp, so the output sourced against the pull-down until 9 us. A capacitor from the flag to vdd lifted it with the ramp. A short lvt keeper leaked enough at ff and 125 C to move the DC output to 13.1 uA, so it is 0.5/4. A switch in the output's source in place of the keeper kicked vbp through the Miller capacitor as it closed.

**Second operating point.** The keeper first took its flag from a chain of long pfets against a quarter of iota, so it let go near a fifth of the operating current. The 200-sample tc run then gave 15 samples with a box TC near 5,000 ppm/C, because a `.dc temp` point settled at about 1.6 uA. That is a second operating point: in a sample whose OTA offset favours less current, the loop has the wrong direction well below half current, and the output, with the keeper half on, sourced exactly what the start-up's pull-down sank. The first OTA could not do this, because its sourcing device was a current source bounded at 0.75 of iota. The keeper now takes the start-up's own pull-down gate as hold, so the output is off whenever the pull-down is on, and the 30-sample rows of `make check` hold every sample again.

**Bench name.** The sign-off supply-rejection bench and the datasheet's bench had the same name, and signoff refuses two benches of one name in one configuration. The datasheet bench is `psrr_points`.

**Tracking worst missed its end point.** The vbp tracking bench took its worst with a `meas ... max` from 10 kHz to 10 MHz, which left out the 10 MHz point, so at 13 of the 15 corners the worst read below the 10 MHz figure of the same run. The bench now takes the worst with `vecmax` over a sweep that ends at 10 MHz, and `doc/records/vbp_tracking_corners.txt` was made again.

**First OTA without the hold pin.** After the start-up's gate became the OTA's hold input, the before runs of `make line-records` stopped, because the first OTA kept for the comparison had six pins against the top cell's seven. The reference netlist takes the hold pin and leaves it unconnected, as the first OTA had no such input.
