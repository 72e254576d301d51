# Wicorr start-up

## 1. Design

The start-up is a weak nfet_01v8 pull-down on vbp whose gate is held high while the core carries too little current. The core's isense leg feeds a string of four res_high_po segments to vss, and the voltage on that string drives the gate of a small nfet detector. While isense is low the detector is off, a chain of ten long pfets holds the pull-down gate at vdd, and the pull-down sinks 3.5 uA to 20 uA from vbp. Once isense times the string resistance passes the detector's threshold, the detector sinks more than the chain supplies, the gate falls and the pull-down lets go. If isense falls back below the same point, the detector turns off and the chain charges the gate again, so the cell re-engages and never latches off.

The string is the same res_high_po as the core resistors. The core current goes as a bandgap voltage over res_high_po, so isense times the string resistance does not depend on the resistor corner, and the release point as a fraction of the operating isense is set by the detector's threshold alone. The long-channel nfet threshold moves little between ss and ff at one temperature, which keeps the release fraction within 1.21:1 over process, resistor corner and supply at -40 C (section 4.2). The threshold falls with temperature, so the release fraction is lower at 125 C, where the PNPs conduct at a lower voltage and the node difference takes over the loop's direction at a lower current.

The detector is deliberately weak and a 2 pF MIM capacitor sits between the pull-down gate and vdd. After the first pull has brought the core up, the gate voltage can only change at the detector's and the chain's currents over 2 pF, so the core dwells near the release point for several microseconds. During that dwell the OTA's first stage recovers from the kick that the fast fall of vbp gives it through the Miller capacitor, its second stage turns on and the OTA takes the loop over (section 6). The capacitor goes to vdd so that the gate follows a supply ramp and the pull-down is on from the start.

## 2. Ports

The cell `wicorr_startup` has the ports below.

| Port   | Direction   | Range                         | Function                                    |
|--------|-------------|-------------------------------|---------------------------------------------|
| vdd    | supply      | 1.62 V to 1.98 V              | Gate bias chain and timing capacitor        |
| vss    | ground      | 0 V                           | Sources, bodies and string return           |
| vbp    | output      | 0.3 V to vdd                  | Pull-down on the core's PMOS gate line      |
| isense | input       | 0 uA to 2.9 uA, at most 1.1 V | One cascoded core leg, sunk by the string   |

## 3. Sizing

The devices are listed in the table below. The pfet chain uses w = 0.5 um, because w = 0.42 um at l = 20 um stops ngspice at the ss corner with a negative Pclm.

| Group          | Device              | Instances | W (um) | L (um) | Reason                                                  |
|----------------|---------------------|-----------|--------|--------|---------------------------------------------------------|
| Sense string   | res_high_po         | 4         | 0.35   | 106    | 424 kohm in all, release near 0.65 of isense at ss_cold |
| Detector       | nfet_01v8           | 1         | 0.5    | 8      | Weak, so the gate falls slowly after the first pull     |
| Gate bias      | pfet_01v8           | 10        | 0.5    | 20     | 34 nA to 93 nA, gates on vss                            |
| Timing         | cap_mim_m3_1        | 1         | 32     | 32     | 2 pF from the gate to vdd                               |
| Pull-down      | nfet_01v8           | 1         | 0.42   | 4      | Over 3 uA at vbp of 0.3 V at ss and 125 C               |

## 4. Block figures

The figures of this section come from the block bench `startup_release.sp`, run at each condition with the corner's model header in place of the `.lib` line. The bench sweeps isense from 0 uA to 4 uA and back with vbp held at 0.3 V, at half the supply and at the supply. The hold point is the isense at which the pull-down has lost 10% of its strength, and the release point is the isense at which it has fallen to 0.1 uA.

### 4.1 Strength and release

The pull-down strength at zero isense, the hold and release points and the bias current of the chain are listed below. The ss and ff crossings use the ss_cold and ff_hot model headers, the ff, resistors-high row uses ff_rhigh and the ss, resistors-low row uses ss_hot.

