# Wicorr datasheet

## 1. Description

Wicorr is a bandgap-derived bias-current IP on SKY130 1.8 V devices. It sinks four 10 uA currents over a 1.62 V to 1.98 V supply and -40 C to 125 C, and its temperature coefficient holds at the low supply edge. The core is a current-mode (Banba) bandgap. Each of its two branches carries Vbe over R2 plus ΔVbe over R0, with Q1 one pnp_05v5_W3p40L3p40 and Q2 eight of them in a 3x3 common-centroid array. The PTAT and CTAT weights absorb the first-order TC of the res_high_po resistors as well as that of Vbe, which leaves the Vbe curvature and the resistor's second-order term.

A PMOS-input two-stage Miller OTA holds the two branch nodes equal. It reads them through taps at 0.6 of the height of the R2 strings, so its inputs sit at 0.6 of the node voltage, and its pfet_01v8_lvt input pair keeps its headroom at ss, 1.62 V and -40 C, where the error amplifier of a classic bandgap runs out of room. Cascoded PMOS legs on the OTA's output line vbp copy the branch current into a wide-swing cascoded nfet_01v8 bank, which repeats it to four 10 uA sinks. The legs' cascode gate sits one Vsg of an lvt diode below vdd, so the legs' drains follow the supply. A weak pull-down on vbp starts the core and lets go once the core conducts. There is no trim, so every figure in this datasheet is untrimmed.

Every figure is marked by its source. In every sign-off bench the OTA and start-up are simulated as schematics, with junction areas and wire-load estimates, and the core and the output bank, which are drawn, as their extracted layouts (capacitance only, the core's couplings between inner string nets moved to vss). A figure of the whole circuit is therefore marked extracted core and bank. A run made before the core was drawn, on its schematic, is marked schematic core, extracted bank, and a block run on the schematics alone is marked schematic. Only sections 12 and 13 hold figures of the behavioural model, and each is marked model.

## 2. Block diagram

The four leaf cells are joined by the top cell `wicorr` as shown below. The core and the bank are drawn (section 11), and the OTA and the start-up are not yet. Apart from the two taps, only currents pass from the core to the other cells, and each cell makes its own bias voltages from them. The start-up's pull-down gate also holds the OTA until the start-up releases: the OTA's first stage stays biased but drives nothing, and its output sits where it just conducts.

```
 vdd ──┬──────────────────────┬───────────────────────────┬──────
       │                      │                           │
 ┌─────┴─────┐          ┌─────┴────────────┐   ina   ┌────┴──────┐
 │ start-up  │◄─isense──┤ core             ├────────►│ inn  OTA  │
 │ pull-down │          │ cascoded PMOS    │   inb   │           │
 │           ├───vbp────┤ legs on vbp      ├────────►│ inp       │
 │           ├───vcp────┤ cascodes on vcp  │         │           │
 │           │          │ Q1 ‖ R2a         │   iota  │           │
 │           │          │ R0 + 8 Q2 ‖ R2b  ├────────►│ ibias     │
 │           │          │                  │   vbp   │           │
 │      gate ├──hold──┐ │                  │◄────────┤ out       │
 └─────┬─────┘        │ └───┬─────────┬────┘         │           │
       │              └─────┼─────────┼─────────────►│ hold      │
       │               iref │    icas │              └────┬──────┘
       │                ┌───┴─────────┴────┐              │
       │                │ bank             ├──► iout1     │
       │                │ wide-swing       ├──► iout2     │
       │                │ cascoded NMOS    ├──► iout3     │
       │                │                  ├──► iout4     │
       │                └────────┬─────────┘              │
 vss ──┴─────────────────────────┴────────────────────────┴──────
```

The nets between the cells are listed below.

| Net    | From | To       | Function                                                      |
|--------|------|----------|---------------------------------------------------------------|
| vbp    | OTA  | core     | Gate line of the core's PMOS legs, pulled low by the start-up |
| ina    | core | OTA      | Tap on R2a at 0.6 of node A, inverting input                  |
| inb    | core | OTA      | Tap on R2b at 0.6 of node B, non-inverting input              |
| iref   | core | bank     | Reference current, 10 uA at tt                                |
| icas   | core | bank     | Cascode bias current, 2.5 uA at tt                            |
| iota   | core | OTA      | OTA bias current, 2.5 uA at tt                                |
| isense | core | start-up | Sense current that releases the pull-down, 2.5 uA at tt       |
| vcp    | core | start-up | Cascode gate of the core's PMOS legs, held at vss by the start-up until release |
| hold   | start-up | OTA  | Pull-down gate, high until release, holds the OTA's first stage and output |

## 3. Ports and operating conditions

The top cell has one supply and four sink outputs, as listed below.

| Port           | Direction    | Range            | Description                          |
|----------------|--------------|------------------|--------------------------------------|
| vdd            | supply       | 1.62 V to 1.98 V | Supply                               |
| vss            | ground       | 0 V              | Ground, substrate and PNP collectors |
| iout1 to iout4 | output, sink | 0.45 V to 1.5 V  | 10 uA sink each                      |

The IP is specified over the conditions below.

| Condition                   | Min  | Max  | Unit |
|-----------------------------|------|------|------|
| Supply voltage (vdd)        | 1.62 | 1.98 | V    |
| Temperature                 | -40  | 125  | C    |
| Output voltage (compliance) | 0.45 | 1.5  | V    |

## 4. Electrical characteristics

The figures below are taken at the four sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 125 C, low) and ss_hot (ss, 1.62 V, 125 C, low). A row that sets its own supply or temperature overrides the corner's, as its conditions say. The crossings column is the worst over the eleven corners of `signoff/crossings.toml` (slow and cold at 1.98 V, fast at 1.62 V, each process against the opposite resistor corner, sf and fs), which judges the output current, TC, regulation, start-up (settling, peak and collapse), phase margin and the supply-step rows only. The benches feed the supply through 1 ohm with 100 nF of decoupling and hold each output at 0.9 V through 100 ohm unless the conditions say otherwise. Each figure is the worst of the four outputs.

