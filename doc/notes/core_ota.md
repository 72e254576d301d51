# Core and OTA design notes

## 1. Design

The core is a current-mode (Banba) bandgap. Node A is Q1, one pnp_05v5_W3p40L3p40, in parallel with R2a. Node B is R0 in series with Q2, eight such cells, in parallel with R2b. The nine PNP cells are drawn as separate instances in a 3x3 array with Q1 in the centre. A two-stage Miller OTA compares the half-height taps of R2a (ina, on inn) and R2b (inb, on inp) and drives the common gate line vbp of the PMOS legs. A rise of node B against node A raises vbp, which is negative feedback.

All three resistors are strings of one res_high_po unit segment (w = 0.69 um, l = 2 um), so R2/R0 keeps its value over temperature and the resistor corners. The unit measures 1.469 kohm at tt, of which 409 ohm is the contact head (run runit, tt). The strings are listed below.

| Resistor | Units | Value at tt (kohm) | Tap                |
|----------|-------|--------------------|--------------------|
| R2a      | 196   | 288                | ina at unit 98     |
| R2b      | 192   | 282                | inb at unit 96     |
| R0       | 15    | 22.0               | none               |

R2b is 2.0% below R2a, so node A sits above node B while the PNPs are off. R2/R0 is stepped by one unit in each half of both R2 strings, which is 1.0%, so both taps stay at exactly half height. A tap fraction that differed between the strings would appear as an offset at the OTA inputs.

## 2. PMOS legs and cascode bias

Every leg is a unit of 2.5 uA: a pfet_01v8 mirror device (w = 5, l = 2) on vbp with a pfet_01v8 cascode (w = 10, l = 1) on vcp, both in the vdd well. The legs are repeated as separate instances, as listed below.

| Output          | Units | Current at tt (uA) |
|-----------------|-------|--------------------|
| node A          | 2     | 5.0                |
| node B          | 2     | 5.0                |
| iref            | 4     | 10.0               |
| icas            | 1     | 2.5                |
| iota            | 1     | 2.5                |
| isense          | 1     | 2.5                |
| vcp bias        | 1     | 2.5                |

The mirror length of 2 um is a compromise with the gate load on vbp. Each mirror device has 50 fF of gate capacitance at tt (device characterization run p_tt), so the twelve legs put about 0.6 pF on vbp. The cascodes carry the output resistance, and the supply regulation in section 4 is far inside its limit.

The cascode gate vcp is the current of its own leg in a 57 kohm res_high_po resistor. Because the leg current goes as a bandgap voltage over the same kind of resistor, vcp stays between 0.138 V and 0.149 V at all four corners (scratch runs hrs, each corner). The vcp leg's cascode is tied gate to drain.

## 3. OTA

The OTA takes iota into four nfet_01v8 diode units, and one more unit mirrors a quarter of it into a pfet_01v8 bias diode. The tail (two units) and the second-stage load (three units) copy that diode, so nothing in the OTA is biased from vbp. The first stage is a pfet_01v8_lvt pair (w = 16, l = 8, 128 um² each) on an nfet_01v8 mirror (w = 20, l = 4). The second stage is three of the same nfet units at three times the half-tail current, so both mirror drains sit at the same voltage. Compensation is a 0.40 pF cap_mim_m3_1 in series with a 19.4 kohm res_high_po from the first-stage output to vbp (run rc, tt).

The input pair is pfet_01v8_lvt with k = 0.5, and its well is tied to vdd. The taps sit at 0.410 V at ss_cold and 0.262 V at ff_hot and ss_hot (scratch runs hrs). The table below gives the input-range figures as Vsd minus Vdsat, from the scratch runs hrs at each corner with the real bank and start-up cells.

| Corner  | Tail margin (V) | Pair margin (V) | Second-stage NMOS margin (V) | Load current (uA) |
|---------|-----------------|-----------------|------------------------------|-------------------|
| tt      | 0.550           | 0.449           | 0.568                        | 1.87              |
| ss_cold | 0.226           | 0.584           | 0.307                        | 1.62              |
| ff_hot  | 0.933           | 0.254           | 0.865                        | 2.16              |
| ss_hot  | 0.484           | 0.315           | 0.474                        | 2.19              |