| Condition                  | Supply (V) | Temp (C) | Pull at 0.3 V (uA) | Pull at vdd/2 (uA) | Pull at vdd (uA) | Hold (uA) | Release (uA) | Chain (nA) |
|----------------------------|------------|----------|--------------------|--------------------|------------------|-----------|--------------|------------|
| tt                         | 1.80       | 27       | 6.48               | 13.09              | 13.92            | 1.312     | 1.465        | 61         |
| ss_cold                    | 1.62       | -40      | 6.40               | 10.93              | 11.33            | 1.335     | 1.450        | 34         |
| ff_hot                     | 1.98       | 125      | 5.80               | 13.37              | 14.64            | 1.236     | 1.450        | 93         |
| ss_hot                     | 1.62       | 125      | 3.48               | 6.51               | 6.96             | 1.304     | 1.517        | 37         |
| ss, resistors high         | 1.98       | -40      | 8.64               | 18.64              | 19.64            | 1.426     | 1.565        | 87         |
| ff, resistors low          | 1.62       | -40      | 8.64               | 15.03              | 15.69            | 1.558     | 1.690        | 40         |
| ff, resistors low          | 1.62       | 125      | 4.55               | 8.59               | 9.26             | 1.126     | 1.325        | 47         |
| ff, resistors high         | 1.62       | -40      | 8.64               | 15.03              | 15.69            | 1.167     | 1.265        | 40         |
| ss, resistors low          | 1.98       | -40      | 8.64               | 18.64              | 19.64            | 1.904     | 2.085        | 87         |

The release point does not move with vbp, and the down sweep engages again at the same isense to within 1 nA, so the cell has no hysteresis. With 2.2 uA of isense, the lowest operating value, the pull-down leaves at most 0.020 nA on vbp (ff_hot). The string reads 1.064 V at 2.5 uA at tt.

The weakest pull-down, 3.48 uA at ss_hot with vbp at 0.3 V, is 1.6 times the 2.19 uA that the OTA's second-stage load sources at that corner at full core current (scratch op run op_ss_hot_125_1.62). Below the release point the OTA is biased from a smaller core current and sources less.

### 4.2 Release point against the operating isense

The operating isense of the joined circuit (scratch runs ver2, outputs at 0.9 V, DC solution) and the release fraction are listed below. The fraction is the release point of section 4.1 over the operating isense at the same condition.

| Condition           | Supply (V) | Temp (C) | Operating isense (uA) | Hold fraction | Release fraction | isense voltage (V) |
|---------------------|------------|----------|-----------------------|---------------|------------------|--------------------|
| tt                  | 1.80       | 27       | 2.498                 | 0.525         | 0.586            | 1.064              |
| ss_cold             | 1.62       | -40      | 2.218                 | 0.602         | 0.654            | 1.010              |
| ff_hot              | 1.98       | 125      | 2.840                 | 0.435         | 0.511            | 1.132              |
| ss_hot              | 1.62       | 125      | 2.930                 | 0.445         | 0.518            | 1.091              |
| ss, resistors high  | 1.98       | -40      | 2.219                 | 0.643         | 0.705            | 1.011              |
| ff, resistors low   | 1.62       | -40      | 2.837                 | 0.549         | 0.596            | 1.035              |
| ff, resistors low   | 1.62       | 125      | 2.835                 | 0.397         | 0.467            | 1.130              |
| ff, resistors high  | 1.62       | -40      | 2.149                 | 0.543         | 0.589            | 1.047              |
| ss, resistors low   | 1.98       | -40      | 2.929                 | 0.650         | 0.712            | 0.999              |

At -40 C the release fraction spans 0.589 to 0.712, a spread of 1.21:1, and every row is above 0.55. Over all nine rows it spans 0.467 to 0.712, or 1.52:1, because the detector threshold falls with temperature. At -40 C the pull-down keeps 90% of its strength up to at least 0.543 of the operating isense. The isense node stays at 1.010 V at ss_cold, and at 125 C it sits between 1.09 V and 1.14 V (section 7).

## 5. Whole-circuit start-up

The joined circuit (core, OTA, bank and this cell, through the top cell) was run in scratch decks named `ver2_<header>_<temp>_<supply>_<case>`. Each deck feeds the supply through 1 ohm, holds the four outputs at 0.9 V and takes its settled value from its own DC solution at the final supply. The ramp case rises from 0 V in 10 us and runs 50 us more. The zero-state case starts at the final supply with vbp held at vdd for the operating point (`.ic`, no uic) and runs 50 us. The settling time is the last exit from a 5% band, counted from the end of the ramp in the ramp case and from time zero in the zero-state case, and never below 0. All decks use Gear integration (section 6).