`make check` runs `signoff run` whole on `signoff/wicorr.toml`, which gives the four corners, and on `signoff/crossings.toml`. `make datasheet-records` runs the datasheet benches of `benches/datasheet/datasheet.toml`. Every figure in the table is extracted core and bank, the noise schematic, and each limit is the specification's.

| Parameter              | Conditions                                                    | tt     | Min             | Max             | Crossings             | Limit                          | Unit   | Run                      |
|------------------------|---------------------------------------------------------------|--------|-----------------|-----------------|-----------------------|--------------------------------|--------|--------------------------|
| Output current         | Each output at 0.9 V                                          | 10.027 | 8.846 (ss_cold) | 11.657 (ss_hot) | 8.691 to 11.665       | 9.8 to 10.2 at tt, 8.0 to 12.5 | uA     | `make check`             |
| TC, box method         | -40 C to 125 C, 1.62 V and 1.98 V                             | 56.2   | 53.0 (ff_hot)   | 57.5 (ss_cold)  | 57.5 (ss_cold_198)    | at most 120, stretch 60        | ppm/C  | `make check`             |
| Regulation             | 1.62 V to 1.98 V, 0.45 V to 1.5 V, -40 C and 125 C            | 0.092  | 0.086 (ss_cold) | 0.101 (ss_hot)  | 0.114 (sf_cold)       | at most 1                      | %      | `make check`             |
| Output matching, sigma | Against the mean of the four, 30 samples                      | 0.348  | not run         | not run         | not run               | at most 1                      | %      | `make check`             |
| Start-up time          | 10 us ramp and zero state, -40 C and 125 C, 1.62 V and 1.98 V | 7.64   | 7.06 (ss_hot)   | 9.90 (ff_hot)   | 11.95 (ff_rhigh_cold) | at most 20                     | us     | `make check`             |
| Start-up peak          | Peak over final, ramp, zero state and collapse, same conditions | 1.61 | 1.46 (ff_hot)   | 1.85 (ss_hot)   | 2.10 (fs_cold)        | project goal at most 2.5       | ratio  | `make check`             |
| Collapse recovery      | vbp pulled to vdd for 1 us, back within 5%, same conditions   | 3.79   | 3.27 (ss_hot)   | 4.15 (ss_cold)  | 4.35 (ff_rhigh_cold)  | project goal at most 20        | us     | `make check`             |
| Phase margin           | Loop opened at vbp                                            | 85.8   | 82.8 (ss_cold)  | 89.3 (ff_hot)   | 82.6 (sf_cold)        | at least 50                    | deg    | `make check`             |
| Supply step            | 1.62 V to 1.98 V and back, 1 us edges, largest change         | 0.97   | 0.82 (ff_hot)   | 1.19 (ss_cold)  | 1.40 (sf_cold)        | project goal at most 20        | %      | `make check`             |
| Supply rejection       | Worst from 10 kHz to 10 MHz                                   | -7.15  | -8.67 (ff_hot)  | -3.63 (ss_cold) | -1.74 (sf_cold)       | project goal at most 0         | dB     | `make check`             |
| Gain margin            | Loop opened at vbp                                            | 16.3   | 16.1 (ss_cold)  | 17.0 (ss_hot)   | not run               | none                           | dB     | `make datasheet-records` |
| Quiescent current      | Outputs excluded                                              | 41.2   | not run         | not run         | not run               | at most 60                     | uA     | `make check`             |
| Output resistance      | Lowest DC slope, 0.45 V to 1.5 V                              | 75.1   | not run         | not run         | not run               | none                           | Mohm   | `make datasheet-records` |
| Supply rejection       | (Δi/i)/(Δvdd/vdd) at 1 kHz                                    | -51.1  | not run         | not run         | not run               | none                           | dB     | `make datasheet-records` |
| Output noise, estimate | Integrated, 1 Hz to 1 MHz                                     | 13.0   | 11.0 (ss_cold)  | 15.7 (ss_hot)   | not run               | none                           | nA rms | `make datasheet-records` |

