# Wicorr output bank

## 1. Design

The bank is a wide-swing cascoded nfet_01v8 mirror. The core sources iref into the reference leg, whose bottom gate is tied to the top of its own cascode, so the iref node sits at one gate-source voltage of the bottom device. Four output legs repeat the reference 1:1. The cascode gate line is the drain of a separate diode fed by icas, which is sized with the cascode's body effect included. The bottom devices of all five legs therefore see the same drain voltage, and the outputs match the reference over the whole output range while both cascodes stay saturated.

The stack is sized at 125 C and 11.7 uA, where mobility is lowest and the current highest. At that corner and 0.45 V out, the bottom device gets about 0.30 V and the cascode 0.15 V. This gives the bottom device more than the 0.20 V of the plan, because a bottom device held near its knee lowers the output resistance (section 6.1). The cascode needs less than its share, because its saturation voltage is 0.087 V there.

Every leg is split into two identical units, each a bottom unit under a cascode unit. The units and two dummies at each end form one common-centroid row, in the order below, with the reference in the centre. The dummies have gate, drain and source tied to vss. No device carries m, so every unit gets its own mismatch draw.

```
dummy  1a 2a 3a 4a ra rb 4b 3b 2b 1b  dummy
```

## 2. Ports

The cell `wicorr_bank` has the ports below.

| Port         | Direction    | Range at the pin       | Function                            |
|--------------|--------------|------------------------|-------------------------------------|
| vss          | ground       | 0 V                    | Sources and bodies                  |
| iref         | input, sink  | 8.7 uA to 11.7 uA      | Reference current and bottom gates  |
| icas         | input, sink  | 2.2 uA to 2.9 uA       | Cascode gate bias                   |
| out1 to out4 | output, sink | 0.45 V to 1.5 V        | 10 uA sinks, 1:1 with iref          |

## 3. Sizing

The devices are sized as in the table below. All are sky130_fd_pr__nfet_01v8 with one finger. Each cascode unit is two 12 um by 1.2 um halves in parallel, so the cell holds 24 cascode instances, and the table counts each pair as one unit. The cell carries no wire-load estimates, because every bench simulates the extracted netlist of the layout (section 4.3).

| Group         | Units     | W (um) | L (um) | Gate area (um²) | Reason                                                    |
|---------------|-----------|--------|--------|-----------------|-----------------------------------------------------------|
| Bottom units  | 10        | 15     | 6      | 900             | gm/Id of 14.1 /V at 27 C, 180 um² per output for mismatch |
| Bottom dummies| 2         | 15     | 6      | 180             | Row ends                                                  |
| Cascode units | 10        | 24     | 1.2    | 288             | Saturation voltage 0.087 V at ss, 125 C, 11.7 uA          |
| Cascode dummies | 2       | 24     | 1.2    | 57.6            | Row ends                                                  |
| Bias diode    | 1         | 1      | 4      | 4               | Bottom Vds near 0.30 V at ss and 125 C                    |
| Total         | 25        |        |        | 1,430           | Against a budget of 2,000                                 |

## 4. Layout

### 4.1 Floorplan

The layout is drawn by `layout/wicorr_bank.tcl`, which `make layout` (part of `make build`) runs in Magic. The script draws each device once with the kit's nfet_01v8 generator, places the copies in the order of section 1, routes them with plain paint and via commands, and writes the flattened cell to `build/layout/wicorr_bank.mag` and `.gds`. The picture `doc/wicorr_bank_layout.png` is made from that GDS by `make layout-png`.

The bottom row lies under the cascode row, and each cascode unit sits in the column of its own bottom unit at a pitch of 7.0 um. A cascode unit is drawn as two 12 um halves side by side, so the cascode row is 12 um tall and fills its columns better than one 24 um device would (the cell was 3,781 um² that way). The bottom units have their poly contacts on the south side and the cascodes on the north side, so the sources and drains of the two rows face each other across a 1 um channel. In that channel each bottom drain is joined to its cascode source on metal1, and a line of substrate taps runs under the joins. A p-tap guard ring on metal1 closes the array and is the vss pin. The bias diode sits above the middle of the cascode row, between the icas gate line and the ring.

The table below gives the size of the cell.

| Item            | Value                    |
|-----------------|--------------------------|
| Columns         | 12 (10 units, 2 dummies) |
| Column pitch    | 7.0 um                   |
| Outline         | 85.2 um by 33.0 um       |
| Drawn area      | 2,814 um²                |
| Gate area       | 1,430 um² (51%)          |

### 4.2 Routing

