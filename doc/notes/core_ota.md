# Core and OTA design notes

## 1. Design

The core is a current-mode (Banba) bandgap. Node A is Q1, one pnp_05v5_W3p40L3p40, in parallel with R2a. Node B is R0 in series with Q2, eight such cells, in parallel with R2b. The nine PNP cells are drawn as separate instances in a 3x3 array with Q1 in the centre. A two-stage Miller OTA compares taps on R2a (ina, on inn) and R2b (inb, on inp) and drives the common gate line vbp of the PMOS legs. A rise of node B against node A raises vbp, which is negative feedback.

All three resistors are strings of one res_high_po unit (w = 1.41 um, l = 1.98 um), so R2/R0 keeps its value over temperature and the resistor corners. The unit measures 0.735 kohm at tt, of which 30% is the contact head (headroom bench, `make mismatch-records`). Both R2 strings are tapped at 3/5 of their height (k = 0.6), counted from vss, so both taps sit at exactly the same fraction. The strings are listed below. The netlist is typed out by `gen_core.py`.

| Resistor | Units | Value at tt (kohm) | Tap                           |
|----------|-------|--------------------|-------------------------------|
| R2a      | 390   | 286.5              | ina, 234 units above vss      |
| R2b      | 380   | 279.2              | inb, 228 units above vss      |
| R0       | 30    | 22.0               | none                          |

R2b is 2.6% below R2a, so node A sits above node B while the PNPs are off. R2/R0 can only be stepped by five units of each string (1.3%), which keeps both taps at 3/5. The ratio was chosen with the tc bench and `UNITS_R2A` and `UNITS_R2B` set one step either way, and the core_tc block bench checks it on the merged circuit (section 6).

## 2. PMOS legs and cascode bias

Every leg is a unit of 2.5 uA: a pfet_01v8 mirror device (w = 5, l = 4) on vbp with a pfet_01v8_lvt cascode (w = 40, l = 1) on vcp, both in the vdd well. The legs are repeated as separate instances, as listed below.

| Output   | Units | Current at tt (uA) |
|----------|-------|--------------------|
| node A   | 2     | 5.0                |
| node B   | 2     | 5.0                |
| iref     | 4     | 10.0               |
| icas     | 1     | 2.5                |
| iota     | 1     | 2.5                |
| isense   | 1     | 2.5                |

The mirror unit has W/L 1.25, half that of the first cut's 5/2 unit, which lowers its gm/Id, and its 20 um² cuts the spread of its threshold by a factor of 1.4. A lower gm/Id shrinks the ratio error that a threshold offset makes, and with it the change of that error over temperature, because gm/Id falls with temperature. A longer unit was not taken, because its gate load on vbp slows the zero-state start (section 7) and its larger Vdsat would take the room that the isense leg needs at 125 C.

The cascode gate vcp is referred to vdd. A pfet_01v8_lvt diode carries a quarter of iota into an nfet_01v8 sink, which is one unit of the OTA's iota diode with its gate on the iota net, so vcp sits one diode Vsg below vdd and follows both the supply and the lvt threshold. The mirror drains sit at vcp plus the cascodes' Vsg, so they follow vdd too, and each mirror unit keeps the difference between the diode's Vsg and the cascode's. The bias devices are listed below.

| Device       | Type          | W (um) | L (um) | Reason                                                                  |
|--------------|---------------|--------|--------|-------------------------------------------------------------------------|
| Cascodes     | pfet_01v8_lvt | 40     | 1      | About 0.55 V less Vsg than a pfet_01v8 of the same size, so vcp stays above 0.5 V for the sink. Wide for a low Vdsat, because isense sits near 1 V at 125 C and 1.62 V |
| Bias diode   | pfet_01v8_lvt | 0.5    | 4.5    | W/L 1/9 at a quarter of the legs' current sets the mirrors' Vsd         |
| Bias sink    | nfet_01v8     | 3      | 16     | One unit of the OTA's iota diode, a quarter of iota                      |

The diode's length sets how the legs' headroom is shared. A longer diode gives the mirror units more Vsd at -40 C and takes it from the isense cascode at 125 C and 1.62 V, where isense sits near 1 V and only about 0.2 V is left over both Vdsats. With l = 4.5 the mirror units keep 129 mV at sf_cold and the isense cascode 39.1 mV at ff_hot_162 (`make saturation`, `doc/records/saturation.txt`). With w = 10 cascodes the two margins summed 25 mV to 45 mV less at every diode length tried (saturation block bench, one corner a run), because the narrower cascode's Vdsat is higher. The margins and vcp over the corners are listed below. The sink's margin is the least of vcp less its Vdsat.

| Figure                        | Least, four corners      | Least, crossings           | Unit |
|-------------------------------|--------------------------|----------------------------|------|
| Mirror units, Vsd less Vdsat  | 143 (ss_cold)            | 128 (sf_cold)              | mV   |
| Cascodes, isense excluded     | 139 (ss_hot)             | 139 (ss_rlow_hot, fs_hot)  | mV   |
| isense cascode                | 99.2 (ss_hot)            | 39.1 (ff_hot_162)          | mV   |
| Bias sink, Vds less Vdsat     | 433 (ss_hot)             | 384 (ss_rlow_cold)         | mV   |
| vcp                           | 0.569 to 1.171           | 0.515 (sf_cold) to 1.239   | V    |