Over the crossings the output current spans 8.691 uA at ff_rhigh_hot to 11.665 uA at ss_rlow_cold. The TC, regulation and start-up rows set or sweep the temperature themselves, so they are run at the six cold crossings only. The worst crossing TC is found at 1.98 V, the worst regulation at -40 C and the slowest start-up at 125 C and 1.62 V. The specification's model_agreement row compares the behavioural model with the transistors and is given with the model in section 12.

Every MOS outside the bank dummies, the start-up's detector and bias chain and the OTA's hold switches is saturated at the four corners and the eleven crossings (`make saturation`, `doc/records/saturation.txt`, schematic). The least margins are 39.1 mV on the isense cascode at ff, 1.62 V and 125 C, and 128 mV on the core mirror units at sf, 1.62 V and -40 C. The cascode bias keeps vcp at 0.515 V or more and its sink 384 mV or more. Every OTA device keeps 50 mV or more, and its input pair 329 mV or more.

## 5. Temperature coefficient

The TC is the box TC, (Imax - Imin) / (Imean · 165 C), of a `.dc temp` sweep from -40 C to 125 C in 5 C steps with each output at 0.9 V. The specification's row takes it at 1.62 V and 1.98 V at every corner. The figures below are the worst of the four outputs, from the row at both supplies (`make check`) and from the same deck at each corner's own supply (bench tc_corner, `make plots`). Both are extracted core and bank.

| Corner  | Worst at 1.62 V and 1.98 V (ppm/C) | At the corner's own supply (ppm/C) | Supply of the plot (V) |
|---------|------------------------------------|------------------------------------|------------------------|
| tt      | 56.2                               | 56.0                               | 1.8                    |
| ss_cold | 57.5                               | 56.9                               | 1.62                   |
| ff_hot  | 53.0                               | 53.0                               | 1.98                   |
| ss_hot  | 53.4                               | 52.5                               | 1.62                   |

The specification's limit is 120 ppm/C, and its stretch row of 60 ppm/C is met at the four corners and at the crossings, whose worst is 57.5 ppm/C at ss_cold_198 and 1.98 V (`make check`). With the first OTA, fs_cold at 1.62 V gave 60.3 ppm/C, just above the stretch row. The remaining TC is almost all curvature, as the plot below shows, and the process corners move it by about 11 ppm/C.

![Output current against temperature at the four corners](plots/output_tc.png)

R2/R0 is set by the unit counts of the resistor strings, and one step of the strings moves it by 1.3%. The block bench core_tc (`make records`, `doc/records/core_tc_tt.txt`, made before the core was drawn, schematic core, extracted bank) gives a TC of iref of 56.1 ppm/C for the drawn ratio at tt, 68.2 ppm/C one step below and 55.3 ppm/C one step above. The ratio was set with the first OTA, whose TC was lowest at the drawn ratio, and the present OTA's systematic offset moves the best ratio about 1% higher. The 1.2 ppm/C that one step would gain at tt was not taken, because the worst corner moves the other way (core and OTA design notes, section 6). The TC under mismatch is given in section 7.

## 6. Supply and output regulation

### 6.1 Regulation

The regulation row holds each output within 1% of its value at 1.8 V and 0.9 V over a grid of supply from 1.62 V to 1.98 V and output from 0.45 V to 1.5 V, at -40 C and 125 C. The worst change is listed below (`make check`, extracted core and bank).

| Corner         | tt    | ss_cold | ff_hot | ss_hot | Worst crossing (sf_cold, -40 C) | Limit     |
|----------------|-------|---------|--------|--------|---------------------------------|-----------|
| Regulation (%) | 0.092 | 0.086   | 0.099  | 0.100  | 0.114                           | at most 1 |

### 6.2 Output compliance

The bench compliance of `benches/datasheet/plots.toml` sweeps the four outputs together from 0 V to 1.8 V at each corner's own supply and temperature. The plot and the figures below come from `make plots` (extracted core and bank). The change is the worst output's largest change over 0.45 V to 1.5 V from its value at 0.9 V.

| Figure                      | tt     | ss_cold | ff_hot | ss_hot | Unit |
|-----------------------------|--------|---------|--------|--------|------|
| Change over 0.45 V to 1.5 V | 0.039  | 0.046   | 0.044  | 0.036  | %    |
| Output 1 at 0.45 V          | 10.023 | 8.842   | 11.470 | 11.653 | uA   |
| Output 1 at 1.5 V           | 10.031 | 8.850   | 11.479 | 11.660 | uA   |

![Output current against output voltage at the four corners](plots/compliance.png)

The bank alone, fed by current sources of 8.7 uA and 11.7 uA, changes by at most 0.048% over 0.45 V to 1.5 V at the four corners, against 0.5% (`make check`, `signoff/bank.toml`, extracted). That limit is the bank's own project row, its share of the specification's 1%.

### 6.3 Output impedance

The output resistance is the slope of a DC sweep of output 1 from 0.45 V to 1.5 V with the other outputs at 0.9 V, and the AC magnitude is taken at 0.9 V. It was run at tt only (`make datasheet-records`, `doc/records/datasheet_zout_tt.txt`, extracted core and bank), and the figures are listed below.