The load current is the most that the OTA can source into vbp, which the start-up pull-down must beat. ota_headroom.sp at ss_cold gives a tail margin of 0.226 V, a pair margin of 0.584 V, a second-stage margin of 0.311 V, a load current of 1.62 uA and a systematic input offset of -0.013 mV. The OTA draws 6.24 uA at tt including iota (scratch run hrs, tt).

The random input offset has a sigma of 0.80 mV over 20 seeds of the tt_mc header (scratch runs mc, tt). One millivolt at the taps moves iref by 2.1% (scratch run os, tt), so the offset is the main part of the untrimmed spread of iref. It cancels in the output-to-output mismatch rows, because all four outputs share it.

## 4. Results

The reference current at each corner at its own supply and temperature is listed below (scratch runs hrs, real bank and start-up, outputs at 0.9 V).

| Corner  | Supply (V) | Temperature (C) | iref (uA) | vbp (V) |
|---------|------------|-----------------|-----------|---------|
| tt      | 1.80       | 27              | 9.995     | 0.619   |
| ss_cold | 1.62       | -40             | 8.872     | 0.346   |
| ff_hot  | 1.98       | 125             | 11.364    | 0.934   |
| ss_hot  | 1.62       | 125             | 11.726    | 0.543   |

Core and OTA together draw 33.7 uA from the supply at tt, including iref (core_tc.sp, tt).

R2/R0 was set from the tt sweep in core_tc.sp, which steps R2/R0 by 1% each way from the drawn 196/15. The box TC of iref over -40 C to 125 C at 1.8 V is 54.1 ppm/C at the drawn ratio, 61.2 ppm/C at 1% lower and 62.1 ppm/C at 1% higher, so the drawn ratio is the minimum to within one step. The same deck checks .dc temp against .op, and the two agree to 0.001% at -40 C, 27 C and 125 C.

The box TC of iref at the process and resistor corners is listed below (scratch runs tcs, .dc temp -40 125 5, real bank and start-up). The TC of the bank's first output follows it to within 0.12 ppm/C.

| Process, resistors | TC at 1.62 V (ppm/C) | TC at 1.98 V (ppm/C) | iref span (uA)  |
|--------------------|----------------------|----------------------|-----------------|
| tt, nominal        | 54.1                 | 54.1                 | 9.91 to 10.00   |
| ss, high           | 53.6                 | 53.6                 | 8.87 to 8.95    |
| ff, low            | 55.5                 | 55.6                 | 11.35 to 11.46  |
| ss, low            | 56.1                 | 56.1                 | 11.71 to 11.83  |

The change of iref from its 1.8 V value over 1.62 V to 1.98 V stays within 0.019% at -40 C and 125 C at all four model headers (scratch runs reg). At tt it is -0.016% and +0.016% at -40 C, and -0.018% and +0.015% at 125 C.

The headroom at ss_cold is listed below as Vsd minus Vdsat (scratch run hrs, ss_cold). Every leg of one kind gives the same figure to within 2 mV.

| Device                     | Vsd (V) | Vdsat (V) | Margin (V) |
|----------------------------|---------|-----------|------------|
| Leg mirror (all twelve)    | 0.244   | 0.133     | 0.112      |
| Cascode, nodes A and B     | 0.555   | 0.079     | 0.477      |
| Cascode, iref              | 0.679   | 0.079     | 0.600      |
| Cascode, icas              | 0.498   | 0.079     | 0.419      |
| Cascode, iota              | 0.684   | 0.079     | 0.605      |
| Cascode, isense            | 0.365   | 0.079     | 0.286      |
| OTA tail                   | 0.373   | 0.147     | 0.226      |

vcp is 0.138 V at ss_cold. At 125 C the icas cascode keeps 0.160 V at ss_hot, but the isense cascode is 24 mV into triode at ff_hot and ss_hot (section 7).

The phase margin from loop.sp at each corner is listed below.

| Corner  | Phase margin (degrees) | Unity-gain frequency (MHz) | DC loop gain (dB) |
|---------|------------------------|----------------------------|-------------------|
| tt      | 76.5                   | 1.11                       | 81.3              |
| ss_cold | 69.1                   | 1.20                       | 81.7              |
| ff_hot  | 84.5                   | 1.00                       | 78.7              |
| ss_hot  | 82.8                   | 0.98                       | 78.4              |