With no current in the core the sink is off and the diode takes vcp to vdd, where every cascode is off, so pulling vbp down starts nothing. The start-up therefore holds vcp at vss through an nfet_01v8 switch on its pull-down gate (start-up design notes, section 1), so the legs conduct as soon as vbp falls, and once the gate has fallen the switch is off and the sink takes over. The core's cascode gate is a port, vcp, for that switch. An earlier start device inside the core, a pfet_01v8_lvt from vcp to vss with its gate on vbp, drew vcp down only as fast as its 58 nA allowed, so vbp had fallen most of the way to vss before the legs conducted and the first pull overshot (section 9); with the start-up's switch in place it changed no figure of the startup bench at the four corners, and it was removed. The planted fault `bias_start_gate_on_vss` types the switch's gate on vss, and row startup fails with outputs that never settle.

## 3. First OTA

The OTA described in this section had an NMOS output stage and was replaced by an OTA whose output device and Miller path are referred to vdd, so that the outputs hold through supply steps. The new OTA is described in the OTA design notes. Sections 4 and 6 below and the first table of section 7 keep the figures of this first OTA, and section 5 gives the present figures beside them where its records were made again.

The OTA takes iota into four nfet_01v8 diode units, and one more unit mirrors a quarter of it into a pfet_01v8 bias diode. The tail (two units) and the second-stage load (three units) copy that diode, so nothing in the OTA is biased from vbp. The devices are listed below.

| Group           | Device           | Instances | W (um) | L (um) | Reason                                                          |
|-----------------|------------------|-----------|--------|--------|-----------------------------------------------------------------|
| Input pair      | pfet_01v8_lvt    | 2         | 40     | 10     | 400 um² each for offset, well on vdd for room at 125 C          |
| First-stage load| nfet_01v8        | 2         | 6      | 12     | W/L 0.5 lowers its gm/Id and the offset it adds at the input    |
| Second stage    | nfet_01v8        | 3         | 6      | 12     | Same unit as the load at three times its current, so d2 sits at d1 |
| Tail and loads  | pfet_01v8        | 2 and 3   | 2      | 4      | Unchanged from the first cut                                    |
| Miller capacitor| cap_mim_m3_1     | 1         | 20     | 20     | 0.81 pF at tt                                                   |
| Nulling resistor| res_high_po      | 1         | 0.69   | 240    | 114 kohm at tt, set for phase margin (section 7)                |

An offset at the taps appears at the nodes divided by k, and a node offset moves the branch current by about its own value over R0. At k = 0.6 the OTA's share of the spread is 17% lower than at k = 0.5, and that of the tap-ratio error of the strings about as much. The higher taps cost tail margin at ss_cold (section 5.3) and give the pair more margin at 125 C.

## 4. Mismatch contributions

### 4.1 Method

The contribution bench (`benches/mismatch/contrib.sp`, run as `signoff sim benches/mismatch/contrib.toml contrib --corner tt --schematic -j N`) moves one device at a time by its own 1-sigma error from the kit's mismatch parameters and records the change of output 1. The errors are listed below.

| Device              | Error moved                | Sigma                                   |
|---------------------|----------------------------|-----------------------------------------|
| pfet_01v8           | threshold (delvto)         | 5.856 mV·um / sqrt(WL)                  |
| pfet_01v8_lvt       | threshold                  | 10.89 mV·um / sqrt(WL)                  |
| nfet_01v8           | threshold                  | 3.356 mV·um / sqrt(WL), times the kit's size factor |
| res_high_po body    | resistance                 | 2.06% · um / sqrt(wl)                   |
| res_high_po head    | resistance                 | 6.3% · um^0.5 / sqrt(w)                 |
| pnp_05v5 cell       | saturation current (area)  | 0.25%, the kit's Is and beta errors taken together |

Every unit of a string segment has the same effect, so one unit stands for its segment and its result is scaled by the square root of the segment's unit count. The shift is the change of output 1 at 27 C. The tilt is the change of the ratio of output 1 at 125 C to its value at -40 C, over 165 C, in ppm/C, which is what a mismatch adds to the box TC. The group figures are root sums of squares (`wicorr/contrib.py`). The bench moves devices by their instance names, so it runs on the schematic core and bank, whose DC solution is that of the extracted ones. The method is linear. Its total current sigma at the final sizes, 2.21%, lies close to the 2.09% of the 200-sample record of section 5.1.

### 4.2 Results

The table below compares the first cut (the same bench at the first-cut sizes, `doc/records/mismatch_contributions_first_cut.txt`) with the final sizes, the vdd-referred cascode bias and the redesigned start-up hand-over (`make mismatch-records`, `doc/records/mismatch_contributions_tt.txt`). Each figure is a 1-sigma value at tt, 1.8 V. The first cut's vcp resistor and the present bias's diode and sink add nothing to either spread.