| Figure                                       | Value | Unit |
|----------------------------------------------|-------|------|
| Lowest DC slope, 0.45 V to 1.5 V (at 0.45 V) | 75.1  | Mohm |
| Highest DC slope, 0.45 V to 1.5 V            | 159   | Mohm |
| \|Z\| at 1 kHz, 0.9 V                        | 140.7 | Mohm |
| \|Z\| at 100 kHz, 0.9 V                      | 29.0  | Mohm |

### 6.4 Supply rejection

A small signal at the supply source reaches the IP through the 1 ohm and 100 nF of the fixture, and each figure is taken against the ripple at the vdd pin. The transfer is the change of output 1 in nA per volt at vdd, and the relative figure is (Δi/i)/(Δvdd/vdd). The points below were run at tt (`make datasheet-records`, `doc/records/datasheet_psrr_tt.txt`, extracted core and bank).

| Frequency | Transfer (nA/V) | Relative (dB) |
|-----------|-----------------|---------------|
| 10 Hz     | 15.5            | -51.1         |
| 1 kHz     | 15.5            | -51.1         |
| 100 kHz   | 43.8            | -42.1         |
| 1 MHz     | 2,120           | -8.4          |

The project's row psrr_worst takes the worst relative figure of each output from 10 kHz to 10 MHz at every corner and crossing (`make check`, extracted core and bank). Its goal of 0 dB is met at every corner and crossing: tt -7.2 dB, ss_cold -3.6 dB, ff_hot -8.7 dB and ss_hot -7.8 dB, and at the crossings -1.7 dB (sf_cold) to -9.2 dB (fs_hot). The worst lies above the loop's crossover, near 2 MHz at sf_cold, where vbp follows the supply only to within a few %. The design target of -3 dB is missed at sf_cold and ss_rlow_cold (-2.05 dB), and met at ss_cold, ss_cold_198 (-4.70 dB) and ff_cold_162 (-3.79 dB), which missed it on the schematic core; it stands in `signoff/pending`. With the core's cascode gate referred to vss, before, the row read +1.4 dB at ss_cold and +4.8 dB at sf_cold.

### 6.5 Supply steps

The gate line vbp of the core's PMOS legs is held to vdd by the OTA's output stage above the loop's crossover, so the outputs hold through supply steps. The line bench feeds the supply through 1 ohm with 10 nF at the vdd pin, times each edge from 10% to 90% at the pin, holds each output at 0.9 V through 100 ohm, and takes each final value from the deck's own DC solution at the new supply. The rows below are the project's own goals, judged at the four corners and at the crossings (`make check`, extracted core and bank).

| Figure                                                      | tt    | ss_cold | ff_hot | ss_hot | Worst crossing   | Goal        | Unit |
|-------------------------------------------------------------|-------|---------|--------|--------|------------------|-------------|------|
| Change through 1.62 V to 1.98 V and back, 1 us edges         | 0.97  | 1.19    | 0.82   | 0.89   | 1.40 (sf_cold)   | at most 20  | %    |
| Recovery to within 1% after each 1 us edge                   | 0     | 0.43    | 0      | 0      | 0.40 (sf_cold)   | at most 5   | us   |
| Change through 1.75 V to 1.85 V and back, 100 ns edges       | 1.41  | 1.79    | 1.14   | 1.24   | 1.69 (sf_cold)   | at most 10  | %    |
| Start-up pull-down current through both steps                | 0.26  | 0.29    | 0.32   | 0.30   | 0.36 (sf_hot)    | at most 50  | nA   |

A recovery of 0 means that no output left the 1% band after the end of the edge. The plot below shows output 1 through both steps at tt and ss_cold with the first OTA, whose output stage was an NMOS device to vss, and with the present one (`make line-records`, `doc/records/line_before_after.txt`, made before the core was drawn, schematic core, extracted bank). The first OTA let the outputs fall by 70% at tt and 90% at ss_cold through the 1 us falling edge, and at ss_cold they needed 7.9 us to return within 1% (24.4 us with the start-up of that time).

![Output 1 through the supply steps, before and after](plots/line_steps.png)

On 30 fixed-seed mismatch samples at ss_cold, where the start-up's release point is highest, the 1 us case changes the outputs by at most 1.33% and they return within 1% in 0.44 us, the 100 ns case changes them by at most 2.10%, and the pull-down carries at most 0.29 nA (`make line-records`, `doc/records/line_seeds_ss_cold.txt`, made before the core was drawn, schematic core, extracted bank). The block bench vbp_tracking gives the change of (vdd - vbp) over the change of vdd from 10 kHz to 10 MHz with the loop closed. Its worst is 0.032 at tt and 0.061 at ss_rlow_cold, the highest over every corner and crossing, against 0.038 and 0.097 (sf_cold) with the resistor-made cascode gate (`make line-records`, `doc/records/vbp_tracking_corners.txt`, made before the core was drawn, schematic core, extracted bank).

## 7. Mismatch