The nets are carried as in the table below. Every output track and the iref track runs across the whole width over the cascode row, so the four outputs have the same wiring and reach both sides of the cell.

| Net          | Layer  | Path                                                                 |
|--------------|--------|----------------------------------------------------------------------|
| vss          | metal1 | Guard ring, tap line, bottom sources and dummies                     |
| vss          | metal2 | Track over the bottom row, joined to the ring at both ends          |
| n1 to n4, nref | metal2 | One track over the bottom row each, from the a unit to the b unit  |
| out1 to out4 | metal2 | One track over the cascode row each, on the cascode drains           |
| iref         | metal2 | Track over the cascode row, on the reference cascode drains          |
| iref         | metal1, metal3 | Bottom gate line on the south side, reached by a metal3 riser between the reference columns |
| icas         | metal1 | Cascode gate line on the north side, joined to the diode's gate and drain |

Each port is labelled on its metal in the top cell: vss on the ring, icas on its gate line, and iref and out1 to out4 on their tracks at the west edge.

### 4.3 Checks

The drawn cell is signed off by its own configuration, `signoff/bank.toml`, whose whole run (`signoff run signoff/bank.toml -j 2`) gives the results below. The extracted netlist is capacitance only.

| Check   | Result                                                                |
|---------|-----------------------------------------------------------------------|
| DRC     | No violation in Magic's full rules and in the kit's KLayout deck, one thread |
| LVS     | 37 devices and 7 ports match                                          |
| pex     | 222.9 fF of wiring capacitance                                        |
| spec    | compliance met at every corner (section 5.1)                          |
| faults  | bank_riser_via_missing caught by LVS                                  |
| lock    | Pass, and the configuration's limits are its own because no locked limits file exists for the bank |

The planted fault leaves out the via that lands the metal3 riser on the iref track. The bottom gate line then floats, and LVS finds five gate connections missing from iref.

## 5. Figures

Every figure below comes from the bench `benches/bank.sp` on the extracted bank, run by `signoff run signoff/bank.toml -j 2` (or `signoff sim signoff/bank.toml bank --corner C -j 2`). The core currents are current sources with 300 MΩ in parallel, icas is a quarter of iref, and each output is held through 100 Ω by its own voltage source.

### 5.1 Output compliance and ratio

The table below gives, for each corner and iref, the worst change of any output over 0.45 V to 1.5 V from its value at 0.9 V (row compliance, at most 0.5%), and the error of each output at 0.9 V against the current at the iref pin. The four outputs give the same figures.

| Corner  | iref (uA) | Compliance (%) | Ratio error (%) |
|---------|-----------|----------------|-----------------|
| tt      | 8.7       | 0.044          | +0.022          |
| tt      | 11.7      | 0.035          | +0.016          |
| ss_cold | 8.7       | 0.047          | +0.018          |
| ss_cold | 11.7      | 0.037          | +0.013          |
| ff_hot  | 8.7       | 0.048          | +0.029          |
| ff_hot  | 11.7      | 0.044          | +0.022          |
| ss_hot  | 8.7       | 0.039          | +0.020          |
| ss_hot  | 11.7      | 0.037          | +0.015          |

The worst case is 0.048% at ff_hot with 8.7 uA, against the bank's limit of 0.5%.

### 5.2 Headroom

The table below gives the bottom unit's drain voltage (node n1) with output 1 at 0.45 V, and the knee, which is the source voltage at which output 1 has fallen 0.5% below its value at 0.9 V. The knee sets the margin under the 0.45 V edge.

| Corner  | iref (uA) | Bottom Vds at 0.45 V (V) | Knee (V) |
|---------|-----------|--------------------------|----------|
| tt      | 11.7      | 0.243                    | 0.246    |
| ss_cold | 8.7       | 0.194                    | 0.198    |
| ff_hot  | 11.7      | 0.277                    | 0.292    |
| ss_hot  | 11.7      | 0.300                    | 0.300    |

### 5.3 Input node voltages

The core's PMOS sources need the iref and icas nodes at or below about 1.0 V. The node voltages with every output at 0.9 V are given below.

| Corner  | iref (uA) | iref node (V) | icas node (V) |
|---------|-----------|---------------|---------------|
| ss_cold | 8.7       | 0.695         | 0.875         |
| ss_cold | 11.7      | 0.713         | 0.916         |
| ff_hot  | 11.7      | 0.610         | 0.843         |
| ss_hot  | 11.7      | 0.640         | 0.904         |
| tt      | 8.7       | 0.644         | 0.834         |