| Group                          | Current, first cut (%) | Current, final (%) | Tilt, first cut (ppm/C) | Tilt, final (ppm/C) |
|--------------------------------|------------------------|--------------------|-------------------------|---------------------|
| Core mirror units, a leg       | 0.711                  | 0.381              | 11.4                    | 5.0                 |
| Core mirror units, b leg       | 2.108                  | 1.123              | 39.5                    | 17.7                |
| Core mirror units, ref leg     | 0.984                  | 0.525              | 19.2                    | 8.8                 |
| Core mirror units, other legs  | 0.001                  | 0.001              | 0.0                     | 0.0                 |
| Core cascodes                  | 0.007                  | 0.006              | 0.2                     | 0.2                 |
| OTA input pair                 | 2.534                  | 1.186              | 8.0                     | 3.2                 |
| OTA first-stage load           | 1.770                  | 0.954              | 16.1                    | 3.0                 |
| OTA bias, tail, second stage   | 0.016                  | 0.026              | 0.2                     | 0.1                 |
| R2a and R2b, bodies            | 0.945                  | 0.374              | 25.4                    | 9.9                 |
| R2a and R2b, heads             | 1.581                  | 0.694              | 50.0                    | 21.5                |
| R0                             | 0.327                  | 0.169              | 8.9                     | 4.6                 |
| PNP cells                      | 0.070                  | 0.070              | 2.1                     | 2.1                 |
| Bank                           | 0.491                  | 0.490              | 10.5                    | 10.5                |
| Start-up and cascode bias      | 0.000                  | 0.000              | 0.0                     | 0.0                 |
| All groups                     | 4.384                  | 2.212              | 75.6                    | 33.6                |

In the first cut the resistor heads were the largest part of the TC spread (44% of its variance) and the b-leg mirror units the second (27%). A tap-ratio error of the strings is a fixed fraction of the node voltage, and the node voltage falls from 0.82 V at -40 C to 0.52 V at 125 C, so the error moves the PTAT current by a different amount at each end. The b leg outweighs the a leg because its error changes both the core's balance and the ratio of iref to the b-leg current. The OTA pair and load set most of the current spread and little of the TC spread, because a fixed offset shifts the current by nearly the same fraction at every temperature.

The changes were made in the order of their share. The R2 and R0 units were made twice as wide and about as long. Doubling the width halves the head resistance and cuts the relative error of each head by a factor of 1.4, and it doubles the body area. Twice as many units keep the string resistance, the head's share of it and so the nominal TC. The heads' part of the tilt fell from 50 to 21 ppm/C and the bodies' from 25 to 10 ppm/C. The mirror units were made longer at the same width (section 2). The OTA pair and load were then enlarged for the current spread, and the loop was compensated again (section 7).

## 5. Results

### 5.1 Mismatch over 200 samples

The statistics below are from `make mismatch-records` over 200 fixed-seed samples at tt and 1.8 V, on the merged circuit with the extracted core and bank (`doc/records/mismatch_tc_200_tt.txt` and `doc/records/mismatch_current_200_tt.txt`). The TC of a sample is that of the worst of its four outputs. Percentiles interpolate linearly between ordered samples (`wicorr/samples.py`).

| Figure                           | Goal          | Result           | Unit  |
|----------------------------------|---------------|------------------|-------|
| TC, median                       | at most 80    | 67.9             | ppm/C |
| TC, 90th percentile              | at most 120   | 87.5             | ppm/C |
| TC, worst sample                 |               | 172.6            | ppm/C |
| TC, mean                         |               | 71.0             | ppm/C |
| Samples within 120 ppm/C         |               | 99               | %     |
| Untrimmed current, mean          |               | 10.037           | uA    |
| Untrimmed current, span          |               | 9.374 to 10.720  | uA    |
| Untrimmed current, sigma/mean    | at most 2.5   | 2.23             | %     |

Both goals are met on the extracted core. Two samples of the 200 lie above 120 ppm/C, and the worst (172.6 ppm/C) is also the sample of highest current, 10.72 uA, whose outputs fall by 2.8% from -40 C to 125 C. Its cause was not traced. The drawn core's cascodes are four fingers each and its dummies are devices of their own, so the kit draws other mismatch for the same seeds, and these are other parts than before. On the schematic core the same run gave a median of 68.0 ppm/C, a 90th percentile of 85.9 ppm/C, a worst sample of 118.6 ppm/C and a current sigma of 2.14%, with every sample within 120 ppm/C. The specification's TC row judges the corners without mismatch, and the goal allows one sample in ten. Before the hand-over was redesigned the same run gave a median of 68.5 ppm/C, a 90th percentile of 88.0 ppm/C, a worst sample of 124.8 ppm/C and a current sigma of 2.09%; the new devices of the OTA draw other mismatch for every later device under the same seeds, so these are other parts. With the resistor-made cascode gate the same run gave a median of 68.5 ppm/C, a 90th percentile of 90.6 ppm/C, a worst sample of 114.3 ppm/C and a current sigma of 2.26%, and the kit draws each sample's mismatch in netlist order, so the samples of the two runs are different parts. With the first OTA the same run gave a median of 70.0 ppm/C, a 90th percentile of 88.2 ppm/C, a worst sample of 110.3 ppm/C and a current sigma of 2.21%. At the first-cut sizes the tc bench on 30 samples gave a median of 98.0 ppm/C, a 90th percentile of 150.8 ppm/C and 10 samples above 120 ppm/C (commit d1e97f1, `signoff sim signoff/wicorr.toml tc --corner tt --samples 30 -j 3`), and the README gives the first cut's current spread as 4.5%.