The mismatch runs draw every device from the kit's mismatch models with fixed seeds at tt and 1.8 V. The 30-sample runs are those of `make check`, and the 200-sample runs those of `make mismatch-records` (`doc/records/mismatch_tc_200_tt.txt`, `doc/records/mismatch_current_200_tt.txt`). All are extracted core and bank. The untrimmed current is the mean of the four outputs at 0.9 V, and the TC of a sample is that of its worst output at 1.8 V. The rows marked as project rows are the project's own goals in `signoff/wicorr.toml`, not limits of the specification.

| Figure                                              | Samples | Result          | Limit                     | Unit  |
|-----------------------------------------------------|---------|-----------------|---------------------------|-------|
| Output matching, sigma against the mean of the four | 30      | 0.348           | at most 1                 | %     |
| Untrimmed current, sigma over mean                  | 30      | 2.34            | at most 2.5 (project row) | %     |
| Untrimmed current, sigma over mean                  | 200     | 2.23            |                           | %     |
| Untrimmed current, mean                             | 200     | 10.037          |                           | uA    |
| Untrimmed current, span                             | 200     | 9.374 to 10.720 |                           | uA    |
| TC, mean                                            | 30      | 72.4            | at most 80 (project row)  | ppm/C |
| TC, share of samples within 120 ppm/C               | 30      | 96.7            | at least 90 (project row) | %     |
| TC, worst sample                                    | 30      | 172.6           |                           | ppm/C |
| TC, median                                          | 200     | 67.9            |                           | ppm/C |
| TC, 90th percentile                                 | 200     | 87.5            |                           | ppm/C |
| TC, mean                                            | 200     | 71.0            |                           | ppm/C |
| TC, best and worst sample                           | 200     | 50.1 and 172.6  |                           | ppm/C |
| TC, share of samples within 120 ppm/C               | 200     | 99              |                           | %     |

The worst 30-sample TC and the plot are from `make plots`, which runs the same 30 seeds. One sample of the 30 and two of the 200 lie above 120 ppm/C. The worst of the 200 (172.6 ppm/C) is also the sample of highest current, 10.72 uA. The drawn cascodes are four fingers each and the dummies are devices of their own, so the kit draws other mismatch for the same seeds than on the schematic core, where every sample of the 30 and of the 200 held 120 ppm/C (worst 118.6 ppm/C of 200). The mismatch of the core and OTA moves all four outputs together, as does the bank's reference leg, so they set the untrimmed spread. Only the mismatch of the bank's output legs sets the output matching.

![Worst-output TC and untrimmed current over 30 samples at tt](plots/mismatch_tt.png)

A contribution bench moves each device by its own 1-sigma error (`make mismatch-records`, `doc/records/mismatch_contributions_tt.txt`, schematic). The OTA input pair (29% of the variance) and the b-leg mirror units of the core (26%) lead the current spread. The contact heads of the R2 strings (41%) and the b-leg mirror units (28%) lead the TC spread. The bench's total current sigma of 2.21% lies close to the 2.23% of the 200 samples. Mismatch was run at tt only.

## 8. Start-up

The start-up bench runs three cases in one transient. The first follows a 10 us supply ramp from 0 V, the second starts from the zero-current state, with vdd at its final value and vbp held at vdd for the operating point only, and the third starts at the operating point and has vbp pulled to vdd for 1 us by a pfet_01v8 in the bench (a collapse). Each output is loaded by a diode-connected pfet_01v8_lvt and 200 fF, as a user's PMOS mirror would load it. The settling time is the last exit from a 5% band around the deck's own DC solution, counted from the end of the ramp, from the start of the zero-state case, or from the end of the collapse pull. The figures below are from `make peak` (`doc/records/startup_peak.txt`, extracted core and bank), the worst over -40 C and 125 C and 1.62 V and 1.98 V.

| Corner  | Settling, power-up (us) | Condition     | Collapse recovery (us) | Peak over final, zero state | Peak over final, ramp | Peak over final, collapse |
|---------|-------------------------|---------------|------------------------|-----------------------------|-----------------------|---------------------------|
| tt      | 7.64                    | -40 C, 1.62 V | 3.79                   | 1.61                        | 1.02                  | 1.01                      |
| ss_cold | 7.71                    | -40 C, 1.62 V | 4.14                   | 1.77                        | 1.14                  | 1.01                      |
| ff_hot  | 9.90                    | 125 C, 1.62 V | 3.44                   | 1.46                        | 1.01                  | 1.01                      |
| ss_hot  | 7.06                    | -40 C, 1.62 V | 3.27                   | 1.85                        | 1.16                  | 1.01                      |

The limits are 20 us for the power-up settling (the specification's) and for the collapse recovery, and 2.5 for the peak (the project's goals). Over the crossings the slowest start takes 11.95 us (ff_rhigh_cold, 125 C, 1.62 V), the slowest recovery 4.35 us and the highest peak is 2.10 (fs_cold, -40 C, 1.98 V, zero state) (`make check`). A load on an output must accept that peak. Before the hand-over was redesigned the peaks were 4.02 to 14.5 times final and the slowest start took 12.52 us (`make peak` on that design).