### 5.1 Settling at the corners

The settling times are listed below. The four outputs settle within 0.01 us of each other in every run, so one figure is given.

| Model header | Temp (C) | Supply (V) | Zero state (us) | Ramp (us) |
|--------------|----------|------------|-----------------|-----------|
| tt           | 27       | 1.80       | 5.99            | 0.15      |
| tt           | -40      | 1.62       | 6.50            | 1.27      |
| tt           | -40      | 1.98       | 8.30            | 0.11      |
| tt           | 125      | 1.62       | 5.91            | 0.21      |
| tt           | 125      | 1.98       | 5.76            | 0.21      |
| ss_cold      | -40      | 1.62       | 7.10            | 2.23      |
| ss_cold      | -40      | 1.98       | 8.55            | 0.13      |
| ss_cold      | 125      | 1.62       | 6.89            | 0.25      |
| ss_cold      | 125      | 1.98       | 6.76            | 0.25      |
| ff_hot       | -40      | 1.62       | 6.96            | 0.57      |
| ff_hot       | -40      | 1.98       | 7.74            | 0.09      |
| ff_hot       | 125      | 1.62       | 5.06            | 0.17      |
| ff_hot       | 125      | 1.98       | 4.90            | 0.17      |
| ss_hot       | -40      | 1.62       | 5.48            | 1.49      |
| ss_hot       | -40      | 1.98       | 5.60            | 0.07      |
| ss_hot       | 125      | 1.62       | 5.44            | 0.15      |
| ss_hot       | 125      | 1.98       | 5.30            | 0.17      |
| ff_rhigh     | -40      | 1.62       | 10.15           | 1.17      |
| ff_rhigh     | -40      | 1.98       | 11.84           | 0.13      |
| ff_rhigh     | 125      | 1.62       | 6.55            | 0.27      |
| ff_rhigh     | 125      | 1.98       | 6.39            | 0.27      |

The longest settling is 11.84 us, against the limit of 20 us, in the ff, resistors-high crossing at -40 C. In the DC solutions of the seven conditions of section 4.2 without the crossings (scratch op runs op_*), the pull-down gate sits below 15 mV and the pull-down carries at most 8.2 pA (ff_hot), against an OTA load current of 1.62 uA to 2.19 uA.

### 5.2 OTA offset and mismatch

The OTA's input offset was taken as the tap difference of the joined circuit at tt over 30 fixed seeds of the tt_mc header (scratch runs mc_1 to mc_30, op at 1.8 V and 27 C). Its mean is 0.19 mV and its sigma 1.41 mV. A source of 5.65 mV, four sigma, was put in series with the OTA's non-inverting input in a scratch copy of the top cell, with either sign, at ss_cold. The results are listed below.

| Offset (mV) | Case       | DC output (uA) | Operating isense (uA) | Settling (us) | Gate at 50 us (mV) |
|-------------|------------|----------------|-----------------------|---------------|--------------------|
| +5.65       | zero state | 9.934          | 2.483                 | 5.73          | 3.8                |
| -5.65       | zero state | 7.790          | 1.947                 | 10.34         | 7.4                |
| +5.65       | ramp       | 9.934          | 2.483                 | 1.05          | 3.8                |
| -5.65       | ramp       | 7.790          | 1.947                 | 4.65          | 7.4                |

Both signs start and release. With -5.65 mV the operating isense is 1.947 uA, and the release point of 1.450 uA is 25% below it. The zero-state deck was also run at -40 C and 1.62 V on the 30 seeds of the tt_mc header (scratch runs ver2_mc1 to ver2_mc30). Every seed starts, with settling between 4.86 us and 10.47 us and DC outputs between 9.067 uA and 10.626 uA.

### 5.3 Re-engagement and supply current

In scratch runs ver2_reengage_tt and ver2_reengage_ss_cold the circuit starts from its DC solution, and vbp is switched to vdd through 1 kohm from 5 us to 7 us. The core stays off by itself once vbp is released, as the zero state is stable. The pull-down gate then charges from the chain into the 2 pF, and the outputs are back within 5% 26.6 us after the end of the disturbance at tt and 27.5 us at ss_cold.