### 5.4 In the whole circuit

Every bench of `signoff/wicorr.toml` simulates the extracted bank, because `signoff/include/benches.toml` gives the bank its layout. The runs below were made on the merged circuit one bench at a time with `signoff sim signoff/wicorr.toml BENCH --corner C -j 4`, the mismatch run with `--samples 30`, and the start-up figure is from `make peak`. They were made with the first OTA, when the bank was merged, and the present figures are in the README's results and the datasheet.

| Bench      | Corner  | Figure                                              | Row met |
|------------|---------|-----------------------------------------------------|---------|
| dc         | tt      | 10.061 uA                                           | yes     |
| dc         | ss_cold | 8.873 uA                                            | yes     |
| dc         | ff_hot  | 11.515 uA                                           | yes     |
| dc         | ss_hot  | 11.700 uA                                           | yes     |
| tc         | tt      | 55.88 ppm/C at 1.62 V, 55.60 ppm/C at 1.98 V        | yes     |
| tc         | ss_cold | 57.18 ppm/C at 1.62 V, 57.09 ppm/C at 1.98 V        | yes     |
| tc         | ff_hot  | 53.60 ppm/C at 1.62 V, 52.68 ppm/C at 1.98 V        | yes     |
| tc         | ss_hot  | 52.92 ppm/C at 1.62 V, 52.75 ppm/C at 1.98 V        | yes     |
| regulation | tt      | 0.053% at -40 C, 0.050% at 125 C                    | yes     |
| regulation | ss_cold | 0.052% at -40 C, 0.045% at 125 C                    | yes     |
| regulation | ff_hot  | 0.053% at -40 C, 0.062% at 125 C                    | yes     |
| regulation | ss_hot  | 0.042% at -40 C, 0.045% at 125 C                    | yes     |
| mismatch   | tt      | sigma 0.366%, 0.302%, 0.333%, 0.275% (out1 to out4) | yes     |
| loop       | tt      | 75.7 degrees                                        | yes     |
| quiescent  | tt      | 34.0 uA                                             | yes     |
| startup    | tt      | 8.44 us, the worst of -40 C and 125 C at 1.62 V and 1.98 V | yes |

The tc figures are the worst of the four outputs and also meet the stretch row of 60 ppm/C. In the same 30 mismatch samples the mean of the four outputs has a sigma of 0.216 uA. The kit's threshold mismatch of 3.36 mV·um over 180 um² at 14.1 /V predicts 0.31% for each output, which agrees with the samples. The reference leg's own mismatch moves all four outputs together, so it adds to the untrimmed current spread and not to the output matching.

## 6. Design-failure notes

### 6.1 Bottom devices held in their knee

The first cut had a 1.5 um by 4 um bias diode and 20 um by 1 um cascode units. It held the bottom devices just above their saturation voltage at tt and 27 C, where their output conductance was still high, and the compliance at ff_hot and 125 C used a large share of the 0.5% limit. The cascode had more headroom than it needed, so the bias diode was narrowed to 1 um. The bottom devices now sit at 0.30 V at ss_hot with 11.7 uA (section 5.2).

### 6.2 Cascode length on a model bin edge

With L of exactly 1 um the cascodes used the kit's 0.5 um to 1 um bin, and ngspice warned of a negative Eta0 on every cascode at 125 C. The cascodes were moved to 24 um by 1.2 um, which keeps W/L and lies inside the 1 um to 2 um bin, and the warning is gone.

### 6.3 Cascode row out of reach of the taps

The first layout had taps only in the guard ring. Magic's full rules found 30 places in the cascode row more than 15 um from a p-tap (LU.2), because the cascode row was then 24 um tall and its middle lay 20 um from the ring. A tap line was added in the channel between the rows and tied to every bottom source, at the cost of 0.3 um of height. With the cascodes now in halves, every diffusion lies within 9 um of a tap.

### 6.4 Ring contacts meeting at the corners

With the generator's ring contacts over the full length of each side, the metal1 contacts of two sides overlapped at every corner and broke the mcon width and spacing rules. The contact rows now cover 94% to 96% of each side and stop short of the corners, and a metal1 ring drawn over them closes the corners.

## 7. Open items

The bank has been simulated alone with current sources and 300 MΩ in place of the core, and in the whole circuit through the runs of section 5.4, the records of `make records`, `make peak` and `make mismatch-records`, and the crossing corners. Mismatch at 125 C has not been run. The drawn area is 2,814 um², about twice the gate area, because the cascode halves still leave about half of each column empty.