![Zero-state start at tt](plots/startup_zero_tt.png)

The plot shows the zero-state start at tt and 1.8 V (`make plots`, extracted core and bank). The first pull takes the outputs to about 1.8 times their final value within half a microsecond. After the release the outputs fall to about a third of their final value for about 3 us while vbp sits above its final level, and they settle within about 7 us. The start-up plan's rule that the core never falls below the release point after a release is not met in the zero-state start, at any corner, and stands in `signoff/pending` (start-up design notes, section 7).

On 30 mismatch seeds at ss_cold, -40 C and 1.98 V, the rows startup_seeds and startup_seeds_peak give a slowest start of 6.88 us and a highest peak of 1.93 (`make check`, extracted core and bank). On 30 seeds at tt and ff_hot, at both temperature and supply ends, every seed settles within 14.4 us, recovers from the collapse within 8.3 us and peaks at 1.67 times final at most (`make seeds`, `doc/records/startup_seeds_tt.txt` and `startup_seeds_ff_hot.txt`, made before the core was drawn, schematic core, extracted bank). The pull-down releases at 0.552 to 0.695 of the operating sense current at -40 C at every corner and crossing (`make records`, `doc/records/startup_release.txt`, schematic). Until it releases, the OTA's output is clamped at the edge of conduction, so the OTA never sources into vbp against it. With an OTA offset of 5.65 mV either way at ss_cold and at ss, 1.98 V and -40 C, the zero-state start settles within 10.34 us (`make records`, `doc/records/startup_skew_ss_cold.txt`, made before the core was drawn, schematic core, extracted bank).

## 9. Regulation loop

The OTA and the core's PMOS legs form one loop, compensated by a 3.2 pF cap_mim_m3_1 Miller capacitor with a 38 kohm res_high_po nulling resistor (values at tt) around the OTA's PMOS output stage. The loop is opened at vbp by Tian's method, so the operating point is that of the closed loop. The figures below are from `make datasheet-records` (`doc/records/datasheet_loop_margin_corners.txt`, extracted core and bank), and their phase margins equal those of the sign-off run.

| Figure               | tt   | ss_cold | ff_hot | ss_hot | Limit       | Unit |
|----------------------|------|---------|--------|--------|-------------|------|
| Phase margin         | 85.8 | 82.8    | 89.3   | 89.0   | at least 50 | deg  |
| Gain margin          | 16.3 | 16.1    | 16.6   | 17.0   |             | dB   |
| Unity-gain frequency | 344  | 381     | 310    | 308    |             | kHz  |
| DC loop gain         | 91.1 | 91.8    | 90.0   | 89.3   |             | dB   |
| -180 degree crossing | 4.85 | 4.74    | 4.82   | 4.79   |             | MHz  |

The least phase margin over the crossings is 82.6 degrees at sf_cold (`make check`). The gain margin and the unity-gain frequency were not run at the crossings.

![Loop gain at tt](plots/loop_gain_tt.png)

## 10. Noise

The output noise is an estimate from `.noise` at the operating point. ngspice has no periodic noise analysis and its devices are silent in transient, so the small-signal noise at the operating point is the only noise figure. Output 1 is held at 0.9 V through a noiseless 100 ohm sense resistor, and the current noise is the noise voltage across it over 100 ohm. The figures below are from `make datasheet-records` (`doc/records/datasheet_noise_corners.txt`, schematic). The noise bench groups the devices by instance name, which the extracted core does not keep, so it runs on the schematics, and the core's wiring capacitance is left out of the estimate.

| Figure                    | tt   | ss_cold | ff_hot | ss_hot | Unit   |
|---------------------------|------|---------|--------|--------|--------|
| Density at 1 Hz           | 665  | 605     | 726    | 700    | pA/√Hz |
| Density at 1 kHz          | 34.0 | 29.8    | 39.2   | 39.2   | pA/√Hz |
| Density at 100 kHz        | 17.3 | 13.7    | 22.2   | 22.4   | pA/√Hz |
| Integrated, 1 Hz to 1 MHz | 13.0 | 11.0    | 15.7   | 15.7   | nA rms |

At tt the integrated noise is 0.13% of the output current. The OTA sets about seven tenths of the noise power (folding sinks, cascodes and mirror load 45%, bias, tail, output stage, sink and nulling resistor 15%, input pair 11% at tt), because its input noise reaches the nodes scaled by the inverse of the tap fraction. The R2 strings add 16%, and the cascode bias adds almost nothing, because the cascodes pass their own current whatever their gate does. The noise of the core and the OTA is common to the four outputs, and only the bank's 7.2% is each output's own.

The kit's res_high_po makes thermal noise in `.noise`. One unit of the core's strings (w = 1.41 um, l = 1.98 um, 733.9 ohm at tt) gives 3.488 nV/√Hz at 1 kHz against 3.488 nV/√Hz for 4kT/R, a ratio of 1.000 (`make datasheet-records`, `doc/records/datasheet_resistor_noise_tt.txt`, schematic). The resistor model has no flicker term, so the resistors' flicker noise is not in the estimate. Noise was run on output 1 alone, at the four corners, and not at the crossings or on mismatch samples.