The cell takes isense, 2.498 uA at tt, and the chain's 61 nA, which is 2.56 uA in all at tt.

## 6. Design-failure notes

**Sharp release oscillated.** The first cut had a 1/2 detector, no capacitor on the gate and a 352 kohm string. In the zero-state case it never settled at tt or ss_cold, and at ss_cold it also failed the ramp (scratch runs r2_v1_tt_zero, r2_v1_ssc_zero and r2_v1_ssc_ramp, vbp ending at 0.660 V, 0.491 V and 0.433 V against 0.619 V and 0.346 V). An earlier trace at ss_cold (scratch deck dbg3, with the OTA as it stood then) showed a relaxation cycle of about 0.37 us in which vbp swung between 0.33 V and 0.51 V and the OTA's first-stage output stayed below 0.1 V. The cause is that every fast pull on vbp drives the first-stage output down through the Miller capacitor, and node B lags node A while the current falls, so the second stage never turns on and the pull-down and the OTA load alone set vbp. The fix is the weak detector and the gate capacitor, which make the core dwell near the release point long enough for the OTA to take over.

**Gate capacitor to vss held the pull-down off during the ramp.** With the capacitor from the gate to vss, the chain could not charge it while the supply rose, the gate stayed near 0 V through the ramp, the outputs stayed near zero, and the ramp case at tt, -40 C and 1.62 V settled only 48.8 us after the ramp (scratch run r2_c_tt_m40_162_ramp). The capacitor was moved to vdd, and the gate now follows the ramp.

**Release too close to the operating point.** With a 352 kohm string the release was 0.78 of the operating isense at ss_cold. Against an OTA of that time with 11.4 mV of offset in the direction of less current, the pull-down stayed engaged with its gate at 0.93 V after 50 us and held isense at the release point, 1.74 uA (scratch run e_ssc_zero_offn, ss_cold). The string was lengthened to 424 kohm.

**Trapezoidal ringing in the output currents.** With the default trapezoidal integration, the zero-state case at tt showed each output current alternating between about 9.51 uA and 10.48 uA on successive steps at 50 us, while every node voltage sat at its DC value (scratch runs c_tt_27_1.8_zero and dbg5). The device currents were at their DC values (scratch run dbg5b), so the error is in the source branch currents of the integration, not in the circuit. All whole-circuit decks here use Gear integration, and a start-up bench that reads output currents through voltage sources must do the same, because the ringing alone spans the 5% band.

**Low-threshold detector tried for isense headroom.** An nfet_01v8_lvt detector with a 358 kohm string keeps isense at 0.95 V at ff_hot (scratch run lv_ff_hot_125_1.98_zero). Its zero-state settling was 11.77 us with the ff_hot header at -40 C and 1.62 V and 15.82 us with ff_rhigh there (scratch runs r2_lv_ffh_m40_162_zero and r2_lv_ffrh_m40_162_zero), against 6.96 us and 10.15 us for the nfet_01v8 detector. With w = 1 instead of 0.5 it failed the zero-state case at ss_cold with 11.4 mV of offset, because its faster first release let the core collapse and the chain took tens of microseconds to charge the gate again (scratch run lv3_ssc_zero_offn4, with the OTA as it stood then). The nfet_01v8 detector was kept.

## 7. Open items

At 125 C the isense node sits between 1.09 V and 1.14 V, and the core's isense cascode is then 24 mV short of saturation at ff_hot and at ss_hot, with 0.108 V of Vsd against 0.132 V of Vdsat (scratch op runs opc_ff_hot_125_1.98 and opc_ss_hot_125_1.62). The leg still carries a quarter of the output current to within 0.1% at the operating point, and at the release point isense and its voltage are about half their operating values, so the release is not moved. The lvt detector of section 6 removes this at the cost of slower starts.

Re-engagement after a collapse of the core takes about 27 us, set by the chain's 34 nA to 93 nA into 2 pF. A faster re-engagement needs either more chain current, which the quiescent budget does not allow, or a second charge path that turns off once the core runs.

The start-up on the 30 mismatch seeds was run at -40 C and 1.62 V only. The model crossings of ss with the resistors low at -40 C and both supplies are in section 5.1 under the ss_hot header, and ff with the resistors high is in the ff_rhigh rows. The block figures of section 4.2 use the operating isense of the current core and will move with it.