In an earlier cut with the smaller OTA devices of section 6, a 0.21 pF Miller capacitor gave 51.9, 47.3, 56.4 and 56.2 degrees in the order of the table, and 0.30 pF gave 67.0, 62.8, 70.8 and 70.7 degrees (scratch runs of loop.sp). The 0.40 pF capacitor was kept for its margin against the capacitor corner and the start-up's own load on vbp.

## 5. Loop measurement

loop.sp breaks the loop between the OTA output and vbp with a zero-volt source and a zero-ampere current source (Tian's method), so the operating point is that of the closed loop. Two AC runs drive one source each, and the loop gain is (Tv·Ti - 1)/(Tv + Ti + 2). The probe was checked on a two-pole loop with a loaded break point (scratch deck probe_check). It gave 51.973 degrees against 51.973 degrees worked out by hand, while the voltage ratio alone put the unity-gain frequency at 79.7 MHz instead of 62.6 MHz. The loop figures above were run with the real start-up and bank cells. Their operating point converges without a nodeset.

## 6. Design-failure notes

**Input pair in triode at 125 C.** In the first cut the first-stage mirror was nfet_01v8 w = 2, l = 4. At tt and 125 C its Vgs of 0.59 V left the pair 26 mV of Vsd, the OTA lost its gain, node B rose 5 mV above node A and iref climbed 4% from 90 C to 125 C (scratch run t1, tt). The mirror was widened to w = 10, l = 2, which lowered its Vgs to 0.44 V at 125 C. It keeps that W/L in the final cut.

**Input pair at the edge at ff_hot.** With the pair's well tied to its source, the pair had -4 mV of margin at ff_hot and the taps differed by 0.72 mV (scratch run hr, ff_hot). The well was tied to vdd, and the body effect raises the pair's Vsg where the supply is highest. The pair margin at ff_hot became 0.24 V and the tail margin at ss_cold fell from 0.32 V to 0.23 V.

**Stand-in bank load out of compliance.** The first stand-in for the bank stacked two diode-connected nfets on iref, which put iref at 1.45 V and pushed its leg into triode (scratch run t1, tt). The stand-in was changed to a reference diode under a cascode, as in the bank.

**Current-injection sign in the loop probe.** The first loop.sp took i(vprobe) as the current out of the OTA, which gave a current ratio fixed at -0.5 and no 0 dB crossing. i(vprobe) flows from vbp into the OTA output, and the corrected formula passed the two-pole check of section 5.

**Phase margin below 50 degrees at ss_cold.** With a 0.21 pF Miller capacitor loop.sp gave 47.3 degrees at ss_cold. The capacitor was raised to 0.40 pF.

**R2/R0 moved with the OTA.** The first tt sweep set R2a/R0 at 194/15 with a pfet pair in its own well. After the OTA changes above, core_tc.sp found the minimum 1% higher, and R2a and R2b were lengthened by two units each to 196 and 192.

**Random offset of the first OTA.** With a 32 um² pair and a 20 um² mirror the input offset had a sigma of 1.62 mV over 20 seeds (scratch runs mc, tt), which is 3.4% of iref. The pair was enlarged to w = 16, l = 8 and the mirror to w = 20, l = 4, which gave 0.80 mV. The larger devices lowered the unity-gain frequency from 1.86 MHz to 1.11 MHz at tt and the phase margin from 79.2 to 76.5 degrees.

**.op against .dc temp at 125 C.** In the first cut with the default reltol, .op at 125 C gave 0.04% more than the .dc temp sweep at the same temperature. With reltol = 1e-5 both give 9.9106 uA in the final cut, so the difference was solver tolerance and not a model evaluated once. core_tc.sp keeps the tighter reltol. The sign-off benches run at the default, which moves a box TC by about 0.7 ppm/C.

## 7. Open items

The OTA's offset was run on 20 seeds at tt only. Its spread at the other corners and its share of the iout_corners row are not yet known.

The start-up's sense string holds isense at 1.06 V at tt, 1.13 V at ff_hot and 1.09 V at ss_hot (scratch runs hrs). The isense cascode leaves saturation above about 1.07 V at ss_hot and 1.11 V at ff_hot, and its margin is -24 mV at both. The leg current moves by less than 0.05% at the operating point, but the release point of the start-up is read from this current, so isense should stay below about 1.0 V at 125 C, which is a change on the start-up side.

The crossings of supply, process and resistor corner beyond the four corners above were not run.