## 11. Area

The core's and the bank's areas are the outlines of their drawn layouts. The OTA and the start-up are not drawn, and their areas are estimates that sum the kit generators' footprint of each device in the cell netlists, with a MOS taken at twice its gate area as in the drawn bank. Wells, routing between blocks and pins are not counted. The areas are listed below (`make datasheet-records`, `doc/records/datasheet_area.txt`).

| Block       | MOS (um²) | Resistors (um²) | Capacitors (um²) | PNPs (um²) | Area (um²) | Source                             |
|-------------|-----------|-----------------|------------------|------------|------------|------------------------------------|
| Core        |           |                 |                  |            | 16,052     | drawn layout, 160.2 um by 100.2 um |
| OTA         | 4,915     | 210             | 3,885            | 0          | 9,010      | schematic, estimate                |
| Start-up    | 213       | 325             | 123              | 0          | 661        | schematic, estimate                |
| Output bank |           |                 |                  |            | 2,814      | drawn layout, 85.2 um by 33.0 um   |
| Total       |           |                 |                  |            | 28,537     | drawn core and bank, and estimate  |

The same estimate gives 13,587 um² for the core and 2,859 um² for the bank from their netlists, so the drawn core is 18% above its estimate and the bank 1.6% below. The core's resistor array takes 11,410 um² of it (156.2 um by 73.2 um, its 184 dummy units and ring included), because each 1.98 um unit carries about 3.8 um of shared contact head in its column, and the PMOS row and the PNP array sit above the array. The core meets its target of 0.02 mm², and the whole IP comes to about 0.029 mm² before the OTA and start-up are drawn and joined.

![Core layout](wicorr_core_layout.png)

![Output bank layout](wicorr_bank_layout.png)

## 12. Behavioural model

The behavioural model (`wicorr/model.py`) gives the output current against temperature, supply and output voltage, with mismatch. It solves the core as the OTA holds it. Node A sits at Vbe1, node B where its tap meets node A's tap plus the OTA offset, and the b leg carries VB/R2b plus (VB - Vbe2)/R0, with Vbe2 that of one Q2 cell at an eighth of the R0 current. The output is twice the b leg times the ratio of the legs and bank. Its parameters come from block runs at the same corner, made by the model bench through the sign-off's header and netlist: Vbe of a PNP cell over current and temperature, the res_high_po unit against temperature, and, from the core legs, the extracted bank and the OTA with vbp held by a source, the ratio of the mean output to twice the b leg and the OTA's systematic offset against b-leg current, at three supplies and three output voltages. `doc/notes/model.md` gives the equations and the decks.

The specification's model_agreement row compares the model with the whole circuit at five temperatures from -40 C to 125 C. The bench `model` of `signoff/wicorr.toml` judges it at tt, and `make model-records` runs the same bench at the four sign-off corners (`doc/records/model_agreement_corners.txt`, transistors on the extracted core and bank). The worst error over the five temperatures and four outputs is listed below, with the model's own output current at 27 C and its box TC over 34 temperatures.

| Corner  | Worst error (%) | Limit     | Model current at 27 C (uA) | Model TC (ppm/C) | Source |
|---------|-----------------|-----------|----------------------------|------------------|--------|
| tt      | 0.0015          | at most 1 | 10.027                     | 56.1             | model  |
| ss_cold | 0.0012          |           | 8.912                      | 56.9             | model  |
| ff_hot  | 0.0014          |           | 11.575                     | 53.1             | model  |
| ss_hot  | 0.0028          |           | 11.757                     | 52.5             | model  |

The model's TC is taken at each corner's own supply, as in the plot of section 5, where the transistors give 56.0, 56.9, 53.0 and 52.5 ppm/C. The model's design values (unit counts, N = 8, tap share, leg counts) are its own constants, so a slip in the netlist is seen as a disagreement. The planted fault `model_q2_cell_missing` types seven Q2 cells in place of eight, which lowers ΔVbe, and with it the PTAT part of the current, by about 6% (ln 7 over ln 8), and the faults check of `make check` holds that the row then fails.

With mismatch, each block is run on 100 fixed-seed samples (`benches/model/model.toml`, bench blocks_mismatch): the R2 strings and their tap shares, R0, the PNP pair, one mirror unit of the core legs, the bank's outputs and the OTA offset, at -40 C, 27 C and 125 C. The model draws each error from its sigma, with its change over temperature, 400 times with a fixed seed (`make model-records`, `doc/records/model_mismatch_tt.txt`). Its prediction is compared below with the 200-sample transistor runs of section 7.

| Figure                              | Model (400 draws) | Transistors (200 samples) | Unit  |
|-------------------------------------|-------------------|---------------------------|-------|
| Untrimmed current, mean             | 10.03             | 10.04                     | uA    |
| Untrimmed current, sigma over mean  | 2.11              | 2.23                      | %     |
| Worst output's TC, median           | 67.5              | 67.9                      | ppm/C |
| Worst output's TC, 90th percentile  | 85.4              | 87.5                      | ppm/C |
| Worst output's TC, worst            | 116.2             | 172.6                     | ppm/C |
| Share within 120 ppm/C              | 100               | 99                        | %     |