The goals are kept as rows of `signoff/wicorr.toml` over the 30 samples that CI runs. `iout_spread` holds the sigma over mean of the untrimmed current (the mismatch bench's mean of the four outputs) at 0.025. `tc_yield` holds the share of samples whose four outputs are all within 120 ppm/C at 0.9 or more, which is the 90th-percentile goal stated as a yield. It was chosen over a row that every sample must meet, because the goal allows one sample in ten above 120 ppm/C, and with the design before the start-up's hand-over one sample of 200 lay above it (124.8 ppm/C); on the extracted core two of the 200 lie above it (172.6 ppm/C at worst). `tc_mean` holds the mean of the worst-output TC at 80 ppm/C. The spread is skewed towards high TC, so its mean lies above its median (71.0 against 67.9 ppm/C over 200 samples), and the row is a conservative stand-in for the median goal, for which signoff has no statistic. Over the 30 samples the sign-off run of `make check` gives a yield of 0.967, a mean of 72.4 ppm/C and a sigma over mean of 0.0234, and `make plots`, on the same seeds, a worst sample of 172.6 ppm/C, the same part as the worst of the 200.

### 5.2 Specification rows

The rows of `signoff/wicorr.toml` below are from the sign-off run of `make check` on the present design, on the merged circuit with the extracted core and bank. The start-up row equals `make peak` (`doc/records/startup_peak.txt`). The worst value over the outputs and the `at` points is given below.

| Row              | Limit         | tt     | ss_cold | ff_hot | ss_hot | Unit  |
|------------------|---------------|--------|---------|--------|--------|-------|
| iout_typical     | 9.8 to 10.2   | 10.027 |         |        |        | uA    |
| iout_corners     | 8.0 to 12.5   | 10.027 | 8.846   | 11.475 | 11.657 | uA    |
| tc               | at most 120   | 56.2   | 57.5    | 53.0   | 53.4   | ppm/C |
| tc_stretch       | at most 60    | 56.2   | 57.5    | 53.0   | 53.4   | ppm/C |
| regulation       | at most 1     | 0.092  | 0.086   | 0.099  | 0.101  | %     |
| mismatch (sigma) | at most 1     | 0.348  |         |        |        | %     |
| iout_spread      | at most 0.025 | 0.0234 |         |        |        | ratio |
| tc_yield         | at least 0.9  | 0.967  |         |        |        | ratio |
| tc_mean          | at most 80    | 72.4   |         |        |        | ppm/C |
| startup          | at most 20    | 7.64   | 7.71    | 9.90   | 7.06   | us    |
| phase_margin     | at least 50   | 85.8   | 82.8    | 89.3   | 89.0   | deg   |
| iq               | at most 60    | 41.2   |         |        |        | uA    |

The mismatch, iout_spread, tc_yield and tc_mean rows are 30 samples at tt. The start-up row is the worst of the ramp and zero-state starts at -40 C and 125 C and at 1.62 V and 1.98 V; the worst case is the ramp at 1.62 V, at -40 C except at ff_hot (125 C). The project's start-up rows and the 30-seed starts are given in the start-up design notes, section 5. On the schematic core, before the core was drawn, the table gave 0.326% of output sigma, 0.0238 of iout_spread, a tc_yield of 1, 71.5 ppm/C of tc_mean and 85.8 to 91.4 degrees of phase margin (core layout notes, section 5). Before the start-up's hand-over was redesigned the table gave 8.20 us to 12.52 us of start-up, 48.0 ppm/C of TC at ff_hot and 59.2 ppm/C at ss_cold, 0.341% of output sigma, 0.0226 of iout_spread and 72.1 ppm/C of tc_mean; the netlist change draws other parts under the same seeds. The TC at the fast corners rose at 125 C, where the OTA's new hold switches, off in operation, leak most; the cause was not isolated by a run of its own. With the resistor-made cascode gate the table gave 6.75 us to 7.76 us of start-up, 0.362% of output sigma and 43.0 uA of quiescent current. With the first OTA, run one bench at a time with `signoff sim`, the same table gave 71.6 to 77.8 degrees of phase margin, 7.46 us to 10.17 us of start-up, 52.9 ppm/C to 57.2 ppm/C of TC and 34.0 uA of quiescent current.

### 5.3 Headroom

The saturation margins below are Vsd minus Vdsat (Vds minus Vdsat for the nfets), from the headroom bench at each corner (`make mismatch-records`, `doc/records/mismatch_headroom_corners.txt`). The least value over the devices of a group is given.

| Figure                            | tt    | ss_cold | ff_hot | ss_hot | Unit |
|-----------------------------------|-------|---------|--------|--------|------|
| Core mirror units (eleven)        | 0.184 | 0.143   | 0.231  | 0.220  | V    |
| Core cascodes, isense excluded    | 0.478 | 0.372   | 0.556  | 0.139  | V    |
| isense cascode                    | 0.407 | 0.374   | 0.404  | 0.099  | V    |
| Cascode bias sink                 | 0.711 | 0.452   | 0.974  | 0.433  | V    |
| OTA tail                          | 0.491 | 0.159   | 0.888  | 0.442  | V    |
| OTA input pair                    | 0.787 | 1.040   | 0.432  | 0.503  | V    |
| OTA folding sinks and cascodes    | 0.080 | 0.074   | 0.082  | 0.095  | V    |
| OTA mirror load                   | 0.874 | 1.013   | 0.685  | 0.705  | V    |
| OTA output stage                  | 1.188 | 1.284   | 1.045  | 1.073  | V    |
| OTA sink                          | 0.371 | 0.164   | 0.581  | 0.191  | V    |
| vbp                               | 0.535 | 0.278   | 0.830  | 0.442  | V    |
| vcp                               | 0.866 | 0.569   | 1.187  | 0.650  | V    |

The mirror margin at ss_cold fell from 0.112 V in the first cut to 0.066 V with the 5/4 unit and the resistor-made vcp (0.137 V to 0.151 V at every corner), and the vdd-referred vcp of section 2 brings it back to 0.143 V. The isense cascode keeps 0.099 V or more at the four corners, and 39.1 mV at ff_hot_162 (section 2). The folding sinks keep the least margin of the present OTA, 0.074 V at ss_cold. The first OTA had no folding sinks, and its tail, pair and second stage kept at least 0.190 V, 0.150 V and 0.200 V at these corners.

The OTA headroom block bench (`make records`, `doc/records/ota_headroom_ss_cold.txt`) takes the loop's levels at ss_cold (tap 0.492 V, vbp 0.277 V, iota 2.211 uA) into a separate copy of the present OTA. Its margins agree within 4 mV with those of the whole circuit (`make saturation`): 0.159 V for the tail, 1.04 V for the pair, 0.074 V for the folding sinks, 0.099 V for the cascodes, 1.01 V for the mirror load, 1.28 V for the output and 0.167 V for the sink, with a systematic input offset of -0.19 mV. With the first OTA the bench gave 0.190 V for the tail, 0.554 V for the pair, 0.590 V for the first-stage load and 0.200 V for the second stage, with an offset of -0.010 mV.

### 5.4 Area

The gate and resistor-body areas below are from the netlists. The drawn areas are estimates, with a res_high_po unit taken at (w + 1.24 um) by (l + 1.8 um) for spacing and heads, and a MOSFET at its gate plus 0.6 um of diffusion on each side.

| Change                          | First cut            | Final                | Drawn area added (estimate) |
|---------------------------------|----------------------|----------------------|-----------------------------|
| Core mirror units, 12           | 120 um² of gate      | 240 um² of gate      | 120 um²                     |
| R2a, R2b and R0                 | 406 units, 560 um²   | 800 units, 2,233 um² | 5,040 um²                   |
| OTA input pair, 2               | 256 um² of gate      | 800 um² of gate      | 600 um²                     |
| OTA load and second stage, 5    | 400 um² of gate      | 360 um² of gate      | -120 um²                    |
| Nulling resistor                | 28 um² of body       | 166 um² of body      | 390 um²                     |
| Miller capacitor                | 196 um² of MIM       | 400 um² of MIM       | none if drawn over the OTA  |
| All changes                     |                      |                      | 6,030 um²                   |

The gate area grows by 624 um² and the resistor body area by 1,811 um². The resistor strings take most of the added area, about 8,000 um² drawn in all, which is above the 2,000 um² to 4,000 um² that the plan gave them. The core still fits its 0.02 mm² by this estimate. The drawn core takes 16,052 um², 18% above the estimate, because each unit of the stacked resistor columns carries 3.8 um of shared head (core layout notes, section 1).

## 6. R2/R0

`make records` runs the block bench `core_tc.sp` at tt and 1.8 V (`doc/records/core_tc_tt.txt`). It holds the core and OTA with the bank cell and a copy of the sense string as loads, and scales the body resistance of all 30 R0 units so that R2/R0 moves by the factor given. A factor of 0.987 or 1.013 is one step of the strings. The box TC of iref over -40 C to 125 C is listed below, with the first OTA, as the ratio was chosen, and with the present OTA, the vdd-referred cascode bias and the start-up's hand-over (`doc/records/core_tc_tt.txt`).

| R2/R0 against drawn | Box TC, first OTA (ppm/C) | Mean iref, first OTA (uA) | Box TC, present (ppm/C) | Mean iref, present (uA) |
|---------------------|---------------------------|---------------------------|-------------------------|-------------------------|
| 0.987               | 67.65                     | 9.960                     | 68.23                   | 9.926                   |
| 0.99                | 64.81                     | 9.976                     | 65.33                   | 9.942                   |
| 1.00 (drawn)        | 55.79                     | 10.030                    | 56.13                   | 9.996                   |
| 1.01                | 57.00                     | 10.084                    | 52.99                   | 10.049                  |
| 1.013               | 59.45                     | 10.100                    | 55.35                   | 10.065                  |

With the first OTA the drawn ratio gave the lowest TC at tt within one step either way. With the present design one step up gives 0.8 ppm/C less at tt, because the OTA's systematic offset moves the minimum about 1% higher, and the ratio was left as drawn. The same sweep was run at six more corners, one corner a run (`signoff sim benches/blocks/blocks.toml core_tc --corner C`, not kept as a record), and its results at the drawn ratio and one step either way are listed below.

| Corner        | 0.987 (ppm/C) | Drawn (ppm/C) | 1.013 (ppm/C) |
|---------------|---------------|---------------|---------------|
| ss_cold       | 70.86         | 58.72         | 54.92         |
| ff_hot        | 59.24         | 47.31         | 57.50         |
| ss_hot        | 65.91         | 54.01         | 58.91         |
| ff_rhigh_cold | 61.89         | 49.75         | 54.45         |
| sf_cold       | 68.04         | 56.12         | 58.36         |
| fs_cold       | 46.61         | 45.82         | 56.08         |

One step up would lower the TC at tt and ss_cold but raise it at the other five corners, and the worst of these corners from 58.72 ppm/C (ss_cold) to 58.91 ppm/C (ss_hot), so the drawn ratio also gives the lowest worst-corner TC of the three. The worst corner of iref lies just below the 60 ppm/C of the stretch row. With the resistor-made cascode gate the same comparison came out the same way, 60.41 ppm/C drawn against 61.45 ppm/C one step up.

## 7. Loop and start-up

loop.sp breaks the loop between the OTA output and vbp with a zero-volt source and a zero-ampere current source (Tian's method), so the operating point is that of the closed loop. The figures below are the first OTA's, from the loop bench at each corner on the merged circuit (`signoff sim signoff/wicorr.toml loop --corner C`).

| Corner  | Phase margin (degrees) | Unity-gain frequency (kHz) | DC loop gain (dB) |
|---------|------------------------|----------------------------|-------------------|
| tt      | 75.7                   | 657                        | 88.0              |
| ss_cold | 71.6                   | 701                        | 86.5              |
| ff_hot  | 77.8                   | 574                        | 81.9              |
| ss_hot  | 76.4                   | 552                        | 83.1              |

With the present OTA and cascode bias the loop_margin bench gives a phase margin of 85.8 to 91.4 degrees, a unity-gain frequency of 314 kHz to 391 kHz and a DC loop gain of 89.3 dB to 91.8 dB over the four corners (`make datasheet-records`, `doc/records/datasheet_loop_margin_corners.txt`). Its compensation is described in the OTA design notes, and the next paragraph describes the first OTA's.

The larger pair adds capacitance at the taps, whose source resistance is near 70 kohm, and a long first-stage load puts its mirror pole below the unity-gain frequency. The load and second stage were therefore kept short enough for their pole to stay well above it, the Miller capacitor was doubled to 0.81 pF, and the nulling resistor was raised to 114 kohm. Each step of the nulling resistor from 19 kohm up to 114 kohm raised the margin at every corner.

The zero-state start is set mostly by the gate load on vbp, which the start-up's weak pull-down must discharge. Between 0.6 pF and 1.2 pF the Miller capacitor moved it little. On the merged circuit with the first OTA the zero-state start at tt, -40 C and 1.98 V settled in 8.44 us. With the present OTA and the resistor-made cascode gate it settled in 4.52 us, and with the vdd-referred gate before the start-up's hand-over was redesigned in 6.97 us. With the redesigned hand-over it settles in 5.01 us, and the slowest start at tt is 7.65 us, the ramp case at -40 C and 1.62 V (`make peak`, `doc/records/startup_peak.txt`). Before the start-up repair the same case took 10.8 us with the 5/4 unit and 7.3 us with `MIRROR_W, MIRROR_L` set back to the first cut's 5, 2.

## 8. Supply rejection

The supply rejection, (Δi/i)/(Δvdd/vdd) of each output, is worst just above the loop's crossover, near 2 MHz at sf_cold. The row psrr_worst gives the figures below at the corners and crossings where it is highest, and -3.5 dB to -8.2 dB at the other ten (`make check`, the sign-off runs of `signoff/wicorr.toml` and `signoff/crossings.toml`). The column of the resistor-made vcp is from the psrr bench of that design.

| Corner       | Resistor-made vcp (dB) | vdd-referred vcp (dB) |
|--------------|------------------------|-----------------------|
| sf_cold      | +4.83                  | -1.10                 |
| ss_rlow_cold | +3.94                  | -1.55                 |
| ss_cold      | +1.43                  | -2.58                 |
| ss_cold_198  |                        | -2.97                 |
| ff_cold_162  | +1.60                  | -3.04                 |
| tt           | -4.95                  | -5.82                 |

The row's 0 dB is met at every corner and crossing. Its design target of -3 dB, which leaves room for mismatch and extraction, is missed at the four corners above ff_cold_162, and it stands in `signoff/pending` as psrr_target. With vcp referred to vdd the mirror drains follow the supply, and holding vbp to vdd with a large capacitor in a trial copy of the deck (not kept) left only a small change of the outputs near 2 MHz, so what remains is the gate path. The vbp tracking bench puts (vdd - vbp) at 6.1% of the supply's change at worst, at ss_rlow_cold, and 5.9% at sf_cold (`make line-records`, `doc/records/vbp_tracking_corners.txt`), and the mirror units' gm/Id, highest at -40 C and 1.62 V, turn that into the output's change. The remaining error of vbp comes from the OTA itself: holding single OTA nodes to their rail in trial copies of the deck (not kept) showed the sink reference's gate sb and the mirror load's gate g1 as the largest parts, and the core's taps as a small one. The three attempts, each run with the psrr bench at sf_cold, are listed below.

| Attempt                                                              | sf_cold (dB) | ss_rlow_cold (dB) |
|----------------------------------------------------------------------|--------------|-------------------|
| 1. vcp referred to vdd, the OTA as before                            | +0.67        | +0.16             |
| 2. As 1, with 2 pF from the OTA's sink gate sb to vss (kept)         | -1.06        | -1.50             |
| 3. As 2, with the capacitor from vbp to vdd raised from 2 pF to 4 pF | -1.79        | -1.95             |

The attempts were run before the start-up's hand-over was redesigned, which moved the kept design to the figures of the first table. Attempt 3 gains 0.7 dB for about 1,000 um² more of MIM and lowers the phase margin at sf_cold from 85.5 to 81.9 degrees, so it was not kept. A wider sink (w = 6 and w = 12) and an output stage of twice the current moved sf_cold little either way in trial copies of the deck (not kept), so they were not pursued. Reaching -3 dB at sf_cold needs the OTA's second stage and its sink reference to follow vdd more closely above the crossover, which is a change of the OTA.

## 9. Design-failure notes

**Resistor heads were the largest TC term.** The first cut was expected to lose its TC under mismatch in the mirror units, but the contribution bench put 44% of the tilt variance on the contact heads of the R2 strings and 11% on their bodies, against 36% on all mirror units. The heads of the 0.69 um unit carry 7.6% of mismatch each and make up 28% of its resistance. The units were made 1.41 um wide (section 4.2).

**Stale string units in the contribution bench.** The bench names one unit of each string segment and scales it by the segment's unit count. After the strings were lengthened, the names still existed but the counts were those of the old strings, and the resistor figures came out a factor of 1.4 low with no error. The names and counts now carry a comment that ties them to `gen_core.py`, and they must be changed with the strings.

**Contribution bench stopped by the merged cells.** After the merge the contribution bench stopped at its first device, because it still named the start-up's detector as an nfet_01v8 and the bank's cascodes as whole 24 um units, and the extracted bank has none of the schematic's instance names. The detector is now moved as an nfet_01v8_lvt (5.456 mV·um, the kit's value for its bin), every cascode half is named, and the bench runs with `--schematic`.

**Loop lost its margin with a long OTA load.** A first-stage load of w = 20, l = 16 with a 384 um² pair and the first cut's 0.4 pF left the loop with no phase margin at ss_cold, because the load's mirror pole and the tap pole fell below the unity-gain frequency. The load and second stage became w = 6, l = 12 and the compensation 0.81 pF with 114 kohm.

**Unequal load and second-stage units.** A load of w = 4, l = 16 under a second stage of w = 20, l = 4 left d1 and d2 about 0.2 V apart. The pair on the d1 side lost most of its margin at ff_hot, and the OTA bias and second stage, which add nothing when the stage copies the load, tilted the TC. The second stage now repeats the load unit.

**Slow zero-state start with a large Miller capacitor.** Compensating the long load with 2.4 pF restored the phase margin, but the zero-state start at ss_cold then took nearly all of the 20 us allowed, because the OTA must slew that capacitor through the start-up's dwell. The capacitor was brought back to 0.81 pF with a larger nulling resistor.

**Slow zero-state start with a large mirror unit.** With `MIRROR_W, MIRROR_L` set to 6, 4.8 the contribution bench gave 31.6 ppm/C of tilt sigma against 33.7 ppm/C for the 5/4 unit, but the zero-state start at tt, -40 C and 1.98 V took 14.0 us against 10.8 us. The 5/4 unit was kept.

**Current spread judged as a fraction.** signoff computes sigma/mean as a ratio whatever the row's unit says, so a limit of 2.5 with the unit % would have passed a spread of 250%. The row is written as 0.025 with the unit "ratio".

**A statistic takes one value a sample.** A sigma/mean row on dc.iout_ua gave no value, because the dc bench prints four. The current row uses the mismatch bench's mean of the four outputs, and the TC rows use a bench (`tcyield`) whose post prints the worst output's TC and a 0/1 figure once a run.

**Input pair in triode at 125 C.** In the first cut the first-stage mirror was nfet_01v8 w = 2, l = 4, whose Vgs at 125 C left the pair too little Vsd, so the OTA lost its gain and iref climbed at the hot end. The mirror was widened, and the final load (W/L 0.5) leaves the pair 0.150 V at ff_hot.

**Input pair at the edge at ff_hot.** With the pair's well tied to its source, the pair had no margin at ff_hot. The well was tied to vdd, and the body effect raises the pair's Vsg where the supply is highest.

**Stand-in bank load out of compliance.** The first stand-in for the bank stacked two diode-connected nfets on iref, which pushed the iref leg into triode. The stand-in was changed to a reference diode under a cascode, as in the bank.

**Current-injection sign in the loop probe.** The first loop.sp took i(vprobe) as the current out of the OTA, which gave a current ratio fixed at -0.5 and no 0 dB crossing. i(vprobe) flows from vbp into the OTA output, and the formula was corrected.

**.op against .dc temp at 125 C.** With the default reltol, .op at 125 C and the .dc temp sweep at the same temperature differed by 0.04%. The configuration sets reltol to 1e-5, and `doc/records/dc_temp_against_op.txt` shows the two agreeing.

**Trickle from a long nfet.** The first start path of the vdd-referred bias was an nfet_01v8 (w = 0.42, l = 20) from vcp to vss with its gate on vdd. Drawn at l = 40 it stopped ngspice with no valid model, so l = 20 was the longest single device. It carried 1.4 uA, more than twice the sink, and pulled vcp down to 0.31 V at tt, so the isense cascode left saturation (saturation block bench at tt). A trickle of a few tens of nA would have needed tens of such devices in series.

**Trickle from a resistor string.** Four res_high_po units (w = 0.35, l = 92) from vcp to vss, 370 kohm in all, took about 1.2 uA at tt for the same reason (saturation block bench at tt). A trickle of tens of nA needs tens of Mohm, far more area than the core's own strings, so the start path became a device that is off in operation.

**Start device in the vdd well.** A pfet_01v8 start device with its body on vdd made dynamic and true gmin stepping and source stepping fail at four of the six cold corners tried. ngspice then falls back on a transient operating point, which in one saturation run at ss_cold left the leg current 3.5% below its DC value. With the device in a well of its own, tied to vcp, every corner converges directly.

**isense cascode out of saturation at 125 C.** With w = 10 cascodes and a diode of l = 8 the isense cascode was 68 mV short of its Vdsat at ff_hot_162 and 61 mV at fs_hot, while the mirror units kept about 300 mV at 125 C (saturation block bench, one corner a run). Narrowing the isense and icas cascodes to w = 2.5 made it worse (-87 mV at ff_hot_162), because their Vdsat rose by 114 mV where their Vds rose by 95 mV. The cascodes became w = 40 and the diode l = 4.5 (section 2).

**Slow start with a pfet_01v8 start device.** From the zero state a pfet_01v8 start device brought vcp down only to about 1.1 V at ss_cold, one of its thresholds above vbp, so the lvt cascodes stayed in weak inversion for about 7 us while the pull-down held vbp at 0 V. The zero-state start at ss_cold, -40 C and 1.62 V took 17.9 us, and the outputs peaked at 10 times final (startup bench). With an lvt start device vcp comes down to about 0.7 V and the same case settles in 12.5 us.

**Block benches named the cascodes' old model.** `ota_headroom.sp` and `startup_release.sp` read the iota and isense leg currents from their cascodes as `pfet_01v8` devices, so after the cascodes became pfet_01v8_lvt the first `make records` stopped at the OTA headroom bench with no such device. Both benches now name the cascodes as pfet_01v8_lvt, and the headroom bench of `make mismatch-records` reads the cascodes and the bias sink by their new models.

**Contribution bench named the removed start device.** After the core's start device went, `make mismatch-records` stopped at the contribution bench, which still moved that device by its mismatch. The bench's device list and the cascode-bias group of `wicorr/contrib.py` and `wicorr/noise.py` no longer name it, and the records were made again.

**Start-up peak with the vdd-referred bias.** The resistor-made vcp rose with the leg current, so during the start-up's first pull the cascodes held each leg to a few times its operating current. vcp referred to vdd has no such limit, because the diode's current rises with iota, and the mirror units carry whatever vbp at 0 V gives them. The starts then peaked at 4.0 to 14.5 times final at the four sign-off corners (`make peak` on that design) against 2.06 to 4.31 before, and the slowest start of the sign-off corners settled in 12.5 us against 7.76 us. The core's own start device, which drew vcp down only slowly, let vbp fall most of the way to vss before the legs conducted. The start-up now holds vcp at vss while it pulls, its release is prompt, and the OTA takes over at once (start-up design notes, sections 1 and 6); the peaks are 1.85 at most at the four corners and 2.05 over the crossings (`make peak`, `make check`), and the start device is gone.

## 10. Open items

With the first OTA the input pair kept only 9.8 mV of saturation margin at fs_hot, and the TC of the crossing fs_cold at 1.62 V rose to 60.3 ppm/C, just above the stretch row. With the vdd-referred OTA the pair keeps 329 mV or more (OTA design notes). With the resistor-made vcp the core mirror units kept only 25.8 mV at sf_cold. With vcp referred to vdd they keep 128 mV or more at every corner and crossing (section 2), and the supply rejection meets its row but not its design target of -3 dB (section 8). The start-up's peak grew with the new bias (section 9).

A 3-bit TC trim would remove most of the remaining spread, of which the resistor heads and the b-leg mirror units are the largest parts. The bank's own share (10.5 ppm/C of tilt) is taken from the contribution bench on the schematic bank. The extraction adds only capacitance, so the DC share is the same, but the 200-sample records are the figures that include the extracted core and bank.

The contributions and the 200-sample records were run at tt only, and the headroom bench at the four sign-off corners. The crossings were run one bench at a time (Sign-off benches, section 4).