The block runs and the 200 samples are on the extracted core and bank. The model reads the current sigma 6% low, the median TC 0.5 ppm/C low and the 90th percentile 2.1 ppm/C low, and none of its 400 draws reaches the worst transistor sample, 172.6 ppm/C, which is also the sample of highest current (section 7). The block runs give a sigma of 0.90 mV for the OTA offset and 1.05% for one mirror unit, and the model gives each error's share at one sigma, as listed below (same record). The OTA offset leads the current spread, and the tap share of R2a, the ref-leg mirror units and the bank lead the TC spread.

| Error, one sigma                 | Sigma       | Current (%) | Worst TC (ppm/C) |
|----------------------------------|-------------|-------------|------------------|
| OTA input offset                 | 0.90 mV     | +1.55       | +2.9             |
| Tap share of R2a                 | 0.077%      | +0.57       | +8.8             |
| Tap share of R2b                 | 0.081%      | -0.59       | -2.7             |
| a leg over b leg                 | 1.05%       | +0.54       | +3.1             |
| ref leg over twice the b leg     | 0.91%       | +0.91       | +6.8             |
| Bank, one output                 | 0.48%       | +0.12       | +4.7             |
| R0                               | 0.33%       | -0.17       | +2.7             |
| R2a, R2b                         | 0.086%, 0.087%| +0.02, -0.07| +0.3, -1.0     |
| Q2 array Vbe against Q1          | 0.078 mV    | -0.07       | -0.0             |


## 13. Worst case over supply and temperature

The worst-case search (`wicorr/worst_case.py`, command bench worst_case of `benches/worst/worst.toml`) evaluates the model on a grid of 19 supplies from 1.62 V to 1.98 V and 34 temperatures from -40 C to 125 C at each of the 15 corners, picks the worst point and the runner-up of each figure, and then sweeps the transistors at those points and at the range edges. The transistor figures below are the worst of the four outputs at 0.9 V (`make worst-case`, `doc/records/worst_case.txt`, extracted core and bank). The regulation here is the supply step from 1.62 V to 1.98 V alone, as a percentage of the current at 1.62 V.

| Corners                           | Lowest current           | Highest current         | Worst TC           | Worst supply step |
|-----------------------------------|--------------------------|-------------------------|--------------------|-------------------|
| tt                                | 9.932 uA, 1.62 V, 125 C  | 10.030 uA, 1.98 V, 35 C | 56.2 ppm/C, 1.98 V | +0.072%, -40 C    |
| ss_cold, ss_cold_198              | 8.829 uA, 1.62 V, 125 C  | 8.917 uA, 1.98 V, 35 C  | 57.5 ppm/C, 1.98 V | +0.066%, -40 C    |
| ff_hot, ff_hot_162, ff_cold_162   | 11.468 uA, 1.62 V, 125 C | 11.576 uA, 1.98 V, 35 C | 53.0 ppm/C, 1.98 V | +0.082%, -40 C    |
| ss_hot, ss_rlow_cold, ss_rlow_hot | 11.657 uA, 1.62 V, 125 C | 11.767 uA, 1.98 V, 35 C | 53.4 ppm/C, 1.98 V | +0.089%, -40 C    |
| ff_rhigh_cold, ff_rhigh_hot       | 8.686 uA, 1.62 V, 125 C  | 8.773 uA, 1.98 V, 35 C  | 56.8 ppm/C, 1.98 V | +0.071%, -40 C    |
| sf_cold, sf_hot                   | 9.918 uA, 1.62 V, 125 C  | 10.014 uA, 1.98 V, 35 C | 55.4 ppm/C, 1.98 V | +0.090%, -40 C    |
| fs_cold, fs_hot                   | 9.940 uA, 1.62 V, 125 C  | 10.035 uA, 1.98 V, 35 C | 54.2 ppm/C, 1.98 V | +0.067%, -40 C    |

Corners that differ only in supply and temperature share a row, because the search sweeps both. The current is lowest at 1.62 V and 125 C, and it peaks at 1.98 V and 35 C at every corner. The worst TC lies at 1.98 V and the supply step is largest at -40 C at every corner. Over all 15 corners the current spans 8.686 uA to 11.767 uA, within the specification's 8.0 uA to 12.5 uA, and the TC is at most 57.5 ppm/C, within its 120 ppm/C. The supply step is at most +0.090%, at sf and -40 C.

The model finds the transistors' points of lowest and highest current at every corner. It puts the worst TC at 1.94 V at ss with resistors low and at sf, where the transistors' lies at 1.98 V, and finds the transistors' temperature of the worst supply step at every corner. At the candidates it differs from the transistors by at most 0.013% of current, 0.11 ppm/C of TC and 0.0034 points of supply step (model). `doc/notes/worst_case.md` describes the search and its tests.
